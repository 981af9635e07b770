"""The one run skeleton of `racer sim` and `racer bench`: the cell, its spec over the sizing, the
DUT netlist with a planted fault, the plan of runs, every deck rendered and every run folder checked
before one is touched, then one ngspice thread a run over every core, and the records of the rows.

    ctx = runs.context(args, "racer sim")          # cell, spec, sizes, netlist, nodes, dut text
    tasks = [runs.Task(key, bench, folder, deck, extra_files), ...]
    outs = runs.execute(tasks, jobs, expect)        # {task index: ngspice outcome}
"""
import fcntl
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import benches as B
from . import cells, kit, paths
from . import spec as specmod
from .errors import RacerInputError

VIEWS = ("schematic", "extracted")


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


def add_common(p, what):
    """The arguments `racer sim` and `racer bench` share."""
    cells.add_argument(p)
    p.add_argument("--view", choices=VIEWS, default="schematic", help="schematic (default) or extracted")
    p.add_argument("--netlist", help="DUT netlist with .subckt <cell> (default: the view's netlist in the "
                                     "build folder: netlist/<cell>.spice or pex/<cell>_pex.spice)")
    p.add_argument("--sizes", help="sizes.json (default build/sizing/sizes.json)")
    p.add_argument("--long", action="store_true", help="the long form (every corner; make signoff-full): "
                                                       "without --corner, the long form's corners")
    p.add_argument("--form", help="a form of the library (cells/library.yaml forms: short, the default; long, "
                                  "as --long; sensor, a signed-off sensor's: extracted at tt only, no Monte Carlo)")
    p.add_argument("--jobs", type=int, help="parallel ngspice processes, one thread each (default: every core)")
    p.add_argument("--fault", metavar="NAME", help=f"a planted fault of the cell's {what} (its spec's "
                                                   "planted_faults); records go to results/<name>_<fault>.json")


@dataclass
class Context:
    cell: object
    spec: dict
    sizes: dict
    sizes_p: Path
    view: str
    netlist_p: Path
    nodes: list
    dut: str
    netlist: dict
    fault: str
    fault_note: str
    form: str
    init: str
    raw: dict             # sizes.json as read (its fingerprint keys the records)
    blocks: list = None   # the DUT's subckt blocks (the fault applied) and its ports: a bench's own copy
    ports: list = None

    def used(self, tool, ci, cond, limit, **more):
        """The `used` of a record: what the run was, for a reviewer and for `racer spec`."""
        out = dict(netlist=str(self.netlist_p.resolve()), sizes=str(self.sizes_p.resolve()),
                   sizing=specmod.sizing_id(self.raw), fault=self.fault, view=self.view, topcell=self.cell.name,
                   tool=tool, form=self.form, conditions=cond, corner=ci, limit=limit,
                   sections=[ci["mos"], ci["cap"], ci["res"]])
        out.update(more)
        return out


def context(args, step):
    """The checked inputs of a `racer sim` or `racer bench` run (every one before anything is written):
    the cell, its spec over the sizing, the DUT netlist (with the planted fault applied), its nodes."""
    cell = cells.get(cells.of(args))
    fault = cell.check_fault({"racer sim": "sim", "racer bench": "bench"}[step], args.fault, step)
    B.check_kit_models()
    sizes_p = Path(args.sizes) if args.sizes else paths.sizes_path()
    raw = paths.load_sizes(sizes_p, cell.name)
    spec = specmod.load(cell.name, sizes=raw)
    sizes = dict(raw, cell=raw["cells"][cell.name])     # `cell`: this cell's own sizing, as in the spec's names
    fig = cell.figures
    view = args.view
    netlist_p = Path(args.netlist) if args.netlist else default_netlist(cell.name, view)
    blocks, ports = B.read_dut(netlist_p, cell.name)
    nodes = B.dut_nodes(ports, cell.pins, cell.name, fig.BENCH_NODE)
    blocks, note = fig.apply_fault(blocks, ports, fault, cell.name) if fault else (blocks, None)
    read_off = fig.netlist_values(blocks, ports, cell.name) if hasattr(fig, "netlist_values") else {}
    around = B.around_cells(fig, view) if step == "racer sim" else ()
    dut = B.dut_text(blocks, netlist_p, cell.name, note, tool=step, around=around)
    netlist = {"source": str(netlist_p.resolve()), "nodes": nodes,
               **{f"{a['cell']}_nodes": " ".join(a["nodes"]) for a in around},
               **{f"{a['cell']}_source": a["source"] for a in around}, **read_off}
    return Context(cell, spec, sizes, sizes_p, view, netlist_p, nodes, dut, netlist, fault, note,
                   form_of(args, spec), kit.spiceinit_text(), raw, blocks, ports)


