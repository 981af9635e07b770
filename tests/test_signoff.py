"""The sign-off of the default example (the short form: tt, ss_hot, ff_cold): every check row passes,
and the benches used the spec's values."""
import json

import pytest

from racer import spec as specmod

CELL = "racer_core"


@pytest.fixture(scope="module")
def spec(signoff):
    """racer_core's spec over the sign-off's sizing."""
    return specmod.load(CELL, sizes=signoff["sizing"] / "sizes.json")


def devs(sizes):
    return sizes["cells"][CELL]["devices"]


@pytest.fixture(scope="module")
def records(signoff):
    return specmod.load_records(signoff["cell"] / "results")


def test_signoff_passes_every_check_row(spec, signoff, records):
    lines, unmet = specmod.evaluate(spec, records)
    bad = specmod.failures(lines)
    assert not bad, specmod.table(bad) + "\n" + signoff["out"][-3000:]
    assert signoff["rc"] == 0, signoff["out"][-3000:]
    assert (signoff["report"]).is_file()


def test_report_carries_the_table_and_the_unmet_list(signoff):
    text = (signoff["report"]).read_text()
    for word in ("eq1_error", "delta", "s3_injection", "drc_kit", "lvs", "pex", "UNMET", "mismatch_3pct"):
        assert word in text
    assert "short form" in text


def test_s3_injection_within_the_sizings_nmos_bound(signoff, spec, records):
    """racer size bounds S3's injection by its nmos alone (eq. 5); the transmission gate stays inside."""
    sizes = json.loads((signoff["sizing"] / "sizes.json").read_text())
    bound = abs(sizes["cells"][CELL]["figures"]["vx_s3_bound"])
    inj = [r for r in records if r["row"] == "s3_injection" and r["view"] == "schematic"]
    assert sorted(r["corner"] for r in inj) == sorted(specmod.form_corners(spec, "short"))    # tt, ss_hot, ff_cold
    for r in inj:
        assert abs(r["value"]) < bound, (r["corner"], r["value"], bound)


def test_extracted_caps_against_the_extracted_netlist(signoff, records):
    """The AC-measured C_S, C_R, C_C of the extracted view (tt) against an independent sum: the kit's
    cmim formula for the drawn units plus the coupling to V_x that kpex wrote into the netlist."""
    sizes = json.loads((signoff["sizing"] / "sizes.json").read_text())
    d = devs(sizes)
    pex = [r for r in records if r["row"] == "pex"][0]["detail"]["net_coupling_f"]
    ac = [r for r in records if r["row"] == "eq1_error" and r["view"] == "extracted" and r["corner"] == "tt"][0]

    def cmim(w, l):
        return 1.5e-3 * w * l + 4e-11 * 2 * (w + l)
    for key, dev, net in (("c_s", "unit_cs", "PS"), ("c_r", "unit_cr", "PR"), ("c_c", "unit_cc", "VDAC")):
        expect = d[dev]["n"] * cmim(d[dev]["w"], d[dev]["l"]) + pex[net]
        assert ac["detail"][key] == pytest.approx(expect, rel=2e-4), key
    gain = [r for r in records if r["row"] == "gain_error" and r["view"] == "extracted" and r["corner"] == "tt"][0]
    sum_ratio = ((d["unit_cc"]["n"] * cmim(d["unit_cc"]["w"], d["unit_cc"]["l"]) + pex["VDAC"])
                 / (d["unit_cs"]["n"] * cmim(d["unit_cs"]["w"], d["unit_cs"]["l"]) + pex["PS"]))
    # the conversion's gain: the sizing's ratio over the extracted one (eq. 1 holds to ~1e-5 LSB)
    assert gain["value"] == pytest.approx((sizes["c_c"] / sizes["c_s_drawn"]) / sum_ratio - 1, abs=2e-4)


def _rec(records, row, corner, view):
    return [r for r in records if r["row"] == row and r["corner"] == corner and r["view"] == view][0]


