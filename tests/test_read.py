"""racer read against the paper's own arithmetic: every number comes from
tests/cases/paper_tables.json (parsed from docs/refs by `make paper-tables`), none is typed in.

A printed cell is good to half a unit in its last digit (racer.paper.half_unit); a figure made from
printed cells is good to the sum of their relative halves (first order), which is the "table's
rounding" each comparison below allows and no more."""
import json
import math

import pytest

from conftest import ROOT, racer
from racer import paper, read, sequences

TABLES = json.loads(paper.TABLES_JSON.read_text())
T1 = TABLES["table_i"]["capacitors"]
T3 = TABLES["table_iii"]["parameters"]
COLS = paper.column_data(TABLES["table_ii"])
IDS = [f"{c['circuit']}-{c['capacitors']}" for c in COLS]
VREF = T3["reference_voltage_v_ref"]["value"]
BITS = T3["digital_to_analog_converter"]["value"]


def rel(text):
    """Relative rounding of a printed cell."""
    return paper.half_unit(text) / abs(float(text))


def ratio_of(col):
    """C_C/C that makes the column's +meas row consistent: dC/C = (V_DAC / V_ref)(C_C / C), eq. (2);
    with its relative rounding."""
    v, vt = col["plus"]["v_dac"]
    d, dt = col["plus"]["dc_c"]
    return d / 100 * VREF / v, rel(vt) + rel(dt)


def read_json(*argv):
    p = racer("read", *argv, "--json")
    assert p.returncode == 0 and not p.stderr, p.stderr
    return json.loads(p.stdout)


# ----------------------------------------------------------------------------------- Table III

def test_table_iii_lsb_is_two_vref_over_2_to_the_bits():
    """1 LSB of a DAC spanning -V_ref..+V_ref: 2 x 5 V / 2^12 = 2.441 mV, printed as 2.44 mV."""
    lsb = T3["1_lsb"]
    number = lsb["text"].split()[0]
    assert T3["successive_approximation_register"]["value"] == BITS
    assert abs(2 * VREF / 2 ** BITS - lsb["value"]) <= paper.half_unit(number) * lsb["value"] / float(number)
    r = read_json("--vdac", "0", "--vref", VREF, "--ratio", "1", "--bits", BITS, "--meas", "plus")
    assert r["lsb_v"] == 2 * VREF / 2 ** BITS and r["delta_v"] == r["lsb_v"] / 2


def test_size_lsb_is_table_iii():
    p = racer("size", "--pdk", "none", "--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", VREF,
              "--bits", BITS, "--json")
    assert p.returncode == 0, p.stderr
    d = json.loads(p.stdout)
    assert d["lsb_v"] == pytest.approx(T3["1_lsb"]["value"], rel=5e-3)
    assert d["sizes"]["cells"] == {} and d["sizes"]["units"] is None and d["s3_width"] is None   # no kit: nothing drawn


# ------------------------------------------------------------------------------------ Table II

@pytest.mark.parametrize("col", COLS, ids=IDS)
def test_ratio_is_c_c2_over_c_s(col):
    """The recovered C_C/C is Table I's C_C2 area over C_S's (848/2120 ~ 0.40, 848/620 ~ 1.37), within
    the rounding; C_C1 and C_C3 are far off."""
    r, r_rel = ratio_of(col)
    areas = {k: T1[k]["area_um2"] for k in ("C_C1", "C_C2", "C_C3")}
    c = T1[f"C_S_{col['capacitors']}"]["area_um2"]
    assert min(areas, key=lambda k: abs(areas[k] / c - r)) == "C_C2"
    assert abs(areas["C_C2"] / c - r) <= r * r_rel, (r, areas["C_C2"] / c)


