"""racer lvs: the kit's KLayout LVS of a GDS against a netlist, decided from the lvsdb.

The kit's run_lvs.py exits 0 even when the netlists differ, so the verdict comes from the lvsdb it
writes (judge_lvsdb): LVS passes only if every circuit pair is a Match, every net, device, pin and
subcircuit pair is a complete Match, and the comparer logged no error (flag_missing_ports reports
mislabelled ports there while the circuit can still read "Match").
"""
import re
import subprocess
import time
from pathlib import Path

from . import cells
from . import gds as gds_mod
from . import guard, kit, paths, spice
from .errors import EXIT_FAIL, EXIT_PASS, RacerInputError

ROW = "lvs"
MAX_REASONS = 12
# The kit LVS's hang guard: CPU seconds it may use (racer.guard; run_lvs.py and the klayout it starts each
# on their own), never wall seconds. A cell of the library takes about 5 CPU s.
LVS_CPU_S = 7200



# ----------------------------------------------------------------------------------------------
# Judging an lvsdb

def _status_name(st):
    return str(st).split(".")[-1].replace("_", "")


def _is_match(st):
    import klayout.db as db
    return st == db.NetlistCrossReference.Match


def _name(obj):
    return obj.expanded_name() if obj is not None else None


def _dev_text(d):
    if d is None:
        return None
    keep = ("W", "L", "w", "l", "A", "P", "m")
    par = []
    for p in d.device_class().parameter_definitions():
        if p.name in keep:
            v = d.parameter(p.id())
            par.append(f"{p.name}={v:.4g}")
    return f"{d.device_class().name} {d.expanded_name()} ({' '.join(par)})"


def _dev_nets(d):
    out = []
    for t in d.device_class().terminal_definitions():
        n = d.net_for_terminal(t.id())
        out.append(f"{t.name}={n.expanded_name() if n else '-'}")
    return ", ".join(out)


def _xref_messages(path):
    """(severity, text) of the messages the comparer wrote into the lvsdb's cross-reference.

    KLayout's Python API does not expose these per-circuit log entries, so read them from the
    text: short form `M(E B('text'))`, long form `message(error description('text'))`."""
    text = Path(path).read_text(errors="replace")
    i = max(text.rfind("\nZ("), text.rfind("\nxref("))
    if i < 0:
        return []
    tail = text[i:]
    sev = {"E": "error", "W": "warning", "I": "info", "error": "error", "warning": "warning", "info": "info"}
    out = []
    for m in re.finditer(r"(?:\bM\(\s*(E|W|I)\s+B|\bmessage\(\s*(error|warning|info)\s+description)"
                         r"\(\s*'((?:[^'\\]|\\.)*)'", tail):
        out.append((sev[m.group(1) or m.group(2)], re.sub(r"\\(.)", r"\1", m.group(3))))
    return out


def _split_names(name):
    return [s for s in (name or "").split(",") if s]


