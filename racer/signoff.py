"""racer signoff: the whole road for every cell of the library (or one), and a report a designer reads.

size (once, the top cell's example) -> per cell: netlist, layout -> DRC | LVS | PEX side by side ->
the cell's benches on each view its spec's rows name, the Monte Carlo on each view the Monte Carlo
rows name -> the spec table. The short form (CI's; the default) runs the library's short corners
and the spec's Monte Carlo samples; --long (make signoff-full) every corner and samples_long. Each
step is the `racer` subcommand a designer would run by hand, in its own run folder; each writes its
records into build/<cell>/results/.

Inputs are checked before anything is removed: the kit, the tools, --jobs, the report's folder.
Then the earlier results of each signed-off cell move to results.prev/ (nothing is lost); the
report is build/signoff.md, a section per cell, written atomically.
"""
import concurrent.futures as cf
import datetime
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import benches as B
from . import cells, guard, kit, paths, sensors, sizing
from . import spec as specmod
from .errors import RacerInputError
from . import runs
from .runs import cores
from .units import fmt_si


def add_arguments(p):
    cells.add_argument(p, all_ok=True)
    p.add_argument("--jobs", type=int, default=None, help="parallel tool runs and ngspice processes "
                                                          "(default: every core)")
    p.add_argument("--keep", action="store_true", help="keep earlier results in results/ (default: they move "
                                                       "to results.prev/ and the sign-off starts clean)")
    p.add_argument("--report", help="markdown report path (default signoff.md in the sensor's build folder)")
    p.add_argument("--long", action="store_true", help="the long form: every corner of the library and the "
                                                       "spec's long Monte Carlo (make signoff-full)")
    p.add_argument("--form", help="a form of the library (cells/library.yaml forms): short (the default), long "
                                  "(as --long), sensor (the schematic at the short form's corners, the extracted "
                                  "view at tt, no Monte Carlo: what CI runs for the library's sensors)")
    p.add_argument("--sensor", help="sign off a sensor of the library's sensors.yaml by name, each of them ('all'), "
                                    "or a sensor file (YAML: inputs {cs, cr, cp, vref, bits}, options {...}); "
                                    "default: the sensor --cs ... --bits give, else the top cell's example")
    for key, what, unit in sensors.INPUTS:
        p.add_argument(f"--{key}", help=f"the sensor's {what}" + (f" ({unit})" if unit else "")
                       + ": with the other four, sign off this sensor in build/sensors/<its name>/")
    for name, opt in sizing.OPTIONS.items():
        p.add_argument(opt.flag, dest=f"opt_{name}", metavar=opt.unit or "N",
                       help=f"the sizing's option (racer size --help; default {opt.default_text()})".replace("%", "%%"))


def _racer(*argv):
    return [sys.executable, "-m", "racer.cli", *map(str, argv)]


class Step:
    def __init__(self, cell, name, argv):
        self.cell, self.name, self.argv = cell, name, argv
        self.rc, self.seconds, self.cpu, self.out, self.err = None, 0.0, 0.0, "", ""
        self.env = None

    def run(self, logdir):
        # its output into files and its own CPU time (os.wait4: the step and every tool it waited for,
        # whatever runs beside it), which `make cost` projects to the CI machine's cores
        t0 = time.monotonic()
        with tempfile.TemporaryFile() as fo, tempfile.TemporaryFile() as fe:
            p = subprocess.Popen(self.argv, stdout=fo, stderr=fe, stdin=subprocess.DEVNULL, env=self.env)
            _, status, usage = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
            fo.seek(0)
            fe.seek(0)
            out, err = (f.read().decode(errors="replace") for f in (fo, fe))
        self.seconds = time.monotonic() - t0
        self.cpu = usage.ru_utime + usage.ru_stime
        self.rc, self.out = p.returncode, out + err
        self.err = err
        paths.write_text(logdir / f"{self.name}.txt", " ".join(map(str, self.argv)) + "\n\n" + self.out)
        return self

    def why(self):
        """The line that says why a step failed: its error line, else its last line."""
        lines = [ln for ln in (self.err or "").splitlines() if ln.strip()]
        errs = [ln for ln in lines if "error" in ln.lower() or "fail" in ln.lower()]
        pick = errs or lines or [ln for ln in self.out.splitlines() if ln.strip()][-1:] or ["(no output)"]
        return pick[-1].strip()[:240]


