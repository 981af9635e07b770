"""The project's spec held against the user's brief, and every spec gate at its edges."""
import copy
import re

import pytest
import yaml

from conftest import SHARED, example_sizes, racer
from racer import cells, paths
from racer import spec as specmod
from racer.errors import RacerInputError


BRIEF = SHARED / "brief" / "racer_brief.yaml"


def _raw(cell=None):
    """A cell's spec as written (limits unevaluated) with the library's keys, as load() validates it."""
    lib = cells.library()
    raw = specmod.read_yaml(cells.spec_path(cell or cells.top()))
    return dict(raw, tokens=lib["tokens"], corners=lib["corners"], released=bool(lib.get("released")),
                forms=lib["forms"])


@pytest.fixture(scope="module")
def brief():
    assert BRIEF.is_file(), f"the brief must lie beside the project: {BRIEF}"
    return specmod.read_yaml(BRIEF)


@pytest.fixture(scope="module")
def sizes():
    return example_sizes()


@pytest.fixture(scope="module")
def spec(sizes):
    """racer_core's spec, its limits evaluated over the default example's sizing."""
    return specmod.load(sizes=sizes)


def test_every_brief_row_is_a_binding_row(brief, spec):
    for b in brief["binding_rows"]:
        r = specmod.row(spec, b["id"])
        assert r["kind"] == "binding", b["id"]
        assert r.get("brief") == b["figure"], f"{b['id']}: the brief's figure must stand beside the row"
        if "conditions" in b:
            assert r.get("conditions") == b["conditions"], b["id"]


def test_limits_equal_the_brief(brief, spec):
    """A limit never changes (the brief: no limit is revised): every binding row carries the brief's
    limit as it stands, and no row of any cell carries a revision."""
    for b in brief["binding_rows"]:
        r = specmod.row(spec, b["id"])
        blim = {k: v for k, v in (b.get("limit") or {}).items() if k != "unit"}
        if "unit" in (b.get("limit") or {}):
            assert r["unit"] == b["limit"]["unit"], b["id"]
        want = blim
        if want:
            assert set(r["limit"]) == set(want), f"{b['id']}: limit keys {set(r['limit'])}, the brief's {set(want)}"
        for k, v in want.items():
            assert float(r["limit"][k]) == float(v), f"{b['id']}.{k}: differs from the brief"
            assert r["limit_expr"][k] == v, f"{b['id']}.{k}: the brief's figure is a number, not an expression"
    for c in cells.names():
        for r in specmod.load(c, sizes=example_sizes())["rows"]:
            assert "revised" not in r, (c, r["id"])


def test_a_revised_limit_is_refused(tmp_path):
    """A `revised:` entry (an eased limit with its old figure) is bad input, one line, in every cell's spec."""
    for c in cells.names():
        raw = _raw(c)
        rid = {"racer_core": "delta", "racer_comp": "delta_loaded"}.get(c, raw["rows"][0]["id"])
        r = next(x for x in raw["rows"] if x["id"] == rid)
        r["revised"] = {"was": dict(r["limit"]), "reason": "eased once when the benches changed their C_P " * 3}
        with pytest.raises(RacerInputError, match="a limit never changes: no 'revised:' entry"):
            specmod.validate(raw)
        f = tmp_path / f"{c}.yaml"
        f.write_text(yaml.safe_dump({k: v for k, v in raw.items() if k not in specmod.LIBRARY_KEYS}, sort_keys=False))
        with pytest.raises(RacerInputError, match=f"row {rid}: a limit never changes"):
            specmod.load(path=f, sizes=example_sizes())


# the limits first written, restored (each was eased once), and marked unmet: the design misses them yet
RESTORED = {"racer_core": {"delta": {"min": "0.9 * delta", "max": "1.05 * delta"}},
            "racer_comp": {"delta_loaded": {"min": "0.9 * delta", "max": "1.05 * delta"},
                           "i_quiescent": {"max": 200e-6},
                           # its band restored (1 kHz up, tests/cases/limits_example.yaml conditions), its limit as
                           # first written
                           "noise_frozen": {"max": "sig(sqrt(k_b * (temp_max + 273.15) / c_total * (1 + comp_noise_ratio**2)), 3)"}}}