def test_delta_over_the_cap_corners_against_the_hand(signoff, spec, records):
    """C_P is the sensor's fixed 1 pF: at cap_bcs / cap_wcs the on-chip caps move 10 % and C_P does not.
    The schematic's delta at those corners against the sizing's hand figures (eq. 4 over the corners)."""
    sizes = json.loads((signoff["sizing"] / "sizes.json").read_text())
    for name in specmod.form_corners(spec, "short"):
        c = specmod.corner(spec, name, sizes)
        hand = {"cap_bcs": sizes["delta_bcs"], "cap_wcs": sizes["delta_wcs"], "cap_typ": sizes["delta"]}[c["cap"]]
        got = _rec(records, "delta", name, "schematic")["value"]
        assert got == pytest.approx(hand, rel=0.005), (name, got, hand)      # junctions: ~0.1 %
    # a cmim C_P (which follows the corner) would have held delta within 0.3 % of typical: it does not
    assert _rec(records, "delta", "ss_hot", "schematic")["value"] > 1.05 * sizes["delta"]
    assert _rec(records, "delta", "ff_cold", "schematic")["value"] < 0.95 * sizes["delta"]


def test_reading_error_extracted_against_the_extracted_caps(signoff, records):
    """The extracted reading against the request, by hand: the drawn units plus kpex's coupling to V_x
    give C_S, C_R and C_C; eq. (1) and the conversion with the sizing's C_C give the reading."""
    sizes = json.loads((signoff["sizing"] / "sizes.json").read_text())
    d = devs(sizes)
    pex = [r for r in records if r["row"] == "pex"][0]["detail"]["net_coupling_f"]

    def cmim(w, l):
        return 1.5e-3 * w * l + 4e-11 * 2 * (w + l)
    c = {k: d[dev]["n"] * cmim(d[dev]["w"], d[dev]["l"]) + pex[net]
         for k, dev, net in (("s", "unit_cs", "PS"), ("r", "unit_cr", "PR"), ("c", "unit_cc", "VDAC"))}
    read = (c["r"] - c["s"]) * sizes["c_c"] / c["c"]
    asked = sizes["inputs"]["c_r"] - sizes["inputs"]["c_s"]
    lsb_c = 2 * sizes["c_c"] / (sizes["sequence"]["gain"] * 2 ** sizes["inputs"]["bits"])
    got = _rec(records, "reading_error", "tt", "extracted")["value"]
    assert got == pytest.approx(read - asked, abs=0.06 * lsb_c)
    assert got < _rec(records, "reading_error", "tt", "schematic")["value"] < 0    # the wiring costs


def test_drawn_pair_spread_against_the_hand(signoff, records):
    """The Monte Carlo's spread of the drawn pair and its share of dice missing the 3 % row, against the
    kit's matching by hand (1 %/sqrt(um2) per unit, four units a cap) and the drawn ratio."""
    import math
    sizes = json.loads((signoff["sizing"] / "sizes.json").read_text())
    d = devs(sizes)
    sig = math.hypot(*(d[k]["n"] ** 0.5 * d[k]["c"] * 0.01 / (d[k]["w"] * 1e6) for k in ("unit_cs", "unit_cr")))
    mu = sizes["dc_drawn"] / sizes["c_s_drawn"]
    s = sig / sizes["c_s_drawn"]
    phi = lambda x: 0.5 * (1 + math.erf(x / math.sqrt(2)))
    hand = phi((0.027 - mu) / s) + 1 - phi((0.033 - mu) / s)
    mc = _rec(records, "mc_dc_miss", "tt", "schematic")
    assert 0.5 * hand < mc["value"] < 2 * hand, (mc["value"], hand)       # 20 samples: a factor-2 band
    assert 0.5 * sig < _rec(records, "mc_dc_sigma", "tt", "schematic")["value"] < 2 * sig
