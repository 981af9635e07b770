"""racer pex: klayout-pex (kpex) 2.5D parasitic extraction of a GDS, and a load check in ngspice.

kpex lives in its own Python 3.12 venv ($RACER_PEX_VENV, default <repo>/.venv-pex; made by
scripts/setup-pex.sh). It runs its own copy of the kit's LVS (the layout against the LVS netlist),
then the 2.5D engine, with `--blackbox true` so that each cmim stays a `cap_cmim` model instance and
only the wiring's capacitances are added (`Cext_*`, and `Rext_*` in RC mode).

kpex names the subckt's ports after the layout's labels, in an order that changes from run to run
(not the schematic's), and adds a port `sub!` for the substrate when no substrate tie joins it to a
labelled net. The stable netlist `<out>/<gds-stem>_pex.spice` is kpex's in a canonical form
(`racer.spice.canonical_netlist`): the `.SUBCKT <top>` header's ports in the LVS netlist's order (the
contract's order of docs/design.md; by name without an LVS netlist), then any extra layout port by name, `sub!`
last (tie it to VSS); internal nets and instances renamed from the circuit's structure and the lines
sorted, the devices' parameters and the parasitics' values as kpex wrote them. Two extractions of the
same layout give the same file byte for byte (no date or run time in it: the run's info has them).

A cell that places other cells (GDS cell instances) is extracted flat: kpex 0.6.12 computes its
capacitances on the flattened shapes but writes them into the top subckt beside the LVS netlist's
hierarchy, so that a child's internal net is a dangling node in the top subckt (ngspice: singular
matrix), a child's cmim counts again as a parasitic plate capacitance and its MOS overlaps as
wiring capacitance, and every net under a child's pin shape becomes an extra port. `flat_copy`
gives kpex the top cell flattened, with the child cells' labels and pin shapes left out (the top
cell's own name its nets); kpex's LVS then flattens the reference's child .subckt to match.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import cells
from . import gds as gds_mod
from . import kit as kitmod
from . import guard, paths
from . import spice
from .errors import EXIT_FAIL, EXIT_PASS, RacerInputError

DEFAULT_VENV = paths.ROOT / ".venv-pex"
SUBSTRATE_PORT = "sub!"
# Hang guards, in CPU seconds each tool may use (racer.guard), never wall seconds: kpex extracts a cell
# of the library in 25-30 CPU s and ngspice loads an extracted netlist in about 1; a run that used these
# would never end. `kpex --version` only reads its install.
KPEX_CPU_S = 3600
KPEX_VERSION_CPU_S = 120
NGSPICE_LOAD_CPU_S = 600
# pins the load check biases (others sit at 0 V through 1 kOhm)
LOAD_BIAS = {"VDD": 3.3}


class PexError(Exception):
    """kpex ran but gave no usable netlist (exit 1)."""


def pex_venv():
    return Path(os.environ.get("RACER_PEX_VENV") or DEFAULT_VENV)


def kpex_exe():
    """The kpex command of the pex venv; RacerInputError (exit 2) when it is not installed."""
    exe = pex_venv() / "bin" / "kpex"
    if not (exe.is_file() and os.access(exe, os.X_OK)):
        raise RacerInputError(f"klayout-pex is not installed in {pex_venv()}: run scripts/setup-pex.sh")
    return exe


def kpex_version():
    try:
        p = subprocess.run(guard.argv([kpex_exe(), "--version"], KPEX_VERSION_CPU_S), capture_output=True,
                           text=True, stdin=subprocess.DEVNULL)
    except OSError:
        return None
    return p.stdout.strip().split()[-1] if p.returncode == 0 and p.stdout.strip() else None


# ---------------------------------------------------------------------------------------------
# input checks

def check_gds(gds, topcell=None):
    """The GDS path and the cell to extract; RacerInputError for a missing GDS or an unknown cell."""
    return Path(gds), gds_mod.top_cell(gds, topcell)[1]


def _pins(netlist, name, what, error=RacerInputError):
    """The pins of subckt `name` of a netlist file (None when it has none); `error` when it is not SPICE."""
    try:
        return spice.read(netlist, what).pins(name)
    except RacerInputError as e:
        raise error(str(e)) from None


# ---------------------------------------------------------------------------------------------
# extraction

def _kpex_cmd(gds, lvs_netlist, topcell, rundir, mode, pdk, raw):
    # warnings and errors only: kpex's rich tables of every layer and step took a tenth of its CPU seconds on
    # the example's comparator (44.6 -> 40.0 s); the LVS verdict is read from the kit LVS's own log (*_lvs.log) either way
    cmd = [str(kpex_exe()), "extract", "--log-level", "warning", "--pdk", pdk, "--gds", str(gds)]
    if lvs_netlist is not None:
        cmd += ["--schematic", str(lvs_netlist)]
    cmd += ["--cell", topcell, "--2.5D", "--blackbox", "true", "--mode", mode,
            "--out-dir", str(rundir), "--out-netlist", str(raw)]
    return cmd


def split_fingers(netlist, out):
    """kpex runs the kit's LVS without simplify, so parallel devices are not combined: a cell that
    draws a MOS of ng fingers as ng parallel devices would not match its reference (one device of
    total W, ng fingers). Writes `out`, the reference with each such device as ng devices of W/ng
    (the same circuit), and returns it; returns `netlist` itself when no device has fingers."""
    lines, split = [], False
    for s in spice.read(netlist, "LVS netlist").lines:
        inst = spice.Instance.parse(s)
        try:
            ng = int(inst.get("ng", 1)) if inst.kind == "M" else 1
            w = inst.get("w") / ng if ng > 1 else None
        except (RacerInputError, TypeError):          # ng or w an expression, or no w
            ng = 1
        if ng <= 1:
            lines.append(s)
            continue
        split = True
        for k in range(ng):
            f = spice.Instance([f"{inst.name}_f{k}"] + inst.tokens[1:])
            f.set("w", f"{w * 1e6:.6g}u")
            f.set("ng", "1")
            lines.append(f.text())
    if not split:
        return netlist
    paths.write_text(out, "\n".join(lines) + "\n")
    return Path(out)


def flat_copy(gds, topcell, out):
    """Write `out`: `topcell` of `gds` flattened, the label texts (<layer>/25) and pin shapes
    (<layer>/2) of the cells below it left out, the top cell's own kept; returns `out`, or None (and
    writes nothing) when the top cell places no other cell."""
    import klayout.db as kdb
    from .layout.primitives import LABEL_DATATYPE, PIN_DATATYPE
    ly = gds_mod.read(gds)
    top = ly.cell(topcell)
    below = list(top.called_cells())
    if not below:
        return None
    marks = [li for li in ly.layer_indexes() if ly.get_info(li).datatype in (LABEL_DATATYPE, PIN_DATATYPE)]
    for ci in below:
        for li in marks:
            ly.cell(ci).shapes(li).clear()
    top.flatten(-1, True)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(str(out), opt)
    return Path(out)


def _lvs_verdict(log_text):
    if "Congratulations! Netlists match" in re.sub(r"\s+", " ", log_text):
        return True
    if "Netlists don't match" in re.sub(r"\s+", " ", log_text):
        return False
    return None


def extract(gds, lvs_netlist, outdir, topcell, mode="C", pdk=kitmod.DEFAULT_KIT, info=None):
    """Run kpex 2.5D on `topcell` of `gds` (LVS against `lvs_netlist`, or kpex's dummy schematic when
    None) into `outdir/<gds-stem>/` and write `outdir/<gds-stem>_pex.spice` (see the module doc).
    Returns that path. `info`, a dict if given, gets the run's facts (seconds, pins, LVS verdict).
    RacerInputError for bad input or no kpex; PexError when kpex gives no netlist."""
    kitmod.check_kit(pdk)
    mode = {"C": "CC", "CC": "CC", "RC": "RC"}.get(str(mode).upper())
    if mode is None:
        raise RacerInputError("--mode must be C or RC")
    gds, topcell = check_gds(gds, topcell)
    schematic_pins = None
    if lvs_netlist is not None:
        lvs_netlist = paths.need_file(lvs_netlist, "LVS netlist").resolve()
        schematic_pins = _pins(lvs_netlist, topcell, "LVS netlist")
        if schematic_pins is None:
            raise RacerInputError(f"LVS netlist '{lvs_netlist}' has no .subckt {topcell}")
    kpex_exe()
    gds = Path(gds).resolve()
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    rundir = outdir / gds.stem
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    raw = rundir / f"{topcell}_kpex_raw.spice"
    kpex_ref = None if lvs_netlist is None else split_fingers(lvs_netlist, rundir / f"{lvs_netlist.stem}_fingers.spice")
    flat = flat_copy(gds, topcell, rundir / f"{topcell}_flat.gds")       # kpex takes a flat cell only
    cmd = _kpex_cmd(flat or gds, kpex_ref, topcell, rundir, mode, pdk, raw)
    env = kitmod.tool_env(pdk)
    env.setdefault("COLUMNS", "160")
    log = rundir / "kpex_stdout.log"
    started = time.strftime("%Y-%m-%d %H:%M:%S")
    t0 = time.monotonic()
    with open(log, "w") as fh:
        p = subprocess.run(guard.argv(cmd, KPEX_CPU_S, env), stdout=fh, stderr=subprocess.STDOUT, env=env,
                           cwd=rundir, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - t0                  # a record (the report's), never a verdict
    why = guard.over(p.returncode, KPEX_CPU_S, "kpex")
    if why:
        raise PexError(f"{why} (log {log})")
    log_text = log.read_text(errors="replace")
    log_text += "".join(q.read_text(errors="replace") for q in rundir.rglob("*_lvs.log"))
    if p.returncode != 0:
        tail = [ln.strip() for ln in log_text.splitlines() if ln.strip()][-1:] or ["(no output)"]
        raise PexError(f"kpex exited {p.returncode}: {tail[0][:200]} (log {log})")
    if not raw.is_file():  # older kpex: find the engine's netlist in the run folder
        found = sorted(q for q in rundir.rglob("*_k25d_pex_netlist.spice") if "reduced" not in q.name)
        if not found:
            raise PexError(f"kpex wrote no *_k25d_pex_netlist.spice under {rundir} (log {log})")
        shutil.copyfile(found[0], raw)
    kpex_pins = _pins(raw, topcell, "kpex netlist", PexError)
    if kpex_pins is None:
        raise PexError(f"kpex netlist {raw} has no .SUBCKT {topcell}")
    stable = outdir / f"{gds.stem}_pex.spice"
    ports, missing, extra = _write_stable(raw, stable, topcell, kpex_pins, schematic_pins, cmd, seconds)
    if info is not None:
        info.update(seconds=round(seconds, 2), started=started, kpex_pins=kpex_pins, pins=ports,
                    missing_pins=missing, extra_pins=extra, lvs_match=_lvs_verdict(log_text),
                    raw_netlist=str(raw), run_dir=str(rundir), command=cmd, mode=mode,
                    flattened=str(flat) if flat else None)
    return stable


def _write_stable(raw, stable, topcell, kpex_pins, schematic_pins, cmd, seconds=None):
    """kpex's netlist in the canonical form of `spice.canonical_netlist`, the .SUBCKT header's ports in the
    LVS netlist's order (by name when there is none), then the layout's extra ports by name (kpex's
    substrate port `sub!` last). The header comments carry no date, run time or folder (the run's info
    keeps them; `seconds` is not written), so that two extractions of the same layout give the same
    file. Returns (ports, missing pins, extra ports)."""
    text = raw.read_text(errors="replace")
    kp = {p.lower() for p in kpex_pins}
    if schematic_pins is None:                  # kpex's own order changes from run to run
        order = sorted((p for p in kpex_pins if p != SUBSTRATE_PORT), key=spice.natural_key)
    else:
        order = list(schematic_pins)
    names = {p.lower() for p in order}
    missing = [p for p in order if p.lower() not in kp]
    extra = sorted((p for p in kpex_pins if p.lower() not in names and p != SUBSTRATE_PORT), key=spice.natural_key)
    order += extra
    if SUBSTRATE_PORT in kpex_pins and SUBSTRATE_PORT not in order:
        order.append(SUBSTRATE_PORT)
    head = re.compile(r"^[ \t]*\.subckt[ \t]+" + re.escape(topcell) + r"\b[^\n]*(\n\+[^\n]*)*", re.I | re.M)
    m = head.search(text)
    if not m:
        raise PexError(f"kpex netlist {raw} has no .SUBCKT {topcell}")
    banner = _kpex_banner(text[:m.start()])
    body = text[:m.start()] + f".SUBCKT {topcell} {' '.join(order)}" + text[m.end():]
    try:
        body = spice.canonical_netlist(body, topcell)
    except ValueError as e:
        raise PexError(f"kpex netlist {raw}: {e}") from None
    hdr = [
        f"* {topcell}: parasitic extraction by racer pex, in racer's canonical form",
        "* " + " ".join(Path(c).name if i == 0 or os.sep in c else c for i, c in enumerate(cmd)),
    ]
    if banner:
        hdr.append(f"* {banner}")
    hdr += [
        ("* ports: by name (no LVS netlist)" if schematic_pins is None else "* ports: the LVS netlist's order"
         + (", then the layout's extra ports by name" if extra else ""))
        + (f"; {SUBSTRATE_PORT} is the substrate: tie it to VSS" if SUBSTRATE_PORT in order else ""),
        "* internal nets renamed n<k> from the circuit's structure, elements renumbered and sorted "
        "(values as kpex wrote them)",
    ]
    if missing:
        hdr.append(f"* WARNING: the layout has no pin for {' '.join(missing)} (unconnected ports)")
    paths.write_text(stable, "\n".join(hdr) + "\n" + body)
    return order, missing, extra


def _kpex_banner(text):
    """kpex's comment banner in one line, without its date."""
    keep = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s.startswith("*"):
            continue
        s = s.lstrip("*").strip()
        if (not re.search(r"[A-Za-z0-9]", s) or re.search(r"\b(date|time)\b", s, re.I)
                or re.search(r"\d{4}-\d\d-\d\d|\d\d:\d\d", s)):
            continue
        keep.append(s)
    return "; ".join(keep)