@pytest.mark.parametrize("meas", ["plus", "minus"])
@pytest.mark.parametrize("col", COLS, ids=IDS)
def test_read_back_table_ii(col, meas):
    """racer read on the column's V_DAC (as printed, sign as read) with the column's C_C/C gives the
    tabulated dC/C: same sign, within the rounding of the four printed cells it rests on."""
    r, r_rel = ratio_of(col)
    v, vt = col[meas]["v_dac"]
    d, dt = col[meas]["dc_c"]
    out = read_json("--vdac", vt, "--vref", VREF, "--ratio", repr(r), "--meas", meas)
    assert out["sequence"] == read.MEAS[meas] and out["v_dac"] == v
    got = out["dc_c"] * 100
    assert math.copysign(1, got) == math.copysign(1, d), (got, dt)
    assert abs(got - d) <= abs(d) * (r_rel + rel(vt)) + paper.half_unit(dt), (got, dt)
    g = sequences.gain(read.MEAS[meas])
    assert out["cr_minus_cs_over_c"] == pytest.approx(out["dc_c"] / g, rel=1e-12)


@pytest.mark.parametrize("meas", ["plus", "minus"])
@pytest.mark.parametrize("col", COLS, ids=IDS)
def test_std_dev_rows_agree(col, meas):
    """Table II's std. dev. in % is its std. dev. in LSB read through eq. (2) (1 LSB = 2 V_ref / 2^bits)."""
    r, r_rel = ratio_of(col)
    s_lsb, st_lsb = col[meas]["v_dac_std"]
    s_pct, st_pct = col[meas]["dc_c_std"]
    got = read.reading(s_lsb * 2 * VREF / 2 ** BITS, VREF, r, read.MEAS[meas], bits=BITS)["dc_c"] * 100
    assert abs(got - s_pct) <= got * (r_rel + rel(st_lsb)) + paper.half_unit(st_pct), (got, st_pct)


def test_error_bar_eq9(capsys):
    """eq. (9) for C_large: (4 dV / V_ref)(C_C/C), dV = 1/2 LSB, i.e. 2 LSB / V_ref x C_C/C."""
    col = COLS[0]
    r, _ = ratio_of(col)
    out = read_json("--vdac", col["plus"]["v_dac"][1], "--vref", VREF, "--ratio", repr(r), "--bits", BITS,
                    "--meas", "plus")
    lsb = 2 * VREF / 2 ** BITS
    assert out["dc_c_error"] == pytest.approx(2 * lsb / VREF * r, rel=1e-12)
    assert out["dc_c_error"] == pytest.approx(2 * T3["1_lsb"]["value"] / VREF * r, rel=5e-3)   # Table III's LSB
    assert out["cr_minus_cs_over_c_error"] == out["dc_c_error"]
    with capsys.disabled():
        print(f"\neq. (9) error bar, {IDS[0]}: +-{out['dc_c_error'] * 100:.4f} % "
              f"(tabulated std. dev. {col['plus']['dc_c_std'][1]} % / {col['minus']['dc_c_std'][1]} %)")


def test_resolution_of_table_iii_is_eq9_on_c_c2():
    """eq. (9) in farads is (4 dV / V_ref) C_C, whatever C: over C_C2's whole range it is within
    Table III's resolution (<= 0.05 fF)."""
    lo, hi = T1["C_C2"]["range"]
    for cc in (lo, hi):
        out = read_json("--vdac", "0", "--vref", VREF, "--cc", repr(cc), "--c", repr(T1["C_S_large"]["range"][0]),
                        "--meas", "plus")
        assert out["cr_minus_cs_error"] == pytest.approx(4 * VREF / 2 ** BITS / VREF * cc, rel=1e-12)
        assert out["cr_minus_cs_error"] <= T3["resolution"]["value"]


# ------------------------------------------------------------------------------- the command

def test_code_reading():
    n = 2 ** (BITS - 1)
    assert read_json("--code", n, "--vref", VREF, "--ratio", "1", "--sequence", "5")["v_dac"] == 0
    assert read_json("--code", 0, "--vref", VREF, "--ratio", "1", "--sequence", "5")["v_dac"] == -VREF
    out = read_json("--code", n + 106, "--vref", VREF, "--ratio", "0.4", "--bits", BITS, "--sequence", "5")
    assert out["v_dac"] == pytest.approx(VREF * (2 * (n + 106) / 2 ** BITS - 1), rel=1e-12)
    assert out["code"] == n + 106


