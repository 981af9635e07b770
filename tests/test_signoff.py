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
    assert (signoff["cell"] / "signoff.md").is_file()


def test_benches_used_the_spec_corners_and_rc_pairs(spec, records):
    sims = [r for r in records if r.get("view") in ("schematic", "extracted") and r["row"] != "pex"]
    assert sims
    for r in sims:
        c = specmod.corner(spec, r["corner"])
        used = r["used"]["corner"]
        for k in ("mos", "cap", "temp", "vdd", "v_cm", "v_ref"):
            assert used[k] == pytest.approx(c[k]) if isinstance(c[k], float) else used[k] == c[k], (r["row"], k)
        if r["view"] == "extracted":
            assert used["rc"] == c["rc"], r["row"]


def test_benches_used_the_spec_conditions_and_limits(spec, records):
    cond = spec["conditions"]
    for r in records:
        if r.get("view") not in ("schematic", "extracted") or r["row"] == "pex":
            continue
        used = r["used"]
        for k in ("edge", "t_phase", "dac_step", "ac_freq"):
            assert used["conditions"][k] == pytest.approx(float(cond[k])), (r["row"], k)
        row = specmod.row(spec, r["row"])
        assert used.get("limit", {}) == (row.get("limit") or {}), r["row"]


def test_monte_carlo_used_the_spec_seed_and_count(spec, records):
    mc = spec["conditions"]["monte_carlo"]
    recs = [r for r in records if r["row"] == "mc_error_sigma"]
    assert len(recs) == 1
    assert recs[0]["used"]["samples"] == mc["samples"] and recs[0]["used"]["seed"] == mc["seed"]


def test_report_carries_the_table_and_the_unmet_list(signoff):
    text = (signoff["cell"] / "signoff.md").read_text()
    for word in ("eq1_error", "delta", "s3_injection", "drc_kit", "lvs", "pex", "UNMET", "mismatch_3pct"):
        assert word in text
