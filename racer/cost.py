"""What a sign-off costs: a benchmark that prints (`make cost`), never a test's verdict.

From a sign-off's build folder (RACER_BUILD or build/: the report's step times in signoff_logs/ and
every record's per-run seconds) it lists, per cell, each bench's ngspice runs on each view with their
CPU seconds (each run's own, os.wait4) and wall seconds, the DRC, LVS and PEX times, and the totals of
the short form as run. The long form's totals are those of a long sign-off's records where there are
any (used.form long), else projected: each bench's mean CPU seconds per run times the long form's run
count (every corner, samples_long). The projection to N cores (default 2, the brief's CI machine) is
the bench runs' CPU seconds over N (never less than the longest run), plus the tools' seconds over N
(they run side by side; never less than the longest tool).

    python -m racer.cost [--cores N]
"""
import argparse
import json
import sys

from . import cells, paths
from . import spec as specmod
from .errors import EXIT_BAD_INPUT, RacerInputError

TOOL_STEPS = ("netlist", "layout", "drc", "lvs", "pex")


def _runs(cell):
    """[(measured_by, bench, view, corner, sample or None, form, cpu s, wall s)] of a cell's results."""
    out, seen = [], set()
    for p in sorted((paths.build_dir(cell) / "results").glob("*.json")):
        try:
            recs = json.loads(p.read_text())
        except (OSError, ValueError):
            continue
        for r in recs if isinstance(recs, list) else []:
            used, d = r.get("used") or {}, r.get("detail") or {}
            if used.get("fault") or not isinstance(d, dict):
                continue
            tool, form, view = used.get("tool"), used.get("form", "short"), r.get("view")
            if "samples" in d:                                        # a Monte Carlo's records share one detail
                for s in d["samples"]:
                    for b, cpu in (s.get("cpu") or {}).items():
                        key = (tool, b, view, r["corner"], s["sample"], form)
                        if key not in seen:
                            seen.add(key)
                            out.append((*key, cpu, s["seconds"][b]))
            elif isinstance(d.get("cpu"), dict):                      # racer sim: one detail per corner
                for b, cpu in d["cpu"].items():
                    key = (tool, b, view, r["corner"], None, form)
                    if key not in seen:
                        seen.add(key)
                        out.append((*key, cpu, d["seconds"][b]))
            elif isinstance(d.get("cpu"), (int, float)):              # racer bench: one run a record's folder
                key = (tool, used.get("bench"), view, r["corner"], None, form)
                if key not in seen:
                    seen.add(key)
                    out.append((*key, d["cpu"], d["seconds"]))
    return out


def _steps():
    """{(cell, step): seconds} of the last sign-off, from its report (signoff_logs/<name>.txt holds no time):
    each step's own CPU seconds (the tools it waited for included) where the report has them, else its
    wall seconds (a report written before the CPU column; steps side by side share the cores)."""
    rep = paths.build_root() / "signoff.md"
    out = {}
    if not rep.is_file():
        return out
    cell = None
    for ln in rep.read_text().splitlines():
        if ln.startswith("## Cell "):
            cell = ln[8:].strip()
        elif cell and ln.startswith("| ") and ln.count("|") in (5, 6):
            parts = [x.strip() for x in ln.strip("|").split("|")]
            try:
                out[(cell, parts[0].removeprefix(f"{cell}_"))] = float(parts[3] if ln.count("|") == 6 else parts[2])
            except ValueError:
                continue
    return out


def _long_count(spec, bench, view, measured_by):
    """Runs of a bench on a view in the long form: the corners of its rows (every corner for 'all'), or the
    long Monte Carlo's samples."""
    rows = [r for r in spec["rows"] if r.get("measured_by") == measured_by and bench in (r.get("bench") or [])
            and view in (r.get("views") or [])]
    if measured_by == "racer sim --mc":
        mc = (spec.get("conditions") or {}).get("monte_carlo") or {}
        return int(mc.get("samples_long", 0)) if rows else 0
    cs = set()
    for r in rows:
        cs |= set(specmod.row_corners(spec, r, "long"))
    return len(cs)


