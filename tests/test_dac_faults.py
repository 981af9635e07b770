"""racer_dac's planted faults: patches (tests/faults/racer_dac/*.patch, each opening with the words that it is a
deliberate test bug) applied with `patch -p1` to a copy of the library, never to cells/. Each patched copy goes
through racer netlist and racer sim at tt on the schematic, in a build folder of its own seeded with the
sign-off's sizing; each row its faults.yaml names must fail on the side it names, past the sign-off's own
figure. A patch that no longer applies, or a run that writes no record of a row, fails.
"""
import json
import shutil
import subprocess

import pytest

from conftest import ROOT, racer
from racer import spec as specmod

CELL = "racer_dac"
FOLDER = ROOT / "tests" / "faults" / CELL
TABLE = specmod.read_yaml(FOLDER / "faults.yaml")


def _records(folder):
    p = folder / CELL / "results" / "sim_schematic_tt.json"
    assert p.is_file(), f"no record at {p}"
    return {r["row"]: r for r in json.loads(p.read_text())}


def test_every_patch_is_in_the_table_and_says_what_it_is():
    patches = {p.stem for p in FOLDER.glob("*.patch")}
    assert patches == set(TABLE), (patches, set(TABLE))
    for name in patches:
        head = (FOLDER / f"{name}.patch").read_text().splitlines()[0]
        assert head.startswith("Deliberate test bug"), (name, head)


@pytest.mark.parametrize("name", sorted(TABLE))
def test_each_patch_applies_to_the_committed_schematic(name, tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    p = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FOLDER / f"{name}.patch")], cwd=tmp_path,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout + p.stderr


def test_a_patch_that_does_not_apply_fails(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    bad = tmp_path / "bad.patch"
    bad.write_text((FOLDER / "refs_exchanged.patch").read_text().replace("lab=VREFN}", "lab=VREFX}", 1))
    p = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(bad)], cwd=tmp_path, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode != 0


@pytest.mark.parametrize("name", sorted(TABLE))
def test_a_planted_fault_fails_its_rows(name, signoff, tmp_path):
    base = signoff["build"]
    lib = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", lib)
    p = subprocess.run(["patch", "-p1", "-i", str(FOLDER / f"{name}.patch")], cwd=tmp_path, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout + p.stderr
    build = tmp_path / "build"
    shutil.copytree(base / "sizing", build / "sizing")
    env = {"RACER_CELLS": str(lib)}
    p = racer("netlist", "--cell", CELL, build=build, env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    p = racer("sim", "--cell", CELL, "--corner", "tt", "--view", "schematic", "--jobs", "1", build=build, env=env)
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr[-2000:]           # its rows fail: exit 1, not 2
    got, ours = _records(build), _records(base)
    spec = specmod.load(CELL, sizes=base / "sizing" / "sizes.json")
    for rid, side in TABLE[name]["fails"].items():
        lim = specmod.row(spec, rid)["limit"]
        v, own = got[rid]["value"], ours[rid]["value"]
        assert v is not None, (name, rid)
        if side == "max":
            assert v > float(lim["max"]) and v > own, (name, rid, v, lim, own)
        else:
            assert v < float(lim["min"]) and v < own, (name, rid, v, lim, own)
