"""racer netlist: xschem batch netlists of a cell from cells/<cell>/schematic/<cell>.sch.

The schematic holds no size. Its instances read every W, L and cmim w/l from `::racer(...)`
through xschem's tcleval(); `sizes.tcl` (written by `racer size`) is sourced before the schematic
is loaded. A cap instance may name its unit count by key (`units=unit_cs_n`): before netlisting,
the batch script renames such an instance `CS` to the vector `CS[n-1:0]`, which xschem netlists
as n separate unit instances (one cmim per unit, as the layout draws them: the LVS combines
parallel units on both sides, and each unit draws its own mismatch in Monte Carlo). Counts that
are not sizing results (a cap array's dummy ring) come from the cell's layout module
(`netlist_params`, the array rule the layout follows) and are passed in `<cell>_units.tcl`.

Two netlists, one xschem run, written into a temporary folder and moved into place only when both
are checked (a failed run leaves the earlier netlists as they were):
- `<cell>_lvs.spice`: the LVS reference (`lvs_netlist`: M and C prefixes, kit model names; a C line
  must be the kit's cap_cmim and an M line one of its hv MOS: a plain C or another model is refused);
- `<cell>.spice`: a simulatable .subckt (`top_is_subckt`: the kit's X instances).
The keys the schematic reads are found in the schematic itself (every `::racer(<key>)` and
`units=<key>`); each must be in sizes.tcl or given by the cell.

Hierarchy: a schematic may place another library cell by its symbol's bare name (`C {<cell>.sym}`,
drawn by racer.xsch's `Sch.cell`); the symbol is cells/<cell>/schematic/<cell>.sym (the room beside
this cell's, in the same library folder) and its schematic the .sch beside it. `hierarchy()` finds
them (recursively, each once), the batch script appends each child's schematic folder to xschem's
XSCHEM_LIBRARY_PATH, and xschem writes the child's .subckt after the parent's (the parent's X lines
call it). The keys and cell parameters of every cell in the hierarchy are read. A child's `units=`
caps are expanded in a copy of its schematic (with its symbol) in the run's folder, which comes
first on the path. A symbol xschem cannot find is an error (xschem writes "IS MISSING").
"""
import argparse
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import cells, guard, kit, paths, spice
from . import spec as specmod
from .errors import EXIT_FAIL, EXIT_PASS, RacerInputError
from .units import parse_si

_SET_RX = re.compile(r"^\s*set\s+::racer\((\w+)\)\s+(\S+)\s*$")
_KEY_RX = re.compile(r"::racer\((\w+)\)")
_UNITS_RX = re.compile(r"\bunits=(\w+)")
# xschem's hang guard: CPU seconds it may use (racer.guard), never wall seconds. A netlist takes under
# 1 CPU second; a run that used 300 would never end. xschem waiting (blocked) is not caught: xschem gets
# no display and stdin /dev/null, and the caller's budget (CI's) ends a run that waits.
XSCHEM_CPU_S = 300
# What each netlist may hold, element letter -> the model names it may carry (lower case). The LVS
# reference holds the kit's devices by model: a C line that is not cap_cmim (a plain "C1 a b 10f", or
# another model) is no device the kit's LVS extracts, so it must not pass as one; the same for an M line
# of another model. The simulation netlist calls the kit's device subckts (or a cell it defines itself).
LVS_DEVICES = {"C": (kit.CMIM,), "M": kit.MOS, "R": (kit.RPPD,)}
SIM_DEVICES = {"X": spice.DEVICE_MODELS}


class NetlistError(Exception):
    """xschem ran but did not leave a usable netlist (a check failed, exit 1)."""


def schematic_keys(sch):
    """(every ::racer key the schematic reads, the keys of its units= counts)."""
    text = Path(sch).read_text(errors="replace")
    units = set(_UNITS_RX.findall(text))
    return set(_KEY_RX.findall(text)) | units, units


_CELL_SYM_RX = re.compile(r"^C \{([A-Za-z_]\w*)\.sym\}", re.M)     # a symbol by its bare name