def judge_lvsdb(path):
    """(ok, reasons) of an lvsdb written by the kit's LVS.

    reasons are short sentences, likely causes first (shorts, opens, device differences), then
    what follows from them (unmatched nets, port errors, the comparer's own messages)."""
    import klayout.db as db
    p = Path(path)
    if not p.is_file():
        raise RacerInputError(f"lvsdb '{path}' does not exist")
    with open(p, "rb") as f:
        if not f.read(16).startswith(b"#%lvsdb"):
            raise RacerInputError(f"{path}: not an lvsdb (no '#%lvsdb' header)")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(p))
    except RuntimeError as e:
        raise RacerInputError(f"{path}: not an lvsdb ({str(e).splitlines()[0][:120]})") from None
    found = []          # (priority, sentence)
    for e in lvs.each_log_entry():
        if e.severity == db.LogEntryData.Error:
            found.append((0, f"extraction error: {e.message}"))
    xref = lvs.xref()
    if xref is None or lvs.reference is None:
        return False, [r for _, r in found] + ["no comparison in the lvsdb (the reference netlist was not read)"]
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        return False, [r for _, r in found] + ["no circuit was compared"]
    reported_nets = set()
    for cp in pairs:
        a, b = cp.first(), cp.second()
        cname = (a or b).name
        if a is None or b is None:
            found.append((1, f"circuit {cname} exists only in the {'layout' if b is None else 'schematic'}"))
            continue
        if not _is_match(cp.status()):
            found.append((3, f"circuit {cname}: {_status_name(cp.status())}"))
        found += _net_reasons(xref, cp, reported_nets)
        found += _cut_off_reasons(xref, cp)
        found += _device_reasons(xref, cp)
        found += _pin_reasons(xref, cp)
        for sp in xref.each_subcircuit_pair(cp):
            if sp.first() is None or sp.second() is None or not _is_match(sp.status()):
                s = sp.first() or sp.second()
                found.append((2, f"subcircuit {s.expanded_name()} ({s.circuit_ref().name}) unmatched"))
    for sev, msg in _xref_messages(p):
        if sev != "error":
            continue
        m = re.match(r"Net (.*) is not matching any net from reference netlist", msg)
        if m and set(_split_names(m.group(1))) <= reported_nets:
            continue                      # already said, by name
        found.append((6, f"comparer: {msg}"))
    found.sort(key=lambda t: t[0])
    reasons = list(dict.fromkeys(r for _, r in found))
    return not reasons, reasons


def _names_list(names):
    names = sorted(set(names))
    return ", ".join(names)


def _net_reasons(xref, cp, reported):
    out = []
    lay_only, sch_only, mism = [], [], []
    by_name = {}
    for npair in xref.each_net_pair(cp):
        a, b = npair.first(), npair.second()
        if a is not None:
            for nm in _split_names(a.name):
                by_name.setdefault(nm, []).append(a)
        if a is not None and b is not None and _is_match(npair.status()):
            if len(_split_names(a.name)) > 1:
                out.append((1, f"nets {' and '.join(_split_names(a.name))} shorted in the layout "
                               f"(paired with schematic net {b.expanded_name()})"))
            continue
        if b is None:
            lay_only.append(a)
        elif a is None:
            sch_only.append(b)
        else:
            mism.append((a, b))
    for a in lay_only + [m[0] for m in mism]:
        names = _split_names(a.name)
        if len(names) > 1:                                   # one layout net carrying several names
            out.append((1, f"nets {' and '.join(names)} shorted in the layout"))
            reported.update(names)
            reported.add(a.name)
    for nm, nets in by_name.items():
        if len(nets) > 1:                                    # several layout nets carrying one name
            out.append((1, f"net {nm} is open in the layout ({len(nets)} separate pieces carry its label)"))
            reported.add(nm)
    if mism:
        out.append((4, "nets paired but not matching (layout/schematic): "
                       + ", ".join(f"{a.expanded_name()}/{b.expanded_name()}" for a, b in mism)))
        reported.update(a.name for a, _ in mism)
    if sch_only:
        out.append((4, f"schematic nets without a layout partner: {_names_list(b.expanded_name() for b in sch_only)}"))
    named_lay = [a for a in lay_only if len(_split_names(a.name)) <= 1]
    if named_lay:
        out.append((4, f"layout nets without a schematic partner: {_names_list(a.expanded_name() for a in named_lay)}"))
        reported.update(a.name for a in named_lay)
    return out


def _cut_off_reasons(xref, cp):
    """Opens that left a piece without a label: a layout device sits on an unnamed, unmatched net
    where a twin device (same class and size, same other nets) sits on a named one."""
    unmatched = set()
    for npair in xref.each_net_pair(cp):
        a, b = npair.first(), npair.second()
        if a is not None and (b is None or not _is_match(npair.status())):
            unmatched.add(a.cluster_id)
    devs = [dp.first() for dp in xref.each_device_pair(cp) if dp.first() is not None]
    out = []
    for d in devs:
        for t in d.device_class().terminal_definitions():
            n = d.net_for_terminal(t.id())
            if n is None or _labelled(n) or n.cluster_id not in unmatched:
                continue
            for e in devs:
                if e is d or e.device_class().name != d.device_class().name or not _same_params(e, d, ("m",)):
                    continue
                m = e.net_for_terminal(t.id())
                if m is None or not _labelled(m):
                    continue
                others = all(_cid(d, u) == _cid(e, u) for u in d.device_class().terminal_definitions()
                             if u.id() != t.id())
                if others:
                    out.append((1, f"net {m.name} is open in the layout: a piece without its label "
                                   f"({n.expanded_name()}) holds {d.device_class().name} {t.name}"))
                    break
    return out


