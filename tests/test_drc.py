"""racer drc: counting a KLayout report, RACER's own rules in the verdict, and bad input.
The kit's deck runs on the default cell in the sign-off (tests/test_signoff.py) and on the planted
spacing cut in tests/test_faults.py."""
import json
import os
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from racer import drc
from racer.errors import RacerInputError

ROOT = Path(__file__).resolve().parent.parent


def racer(*argv, build):
    env = dict(os.environ, RACER_BUILD=str(build))
    return subprocess.run([sys.executable, "-m", "racer.cli", *map(str, argv)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env, cwd=ROOT)


def lyrdb(path, items):
    """A tiny report database: `items` is a list of category names, one item each."""
    db = rdb.ReportDatabase("tiny")
    cell = db.create_cell("TOP")
    cats = {}
    for name in ("M1.b",) + tuple(items):
        if name not in cats:
            cats[name] = db.create_category(name)
    for name in items:
        it = db.create_item(cell.rdb_id(), cats[name].rdb_id())
        it.add_value(kdb.DBox(0, 0, 1, 1))
    db.save(str(path))
    return path


def test_count_lyrdb_empty_passes(tmp_path):
    assert drc.count_lyrdb(lyrdb(tmp_path / "a.lyrdb", [])) == {}


def test_count_lyrdb_one_item_fails(tmp_path):
    assert drc.count_lyrdb(lyrdb(tmp_path / "a.lyrdb", ["M1.b"])) == {"M1.b": 1}


def test_count_lyrdb_per_category(tmp_path):
    assert drc.count_lyrdb(lyrdb(tmp_path / "a.lyrdb", ["M1.b", "MIM.c", "M1.b"])) == {"M1.b": 2, "MIM.c": 1}


def test_count_lyrdb_bad_files(tmp_path):
    with pytest.raises(RacerInputError):
        drc.count_lyrdb(tmp_path / "missing.lyrdb")
    bad = tmp_path / "bad.lyrdb"
    bad.write_text("this is not xml")
    with pytest.raises(RacerInputError):
        drc.count_lyrdb(bad)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    b = tmp_path_factory.mktemp("drcbuild")
    p = racer("size", "--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "12",
              "--out", b / "sizing", build=b)
    assert p.returncode == 0, p.stderr
    p = racer("layout", build=b)                           # drawn only: no test here runs the kit's deck on it
    assert p.returncode == 0, p.stderr
    return b


def _records(b, name="drc"):
    return {r["row"]: r for r in json.loads((b / "racer_core" / "results" / f"{name}.json").read_text())}


def test_own_rule_violation_fails_the_command(tmp_path, monkeypatch):
    """A clean kit deck does not hide RACER's own rules: an open guard ring exits 1."""
    from test_layout_rules import mini
    gds = mini(tmp_path / "open_ring.gds", ring_gap=5)
    report = lyrdb(tmp_path / "r.lyrdb", [])
    monkeypatch.setenv("RACER_BUILD", str(tmp_path / "b"))
    monkeypatch.setattr(drc, "run_kit_drc", lambda gds, top, run_dir: ({}, 0.0, report))
    assert drc.run(Namespace(cell=None, gds=str(gds), topcell="mini", run_dir=None)) == 1
    rec = _records(tmp_path / "b", "drc_open_ring")          # not the cell's own layout: its own file
    assert rec["drc_kit"]["value"] == 0 and rec["drc_own"]["value"] >= 1
    assert "ring" in rec["drc_own"]["detail"]["per_rule"]


def test_bad_input_exits_2(build, tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout")
    gds = build / "racer_core" / "layout" / "racer_core.gds"
    for argv in ((tmp_path / "missing.gds",), (bad,), (gds, "--topcell", "nosuchcell")):
        p = racer("drc", *argv, build=build)
        assert p.returncode == 2, p.stdout + p.stderr
        assert p.stderr.count("\n") == 1 and "Traceback" not in p.stderr, p.stderr