def hierarchy(sch, library):
    """[(cell, its .sch, its .sym)] of the library cells that `sch` places (`C {<cell>.sym}` where
    <library>/<cell>/schematic/<cell>.sym exists), recursively, each once, children before their
    parents. RacerInputError when such a symbol has no schematic beside it or a cell places itself."""
    library = Path(library)
    out, seen = [], set()

    def walk(path, stack):
        text = Path(path).read_text(errors="replace")
        for name in dict.fromkeys(_CELL_SYM_RX.findall(text)):
            room = library / name / "schematic"
            sym, child = room / f"{name}.sym", room / f"{name}.sch"
            if not sym.is_file():
                continue                      # not a library cell (xschem's own symbols: ipin.sym, ...)
            if name in stack:
                raise RacerInputError(f"schematic {Path(path).name} places {name}, which places it: "
                                      f"{' -> '.join(stack + [name])}")
            if not child.is_file():
                raise RacerInputError(f"cell symbol {sym} has no schematic beside it ({child.name})")
            if name in seen:
                continue
            walk(child, stack + [name])
            seen.add(name)
            out.append((name, child, sym))
    walk(sch, [Path(sch).stem])
    return out


def hierarchy_keys(sch, children):
    """schematic_keys of a schematic and every child schematic of `children` (hierarchy()'s list)."""
    keys, counts = schematic_keys(sch)
    for _name, child, _sym in children:
        k, c = schematic_keys(child)
        keys |= k
        counts |= c
    return keys, counts


_INST_RX = re.compile(r"^(C \{[^}]*\}[^{\n]*\{)([^}]*)(\})", re.M)


def expand_units(text, vals):
    """A schematic's text with each instance that names its unit count (`units=<key>`) renamed to
    the vector <name>[n-1:0] (n = vals[key]), as the batch script does for the top schematic."""
    def one(m):
        props = m.group(2)
        u = _UNITS_RX.search(props)
        if not u:
            return m.group(0)
        n = int(vals[u.group(1)])
        if n == 1:
            return m.group(0)
        props = re.sub(r"\bname=(\S+)", lambda q: f"name={q.group(1)}[{n - 1}:0]", props, count=1)
        return m.group(1) + props + m.group(3)
    return _INST_RX.sub(one, text)


def read_sizes_tcl(path, keys=(), counts=()):
    """{key: text} of a sizes.tcl; RacerInputError if it is missing, malformed or lacks one of `keys`
    (the `counts` among them must be whole counts, the others positive lengths)."""
    p = paths.need_file(path, "sizes.tcl")
    try:
        text = p.read_text()
    except UnicodeDecodeError:
        raise RacerInputError(f"{p}: not a text file (sizes.tcl is written by `racer size`)") from None
    vals = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = _SET_RX.match(line)
        if not m:
            raise RacerInputError(f"{p}:{n}: not a `set ::racer(<key>) <value>` line: {line.strip()[:60]!r}")
        vals[m.group(1)] = m.group(2)
    missing = sorted(k for k in keys if k not in vals)
    if missing:
        raise RacerInputError(f"{p}: missing {', '.join(missing)} (rewrite it with `racer size`)")
    for k in keys:
        if k in counts:
            if not re.fullmatch(r"[1-9]\d*", vals[k]):
                raise RacerInputError(f"{p}: ::racer({k}) must be a positive whole count, got '{vals[k]}'")
        elif not parse_si(vals[k], f"{p.name}: ::racer({k})", "") > 0:
            raise RacerInputError(f"{p}: ::racer({k}) must be a positive length, got '{vals[k]}'")
    return vals


def cell_params(cell, vals):
    """Values the cell adds to sizes.tcl (counts that are not sizing results), from its layout module (none for
    a cell not laid out yet)."""
    c = cells.get(cell)
    return dict(c.layout.netlist_params(vals)) if c.has("layout") else {}


def _tcl_path(p):
    s = str(Path(p).resolve())
    if any(c in s for c in "{}\\"):
        raise RacerInputError(f"path {s!r}: braces and backslashes are not supported")
    return "{" + s + "}"


def _libpath_tcl(libdirs):
    """Tcl that appends folders to xschem's symbol search path (where the placed cells' symbols lie)."""
    return "".join(f"append XSCHEM_LIBRARY_PATH {{:{_tcl_path(d)[1:-1]}}}\n" for d in libdirs)


