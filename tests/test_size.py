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
    d = s["cells"]["racer_core"]["devices"]
    assert d["unit_cs"]["n"] == d["unit_cr"]["n"] == s["units"]["n_per_cap"]
    assert (d["unit_cs"]["w"], d["unit_cr"]["w"]) == (s["units"]["cs"]["w"], s["units"]["cr"]["w"])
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
    # the default sequence is 9 (Table IV: +V_ref -V_ref, then -V_ref +V_ref): eq. (1) twice
    assert sized["sequence"] == 9 and s["sequence"]["gain"] == 2
    assert sized["lsb_c_seq"] == pytest.approx(2 * c_c / 4096 / 2, rel=1e-9)
    assert sized["v_dac_eq1"] == pytest.approx(2 * 1.65 * 3e-15 / c_c, rel=1e-9)   # positive for C_R > C_S
    # eq. (3) at the low cap corner (on-chip caps -10 %, C_P fixed) less 5 % for the V_x wiring
    d_min = 0.9 * c_c / (1e-12 + 0.9 * (c_s + c_r + c_c)) * 0.95
    assert sized["comparator_resolution"] == pytest.approx(d_min * 3.3 / 4096 / 2, rel=1e-9)
    assert s["eq3_vx_error"] == pytest.approx(c_c / c_total * 3.3 / 4096 / 2, rel=1e-9)


def test_cc_choice_is_whole_units_within_its_bounds(sized):
    s = sized["sizes"]
    u = s["cells"]["racer_core"]["devices"]["unit_cs"]["c"]
    b = s["cc_bounds"]["bounds"]
    assert s["n_cc"] % 2 == 0 and s["c_c"] == pytest.approx(s["n_cc"] * u)
    assert sized["decides"] == "lsb"
    # the LSB of the reading, 2 C_C / (g 2^12), finer than the 0.05 fF target; two more units break it
    assert 2 * s["c_c"] / (2 * 4096) <= 0.05e-15 < 2 * (s["c_c"] + 2 * u) / (2 * 4096)
    assert b["lsb"]["c_c"] == pytest.approx(2 * 0.05e-15 * 4096 / 2)
    # range: g x 10 fF (C_S / 10) plus the calibration charge over V_ref (S3's bound is the charge on V_x)
    assert s["q_vx"] == pytest.approx(s["cells"]["racer_core"]["figures"]["q_s3_bound"], rel=1e-9)
    assert b["range"]["c_c"] == pytest.approx(2 * 10e-15 + abs(s["q_vx"]) / 1.65)
    # delta: delta_min lsb_v / 2 >= 20 uV
    x = 2 * 20e-6 / (3.3 / 4096)
    c_sr = s["c_s_drawn"] + s["c_r_drawn"]
    assert b["delta"]["c_c"] == pytest.approx(x * (1e-12 + 0.9 * c_sr) / (0.9 * (0.95 - x)), rel=1e-9)
    for name, x in b.items():
        assert x["margin"] >= 1, name
        assert x["margin"] == pytest.approx(s["c_c"] / x["c_c"] if x["kind"] == "min" else x["c_c"] / s["c_c"])
    # the noise bound holds with equality at its C_C: kT/C (cal + meas) x (1 + comparator budget) + quantization
    kT = 1.380649e-23 * 300.15
    cc = b["noise"]["c_c"]
    ct = 1e-12 + c_sr + cc
    sig = math.sqrt(2 * kT * ct * 2 / (2 * 1.65) ** 2 + (2 / 12) * (2 * cc / 4096 / 2) ** 2) / 4
    assert sig == pytest.approx(0.05e-15, rel=1e-6)


def test_every_figure_has_its_bound_margin_and_reason(sized):
    figs = sized["figures"]
    cells = sized["sizes"]["cells"]
    for k in ("c_c", "delta", "comparator_resolution", "averaging_count", "lsb_c"):
        f = figs[k]
        assert f["set_by"] and len(f["reason"]) > 20, k
        assert f["margin"] is None or f["margin"] >= 1, k
        assert f["value"] == pytest.approx(sized[k if k != "lsb_c" else "lsb_c_seq"]), k
    assert figs["c_c"]["set_by"] == "lsb bound"
    # each cell's own sized figures: bound, margin and reason too (S3's width is racer_core's)
    for cell, keys in (("racer_core", ("s3_width", "s12_width")), ("racer_comp", ("comp_tail_current", "comp_ugf",
                                                                                  "comp_noise", "comp_offset_after_az"))):
        for k in keys:
            f = cells[cell]["sized"][k]
            assert f["set_by"] and len(f["reason"]) > 20, (cell, k)
            assert f["margin"] is None or f["margin"] >= 1, (cell, k)
    assert cells["racer_core"]["sized"]["s3_width"]["value"] == pytest.approx(sized["s3_width"])
    assert sized["s3_width"] == cells["racer_core"]["devices"]["s3"]["wn"]


def test_averaging_count_by_hand(sized):
    s = sized["sizes"]
    kT = 1.380649e-23 * 300.15
    ktc = math.sqrt(2 * kT * sized["c_total"]) / (2 * 1.65)       # cal + meas, over g V_ref
    q = math.sqrt(2 / 12) * sized["lsb_c_seq"]
    r = s["options"]["comp_noise_ratio"]                           # the comparator's budget over kT/C
    assert r == 2.0
    one = math.sqrt((1 + r ** 2) * ktc ** 2 + q ** 2)
    assert s["resolution_single"] == pytest.approx(one, rel=1e-9)
    n = sized["averaging_count"]
    assert one / math.sqrt(n) <= 0.05e-15 < one / math.sqrt(n / 2) if n > 1 else one <= 0.05e-15


