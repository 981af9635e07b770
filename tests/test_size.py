"""racer size: the figures against an independent hand computation, and bad input."""
import json
import math
import subprocess
import sys

import pytest

RACER = [sys.executable, "-m", "racer.cli"]
EXAMPLE = ["--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "12"]


def racer(*argv):
    return subprocess.run(RACER + list(argv), capture_output=True, text=True, stdin=subprocess.DEVNULL)


def cmim(w, l):
    """cap_cmim as the kit documents it: 1.5 fF/um^2 area, 0.04 fF/um perimeter (SI)."""
    return 1.5e-3 * w * l + 4e-11 * 2 * (w + l)


@pytest.fixture(scope="module")
def sized():
    p = racer("size", *EXAMPLE, "--json")
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


def test_json_keys(sized):
    for k in ("c_c", "c_total", "delta", "lsb_v", "lsb_c", "v_dac_eq1"):
        assert isinstance(sized[k], float), k


def test_figures_against_the_paper(sized):
    s = sized["sizes"]
    d = s["devices"]
    c_s = d["unit_cs"]["n"] * cmim(d["unit_cs"]["w"], d["unit_cs"]["l"])
    c_r = d["unit_cr"]["n"] * cmim(d["unit_cr"]["w"], d["unit_cr"]["l"])
    c_c = d["unit_cc"]["n"] * cmim(d["unit_cc"]["w"], d["unit_cc"]["l"])
    # drawn caps within 0.1 % of what was asked (grid snapping only)
    assert c_s == pytest.approx(100e-15, rel=1e-3)
    assert c_r == pytest.approx(103e-15, rel=1e-3)
    assert sized["c_c"] == pytest.approx(c_c, rel=1e-9)
    c_total = 1e-12 + c_s + c_r + c_c                       # eq. (4)
    assert sized["c_total"] == pytest.approx(c_total, rel=1e-9)
    assert sized["delta"] == pytest.approx(c_c / c_total, rel=1e-9)
    assert sized["lsb_v"] == pytest.approx(3.3 / 4096, rel=1e-12)      # 2 V_ref / 2^12
    assert sized["lsb_c"] == pytest.approx(2 * c_c / 4096, rel=1e-9)
    assert sized["v_dac_eq1"] == pytest.approx(1.65 * 3e-15 / c_c, rel=1e-9)   # eq. (1), positive for C_R > C_S
    assert sized["v_dac_eq1"] > 0
    assert sized["comparator_resolution"] == pytest.approx(c_c / c_total * 3.3 / 4096 / 2, rel=1e-9)  # eq. (3)


def test_cc_choice_is_whole_units_within_its_bounds(sized):
    s = sized["sizes"]
    u = s["devices"]["unit_cs"]["c"]
    assert s["n_cc"] % 2 == 0 and s["c_c"] == pytest.approx(s["n_cc"] * u)
    assert s["c_c"] >= 2 * 3e-15                      # range: the 3 fF difference in half the DAC span
    assert 2 * s["lsb_c"] / math.sqrt(16) <= 0.05e-15  # eq. (9) bound after 16 averages
    assert (s["n_cc"] + 2) * u * 2 / 4096 * 2 / 4 > 0.05e-15   # two more units would break the LSB bound


def test_sign_follows_the_difference():
    p = racer("size", "--cs", "103f", "--cr", "100f", "--cp", "1p", "--vref", "1.65", "--bits", "12", "--json")
    assert p.returncode == 0
    assert json.loads(p.stdout)["v_dac_eq1"] < 0


def test_example_matches_the_spec(sized):
    p = racer("size", "--example", "--json")
    assert p.returncode == 0
    assert json.loads(p.stdout)["c_c"] == sized["c_c"]


def test_writes_the_one_source_of_sizes(tmp_path, sized):
    p = racer("size", *EXAMPLE, "--out", str(tmp_path))
    assert p.returncode == 0, p.stderr
    s = json.loads((tmp_path / "sizes.json").read_text())
    tcl = (tmp_path / "sizes.tcl").read_text()
    assert f"set ::racer(s3_wn) {s['devices']['s3']['wn'] * 1e6:.4g}u" in tcl
    assert "eq. (1)" in (tmp_path / "hand_analysis.md").read_text()


@pytest.mark.parametrize("argv, words", [
    (["--cs", "0", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "12"], "--cs"),
    (["--cs=-100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "12"], "--cs"),
    (["--cs", "100f", "--cr", "0", "--cp", "1p", "--vref", "1.65", "--bits", "12"], "--cr"),
    (["--cs", "100f", "--cr", "103f", "--cp=-1p", "--vref", "1.65", "--bits", "12"], "--cp"),
    (["--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "0"], "--bits"),
    (["--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "21"], "--bits"),
    (["--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "twelve"], "--bits"),
    (["--cs", "lots", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "12"], "--cs"),
    (["--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "0", "--bits", "12"], "--vref"),
    (["--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "12", "--pdk", "nokit"], "nokit"),
    (["--cs", "100f"], "missing"),
])
def test_bad_input_is_one_line_and_exit_2(argv, words):
    p = racer("size", *argv)
    assert p.returncode == 2
    assert "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1 and words in p.stderr


def test_bits_edges_inside():
    # 20 bits is inside 1..20 and sizes; 1 bit is a valid count whose LSB no C_C can meet: a clear error
    p = racer("size", "--cs", "100f", "--cr", "100.1f", "--cp", "1p", "--vref", "1.65", "--bits", "20")
    assert p.returncode == 0, p.stderr
    p = racer("size", "--cs", "100f", "--cr", "100.1f", "--cp", "1p", "--vref", "1.65", "--bits", "1")
    assert p.returncode == 2 and "no C_C fits" in p.stderr and "--bits" not in p.stderr