def test_restored_limits_carry_unmet_with_their_first_limits(sizes):
    """delta (racer_core), delta_loaded and i_quiescent (racer_comp) got their first limits back: 0.9x..1.05x
    the sized delta (0.1283..0.1497 for the example) and 200 uA, and noise_frozen its first band; each is a
    check row marked `unmet:` with why, and no other row is."""
    for c in cells.names():
        spec = specmod.load(c, sizes=sizes)
        marked = {r["id"] for r in spec["rows"] if r.get("unmet")}
        assert marked == set(RESTORED.get(c, {})), c
        for rid, first in RESTORED.get(c, {}).items():
            r = specmod.row(spec, rid)
            assert r["kind"] == "check" and len(r["unmet"]) > 100 and r.get("reason"), (c, rid)
            assert r["limit_expr"] == first, (c, rid)
            if "delta" in rid:
                assert r["limit"]["min"] == pytest.approx(0.9 * sizes["delta"], rel=1e-12)
                assert r["limit"]["max"] == pytest.approx(1.05 * sizes["delta"], rel=1e-12)
                assert (round(r["limit"]["min"], 4), round(r["limit"]["max"], 4)) == (0.1283, 0.1497)
                assert specmod.limit_text(r) == f"{0.9 * sizes['delta']:g} .. {1.05 * sizes['delta']:g}"
            elif rid == "noise_frozen":
                assert r["limit"] == {"max": 140e-6}
            else:
                assert r["limit"] == {"max": 200e-6}
        # racer spec prints the limits that follow the sizing: the expression and its value
        lim = "\n".join(specmod.limits(spec))
        for rid, first in RESTORED.get(c, {}).items():
            if specmod.follows(specmod.row(spec, rid)) and "delta" in rid:
                assert f"{rid}: min 0.9 * delta = 0.12832; max 1.05 * delta = 0.1497" in lim, lim
            elif specmod.follows(specmod.row(spec, rid)):
                assert f"{rid}: max " in lim and "= 140 uV" in lim, lim


def test_a_miss_of_an_unmet_row_stands_in_the_unmet_list_with_its_best_figure(spec):
    """A check row marked unmet that misses reads UNMET and stands in the unmet list with its worst
    measurement (the figure that decides), the gate stays open; a row not marked still fails."""
    recs = _passing_records(spec)
    lo = specmod.row(spec, "delta")["limit"]["min"]
    for x in recs:
        if x["row"] == "delta" and x["view"] == "extracted" and x["corner"] in ("ss_hot", "ff_cold"):
            x["value"] = {"ss_hot": lo - 0.001, "ff_cold": lo - 0.0015}[x["corner"]]
    lines, unmet = specmod.evaluate(spec, recs)
    assert not specmod.failures(lines) and specmod.gate(spec, lines, unmet) == 0
    assert [ln["corner"] for ln in lines if ln["row"] == "delta" and ln["verdict"] == "unmet"] == ["ss_hot", "ff_cold"]
    assert "delta" in unmet
    best = specmod.best_figure(specmod.row(spec, "delta"), lines)
    assert best == (pytest.approx(lo - 0.0015), "ff_cold", "extracted")
    text = specmod.unmet_text(specmod.unmet_rows(spec, unmet, lines))
    assert "racer_core/delta (check)" in text and "(ff_cold, extracted" in text and "cap corner" in text
    assert specmod.fmt_value(lo - 0.0015, "ratio") in text                  # its best (the worst) figure
    assert specmod.limit_text(specmod.row(spec, "delta")) in text
    # once released, the unmet row fails the gate
    released = dict(spec, released=True)
    assert specmod.gate(released, *specmod.evaluate(released, recs)) == 1
    # a miss just past the limit of a row not marked unmet (delta_error) fails the gate now
    de = next(x for x in recs if x["row"] == "delta_error" and x["corner"] == "tt" and x["view"] == "schematic")
    de["value"] = specmod.row(spec, "delta_error")["limit"]["max"] * (1 + 1e-6)
    lines, unmet = specmod.evaluate(spec, recs)
    assert [(b["row"], b["verdict"]) for b in specmod.failures(lines)] == [("delta_error", "fail")]
    assert specmod.gate(spec, lines, unmet) == 1


def test_process_matches_the_brief(brief, spec):
    assert spec["process"] == brief["process"]
    assert spec["ci_minutes_max"] == brief["ci"]["minutes_max"]


