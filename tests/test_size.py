"""racer size: the figures against an independent hand computation, and bad input."""
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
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
    for k in ("c_c", "c_total", "delta", "lsb_v", "lsb_c", "lsb_cc", "v_dac_eq1"):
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
    assert sized["lsb_cc"] == pytest.approx(2 * c_c / 4096, rel=1e-9)          # one LSB of the DAC on C_C
    # the default sequence is 9 (Table IV: +V_ref -V_ref, then -V_ref +V_ref): eq. (1) twice
    assert sized["sequence"] == 9 and s["sequence"]["gain"] == 2
    assert sized["lsb_c"] == pytest.approx(2 * c_c / 4096 / 2, rel=1e-9)      # one LSB of the reading, over g
    assert "lsb_c_seq" not in sized and "lsb_c_seq" not in s
    assert sized["v_dac_eq1"] == pytest.approx(2 * 1.65 * 3e-15 / c_c, rel=1e-9)   # positive for C_R > C_S
    # eq. (3) at the low cap corner (on-chip caps -10 %, C_P fixed) less 5 % for the V_x wiring
    d_min = 0.9 * c_c / (1e-12 + 0.9 * (c_s + c_r + c_c)) * 0.95
    assert sized["comparator_resolution"] == pytest.approx(d_min * 3.3 / 4096 / 2, rel=1e-9)
    assert s["eq3_vx_error"] == pytest.approx(c_c / c_total * 3.3 / 4096 / 2, rel=1e-9)


def test_cc_choice_is_whole_units_within_its_bounds(sized):
    s = sized["sizes"]
    u = s["cells"]["racer_core"]["devices"]["unit_cs"]["c"]
    b = s["cc_bounds"]["bounds"]
    assert s["n_cc"] == 8 and s["c_c"] == pytest.approx(s["n_cc"] * u)
    assert sized["decides"] == "lsb"
    # the LSB of the reading, 2 C_C / (g 2^12), finer than the 0.05 fF target; one more unit breaks it
    assert 2 * s["c_c"] / (2 * 4096) <= 0.05e-15 < 2 * (s["c_c"] + u) / (2 * 4096)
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
        if x["c_c"] > 0:                                            # the charge bound is 0 where S3 can be narrow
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
        assert f["value"] == pytest.approx(sized[k]), k
    assert figs["c_c"]["set_by"] == "lsb bound"
    # each cell's own sized figures: bound, margin and reason too (S3's width is racer_core's)
    for cell, keys in (("racer_core", ("s3_width", "s12_width")), ("racer_comp", ("comp_tail_current", "comp_ugf",
                                                                                  "comp_noise", "comp_offset_after_az"))):
        for k in keys:
            f = cells[cell]["sized"][k]
            assert f["set_by"] and len(f["reason"]) > 20, (cell, k)
            # S3 may snap down to 3 % short of its worst-corner proxy bound (cells/racer_core/sizing.py SNAP_DOWN)
            floor = 0.97 if (cell, k) == ("racer_core", "s3_width") else 1
            assert f["margin"] is None or f["margin"] >= floor, (cell, k)
    assert cells["racer_core"]["sized"]["s3_width"]["value"] == pytest.approx(sized["s3_width"])
    assert sized["s3_width"] == cells["racer_core"]["devices"]["s3"]["wn"]


def test_averaging_count_by_hand(sized):
    """The averaging count at the worst corner, by hand from the kit's corners (kit_corners.json: temperature,
    supply, cmim) and the comparator's own noise there (its sizing's per-corner figures); typical at --temp
    with the budget's ratio."""
    from racer import kit
    s = sized["sizes"]
    kb = 1.380649e-23
    q = math.sqrt(2 / 12) * sized["lsb_c"]
    r = s["options"]["comp_noise_ratio"]                           # the comparator's budget over kT/C
    assert r == 2.0
    ktc = math.sqrt(2 * kb * 300.15 * sized["c_total"]) / (2 * 1.65)    # cal + meas, over g V_ref
    assert s["resolution_single_typ"] == pytest.approx(math.sqrt((1 + r ** 2) * ktc ** 2 + q ** 2), rel=1e-9)
    comp = s["cells"]["racer_comp"]["corners"]
    on_chip = s["c_s_drawn"] + s["c_r_drawn"] + s["c_c"]
    worst = {}
    for name, f in kit.corner_facts("ihp-sg13g2").items():
        c = s["inputs"]["c_p"] + f["cmim_factor"] * on_chip
        v_ref = 1.65 * f["vdd"] / 3.3
        vx = math.sqrt(kb * (f["temp_c"] + 273.15) / c + comp[name]["v_comp"] ** 2)
        worst[name] = math.sqrt(2 * (vx * c / (2 * v_ref)) ** 2 + q ** 2)
    corner = max(worst, key=worst.get)
    assert corner == s["resolution_corner"] == "ss_hot"
    one = worst[corner]
    assert s["resolution_single"] == pytest.approx(one, rel=1e-9)
    assert one > s["resolution_single_typ"]                        # the worst corner, not the typical
    n = sized["averaging_count"]
    assert one / math.sqrt(n) <= 0.05e-15 < one / math.sqrt(n / 2) if n > 1 else one <= 0.05e-15


