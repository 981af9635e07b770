"""The sign-off of the default example: every check row passes, and the benches used the spec's values."""
import json

import pytest

from racer import spec as specmod


@pytest.fixture(scope="module")
def spec():
    return specmod.load()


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


def test_s3_injection_within_the_sizings_nmos_bound(signoff, records):
    """racer size bounds S3's injection by its nmos alone (eq. 5); the transmission gate stays inside."""
    sizes = json.loads((signoff["sizing"] / "sizes.json").read_text())
    bound = abs(sizes["vx_s3_bound"])
    inj = [r for r in records if r["row"] == "s3_injection" and r["view"] == "schematic"]
    assert len(inj) == len(specmod.load()["corners"])
    for r in inj:
        assert abs(r["value"]) < bound, (r["corner"], r["value"], bound)


def test_extracted_caps_against_the_extracted_netlist(signoff, records):
    """The AC-measured C_S, C_R, C_C of the extracted view (tt) against an independent sum: the kit's
    cmim formula for the drawn units plus the coupling to V_x that kpex wrote into the netlist."""
    sizes = json.loads((signoff["sizing"] / "sizes.json").read_text())
    d = sizes["devices"]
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
