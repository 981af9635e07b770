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
from pathlib import Path

from . import benches as B
from . import paths, runs
from . import spec as specmod
from .errors import EXIT_FAIL, EXIT_PASS, RacerInputError

VIEWS = runs.VIEWS
MEASURED_BY = "racer bench"


def add_arguments(p):
    runs.add_common(p, "equation benches")
    p.add_argument("--eq", metavar="LIST", help="the equation benches, comma-separated (default all: "
                                               "eq1,eq3,eq4,eq5,eq6,eq7,eq8,eq10)")
    p.add_argument("--corner", help="a library corner, a comma-separated list or 'all' (default: the form's "
                                    "corners among those of each bench's rows)")
    p.add_argument("--write-only", action="store_true", help="write the bench folders, run nothing")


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


def eq_rows(spec, eq):
    """{row id: spec row} of the spec's rows that this equation bench measures."""
    return {r["id"]: r for r in spec["rows"] if r.get("measured_by") == MEASURED_BY and eq in (r.get("bench") or [])}


def plan(arg, spec, eqs, form, view=None):
    """[(corner, eq)]: every bench at the --corner(s), or by default at its rows' corners in the form (on
    the view)."""
    out = []
    if arg is not None:
        cs = runs.corners_of(spec, arg, form, view)
        return [(c, e) for c in cs for e in eqs]
    for c in specmod.form_corners(spec, form, view):
        for e in eqs:
            if any(c in specmod.row_corners(spec, r, form, view) for r in eq_rows(spec, e).values()):
                out.append((c, e))
    return out


def run(args):
    t_start = time.monotonic()
    ctx = runs.context(args, MEASURED_BY)
    cell, spec, sizes, view = ctx.cell, ctx.spec, ctx.sizes, ctx.view
    eqmod = cell.equations
    eqs = pick_eqs(args.eq, eqmod)
    jobs = runs.jobs_count(args.jobs)
    for e in eqs:
        if not eq_rows(spec, e):
            raise RacerInputError(f"bench {e}: no row of {cell.spec_file} names it (bench: [{e}])")
    tasks_plan = plan(args.corner, spec, eqs, ctx.form, view)
    corners = list(dict.fromkeys(c for c, _ in tasks_plan))
    eqmod.check_sizes(sizes, ctx.sizes_p)
    suffix = f"_{ctx.fault}" if ctx.fault else ""

    # every deck first: a template, sizing or condition error stops here, before any folder is touched
    tasks = []
    bench_dir = paths.build_dir(cell.name) / "bench"
    duts = {e: _bench_dut(ctx, eqmod, e) for e in eqs}
    for cname, e in tasks_plan:
        ci = B.corner(spec, cname, sizes)
        cond = B.conditions(spec, ci, sizes, ctx.form)
        rows = eq_rows(spec, e)
        vals = eqmod.values(e, sizes, ci, cond, rows, ctx.fault)
        deck = B.render(cell.name, e, corner_info=ci, cond=cond, values=vals, netlist=ctx.netlist, view=view,
                        tool=MEASURED_BY)
        lim = eqmod.limits_text(e, cell.name, cname, view, sizes, ci, cond, rows, ctx.fault)
        tasks.append(runs.Task((cname, None), e, bench_dir / f"{e}_{cname}_{view}{suffix}", deck, {"limits.txt": lim},
                               duts[e]))
    if not args.write_only:
        paths.results_dir(cell.name)
    paths.out_dir(bench_dir, "bench folder")

    head = (f"racer bench: {cell.name}, view {view}, netlist {ctx.netlist_p}, corner(s) {', '.join(corners)}"
            + (f", fault {ctx.fault}: {ctx.fault_note or eqmod.FAULTS[ctx.fault]}" if ctx.fault else ""))
    if args.write_only:
        for t in tasks:
            paths.out_dir(t.folder, "bench folder")
        for t in tasks:
            B.write_run(t.folder, t.deck, t.dut or ctx.dut, ctx.init)
            (t.folder / "limits.txt").write_text(t.files["limits.txt"])
        print(head + f"; {len(tasks)} bench folder(s) written (run `ngspice -b deck.spice` in each):")
        for t in tasks:
            print(f"  {t.folder}")
        return EXIT_PASS
    print(head + f", {len(tasks)} ngspice runs on {jobs} job(s)", flush=True)
    order = sorted(range(len(tasks)), key=lambda i: -eqmod.EQUATIONS[tasks[i].bench].runs)   # the long ones first
    outs = runs.execute(tasks, ctx, jobs, lambda t: eqmod.EQUATIONS[t.bench].expect, order)

    problems, records = [], []
    for t, out in zip(tasks, outs):
        cname, e, folder = t.key[0], t.bench, t.folder
        spec_rows = eq_rows(spec, e)
        bad = [f"{folder.name}: {p}" for p in out["problems"] + _log_errors(folder)]
        ci = B.corner(spec, cname, sizes)
        cond = B.conditions(spec, ci, sizes, ctx.form)
        rows, detail = {}, {}
        if not bad:
            try:
                rows, detail, more = eqmod.figures(e, out["values"], sizes, ci, cond, ctx.fault)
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
        for rid, srow in spec_rows.items():
            sim, hand, value = rows.get(rid, (None, None, None))
            d = dict(detail, simulated=sim, hand_figure=hand, deck_verdict=deck_says.get(rid),
                     folder=str(folder), seconds=round(out["seconds"], 3), cpu=round(out["cpu"], 3),
                     retried=out["retried"],
                     stand_ins=list(eqmod.EQUATIONS[e].stand_ins)) if rid in rows else {
                "folder": str(folder), "problems": bad}
            used = ctx.used(MEASURED_BY, ci, cond, srow.get("limit") or {}, bench=e, sequence=eqmod.sequence(sizes)[0])
            records.append({"row": rid, "corner": cname, "view": view, "value": value,
                            "unit": srow.get("unit", ""), "used": used, "detail": d})

    # the table
    print(f"{'eq':<5}{'row':<19}{'corner':<8}{'simulated':>13}{'hand':>13}{'ratio':>10}{'value':>15}  "
          f"{'limit':<18}{'verdict':<8}stand-ins")
    failed = []
    for r in records:
        srow = specmod.row(spec, r["row"])
        v = specmod.verdict(srow, r["value"])
        if v == "fail" and srow.get("unmet"):
            v = "unmet"                          # a row not met yet: it stands in the unmet list, not failing
        elif v == "fail":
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
        print(f"results: {write_records(cell.name, f'bench_{view}_{cname}{suffix}', recs)}")
    print(f"racer bench: {len(tasks)} benches in {time.monotonic() - t_start:.1f} s")
    if failed:
        print("fails: " + "; ".join(failed))
    return EXIT_FAIL if (problems or failed) else EXIT_PASS


def _bench_dut(ctx, eqmod, eq):
    """The dut.spice of a bench whose equations module edits its own copy of the netlist (its
    bench_netlist, e.g. an ammeter), else None (the context's)."""
    if not hasattr(eqmod, "bench_netlist"):
        return None
    blocks, note = eqmod.bench_netlist(eq, ctx.blocks, ctx.ports, ctx.cell.name)
    if note is None:
        return None
    head, rest = B.dut_text(blocks, ctx.netlist_p, ctx.cell.name, ctx.fault_note, tool=MEASURED_BY).split("\n", 1)
    return f"{head}\n* bench {eq}'s copy: {note}\n{rest}"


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
