"""RACER's library of cells: cells/<name>/ is one cell's room, everything of the cell side by side.

    <library>/library.yaml      the top cell, the sign-off order, corner tokens, corners and forms
    <library>/<name>/spec.yaml  the cell's pins, rows, limits, bench conditions, planted faults
    <library>/<name>/sizing.py  its devices and figures from the system's budget (racer.sizing)
    <library>/<name>/schematic/ <name>.sch and <name>.sym (xschem) and the draw.py that wrote them
    <library>/<name>/layout.py  its layout generator on racer.layout's shared primitives
    <library>/<name>/benches/   ngspice deck templates, one folder per bench; figures.py (racer sim)
                                and equations.py (racer bench) turn measures into the spec's rows

The library is the repository's cells/ folder, or $RACER_CELLS (a folder of the same shape: tests
use it for libraries of their own). `get(name)` gives a cell's one interface, `Cell`: its spec, its
pins, its room's modules, its planted faults and the steps it travels. Each module of a room has a
fixed interface (`INTERFACE`): a name a module lacks is a one-line error naming it, never a
silent default. Every step takes the cell as a parameter (`--cell NAME`, default the top cell).
"""
import importlib.util
import os
import sys
from pathlib import Path

from . import paths
from .errors import RacerInputError

LIBRARY_ENV = "RACER_CELLS"

# What each module of a room must define, and what each name is (the lines say it to the designer).
INTERFACE = {
    "sizing": {
        "TCL_PREFIX": "the prefix of its devices' keys in sizes.tcl",
        "size": "size(budget, sized, facts) -> {devices, figures, feedback}",
        "sized_figures": "sized_figures(result, budget) -> {key: {value, unit, set_by, margin, reason}}",
        "hand_analysis": "hand_analysis(result, budget) -> markdown lines",
    },
    "layout": {
        "NETLIST_PARAMS": "the keys it gives racer netlist beside sizes.tcl",
        "netlist_params": "netlist_params(vals) -> {key: value}",
        "build": "build(cell, sizes) -> CellLayout (and a fault= the cell's spec plants at layout, where it plants any)",
    },
    "figures": {
        "EXPECT": "{bench: the measures without which its run failed}",
        "AROUND": "the cells its benches put around it, () for none",
        "AROUND_NODE": "{cell around it: pin -> bench node}",
        "BENCH_NODE": "pin -> bench node of the cell itself",
        "MC_SAMPLE_KEYS": "the figures a Monte Carlo sample keeps",
        "check_sizes": "check_sizes(sizes, where)",
        "values": "values(sizes, [fault=]) -> template values",
        "cond_values": "cond_values(cond, sizes=, [fault=]) -> template values (cond: the corner's conditions, with the Monte Carlo sample and seed, None at a corner)",
        "figures": "figures(runs, cond, sizes, [fault=]) -> {row or figure: value}",
        "mc_figures": "mc_figures(runs, cond, sizes, [fault=]) -> figures of one Monte Carlo sample",
        "check_figures": "check_figures(figures) -> problems",
        "one_line": "one_line(corner, figures) -> a log line",
        "monte_carlo": "monte_carlo(samples, spec) -> (values, detail, problems)",
    },
    "equations": {
        "EQUATIONS": "{bench: Eq(title, stand_ins, expect, runs)}; its rows are the spec's that name it",
        "FAULTS": "{planted fault: what it changes in the benches}",
        "UNITS": "{row: (unit of the simulated and hand figures, ...)}",
        "check_sizes": "check_sizes(sizes, where)",
        "values": "values(eq, sizes, corner, cond, rows, fault) -> template values",
        "limits_text": "limits_text(eq, cell, corner, view, sizes, ci, cond, rows, fault) -> limits.txt",
        "figures": "figures(eq, measures, sizes, ci, cond, fault) -> (rows, detail, problems)",
        "sequence": "sequence(sizes) -> (number, levels, g)",
    },
}
# What a cell's figures.py (layout.py) defines besides, where its spec plants faults in racer sim (racer layout; and
# then racer sim or racer layout passes `fault=` to the functions above): the product's planted-fault switches, which issue 31 moves into the tests'
# patches; a cell without them (its faults patches in tests/faults/<cell>/) needs none of this.
PLANTED = {"figures": {
        "FAULTS": "{planted fault: what it changes in the benches}",
        "apply_fault": "apply_fault(blocks, ports, fault, cell) -> (blocks, note): a planted fault in a copy of the netlist",
}, "layout": {
        "FAULTS": "{planted fault: what it draws}",
}}
# Where each module lies in the room.
PLACES = {"sizing": ("sizing.py",), "layout": ("layout.py",), "figures": ("benches", "figures.py"),
          "equations": ("benches", "equations.py")}

