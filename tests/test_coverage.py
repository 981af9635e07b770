"""The brief's coverage table (cells/coverage.yaml, library.yaml's `coverage:`) held against the brief: every
item of ../shared/brief/racer_brief.yaml has one line, every row and test a line names exists, and what is
not built stands in the one unmet list that `racer spec --cell all` (and so CI) prints, with what it waits for."""
import copy
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, SHARED, example_sizes, racer
from racer import cells, coverage
from racer import spec as specmod
from racer.errors import RacerInputError

BRIEF = SHARED / "brief" / "racer_brief.yaml"


@pytest.fixture(scope="module")
def brief():
    assert BRIEF.is_file(), f"the brief must lie beside the project: {BRIEF}"
    return specmod.read_yaml(BRIEF)


@pytest.fixture(scope="module")
def table():
    t = coverage.load()
    assert t is not None, "cells/library.yaml names the coverage table (coverage:)"
    return t


def test_every_brief_item_has_one_line(brief, table):
    """Each item of the brief (a section's key, a list's element, a binding row's id) has its line, no line
    names an item the brief does not hold, and the sections left out say why."""
    assert table["brief"] == brief["brief"]
    missing, extra, stray = coverage.against_brief(table, brief)
    assert missing == [], f"brief items with no line in the coverage table: {missing}"
    assert extra == [], f"lines of no brief item: {extra}"
    assert stray == [], f"'outside' names no section of the brief: {stray}"
    # the sections the issue names are itemised, not left outside
    items = coverage.brief_items(brief)
    for sec in ("sizing_tool", "readout", "first_release_views", "binding_rows", "planted_faults", "ci"):
        assert sec not in table["outside"] and any(i.startswith(sec + "/") for i in items), sec
    assert {i.split("/")[1] for i in items if i.startswith("ci/")} == set(brief["ci"])
    assert [i for i in items if i.startswith("sizing_tool/hand_analysis/")] == [
        f"sizing_tool/hand_analysis/{e}" for e in brief["sizing_tool"]["hand_analysis"]]


@pytest.mark.parametrize("made_up, item", [
    (lambda b: b["readout"]["parts"].append("made_up_part"), "readout/parts/made_up_part"),
    (lambda b: b["first_release_views"].append("made-up view"), "first_release_views/made-up view"),
    (lambda b: b["binding_rows"].append({"id": "made_up_row", "figure": "< 1"}), "binding_rows/made_up_row"),
    (lambda b: b["planted_faults"].append("made_up_fault"), "planted_faults/made_up_fault"),
    (lambda b: b["ci"].update(made_up_rule="every run twice"), "ci/made_up_rule"),
    (lambda b: b["sizing_tool"]["hand_analysis"].append("eq11"), "sizing_tool/hand_analysis/eq11"),
    (lambda b: b.update(made_up_section={"a": 1}), "made_up_section/a"),
    (lambda b: b.update(made_up_word="x"), "made_up_word"),
])
def test_a_made_up_brief_item_fails(brief, table, made_up, item):
    b = copy.deepcopy(brief)
    made_up(b)
    missing, extra, stray = coverage.against_brief(table, b)
    assert missing == [item] and extra == [] and stray == []


def test_an_item_the_brief_no_longer_holds_fails(brief, table):
    b = copy.deepcopy(brief)
    b["readout"]["parts"].remove("sar")
    assert coverage.against_brief(table, b)[1] == ["readout/parts/sar"]


def test_every_named_row_and_test_exists(table):
    """The table checks itself when loaded (racer spec exits 2 otherwise); the same, said here directly."""
    rows = {c: {r["id"]: r for r in specmod.load(c, sizes=example_sizes())["rows"]} for c in cells.names()}
    for item, e in table["items"].items():
        for ref in e.get("proven", []) + ([e["row"]] if "row" in e else []):
            if "::" in ref:
                path, name = ref.split("::")
                assert re.search(rf"^def {name}\(", (ROOT / path).read_text(), re.M), (item, ref)
            else:
                cell, rid = ref.split("/")
                assert rid in rows[cell], (item, ref)
                if ref in e.get("proven", []):            # a row that proves: measured, and not marked unmet
                    assert rows[cell][rid]["measured_by"] and not rows[cell][rid].get("unmet"), (item, ref)