def test_farads_with_c():
    out = read_json("--vdac=-0.418", "--vref", VREF, "--cc", "34f", "--c", "85f", "--meas", "minus")
    assert out["ratio_cc_c"] == pytest.approx(0.4) and out["c_c"] == pytest.approx(34e-15)
    assert out["cr_minus_cs"] == pytest.approx(out["cr_minus_cs_over_c"] * 85e-15)
    assert out["cr_minus_cs"] > 0                    # -meas: a negative V_DAC is C_R > C_S (g = -1)
    same = read_json("--vdac=-0.418", "--vref", VREF, "--ratio", "0.4", "--c", "85f", "--meas", "minus")
    assert same["cr_minus_cs"] == pytest.approx(out["cr_minus_cs"]) and same["c_c"] == pytest.approx(34e-15)


def test_no_sequence_is_asked_for():
    """No default sequence: C_R - C_S is the reading over g, and racer size's 9 (g = 2) read as the paper's
    5 (g = 1) would come out twice too large. Without --sizes, --sequence or --meas: one line asking for
    one, exit 2, nothing on stdout."""
    p = racer("read", "--vdac", "0.258", "--vref", VREF, "--ratio", "0.4")
    assert p.returncode == 2 and not p.stdout and "Traceback" not in p.stderr, p.stderr
    lines = p.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("racer read: error: "), p.stderr
    for word in ("--sequence N", "1, 6 or 9", "1..10", "--sizes FILE"):
        assert word in lines[0], (word, lines[0])
    assert racer("read", "--vdac", "0.258", "--vref", VREF, "--ratio", "0.4", "--json").returncode == 2


def test_the_papers_text_is_said_explicitly():
    """The paper's text and Table II's +meas are sequence 5, said as --meas plus or --sequence 5; racer
    size's 9 reads the same dC/C and half the C_R - C_S."""
    out = read_json("--vdac", "0.258", "--vref", VREF, "--ratio", "0.4", "--meas", "plus")
    assert out["sequence"] == sequences.TEXT_SEQUENCE == read.MEAS["plus"] and out["gain"] == 1
    assert read_json("--vdac", "0.258", "--vref", VREF, "--ratio", "0.4", "--sequence", "5") == out
    nine = read_json("--vdac", "0.258", "--vref", VREF, "--ratio", "0.4", "--sequence", "9")
    assert nine["dc_c"] == out["dc_c"] and nine["cr_minus_cs_over_c"] == out["dc_c"] / 2


def test_human_output_is_a_table():
    col = COLS[4]
    r, _ = ratio_of(col)
    p = racer("read", "--vdac", col["minus"]["v_dac"][1], "--vref", VREF, "--ratio", f"{r:.4f}", "--meas", "minus")
    assert p.returncode == 0 and not p.stderr, p.stderr
    for word in ("sequence 1", "g = -1", "V_DAC", "C_C/C", "dC/C, eq. (2)/(8) as read", "error bar, eq. (9)",
                 "(C_R - C_S)/C"):
        assert word in p.stdout, (word, p.stdout)
    assert len(p.stdout.splitlines()) <= 12


