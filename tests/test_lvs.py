"""racer lvs: judge_lvsdb on tiny matching and faulty drawings, bad input, the cell and its faults.

Every LVS run has its own folder under tmp_path (parallel workers never share one).
"""
import json
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

import lvs_tiny
from racer import lvs
from racer.errors import RacerInputError

from conftest import racer

CELL = "racer_core"
EXAMPLE = ["--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "12"]


# ------------------------------------------------------------------------------------------------
# judge_lvsdb on tiny drawings: one matching, five faults

@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    """Run the kit's LVS on every tiny variant (side by side, no more than the cores this process may use,
    one run folder each)."""
    d = tmp_path_factory.mktemp("tiny")

    def one(v):
        gds = lvs_tiny.draw(d / f"tiny_{v}.gds", v)
        net = lvs_tiny.reference(d / f"tiny_{v}.spice")
        return v, lvs.run_lvs(gds, net, run_dir=d / f"run_{v}")
    with ThreadPoolExecutor(max(1, min(3, len(os.sched_getaffinity(0))))) as ex:
        return dict(ex.map(one, lvs_tiny.VARIANTS))


def test_tiny_match(tiny):
    r = tiny["match"]
    assert r["ok"], r["reasons"]
    assert lvs.judge_lvsdb(r["lvsdb"]) == (True, [])


@pytest.mark.parametrize("variant, cause", [
    ("short", "nets PR and PS shorted"),
    ("open", "net VX is open"),
    ("wide", "device size mismatch"),
    ("no_label", "port error"),
    ("missing_unit", "unit count mismatch"),
])
def test_tiny_faults_fail(tiny, variant, cause):
    r = tiny[variant]
    ok, reasons = lvs.judge_lvsdb(r["lvsdb"])
    assert not ok and not r["ok"]
    assert cause in reasons[0], reasons


def test_port_error_alone_fails(tiny):
    """A label on the wrong datatype: the circuit itself pairs up, only the port is wrong."""
    ok, reasons = lvs.judge_lvsdb(tiny["no_label"]["lvsdb"])
    assert not ok and all("port" in x.lower() for x in reasons), reasons


def test_judge_bad_input(tmp_path):
    with pytest.raises(RacerInputError):
        lvs.judge_lvsdb(tmp_path / "none.lvsdb")
    (tmp_path / "x.lvsdb").write_text("not an lvsdb\n")
    with pytest.raises(RacerInputError):
        lvs.judge_lvsdb(tmp_path / "x.lvsdb")


def test_cli_bad_input(tiny, tmp_path):
    gds = lvs_tiny.draw(tmp_path / "t.gds")
    net = lvs_tiny.reference(tmp_path / "t.spice")
    (tmp_path / "fake.gds").write_text("hello\n")
    for argv, msg in [
        ([tmp_path / "none.gds", net], "does not exist"),
        ([tmp_path / "fake.gds", net], "not a GDS"),
        ([gds, tmp_path / "none.spice"], "does not exist"),
        ([gds, net, "--topcell", "nope"], "no cell 'nope'"),
        ([gds, gds], "no .subckt"),
        ([tmp_path, net], "is a folder"),
    ]:
        top = [] if "--topcell" in argv else ["--topcell", "tiny"]
        p = racer("lvs", *argv, *top, "--run-dir", tmp_path / "run", build=tmp_path)
        assert p.returncode == 2, (argv, p.stdout, p.stderr)
        assert p.stderr.startswith("racer lvs: error:") and msg in p.stderr and len(p.stderr.splitlines()) == 1


def test_cli_writes_results(tmp_path):
    gds = lvs_tiny.draw(tmp_path / "tiny.gds", "short")
    net = lvs_tiny.reference(tmp_path / "tiny.spice")
    p = racer("lvs", gds, net, build=tmp_path)
    assert p.returncode == 2 and "not tiny" not in p.stderr and "'racer_core'" in p.stderr   # not the cell
    p = racer("lvs", gds, net, "--topcell", "tiny", build=tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "MISMATCH" in p.stdout and "nets PR and PS shorted" in p.stdout
    assert not (tmp_path / CELL / "results" / "lvs.json").exists()    # another cell: never the cell's lvs.json
    rec = json.loads((tmp_path / CELL / "results" / "lvs_tiny.json").read_text())
    assert rec[0]["used"]["topcell"] == "tiny" and rec[0]["used"]["own_layout"] is False
    assert [(r["row"], r["view"], r["value"]) for r in rec] == [("lvs", "layout", 0)]
    assert (tmp_path / CELL / "lvs" / "tiny").is_dir()          # default run folder: lvs/<gds-stem>/