@pytest.mark.parametrize("edit, words", [
    (lambda t: t["items"]["readout/topology"]["proven"].append("racer_comp/no_such_row"), "not a row"),
    (lambda t: t["items"]["readout/topology"]["proven"].append("tests/test_comp.py::test_no_such_test"), "does not exist"),
    (lambda t: t["items"]["readout/topology"]["proven"].append("tests/no_such_file.py::test_x"), "does not exist"),
    (lambda t: t["items"]["readout/topology"]["proven"].append("loop_gain"), "neither a row"),
    (lambda t: t["items"]["readout/parts/sar"].update(proven=["racer_core/resolution"]), "either proven"),
    (lambda t: t["items"].update({"readout/parts/sar": {"proven": ["racer_core/resolution"]}}), "measured by nothing"),
    (lambda t: t["items"].update({"readout/parts/sar": {"proven": ["racer_core/delta"]}}), "marked unmet"),
    (lambda t: t["items"].update({"readout/parts/sar": {"waits": "later, when someone builds it"}}), "names the issue"),
    (lambda t: t["items"].update({"readout/parts/sar": {"waits": "issue 21: the SAR in the loop", "row": "racer_core/sar"}}),
     "not a row"),
    (lambda t: t["items"].update({"readout/parts/sar": {}}), "a mapping of"),
    (lambda t: t["items"].update({"readout/parts/sar": {"waits": "issue 21: the SAR in the loop", "by": "me"}}),
     "a mapping of"),
    (lambda t: t["items"]["readout/topology"].update(proven=[]), "lists the rows and tests"),
    (lambda t: t.update(outside={"next_release": "later"}), "outside"),
])
def test_a_broken_table_is_a_one_line_error(table, edit, words):
    t = copy.deepcopy(table)
    edit(t)
    with pytest.raises(RacerInputError, match=words) as e:
        coverage.check(t)
    assert "\n" not in str(e.value)


def test_what_the_readout_lacks_waits_and_is_said_so(brief, table):
    """Honest coverage: the parts, cycle, sequences and views that no cell builds yet, every binding row
    (nothing measures them) and every planted fault of the brief (they count on the real readout only,
    although racer_core's spec claims each on its own layout or on benches with ideal stand-ins) wait,
    each naming its issue."""
    items = table["items"]
    must_wait = (["readout/parts/sar", "readout/parts/dac", "first_release_views/LEF",
                  "first_release_views/Verilog-A model", "first_release_views/datasheet"]
                 + [f"readout/calibration_cycle/{c}" for c in brief["readout"]["calibration_cycle"]]
                 + [f"readout/switching_sequences/{s}" for s in brief["readout"]["switching_sequences"]]
                 + [f"binding_rows/{b['id']}" for b in brief["binding_rows"]]
                 + [f"planted_faults/{f}" for f in brief["planted_faults"]])
    for item in must_wait:
        assert "waits" in items[item] and re.match(r"issue \d+", items[item]["waits"]), item
    core = specmod.load(cells.top(), sizes=example_sizes())
    claimed = set(core.get("planted_faults") or {})
    assert set(brief["planted_faults"]) <= claimed          # claimed today on racer_core alone: still waiting
    for b in brief["binding_rows"]:                           # each waits on its row, which the list prints
        assert items[f"binding_rows/{b['id']}"]["row"] == f"{cells.top()}/{b['id']}"
    n = coverage.counts(table)
    assert sum(n.values()) == len(coverage.brief_items(brief)) - sum(
        1 for i in coverage.brief_items(brief) if i.split("/")[0] in table["outside"])
    assert n["not built"] == len(coverage.unbuilt(table)) >= len(must_wait)


def test_the_unmet_list_says_each_unbuilt_item_with_what_it_waits_for(table):
    spec = specmod.load(cells.top(), sizes=example_sizes())
    lines, unmet = specmod.evaluate(spec, [])
    items = specmod.unbuilt(cells.names())
    assert items == coverage.unbuilt(table) and items
    text = specmod.unmet_text(specmod.unmet_rows(spec, unmet, lines), items)
    assert text.count("UNMET") == 1                                  # one list
    assert text.startswith(f"UNMET ({len(unmet)} row(s) not met, {len(items)} item(s) of the brief not built)")
    for item, e in items:
        assert text.count(f"brief item {item} ") + text.count(f"brief item {item}:") == 1, item
        assert e["waits"] in text, item
    for b in ("resolution", "calibrated_residual", "mismatch_3pct", "dac_sign"):   # the row and its item, one line
        line = next(ln for ln in text.splitlines() if f"/{b} (binding)" in ln)
        assert f"brief item binding_rows/{b} not built: waits for issue" in line
    # one cell's list holds no item of the brief; nor does a list with nothing in it say more than none
    assert specmod.unbuilt([cells.top()]) == [] or len(cells.names()) == 1
    assert specmod.unmet_text([], []) == "UNMET: none\n"