def table(n_cores=2):
    lines, totals = [], {"short": [0.0, 0.0, 0], "long": [0.0, 0.0, 0]}
    steps = _steps()
    longest = 0.0
    tool_s = {"short": 0.0, "long": 0.0}
    tool_max = 0.0
    ran = set()
    for name in cells.names():
        spec = specmod.load(name)
        runs = _runs(name)
        if not runs and not any(c == name for c, _ in steps):
            continue
        lines.append(f"== {name} ==")
        lines.append(f"{'bench':<10}{'view':<11}{'by':<16}{'runs':>5}{'CPU s':>9}{'wall s':>9}{'s/run':>8}"
                     f"{'long runs':>10}{'long CPU s':>11}")
        groups = {}
        for tool, b, view, corner, sample, form, cpu, wall in runs:
            g = groups.setdefault((b, view, tool), {"short": [0, 0.0, 0.0], "long": [0, 0.0, 0.0]})
            if form != "long":                               # the form it ran (short, or a sensor's)
                ran.add(form)
                form = "short"
            g[form][0] += 1
            g[form][1] += cpu
            g[form][2] += wall
            longest = max(longest, cpu)
        for (b, view, tool), g in sorted(groups.items(), key=lambda x: (x[0][2] or "", x[0][0], x[0][1])):
            n, cpu, wall = g["short"]
            per = cpu / n if n else (g["long"][1] / g["long"][0] if g["long"][0] else 0.0)
            if g["long"][0]:
                ln_n, ln_cpu, mark = g["long"][0], g["long"][1], ""
            else:
                ln_n = _long_count(spec, b, view, tool)
                ln_cpu, mark = ln_n * per, " (projected)"
            totals["short"][0] += cpu
            totals["short"][1] += wall
            totals["short"][2] += n
            totals["long"][0] += ln_cpu
            totals["long"][2] += ln_n
            lines.append(f"{b:<10}{view:<11}{(tool or '-'):<16}{n:>5}{cpu:>9.1f}{wall:>9.1f}{per:>8.2f}"
                         f"{ln_n:>10}{ln_cpu:>11.1f}{mark}")
        st = {s: x for (c, s), x in steps.items() if c == name and s in TOOL_STEPS}
        if st:
            lines.append("tools: " + ", ".join(f"{s} {x:.1f} s" for s, x in st.items()))
            tool_s["short"] += sum(st.values())
            tool_s["long"] += sum(st.values())
            tool_max = max(tool_max, *st.values())
        lines.append("")
    for form in ("short", "long"):
        cpu, _, n = totals[form]
        # the bench runs share the cores (one a core); the tools of every cell run side by side before them
        two = max(cpu / n_cores, longest) + max(tool_s[form] / n_cores, tool_max)
        label = ("/".join(sorted(ran)) or "short") if form == "short" else form
        lines.append(f"{label} form: {n} ngspice runs, {cpu:.0f} CPU s of ngspice, tools {tool_s[form]:.0f} s; "
                     f"on {n_cores} cores about {two:.0f} s ({two / 60:.1f} min) for the sign-off")
    return "\n".join(lines) + "\n"


def sensors(n_cores=2):
    """Lines for the library's sensors signed off under <build>/sensors/ (racer signoff --sensor all): each
    one's ngspice runs and CPU seconds, its tools, and its time projected to n_cores; and all of them."""
    import os
    root = paths.build_root()
    folders = sorted(p.parent for p in (root / "sensors").glob("*/sensor.yaml"))
    if not folders:
        return ""
    lines, total = ["== sensors (build/sensors/) =="], 0.0
    old = os.environ.get(paths.BUILD_ENV)
    try:
        for f in folders:
            os.environ[paths.BUILD_ENV] = str(f)
            runs = [r for n in cells.names() for r in _runs(n)]
            cpu = sum(r[6] for r in runs)
            longest = max((r[6] for r in runs), default=0.0)
            st = [x for (c, step), x in _steps().items() if step in TOOL_STEPS]
            two = max(cpu / n_cores, longest) + max(sum(st) / n_cores, max(st, default=0.0))
            total += two
            forms = sorted({r[5] for r in runs})
            lines.append(f"{f.name:<16} {', '.join(forms)} form: {len(runs)} ngspice runs, {cpu:.0f} CPU s, tools "
                         f"{sum(st):.0f} s; on {n_cores} cores about {two:.0f} s")
    finally:
        if old is None:
            os.environ.pop(paths.BUILD_ENV, None)
        else:
            os.environ[paths.BUILD_ENV] = old
    lines.append(f"the sensors add about {total:.0f} s ({total / 60:.1f} min) on {n_cores} cores")
    return "\n".join(lines) + "\n"


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m racer.cost", description=__doc__.splitlines()[0])
    p.add_argument("--cores", type=int, default=2, help="the machine to project to (default 2, the brief's CI)")
    a = p.parse_args(argv)
    try:
        if a.cores < 1:
            raise RacerInputError(f"--cores must be at least 1, got {a.cores}")
        if not (paths.build_root() / "signoff.md").is_file():
            raise RacerInputError(f"no sign-off in {paths.build_root()}: run `make signoff` (or signoff-full) first")
        print(f"racer cost: the sign-off in {paths.build_root()}")
        print(table(a.cores), end="")
        print(sensors(a.cores), end="")
    except RacerInputError as e:
        print(f"racer cost: error: {e}", file=sys.stderr)
        return EXIT_BAD_INPUT
    return 0


if __name__ == "__main__":
    sys.exit(main())
