"""racer bench: one ngspice bench per equation of the paper, written by the tool, judged against the hand figure.

For the sized design (sizes.json and the netlist of a view) each equation bench of the cell
(cells/<cell>/benches/eq*/, described by cells/<cell>/benches/equations.py) is rendered into a folder
build/<cell>/bench/<eq>_<corner>_<view>[_<fault>]/ that holds everything a designer needs to rerun it
by hand: deck.spice, dut.spice, .spiceinit and limits.txt (the rows, their hand figures and limits);
`ngspice -b deck.spice` there prints the measures to meas.txt and a PASS/FAIL line per row. Then every
folder runs, one ngspice thread each, in parallel; racer bench recomputes each row from the deck's
measures, judges it with the spec, prints the table, writes the records (results/bench_<view>_<corner>.json,
which `racer spec` judges) and exits 1 on a failed row.
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches as B
from . import cells, kit, paths
from . import sim as simmod
from . import spec as specmod
from .errors import EXIT_FAIL, EXIT_PASS, RacerInputError

VIEWS = simmod.VIEWS
MEASURED_BY = "racer bench"


def add_arguments(p):
    cells.add_argument(p)
    p.add_argument("--eq", metavar="LIST", help="the equation benches, comma-separated (default all: "
                                               "eq1,eq3,eq4,eq5,eq6,eq7,eq8,eq10)")
    p.add_argument("--corner", help="a library corner, a comma-separated list or 'all' (default: the corners "
                                    "of the spec's racer bench rows)")
    p.add_argument("--view", choices=VIEWS, default="schematic", help="schematic (default) or extracted")
    p.add_argument("--sizes", help="sizes.json (default build/sizing/sizes.json)")
    p.add_argument("--netlist", help="DUT netlist with .subckt <cell> (default: the view's netlist in the "
                                     "build folder: netlist/<cell>.spice or pex/<cell>_pex.spice)")
    p.add_argument("--write-only", action="store_true", help="write the bench folders, run nothing")
    p.add_argument("--jobs", type=int, help="parallel ngspice processes, one thread each (default: every core)")
    p.add_argument("--fault", metavar="NAME", help="a planted fault (equations.py FAULTS); records go to "
                                                   "results/bench_<view>_<corner>_<fault>.json")


def equations(cell):
    """The cell's cells/<cell>/benches/equations.py (RacerInputError if the cell has none)."""
    return cells.module(cell, "equations")


def _list(text, what):
    items = [x.strip() for x in str(text).split(",")]
    if not items or any(not x for x in items):
        raise RacerInputError(f"{what} '{text}': give names separated by commas")
    return list(dict.fromkeys(items))


def pick_eqs(arg, eqmod):
    if arg is None:
        return list(eqmod.EQUATIONS)
    names = _list(arg, "--eq")
    bad = [x for x in names if x not in eqmod.EQUATIONS]
    if bad:
        raise RacerInputError(f"--eq: unknown bench {', '.join(bad)} (known: {', '.join(eqmod.EQUATIONS)})")
    return names


def row_corners(spec, rows):
    """The corners the spec names for these rows, in the library's order (tt if none)."""
    want = {c for r in rows for c in specmod.row_corners(spec, r)}
    return [c for c in B.corner_names(spec) if c in want] or ["tt"]


def plan(arg, spec, eqs, spec_rows, eqmod):
    """[(corner, eq)]: every bench at the --corner(s), or by default at the corners its rows name."""
    if arg is None:
        per = {e: row_corners(spec, [spec_rows[r] for r in eqmod.EQUATIONS[e].rows]) for e in eqs}
    else:
        names = B.corner_names(spec) if arg == "all" else _list(arg, "--corner")
        per = {e: names for e in eqs}
    out = [(c, e) for c in B.corner_names(spec) for e in eqs if c in per[e]]
    for c in {c for cs in per.values() for c in cs}:
        B.corner(spec, c)                              # an unknown name is bad input
    return out


