"""Every limit follows the sizing where it depends on it, and for the default example it is the value
first written for its row: the spec's expressions evaluated over `racer size --example` against the
table tests/cases/limits_example.yaml (a limit never changes). And a limit that follows the sizing
moves with it: another sensor, other bits, another sequence."""
import math
import re

import pytest

from racer import cells, expr, sizing
from racer import spec as specmod

from conftest import ROOT

TABLE = ROOT / "tests" / "cases" / "limits_example.yaml"


def _example():
    ex = specmod.load(cells.top(), sizes={})["example"]
    return sizing.size(ex["c_s"], ex["c_r"], ex["c_p"], ex["v_ref"], int(ex["bits"]), sequence=ex["sequence"])


@pytest.fixture(scope="module")
def example():
    return _example()


@pytest.fixture(scope="module")
def table():
    return specmod.read_yaml(TABLE)


def _restored(cell, rid):
    for line in TABLE.read_text().splitlines():
        if re.match(rf"\s+{rid}:", line) and "# restored" in line:
            return True
    return False


def _digits(x):
    """The significant digits a limit was written with (0.128 -> 3, 200e-6 -> 1, 1.016 -> 4)."""
    m = f"{abs(x):.10e}".split("e")[0].rstrip("0").replace(".", "").lstrip("0")
    return max(1, len(m))


@pytest.mark.parametrize("cell", cells.names())
def test_every_limit_for_the_example_is_its_first_value(cell, example, table):
    spec = specmod.load(cell, sizes=example)
    want = table[cell]
    assert [r["id"] for r in spec["rows"]] == list(want), f"{cell}: the table lists every row, in order"
    for r in spec["rows"]:
        first = want[r["id"]] or {}
        got = r["limit"]
        assert set(got) == set(first), (cell, r["id"], got, first)
        for k, v in first.items():
            if _restored(cell, r["id"]):             # its first limit, as an expression: to the digits first written
                n = _digits(v)
                assert float(f"{got[k]:.{n}g}") == pytest.approx(v, rel=1e-12), (cell, r["id"], k, got[k], v)
            else:
                assert got[k] == pytest.approx(v, rel=1e-12, abs=0), (cell, r["id"], k, got[k], v)


def test_the_bands_are_as_first_written(table):
    """A band bounds its rows as a limit does (a narrower one eases them): racer_comp's .noise band starts
    where it was first written, 1 kHz."""
    conds = table["conditions"]
    assert conds["racer_comp"]["noise_fmin"] == 1000
    for cell, want in conds.items():
        got = specmod.load(cell, sizes=_example())["conditions"]
        for k, v in want.items():
            assert float(got[k]) == pytest.approx(v, rel=1e-12), (cell, k, got[k], v)


def test_the_restored_rows_carry_why_they_are_not_met(example):
    for cell, rid in (("racer_core", "delta"), ("racer_comp", "delta_loaded"), ("racer_comp", "i_quiescent")):
        r = specmod.row(specmod.load(cell, sizes=example), rid)
        assert _restored(cell, rid) and len(r["unmet"]) > 60, (cell, rid)


def test_limits_that_follow_the_sizing_are_expressions(example):
    """The rows whose limit depends on the sensor, the options or a sized figure are written over the
    sizing: none of them is a number typed for the example."""
    follow = {"racer_core": {"gain_error", "reading_error", "delta", "s3_injection", "eq1_null_ratio", "eq3_vx_ratio",
                             "eq4_delta_ratio", "eq5_cal_ratio", "eq6_vos_ratio", "eq8_ratio", "eq10_vx_noise"},
              "racer_comp": {"ugf", "reset_settling", "decision_time", "kickback", "delta_loaded", "threshold_offset",
                             "preamp_offset", "preamp_offset_mean", "preamp_offset_sigma", "threshold_offset_mc",
                             "noise_frozen", "noise_decision", "noise_frozen_cal", "noise_decision_cal"}}
    for cell, rows in follow.items():
        spec = specmod.load(cell, sizes=example)
        got = {r["id"] for r in spec["rows"] if specmod.follows(r)}
        assert got == rows, (cell, got ^ rows)
        for line in specmod.limits(spec):                      # each printed with its expression and value
            assert "=" in line


def test_limits_move_with_another_sensor():
    """A sensor of 30 and 31 fF on 5 pF at 10 bits, and one of 200 and 190 fF on 2 pF: delta's window
    follows its sized delta, the comparator's rows its resolution, the bench windows its LSB."""
    for ins, opts in (((30e-15, 31e-15, 5e-12, 1.65, 10), {"averages_max": 64}),
                      ((200e-15, 190e-15, 2e-12, 1.65, 12), {"averages_max": 64})):
        s = sizing.size(*ins, **opts)
        core = specmod.load("racer_core", sizes=s)
        comp = specmod.load("racer_comp", sizes=s)
        d = specmod.row(core, "delta")["limit"]
        assert d["min"] == pytest.approx(0.9 * s["delta"]) and d["max"] == pytest.approx(1.05 * s["delta"])
        assert specmod.row(comp, "kickback")["limit"]["max"] == pytest.approx(s["comparator_resolution"] / 4, rel=0.05)
        assert specmod.row(core, "gain_error")["limit"]["max"] == pytest.approx(1 / 2 ** (ins[4] - 2), rel=0.5)
        assert specmod.row(core, "reading_error")["limit"]["max"] == pytest.approx(3 * s["lsb_c"], rel=0.01)
        assert specmod.row(comp, "ugf")["limit"]["min"] == pytest.approx(
            s["cells"]["racer_comp"]["figures"]["ugf_min"], rel=0.01)