# ---------------------------------------------------------------------------------------------
# statistics of the extracted netlist

def parasitics(netlist, net=None):
    """Counts of the parasitic C and R elements kpex added, their total C, and (with `net`) the
    capacitance between `net` and every other net (F), from the `Cext`/`Rext` lines of a kpex netlist."""
    n_c = n_r = 0
    total = 0.0
    coupling = {}
    for s in spice.read(netlist, "extracted netlist").lines:
        tok = spice.tokens(s)
        if len(tok) < 4:
            continue
        kind = tok[0][0].upper()
        if kind == "C" and not tok[0].lower().startswith("c$"):  # C$ would be a device (non-blackbox MIM)
            c = spice.number(tok[3])
            if c is None:
                continue
            n_c += 1
            total += c
            a, b = spice.node_net(tok[1]), spice.node_net(tok[2])
            if net is None:
                continue
            if a.lower() == net.lower() and b.lower() != net.lower():
                coupling[b] = coupling.get(b, 0.0) + c
            elif b.lower() == net.lower() and a.lower() != net.lower():
                coupling[a] = coupling.get(a, 0.0) + c
        elif kind == "R" and tok[0].lower().startswith("rext"):
            n_r += 1
    return {"n_caps": n_c, "n_res": n_r, "c_total_f": total,
            "net": net, "net_total_f": sum(coupling.values()), "net_coupling_f": coupling}


