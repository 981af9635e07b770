"""RACER's library of cells: cells/<name>/ is one cell's room, side by side under its name.

    cells/library.yaml          the top cell, the sign-off order, corner tokens and corners (once for all)
    cells/<name>/spec.yaml      the cell's pins, rows, limits, bench conditions, planted faults
    cells/<name>/schematic/     <name>.sch and <name>.sym (xschem)
    cells/<name>/layout.py      the cell's layout generator on racer.layout's shared primitives
    cells/<name>/benches/       ngspice deck templates, one folder per bench, and figures.py (measures -> rows)

Every step takes the cell as a parameter (`--cell NAME`, default the library's top cell).
"""
import importlib.util
import sys

from . import paths
from .errors import RacerInputError

LIBRARY = paths.CELLS / "library.yaml"
_cache = {}


def library():
    """cells/library.yaml, checked: a top cell, the sign-off order, tokens and corners."""
    if "lib" not in _cache:
        from .spec import read_yaml
        try:
            lib = read_yaml(LIBRARY)
        except (OSError, ValueError) as e:
            raise RacerInputError(f"cell library {LIBRARY}: {e}") from None
        if not isinstance(lib, dict) or not isinstance(lib.get("cells"), list) or not lib["cells"]:
            raise RacerInputError(f"cell library {LIBRARY}: needs a list 'cells'")
        if lib.get("top") not in lib["cells"]:
            raise RacerInputError(f"cell library {LIBRARY}: top cell {lib.get('top')!r} is not in 'cells'")
        for name in lib["cells"]:
            if not (paths.CELLS / name / "spec.yaml").is_file():
                raise RacerInputError(f"cell library {LIBRARY}: cell {name} has no cells/{name}/spec.yaml")
        _cache["lib"] = lib
    return _cache["lib"]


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
    return paths.CELLS / check(name)


def spec_path(name):
    return folder(name) / "spec.yaml"


def schematic(name):
    return folder(name) / "schematic" / f"{name}.sch"


def bench_dir(name):
    return folder(name) / "benches"


def module(name, part):
    """The cell's Python module `part`: "layout" (cells/<name>/layout.py), "figures"
    (cells/<name>/benches/figures.py) or "equations" (cells/<name>/benches/equations.py, the
    `racer bench` equation benches), loaded once by path."""
    where = {"layout": folder(name) / "layout.py", "figures": bench_dir(name) / "figures.py",
             "equations": bench_dir(name) / "equations.py"}[part]
    key = f"racer_cell_{name}_{part}"
    if key in sys.modules:
        return sys.modules[key]
    if not where.is_file():
        raise RacerInputError(f"cell {name} has no {where.relative_to(paths.ROOT)}")
    spec = importlib.util.spec_from_file_location(key, where)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[key] = mod
    spec.loader.exec_module(mod)
    return mod


def add_argument(p, all_ok=False):
    extra = " or 'all'" if all_ok else ""
    p.add_argument("--cell", metavar="NAME",
                   help=f"the cell{extra} (default: the library's top cell, cells/library.yaml)")


def of(args):
    """The cell an argparse namespace names (its --cell), checked."""
    return check(getattr(args, "cell", None))