def _script(sizes_tcl, units_tcl, sch, lvs_name, sim_name, status, libdirs=()):
    """The batch script: source the sizes, load, expand each cap into its units, two netlists.
    libdirs: folders appended to XSCHEM_LIBRARY_PATH (the placed cells' symbols), in this order."""
    for d in libdirs:
        if ":" in str(Path(d).resolve()):
            raise RacerInputError(f"folder {d}: a ':' cannot stand in xschem's library path")
    return f"""# written by racer netlist
set racer_status [open {_tcl_path(status)} w]
if {{[catch {{
  source {_tcl_path(sizes_tcl)}
  source {_tcl_path(units_tcl)}
{_libpath_tcl(libdirs)}  xschem load {_tcl_path(sch)}
  set n [xschem get instances]
  for {{set i 0}} {{$i < $n}} {{incr i}} {{
    set key [xschem getprop instance $i units]
    if {{$key eq {{}}}} continue
    set name [xschem getprop instance $i name]
    if {{![info exists ::racer($key)]}} {{ error "instance $name: units=$key is not in sizes.tcl" }}
    set count $::racer($key)
    if {{![string is integer -strict $count] || $count < 1}} {{ error "instance $name: $key = $count" }}
    puts $racer_status "units $name $key $count"
    if {{$count > 1}} {{ xschem setprop instance $i name "$name\\[[expr {{$count - 1}}]:0\\]" fast }}
  }}
  set ::lvs_netlist 1
  set ::top_is_subckt 1
  xschem set netlist_name {lvs_name}
  xschem netlist
  set ::lvs_netlist 0
  xschem set netlist_name {sim_name}
  xschem netlist
}} err]}} {{
  puts $racer_status "error [string map {{"\\n" " "}} $err]"
}} else {{
  puts $racer_status ok
}}
close $racer_status
"""


def _xschem():
    exe = shutil.which("xschem")
    if not exe:
        raise RacerInputError("xschem is not on PATH")
    return exe