def test_after_the_release_an_unbuilt_item_fails():
    spec = dict(specmod.load(cells.top(), sizes=example_sizes()), released=True)
    items = specmod.unbuilt(cells.names())
    assert specmod.gate(spec, [], [], items) == 1
    assert specmod.gate(spec, [], [], []) == 0
    assert specmod.gate(dict(spec, released=False), [], [], items) == 0       # before it: printed only


def test_spec_all_prints_every_unbuilt_item_with_the_unmet_rows(signoff, table):
    """`racer spec --cell all` (what .ci/run prints, and the sign-off report's list) holds every row not met
    and every item of the brief not built, each with what it waits for, in one list."""
    p = racer("spec", "--cell", "all", build=signoff["build"])
    assert p.returncode == 0, p.stderr[-2000:]
    text = p.stdout[p.stdout.index("UNMET ("):]
    assert p.stdout.count("UNMET (") == 1
    for item, e in coverage.unbuilt(table):
        assert item in text and e["waits"] in text, item
    for rid in ("resolution", "calibrated_residual", "mismatch_3pct", "dac_sign", "delta"):
        assert f"{cells.top()}/{rid} (" in text, rid
    one = racer("spec", "--cell", cells.top(), "--unmet-only", build=signoff["build"])
    assert one.returncode == 0 and "brief item" not in one.stdout


def test_the_signoff_report_and_verdict_carry_the_one_list(signoff, monkeypatch):
    """The sign-off's verdict counts the items not built beside the rows, and its report's unmet list is the
    one `racer spec --cell all` prints (built here from the sign-off's records; no tool runs)."""
    from racer import sensors
    from racer import signoff as signoffmod
    monkeypatch.setenv("RACER_BUILD", str(signoff["build"]))
    monkeypatch.setattr(signoffmod, "tool_versions", lambda: {})
    monkeypatch.setattr(signoffmod, "_git", lambda *argv: None)
    names = cells.names()
    specs = {n: specmod.load(n) for n in names}
    results = {n: specmod.evaluate(specs[n], specmod.load_records(signoff["build"] / n / "results")) for n in names}
    items = specmod.unbuilt(names)
    verdict = signoffmod._verdict(specs, results, [], True, items)
    assert verdict.startswith("VERDICT: PASS") and f"{len(items)} item(s) of the brief not built" in verdict
    released = {n: dict(s, released=True) for n, s in specs.items()}
    assert f"{len(items)} item(s) of the brief not built after the release" in signoffmod._verdict(
        released, results, [], True, items)
    report = signoffmod._report(specs, results, [], 1.0, verdict, 1, "short", sensors.example(), items)
    body = report[report.index("## Unmet list"):report.index("## Tools")]
    rows = [u for n in names for u in specmod.unmet_rows(specs[n], results[n][1], results[n][0])]
    want = specmod.unmet_text(rows, items)
    assert want.strip() in body and body.count("UNMET (") == 1
    for item, e in items:
        assert item in body and e["waits"] in body, item


def test_a_broken_coverage_table_stops_racer_spec_in_one_line(signoff, tmp_path):
    lib = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", lib, ignore=shutil.ignore_patterns("__pycache__"))
    f = lib / "coverage.yaml"
    f.write_text(f.read_text().replace("readout/parts/sar:\n    waits:", "readout/parts/sar:\n    proven: [x]\n    w:"))
    env = dict(os.environ, RACER_CELLS=str(lib), RACER_BUILD=str(signoff["build"]))
    p = subprocess.run([sys.executable, "-m", "racer.cli", "spec", "--cell", "all"], capture_output=True, text=True,
                       env=env, cwd=ROOT, stdin=subprocess.DEVNULL)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert "readout/parts/sar" in p.stderr and "coverage" in p.stderr


def test_ci_stops_the_tests_within_the_briefs_minutes(brief):
    """.ci/run stops the test command before the brief's CI minutes run out (set-up and the tables after it
    take the rest); the spec's ci_minutes_max is the brief's (tests/test_spec.py)."""
    ci = (ROOT / ".ci" / "run").read_text()
    m = re.search(r"timeout\s+(?:--signal=\w+\s+)?(\d+)m\b", ci)
    assert m, ".ci/run bounds the test command with timeout"
    assert int(m.group(1)) < brief["ci"]["minutes_max"]