def test_every_planted_fault_of_the_brief_has_a_test_that_exists(brief, spec):
    pf = spec["planted_faults"]
    for name in brief["planted_faults"]:
        assert name in pf, f"planted fault {name} is not in the spec"
    for name, f in pf.items():
        specmod.row(spec, f["check"])                       # the check it must fail is a spec row
        path, func = f["test"].split("::")
        text = (paths.ROOT / path).read_text()
        assert re.search(rf"^def {func}\(", text, re.M), f"{name}: {f['test']} does not exist"


def test_corners_combine_tokens_defined_once(spec):
    assert len(spec["corners"]) >= 3                       # typical and two extremes (brief ci.corners)
    assert "tt" in spec["corners"]
    tt = specmod.corner(spec, "tt")
    assert (tt["mos"], tt["cap"], tt["res"], tt["temp"], tt["vdd"]) == ("mos_tt", "cap_typ", "res_typ", 27.0, 3.3)
    assert tt["v_ref"] == pytest.approx(1.65) and tt["v_cm"] == pytest.approx(1.65)
    extremes = [specmod.corner(spec, n) for n in spec["corners"] if n != "tt"]
    assert {c["mos"] for c in extremes} == {"mos_ss", "mos_ff", "mos_sf", "mos_fs"}   # the n/p skews too
    assert {c["cap"] for c in extremes} >= {"cap_wcs", "cap_bcs"}
    # the rppd's sheet goes with the cap: high (wcs, the DAC's slow settling) at the slow corners, low at the fast
    assert all(c["res"] == c["cap"].replace("cap_", "res_") for c in specmod.corners(spec))
    assert {c["res"] for c in extremes} >= {"res_wcs", "res_bcs"}
    assert {c["temp"] > 27 for c in extremes} == {True, False}
    assert {c["vdd"] > 3.3 for c in extremes} == {True, False}
    # the corners the issue names: the worst extracted injection (ff hot), the sign change (ss cold)
    want = {"ss_hot": ("mos_ss", 125.0), "ff_cold": ("mos_ff", -40.0), "ff_hot": ("mos_ff", 125.0),
            "ss_cold": ("mos_ss", -40.0), "sf": ("mos_sf", 27.0), "fs": ("mos_fs", 27.0)}
    for name, (mos, temp) in want.items():
        c = specmod.corner(spec, name)
        assert (c["mos"], c["temp"]) == (mos, temp), name
    for c in specmod.corners(spec):                         # every corner has its RC corner
        assert c["rc"] == spec["tokens"]["rc"][spec["corners"][c["name"]]["rc"]]
    # defined once: the cell's spec file names no token and no corner of its own
    raw = specmod.read_yaml(cells.spec_path("racer_core"))
    assert "tokens" not in raw and "corners" not in raw


def test_example_is_the_papers_three_percent_case(spec):
    ex = spec["example"]
    assert (ex["c_r"] - ex["c_s"]) / ex["c_s"] == pytest.approx(0.03)


def test_unmet_list_holds_the_unmeasured_binding_rows(spec):
    lines, unmet = specmod.evaluate(spec, [])
    # the brief's binding rows, and delta (a check row marked unmet: missing, it stands there too)
    assert set(unmet) == {"resolution", "calibrated_residual", "mismatch_3pct", "dac_sign", "delta"}
    assert not spec["released"]
    text = specmod.unmet_text(specmod.unmet_rows(spec, unmet))
    for rid in unmet:
        assert rid in text


def test_release_makes_unmet_rows_fail(spec):
    passing = _passing_records(spec)
    lines, unmet = specmod.evaluate(spec, passing)
    assert specmod.gate(spec, lines, unmet) == 0            # before the release: unmet rows only print
    released = copy.deepcopy(spec)
    released["released"] = True
    assert specmod.gate(released, *specmod.evaluate(released, passing)) == 1


def _inside(r):
    lim = r["limit"]
    if "min" in lim and "max" in lim:
        return (float(lim["min"]) + float(lim["max"])) / 2
    return float(lim.get("max", lim.get("min")))


def _passing_records(spec):
    recs = []
    for r in spec["rows"]:
        if r.get("measured_by") is None or r["kind"] == "stretch":
            continue
        for v in r.get("views", ["-"]):
            for c in specmod.row_corners(spec, r, "short"):
                recs.append({"row": r["id"], "corner": c, "view": v, "value": _inside(r)})
    return recs