def _run_xschem(xschem, argv, cwd):
    # each run its own HOME (its run folder): two xschem runs side by side in one empty HOME (CI's) both
    # create ~/.xschem at start, and one of them could end with exit 1 before its script ran
    env = dict(kit.tool_env(), HOME=str(Path(cwd).resolve()))
    p = subprocess.run(guard.argv([xschem, *argv], XSCHEM_CPU_S, env), cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    why = guard.over(p.returncode, XSCHEM_CPU_S, "xschem")
    if why:
        raise NetlistError(why)
    return p


def check_netlist(path, devices, pins, cell, child_pins=None):
    """An xschem netlist as RACER needs it: .subckt `cell` has the spec's pins in order (and each placed
    cell of `child_pins`, {cell: its spec's pins}, its own), every attribute was resolved, and every
    element line of every subckt is a known device: its letter a key of `devices` ({letter: the model
    names it may carry}, LVS_DEVICES or SIM_DEVICES) and its model one of them, or an X instance of a
    subckt the netlist defines. Returns the netlist; NetlistError (one line) otherwise."""
    try:
        net = spice.read(path, "xschem netlist")
    except RacerInputError as e:                 # xschem's output, not the user's input
        raise NetlistError(str(e)) from None
    sub = net.find(cell)
    if sub is None:
        have = ", ".join(s.name for s in net.all_subckts()) or "none"
        raise NetlistError(f"{path}: no .subckt {cell} (subckts: {have})")
    if sub.pins != list(pins):
        raise NetlistError(f"{path}: pins {' '.join(sub.pins)} are not the spec's {' '.join(pins)}")
    for child, want in (child_pins or {}).items():
        s = net.find(child)
        if s is None:
            raise NetlistError(f"{path}: no .subckt {child} of the placed cell {child}")
        if s.pins != list(want):
            raise NetlistError(f"{path}: {child}'s pins {' '.join(s.pins)} are not its spec's {' '.join(want)}")
    for s in net.all_subckts():
        if s.dots:
            raise NetlistError(f"{path}: unexpected element: {s.dots[0][:100]}")
        for inst in s.instances():
            line = inst.text()
            if "tcleval" in line or "::racer" in line or "?" in line or "@" in line:
                raise NetlistError(f"{path}: unresolved attribute in: {line[:100]}")
            local = inst.kind == "X" and inst.model is not None and net.find(inst.model) is not None
            if local:
                continue
            if inst.kind not in devices:
                raise NetlistError(f"{path}: unexpected element: {line[:100]}")
            models = tuple(m.lower() for m in devices[inst.kind])
            if (inst.model or "").lower() not in models:
                what = f"model {inst.model}" if inst.model else "no model"
                plain = "a plain capacitor" if inst.kind == "C" else f"an {inst.kind} element"
                raise NetlistError(f"{path}: {inst.name} is {plain} ({what}), not the kit's "
                                   f"{' or '.join(devices[inst.kind])}: {line[:100]}")
    return net


def netlist(cell, sizes_tcl=None, outdir=None, svg=False, schematic=None):
    """Write <outdir>/<cell>_lvs.spice and <cell>.spice; return (lvs_path, sim_path).

    sizes_tcl defaults to build/sizing/sizes.tcl, outdir to build/<cell>/netlist/. With svg=True
    also <outdir>/<cell>.svg (the schematic, sizes and unit counts filled in). Every input and the
    output folder are checked first; xschem writes into a temporary folder, and the two netlists
    replace the earlier ones only when both are checked. The library cells the schematic places
    (hierarchy()) are the rooms beside this cell's: their .subckt follow this cell's in both files."""
    spec = specmod.load(cell)
    pins = specmod.pin_names(spec)
    sch = Path(schematic) if schematic else cells.schematic(cell)
    paths.need_file(sch, "schematic")
    children = hierarchy(sch, cells.folder(cell).parent)
    names = [cell] + [c for c, _, _ in children]
    for c in names[1:]:
        cells.check(c)                        # a placed cell must be one of the library's
    given = set()
    for c in names:
        given |= set(cells.get(c).layout.NETLIST_PARAMS) if cells.get(c).has("layout") else set()
    child_pins = {c: specmod.pin_names(specmod.load(c)) for c in names[1:]}

    def params(vals):
        out = {}
        for c in names:
            out.update(cell_params(c, vals))
        return out
    return write_netlists(cell, sch, pins, sizes_tcl, outdir, children=children, child_pins=child_pins,
                          given=given, params=params, svg=svg)


def write_netlists(cell, sch, pins, sizes_tcl=None, outdir=None, children=(), child_pins=None, given=(),
                   params=None, svg=False):
    """netlist()'s work on explicit inputs: the schematic `sch` of `cell` with `pins`; `children`
    hierarchy()'s list of the cells it places and `child_pins` {child: its pins}; `given` the keys
    the cells give themselves and `params(vals)` their values (the layout modules' netlist_params)."""
    sch = Path(sch)
    if not sizes_tcl and not paths.sizes_tcl_path().exists():   # the step's own sizing: none (or a refused one moved)
        raise RacerInputError(f"no sizes at {paths.sizes_tcl_path()}: run `racer size ... --out "
                              f"{paths.sizing_dir()}` first")
    sizes_tcl = Path(sizes_tcl) if sizes_tcl else paths.sizes_tcl_path()
    outdir = Path(outdir) if outdir else paths.build_dir(cell) / "netlist"
    paths.need_file(sch, "schematic")
    child_pins = dict(child_pins or {})
    missing = [c for c, _, _ in children if c not in child_pins]
    if missing:
        raise RacerInputError(f"no pins given for the placed cell(s) {', '.join(missing)}")
    keys, counts = hierarchy_keys(sch, children)
    given = set(given)
    vals = read_sizes_tcl(sizes_tcl, keys - given, counts - given)
    extra = dict(params(vals)) if params else {}
    rc, = kit.need("xschemrc")
    xschem = _xschem()
    for q in (sizes_tcl, sch, outdir, *(sy.parent for _, _, sy in children)):   # named in Tcl: no braces
        _tcl_path(q)
    paths.out_dir(outdir, "netlist folder")
    for name in (f"{cell}_lvs.spice", f"{cell}.spice", f"{cell}_units.tcl", f"{cell}_netlist.tcl",
                 *([f"{cell}.svg"] if svg else [])):      # each file the move below replaces
        paths.out_file(outdir / name, "netlist output")
    work = Path(tempfile.mkdtemp(prefix=".racer_netlist_", dir=outdir))
    try:
        units_tcl = work / f"{cell}_units.tcl"
        units_tcl.write_text("# written by racer netlist: counts that are not sizing results (the cell's layout rule)\n"
                             + "".join(f"set ::racer({k}) {v}\n" for k, v in sorted(extra.items())))
        libdirs = _child_libdirs(children, dict(vals, **{k: str(v) for k, v in extra.items()}), work / "lib")
        lvs, sim = work / f"{cell}_lvs.spice", work / f"{cell}.spice"
        status = work / f"{cell}_netlist.status"
        script = work / f"{cell}_netlist.tcl"
        script.write_text(_script(sizes_tcl, units_tcl, sch, lvs.name, sim.name, status, libdirs))
        argv = ["-x", "-q", "-s", "--rcfile", str(rc), "-o", str(work.resolve()), "--script", str(script.resolve())]
        p = _run_xschem(xschem, argv, cwd=work)
        if not status.is_file():                  # xschem ended before its script began: once more, then say so
            p = _run_xschem(xschem, argv, cwd=work)
        state = status.read_text().splitlines() if status.is_file() else []
        errors = [s[6:] for s in state if s.startswith("error ")]
        if errors or "ok" not in state:
            why = errors[0] if errors else ((p.stderr + p.stdout).strip().splitlines()
                                            or [f"exit {p.returncode}, before its script ran"])[-1]
            raise NetlistError(f"xschem netlisting of {sch.name} failed: {why}")
        for f in (lvs, sim):
            if not f.is_file():
                raise NetlistError(f"xschem wrote no {f.name}")
        for f, devices in ((lvs, LVS_DEVICES), (sim, SIM_DEVICES)):
            _no_missing_symbol(f)
            check_netlist(f, devices, pins, cell, child_pins)
        if svg:
            render_svg(xschem, sizes_tcl, units_tcl, sch, work / f"{cell}.svg", libdirs)
        for f in work.iterdir():
            if f.is_file() and f.suffix in (".spice", ".svg", ".tcl"):
                os.replace(f, outdir / f.name)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return outdir / f"{cell}_lvs.spice", outdir / f"{cell}.spice"


def _child_libdirs(children, vals, lib):
    """The folders xschem searches for the placed cells' symbols: `lib` first, holding a copy (symbol
    and schematic, its units= caps expanded) of each child whose schematic names unit counts, then
    each child's own schematic folder."""
    dirs = []
    for name, child, sym in children:
        _keys, units = schematic_keys(child)
        if units:
            lib.mkdir(exist_ok=True)
            (lib / f"{name}.sch").write_text(expand_units(child.read_text(), vals))
            shutil.copyfile(sym, lib / f"{name}.sym")
    if children and lib.is_dir():
        dirs.append(lib)
    for _name, _child, sym in children:
        if sym.parent not in dirs:
            dirs.append(sym.parent)
    return dirs


def _no_missing_symbol(path):
    """NetlistError when xschem could not find a placed symbol (it writes `* x1 - sym IS MISSING`)."""
    for line in Path(path).read_text(errors="replace").splitlines():
        if "IS MISSING" in line:
            raise NetlistError(f"{Path(path).name}: xschem found no symbol: {line.strip('* ').strip()}")


def render_svg(xschem, sizes_tcl, units_tcl, sch, out, libdirs=()):
    """The schematic as SVG (light colours), attributes evaluated against the sizes; libdirs are
    appended to the symbol search path (the placed cells' symbols)."""
    rc = kit.xschemrc()
    out = Path(out)
    out.unlink(missing_ok=True)
    tcl = (f"set dark_colorscheme 0; source {_tcl_path(sizes_tcl)}; source {_tcl_path(units_tcl)}; "
           + _libpath_tcl(libdirs).replace("\n", "; "))
    p = _run_xschem(xschem, ["-x", "-q", "--rcfile", str(rc), "--tcl", tcl, "--svg", "--plotfile",
                             str(out.resolve()), str(Path(sch).resolve())], cwd=out.parent)
    if not out.is_file():
        raise NetlistError(f"xschem wrote no SVG ({p.stderr.strip()[-200:] or f'exit {p.returncode}'})")
    return out


def add_arguments(p):
    cells.add_argument(p)
    p.add_argument("--sizes-tcl", help="sizes written by `racer size` (default build/sizing/sizes.tcl)")
    p.add_argument("--out", help="folder for the netlists (default build/<cell>/netlist)")
    p.add_argument("--svg", action="store_true", help="also render the schematic to <out>/<cell>.svg")
    p.add_argument("--schematic", help=argparse.SUPPRESS)   # another .sch with the same pins (tests)


def run(args):
    cell = cells.of(args)
    try:
        lvs, sim = netlist(cell, args.sizes_tcl, args.out, svg=args.svg, schematic=args.schematic)
    except NetlistError as e:
        print(f"racer netlist: {e}")
        return EXIT_FAIL
    n = {"C": 0, "M": 0, "X": 0}
    subs = spice.read(lvs, "LVS netlist").all_subckts()
    for sub in subs:
        for inst in sub.instances():
            n[inst.kind] = n.get(inst.kind, 0) + 1
    cells_in = f"; {n['X']} cell instances, .subckt {' '.join(s.name for s in subs)}" if len(subs) > 1 else ""
    print(f"LVS reference: {lvs}  ({n['C']} cmim units, {n['M']} transistors{cells_in})")
    print(f"simulation:    {sim}")
    if args.svg:
        print(f"schematic SVG: {Path(lvs).parent / (cell + '.svg')}")
    return EXIT_PASS
