"""A cell is a room: a copy of racer_comp's room under a new name, one line in a library's
library.yaml, and every step takes it with no file under racer/ changed: netlist, layout, the kit's
DRC and LVS, and one of its benches. And the cell interface says what a room lacks in one line."""
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

NEW = "comp_copy"


def racer(*argv, env):
    return subprocess.run([sys.executable, "-m", "racer.cli", *map(str, argv)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env, cwd=ROOT)


def _tree_hash(folder):
    h = hashlib.sha256()
    for p in sorted(folder.rglob("*.py")):
        h.update(str(p.relative_to(folder)).encode())
        h.update(p.read_bytes())
    return h.hexdigest()


def copy_room(lib, src, new):
    """The room `src` copied as `new`: its files named after it renamed, its spec's name changed."""
    room = lib / new
    shutil.copytree(lib / src, room, ignore=shutil.ignore_patterns("__pycache__"))
    for p in list(room.rglob(f"{src}.*")):
        p.rename(p.with_name(p.name.replace(src, new)))
    spec = room / "spec.yaml"
    spec.write_text(re.sub(rf"^cell: {src}$", f"cell: {new}", spec.read_text(), flags=re.M))
    return room


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    base = tmp_path_factory.mktemp("lib")
    lib = base / "cells"
    shutil.copytree(ROOT / "cells", lib, ignore=shutil.ignore_patterns("__pycache__"))
    copy_room(lib, "racer_comp", NEW)
    y = lib / "library.yaml"
    text = y.read_text()
    new = re.sub(r"^cells: \[([^\]]*)\]", rf"cells: [\1, {NEW}]", text, flags=re.M)
    assert new != text
    y.write_text(new)                                       # the one line a new cell adds to a library
    env = dict(os.environ, RACER_CELLS=str(lib), RACER_BUILD=str(base / "build"))
    return {"lib": lib, "env": env, "build": base / "build"}


def test_a_copied_room_travels_every_step_with_racer_unchanged(library):
    env, build = library["env"], library["build"]
    before = _tree_hash(ROOT / "racer")
    p = racer("size", "--example", "--out", build / "sizing", env=env)
    assert p.returncode == 0, p.stderr
    sizes = json.loads((build / "sizing" / "sizes.json").read_text())
    assert sizes["cells"][NEW] == sizes["cells"]["racer_comp"]         # the room sizes itself, the same way
    for argv in (["netlist", "--cell", "racer_core"], ["netlist", "--cell", NEW], ["layout", "--cell", NEW],
                 ["drc", "--cell", NEW], ["lvs", "--cell", NEW],
                 ["sim", "--cell", NEW, "--corner", "tt", "--bench", "loop", "--jobs", "1"]):
        p = racer(*argv, env=env)
        assert p.returncode == 0, (argv, p.stdout[-2000:], p.stderr[-2000:])
    res = build / NEW / "results"
    drc = {r["row"]: r["value"] for r in json.loads((res / "drc.json").read_text())}
    assert drc == {"drc_kit": 0, "drc_own": 0}
    assert json.loads((res / "lvs.json").read_text())[0]["value"] == 1
    loop = {r["row"]: r for r in json.loads((res / "sim_schematic_tt.json").read_text())}
    assert set(loop) == {"loop_gain", "ugf", "phase_margin"}              # the loop bench's rows, no other
    assert 34 <= loop["loop_gain"]["value"] <= 60
    assert loop["ugf"]["used"]["topcell"] == NEW
    assert _tree_hash(ROOT / "racer") == before


def test_a_room_lacking_part_of_its_interface_is_one_line(library, tmp_path):
    lib = tmp_path / "cells"
    shutil.copytree(library["lib"], lib, ignore=shutil.ignore_patterns("__pycache__"))
    lay = lib / NEW / "layout.py"
    lay.write_text(lay.read_text().replace("NETLIST_PARAMS = ()", "NETLIST_PARAMZ = ()"))
    env = dict(library["env"], RACER_CELLS=str(lib), RACER_BUILD=str(tmp_path / "b"))
    p = racer("size", "--example", "--out", tmp_path / "b" / "sizing", env=env)
    assert p.returncode == 0, p.stderr
    p = racer("layout", "--cell", NEW, env=env)
    assert p.returncode == 2
    assert p.stderr.strip().splitlines() == [f"racer layout: error: cell {NEW}: layout.py lacks NETLIST_PARAMS "
                                             "(the keys it gives racer netlist beside sizes.tcl)"]


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace(f"racer_dac, {NEW}]", "racer_dac, nocell]"),
     "cell nocell has no nocell/spec.yaml"),
    (lambda t: t.replace(f"racer_dac, {NEW}]", "racer_dac, racer_comp]"),
     "a cell is named twice"),
    (lambda t: t.replace("top: racer_core", "top: nocell"), "top cell 'nocell' is not in 'cells'"),
])
def test_a_broken_library_is_one_line(library, tmp_path, edit, words):
    lib = tmp_path / "cells"
    shutil.copytree(library["lib"], lib, ignore=shutil.ignore_patterns("__pycache__"))
    y = lib / "library.yaml"
    y.write_text(edit(y.read_text()))
    env = dict(library["env"], RACER_CELLS=str(lib))
    p = racer("spec", "--cell", "all", env=env)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and words in p.stderr, p.stderr


def test_no_cell_name_or_cell_net_is_typed_in_the_package():
    """racer/ keeps the system budget, the steps and the shared primitives: no cell's name, and none of
    the cells' nets as a default, lives there (their rooms and specs hold them)."""
    names = [p.name for p in (ROOT / "cells").iterdir() if (p / "spec.yaml").is_file()]
    nets = {"VX", "VDAC", "VFB", "PR", "PS", "IBIAS", "DOUT"}
    for p in (ROOT / "racer").rglob("*.py"):
        text = p.read_text()
        for n in names:
            assert n not in text, f"{p.relative_to(ROOT)} names cell {n}"
        for net in nets:
            assert not re.search(rf"""["']{net}["']""", text), f"{p.relative_to(ROOT)} types net {net}"