def test_sequences_change_c_c_by_their_gain():
    out = {}
    for seq in (1, 6, 9):
        p = racer("size", *EXAMPLE, "--sequence", str(seq), "--averages-max", "32", "--json")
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
    p = racer("size", *EXAMPLE[:4], "--cp", "5p", *EXAMPLE[6:], "--averages-max", "128", "--json")
    assert p.returncode == 0, p.stderr
    d = json.loads(p.stdout)
    assert d["decides"] == "delta" and d["sizes"]["cc_bounds"]["lsb_yields"]
    assert d["lsb_c"] > 0.05e-15 and "yields" in d["figures"]["c_c"]["reason"]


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
    assert f"set ::racer(s3_wn) {s['cells']['racer_core']['devices']['s3']['wn'] * 1e6:.6g}u" in tcl
    assert "eq. (1)" in (tmp_path / "hand_analysis.md").read_text()


def test_sizes_tcl_keeps_every_grid_step(sized):
    """A width on the 5 nm grid reaches the schematic as the layout draws it: sensor large_seq1's driver pmos, 23.205
    um in three fingers, was written 23.2u (four digits) and its LVS failed on every driver; five and six digits
    are kept, one more than a 5 nm step of a millimetre would need is not asked."""
    import copy
    from racer.sizing import to_tcl
    s = copy.deepcopy(sized.get("sizes", sized))
    drv = s["cells"]["racer_dac"]["devices"]["drv"]
    for w, text in ((23.205e-6, "23.205u"), (123.455e-6, "123.455u"), (0.3e-6, "0.3u")):
        drv["wp"] = w
        assert f"set ::racer(dac_drv_wp) {text}" in to_tcl(s), w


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
    # 1 and 20 bits are inside 1..20 but no C_C meets them (by hand, --pdk none): each a clear error naming the
    # bound; with the kit, bits outside the envelope (8 to 12) are refused first, naming it
    hand = ["--pdk", "none", "--cs", "100f", "--cr", "100.1f", "--cp", "1p", "--vref", "1.65", "--bits"]
    p = racer("size", *hand, "20")
    assert p.returncode == 2 and "comparator floor" in p.stderr and "--bits must" not in p.stderr
    p = racer("size", *hand, "1")
    assert p.returncode == 2 and "no C_C fits" in p.stderr and "--bits must" not in p.stderr
    p = racer("size", *hand, "14")
    assert p.returncode == 0, p.stderr
    for b, side in (("14", "above 12"), ("7", "below 8")):
        p = racer("size", *hand[2:], b)
        assert p.returncode == 2 and f"--bits {b} is {side}" in p.stderr and "envelope" in p.stderr, p.stderr


def test_range_bound_just_past_the_lsb_bound_decides():
    """The range bound, g dC_fs + |Q_S3| / V_ref, just inside the LSB bound's 204.8 fF leaves the LSB bound
    deciding; just past it, the range decides, C_C grows by whole units (the fewest that reach it, here an
    odd count) and the LSB bound yields."""
    def sized(rng):
        p = racer("size", *EXAMPLE, "--range", rng, "--json")
        assert p.returncode == 0, p.stderr
        return json.loads(p.stdout)
    inside, past = sized("98f"), sized("102.5f")
    assert inside["decides"] == "lsb" and inside["sizes"]["n_cc"] == 8
    assert past["decides"] == "range" and past["sizes"]["n_cc"] == 9
    assert past["sizes"]["cc_bounds"]["lsb_yields"] and past["lsb_c"] > 0.05e-15
    assert past["c_c"] >= past["sizes"]["cc_bounds"]["bounds"]["range"]["c_c"] > 204.8e-15


