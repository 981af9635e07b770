"""racer sim: a cell's ngspice benches at the library's corners and in Monte Carlo.

The cell's benches live in cells/<cell>/benches/: one folder per bench (deck.spice, measures.spice),
its header.spice, and figures.py, which turns the measures of one corner (or Monte Carlo sample) into
the spec's rows. The spec says which rows `racer sim` measures (measured_by: racer sim, and racer
sim --mc for the Monte Carlo), at which views and corners, and with which benches (`bench:`): at each
corner and view the benches of the rows planned there run, each in its own run folder, one ngspice
thread each, all of them in parallel over the machine's cores; the runs of one corner or sample
share one netlist and one draw. Without --corner the form's corners run (short: CI's; --long: every
corner). Every input is checked and every deck rendered before a run folder is touched; results are
written atomically, one file per view and corner (and one for the Monte Carlo), keyed to the cell,
the netlist simulated and the sizing.
"""
import sys
from pathlib import Path

from . import benches as B
from . import paths, runs
from . import spec as specmod
from .errors import EXIT_FAIL, EXIT_PASS, RacerInputError

VIEWS = runs.VIEWS
CORNER_BY = "racer sim"
MC_BY = "racer sim --mc"
MC_LEAST = 2           # the fewest Monte Carlo samples a run takes: two give a sigma


def add_arguments(p):
    runs.add_common(p, "benches")
    p.add_argument("--corner", help="a library corner, a comma-separated list or 'all' (default: the form's "
                                    "corners; with --mc, none unless given)")
    p.add_argument("--bench", metavar="LIST", help="run only these benches (comma-separated; their rows only)")
    p.add_argument("--mc", type=int, nargs="?", const=-1, metavar="N",
                   help="N Monte Carlo samples at the spec's Monte Carlo corner and sections "
                        "(--mc alone: the spec's conditions.monte_carlo.samples, samples_long with --long)")
    p.add_argument("--seed", type=int, help="Monte Carlo seed (default spec conditions.monte_carlo.seed); "
                                            "sample k runs `setseed seed+k` then `mc_source`")


def plan_runs(args, spec, form):
    """[(corner, sample or None, seed or None, (mos, cap, res) sections or None)] to run."""
    out = []
    if args.corner is not None or args.mc is None:
        out += [(c, None, None, None) for c in runs.corners_of(spec, args.corner, form, args.view)]
    if args.mc is not None:
        mc = B.monte_carlo(spec)
        n = int(mc["samples_long" if form == "long" else "samples"]) if args.mc == -1 else args.mc
        if n < MC_LEAST:
            raise RacerInputError(f"--mc needs at least {MC_LEAST} samples for a sigma, got {n}")
        seed = int(mc["seed"]) if args.seed is None else args.seed
        if seed < 0:
            raise RacerInputError(f"--seed must be >= 0, got {seed}")
        sections = B.mc_sections(mc, B.corner(spec, mc["corner"]))
        out += [(mc["corner"], k, seed + k, sections) for k in range(n)]
    elif args.seed is not None:
        raise RacerInputError("--seed applies to --mc only")
    return out


def _only(spec, text):
    if text is None:
        return None
    names = [x.strip() for x in text.split(",")]
    known = {b for r in spec["rows"] for b in r.get("bench") or [] if r.get("measured_by") in (CORNER_BY, MC_BY)}
    bad = [x for x in names if x not in known]
    if bad or not all(names):
        raise RacerInputError(f"--bench: unknown bench {', '.join(bad) or repr(text)} (known: {', '.join(sorted(known))})")
    return set(names)