def _tools():
    missing = [t for t in ("ngspice", "xschem", "klayout") if not shutil.which(t)]
    if missing:
        raise RacerInputError(f"not on PATH: {', '.join(missing)} (run scripts/setup.sh)")
    from .pex import kpex_exe
    kpex_exe()


def _views(spec, measured_by):
    out = []
    for r in spec["rows"]:
        if r.get("measured_by") == measured_by:
            out += [v for v in r.get("views", []) if v not in out]
    return out


def plan(cell, spec, jobs, form="short"):
    """The cell's steps in three stages: netlist and layout; DRC, LVS and PEX; every bench run (the
    sims, the equation benches, the Monte Carlo). The sign-off runs each stage of every cell side by
    side: one cell's benches may put another's netlists around it, which the stages before made."""
    b = paths.build_dir(cell)
    gds = b / "layout" / f"{cell}.gds"
    lvs_net = b / "netlist" / f"{cell}_lvs.spice"
    nets = {"schematic": b / "netlist" / f"{cell}.spice", "extracted": b / "pex" / f"{cell}_pex.spice"}
    c = ("--cell", cell, "--form", form)
    k = ("--cell", cell)
    tools = {"netlist": ("netlist", *k), "layout": ("layout", *k), "drc": ("drc", *k, gds),
             "lvs": ("lvs", *k, gds, lvs_net), "pex": ("pex", *k, gds, "--schematic", lvs_net)}
    steps = cells.get(cell).steps()                  # the tools the cell's rows name
    stages = [[Step(cell, s, _racer(*tools[s])) for s in ("netlist", "layout") if s in steps],
              [Step(cell, s, _racer(*tools[s])) for s in ("drc", "lvs", "pex") if s in steps]]
    sims = []
    for view in _views(spec, "racer sim"):
        sims.append(Step(cell, f"sim_{view}", _racer("sim", *c, "--netlist", nets[view], "--view", view,
                                                     "--jobs", jobs)))
    for view in _views(spec, "racer bench"):         # the equation benches, at the corners their rows name
        sims.append(Step(cell, f"bench_{view}", _racer("bench", *c, "--netlist", nets[view], "--view", view,
                                                       "--jobs", jobs)))
    for view in (_views(spec, "racer sim --mc") if specmod.form_mc(spec, form) else ()):
        sims.append(Step(cell, f"sim_mc_{view}", _racer("sim", *c, "--netlist", nets[view], "--view", view,
                                                        "--mc", "--jobs", jobs)))
    return stages + [sims]


def _size_check(sensor):
    """The sensor sized in-process before anything is written: a sensor the sizing refuses is bad input."""
    import argparse
    from . import size_cmd
    from .units import parse_si
    opts = size_cmd.parse_options(argparse.Namespace(**{f"opt_{k}": v for k, v in sensor.options.items()}))
    i = sensor.inputs
    try:
        return sizing.size(parse_si(i["cs"], "cs", "F"), parse_si(i["cr"], "cr", "F"), parse_si(i["cp"], "cp", "F"),
                           parse_si(i["vref"], "vref", "V"), size_cmd.parse_bits(i["bits"]), **opts)
    except RacerInputError as e:
        raise RacerInputError(f"sensor {sensor.name} ({sensor.text()}): {e}") from None


def _same_choice(sizes_p, s):
    """Whether the sizing at sizes_p was made from the same inputs and options as `s` (a sizing dict)."""
    try:
        old = paths.read_json(sizes_p, "a sizes JSON")
        return old.get("inputs") == s["inputs"] and old.get("options") == s["options"]
    except RacerInputError:
        return False


def run(args):
    names = cells.names() if args.cell in (None, "all") else [cells.check(args.cell)]
    jobs = cores() if args.jobs is None else args.jobs
    if jobs < 1:
        raise RacerInputError(f"--jobs must be at least 1, got {jobs}")
    top = specmod.load(cells.top())
    if args.form is not None and args.long and args.form != "long":
        raise RacerInputError(f"--long and --form {args.form}: give one")
    form = args.form or ("long" if args.long else "short")
    specmod.check_form(top, form)
    todo = sensors.from_args(args)
    if args.report and len(todo) > 1:
        raise RacerInputError("--report names one report: with --sensor all each sensor writes its own")
    for sn in todo:
        _size_check(sn)
    root = paths.build_root()
    if len(todo) == 1:
        return _one(todo[0], root, names, jobs, form, args)
    rcs, done = [], []
    for sn in todo:
        rc = _one(sn, root, names, jobs, form, args)
        rcs.append(rc)
        done.append((sn, rc))
    summary = root / "sensors" / "signoff.md"
    paths.write_text(summary, _sensors_report(done, root, names, form))
    print(f"\nsensors: {', '.join(f'{sn.name} exit {rc}' for sn, rc in done)}; report {summary}")
    return max(rcs)


