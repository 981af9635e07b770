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


def test_report_carries_the_table_and_the_unmet_list(signoff):
    text = (signoff["cell"] / "signoff.md").read_text()
    for word in ("eq1_error", "delta", "s3_injection", "drc_kit", "lvs", "pex", "UNMET", "mismatch_3pct"):
        assert word in text


def test_s3_injection_within_the_sizings_nmos_bound(signoff, records):
    """racer size bounds S3's injection by its nmos alone (eq. 5); the transmission gate stays inside."""
    sizes = json.loads((signoff["cell"] / "sizes.json").read_text())
    bound = abs(sizes["vx_s3_bound"])
    inj = [r for r in records if r["row"] == "s3_injection" and r["view"] == "schematic"]
    assert len(inj) == 3
    for r in inj:
        assert abs(r["value"]) < bound, (r["corner"], r["value"], bound)