# ------------------------------------------------------------------------ lsb_c: one LSB of the reading

def test_lsb_c_is_one_lsb_of_the_reading_everywhere(sized):
    """lsb_c is one LSB of the reading of C_R - C_S, 2 C_C / (|g| 2^bits), in sizes.json, the --json summary,
    the sized figures and the hand analysis; lsb_cc is the DAC's LSB on C_C, lsb_v C_C / V_ref."""
    from racer import sizing
    from racer.units import fmt_si
    s = sized["sizes"]
    g = abs(s["sequence"]["gain"])
    assert s["lsb_cc"] == pytest.approx(s["lsb_v"] * s["c_c"] / 1.65, rel=1e-12)
    assert s["lsb_c"] == s["lsb_cc"] / g == sized["lsb_c"] == sized["figures"]["lsb_c"]["value"]
    assert sized["lsb_cc"] == s["lsb_cc"]
    assert 48.8e-18 < s["lsb_c"] < 48.9e-18 and 97.6e-18 < s["lsb_cc"] < 97.8e-18     # the example's
    md = sizing.hand_analysis(s)
    assert f"| lsb_c | {fmt_si(s['lsb_c'], 'F')} | lsb bound |" in md
    assert f"lsb_cc = lsb_v C_C / V_ref = {s['lsb_cc'] * 1e15:.4g} fF" in md
    assert f"lsb_c = lsb_cc / |g| = {s['lsb_c'] * 1e15:.4g} fF" in md
    assert "lsb_c_seq" not in md + sizing.text_report(s) + json.dumps(sized)


# --------------------------------------------------------- a refused sizing leaves none behind in --out

def racer_in(build, *argv):
    env = dict(os.environ, RACER_BUILD=str(build))
    return subprocess.run(RACER + [str(a) for a in argv], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=env, cwd=ROOT)


def files(folder):
    """{path relative to folder: sha256} of every file under it (hidden ones too)."""
    return {str(p.relative_to(folder)): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(Path(folder).rglob("*")) if p.is_file()}


def one_line(p):
    assert p.returncode == 2 and not p.stdout and "Traceback" not in p.stderr, (p.returncode, p.stderr)
    lines = p.stderr.splitlines()
    assert len(lines) == 1, p.stderr
    return lines[0]


def test_a_refused_sizing_moves_the_earlier_one_to_previous(tmp_path):
    """The inputs parse, the sizing refuses them (no C_C fits): the earlier sizing in --out moves to
    previous/ whole, the error says so, and the next step stops at its "no sizes at" error instead of
    running on the earlier sizing. A later refusal replaces previous/ with the sizing before it."""
    out = tmp_path / "sizing"
    assert racer_in(tmp_path, "size", *EXAMPLE, "--out", out).returncode == 0
    good = files(out)
    assert set(good) == {"sizes.json", "sizes.tcl", "hand_analysis.md"}
    line = one_line(racer_in(tmp_path, "size", *EXAMPLE, "--resolution", "1a", "--out", out))
    assert line.startswith("racer size: error: no C_C fits")
    assert line.endswith(f"(the earlier sizing moved to {out}/previous/)"), line
    assert files(out) == {f"previous/{k}": v for k, v in good.items()}        # nothing lost, nothing left
    for step, missing in (("netlist", out / "sizes.tcl"), ("layout", out / "sizes.json"), ("bench", out / "sizes.json")):
        line = one_line(racer_in(tmp_path, step))
        assert f"no sizes at {missing}" in line, (step, line)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["sizing"]           # no step wrote anything
    # refused again: nothing to move, nothing said about it, previous/ stays
    line = one_line(racer_in(tmp_path, "size", *EXAMPLE, "--comp-res-min", "2m", "--out", out))
    assert "comparator floor" in line and "moved" not in line
    assert files(out) == {f"previous/{k}": v for k, v in good.items()}
    # a new sizing, then a refusal: previous/ holds the newer one, the older is replaced
    assert racer_in(tmp_path, "size", *EXAMPLE, "--sequence", "1", "--averages-max", "32", "--out", out).returncode == 0
    newer = files(out)
    newer = {k: v for k, v in newer.items() if not k.startswith("previous/")}
    assert newer["sizes.json"] != good["sizes.json"]
    line = one_line(racer_in(tmp_path, "size", *EXAMPLE, "--sequence", "1", "--averages-max", "32", "--resolution", "1a",
                             "--out", out))
    assert line.endswith(f"(the earlier sizing moved to {out}/previous/)"), line
    assert files(out) == {f"previous/{k}": v for k, v in newer.items()}
    assert sorted(p.name for p in out.iterdir()) == ["previous"]               # no temporary folder left