# ---------------------------------------------------------------------------------------------
# ngspice load check

spiceinit_text = kitmod.spiceinit_text


def _node(pin):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", pin)


_FATAL = re.compile(r"(^|\s)(error|fatal)\b|unknown subckt|could not find|no such vector|"
                    r"singular matrix|timestep too small|simulation\(s\) aborted|too few parameters",
                    re.I)


def loads_in_ngspice(path, subckt=None, pdk=kitmod.DEFAULT_KIT, bias=None, keep_dir=None):
    """True when ngspice (kit models, one thread) reads `path`, instantiates `subckt` (default the
    file's last .subckt) with every pin tied through 1 kOhm to an ideal source (VDD
    3.3 V, the others 0 V) and solves .op."""
    path = Path(path).resolve()
    if not path.is_file():
        raise RacerInputError(f"netlist '{path}' does not exist")
    try:
        net = spice.read(path)
    except RacerInputError:                              # not readable SPICE: it does not load
        return False
    if not net.subckts:
        return False
    name = subckt or net.top().name
    pins = net.pins(name)
    if pins is None:
        return False
    bias = dict(LOAD_BIAS if bias is None else bias)
    deck = ["* racer pex: load check", ".lib cornerMOShv.lib mos_tt", ".lib cornerCAP.lib cap_typ",
            ".lib cornerRES.lib res_typ", f".include {path}",
            f"Xdut {' '.join(_node(p) for p in pins)} {name}"]
    for i, p in enumerate(pins):
        v = next((x for k, x in bias.items() if k.lower() == p.lower()), 0.0)
        deck += [f"Rtie{i} {_node(p)} s{i} 1k", f"Vtie{i} s{i} 0 {v}"]
    deck += [".control", "op", f"print v({_node(pins[0])})", "echo RACER_LOAD_DONE", ".endc", ".end"]
    run_dir = Path(keep_dir) if keep_dir else Path(tempfile.mkdtemp(prefix="racer_pex_load_"))
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        (run_dir / ".spiceinit").write_text(spiceinit_text(pdk))
        (run_dir / "load.sp").write_text("\n".join(deck) + "\n")
        env = kitmod.tool_env(pdk)
        try:
            p = subprocess.run(guard.argv(["ngspice", "-b", "load.sp"], NGSPICE_LOAD_CPU_S, env), cwd=run_dir,
                               env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except OSError:
            return False
        out = p.stdout + "\n" + p.stderr
        (run_dir / "load.log").write_text(out)
        ok_value = re.search(rf"^\s*v\({re.escape(_node(pins[0]).lower())}\)\s*=\s*[-+0-9.eE]+",
                             out, re.I | re.M)
        return p.returncode == 0 and bool(ok_value) and "RACER_LOAD_DONE" in out and not _FATAL.search(out)
    finally:
        if not keep_dir:
            shutil.rmtree(run_dir, ignore_errors=True)


# ---------------------------------------------------------------------------------------------
# command

def _sig(x, digits=6):
    return float(f"{x:.{digits}g}")


def add_arguments(p):
    cells.add_argument(p)
    p.add_argument("gds", metavar="GDS", nargs="?", help="layout to extract (default build/<cell>/layout/<cell>.gds)")
    p.add_argument("--schematic", metavar="NETLIST",
                   help="LVS reference netlist (default build/<cell>/netlist/<cell>_lvs.spice when "
                        "it exists; else kpex makes a dummy one and the pins are sorted by name)")
    p.add_argument("--topcell", metavar="NAME", help="extract another top cell of the GDS (its results do not "
                                                     "count for the cell)")
    p.add_argument("--out", metavar="DIR", help="output folder (default build/<cell>/pex)")
    p.add_argument("--mode", default="C", type=str.upper, choices=("C", "RC"),
                   help="C: capacitances only (default); RC: resistors too")
    p.add_argument("--net", help="net whose parasitic capacitance the results report (default: the cell "
                                 "spec's pex: {net: NAME}; none: the totals only)")
    p.add_argument("--pdk", default=kitmod.DEFAULT_KIT, help=f"process kit (default {kitmod.DEFAULT_KIT})")
    p.add_argument("--no-results", action="store_true",
                   help="do not write build/<cell>/results/pex.json (row pex, view extracted)")


def _layout_nets(gds, topcell):
    """The label texts of the GDS's cell itself (the net names a --net may give; a placed cell's
    labels name its own nets, which the flat extraction does not keep)."""
    from .layout.primitives import LABEL_DATATYPE
    ly = gds_mod.read(gds)
    cell = ly.cell(topcell)
    names = set()
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != LABEL_DATATYPE:
            continue
        for sh in cell.shapes(li).each():
            if sh.is_text():
                names.add(sh.text.string)
    return names


def run(args):
    kitmod.check_kit(args.pdk)
    kitmod.need("klayout_tech", "models", "osdi", kit=args.pdk)       # kpex and the load check
    cell = cells.of(args)
    gds, topcell, own = gds_mod.for_cell(cell, args.gds, args.topcell)
    schematic = args.schematic
    if schematic is not None:
        schematic = paths.need_file(schematic, "LVS netlist").resolve()
    else:
        default = paths.build_dir(cell) / "netlist" / f"{topcell}_lvs.spice"
        if default.exists() and not default.is_file():
            raise RacerInputError(f"LVS netlist '{default}' is a folder, not a file")
        schematic = default.resolve() if default.is_file() else None
    if schematic is not None:                            # it defines topcell, with M/C devices (kpex's LVS
        from .lvs import read_reference                  # needs them, not the simulation netlist's X lines)
        read_reference(schematic, topcell)
    nets = _layout_nets(gds, topcell)
    if not nets and args.net is not None:
        raise RacerInputError(f"--net {args.net}: {topcell} in '{gds}' has no net labels")
    if args.net is None:                                 # the cell's spec names the net it reports (pex: {net: })
        args.net = (cells.get(cell).spec.get("pex") or {}).get("net")
    if args.net is not None and nets and args.net.lower() not in {n.lower() for n in nets}:
        raise RacerInputError(f"--net {args.net}: no such net in {topcell} (labels: {', '.join(sorted(nets))})")
    kpex_exe()                                           # exit 2 early when kpex is missing
    outdir = paths.out_dir(Path(args.out) if args.out else paths.build_dir(cell) / "pex", "--out folder")
    stem = Path(gds).stem                                # what extract() and the load check will write
    paths.run_folder(outdir / stem, ("kpex_stdout.log",), "kpex run folder")   # extract() empties it
    paths.out_dir(outdir / f"{stem}_load", "load check folder")
    paths.out_file(outdir / f"{stem}_pex.spice", "extracted netlist")
    if not args.no_results:
        paths.results_dir(cell)
    if schematic is None:
        print(f"racer pex: no --schematic and no LVS netlist of {topcell}: kpex uses a dummy schematic",
              file=sys.stderr)
    info = {}
    used = {"gds": str(Path(gds).resolve()), "schematic": str(schematic) if schematic else None,
            "topcell": topcell, "mode": args.mode, "pdk": args.pdk, "kpex": kpex_version(),
            "engine": "2.5D", "blackbox": True}
    ok_extract, loads, err, stable, stats = False, False, None, None, {}
    try:
        stable = extract(gds, schematic, outdir, topcell=topcell, mode=args.mode, pdk=args.pdk, info=info)
        ok_extract = True
    except PexError as e:
        err = str(e)
    if ok_extract:
        loads = loads_in_ngspice(stable, topcell, pdk=args.pdk, keep_dir=outdir / f"{Path(gds).stem}_load")
        stats = parasitics(stable, args.net)             # the canonical netlist: net names fixed
    passed = ok_extract and loads and not info.get("missing_pins")
    detail = {"extracted": ok_extract, "loads_in_ngspice": loads, "netlist": str(stable) if stable else None,
              "error": err}
    for k in ("seconds", "lvs_match", "kpex_pins", "pins", "missing_pins", "extra_pins", "raw_netlist"):
        if k in info:
            detail[k] = info[k]
    if stats:
        detail.update(n_caps=stats["n_caps"], n_res=stats["n_res"], c_total_f=_sig(stats["c_total_f"]),
                      net=stats["net"], net_total_f=_sig(stats["net_total_f"]),
                      net_coupling_f={k: _sig(v) for k, v in sorted(stats["net_coupling_f"].items())})
    used["own_layout"] = own
    rec = {"row": "pex", "corner": "-", "view": "extracted", "value": 1 if passed else 0, "unit": "pass",
           "used": used, "detail": detail}
    res = "not written" if args.no_results else paths.write_results(gds_mod.results_name("pex", gds, own), [rec], cell)
    if err:
        print(f"racer pex: {err}", file=sys.stderr)
        print(f"racer pex: FAIL (results {res})")
        return EXIT_FAIL
    if info.get("lvs_match") is False:
        print(f"racer pex: warning: kpex's LVS does not match the schematic (log {info['run_dir']})",
              file=sys.stderr)
    if info.get("missing_pins"):
        print(f"racer pex: layout has no pin for {' '.join(info['missing_pins'])}", file=sys.stderr)
    net_text = "" if stats["net"] is None else (
        f"; {stats['net']} to other nets {stats['net_total_f'] * 1e15:.3f} fF "
        f"({', '.join(f'{k} {v * 1e15:.3f} fF' for k, v in sorted(stats['net_coupling_f'].items()))})")
    print(f"racer pex: {topcell}: {stats['n_caps']} parasitic C ({stats['c_total_f'] * 1e15:.3f} fF), "
          f"{stats['n_res']} R in {info['seconds']:.1f} s{net_text}")
    print(f"racer pex: kpex ports {' '.join(info['kpex_pins'])} -> written as {' '.join(info['pins'])}")
    print(f"racer pex: {stable}: {'loads' if loads else 'does NOT load'} in ngspice")
    print(f"racer pex: {'PASS' if passed else 'FAIL'} (results {res})")
    return EXIT_PASS if passed else EXIT_FAIL
