"""Where RACER's files lie: the repository's sources and the ignored build folder."""
import json
import os
from pathlib import Path

from .errors import RacerInputError

ROOT = Path(__file__).resolve().parent.parent
CELL = "racer_core"
SPEC = ROOT / "spec" / f"{CELL}.yaml"
DESIGN = ROOT / "design"
BENCHES = ROOT / "benches"


def build_dir(cell=CELL):
    """build/<cell>/, or $RACER_BUILD/<cell>/ (tests give each worker its own)."""
    base = Path(os.environ.get("RACER_BUILD", ROOT / "build"))
    return base / cell


def sizes_path(cell=CELL):
    return build_dir(cell) / "sizes.json"


def load_sizes(path=None):
    p = Path(path) if path else sizes_path()
    if not p.is_file():
        raise RacerInputError(f"no sizes at {p}: run `racer size ... --out {p.parent}` first")
    try:
        return json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise RacerInputError(f"{p}: not a sizes JSON ({e.msg})") from None


def results_dir(cell=CELL):
    d = build_dir(cell) / "results"
    d.mkdir(parents=True, exist_ok=True)
    return d


def write_results(name, records, cell=CELL):
    p = results_dir(cell) / f"{name}.json"
    p.write_text(json.dumps(records, indent=1, sort_keys=True) + "\n")
    return p


def need_file(path, what):
    p = Path(path)
    if not p.is_file():
        raise RacerInputError(f"{what} '{path}' does not exist")
    return p