def run(args):
    ctx = runs.context(args, CORNER_BY)
    cell, spec, sizes, view, fig = ctx.cell, ctx.spec, ctx.sizes, ctx.view, ctx.cell.figures
    fig.check_sizes(sizes, ctx.sizes_p)
    only = _only(spec, args.bench)
    plan = plan_runs(args, spec, ctx.form)
    jobs = runs.jobs_count(args.jobs)
    suffix = f"_{ctx.fault}" if ctx.fault else ""
    planted = {"fault": ctx.fault} if ctx.fault else {}     # only a cell that plants faults takes one

    def rows_here(cname, sample):
        rows = runs.rows_at(spec, MC_BY if sample is not None else CORNER_BY, cname, view, ctx.form)
        return [r for r in rows if only is None or set(r["bench"]) <= only]

    # every deck first: a template or condition error stops here, before any folder is touched
    tasks, sim_dir = [], paths.build_dir(cell.name) / "sim"
    for cname, sample, seed, sections in plan:
        ci = B.corner(spec, cname, sizes)
        cond = B.conditions(spec, ci, sizes, ctx.form)
        # the conditions with the Monte Carlo sample and its seed (None at a corner): a planted fault may draw
        # per die from the seed (a DAC gain that spreads from die to die)
        vals = dict(fig.values(sizes, **planted), **fig.cond_values(dict(cond, sample=sample, seed=seed,
                                                                         read_off=ctx.netlist), sizes=sizes, **planted))
        for bench in runs.benches_for(spec, rows_here(cname, sample), ctx.fault, only):
            folder = sim_dir / (f"{bench}_{cname}_{view}" + (f"_{sample:03d}" if sample is not None else "") + suffix)
            deck = B.render(cell.name, bench, corner_info=ci, cond=cond, values=vals, netlist=ctx.netlist, view=view,
                            sample=sample, seed=seed, sections=sections)
            tasks.append(runs.Task((cname, sample), bench, folder, deck))
    if not tasks:
        raise RacerInputError(f"no bench of {cell.name} runs at {', '.join(dict.fromkeys(c for c, *_ in plan))} "
                              f"on the {view} view (its rows' corners and views)")
    paths.out_dir(sim_dir, "run folder")
    paths.results_dir(cell.name)
    slow = runs.long_benches(spec)
    order = sorted(range(len(tasks)), key=lambda i: tasks[i].bench not in slow)      # the long ones first
    outs = runs.execute(tasks, ctx, jobs, lambda t: fig.EXPECT[t.bench], order,
                        first={i for i, t in enumerate(tasks) if t.bench in slow})
    by_key = {}
    for t, out in zip(tasks, outs):
        by_key.setdefault(t.key, {})[t.bench] = out

    problems, figs = [], {}
    for cname, sample, seed, sections in plan:
        got = by_key.get((cname, sample))
        if not got:
            continue
        bad = [f"{Path(r['folder']).name}: {p}" for r in got.values() for p in r["problems"]]
        # the sample's die: every bench that draws it prints the same fingerprint (a bench of the cell's
        # OWN_DRAW draws dice of its own, not the die, and prints none)
        fps = [r["fingerprint"] for b, r in got.items() if b not in getattr(fig, "OWN_DRAW", ())]
        if not bad and fps and (None in fps or len(set(fps)) != 1):
            bad.append(f"{cname} sample {sample}: the benches did not draw the same circuit (fingerprint.txt)")
        if not bad:
            cond = B.conditions(spec, B.corner(spec, cname, sizes), sizes, ctx.form)
            fn = fig.figures if sample is None else fig.mc_figures
            try:
                # the conditions, the corner, and what the cell read off the DUT netlist (figures.netlist_values)
                f = fn({b: r["values"] for b, r in got.items()}, dict(cond, corner=cname, read_off=ctx.netlist),
                       sizes, **planted)
            except ZeroDivisionError:
                bad.append(f"{cname} sample {sample}: a zero step or cap (the DAC does not reach the DUT)")
            else:
                bad += [f"{cname} sample {sample}: {p}" for p in fig.check_figures(f)]
                f["seconds"] = {b: round(r["seconds"], 3) for b, r in got.items()}
                f["cpu"] = {b: round(r["cpu"], 3) for b, r in got.items()}
                f["retried"] = {b: r["retried"] for b, r in got.items() if r["retried"]}
                f["folders"] = {b: r["folder"] for b, r in got.items()}
                figs[(cname, sample)] = f
        problems += bad

    records = []
    for cname, sample, seed, sections in plan:
        f = figs.get((cname, sample))
        if sample is not None or (cname, sample) not in by_key:
            continue
        ci = B.corner(spec, cname, sizes)
        cond = B.conditions(spec, ci, sizes, ctx.form)
        for r in rows_here(cname, None):
            if not set(r["bench"]) <= set(by_key[(cname, None)]):
                continue                         # its benches left out (a planted fault's run)
            value = None if f is None else f.get(r["id"])
            records.append({"row": r["id"], "corner": cname, "view": view, "value": value,
                            "unit": r.get("unit", ""), "used": ctx.used(CORNER_BY, ci, cond, r["limit"]),
                            "detail": f if f is not None else {"problems": problems}})
    mc_keys = [(c, s) for c, s, _, _ in plan if s is not None]
    if mc_keys:
        mc = B.monte_carlo(spec)
        samples = [dict(sample=s, seed=seed, seconds=figs[(c, s)]["seconds"], cpu=figs[(c, s)]["cpu"],
                        folders=figs[(c, s)]["folders"], retried=figs[(c, s)]["retried"],
                        **{k: figs[(c, s)][k] for k in fig.MC_SAMPLE_KEYS if k in figs[(c, s)]})
                   for c, s, seed, _ in plan if s is not None and (c, s) in figs]
        if len(samples) == len(mc_keys):
            values, detail, bad = fig.monte_carlo(samples, spec)
            problems += bad
            ci = B.corner(spec, mc["corner"], sizes)
            cond = B.conditions(spec, ci, sizes, ctx.form)
            for r in rows_here(mc["corner"], 0):
                used = ctx.used(MC_BY, ci, cond, r["limit"], sections=list(B.mc_sections(mc, ci)),
                                samples=len(mc_keys), seed=plan[len(plan) - len(mc_keys)][2], mc_corner=mc["corner"],
                                seeding="sample k: setseed seed+k, then mc_source")
                records.append({"row": r["id"], "corner": mc["corner"], "view": view, "value": values.get(r["id"]),
                                "unit": r.get("unit", ""), "used": used, "detail": detail})

    # the table
    print(f"racer sim: {cell.name}, view {view}, netlist {ctx.netlist_p}"
          + (f", fault {ctx.fault}: {ctx.fault_note or fig.FAULTS[ctx.fault]}" if ctx.fault else "")
          + f", {len(tasks)} ngspice runs on {jobs} job(s)")
    print(f"{'row':<24}{'corner':<9}{'value':>18}  {'limit':<28}verdict")
    failed = []
    for r in records:
        srow = specmod.row(spec, r["row"])
        v = specmod.verdict(srow, r["value"])
        if v == "fail" and srow.get("unmet"):
            v = "unmet"                          # a row not met yet: it stands in the unmet list, not failing
        elif v == "fail":
            failed.append(f"{r['row']} {r['corner']} {r['view']}")
        print(f"{r['row']:<24}{r['corner']:<9}{specmod.fmt_value(r['value'], r['unit']):>18}  "
              f"{specmod.limit_text(srow):<28} {v.upper() if v == 'fail' else v}")
    for cname, sample, _, _ in plan:
        f = figs.get((cname, sample))
        if f and sample is None:
            print("  " + fig.one_line(cname, f) + "; s " + " ".join(f"{b} {x:.2f}" for b, x in f["seconds"].items()))
    if mc_keys and figs:
        tot = {}
        for k in mc_keys:
            for b, x in (figs.get(k) or {}).get("seconds", {}).items():
                tot[b] = tot.get(b, 0.0) + x
        print(f"  Monte Carlo: {len(mc_keys)} samples, ngspice s " + " ".join(f"{b} {x:.1f}" for b, x in tot.items()))
    for t in tasks:
        r = by_key[t.key][t.bench]
        if r["retried"]:
            print(f"  note: {t.folder.name} retried with {r['retried']}")
    for p in problems:
        print(f"racer sim: {p}", file=sys.stderr)

    # one results file per view and corner (and one for the Monte Carlo): a later run of one corner
    # replaces only that corner's records; a fault's records carry the fault in the name
    mc_rows = {r["id"] for r in spec["rows"] if r.get("measured_by") == MC_BY}
    for c in dict.fromkeys(c for c, s, _, _ in plan if s is None):
        recs = [r for r in records if r["row"] not in mc_rows and r["corner"] == c]
        if recs:
            print(f"results: {paths.write_results(f'sim_{view}_{c}{suffix}', recs, cell.name)}")
    recs = [r for r in records if r["row"] in mc_rows]
    if recs:
        print(f"results: {paths.write_results(f'sim_{view}_mc{suffix}', recs, cell.name)}")
    if failed:
        print("fails: " + "; ".join(failed))
    return EXIT_FAIL if (problems or failed) else EXIT_PASS