def _labelled(net):
    return bool(net.name) and not net.name.startswith("$")


def _cid(d, t):
    n = d.net_for_terminal(t.id())
    return n.cluster_id if n is not None else None


def _params(d):
    return {p.name.lower(): d.parameter(p.id()) for p in d.device_class().parameter_definitions()
            if p.name.lower() in ("w", "l", "a", "p", "m")}


def _same_params(a, b, ignore=()):
    pa, pb = _params(a), _params(b)
    return all(abs(pa[k] - pb[k]) <= 1e-6 * max(1.0, abs(pa[k]), abs(pb[k]))
               for k in pa.keys() & pb.keys() if k not in ignore)


def _what_differs(a, b):
    pa, pb = _params(a), _params(b)
    diff = [k for k in pa.keys() & pb.keys() if abs(pa[k] - pb[k]) > 1e-6 * max(1.0, abs(pa[k]), abs(pb[k]))]
    if diff == ["m"]:
        return f"unit count mismatch (m={pa['m']:g} in the layout, {pb['m']:g} in the schematic)"
    return "device size mismatch"


def _device_reasons(xref, cp):
    out, lay, sch = [], [], []
    for dp in xref.each_device_pair(cp):
        a, b = dp.first(), dp.second()
        if a is not None and b is not None:
            if not _is_match(dp.status()):
                if _same_params(a, b):
                    out.append((5, f"device {b.expanded_name()} ({b.device_class().name}) wired differently: "
                                   f"layout [{_dev_nets(a)}] vs schematic [{_dev_nets(b)}]"))
                else:
                    out.append((2, f"{_what_differs(a, b)}: layout {_dev_text(a)} vs schematic {_dev_text(b)}"))
            continue
        (lay if b is None else sch).append(a or b)
    # Unpaired devices of one class on both sides: pair each with its nearest in size.
    left = list(sch)
    for d in lay:
        cls = d.device_class().name.upper()
        cands = [s for s in left if s.device_class().name.upper() == cls]
        if cands:
            pd = _params(d)
            s = min(cands, key=lambda c: sum(abs(pd.get(k, 0) - v) for k, v in _params(c).items()))
            left.remove(s)
            what = "device mismatch" if _same_params(d, s) else _what_differs(d, s)
            out.append((2, f"{what}: layout {_dev_text(d)} [{_dev_nets(d)}] vs schematic {_dev_text(s)} "
                           f"[{_dev_nets(s)}]"))
        else:
            out.append((2, f"extra layout device {_dev_text(d)} [{_dev_nets(d)}]"))
    for s in left:
        out.append((2, f"schematic device {_dev_text(s)} [{_dev_nets(s)}] is missing in the layout"))
    return out


def _pin_reasons(xref, cp):
    sch_only, lay_only, other = [], [], []
    for pp in xref.each_pin_pair(cp):
        pa, pb = pp.first(), pp.second()
        if pa is not None and pb is not None and _is_match(pp.status()):
            continue
        if pb is None:
            lay_only.append(_name(pa))
        elif pa is None:
            sch_only.append(_name(pb))
        else:
            other.append(f"{_name(pa)}/{_name(pb)}")
    out = []
    if sch_only:
        out.append((5, f"port error: schematic pins without a layout pin: {_names_list(sch_only)}"))
    if lay_only:
        out.append((5, f"port error: layout pins without a schematic pin: {_names_list(lay_only)}"))
    if other:
        out.append((5, f"port error: pins not matching: {', '.join(other)}"))
    return out


# ----------------------------------------------------------------------------------------------
# Running the kit's LVS