def form_of(args, spec):
    """The form a run takes: --form, or --long, or the short form; one of the library's."""
    f, long_ = getattr(args, "form", None), getattr(args, "long", False)
    if f is not None and long_ and f != "long":
        raise RacerInputError(f"--long and --form {f}: give one")
    if f is None and not long_:
        from . import sensors
        f = (sensors.in_build() or {}).get("form")     # a sensor's build folder: the form it was signed off in
    form = f or ("long" if long_ else "short")
    specmod.check_form(spec, form)
    return form


def corners_of(spec, arg, form, view=None):
    """The corners a --corner argument names: a corner, a comma-separated list, 'all' (every corner of
    the library), or by default the form's corners (on the view)."""
    if arg is None:
        return specmod.form_corners(spec, form, view)
    if arg == "all":
        return list(spec["corners"])
    names = [x.strip() for x in str(arg).split(",")]
    if any(not x for x in names):
        raise RacerInputError(f"--corner '{arg}': give corner names separated by commas")
    for c in names:
        specmod.corner(spec, c)                # an unknown name is bad input
    return [c for c in spec["corners"] if c in names]


def rows_at(spec, measured_by, corner, view, form="short"):
    """The spec's rows `measured_by` measures at this corner and view (their own corners in the form, and views)."""
    out = []
    for r in spec["rows"]:
        if r.get("measured_by") != measured_by or view not in (r.get("views") or []):
            continue
        cs = specmod.own_corners(r, form)
        if cs == "all" or (isinstance(cs, list) and corner in cs):
            out.append(r)
    return out


def long_benches(spec):
    """The benches the spec calls long (benches: <name>: {long: true}): started first, and left out of a
    planted fault's run."""
    return {b for b, o in (spec.get("benches") or {}).items() if isinstance(o, dict) and o.get("long") is True}


def benches_for(spec, rows, fault=None, asked=None):
    """The benches these rows need, in the spec's order; under a planted fault, not the long ones unless
    `asked` (the run's --bench) names them."""
    out = []
    for r in rows:
        out += [b for b in r.get("bench") or [] if b not in out]
    if fault is not None:
        out = [b for b in out if b not in long_benches(spec) or b in (asked or ())]
    return out


@dataclass
class Task:
    key: tuple            # (corner, sample or None)
    bench: str
    folder: Path
    deck: str
    files: dict = field(default_factory=dict)     # more files of the run folder: name -> text
    dut: str = None       # the run's own dut.spice (a bench's copy of the netlist), else the context's


SLOTS_ENV = "RACER_JOB_SLOTS"      # a folder of slot files that the steps of one sign-off share


class Slot:
    """One of the machine's cores for one ngspice run. Steps that run side by side (the sign-off's bench
    steps) share the folder $RACER_JOB_SLOTS of slot files, one per job: a run holds an flock on one of
    them, so no more runs than jobs go at once across the steps (no core shared by two runs, whose
    caches would slow both). Without the variable every run goes at once up to the step's own --jobs.
    A long run (`first`) asks ten times as often for a free slot, so that it starts before the short
    ones of every step and the cores do not idle on its tail."""

    def __init__(self, first=False):
        self.fd = None
        self.wait = 0.005 if first else 0.05

    def __enter__(self):
        d = os.environ.get(SLOTS_ENV)
        if not d:
            return self
        files = sorted(Path(d).glob("slot*"))
        if not files:
            return self
        while True:
            for f in files:
                fd = os.open(f, os.O_RDWR)
                try:
                    fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    os.close(fd)
                    continue
                self.fd = fd
                return self
            time.sleep(self.wait)

    def __exit__(self, *exc):
        if self.fd is not None:
            fcntl.flock(self.fd, fcntl.LOCK_UN)
            os.close(self.fd)
            self.fd = None


def make_slots(folder, jobs):
    """The slot folder of `jobs` slots the sign-off hands its steps (SLOTS_ENV)."""
    folder = paths.out_dir(folder, "job slot folder")
    for f in folder.glob("slot*"):
        f.unlink()
    for k in range(jobs):
        (folder / f"slot{k:03d}").write_text("")
    return folder


def execute(tasks, ctx, jobs, expect, order=None, first=()):
    """Check every run folder, write every run, then run ngspice in each (one thread, `jobs` at a
    time, each in a slot of its sign-off's; `order`: the task indices to start first, `first` the
    long ones among them). Returns the outcomes in the tasks' order."""
    for t in tasks:                              # every run folder checked before one is touched
        paths.out_dir(t.folder, "run folder")
    for t in tasks:
        B.write_run(t.folder, t.deck, t.dut or ctx.dut, ctx.init)
        for name, text in t.files.items():
            (t.folder / name).write_text(text)
    idx = list(order) if order is not None else list(range(len(tasks)))
    def one(i):
        with Slot(first=i in first):
            return B.run_ngspice(tasks[i].folder, expect(tasks[i]))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        done = dict(zip(idx, ex.map(one, idx)))
    return [done[i] for i in range(len(tasks))]