@pytest.mark.parametrize("argv", [
    ["--resolution=-50a"],                      # an option out of its range
    ["--cs", "abc"],                            # a flag that does not parse
    ["--sequence", "5"],                        # a sequence racer size does not size
    ["--range", "1f"],                          # the range below the difference to read
    ["--cs", "1a"],                             # a unit cap below the kit's smallest
    ["--pdk", "nokit"],
], ids=["resolution-negative", "cs-word", "sequence-5", "range-below-difference", "cs-tiny", "pdk-unknown"])
def test_a_bad_flag_changes_nothing(tmp_path, argv):
    """Bad input is checked before anything: the earlier sizing stays where it is, no previous/ appears."""
    out = tmp_path / "sizing"
    assert racer_in(tmp_path, "size", *EXAMPLE, "--out", out).returncode == 0
    before = files(tmp_path)
    args = list(EXAMPLE)
    for i in range(0, len(argv), 2):
        flag = argv[i].split("=")[0]
        if flag in args:
            j = args.index(flag)
            del args[j:j + 2]
    line = one_line(racer_in(tmp_path, "size", *args, *argv, "--out", out))
    assert "moved" not in line
    assert files(tmp_path) == before and not (out / "previous").exists()


def test_previous_that_is_not_an_earlier_sizing_is_bad_input(tmp_path):
    """DIR/previous/ is replaced by a refused sizing: a file there, or a folder of other files, is bad
    input before anything (even for a sizing that would pass), and stays as it was."""
    out = tmp_path / "sizing"
    assert racer_in(tmp_path, "size", *EXAMPLE, "--out", out).returncode == 0
    (out / "previous").write_text("a note of mine\n")
    before = files(tmp_path)
    for extra in ([], ["--resolution", "1a"]):
        line = one_line(racer_in(tmp_path, "size", *EXAMPLE, *extra, "--out", out))
        assert "previous" in line and "not a folder" in line, line
    assert files(tmp_path) == before
    (out / "previous").unlink()
    (out / "previous").mkdir()
    (out / "previous" / "notes.txt").write_text("mine\n")
    before = files(tmp_path)
    line = one_line(racer_in(tmp_path, "size", *EXAMPLE, "--resolution", "1a", "--out", out))
    assert "notes.txt" in line and "moved" not in line, line
    assert files(tmp_path) == before


# ------------------------------------------------------------------------------------------ --help

def test_help_lists_every_option_with_its_default_and_unit():
    """racer size --help: every sizing option with its unit (the metavar) and its default as
    sizing.OPTIONS gives it; exit 0."""
    from racer import sizing
    env = dict(os.environ, COLUMNS="1000")                 # one line per option: no wrapping inside a default
    p = subprocess.run(RACER + ["size", "--help"], capture_output=True, text=True, stdin=subprocess.DEVNULL, env=env,
                       cwd=ROOT)
    assert p.returncode == 0 and not p.stderr, p.stderr
    lines = p.stdout.splitlines()
    for name, opt in sizing.OPTIONS.items():
        row = [ln for ln in lines if ln.strip().startswith(f"{opt.flag} ")]
        assert len(row) == 1, (opt.flag, p.stdout)
        assert row[0].strip().startswith(f"{opt.flag} {opt.unit or 'N'} "), (name, row[0])
        assert row[0].rstrip().endswith(f"(default {opt.default_text()})"), (name, row[0])
    for flag in ("--cs", "--cr", "--cp", "--vref", "--bits", "--example", "--pdk", "--json", "--out"):
        assert any(ln.strip().startswith(flag + " ") for ln in lines), flag

SENSOR = ["--cs", "200f", "--cr", "190f", "--cp", "2p", "--vref", "1.65", "--bits", "12", "--sequence", "1",
          "--averages-max", "64"]