_libs = {}
_cells = {}


def library_dir():
    """The library folder: $RACER_CELLS, else the repository's cells/."""
    env = os.environ.get(LIBRARY_ENV)
    if env:
        p = Path(env)
        if not p.is_dir():
            raise RacerInputError(f"{LIBRARY_ENV}={env}: no such folder (a library holds library.yaml and cell rooms)")
        return p.resolve()
    return paths.CELLS


def library():
    """library.yaml, checked: a top cell, the sign-off order, tokens, corners and forms."""
    d = library_dir()
    if d not in _libs:
        from .spec import read_yaml
        f = d / "library.yaml"
        try:
            lib = read_yaml(f)
        except (OSError, ValueError) as e:
            raise RacerInputError(f"cell library {f}: {e}") from None
        if not isinstance(lib, dict) or not isinstance(lib.get("cells"), list) or not lib["cells"]:
            raise RacerInputError(f"cell library {f}: needs a list 'cells'")
        if len(set(map(str, lib["cells"]))) != len(lib["cells"]):
            raise RacerInputError(f"cell library {f}: a cell is named twice in 'cells'")
        if lib.get("top") not in lib["cells"]:
            raise RacerInputError(f"cell library {f}: top cell {lib.get('top')!r} is not in 'cells'")
        for name in lib["cells"]:
            if not isinstance(name, str) or not name.isidentifier():
                raise RacerInputError(f"cell library {f}: cell name {name!r} is not a plain name")
            if not (d / name / "spec.yaml").is_file():
                raise RacerInputError(f"cell library {f}: cell {name} has no {name}/spec.yaml")
        _libs[d] = lib
    return _libs[d]


def names():
    """Every cell, in sign-off order."""
    return list(library()["cells"])


def top():
    return library()["top"]


def check(name):
    """The cell's name if the library has it; RacerInputError (exit 2) otherwise."""
    if name is None:
        return top()
    if name not in names():
        raise RacerInputError(f"unknown cell '{name}' (cells: {', '.join(names())})")
    return name


def folder(name):
    return library_dir() / check(name)


