"""racer netlist: xschem batch netlists of racer_core from design/racer_core.sch.

The schematic holds no size. Its instances read every W, L and cmim w/l from `::racer(...)`
through xschem's tcleval(); `sizes.tcl` (written by `racer size`) is sourced before the schematic
is loaded. Each cap instance names its unit count by key (`units=unit_cs_n`): before netlisting,
the batch script renames such an instance `CS` to the vector `CS[n-1:0]`, which xschem netlists
as n separate unit instances (one cmim per unit, as the layout draws them: the LVS combines
parallel units on both sides, and each unit draws its own mismatch in Monte Carlo). The dummy
count is not a sizing result: it comes from racer.floorplan (the array rule the layout follows)
and is passed as `::racer(unit_dummy_n)`.

Two netlists, one xschem run:
- `<cell>_lvs.spice`: the LVS reference (`lvs_netlist`: M and C prefixes, kit model names);
- `<cell>.spice`: a simulatable .subckt (`top_is_subckt`: the kit's X instances).
"""
import argparse
import re
import shutil
import subprocess
from pathlib import Path

from . import floorplan, kit, paths
from .errors import EXIT_FAIL, EXIT_PASS, RacerInputError
from .units import parse_si

CELL = paths.CELL
SCHEMATIC = paths.DESIGN / f"{CELL}.sch"

# docs/design.md: the subckt pin order of every racer_core netlist.
PINS = ("VX VDAC VFB PR PS VREFP VCM VREFN S1P S1M S1N S2P S2M S2N S3 VDD VSS").split()

# The keys the schematic reads from sizes.tcl (racer.sizing.to_tcl writes them).
SIZE_KEYS = tuple(
    [f"{d}_{k}" for d in ("unit_cs", "unit_cr", "unit_cc") for k in ("w", "l", "n")]
    + ["unit_dummy_w", "unit_dummy_l"]
    + [f"{d}_{k}" for d in ("s3", "s12", "inv") for k in ("wn", "wp", "ln", "lp")])
COUNT_KEYS = ("unit_cs_n", "unit_cr_n", "unit_cc_n")

_SET_RX = re.compile(r"^\s*set\s+::racer\((\w+)\)\s+(\S+)\s*$")
XSCHEM_TIMEOUT = 120


class NetlistError(Exception):
    """xschem ran but did not leave a usable netlist (a check failed, exit 1)."""


