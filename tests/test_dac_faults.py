"""racer_dac's planted faults: patches (tests/faults/racer_dac/*.patch, each opening with the words that it is a
deliberate test bug) applied with `patch -p1` to a copy of the library, never to cells/. Each patched copy goes
through racer netlist and racer sim at tt on the schematic (the benches of the rows its faults.yaml names), and
through racer sim --mc with the least samples racer sim takes when it names a Monte Carlo row, in a build folder of
its own seeded with the sign-off's sizing; each row `fails:` names must fail on the side it names, past the
sign-off's own figure. A fault the design tolerates by its hand analysis names no row to fail: its `tolerated:`
gives each row's predicted window, and the run must read every such row inside it and passing (the bench sees the
fault; the limit holds it). A patch that no longer applies, or a run that writes no record of a row, fails. The patched
copies run side by side, one a core.
"""
import json
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, racer
from racer import sim as simmod
from racer import spec as specmod

CELL = "racer_dac"
FOLDER = ROOT / "tests" / "faults" / CELL
TABLE = specmod.read_yaml(FOLDER / "faults.yaml")
MC_BY = "racer sim --mc"


def _records(folder, name):
    p = folder / CELL / "results" / f"{name}.json"
    assert p.is_file(), f"no record at {p}"
    return {r["row"]: r for r in json.loads(p.read_text())}


def _rows(entry):
    return dict(entry.get("fails") or {}, **{r: "window" for r in entry.get("tolerated") or {}})


def test_every_patch_is_in_the_table_and_says_what_it_is():
    patches = {p.stem for p in FOLDER.glob("*.patch")}
    assert patches == set(TABLE), (patches, set(TABLE))
    for name in patches:
        head = (FOLDER / f"{name}.patch").read_text().splitlines()[0]
        assert head.startswith("Deliberate test bug"), (name, head)
        entry = TABLE[name]
        assert bool(entry.get("fails")) != bool(entry.get("tolerated")), f"{name}: fails or tolerated, one of them"
        if entry.get("tolerated"):
            assert len(entry.get("why", "")) > 40, f"{name}: a tolerated fault says why (its hand analysis)"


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


def _run(name, base, tmp_path):
    """The patched copy's records: {"sim": {row: record}, "mc": {row: record}} and the runs' exits."""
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
    spec = specmod.load(CELL, sizes=base / "sizing" / "sizes.json")
    rows = {rid: specmod.row(spec, rid) for rid in _rows(TABLE[name])}
    out, exits = {}, {}
    sim = sorted({b for r in rows.values() if r["measured_by"] != MC_BY for b in r["bench"]})
    if sim:
        p = racer("sim", "--cell", CELL, "--corner", "tt", "--view", "schematic", "--bench", ",".join(sim),
                  "--jobs", "1", build=build, env=env)
        exits["sim"] = (p.returncode, p.stdout[-2000:] + p.stderr[-2000:])
        out["sim"] = _records(build, "sim_schematic_tt")
    mc = sorted({b for r in rows.values() if r["measured_by"] == MC_BY for b in r["bench"]})
    if mc:
        p = racer("sim", "--cell", CELL, "--mc", str(simmod.MC_LEAST), "--view", "schematic", "--bench",
                  ",".join(mc), "--jobs", "1", build=build, env=env)
        exits["mc"] = (p.returncode, p.stdout[-2000:] + p.stderr[-2000:])
        out["mc"] = _records(build, "sim_schematic_mc")
    return spec, rows, out, exits


@pytest.fixture(scope="module")
def patched_runs(signoff, tmp_path_factory):
    """Every patch's run (_run), side by side: one patched copy a worker, as many workers as this process may use
    cores (each racer sim here runs one ngspice at a time: --jobs 1). A run that raised is kept as its exception; the test of
    that patch raises it again."""
    base = signoff["build"]

    def one(name):
        try:
            return _run(name, base, tmp_path_factory.mktemp(name))
        except Exception as e:          # an assertion in _run: the patch's own test fails with it
            return e
    workers = max(1, min(len(TABLE), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(sorted(TABLE), pool.map(one, sorted(TABLE))))


@pytest.mark.parametrize("name", sorted(TABLE))
def test_a_planted_fault_fails_its_rows(name, signoff, patched_runs):
    base = signoff["build"]
    if isinstance(patched_runs[name], Exception):
        raise patched_runs[name]
    spec, rows, got, exits = patched_runs[name]
    ours = {"sim": _records(base, "sim_schematic_tt"), "mc": _records(base, "sim_schematic_mc")}
    entry = TABLE[name]
    for rid, side in (entry.get("fails") or {}).items():
        kind = "mc" if rows[rid]["measured_by"] == MC_BY else "sim"
        assert exits[kind][0] == 1, (name, kind, exits[kind])          # its rows fail: exit 1, not 2
        lim = rows[rid]["limit"]
        v, own = got[kind][rid]["value"], ours[kind][rid]["value"]
        assert v is not None, (name, rid)
        if side == "max":
            assert v > float(lim["max"]) and v > own, (name, rid, v, lim, own)
        else:
            assert v < float(lim["min"]) and v < own, (name, rid, v, lim, own)
    for rid, (lo, hi) in (entry.get("tolerated") or {}).items():
        kind = "mc" if rows[rid]["measured_by"] == MC_BY else "sim"
        v = got[kind][rid]["value"]
        assert v is not None and lo <= v <= hi, (name, rid, v, (lo, hi))
        assert specmod.verdict(rows[rid], v) == "pass", (name, rid, v)