def test_an_odd_count_of_units_sizes():
    """C_S 200 fF, C_R 190 fF on 2 pF at sequence 1: the delta bound needs 144 fF, the noise bound allows
    166 fF: three units of 50 fF fit between them (an even count does not)."""
    p = racer("size", *SENSOR, "--json")
    assert p.returncode == 0, p.stderr
    d = json.loads(p.stdout)
    s = d["sizes"]
    u = s["units"]["cs"]["c"]
    b = s["cc_bounds"]["bounds"]
    assert s["n_cc"] == 3 and s["c_c"] == pytest.approx(3 * u) and d["decides"] == "delta"
    assert b["delta"]["c_c"] <= 3 * u <= b["noise"]["c_c"] and 2 * u < b["delta"]["c_c"]
    assert b["lsb"]["c_c"] < b["delta"]["c_c"] and s["cc_bounds"]["lsb_yields"]     # the fewest that reach delta
    assert s["cc_bounds"]["n_min"] == 3
    assert "an odd count" in sizing_text(SENSOR)


def sizing_text(argv):
    p = racer("size", *argv)
    assert p.returncode == 0, p.stderr
    return p.stdout


def _hints(stderr):
    """The refusal's named options: [(flag, value as printed, now)]."""
    assert stderr.count("\n") == 1
    tail = stderr.split("it would fit with ", 1)[1]
    return re.findall(r"(--[a-z-]+) ((?:[^ ,()]+)(?: or [^ ,()]+)*) \(now ([^)]+)\)", tail)


def _with(argv, flag, value):
    out = list(argv)
    if flag in out:
        out[out.index(flag) + 1] = value
    else:
        out += [flag, value]
    return out


def _short(value, now, integer):
    """One step of the last printed digit from `value` towards `now` (SI text), or the next whole count."""
    from racer.units import parse_si
    v, n = parse_si(value), parse_si(now)
    sign = 1 if n > v else -1
    if integer:
        return str(int(v) + sign)
    step = 10 ** (math.floor(math.log10(abs(v))) - 2)
    return f"{v + sign * step:.6g}"


def test_a_refusal_names_each_option_that_alone_makes_it_fit():
    """The 200 / 190 fF sensor at sequence 1 with a resolution finer than its noise allows: the one-line
    refusal names every option that alone would make C_C fit, each at a value that sizes, and one step
    short of it (the last printed digit, or one count) it does not; options that cannot help are not named."""
    argv = _with(SENSOR, "--averages-max", "16") + ["--resolution", "0.045f"]
    p = racer("size", *argv)
    assert p.returncode == 2 and "no C_C fits" in p.stderr and "Traceback" not in p.stderr, p.stderr
    named = _hints(p.stderr)
    flags = [f for f, _, _ in named]
    assert {"--averages-max", "--sequence"} <= set(flags), p.stderr
    assert "--vref" not in flags                      # V_ref is already half the supply
    assert "--range" not in flags                     # the noise bound refuses, not the range
    for flag, value, now in named:
        for v in value.split(" or "):
            ok = racer("size", *_with(argv, flag, v))
            assert ok.returncode == 0, (flag, v, ok.stderr)
        if flag == "--sequence":
            continue
        short = _short(value, now, flag in ("--averages-max", "--bits"))
        bad = racer("size", *_with(argv, flag, short))
        assert bad.returncode == 2 and ("no C_C fits" in bad.stderr or "no averaging count" in bad.stderr), (
            flag, value, short, bad.stdout[:200])


def test_a_refusal_no_single_option_mends_says_so():
    """Two misses at once (a noise floor above the target and a comparator floor above half an LSB): no
    option alone makes it fit, and the refusal says so in its one line."""
    p = racer("size", *EXAMPLE, "--resolution", "10a", "--comp-res-min", "2m")
    assert p.returncode == 2 and p.stderr.count("\n") == 1, p.stderr
    assert "none of the options alone" in p.stderr and "it would fit with" not in p.stderr


def _sized(argv):
    p = racer("size", *argv, "--json")
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


