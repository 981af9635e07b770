"""Where RACER's files lie (the repository's sources, the ignored build folder), and how it writes.

Every command checks a folder or file it will write before it deletes or writes anything
(`out_dir`, `out_file`), and writes its results atomically (`write_text`: a temporary file beside
the target, then a rename), so that bad input or a crash never leaves a half-written or lost file.
"""
import json
import os
import tempfile
from pathlib import Path

from .errors import RacerInputError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUILD_ENV = "RACER_BUILD"


def build_root():
    """build/, or $RACER_BUILD (tests give each worker its own)."""
    env = os.environ.get(BUILD_ENV)
    p = Path(env) if env else ROOT / "build"
    for q in [p, *p.parents]:                # a file where the build folder (or one above it) should be
        if q.exists():
            if not q.is_dir():
                where = f"RACER_BUILD={env}" if env else f"build folder '{p}'"
                raise RacerInputError(f"{where}: '{q}' is a file, not a folder")
            break
    return p


def build_dir(cell):
    """build/<cell>/: the cell's generated views, run folders and results."""
    return build_root() / cell


def sizing_dir():
    """build/sizing/: the one sizing (sizes.json, sizes.tcl, hand_analysis.md) every cell reads."""
    return build_root() / "sizing"


def sizes_path():
    return sizing_dir() / "sizes.json"


def sizes_tcl_path():
    return sizing_dir() / "sizes.tcl"


def load_sizes(path=None, cell=None):
    """sizes.json (default build/sizing/), checked; with `cell`, it must hold that cell's devices."""
    p = Path(path) if path else sizes_path()
    if p.is_dir():
        raise RacerInputError(f"sizes '{p}' is a folder, not a sizes.json file")
    if not p.is_file():
        raise RacerInputError(f"no sizes at {p}: run `racer size ... --out {p.parent}` first")
    data = read_json(p, "a sizes JSON")
    if not isinstance(data, dict):
        raise RacerInputError(f"{p}: not a sizes JSON object")
    if data.get("kit") == "none":
        raise RacerInputError(f"{p}: sized with --pdk none (hand analysis only): nothing to draw or simulate; "
                              "size with a kit")
    if not isinstance(data.get("cells"), dict):
        raise RacerInputError(f"{p}: not a sizes.json of this RACER (no cells): rewrite it with `racer size`")
    if cell is not None and not isinstance(data["cells"].get(cell), dict):
        raise RacerInputError(f"{p}: no sizes for cell {cell} (it sized {', '.join(data['cells']) or 'no cell'}): "
                              "rewrite it with `racer size` on this library")
    return data


# ------------------------------------------------------------------------------------------ input

def read_json(p, what="JSON"):
    """The JSON of an existing file; RacerInputError (one line) if it is not text, not JSON or unreadable."""
    try:
        return json.loads(Path(p).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise RacerInputError(f"{p}: not {what} ({getattr(e, 'msg', 'not text')})") from None
    except OSError as e:
        raise RacerInputError(f"{p}: cannot be read ({e.strerror})") from None


def need_file(path, what):
    """An existing, readable file; RacerInputError names what is wrong (missing, a folder, unreadable)."""
    p = Path(path)
    if p.is_dir():
        raise RacerInputError(f"{what} '{path}' is a folder, not a file")
    if not p.is_file():
        raise RacerInputError(f"{what} '{path}' does not exist")
    if not os.access(p, os.R_OK):
        raise RacerInputError(f"{what} '{path}' is not readable")
    return p


def need_dir(path, what):
    p = Path(path)
    if p.exists() and not p.is_dir():
        raise RacerInputError(f"{what} '{path}' is a file, not a folder")
    if not p.is_dir():
        raise RacerInputError(f"{what} '{path}' does not exist")
    return p


# ----------------------------------------------------------------------------------------- output

def out_dir(path, what="output folder"):
    """A folder the command may write into: made if missing; RacerInputError if it is a file, lies
    under a file, or cannot be written. Checked before anything is deleted or written."""
    p = Path(path)
    for q in [p, *p.parents]:
        if q.exists():
            if not q.is_dir():
                raise RacerInputError(f"{what} '{path}': '{q}' is a file, not a folder")
            break
    try:
        p.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise RacerInputError(f"{what} '{path}' cannot be made ({e.strerror})") from None
    if not os.access(p, os.W_OK | os.X_OK):
        raise RacerInputError(f"{what} '{path}' is not writable")
    try:                                     # os.access says yes to root and on /proc: try a file
        fd, probe = tempfile.mkstemp(prefix=".racer_probe_", dir=p)
        os.close(fd)
        os.unlink(probe)
    except OSError as e:
        raise RacerInputError(f"{what} '{path}' is not writable ({e.strerror})") from None
    return p


def run_folder(path, marks, what="run folder"):
    """A tool's run folder, which the command empties before the run: made if missing; RacerInputError
    if it holds files but none of `marks` (names an earlier run of the tool left there), so that a
    mistyped folder (the build folder, the results, the repository) is never emptied."""
    p = out_dir(path, what)
    if any(p.iterdir()) and not any(any(p.glob(m)) for m in marks):
        raise RacerInputError(f"{what} '{path}' holds other files (no {' or '.join(marks)} of an earlier run): "
                              "give a new or empty folder")
    return p


def out_file(path, what="output file", suffixes=None):
    """A file the command may (over)write: its folder is made if missing; RacerInputError if the
    path is a folder, its folder cannot be written, or (with `suffixes`) its name ends otherwise."""
    p = Path(path)
    if p.is_dir():
        raise RacerInputError(f"{what} '{path}' is a folder; give a file name")
    if str(path).endswith(("/", os.sep)):
        raise RacerInputError(f"{what} '{path}' ends in '/', a folder; give a file name")
    if suffixes and p.suffix.lower() not in suffixes:
        raise RacerInputError(f"{what} '{path}' must end in {' or '.join(suffixes)}")
    out_dir(p.parent, f"folder of {what}")
    if p.exists() and not os.access(p, os.W_OK):
        raise RacerInputError(f"{what} '{path}' is not writable")
    return p


def write_text(path, text):
    """Write a file atomically: a temporary file in the same folder, then a rename over the target."""
    p = Path(path)
    fd, tmp = tempfile.mkstemp(prefix=f".{p.name}.", suffix=".tmp", dir=p.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, p)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return p


def results_dir(cell):
    return out_dir(build_dir(cell) / "results", "results folder")


def write_results(name, records, cell):
    """build/<cell>/results/<name>.json, atomically; each record carries the cell it belongs to."""
    for rec in records:
        rec.setdefault("cell", cell)
    return write_text(results_dir(cell) / f"{name}.json", json.dumps(records, indent=1, sort_keys=True) + "\n")