def read_reference(path, topcell):
    """The reference netlist of an LVS run, checked: it defines .subckt `topcell`, and `topcell` and the
    subckts below it instantiate (X lines) only subckts the file defines, unless it includes other
    files. The kit's LVS reads devices as M/C lines, so the simulation netlist (X instances of the
    kit's models) is the wrong file, not a mismatch. RacerInputError (one line) otherwise."""
    net = spice.read(path, "netlist")
    if not net.subckts:
        raise RacerInputError(f"netlist '{path}' holds no .subckt")
    if net.find(topcell) is None:
        raise RacerInputError(f"netlist '{path}' has no .subckt {topcell} "
                              f"(it has {', '.join(s.name for s in net.all_subckts())})")
    if any(ln.split()[0].lower() in (".include", ".inc", ".lib") for ln in net.lines):
        return net
    undefined, todo, seen = [], [net.find(topcell)], set()
    while todo:
        sub = todo.pop()
        if sub.name.lower() in seen:
            continue
        seen.add(sub.name.lower())
        for inst in sub.instances():
            if inst.kind != "X" or not inst.model:
                continue
            if net.find(inst.model) is None:
                undefined.append(inst.model)
            else:
                todo.append(net.find(inst.model))
    if undefined:
        raise RacerInputError(f"netlist '{path}': .subckt {topcell} instantiates {', '.join(sorted(set(undefined)))} "
                              "(X lines) without defining it: LVS needs the reference netlist with M/C devices "
                              "(racer netlist's <cell>_lvs.spice), not the simulation one")
    return net


def flattened_cells(gds, topcell, netlist):
    """The cells placed under `topcell` in the GDS that the reference netlist has no .subckt for: the
    kit's LVS compares them flattened into their parents (KLayout's align), not as circuits of their
    own (a reference of another name than the GDS cell's, or a flat reference)."""
    ly = gds_mod.top_cell(gds, topcell)[0]
    subs = {s.name.lower() for s in spice.read(netlist, "reference netlist").all_subckts()}
    below = sorted({ly.cell(ci).name for ci in ly.cell(topcell).called_cells()})
    return [c for c in below if c.lower() not in subs]


