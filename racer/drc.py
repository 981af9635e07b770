"""racer drc: the kit's full DRC deck (with its extra rules, no density) plus RACER's own layout rules.

    racer drc [--cell NAME] [GDS] [--topcell NAME] [--run-dir DIR]

Runs `<python> .../run_drc.py --path=GDS --topcell=TOP --run_dir=DIR --mp=1 --no_density --density_thr=1
--run_mode=deep` (kit_drc_argv; RACER's own Python, kit.tool_python(), as the kit's LVS; under a hang guard of CPU seconds, racer.guard) with
PDK=ihp-sg13g2, counts the violations of DIR/*_full.lyrdb per category (klayout.rdb), runs
racer.layout.checks (the rules the cell's spec names in layout_rules) on the same GDS, prints a
short table and writes build/<cell>/results/drc.json with the rows drc_kit and drc_own (view
"layout"), or drc_<gds-stem>.json for a file other than the cell's own layout. A GDS whose top cell
is not the cell is bad input (exit 2) unless --topcell names it. Exit 0 clean, 1 on any violation.
"""
import shutil
import subprocess
import time
from pathlib import Path

from . import cells
from . import gds as gds_mod
from . import kit as kitmod
from . import guard, paths
from . import spec as specmod
from .errors import EXIT_FAIL, EXIT_PASS, RacerInputError

RUN_MARKS = ("run_drc.out", "*.lyrdb")     # what an earlier run left: only such a folder is emptied


def add_arguments(p):
    cells.add_argument(p)
    p.add_argument("gds", nargs="?", help="layout to check (default build/<cell>/layout/<cell>.gds)")
    p.add_argument("--topcell", help="check another top cell of the GDS (its results do not count for the cell)")
    p.add_argument("--run-dir", help="run folder (default build/<cell>/drc/<gds-stem>/)")


def count_lyrdb(path):
    """Violations per category of a KLayout report database: {category name: item count}.

    Categories without items are left out, so an empty dict means clean. A missing or unreadable
    file raises RacerInputError."""
    import klayout.rdb as rdb
    p = Path(path)
    if not p.is_file():
        raise RacerInputError(f"no DRC report at {p}")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(p))
    except Exception as e:     # klayout raises RuntimeError with the parser's message
        raise RacerInputError(f"{p}: not a KLayout report database ({str(e).splitlines()[0]})") from None
    counts = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        name = cat.name() if cat is not None else "?"
        # sub-categories print as parent.child; keep the path so nothing is merged away
        parent = cat.parent() if cat is not None else None
        while parent is not None:
            name = f"{parent.name()}.{name}"
            parent = parent.parent()
        counts[name] = counts.get(name, 0) + 1
    return counts


# The kit DRC's hang guard: CPU seconds it may use (racer.guard; run_drc.py and the klayout it starts each
# on their own), never wall seconds. A cell of the library takes about 20 CPU s.
DRC_CPU_S = 7200


def kit_drc_argv(gds, topcell, run_dir, mode="deep"):
    """The kit's run_drc.py as RACER runs it (full deck, extra rules, no density, one process), in KLayout's
    `mode` (deep, hierarchical, as the sign-off; flat, as the tests' second run of it)."""
    script, = kitmod.need("run_drc")
    if mode not in ("deep", "flat"):
        raise RacerInputError(f"the kit's DRC mode must be deep or flat, got {mode!r}")
    return [kitmod.tool_python(), str(script), f"--path={Path(gds).resolve()}", f"--topcell={topcell}",
            f"--run_dir={Path(run_dir).resolve()}", "--mp=1", "--no_density", "--density_thr=1",
            f"--run_mode={mode}"]   # klayout's threads: the machine's every core by default, whatever the
    # process may use; one thread costs the least CPU on a cell this size (the top cell: 13.5 CPU s against
    # 15.7 with eight on two cores), and the sign-off runs the cells' tools side by side