def test_a_revised_limit_is_refused(tmp_path, example):
    text = (cells.get("racer_core").spec_file).read_text()
    bad = text.replace("    unmet: \"C_P is fixed", "    revised: {was: {min: 0.12}, reason: \"eased\"}\n    unmet: \"C_P is fixed", 1)
    assert bad != text
    p = tmp_path / "spec.yaml"
    p.write_text(bad)
    with pytest.raises(specmod.RacerInputError, match="a limit never changes"):
        specmod.load(path=p, sizes=example)


def test_expression_limits_judge_just_past_their_value(example):
    """An expression limit gates as a number does: at its value it passes, just past it fails."""
    spec = specmod.load("racer_comp", sizes=example)
    r = specmod.row(spec, "decision_time")
    lim = r["limit"]["max"]
    assert lim == pytest.approx(57.5e-9)
    assert specmod.verdict(r, lim) == "pass" and specmod.verdict(r, lim * (1 + 1e-9)) == "fail"
    r = specmod.row(specmod.load("racer_core", sizes=example), "delta")
    assert specmod.verdict(r, r["limit"]["min"]) == "pass"
    assert specmod.verdict(r, math.nextafter(r["limit"]["min"], 0)) == "fail"
    assert specmod.verdict(r, math.nextafter(r["limit"]["max"], 1)) == "fail"
    r = specmod.row(specmod.load("racer_core", sizes=example), "reading_error")
    first = 1.5 * 9.768027343750002e-17          # +-1.5 LSB of 3225217's lsb_c (its racer size: 2 C_C / 2^12)
    assert r["limit"]["max"] == pytest.approx(first, rel=1e-12) and r["limit"]["min"] == pytest.approx(-first, rel=1e-12)
    for side, toward in (("min", -1), ("max", 1)):
        assert specmod.verdict(r, r["limit"][side]) == "pass"
        assert specmod.verdict(r, math.nextafter(r["limit"][side], toward)) == "fail", side


def test_strict_limits_fail_at_their_value(example):
    """A limit never changes: the calibrated residual keeps its first limit, max 1.0 (the brief's '< 1 LSB'
    is strict, and 1.0 LSB passes that max: the edge stands open until the row is measured). The strict
    keys judge just past their value: below 1.0 fails 1.0, above 1.0 fails 1.0. No row of any cell is
    strict today."""
    r = specmod.row(specmod.load("racer_core", sizes=example), "calibrated_residual")
    assert r["limit"] == {"max": 1.0} and r["kind"] == "binding" and r["limit_expr"] == {"max": 1.0}
    assert specmod.verdict(r, 1.0) == "pass" and specmod.verdict(r, math.nextafter(1.0, 2)) == "fail"
    below = dict(r, limit={"below": 1.0})
    assert specmod.verdict(below, 1.0) == "fail" and specmod.verdict(below, math.nextafter(1.0, 0)) == "pass"
    assert specmod.limit_text(below) == "< 1 LSB"
    above = dict(r, limit={"above": 1.0})
    assert specmod.verdict(above, 1.0) == "fail" and specmod.verdict(above, math.nextafter(1.0, 2)) == "pass"
    strict = [(c, x["id"]) for c in cells.names() for x in specmod.load(c, sizes=example)["rows"]
              if {"above", "below"} & set(x.get("limit") or {})]
    assert strict == []


def test_a_sizing_of_the_earlier_lsb_c_is_refused(tmp_path, example):
    """A sizes.json written when lsb_c was the DAC's LSB on C_C (now lsb_cc; the reading's was lsb_c_seq)
    would give a limit over lsb_c |g| times its value: given, it is bad input; found in the build folder,
    `racer spec` asks for a new sizing, and `racer size` (which reads no earlier sizing) writes one."""
    import json
    import os
    import subprocess
    import sys
    old = dict(example, lsb_c=example["lsb_cc"], lsb_c_seq=example["lsb_c"])
    del old["lsb_cc"]
    with pytest.raises(specmod.RacerInputError, match="earlier racer size"):
        specmod.load("racer_core", sizes=old)
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "sizes.json").write_text(json.dumps(old))
    env = dict(os.environ, RACER_BUILD=str(tmp_path))

    def racer(*argv):
        return subprocess.run([sys.executable, "-m", "racer.cli", *argv], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, env=env, cwd=ROOT)
    p = racer("spec", "--cell", "racer_core")
    assert p.returncode == 2 and len(p.stderr.splitlines()) == 1 and "rewrite it with `racer size`" in p.stderr, p.stderr
    p = racer("spec", "--sizes", str(tmp_path / "sizing" / "sizes.json"))
    assert p.returncode == 2 and "earlier racer size" in p.stderr, p.stderr
    assert racer("size", "--example", "--out", str(tmp_path / "sizing")).returncode == 0
    assert racer("spec", "--cell", "racer_core").returncode in (0, 1)             # judged again: no results yet
    s = json.loads((tmp_path / "sizing" / "sizes.json").read_text())
    assert "lsb_cc" in s and "lsb_c_seq" not in s
    r = specmod.row(specmod.load("racer_core", sizes=s), "reading_error")
    assert r["limit"]["max"] == pytest.approx(0.147e-15, rel=1e-12)                # the limit as first written