def _gated_rows(spec):
    return [r for r in spec["rows"] if r["kind"] != "stretch"]


def _edge_cases(spec):
    """(row, value, expected verdict): at each limit (pass if inclusive, fail if strict), just inside, and
    just past, on each side."""
    cases = []
    for r in _gated_rows(spec):
        for side in specmod.LOWER + specmod.UPPER:
            if side not in r["limit"]:
                continue
            lim = float(r["limit"][side])
            step = 1 if r.get("unit") in ("count", "pass") else max(abs(lim), 1e-30) * 1e-6
            outward = -step if side in specmod.LOWER else step
            cases.append((r["id"], lim, "fail" if side in ("above", "below") else "pass"))
            cases.append((r["id"], lim - outward, "pass"))
            cases.append((r["id"], lim + outward, "fail"))
    return cases


@pytest.mark.parametrize("cell, rid, value, expected",
                         [(c, *case) for c in cells.names()
                          for case in _edge_cases(specmod.load(c, sizes=example_sizes()))])
def test_every_gate_passes_at_and_inside_its_limit_and_fails_just_past(cell, rid, value, expected):
    """Every gate of every cell, its limits evaluated over the example's sizing (an expression's value)."""
    r = specmod.row(specmod.load(cell, sizes=example_sizes()), rid)
    (lo, _), (hi, _) = specmod.bounds(r["limit"])
    if lo is not None and hi is not None:
        lo, hi = float(lo), float(hi)
        if lo == hi and value != lo:                         # an equality gate: any other value fails
            expected = "fail"
        elif not (lo <= value <= hi):
            expected = "fail"
    assert specmod.verdict(r, value) == expected


def test_counts_and_pass_gates_are_integers_at_zero_and_one(spec):
    for rid in ("drc_kit", "drc_own"):
        r = specmod.row(spec, rid)
        assert specmod.verdict(r, 0) == "pass" and specmod.verdict(r, 1) == "fail"
    for rid in ("lvs", "pex"):
        r = specmod.row(spec, rid)
        assert specmod.verdict(r, 1) == "pass" and specmod.verdict(r, 0) == "fail"


def test_a_missing_measurement_fails_a_check_row(spec):
    recs = [x for x in _passing_records(spec) if not (x["row"] == "eq1_error" and x["corner"] == "ss_hot")]
    lines, unmet = specmod.evaluate(spec, recs)
    bad = specmod.failures(lines)
    assert [(b["row"], b["corner"], b["view"]) for b in bad] == [
        ("eq1_error", "ss_hot", "schematic"), ("eq1_error", "ss_hot", "extracted")]
    assert specmod.gate(spec, lines, unmet) == 1


def test_a_record_in_another_unit_is_stale_and_fails_a_check_row(spec):
    """A result written when the row had another unit (reading_error was in LSB before it was in F)
    is not judged against the new limit: it is stale, and the gate fails until it is measured again."""
    recs = _passing_records(spec)
    for x in recs:
        if x["row"] == "reading_error" and x["corner"] == "tt" and x["view"] == "extracted":
            x["unit"], x["value"] = "LSB", -0.78
    lines, unmet = specmod.evaluate(spec, recs)
    bad = specmod.failures(lines)
    assert [(b["row"], b["corner"], b["view"], b["verdict"]) for b in bad] == [
        ("reading_error", "tt", "extracted", "stale")]
    assert specmod.gate(spec, lines, unmet) == 1


def test_a_failing_check_fails_the_gate_and_a_stretch_row_never_does(spec):
    recs = _passing_records(spec)
    recs.append({"row": "s3_injection_c", "corner": "tt", "view": "schematic", "value": 1.0})
    assert specmod.gate(spec, *specmod.evaluate(spec, recs)) == 0
    recs[0] = dict(recs[0], value=1e9)
    assert specmod.gate(spec, *specmod.evaluate(spec, recs)) == 1