def _one(sensor, root, names, jobs, form, args):
    """The whole road for one sensor in its build folder (the example's: build/ itself)."""
    folder = sensor.folder(root)
    os.environ[paths.BUILD_ENV] = str(folder)     # every step, and this process's paths, use the sensor's folder
    for n in names:
        specmod.load(n)                          # a broken spec is bad input before anything runs
    items = specmod.unbuilt(names)               # and so is a broken coverage table (the brief's items)
    kit.need("xschemrc", "run_drc", "run_lvs", "models", "osdi")   # each step needs one: missing, all would fail
    _tools()
    report = Path(args.report) if args.report else paths.build_root() / "signoff.md"
    top = specmod.load(cells.top())
    sz_p = paths.sizes_path()
    if sensor.example and sz_p.is_file() and not _same_choice(sz_p, _size_check(sensor)):
        old = paths.read_json(sz_p, "a sizes JSON").get("inputs") or {}
        raise RacerInputError(f"{sz_p} holds a sizing that is not the example's (C_S {old.get('c_s')}, C_R "
                              f"{old.get('c_r')}, C_P {old.get('c_p')}, ...): sign that sensor off with racer signoff "
                              f"--cs ... --bits (its own build folder), or remove {sz_p.parent}")
    paths.out_file(args.report or report, "--report", suffixes=(".md",))   # as typed: 'x/' is a folder
    for n in names:
        paths.out_dir(paths.build_dir(n), "build folder")
        for sub in ("results", "results.prev"):
            q = paths.build_dir(n) / sub
            if q.exists() and not q.is_dir():
                raise RacerInputError(f"{sub} folder '{q}' is a file, not a folder")
        if args.keep:                                     # kept results count in the table: readable ones
            specmod.load_records(paths.build_dir(n) / "results")
    specs = None
    sizing = paths.out_dir(paths.sizing_dir(), "sizing folder")
    logdir = paths.out_dir(paths.build_root() / "signoff_logs", "log folder")

    # inputs checked: only now does anything move
    if not sensor.example:
        paths.write_text(paths.build_root() / sensors.FILE_NAME,
                         __import__("yaml").safe_dump(dict(sensor.record(), form=form), sort_keys=False))
    for n in names:
        res = paths.build_dir(n) / "results"
        if not args.keep and res.is_dir() and any(res.iterdir()):
            prev = paths.build_dir(n) / "results.prev"
            shutil.rmtree(prev, ignore_errors=True)
            if prev.exists():
                raise RacerInputError(f"cannot clear '{prev}' to keep the earlier results there")
            res.rename(prev)
    t_all = time.monotonic()
    steps = []

    def stage(group, at_once=None):
        # the bench steps all at once: their ngspice runs share --jobs slots, and no stage waits on its
        # slowest step's tail while cores idle; the tools (netlist, layout, DRC, LVS, PEX) --jobs at a
        # time: six kit tools on two cores took 30 to 80 % more CPU seconds each than one a core
        with cf.ThreadPoolExecutor(max_workers=max(1, min(len(group), at_once or len(group)))) as pool:
            done = list(pool.map(lambda s: s.run(logdir), group))
        steps.extend(done)
        for s in done:
            print(f"  {s.cell:<12} {s.name:<18} rc={s.rc}  {s.seconds:7.1f} s"
                  + (f"   {s.why()}" if s.rc not in (0,) else ""), flush=True)
        return all(s.rc in (0, 1) for s in done)

    print(f"racer signoff: sensor {sensor.name} ({sensor.text()}): {', '.join(names)} in {paths.build_root()} "
          f"({jobs} jobs, {form} form)", flush=True)
    ok = stage([Step("-", "size", _racer("size", *sensor.size_argv(), "--out", sizing))])
    specs = {n: specmod.load(n, sizes=sizing / "sizes.json") for n in names} if ok else {
        n: specmod.load(n) for n in names}
    plans = {n: plan(n, specs[n], jobs, form) for n in names}
    slots = runs.make_slots(paths.build_root() / "signoff_slots", jobs)   # the bench steps share `jobs` cores
    for n in names:
        for s in plans[n][2]:
            s.env = dict(os.environ, **{runs.SLOTS_ENV: str(slots)})
    for k in range(3):                               # each stage of every cell side by side
        if not ok:
            break
        group = [s for n in names for s in plans[n][k]]
        for s in group:
            s.name = f"{s.cell}_{s.name}" if len(names) > 1 else s.name
        ok = stage(group, at_once=None if k == 2 else jobs)
    total = time.monotonic() - t_all

    results = {}
    for n in names:
        lines, unmet = specmod.evaluate(specmod.judged(specs[n]), specmod.load_records(paths.build_dir(n) / "results"),
                                        form)
        results[n] = (lines, unmet)
    verdict = _verdict(specs, results, steps, ok, items)
    paths.write_text(report, _report(specs, results, steps, total, verdict, jobs, form, sensor, items))
    print()
    for n in names:
        print(f"== {n} ==")
        print(specmod.table(results[n][0]), end="")
        print()
    print(specmod.unmet_text([u for n in names for u in specmod.unmet_rows(specs[n], results[n][1], results[n][0])],
                             items), end="")
    print(f"\n{verdict}\nreport: {report}  ({total:.0f} s)")
    bad = [s for s in steps if s.rc != 0]
    for s in bad:
        print(f"step {s.cell}/{s.name} exit {s.rc}: {s.why()} (log {logdir / (s.name + '.txt')})")
    if not ok:
        return 2 if any(s.rc == 2 for s in steps) else 1
    if bad:
        return 1
    return max(specmod.gate(specs[n], *results[n], items) for n in names)