class Cell:
    """One cell of the library: its room, spec, pins, modules, planted faults and steps."""

    def __init__(self, name):
        self.name = check(name)
        self.room = library_dir() / self.name
        self.spec_file = self.room / "spec.yaml"
        self.schematic = self.room / "schematic" / f"{self.name}.sch"
        self.symbol = self.room / "schematic" / f"{self.name}.sym"
        self.bench_dir = self.room / "benches"
        self._mods = {}
        self._spec = None

    def __repr__(self):
        return f"Cell({self.name})"

    # -- the spec (limits unevaluated: racer.spec.load(cell, sizes) evaluates them)
    @property
    def spec(self):
        if self._spec is None:
            from . import spec as specmod
            self._spec = specmod.load(self.name)
        return self._spec

    def limit(self, row, side):
        """A row's limit (`min` or `max`) as the cell's spec writes it, a number: a sizing sizes its devices
        to its own spec's limits (one source), read here without any sizing."""
        from . import spec as specmod
        if getattr(self, "_raw", None) is None:
            self._raw = specmod.read_yaml(self.spec_file) or {}
        for r in self._raw.get("rows") or []:
            if r.get("id") == row:
                v = (r.get("limit") or {}).get(side)
                if isinstance(v, bool) or not isinstance(v, (int, float)):
                    raise RacerInputError(f"cell {self.name}: row {row}'s {side} limit is not a number ({v!r}): "
                                          "the sizing sizes to it")
                return float(v)
        raise RacerInputError(f"cell {self.name}: its spec has no row {row} (its sizing sizes to it)")

    @property
    def pins(self):
        return [q["name"] for q in self.spec.get("pins") or []]

    # -- the room's modules
    def has(self, part):
        return self.room.joinpath(*PLACES[part]).is_file()

    def module(self, part):
        """The room's module `part` (sizing, layout, figures, equations), loaded once by path and held
        to its interface."""
        if part in self._mods:
            return self._mods[part]
        where = self.room.joinpath(*PLACES[part])
        if not where.is_file():
            raise RacerInputError(f"cell {self.name} has no {'/'.join(PLACES[part])} (its {part})")
        key = f"racer_cell_{abs(hash(str(self.room)))}_{self.name}_{part}"
        mod = sys.modules.get(key)
        if mod is None:
            spec = importlib.util.spec_from_file_location(key, where)
            mod = importlib.util.module_from_spec(spec)
            sys.modules[key] = mod
            try:
                spec.loader.exec_module(mod)
            except BaseException:
                sys.modules.pop(key, None)
                raise
        step = "layout" if part == "layout" else "sim"       # the step whose planted faults the part draws
        need = dict(INTERFACE[part], **(PLANTED.get(part, {}) if self.faults(step) else {}))
        missing = [n for n in need if not hasattr(mod, n)]
        if missing:
            raise RacerInputError(f"cell {self.name}: {'/'.join(PLACES[part])} lacks {missing[0]} "
                                  f"({need[missing[0]]})")
        self._mods[part] = mod
        return mod

    @property
    def sizing(self):
        """sizing.py, or None for a cell without devices of its own to size."""
        return self.module("sizing") if self.has("sizing") else None

    @property
    def layout(self):
        return self.module("layout")

    @property
    def figures(self):
        return self.module("figures")

    @property
    def equations(self):
        return self.module("equations")

    def build_layout(self, sizes, fault=None):
        """The cell's layout (a CellLayout: its GDS and its as-drawn netlist) from its generator: what a
        parent cell's generator places (CellLayout.place) to draw a hierarchy."""
        return self.layout.build(self, sizes, fault)

    # -- planted faults: the spec's names, one name everywhere
    def faults(self, step):
        """{name: spec entry} of the planted faults a step plants (layout, sim or bench)."""
        out = {}
        for name, f in (self.spec.get("planted_faults") or {}).items():
            if step in (f.get("steps") or []):
                out[name] = f
        return out

    def check_fault(self, step, fault, command):
        """The fault's name if this cell plants it at `step`; RacerInputError (exit 2) otherwise."""
        if fault is None:
            return None
        known = self.faults(step)
        if fault not in known:
            raise RacerInputError(f"unknown fault '{fault}' of {self.name}'s {command} "
                                  f"(known: {', '.join(known) or 'none'})")
        return fault

    # -- the road
    def steps(self):
        """The steps the cell travels in a sign-off, in order: netlist and layout (a cell whose room has no
        layout.py yet: its netlist only), then the checks of its layout, then the benches its rows name on
        each view."""
        by = {}
        for r in self.spec["rows"]:
            by.setdefault(r.get("measured_by"), []).append(r)
        out = ["netlist", "layout"] if self.has("layout") else ["netlist"]
        out += [s for s in ("drc", "lvs", "pex") if f"racer {s}" in by]
        return out

    def benches(self, measured_by="racer sim"):
        """The benches the spec's rows name (row `bench:` lists), in the spec's order."""
        out = []
        for r in self.spec["rows"]:
            if r.get("measured_by") == measured_by:
                out += [b for b in r.get("bench") or [] if b not in out]
        return out


def get(name=None):
    """The Cell `name` (default the top cell) of the library in use."""
    key = (library_dir(), check(name))
    if key not in _cells:
        _cells[key] = Cell(key[1])
    return _cells[key]


def module(name, part):
    """The module `part` of cell `name` (see Cell.module)."""
    return get(name).module(part)


def spec_path(name):
    return get(name).spec_file


def schematic(name):
    return get(name).schematic


def bench_dir(name):
    return get(name).bench_dir


def add_argument(p, all_ok=False):
    extra = " or 'all'" if all_ok else ""
    p.add_argument("--cell", metavar="NAME",
                   help=f"the cell{extra} (default: the library's top cell, cells/library.yaml)")


def of(args):
    """The cell an argparse namespace names (its --cell), checked."""
    return check(getattr(args, "cell", None))