@pytest.mark.parametrize("mutate, words", [
    (lambda s: s["rows"][4].update(kind="maybe"), "kind"),
    (lambda s: s["rows"][4].update(limit={"min": 2, "max": 1}), "min > max"),
    (lambda s: s["rows"][4].update(limit={"above": 2, "below": 1}), "above > below"),
    (lambda s: s["rows"][4].update(limit={"min": 1, "below": 1}), "no value passes"),
    (lambda s: s["rows"][4].update(limit={"max": 1, "below": 1}), "max or below on its side, not both"),
    (lambda s: s["rows"][4].update(limit={"min": 0, "above": 0}), "min or above on its side, not both"),
    (lambda s: s["rows"][4].update(limit={"under": 1}), "limit keys are"),
    (lambda s: s["rows"][4].update(limit={}), "needs a min or a max"),
    (lambda s: s["rows"].append(copy.deepcopy(s["rows"][0])), "repeated"),
    (lambda s: s["corners"]["tt"].update(process="xx"), "unknown process token"),
    (lambda s: s["rows"][4].update(corners=["nowhere"]), "unknown corner"),
    (lambda s: s["rows"][4].update(revised={"was": {"min": -2, "max": 2}, "reason": "eased"}), "never changes"),
    (lambda s: s["rows"][4].update(unmet="soon"), "'unmet:' marks a check row"),
    (lambda s: s["rows"][0].update(unmet="the design does not meet it yet, see the issue"), "'unmet:' marks a check"),
    (lambda s: s["rows"][4].update(bench=None), "names its bench"),
    (lambda s: s["forms"]["short"].update(corners=["nowhere"]), "form short"),
    (lambda s: s["planted_faults"]["c_c_halved"].update(steps=["tapeout"]), "steps must list"),
    (lambda s: s["rows"][4].update(corners={"short": "all", "long": "all"}), "name each form of the library"),
    (lambda s: s["rows"][4].update(corners={"short": "all", "long": "all", "sensor": ["nowhere"]}), "unknown corner"),
    (lambda s: s["conditions"].update(made_up={"short": 1, "sensor": 0}), "gives its value per form"),
    (lambda s: s["conditions"].update(made_up={"short": 1, "long": 1, "tapeout": 0}), "gives its value per form"),
])
def test_a_broken_spec_is_a_clear_error(mutate, words):
    bad = copy.deepcopy(_raw())
    mutate(bad)
    with pytest.raises(RacerInputError, match=words):
        specmod.validate(bad)


def test_a_row_and_a_condition_may_be_given_per_form():
    """A row's corners per form (every form of the library named) and a condition per form (short and long, and any
    other form of the library): each form reads its own; a form a condition does not name reads the short one's."""
    raw = copy.deepcopy(_raw())
    raw["rows"][4]["corners"] = {"short": "all", "long": ["tt"], "sensor": ["ss_hot"]}
    raw["conditions"]["made_up"] = {"short": 1, "long": 2, "sensor": 3}
    specmod.validate(raw)
    r = raw["rows"][4]
    assert specmod.own_corners(r, "sensor") == ["ss_hot"] and specmod.own_corners(r, "long") == ["tt"]
    assert specmod.row_corners(raw, r, "sensor", r["views"][0]) == ["ss_hot"]
    assert specmod.row_corners(raw, r, "short", r["views"][0]) == specmod.form_corners(raw, "short", r["views"][0])
    assert [specmod.form_value(raw["conditions"]["made_up"], f) for f in ("short", "long", "sensor")] == [1, 2, 3]
    assert specmod.form_value({"short": 1, "long": 2}, "sensor") == 1
    from racer import runs
    by, view = r["measured_by"], r["views"][0]
    assert r in runs.rows_at(raw, by, "ss_hot", view, "sensor") and r not in runs.rows_at(raw, by, "tt", view, "sensor")
    assert r in runs.rows_at(raw, by, "tt", view, "long") and r not in runs.rows_at(raw, by, "ss_hot", view, "long")


@pytest.mark.parametrize("cell", cells.names())
def test_every_check_row_states_its_reason(cell):
    for r in specmod.load(cell, sizes=example_sizes())["rows"]:
        if r["kind"] == "check":
            assert r.get("reason"), f"{cell} {r['id']}: a check row needs the hand-analysis reason for its limit"


def test_ci_prints_the_unmet_list_and_runs_the_readme_test_command():
    ci = (paths.ROOT / ".ci" / "run").read_text()
    readme = (paths.ROOT / "README.md").read_text()
    assert "README.md" in ci and "racer spec" in ci
    m = re.search(r"<!-- test-command -->\s*```\w*\n(.+?)\n```", readme, re.S)
    assert m, "README.md must mark its test command"


