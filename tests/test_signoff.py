"""The sign-off of the default example: every check row passes, and the benches used the spec's values."""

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