def run(args):
    t_start = time.monotonic()
    cell = cells.of(args)
    spec = specmod.load(cell)
    eqmod = equations(cell)
    eqs = pick_eqs(args.eq, eqmod)
    jobs = simmod.jobs_count(args.jobs)
    if args.fault is not None and args.fault not in eqmod.FAULTS:
        raise RacerInputError(f"unknown fault '{args.fault}' (known: {', '.join(eqmod.FAULTS)})")
    spec_rows = {}
    for e in eqs:
        for rid in eqmod.EQUATIONS[e].rows:
            try:
                spec_rows[rid] = specmod.row(spec, rid)
            except KeyError:
                raise RacerInputError(f"bench {e}: cells/{cell}/spec.yaml has no row {rid}") from None
    runs = plan(args.corner, spec, eqs, spec_rows, eqmod)
    corners = list(dict.fromkeys(c for c, _ in runs))
    B.check_kit_models()
    sizes_p = Path(args.sizes) if args.sizes else paths.sizes_path()
    sizes = paths.load_sizes(sizes_p)
    eqmod.check_sizes(sizes, sizes_p)
    view = args.view
    netlist_p = Path(args.netlist) if args.netlist else simmod.default_netlist(cell, view)
    blocks, ports = B.read_dut(netlist_p, cell)
    nodes = B.dut_nodes(ports, specmod.pin_names(spec), cell)
    fault_note = None
    if args.fault in ("c_c_halved", "s3_wide_nocal", "cs_unit_mis_sized"):
        blocks, fault_note = cells.module(cell, "figures").apply_fault(blocks, ports, args.fault, cell)
    dut = B.dut_text(blocks, netlist_p, cell, fault_note, tool=MEASURED_BY)
    netlist = {"source": str(netlist_p.resolve()), "nodes": nodes}
    suffix = f"_{args.fault}" if args.fault else ""
    init = kit.spiceinit_text()

    # every deck first: a template, sizing or condition error stops here, before any folder is touched
    tasks = []                                               # (corner, eq, folder, deck, limits.txt)
    bench_dir = paths.build_dir(cell) / "bench"
    for cname, e in runs:
        ci = B.corner(spec, cname)
        cond = B.conditions(spec, ci, eqmod.CONDITIONS)
        vals = eqmod.values(e, sizes, ci, cond, spec_rows, args.fault)
        deck = B.render(cell, e, corner_info=ci, cond=cond, values=vals, netlist=netlist, view=view,
                        tool=MEASURED_BY)
        lim = eqmod.limits_text(e, cell, cname, view, sizes, ci, cond, spec_rows, args.fault)
        tasks.append((cname, e, bench_dir / f"{e}_{cname}_{view}{suffix}", deck, lim))
    if not args.write_only:
        paths.results_dir(cell)
    paths.out_dir(bench_dir, "bench folder")
    for t in tasks:
        paths.out_dir(t[2], "bench folder")
    for _, _, folder, deck, lim in tasks:
        B.write_run(folder, deck, dut, init)
        (folder / "limits.txt").write_text(lim)

    head = (f"racer bench: {cell}, view {view}, netlist {netlist_p}, corner(s) {', '.join(corners)}"
            + (f", fault {args.fault}: {fault_note or eqmod.FAULTS[args.fault]}" if args.fault else ""))
    if args.write_only:
        print(head + f"; {len(tasks)} bench folder(s) written (run `ngspice -b deck.spice` in each):")
        for t in tasks:
            print(f"  {t[2]}")
        return EXIT_PASS
    print(head + f", {len(tasks)} ngspice runs on {jobs} job(s)", flush=True)
    order = sorted(range(len(tasks)), key=lambda i: -eqmod.EQUATIONS[tasks[i][1]].runs)   # the long ones first
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        done = dict(zip(order, ex.map(lambda i: B.run_ngspice(tasks[i][2], eqmod.EQUATIONS[tasks[i][1]].expect),
                                      order)))
    outs = [done[i] for i in range(len(tasks))]

    problems, records = [], []
    base_used = {"netlist": str(netlist_p.resolve()), "sizes": str(sizes_p.resolve()), "fault": args.fault,
                 "view": view, "topcell": cell}
    for (cname, e, folder, _, _), out in zip(tasks, outs):
        bad = [f"{folder.name}: {p}" for p in out["problems"] + _log_errors(folder)]
        ci = B.corner(spec, cname)
        cond = B.conditions(spec, ci, eqmod.CONDITIONS)
        rows = {}
        if not bad:
            try:
                rows, detail, more = eqmod.figures(e, out["values"], sizes, ci, cond, args.fault)
            except ZeroDivisionError:
                bad.append(f"{folder.name}: a zero step or figure (the DAC does not reach the DUT?)")
            else:
                bad += [f"{folder.name}: {p}" for p in more]
        deck_says = _deck_verdicts(folder)
        for rid, (_, _, value) in rows.items():        # the folder's own PASS/FAIL line says what the table says
            if deck_says.get(rid) != specmod.verdict(spec_rows[rid], value):
                bad.append(f"{folder.name}: the deck says {deck_says.get(rid)} for {rid}, the spec "
                           f"{specmod.verdict(spec_rows[rid], value)}")
        problems += bad
        for rid in eqmod.EQUATIONS[e].rows:
            srow = spec_rows[rid]
            sim, hand, value = rows.get(rid, (None, None, None))
            d = dict(detail, simulated=sim, hand_figure=hand, deck_verdict=deck_says.get(rid),
                     folder=str(folder), seconds=round(out["seconds"], 3),
                     stand_ins=list(eqmod.EQUATIONS[e].stand_ins)) if rid in rows else {
                "folder": str(folder), "problems": bad}
            used = dict(base_used, conditions=cond, corner=ci, limit=srow.get("limit") or {},
                        sections=[ci["mos"], ci["cap"]], bench=e, sequence=eqmod.sequence(sizes)[0])
            records.append({"row": rid, "corner": cname, "view": view, "value": value,
                            "unit": srow.get("unit", ""), "used": used, "detail": d})

    # the table
    print(f"{'eq':<5}{'row':<19}{'corner':<8}{'simulated':>13}{'hand':>13}{'ratio':>10}{'value':>15}  "
          f"{'limit':<18}{'verdict':<8}stand-ins")
    failed = []
    for r in records:
        srow = spec_rows[r["row"]]
        v = specmod.verdict(srow, r["value"])
        if v == "fail":
            failed.append(f"{r['row']} {r['corner']} {r['view']}")
        su = eqmod.UNITS[r["row"]][0]
        sim, hand = r["detail"].get("simulated"), r["detail"].get("hand_figure")
        ratio = f"{sim / hand:.6g}" if sim is not None and hand else "-"
        print(f"{r['used']['bench']:<5}{r['row']:<19}{r['corner']:<8}{_fmt(sim, su):>13}{_fmt(hand, su):>13}"
              f"{ratio:>10}{specmod.fmt_value(r['value'], r['unit'], 6):>15}  {specmod.limit_text(srow):<18}"
              f"{(v.upper() if v == 'fail' else v):<8}{'; '.join(r['detail'].get('stand_ins', []))}")
    for r in records:
        if r["row"] == "eq9_error_bar" and r["value"] is not None:
            d = r["detail"]
            print(f"  eq. (9) error bar ({r['corner']}): dC/C_S read {d['ratio_read'] * 100:.5f} % "
                  f"+- {d['eq9_bar'] * 100:.5f} % (drawn {d['ratio_drawn'] * 100:.5f} %)")
    for p in problems:
        print(f"racer bench: {p}", file=sys.stderr)
    for cname in corners:
        recs = [r for r in records if r["corner"] == cname]
        print(f"results: {write_records(cell, f'bench_{view}_{cname}{suffix}', recs)}")
    print(f"racer bench: {len(tasks)} benches in {time.monotonic() - t_start:.1f} s")
    if failed:
        print("fails: " + "; ".join(failed))
    return EXIT_FAIL if (problems or failed) else EXIT_PASS