def test_planted_fault_records_never_reach_the_table(spec):
    recs = _passing_records(spec)
    recs.append({"row": "eq1_error", "corner": "tt", "view": "schematic", "value": 30.0,
                 "used": {"fault": "c_c_halved"}})
    lines, unmet = specmod.evaluate(spec, recs)
    assert specmod.gate(spec, lines, unmet) == 0
    assert all(ln["value"] != 30.0 for ln in lines)


# --- the sign-off's records: of this spec, this sizing and the short form's corners. What a bench ran under
# is read back from its deck (tests/test_decks.py), not from the record's copy of the spec ---

@pytest.fixture(scope="module")
def records(signoff):
    return specmod.load_records(signoff["cell"] / "results")


@pytest.fixture(scope="module")
def signed(signoff):
    """racer_core's spec over the sign-off's own sizing, and that sizing."""
    sizes = paths.load_sizes(signoff["sizing"] / "sizes.json")
    return specmod.load(sizes=sizes), sizes


def test_the_benches_ran_at_the_short_forms_corners(signed, records):
    spec, _ = signed
    sims = [r for r in records if r.get("view") in ("schematic", "extracted") and r["row"] != "pex"]
    assert sims
    assert {r["corner"] for r in sims} == set(specmod.form_corners(spec, "short"))    # tt, ss_hot, ff_cold


def test_records_carry_this_spec_and_sizing(signed, records):
    """Each record names the limit it was judged under, the sizing, the tool and the form it ran: what
    makes it count in this table (a record of another sizing is stale). The conditions it ran under are
    its decks' (tests/test_decks.py)."""
    spec, sizes = signed
    for r in records:
        if r.get("view") not in ("schematic", "extracted") or r["row"] == "pex":
            continue
        used = r["used"]
        row = specmod.row(spec, r["row"])
        assert used.get("limit", {}) == (row.get("limit") or {}), r["row"]
        assert used["sizing"] == spec["sizing"] == specmod.sizing_id(sizes), r["row"]
        assert used["tool"] == row["measured_by"] and used["form"] == "short", r["row"]


def test_monte_carlo_ran_on_both_views(records):
    """The Monte Carlo rows on both views (their decks' seeds and sample count: tests/test_decks.py)."""
    recs = [r for r in records if r["row"] == "mc_error_sigma"]
    assert sorted(r["view"] for r in recs) == ["extracted", "schematic"]


def test_monte_carlo_yields_and_their_interval():
    """Each Monte Carlo sample's figure against its nominal row's limit: the share inside and its 95 %
    interval from the sample count (Wilson): 20 of 20 leaves 84 %, not 100 %; one miss shows."""
    lo, hi = specmod.wilson(20, 20)
    assert hi == 1.0 and 0.83 < lo < 0.85
    lo, hi = specmod.wilson(0, 20)
    assert lo == 0.0 and 0.15 < hi < 0.17
    spec = specmod.load("racer_comp", sizes=example_sizes())
    lim = specmod.row(spec, "preamp_offset")["limit"]["max"]
    samples = [{"preamp_offset": 0.5 * lim, "threshold_offset": 0.0} for _ in range(19)] + \
              [{"preamp_offset": 1.01 * lim, "threshold_offset": 0.0}]
    recs = [{"row": "preamp_offset_mean", "view": "schematic", "corner": "tt", "used": {},
             "detail": {"samples": samples}}]
    got = {y[1]: y for y in specmod.mc_yields(spec, recs)}
    view, key, rid, text, n, k, (lo, hi) = got["preamp_offset"]
    assert (view, rid, n, k) == ("schematic", "preamp_offset", 20, 19) and lo < 0.95 < hi
    assert got["threshold_offset"][5] == 20
    assert "19 of 20 (95%)" in specmod.yields_text(spec, recs)


def test_the_signoff_prints_its_monte_carlo_yields(signoff):
    p = racer("spec", "--cell", "all", build=signoff["build"])
    for key in ("mc_error", "preamp_offset", "threshold_offset"):
        assert re.search(rf"^  {key}\s+(schematic|extracted)\s+inside \w+ \[.*\]: \d+ of 20 \(\d+%\), 95 % interval",
                         p.stdout, re.M), key
