"""racer sim: a cell's ngspice benches at the library's corners and in Monte Carlo.

The cell's benches live in cells/<cell>/benches/: one folder per bench (deck.spice, measures.spice),
its header.spice, and figures.py, which names the benches and their measures and turns the measures
of one corner (or Monte Carlo sample) into the spec's rows. Per corner, view and sample every bench
runs in its own run folder, one ngspice thread each, all of them in parallel over the machine's
cores; the runs of one corner or sample share one netlist and one draw. Every input is checked and
every deck rendered before a run folder is touched; results are written atomically, one file per
view and corner (and one for the Monte Carlo), keyed to the cell and the netlist simulated.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches as B
from . import cells, kit, paths
from . import spec as specmod
from .errors import EXIT_FAIL, EXIT_PASS, RacerInputError

VIEWS = ("schematic", "extracted")


def add_arguments(p):
    cells.add_argument(p)
    p.add_argument("--netlist", help="DUT netlist with .subckt <cell> (default: the view's netlist in the "
                                     "build folder: netlist/<cell>.spice or pex/<cell>_pex.spice)")
    p.add_argument("--view", choices=VIEWS, default="schematic", help="schematic (default) or extracted")
    p.add_argument("--corner", help="a library corner or 'all' (default all; with --mc, none unless given)")
    p.add_argument("--mc", type=int, nargs="?", const=-1, metavar="N",
                   help="N Monte Carlo samples at the spec's Monte Carlo corner and sections "
                        "(--mc alone: the spec's conditions.monte_carlo.samples)")
    p.add_argument("--long", action="store_true",
                   help="with --mc alone: the spec's long Monte Carlo (conditions.monte_carlo.samples_long)")
    p.add_argument("--seed", type=int, help="Monte Carlo seed (default spec conditions.monte_carlo.seed); "
                                            "sample k runs `setseed seed+k` then `mc_source`")
    p.add_argument("--sizes", help="sizes.json (default build/sizing/sizes.json)")
    p.add_argument("--jobs", type=int, help="parallel ngspice processes, one thread each (default: every core)")
    p.add_argument("--fault", metavar="NAME",
                   help="a planted fault of the cell's benches (cells/<cell>/benches/figures.py FAULTS); "
                        "records go to results/sim_<view>_<corner>_<fault>.json")


def cores():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def jobs_count(n):
    if n is None:
        return cores()
    if n < 1:
        raise RacerInputError(f"--jobs must be at least 1, got {n}")
    return n


def default_netlist(cell, view):
    bd = paths.build_dir(cell)
    p = bd / "netlist" / f"{cell}.spice" if view == "schematic" else bd / "pex" / f"{cell}_pex.spice"
    if not p.exists():                          # a folder there: read_dut() calls it one
        how = "racer netlist" if view == "schematic" else "racer pex"
        raise RacerInputError(f"no {view} netlist at {p}: run `{how} --cell {cell}` first, or give --netlist")
    return p


def plan_runs(args, spec):
    """[(corner, sample or None, seed or None, (mos, cap) sections or None)] to run."""
    runs = []
    corner_arg = args.corner if args.corner is not None else (None if args.mc is not None else "all")
    if corner_arg is not None:
        for c in (B.corner_names(spec) if corner_arg == "all" else [corner_arg]):
            B.corner(spec, c)                                   # an unknown name is bad input
            runs.append((c, None, None, None))
    if args.mc is not None:
        mc = B.monte_carlo(spec)
        if getattr(args, "long", False):
            if args.mc != -1:
                raise RacerInputError("--long takes the spec's long sample count: give --mc without a number")
            if "samples_long" not in mc:
                raise RacerInputError("spec conditions.monte_carlo has no samples_long")
        n = (int(mc["samples_long"] if getattr(args, "long", False) else mc["samples"]) if args.mc == -1
             else args.mc)
        if n < 2:
            raise RacerInputError(f"--mc needs at least 2 samples for a sigma, got {n}")
        seed = int(mc["seed"]) if args.seed is None else args.seed
        if seed < 0:
            raise RacerInputError(f"--seed must be >= 0, got {seed}")
        B.corner(spec, mc["corner"])
        sections = B.mc_sections(mc)
        runs += [(mc["corner"], k, seed + k, sections) for k in range(n)]
    elif args.seed is not None or getattr(args, "long", False):
        raise RacerInputError("--seed and --long apply to --mc only")
    return runs


def _benches_at(fig, corner_name, view, sample, fault=None):
    """The cell's benches that run at this corner, view and sample (figures.py MC_BENCHES for the Monte
    Carlo, BENCH_WHERE for a bench that runs at some corners and views only, and not under a planted
    fault if it says faults: False)."""
    if sample is not None:
        return tuple(getattr(fig, "MC_BENCHES", fig.BENCHES))
    where = getattr(fig, "BENCH_WHERE", {})

    def runs(b):
        w = where.get(b)
        return w is None or (view in w.get("views", (view,)) and corner_name in w.get("corners", (corner_name,))
                             and (fault is None or w.get("faults", True)))
    return tuple(b for b in fig.BENCHES if runs(b))


def run(args):
    cell = cells.of(args)
    spec = specmod.load(cell)
    B.check_kit_models()
    fig = cells.module(cell, "figures")
    if args.fault is not None and args.fault not in fig.FAULTS:
        raise RacerInputError(f"unknown fault '{args.fault}' of {cell}'s benches (known: {', '.join(fig.FAULTS)})")
    sizes_p = Path(args.sizes) if args.sizes else paths.sizes_path()
    sizes = paths.load_sizes(sizes_p)
    fig.check_sizes(sizes, sizes_p)
    view = args.view
    netlist_p = Path(args.netlist) if args.netlist else default_netlist(cell, view)
    blocks, ports = B.read_dut(netlist_p, cell)
    nodes = B.dut_nodes(ports, specmod.pin_names(spec), cell, getattr(fig, "BENCH_NODE", lambda pin: pin.lower()))
    blocks, fault_note = fig.apply_fault(blocks, ports, args.fault, cell)
    around = B.around_cells(fig, view)                 # the cells the benches put around this one
    dut = B.dut_text(blocks, netlist_p, cell, fault_note, around=around)
    netlist = {"source": str(netlist_p.resolve()), "nodes": nodes,
               **{f"{a['cell']}_nodes": " ".join(a["nodes"]) for a in around},
               **{f"{a['cell']}_source": a["source"] for a in around}}
    plan = plan_runs(args, spec)
    jobs = jobs_count(args.jobs)
    limits = B.row_limits(spec)
    init = kit.spiceinit_text()
    suffix = f"_{args.fault}" if args.fault else ""

    # every deck first: a template or condition error stops here, before any folder is touched
    tasks = []                                   # (key, bench, folder, deck)
    sim_dir = paths.build_dir(cell) / "sim"
    for cname, sample, seed, sections in plan:
        ci = B.corner(spec, cname)
        cond = B.conditions(spec, ci, fig.CONDITIONS)
        vals = dict(fig.values(sizes, args.fault), **fig.cond_values(cond, args.fault, sizes))
        for bench in _benches_at(fig, cname, view, sample, args.fault):
            folder = sim_dir / (f"{bench}_{cname}_{view}" + (f"_{sample:03d}" if sample is not None else "") + suffix)
            deck = B.render(cell, bench, corner_info=ci, cond=cond, values=vals, netlist=netlist, view=view,
                            sample=sample, seed=seed, sections=sections)
            tasks.append(((cname, sample), bench, folder, deck))
    paths.out_dir(sim_dir, "run folder")
    paths.results_dir(cell)
    for _, _, folder, _ in tasks:                # every run folder checked before one is touched
        paths.out_dir(folder, "run folder")
    for _, _, folder, deck in tasks:
        B.write_run(folder, deck, dut, init)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        outs = list(ex.map(lambda t: B.run_ngspice(t[2], fig.EXPECT[t[1]]), tasks))
    by_key = {}
    for (key, bench, _, _), out in zip(tasks, outs):
        by_key.setdefault(key, {})[bench] = out

    problems, figs = [], {}
    for cname, sample, seed, sections in plan:
        runs = by_key[(cname, sample)]
        bad = [f"{Path(r['folder']).name}: {p}" for r in runs.values() for p in r["problems"]]
        fps = [r["fingerprint"] for r in runs.values()]
        if not bad and (None in fps or len(set(fps)) != 1):
            bad.append(f"{cname} sample {sample}: the benches did not draw the same circuit (fingerprint.txt)")
        if not bad:
            cond = B.conditions(spec, B.corner(spec, cname), fig.CONDITIONS)
            try:
                f = (fig.figures if sample is None else getattr(fig, "mc_figures", fig.figures))(
                    {b: r["values"] for b, r in runs.items()}, cond, sizes, args.fault)
            except ZeroDivisionError:
                bad.append(f"{cname} sample {sample}: a zero step or cap (the DAC does not reach the DUT)")
            else:
                bad += [f"{cname} sample {sample}: {p}" for p in fig.check_figures(f)]
                f["seconds"] = {b: round(r["seconds"], 3) for b, r in runs.items()}
                f["folders"] = {b: r["folder"] for b, r in runs.items()}
                figs[(cname, sample)] = f
        problems += bad

    base_used = {"netlist": str(netlist_p.resolve()), "sizes": str(sizes_p.resolve()), "fault": args.fault,
                 "view": view, "topcell": cell}
    records = []
    for cname, sample, seed, sections in plan:
        f = figs.get((cname, sample))
        if f is None or sample is not None:
            continue
        ci = B.corner(spec, cname)
        for rid in fig.CORNER_ROWS:
            if rid not in f:                     # a row of a bench that does not run here (BENCH_WHERE)
                continue
            used = dict(base_used, conditions=B.conditions(spec, ci, fig.CONDITIONS), corner=ci,
                        limit=limits.get(rid, {}), sections=[ci["mos"], ci["cap"]])
            records.append({"row": rid, "corner": cname, "view": view, "value": f[rid],
                            "unit": specmod.row(spec, rid).get("unit", ""), "used": used, "detail": f})

    mc_keys = [(c, s) for c, s, _, _ in plan if s is not None]
    if mc_keys:
        mc = B.monte_carlo(spec)
        samples = [dict(sample=s, seed=seed, seconds=figs[(c, s)]["seconds"], folders=figs[(c, s)]["folders"],
                        **{k: figs[(c, s)][k] for k in fig.MC_SAMPLE_KEYS})
                   for c, s, seed, _ in plan if s is not None and (c, s) in figs]
        if len(samples) == len(mc_keys):
            values, detail, bad = fig.monte_carlo(samples)
            problems += bad
            ci = B.corner(spec, mc["corner"])
            for rid in fig.MC_ROWS:
                used = dict(base_used, conditions=B.conditions(spec, ci, fig.CONDITIONS), corner=ci,
                            limit=limits.get(rid, {}), sections=list(B.mc_sections(mc)), samples=len(mc_keys),
                            seed=plan[len(plan) - len(mc_keys)][2], mc_corner=mc["corner"],
                            seeding="sample k: setseed seed+k, then mc_source")
                records.append({"row": rid, "corner": mc["corner"], "view": view, "value": values[rid],
                                "unit": specmod.row(spec, rid).get("unit", ""), "used": used, "detail": detail})

    # the table
    print(f"racer sim: {cell}, view {view}, netlist {netlist_p}"
          + (f", fault {args.fault}: {fault_note or fig.FAULTS[args.fault]}" if args.fault else "")
          + f", {len(tasks)} ngspice runs on {jobs} job(s)")
    print(f"{'row':<16}{'corner':<9}{'value':>18}  {'limit':<28}verdict")
    failed = []
    for r in records:
        srow = specmod.row(spec, r["row"])
        v = specmod.verdict(srow, r["value"])
        if v == "fail":
            failed.append(f"{r['row']} {r['corner']} {r['view']}")
        print(f"{r['row']:<16}{r['corner']:<9}{specmod.fmt_value(r['value'], r['unit']):>18}  "
              f"{specmod.limit_text(srow):<28} {v.upper() if v == 'fail' else v}")
    for cname, sample, _, _ in plan:
        f = figs.get((cname, sample))
        if f and sample is None:
            print("  " + fig.one_line(cname, f) + "; s " + " ".join(f"{b} {x:.2f}" for b, x in f["seconds"].items()))
    if mc_keys and figs:
        mcb = getattr(fig, "MC_BENCHES", fig.BENCHES)
        tot = {b: sum(figs[k]["seconds"][b] for k in mc_keys if k in figs) for b in mcb}
        print(f"  Monte Carlo: {len(mc_keys)} samples, ngspice s " + " ".join(f"{b} {tot[b]:.1f}" for b in mcb))
    for p in problems:
        print(f"racer sim: {p}", file=sys.stderr)

    # one results file per view and corner (and one for the Monte Carlo): a later run of one corner
    # replaces only that corner's records; a fault's records carry the fault in the name
    for c in dict.fromkeys(c for c, s, _, _ in plan if s is None):
        recs = [r for r in records if r["row"] in fig.CORNER_ROWS and r["corner"] == c]
        if recs:
            print(f"results: {paths.write_results(f'sim_{view}_{c}{suffix}', recs, cell)}")
    recs = [r for r in records if r["row"] in fig.MC_ROWS]
    if recs:
        print(f"results: {paths.write_results(f'sim_{view}_mc{suffix}', recs, cell)}")
    if failed:
        print("fails: " + "; ".join(failed))
    return EXIT_FAIL if (problems or failed) else EXIT_PASS