def _fmt(x, unit):
    if x is None:
        return "-"
    if unit in ("V", "F"):
        return specmod.fmt_value(x, unit, 5)
    return f"{x:.5g}" + (f" {unit}" if unit else "")


def _log_errors(folder):
    """Error lines of the control script (an alter of a device the deck lacks, a vector it never made)."""
    log = Path(folder) / "ngspice.log"
    errs = [ln.strip() for ln in log.read_text(errors="replace").splitlines()
            if ln.strip().lower().startswith("error")] if log.is_file() else []
    return [f"log: {errs[0]}" + (f" (and {len(errs) - 1} more)" if len(errs) > 1 else "")] if errs else []


def _deck_verdicts(folder):
    """The PASS/FAIL lines the deck's control script echoed (ngspice.log)."""
    out = {}
    log = Path(folder) / "ngspice.log"
    if log.is_file():
        for ln in log.read_text(errors="replace").splitlines():
            if ln.startswith("racer bench: "):
                parts = ln[len("racer bench: "):].split()
                if len(parts) >= 4 and parts[1] == "=":
                    out[parts[0].lower()] = parts[3].rstrip(",").lower()
    return out


def write_records(cell, name, records):
    """results/<name>.json: these records, and an earlier run's records of rows this run did not measure
    (a run of some equations replaces only their rows)."""
    p = paths.results_dir(cell) / f"{name}.json"
    mine = {r["row"] for r in records}
    keep = []
    if p.is_file():
        try:
            old = paths.read_json(p)
        except RacerInputError:
            old = []
        keep = [r for r in old if isinstance(r, dict) and r.get("row") not in mine] if isinstance(old, list) else []
    return paths.write_results(name, keep + records, cell)