def test_cr_unit_brings_the_drawn_pair_within_the_reading_error_limit():
    """C_R's unit is the rectangle (10 nm grid, within 3 % of square) whose four copies bring the drawn
    C_R - C_S closest to the difference asked for; its error is held against the reading_error limit,
    which the sizing evaluates as the spec does. The 200 / 190 fF sensor: a square C_R unit would miss by
    -0.257 fF, beyond the limit; the rectangle is well within it, and no warning."""
    from racer import cells
    from racer import spec as specmod
    d = _sized(SENSOR)
    s = d["sizes"]
    ur, us = s["units"]["cr"], s["units"]["cs"]
    assert ur["w"] != ur["l"] and max(ur["w"], ur["l"]) <= 1.03 * min(ur["w"], ur["l"])
    assert all(abs(x / 10e-9 - round(x / 10e-9)) < 1e-6 for x in (ur["w"], ur["l"]))
    assert max(ur["w"], ur["l"]) <= max(us["w"], 5.57e-6) + 10e-9 + 1e-12      # the array's largest square unit
    assert us["w"] == us["l"]
    drawn = 4 * cmim(ur["w"], ur["l"]) - 4 * cmim(us["w"], us["l"])
    assert s["dc_drawn_error"] == pytest.approx(drawn - (-10e-15), abs=1e-21)
    square = 4 * cmim(5.57e-6, 5.57e-6) - 4 * cmim(us["w"], us["l"]) + 10e-15     # the square unit it replaces
    assert square == pytest.approx(-0.257e-15, abs=1e-19)
    lim = s["reading_error_limit"]
    row = specmod.row(specmod.load(cells.top(), sizes=s), "reading_error")["limit"]
    assert (lim["min"], lim["max"]) == (row["min"], row["max"])
    assert lim["max"] == pytest.approx(float(f"{3 * s['lsb_c']:.3g}"))
    assert abs(s["dc_drawn_error"]) < lim["max"] < abs(square)
    assert not [w for w in s["warnings"] + d["warnings"] if "reading_error" in w]
    # no rectangle of the search does better
    best = min(abs(4 * cmim(a * 10e-9, b * 10e-9) - 4 * cmim(us["w"], us["l"]) + 10e-15)
               for a in range(540, 575) for b in range(a, 575)
               if b <= 1.03 * a and b * 10e-9 <= max(us["w"], 5.57e-6) + 10e-9 + 1e-12)
    assert abs(s["dc_drawn_error"]) == pytest.approx(best, abs=1e-22)


def test_the_example_keeps_its_figures():
    """The default example: C_R's unit stays the 4.09 um square (no rectangle comes closer), the drawn
    error -0.0384 fF within the 0.1465 fF limit (3 LSB of the reading, unrounded); C_C 8 units, S3 0.85 um (sized at ss_hot, its worst corner, within 3 %)."""
    s = _sized(["--example"])["sizes"]
    assert (s["units"]["cr"]["w"], s["units"]["cr"]["l"]) == (4.09e-6, 4.09e-6)
    assert s["dc_drawn_error"] == pytest.approx(-0.0384e-15, abs=1e-20)
    assert s["reading_error_limit"]["max"] == pytest.approx(3 * s["lsb_c"], rel=1e-12) and s["warnings"] == []
    assert s["reading_error_limit"]["max"] == pytest.approx(0.1465e-15, rel=2e-4)     # the first value, 146.5 aF
    assert s["n_cc"] == 8 and s["s3_width"] == pytest.approx(0.85e-6)


def test_a_drawn_pair_beyond_the_limit_warns(tmp_path):
    """C_S 194 fF, C_R 200 fF: no rectangle within the rules comes within the 0.142 fF limit; `racer size`
    prints a warning line and sizes.json carries it in `warnings` (exit 0: a warning, not a refusal)."""
    argv = ["--cs", "194f", "--cr", "200f", "--cp", "1p", "--vref", "1.65", "--bits", "12", "--averages-max", "64"]
    p = racer("size", *argv, "--out", str(tmp_path))
    assert p.returncode == 0, p.stderr
    s = json.loads((tmp_path / "sizes.json").read_text())
    assert abs(s["dc_drawn_error"]) > s["reading_error_limit"]["max"]
    assert len(s["warnings"]) == 1 and "reading_error" in s["warnings"][0]
    warned = [ln for ln in p.stdout.splitlines() if ln.startswith("warning")]
    assert len(warned) == 1 and warned[0].endswith(s["warnings"][0])
    assert "**beyond it**" in (tmp_path / "hand_analysis.md").read_text()
