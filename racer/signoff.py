"""racer signoff: the whole road on the spec's default example, and a short markdown report.

size -> netlist -> layout -> (DRC | LVS | PEX) -> benches on the schematic and the extracted
netlist at every corner -> Monte Carlo -> spec table. Each step is the same `racer` subcommand a
designer would run by hand; each writes its records into build/<cell>/results/.
"""
import concurrent.futures as cf
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import paths
from . import spec as specmod
from .units import fmt_si


def add_arguments(p):
    p.add_argument("--jobs", type=int, default=0, help="parallel tool runs (default: min(2, nproc))")
    p.add_argument("--keep", action="store_true", help="keep earlier results (default: start clean)")
    p.add_argument("--report", help="markdown report path (default build/<cell>/signoff.md)")


def _racer(*argv):
    return [sys.executable, "-m", "racer.cli", *map(str, argv)]


class Step:
    def __init__(self, name, argv):
        self.name, self.argv = name, argv
        self.rc, self.seconds, self.out = None, 0.0, ""

    def run(self, logdir):
        t0 = time.monotonic()
        p = subprocess.run(self.argv, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        self.seconds = time.monotonic() - t0
        self.rc, self.out = p.returncode, p.stdout + p.stderr
        (logdir / f"{self.name}.txt").write_text(" ".join(self.argv) + "\n\n" + self.out)
        return self


def run(args):
    spec = specmod.load()
    ex = spec["example"]
    b = paths.build_dir()
    jobs = args.jobs or min(2, os.cpu_count() or 1)
    if not args.keep and (b / "results").is_dir():
        shutil.rmtree(b / "results")
    logdir = b / "signoff_logs"
    logdir.mkdir(parents=True, exist_ok=True)
    gds = b / "layout" / f"{paths.CELL}.gds"
    lvs_net = b / "netlist" / f"{paths.CELL}_lvs.spice"
    sim_net = b / "netlist" / f"{paths.CELL}.spice"
    pex_net = b / "pex" / f"{paths.CELL}_pex.spice"
    steps = []
    t_all = time.monotonic()

    def stage(*group):
        """Run a group of steps side by side (each its own run folder), stop the road on bad input."""
        with cf.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(group)))) as pool:
            done = list(pool.map(lambda s: s.run(logdir), group))
        steps.extend(done)
        for s in done:
            print(f"  {s.name:<16} rc={s.rc}  {s.seconds:7.1f} s", flush=True)
        return all(s.rc in (0, 1) for s in done)

    print(f"racer signoff: {paths.CELL} in {b}", flush=True)
    ok = stage(Step("size", _racer("size", "--cs", ex["c_s"], "--cr", ex["c_r"], "--cp", ex["c_p"],
                                   "--vref", ex["v_ref"], "--bits", ex["bits"], "--out", b)))
    ok = ok and stage(Step("netlist", _racer("netlist")), Step("layout", _racer("layout")))
    ok = ok and stage(Step("drc", _racer("drc", gds)), Step("lvs", _racer("lvs", gds, lvs_net)),
                      Step("pex", _racer("pex", gds, "--schematic", lvs_net)))
    if ok:
        stage(Step("sim_schematic", _racer("sim", "--netlist", sim_net, "--view", "schematic",
                                            "--corner", "all", "--jobs", jobs)),)
        stage(Step("sim_extracted", _racer("sim", "--netlist", pex_net, "--view", "extracted",
                                            "--corner", "all", "--jobs", jobs)),)
        stage(Step("sim_mc", _racer("sim", "--netlist", sim_net, "--view", "schematic", "--mc", "--jobs", jobs)),)
    total = time.monotonic() - t_all

    lines, unmet = specmod.evaluate(spec, specmod.load_records(paths.results_dir()))
    report = Path(args.report) if args.report else b / "signoff.md"
    report.write_text(_report(spec, steps, lines, unmet, total))
    print()
    print(specmod.table(lines), end="")
    print()
    print(specmod.unmet_text(spec, unmet), end="")
    print(f"\nreport: {report}  ({total:.0f} s)")
    bad = [s.name for s in steps if s.rc != 0]
    if bad:
        print("steps that failed: " + ", ".join(bad) + f" (logs in {logdir})")
    if not ok:
        return 2 if any(s.rc == 2 for s in steps) else 1
    return 1 if bad else specmod.gate(spec, lines, unmet)


def _report(spec, steps, lines, unmet, total):
    ex = spec["example"]
    out = [f"# {spec['cell']} sign-off", "",
           f"Example: C_S = {fmt_si(ex['c_s'], 'F')}, C_R = {fmt_si(ex['c_r'], 'F')}, C_P = {fmt_si(ex['c_p'], 'F')}, "
           f"V_ref = {ex['v_ref']} V, {ex['bits']} bits; kit {spec['process']['kit']}.", "",
           "## Steps", "", "| step | exit | seconds |", "|---|---|---|"]
    out += [f"| {s.name} | {s.rc} | {s.seconds:.1f} |" for s in steps]
    out += [f"| total | | {total:.1f} |", "", "## Spec table", "", specmod.table(lines, markdown=True),
            "## Unmet", "", "```", specmod.unmet_text(spec, unmet).rstrip(), "```", ""]
    return "\n".join(out)