V0 = ["--vref", "5", "--ratio", "0.4"]
V = [*V0, "--sequence", "9"]                 # every case but the sequence's: only its own flaw is bad
BAD = [
    ("no-reading", V),
    ("no-sequence", ["--vdac", "0", *V0]),
    ("no-sequence-code", ["--code", "2048", *V0]),
    ("vdac-and-code", ["--vdac", "0.1", "--code", "2048", *V]),
    ("code-too-big", ["--code", "4096", *V]),
    ("code-negative", ["--code", "-1", *V]),
    ("code-one-bit", ["--code", "2", "--bits", "1", *V]),
    ("code-not-integer", ["--code", "12.5", *V]),
    ("vdac-above-vref", ["--vdac", "5.1", *V]),
    ("vdac-below-minus-vref", ["--vdac=-6", *V]),
    ("vdac-word", ["--vdac", "half", *V]),
    ("vdac-space", ["--vdac", "0.1 V", *V]),
    ("vdac-wrong-unit", ["--vdac", "1fF", *V]),
    ("vref-zero", ["--vdac", "0", "--vref", "0", "--ratio", "0.4", "--sequence", "9"]),
    ("vref-negative", ["--vdac", "0", "--vref=-5", "--ratio", "0.4", "--sequence", "9"]),
    ("vref-missing", ["--vdac", "0", "--ratio", "0.4", "--sequence", "9"]),
    ("ratio-zero", ["--vdac", "0", "--vref", "5", "--ratio", "0", "--sequence", "9"]),
    ("ratio-negative", ["--vdac", "0", "--vref", "5", "--ratio", "-0.4", "--sequence", "9"]),
    ("ratio-nan", ["--vdac", "0", "--vref", "5", "--ratio", "nan", "--sequence", "9"]),
    ("ratio-missing", ["--vdac", "0", "--vref", "5", "--sequence", "9"]),
    ("ratio-and-cc", ["--vdac", "0", *V, "--cc", "34f", "--c", "85f"]),
    ("cc-without-c", ["--vdac", "0", "--vref", "5", "--cc", "34f", "--sequence", "9"]),
    ("cc-zero", ["--vdac", "0", "--vref", "5", "--cc", "0", "--c", "85f", "--sequence", "9"]),
    ("c-negative", ["--vdac", "0", "--vref", "5", "--cc", "34f", "--c=-85f", "--sequence", "9"]),
    ("sequence-0", ["--vdac", "0", *V0, "--sequence", "0"]),
    ("sequence-11", ["--vdac", "0", *V0, "--sequence", "11"]),
    ("sequence-word", ["--vdac", "0", *V0, "--sequence", "five"]),
    ("sequence-and-meas", ["--vdac", "0", *V0, "--sequence", "5", "--meas", "plus"]),
    ("meas-unknown", ["--vdac", "0", *V0, "--meas", "zero"]),
    ("bits-0", ["--vdac", "0", *V, "--bits", "0"]),
    ("bits-21", ["--vdac", "0", *V, "--bits", "21"]),
    ("bits-word", ["--vdac", "0", *V, "--bits", "twelve"]),
]


@pytest.mark.parametrize("argv", [a for _, a in BAD], ids=[i for i, _ in BAD])
def test_bad_input(argv):
    p = racer("read", *argv)
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert "Traceback" not in p.stderr and not p.stdout
    lines = p.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("racer read: error: "), p.stderr


# ---------------------------------------------------------------------------- the sized design

def test_read_with_the_sized_design(tmp_path):
    """--sizes takes V_ref, bits, C_C, C_S and the sequence of a sizing: the code nearest eq. (1)'s V_DAC
    (drawn caps, sequence 9: g = 2) reads back the drawn C_R - C_S within the eq. (9) bar."""
    p = racer("size", "--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "12",
              "--out", str(tmp_path))
    assert p.returncode == 0, p.stderr
    s = json.loads((tmp_path / "sizes.json").read_text())
    code = round((s["v_dac_eq1_drawn"] / 1.65 + 1) * 2 ** 12 / 2)
    r = read_json("--sizes", tmp_path / "sizes.json", "--code", code)
    assert r["gain"] == 2 and r["sequence"] == 9 and r["bits"] == 12 and r["v_ref"] == 1.65
    assert r["ratio_cc_c"] == pytest.approx(s["c_c"] / s["c_s_drawn"], rel=1e-12)
    assert r["c"] == s["c_s_drawn"] and r["c_c"] == s["c_c"]
    assert abs(r["cr_minus_cs"] - s["dc_drawn"]) <= s["eq9_c_error"]
    assert r["cr_minus_cs_error"] == pytest.approx(s["eq9_c_error"], rel=1e-9)      # eq. (9), over g
    # a flag given as well wins over the sizing's
    r6 = read_json("--sizes", tmp_path / "sizes.json", "--code", code, "--sequence", "6")
    assert r6["gain"] == 1
    rm = read_json("--sizes", tmp_path / "sizes.json", "--code", code, "--meas", "minus")
    assert rm["sequence"] == 1 and rm["cr_minus_cs"] == pytest.approx(-2 * r["cr_minus_cs"], rel=1e-12)
    bad = racer("read", "--sizes", tmp_path, "--code", "1")
    assert bad.returncode == 2 and len(bad.stderr.strip().splitlines()) == 1