def test_sequences_change_c_c_by_their_gain():
    out = {}
    for seq in (1, 6, 9):
        p = racer("size", *EXAMPLE, "--sequence", str(seq), "--json")
        assert p.returncode == 0, p.stderr
        out[seq] = json.loads(p.stdout)
    assert out[1]["c_c"] == out[6]["c_c"] == pytest.approx(out[9]["c_c"] / 2, rel=0.02)
    assert out[1]["v_dac_eq1"] == pytest.approx(-out[6]["v_dac_eq1"])   # Table IV's 1 reads C_S - C_R
    assert out[9]["v_dac_eq1"] == pytest.approx(2 * out[6]["v_dac_eq1"] * out[6]["c_c"] / out[9]["c_c"])


def test_no_kit_sizes_cannot_be_drawn(tmp_path):
    p = racer("size", "--pdk", "none", "--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "5", "--bits", "12",
              "--out", str(tmp_path))
    assert p.returncode == 0, p.stderr
    assert not (tmp_path / "sizes.tcl").exists() and (tmp_path / "hand_analysis.md").is_file()
    p = racer("layout", "--sizes", str(tmp_path / "sizes.json"), "--out", str(tmp_path / "x.gds"))
    assert p.returncode == 2 and "--pdk none" in p.stderr


def test_eq6_against_eq5(sized):
    # open loop multiplies the offset by C_total / C_C; the closed loop's calibration does not see it
    s = sized["sizes"]
    assert s["eq6_offset_gain"] == pytest.approx(sized["c_total"] / sized["c_c"])
    assert s["eq6_v_dac_cal"] - s["eq5_v_dac_cal_bound"] == pytest.approx(10e-3 * sized["c_total"] / sized["c_c"])
    assert s["eq6_vos_max"] == pytest.approx((1.65 - abs(s["eq5_v_dac_cal_bound"])) * sized["c_c"] / sized["c_total"])


def test_large_cp_lets_delta_decide_and_says_so():
    p = racer("size", *EXAMPLE[:4], "--cp", "5p", *EXAMPLE[6:], "--json")
    assert p.returncode == 0, p.stderr
    d = json.loads(p.stdout)
    assert d["decides"] == "delta" and d["sizes"]["cc_bounds"]["lsb_yields"]
    assert d["lsb_c_seq"] > 0.05e-15 and "yields" in d["figures"]["c_c"]["reason"]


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
    assert f"set ::racer(s3_wn) {s['cells']['racer_core']['devices']['s3']['wn'] * 1e6:.4g}u" in tcl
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
    (EXAMPLE + ["--sequence", "5"], "--sequence"),
    (EXAMPLE + ["--range", "2f"], "--range"),
    (EXAMPLE + ["--resolution", "0"], "--resolution"),
    (EXAMPLE + ["--resolution", "10a"], "noise floor"),
    (EXAMPLE + ["--averages-max", "0"], "--averages-max"),
    (EXAMPLE + ["--averages-max", "many"], "--averages-max"),
    (EXAMPLE + ["--t-bit", "0"], "--t-bit"),
    (EXAMPLE + ["--t-reset", "-1n"], "--t-reset"),
    (EXAMPLE + ["--temp", "-300"], "--temp"),
    (EXAMPLE + ["--comp-res-min", "300u"], "delta bound"),
    (EXAMPLE + ["--comp-res-min", "2m"], "comparator floor"),
    (EXAMPLE + ["--comp-noise-ratio", "-1"], "--comp-noise-ratio"),
])
def test_bad_input_is_one_line_and_exit_2(argv, words):
    p = racer("size", *argv)
    assert p.returncode == 2
    assert "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1 and words in p.stderr


def test_bits_edges_inside():
    # 1 and 20 bits are inside 1..20 but no C_C meets them: each a clear error naming the bound
    p = racer("size", "--cs", "100f", "--cr", "100.1f", "--cp", "1p", "--vref", "1.65", "--bits", "20")
    assert p.returncode == 2 and "comparator floor" in p.stderr and "--bits must" not in p.stderr
    p = racer("size", "--cs", "100f", "--cr", "100.1f", "--cp", "1p", "--vref", "1.65", "--bits", "1")
    assert p.returncode == 2 and "no C_C fits" in p.stderr and "--bits must" not in p.stderr
    p = racer("size", "--cs", "100f", "--cr", "100.1f", "--cp", "1p", "--vref", "1.65", "--bits", "14")
    assert p.returncode == 0, p.stderr


def test_range_bound_just_past_the_lsb_bound_decides():
    """The range bound, g dC_fs + |Q_S3| / V_ref, just inside the LSB bound's 204.8 fF leaves the LSB bound
    deciding; just past it, the range decides, C_C grows by whole units and the LSB bound yields."""
    def sized(rng):
        p = racer("size", *EXAMPLE, "--range", rng, "--json")
        assert p.returncode == 0, p.stderr
        return json.loads(p.stdout)
    inside, past = sized("98f"), sized("102.5f")
    assert inside["decides"] == "lsb" and inside["sizes"]["n_cc"] == 8
    assert past["decides"] == "range" and past["sizes"]["n_cc"] == 10
    assert past["sizes"]["cc_bounds"]["lsb_yields"] and past["lsb_c_seq"] > 0.05e-15
    assert past["c_c"] >= past["sizes"]["cc_bounds"]["bounds"]["range"]["c_c"] > 204.8e-15