def run_lvs(gds, netlist, topcell=None, run_dir=None, cell=None):
    """Run the kit's LVS; return a dict: ok, reasons, lvsdb, run_dir, topcell, seconds, log, and
    `flattened` (flattened_cells: placed cells compared flattened, not as circuits of their own)."""
    topcell = gds_mod.top_cell(gds, topcell)[1]
    flattened = flattened_cells(gds, topcell, netlist)
    read_reference(netlist, topcell)
    deck, = kit.need("run_lvs")
    gds, netlist = Path(gds).resolve(), Path(netlist).resolve()
    rd = Path(run_dir) if run_dir else paths.build_dir(cell or topcell) / "lvs" / gds.stem
    rd = paths.run_folder(rd, ("racer_lvs_stdout.txt", "*.lvsdb")).resolve()   # only an LVS run's is cleared
    for pattern in ("*.lvsdb", "*_extracted.cir", "*.log", "racer_lvs_stdout.txt"):   # an earlier run's
        for f in rd.glob(pattern):
            f.unlink()
    argv = [kit.tool_python(), str(deck), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={topcell}",
            f"--run_dir={rd}", "--run_mode=deep"]
    t0 = time.monotonic()
    env = kit.tool_env()
    p = subprocess.run(guard.argv(argv, LVS_CPU_S, env), cwd=rd, env=env, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    seconds = time.monotonic() - t0                  # a record (the report's), never a verdict
    why = guard.over(p.returncode, LVS_CPU_S, "the kit's LVS")
    if why:                                          # whatever lvsdb it left is not the answer
        return {"ok": False, "reasons": [why], "lvsdb": None, "run_dir": str(rd), "topcell": topcell,
                "seconds": seconds, "returncode": p.returncode, "flattened": flattened}
    (rd / "racer_lvs_stdout.txt").write_text(" ".join(argv) + "\n\n" + p.stdout + p.stderr)
    dbs = sorted(rd.glob("*.lvsdb"), key=lambda f: f.stat().st_mtime)
    if not dbs:
        tail = [ln for ln in (p.stdout + p.stderr).splitlines() if "ERROR" in ln.upper()][-3:]
        return {"ok": False, "reasons": ["the kit's LVS wrote no lvsdb" + (": " + " | ".join(tail) if tail else "")],
                "lvsdb": None, "run_dir": str(rd), "topcell": topcell, "seconds": seconds,
                "returncode": p.returncode, "flattened": flattened}
    ok, reasons = judge_lvsdb(dbs[-1])
    if flattened:                 # our own placed cells must match as circuits of their own: no silent flattening
        ok = False
        reasons = [f"placed cell(s) {', '.join(flattened)} compared flattened: the reference netlist has no "
                   ".subckt of that name (a cell of our own is never a black box, nor dissolved)"] + reasons
    ext = sorted(rd.glob("*_extracted.cir"))
    return {"ok": ok, "reasons": reasons, "lvsdb": str(dbs[-1]), "run_dir": str(rd), "topcell": topcell,
            "seconds": seconds, "returncode": p.returncode, "extracted": str(ext[-1]) if ext else None,
            "flattened": flattened}


# ----------------------------------------------------------------------------------------------
# Command line

def add_arguments(p):
    cells.add_argument(p)
    p.add_argument("gds", nargs="?", help="layout (default build/<cell>/layout/<cell>.gds)")
    p.add_argument("netlist", nargs="?", help="reference netlist (default build/<cell>/netlist/<cell>_lvs.spice)")
    p.add_argument("--topcell", help="compare another top cell of the GDS (its results do not count for the cell)")
    p.add_argument("--run-dir", help="run folder (default build/<cell>/lvs/<gds-stem>/; an earlier run's lvsdb, "
                                     "netlist and logs there are removed)")
    p.add_argument("--no-results", action="store_true",
                   help="do not write build/<cell>/results/lvs.json (row lvs, view layout)")


def run(args):
    cell = cells.of(args)
    gds, topcell, own = gds_mod.for_cell(cell, args.gds, args.topcell)
    netlist = Path(args.netlist) if args.netlist else paths.build_dir(cell) / "netlist" / f"{cell}_lvs.spice"
    if args.netlist is None and not netlist.exists():      # a folder there: read_reference() calls it one
        raise RacerInputError(f"no LVS netlist at {netlist}: run `racer netlist --cell {cell}` first, or give one")
    own = own and (args.netlist is None or netlist.resolve() == (paths.build_dir(cell) / "netlist"
                                                                 / f"{cell}_lvs.spice").resolve())
    if not args.no_results:
        paths.results_dir(cell)
    r = run_lvs(gds, netlist, topcell=topcell, run_dir=args.run_dir, cell=cell)
    verdict = "MATCH" if r["ok"] else "MISMATCH"
    print(f"racer lvs: {verdict}  {Path(gds).name} ({r['topcell']}) vs {Path(netlist).name}  "
          f"[{r['seconds']:.1f} s, {r['run_dir']}]")
    for line in r["reasons"][:MAX_REASONS]:
        print(f"  - {line}")
    if len(r["reasons"]) > MAX_REASONS:
        print(f"  ... and {len(r['reasons']) - MAX_REASONS} more (lvsdb: {r['lvsdb']})")
    if not args.no_results:
        rec = {"row": ROW, "corner": "-", "view": "layout", "value": 1 if r["ok"] else 0, "unit": "pass",
               "used": {"gds": str(Path(gds).resolve()), "netlist": str(Path(netlist).resolve()),
                        "topcell": r["topcell"], "own_layout": own,
                        "deck": "ihp-sg13g2 klayout run_lvs.py --run_mode=deep"},
               "detail": {"reasons": r["reasons"], "seconds": round(r["seconds"], 2), "lvsdb": r["lvsdb"],
                          "run_dir": r["run_dir"], "flattened": r["flattened"]}}
        out = paths.write_results(gds_mod.results_name(ROW, gds, own), [rec], cell)
        print(f"  results: {out}" + ("" if own else f" (not {cell}'s own layout and netlist: not counted)"))
    return EXIT_PASS if r["ok"] else EXIT_FAIL