def read_sizes_tcl(path):
    """{key: text} of a sizes.tcl; RacerInputError if it is missing, malformed or incomplete."""
    p = Path(path)
    if not p.is_file():
        raise RacerInputError(f"no sizes.tcl at {p}: run `racer size ... --out {p.parent}` first")
    vals = {}
    for n, line in enumerate(p.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = _SET_RX.match(line)
        if not m:
            raise RacerInputError(f"{p}:{n}: not a `set ::racer(<key>) <value>` line: {line.strip()[:60]}")
        vals[m.group(1)] = m.group(2)
    missing = [k for k in SIZE_KEYS if k not in vals]
    if missing:
        raise RacerInputError(f"{p}: missing {', '.join(missing)} (rewrite it with `racer size`)")
    for k in SIZE_KEYS:
        if k in COUNT_KEYS:
            if not re.fullmatch(r"[1-9]\d*", vals[k]):
                raise RacerInputError(f"{p}: ::racer({k}) must be a positive whole count, got '{vals[k]}'")
        elif not parse_si(vals[k], f"{p.name}: ::racer({k})", "") > 0:
            raise RacerInputError(f"{p}: ::racer({k}) must be a positive length, got '{vals[k]}'")
    return vals


def dummy_count(vals):
    """Dummy units for the sizes of read_sizes_tcl(): racer.floorplan's rule."""
    return floorplan.dummy_count(*(int(vals[k]) for k in COUNT_KEYS))


def _tcl_path(p):
    s = str(Path(p).resolve())
    if any(c in s for c in "{}\\"):
        raise RacerInputError(f"path {s!r}: braces and backslashes are not supported")
    return "{" + s + "}"


def _script(sizes_tcl, units_tcl, sch, lvs_name, sim_name, status):
    """The batch script: source the sizes, load, expand each cap into its units, two netlists."""
    return f"""# written by racer netlist
set racer_status [open {_tcl_path(status)} w]
if {{[catch {{
  source {_tcl_path(sizes_tcl)}
  source {_tcl_path(units_tcl)}
  xschem load {_tcl_path(sch)}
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


def _run_xschem(argv, cwd):
    env = kit.tool_env()
    try:
        p = subprocess.run([_xschem(), *argv], cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem did not finish in {XSCHEM_TIMEOUT} s") from None
    return p


def read_subckt(path):
    """(pins, device lines) of the one .subckt in an xschem netlist."""
    text = Path(path).read_text()
    lines, pins, body, inside = [], None, [], False
    for raw in text.splitlines():           # join SPICE continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            if pins is not None:
                raise NetlistError(f"{path}: more than one .subckt")
            pins, inside = line.split()[2:], True
        elif low.startswith(".ends"):
            inside = False
        elif inside and line and not line.startswith("*"):
            body.append(line)
    if pins is None:
        raise NetlistError(f"{path}: no .subckt")
    return pins, body


def check_netlist(path, prefixes):
    """The header is the contract's, every attribute was resolved, every line is a known element."""
    pins, body = read_subckt(path)
    if pins != list(PINS):
        raise NetlistError(f"{path}: pins {' '.join(pins)} are not the contract's {' '.join(PINS)}")
    for line in body:
        if "tcleval" in line or "::racer" in line or "?" in line or "@" in line:
            raise NetlistError(f"{path}: unresolved attribute in: {line[:100]}")
        if line[0].upper() not in prefixes:
            raise NetlistError(f"{path}: unexpected element: {line[:100]}")
    return body


def netlist(sizes_tcl=None, outdir=None, svg=False, schematic=None):
    """Write <outdir>/racer_core_lvs.spice and racer_core.spice; return (lvs_path, sim_path).

    sizes_tcl defaults to build/<cell>/sizes.tcl, outdir to build/<cell>/netlist/. With svg=True
    also <outdir>/racer_core.svg (the schematic, sizes and unit counts filled in)."""
    sizes_tcl = Path(sizes_tcl) if sizes_tcl else paths.build_dir() / "sizes.tcl"
    outdir = Path(outdir) if outdir else paths.build_dir() / "netlist"
    sch = Path(schematic) if schematic else SCHEMATIC
    if not sch.is_file():
        raise RacerInputError(f"schematic {sch} does not exist")
    vals = read_sizes_tcl(sizes_tcl)
    n_dummy = dummy_count(vals)
    outdir.mkdir(parents=True, exist_ok=True)
    units_tcl = outdir / f"{CELL}_units.tcl"
    units_tcl.write_text("# written by racer netlist: counts that are not sizing results\n"
                         f"# dummy units around the array: racer.floorplan.dummy_count()\n"
                         f"set ::racer(unit_dummy_n) {n_dummy}\n")
    lvs, sim = outdir / f"{CELL}_lvs.spice", outdir / f"{CELL}.spice"
    status = outdir / f"{CELL}_netlist.status"
    script = outdir / f"{CELL}_netlist.tcl"
    for f in (lvs, sim, status):
        f.unlink(missing_ok=True)
    script.write_text(_script(sizes_tcl, units_tcl, sch, lvs.name, sim.name, status))
    rc = kit.xschemrc()
    if not rc.is_file():
        raise RacerInputError(f"the kit's xschemrc is missing: {rc}")
    p = _run_xschem(["-x", "-q", "-s", "--rcfile", str(rc), "-o", str(outdir.resolve()),
                     "--script", str(script.resolve())], cwd=outdir)
    state = status.read_text().splitlines() if status.is_file() else []
    errors = [s[6:] for s in state if s.startswith("error ")]
    if errors or "ok" not in state:
        why = errors[0] if errors else (p.stderr.strip().splitlines() or [f"exit {p.returncode}"])[-1]
        raise NetlistError(f"xschem netlisting of {sch.name} failed: {why}")
    for f in (lvs, sim):
        if not f.is_file():
            raise NetlistError(f"xschem wrote no {f}")
    check_netlist(lvs, "CM")
    check_netlist(sim, "X")
    if svg:
        render_svg(sizes_tcl, units_tcl, sch, outdir / f"{CELL}.svg")
    return lvs, sim


def render_svg(sizes_tcl, units_tcl, sch, out):
    """The schematic as SVG (light colours), attributes evaluated against the sizes."""
    rc = kit.xschemrc()
    out = Path(out)
    out.unlink(missing_ok=True)
    tcl = f"set dark_colorscheme 0; source {_tcl_path(sizes_tcl)}; source {_tcl_path(units_tcl)}"
    p = _run_xschem(["-x", "-q", "--rcfile", str(rc), "--tcl", tcl, "--svg", "--plotfile", str(out.resolve()),
                     str(Path(sch).resolve())], cwd=out.parent)
    if not out.is_file():
        raise NetlistError(f"xschem wrote no SVG ({p.stderr.strip()[-200:] or f'exit {p.returncode}'})")
    return out


def add_arguments(p):
    p.add_argument("--sizes-tcl", help="sizes written by `racer size` (default build/racer_core/sizes.tcl)")
    p.add_argument("--out", help="folder for the netlists (default build/racer_core/netlist)")
    p.add_argument("--svg", action="store_true", help="also render the schematic to <out>/racer_core.svg")
    p.add_argument("--schematic", help=argparse.SUPPRESS)   # another .sch with the same pins (tests)


def run(args):
    try:
        lvs, sim = netlist(args.sizes_tcl, args.out, svg=args.svg, schematic=args.schematic)
    except NetlistError as e:
        print(f"racer netlist: {e}")
        return EXIT_FAIL
    _, body = read_subckt(lvs)
    n = {"C": 0, "M": 0}
    for line in body:
        n[line[0].upper()] = n.get(line[0].upper(), 0) + 1
    print(f"LVS reference: {lvs}  ({n['C']} cmim units, {n['M']} transistors)")
    print(f"simulation:    {sim}")
    if args.svg:
        print(f"schematic SVG: {Path(lvs).parent / (CELL + '.svg')}")
    return EXIT_PASS