def run_kit_drc(gds, topcell, run_dir, cpu_s=DRC_CPU_S):
    """Run the kit's run_drc.py (full deck, extra rules, no density, one process) under RACER's Python
    (kit.tool_python(), as the kit's LVS).

    Returns (counts per category, seconds, path of the _full.lyrdb). The run folder is emptied first."""
    kitmod.need("run_drc")
    run_dir = paths.run_folder(run_dir, RUN_MARKS).resolve()
    shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = kit_drc_argv(gds, topcell, run_dir)
    t0 = time.monotonic()
    env = kitmod.tool_env()
    with open(run_dir / "run_drc.out", "w") as log:
        p = subprocess.run(guard.argv(cmd, cpu_s, env), stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, env=env, cwd=run_dir)
    seconds = time.monotonic() - t0                  # a record (the report's), never a verdict
    why = guard.over(p.returncode, cpu_s, "the kit's DRC")
    if why:
        raise RacerInputError(f"{why} (log {run_dir / 'run_drc.out'})")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        tail = (run_dir / "run_drc.out").read_text().strip()
        last = tail.splitlines()[-1] if tail else "no output"
        raise RacerInputError(f"the kit's DRC wrote no *_full.lyrdb in {run_dir} (exit {p.returncode}): {last}")
    return count_lyrdb(reports[0]), seconds, reports[0]


def _table(rows):
    w = max(len(a) for a, _ in rows)
    return "\n".join(f"  {a:<{w}}  {b}" for a, b in rows)


def run(args):
    cell = cells.of(args)
    spec = specmod.load(cell)
    kitmod.need("run_drc")
    gds, topcell, own = gds_mod.for_cell(cell, args.gds, args.topcell)
    run_dir = Path(args.run_dir) if args.run_dir else paths.build_dir(cell) / "drc" / gds.stem
    paths.run_folder(run_dir, RUN_MARKS)
    paths.results_dir(cell)
    rules = spec.get("layout_rules") or {}
    from .layout import checks
    if set(rules) - set(checks.RULES):
        raise RacerInputError(f"spec layout_rules: unknown rule(s) {', '.join(sorted(set(rules) - set(checks.RULES)))}")
    kit_counts, seconds, report = run_kit_drc(gds, topcell, run_dir)
    own_rules = rules
    viol = checks.check_gds(gds, topcell, own_rules)
    own_counts = {}
    for v in viol:
        own_counts[v.rule] = own_counts.get(v.rule, 0) + 1
    n_kit, n_own = sum(kit_counts.values()), len(viol)

    print(f"racer drc: {gds} (top cell {topcell}), kit deck {seconds:.1f} s, report {report}")
    rows = [("kit deck violations", str(n_kit))]
    rows += [(f"  {k}", str(v)) for k, v in sorted(kit_counts.items())]
    rows += [(f"RACER rule violations ({', '.join(own_rules) or 'none for this cell'})", str(n_own))]
    rows += [(f"  {k}", str(v)) for k, v in sorted(own_counts.items())]
    print(_table(rows))
    for v in viol[:20]:
        print(f"  {v.rule}: {v.message} at {v.where}")

    used = {"gds": str(gds.resolve()), "topcell": topcell, "own_layout": own, "run_dir": str(run_dir),
            "deck": "run_drc.py full, extra rules", "switches": kit_drc_argv(gds, topcell, run_dir)[5:],
            "seconds": round(seconds, 1)}
    records = [
        {"row": "drc_kit", "corner": "-", "view": "layout", "value": n_kit, "unit": "count",
         "used": used, "detail": {"per_rule": kit_counts, "report": str(report)}},
        {"row": "drc_own", "corner": "-", "view": "layout", "value": n_own, "unit": "count",
         "used": dict(used, rules=list(own_rules)),
         "detail": {"per_rule": own_counts,
                    "violations": [{"rule": v.rule, "message": v.message, "where": v.where} for v in viol[:200]]}},
    ]
    out = paths.write_results(gds_mod.results_name("drc", gds, own), records, cell)
    print(f"  results: {out}" + ("" if own else f" (not {cell}'s own layout: not counted in its spec table)"))
    verdict = "clean" if n_kit == 0 and n_own == 0 else "VIOLATIONS"
    print(f"racer drc: {verdict}")
    return EXIT_PASS if n_kit == 0 and n_own == 0 else EXIT_FAIL
