"""racer lvs: judge_lvsdb on tiny matching and faulty drawings, bad input, the cell and its faults.

Every LVS run has its own folder under tmp_path (parallel workers never share one).
"""
import json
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
    """Run the kit's LVS on every tiny variant (side by side, one run folder each)."""
    d = tmp_path_factory.mktemp("tiny")

    def one(v):
        gds = lvs_tiny.draw(d / f"tiny_{v}.gds", v)
        net = lvs_tiny.reference(d / f"tiny_{v}.spice")
        return v, lvs.run_lvs(gds, net, run_dir=d / f"run_{v}")
    with ThreadPoolExecutor(3) as ex:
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
    ]:
        p = racer("lvs", *argv, "--run-dir", tmp_path / "run", build=tmp_path)
        assert p.returncode == 2, (argv, p.stdout, p.stderr)
        assert p.stderr.startswith("racer lvs: error:") and msg in p.stderr and len(p.stderr.splitlines()) == 1


def test_cli_writes_results(tmp_path):
    gds = lvs_tiny.draw(tmp_path / "tiny.gds", "short")
    net = lvs_tiny.reference(tmp_path / "tiny.spice")
    p = racer("lvs", gds, net, build=tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "MISMATCH" in p.stdout and "nets PR and PS shorted" in p.stdout
    rec = json.loads((tmp_path / CELL / "results" / "lvs.json").read_text())
    assert [(r["row"], r["view"], r["value"]) for r in rec] == [("lvs", "layout", 0)]
    assert (tmp_path / CELL / "lvs" / "tiny").is_dir()          # default run folder: lvs/<gds-stem>/


# ------------------------------------------------------------------------------------------------
# The cell: default layout matches, each LVS fault fails

@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    """A build folder with sizes, netlists and the default layout of racer_core."""
    b = tmp_path_factory.mktemp("cellbuild")
    out = b / CELL
    for argv in (["size", *EXAMPLE, "--out", out], ["netlist"], ["layout"]):
        p = racer(*argv, build=b, timeout=1800)
        assert p.returncode == 0, (argv, p.stdout[-2000:], p.stderr[-2000:])
    return b


def test_cell_matches(cell):
    gds = cell / CELL / "layout" / f"{CELL}.gds"
    p = racer("lvs", gds, cell / CELL / "netlist" / f"{CELL}_lvs.spice", build=cell, timeout=1800)
    assert p.returncode == 0, p.stdout + p.stderr
    rec = json.loads((cell / CELL / "results" / "lvs.json").read_text())
    assert rec[0]["value"] == 1 and rec[0]["detail"]["reasons"] == []


@pytest.mark.parametrize("fault, cause", [
    ("top_plate_short", "shorted"),
    ("net_open", "open"),
    ("s3_wide", "size mismatch"),
])
def test_cell_fault_fails(cell, tmp_path, fault, cause):
    gds = tmp_path / f"{CELL}_{fault}.gds"
    p = racer("layout", "--fault", fault, "--out", gds, build=cell, timeout=1800)
    assert p.returncode == 0 and gds.is_file(), p.stdout + p.stderr
    r = lvs.run_lvs(gds, cell / CELL / "netlist" / f"{CELL}_lvs.spice", run_dir=tmp_path / "run")
    assert not r["ok"]
    assert any(cause in x for x in r["reasons"]), r["reasons"]