def _sensors_report(done, root, names, form):
    """build/sensors/signoff.md: each sensor's verdict, its sized figures and its cells' tables."""
    out = ["# RACER sign-off of the library's sensors", "",
           f"Each sensor of {sensors.library_file().name} in its own build folder, the {form} form; "
           "each folder's signoff.md has the whole report.", "", "| sensor | what | exit | verdict |", "|---|---|---|---|"]
    for sn, rc in done:
        rep = sn.folder(root) / "signoff.md"
        verdict = next((ln.strip("*") for ln in rep.read_text().splitlines() if ln.startswith("**VERDICT")),
                       "no report") if rep.is_file() else "no report"
        out.append(f"| {sn.name} | {sn.text()} | {rc} | {verdict} |")
    out.append("")
    for sn, rc in done:
        rep = sn.folder(root) / "signoff.md"
        out += [f"## Sensor {sn.name}", "", f"{sn.text()}" + (f": {sn.why}" if sn.why else ""), ""]
        if rep.is_file():
            body = rep.read_text().splitlines()
            out += [("#" + ln if ln.startswith("#") else ln) for ln in body[1:]]
        out.append("")
    return "\n".join(out)


def _verdict(specs, results, steps, ok, items=()):
    fails = sum(len(specmod.failures(results[n][0])) for n in specs)
    unmet = sum(len(results[n][1]) for n in specs)
    bad = [f"{s.cell}/{s.name}" for s in steps if s.rc != 0]
    released = any(specs[n].get("released") for n in specs)
    if not ok or bad or fails or (released and (unmet or items)):
        why = []
        if bad:
            why.append(f"step(s) {', '.join(bad)} failed")
        if fails:
            why.append(f"{fails} check row(s) fail or are missing")
        if released and unmet:
            why.append(f"{unmet} row(s) unmet after the release")
        if released and items:
            why.append(f"{len(items)} item(s) of the brief not built after the release")
        return "VERDICT: FAIL (" + "; ".join(why) + ")"
    return (f"VERDICT: PASS: every check row of {', '.join(specs)} passes"
            + (f"; {unmet} row(s) not yet met" if unmet else "")
            + (f"; {len(items)} item(s) of the brief not built" if items else "")
            + (" (the unmet list)" if unmet or items else ""))


# The report's commit and tool versions: each command under a hang guard of CPU seconds (racer.guard), not
# a wall-clock timeout, which on a loaded machine would print "unknown" where the answer was coming.
INFO_CPU_S = 60


def _git(*argv):
    try:
        p = subprocess.run(guard.argv(["git", *argv], INFO_CPU_S), cwd=paths.ROOT, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
        return p.stdout.strip() if p.returncode == 0 else None
    except OSError:
        return None


def _version(argv, pick=lambda s: s.splitlines()[0] if s else None):
    try:
        p = subprocess.run(guard.argv(argv, INFO_CPU_S), capture_output=True, text=True, stdin=subprocess.DEVNULL)
        return None if guard.over(p.returncode, INFO_CPU_S, argv[0]) else pick((p.stdout + p.stderr).strip())
    except OSError:
        return None


def tool_versions():
    from .pex import kpex_version
    ng = _version(["ngspice", "-v"], lambda s: next((ln.strip("* ").strip() for ln in s.splitlines()
                                                     if "ngspice-" in ln), None))
    import klayout.db as kdb
    return {"ngspice": ng, "xschem": _version(["xschem", "-v"], lambda s: next(
                (ln.strip() for ln in s.splitlines() if "XSCHEM V" in ln.upper()), s.splitlines()[0] if s else None)),
            "klayout": _version(["klayout", "-v"]), "klayout (python)": kdb.__version__ if hasattr(kdb, "__version__")
            else None, "klayout-pex": kpex_version(), "python": sys.version.split()[0],
            "kit": f"{kit.DEFAULT_KIT} at {kit.kit_dir()}"}


def _stand_ins(cell):
    """{row: [stand-in, ...]} of the cell's results whose benches lean on an ideal stand-in."""
    out = {}
    for rec in specmod.load_records(paths.build_dir(cell) / "results"):
        s = (rec.get("detail") or {}).get("stand_ins") if isinstance(rec.get("detail"), dict) else None
        if s and not (rec.get("used") or {}).get("fault"):
            out.setdefault(rec["row"], list(s))
    return out


def _sized(sizing_dir):
    p = sizing_dir / "sizes.json"
    if not p.is_file():
        return ["(no sizing: the size step did not run)"]
    s = paths.load_sizes(p)
    figs = s.get("figures", {})
    seq = s.get("sequence", {})

    def why(f):
        m, mt, c = f.get("margin"), f.get("margin_typ", f.get("margin")), f.get("corner")
        return (f"{f.get('set_by', '')} | {'' if mt is None else f'{mt:.3g}x'} | {c or '-'} | "
                f"{'-' if m is None or not c else f'{m:.3g}x'}")
    rows = [("C_C", f"{fmt_si(s['c_c'], 'F')} ({s.get('n_cc')} units of {fmt_si(s['units']['cs']['c'], 'F')})",
             why(figs["c_c"])),
            ("delta = C_C / C_total (eq. 4)", f"{s['delta']:.4f} (C_total {fmt_si(s['c_total'], 'F')}; "
             f"min {s.get('delta_min', float('nan')):.4f})", why(figs["delta"])),
            ("comparator resolution (eq. 3, at delta min)", fmt_si(s["comparator_resolution"], "V"),
             why(figs["comparator_resolution"])),
            ("averaging count", f"{s['averaging_count']} ({fmt_si(s.get('resolution_avg', 0), 'F')} rms)",
             why(figs["averaging_count"])),
            ("1 LSB", f"{fmt_si(s['lsb_v'], 'V')}; of the reading {fmt_si(s['lsb_c'], 'F')}",
             why(figs["lsb_c"])),
            ("switching sequence (Table IV)", f"{seq.get('number')} (g = {seq.get('gain')})", "option | | - | -"),
            ("conversion time", fmt_si(s.get("t_conversion", 0), "s"), why(figs["t_conversion"]))]
    for name, c in s["cells"].items():            # each cell's sized figures, from its sizing.py
        for k, f in c.get("sized", {}).items():
            rows.append((f"{name}: {k}", fmt_si(f["value"], f["unit"]) if f["unit"] else f"{f['value']:.4g}", why(f)))
    out = ["| sized figure | value | set by | margin (typical) | worst corner | margin there |", "|---|---|---|---|---|---|"]
    out += [f"| {a} | {b} | {c} |" for a, b, c in rows]
    out += [""] + [f"- note: {n}" for n in s.get("notes") or []] + [f"- warning: {w}" for w in s.get("warnings") or []]
    out += ["", f"The reasons for each, and every bound on C_C with its margin: the hand analysis, "
                f"[{sizing_dir.name}/hand_analysis.md]({sizing_dir.name}/hand_analysis.md) (eq. 1, 3-10 and kT/C)."]
    return out


def _form_text(spec, form):
    views = (spec["forms"][form].get("views") or {})
    out = ", ".join(specmod.form_corners(spec, form))
    out += "".join(f"; {v} at {', '.join(specmod.form_corners(spec, form, v))}" for v in views)
    return out + ("" if specmod.form_mc(spec, form) else "; no Monte Carlo (the long form runs it)")


def _report(specs, results, steps, total, verdict, jobs, form, sensor, items=()):
    top = specs.get(cells.top()) or specmod.load(cells.top())
    commit = _git("rev-parse", "--short=12", "HEAD") or "unknown"
    dirty = _git("status", "--porcelain", "--untracked-files=no")
    what = "the example" if sensor.example else f"sensor {sensor.name}"
    out = [f"# RACER sign-off of {what}: {', '.join(specs)}", "", f"**{verdict}**", "",
           f"- {what}: {sensor.text()} (C_P a fixed bench element: the sensor's parasitic); kit "
           f"{top['process']['kit']}" + (f"; {sensor.why}" if sensor.why else ""),
           f"- commit {commit}{' with local changes' if dirty else ''}, "
           f"{datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}, "
           f"{total:.0f} s on {jobs} jobs, the {form} form ({_form_text(top, form)})", ""]
    out += ["## Sized values", ""] + _sized(paths.sizing_dir()) + [""]
    out += ["## Corners", "", "| corner | process | cap | res | temperature | VDD | V_cm, V_ref | RC |",
            "|---|---|---|---|---|---|---|---|"]
    sz = paths.sizes_path()
    for c in specmod.corners(top, paths.load_sizes(sz) if sz.is_file() else None):
        out.append(f"| {c['name']} | {c['mos']} | {c['cap']} | {c['res']} | {c['temp']:g} C | {c['vdd']:g} V | "
                   f"{c['v_cm']:g} V, {c['v_ref']:g} V | {c['rc']} |")
    out.append("")
    for n, spec in specs.items():
        lines, unmet = results[n]
        out += [f"## Cell {n}", ""]
        mc = (spec.get("conditions") or {}).get("monte_carlo")
        if mc:
            try:                                 # the sections its decks load: the spec's, the res the corner's if none
                sections = B.mc_sections(mc, specmod.corner(spec, mc["corner"]))
            except RacerInputError:              # refused by racer sim already: the spec's own words
                sections = mc["sections"]
            out += [f"Monte Carlo: {mc['samples']} samples at {mc['corner']}, seed {mc['seed']} (sample k: "
                    f"`setseed seed+k`, `mc_source`), sections {', '.join(sections)}.", ""]
        out += ["| step | exit | seconds | CPU s | note |", "|---|---|---|---|---|"]
        out += [f"| {s.name} | {s.rc} | {s.seconds:.1f} | {s.cpu:.1f} | {'' if s.rc == 0 else s.why()} |"
                for s in steps if s.cell in (n, "-")]
        ln, m = specmod.tightest(spec, lines)
        if ln is not None:
            out += ["", f"Tightest passing row: {ln['row']} at {ln['corner']}, {ln['view']}: "
                        f"{specmod.fmt_value(ln['value'], ln['unit'])} against {ln['limit']} ({m:.0%} of its room left)."]
        out += ["", specmod.table(lines, markdown=True)]
        ys = specmod.yields_text(spec, specmod.load_records(paths.build_dir(n) / "results"))
        if ys:
            out += [ys]
        lim = specmod.limits(spec)
        if lim:
            out += ["Limits that follow the sizing (expression = value for this sizing):", "", "```", *lim, "```", ""]
        leans = _stand_ins(n)
        if leans:
            out += ["Rows measured on the benches' ideal stand-ins (the part each names is not yet a cell):", ""]
            out += [f"- {rid}: {'; '.join(s)}" for rid, s in leans.items()] + [""]
    out += ["## Unmet list: rows not met, and items of the brief not built", "", "```",
            specmod.unmet_text([u for n in specs for u in specmod.unmet_rows(specs[n], results[n][1],
                                                                              results[n][0])], items).rstrip(),
            "```", "", "## Tools", ""]
    out += [f"- {k}: {v or 'unknown'}" for k, v in tool_versions().items()]
    out.append("")
    return "\n".join(out)
