"""Just past every gated row of a bench (issue 17, section 4, spec rows): planted faults and bench variants.

The table is each cell's spec: `planted_faults: <fault>: fails: {row: side}` names the rows a fault drives past a
limit at tt on the schematic and the side of the limit it crosses (min, above, max, below); `unreachable: {row:
{side: why}}` says why no fault can cross a side. Held here: every side of every gated row of a bench (kind
check, measured by racer sim, racer sim --mc or racer bench) has a fault or a reason; each fault's runs
(tests/plant.py: its rows' benches only, tt, schematic, the Monte Carlo's short form or its least) fail each row it
names, on the side it names, further past than the sign-off's own figure, in records that name the fault.
"""
import copy
from pathlib import Path

import pytest

from conftest import example_sizes
from plant import TOOLS, runs_of
from racer import cells
from racer import spec as specmod
from racer.errors import RacerInputError

SPECS = {c: specmod.load(c, sizes=example_sizes()) for c in cells.names()}
CASES = [(c, f) for c, s in SPECS.items() for f, e in (s.get("planted_faults") or {}).items() if e.get("fails")]
LOWER = specmod.LOWER
ROOT = Path(__file__).resolve().parent.parent


def _table(spec):
    """{(row, side): [faults]} of a spec's planted faults and of the cell's test patches (tests/faults/<cell>/
    faults.yaml: a patch each, applied to a copy of the library by the cell's own fault test)."""
    out = {}
    patches = ROOT / "tests" / "faults" / spec["cell"] / "faults.yaml"
    table = dict(spec.get("planted_faults") or {})
    if patches.is_file():
        table.update({f"patch:{n}": f for n, f in (specmod.read_yaml(patches) or {}).items()})
    for name, f in table.items():
        for rid, side in (f.get("fails") or {}).items():
            out.setdefault((rid, side), []).append(name)
    return out


@pytest.mark.parametrize("cell", list(SPECS))
def test_every_side_of_every_gated_row_has_a_fault_or_a_reason(cell):
    spec = SPECS[cell]
    table = _table(spec)
    why = {(r, k) for r, sides in (spec.get("unreachable") or {}).items() for k in sides}
    gated = specmod.gated_sides(spec)
    assert gated, cell
    missing = [x for x in gated if x not in table and x not in why]
    assert not missing, f"{cell}: no planted fault drives these rows past these sides: {missing}"
    assert not set(table) & why, cell                       # a side has a fault or a reason, not both
    # every row of a bench with a limit is in the table; no row outside it is
    assert {r for r, _ in gated} == {r for r, _ in set(table) | why}, cell


@pytest.mark.parametrize("cell", list(SPECS))
def test_each_fault_is_planted_at_the_steps_of_its_rows_and_described(cell):
    """A fault that fails a racer sim row is planted by racer sim, a racer bench row by racer bench; each fault of
    a step is described in the cell's FAULTS of that step (figures.py for racer sim, equations.py for racer
    bench), by the spec's name."""
    spec, cell_ = SPECS[cell], cells.get(cell)
    for name, f in (spec.get("planted_faults") or {}).items():
        kinds = runs_of(spec, name)
        want = ({"sim"} if {"sim", "mc"} & set(kinds) else set()) | ({"bench"} if "bench" in kinds else set())
        assert want <= set(f["steps"]), (name, f["steps"])
        if f.get("fails"):
            assert f["check"] in f["fails"], name
    described = {"sim": cell_.figures.FAULTS if cell_.faults("sim") else {}}
    assert set(described["sim"]) == set(cell_.faults("sim"))
    if cell_.faults("bench"):
        described["bench"] = cell_.equations.FAULTS
        assert set(described["bench"]) == set(cell_.faults("bench"))
    for step, faults in described.items():
        for name, words in faults.items():
            assert len(words) > 20 and ("copy of the netlist" in words or "bench" in words), (step, name, words)


@pytest.mark.parametrize("mutate, words", [
    (lambda s: s["planted_faults"]["c_c_halved"].update(fails={"gain_error": "max", "nosuch": "min"}), "not a row"),
    (lambda s: s["planted_faults"]["c_c_halved"].update(fails={"gain_error": "above"}), "not a side of its limit"),
    (lambda s: s["planted_faults"]["c_c_halved"].update(fails={"gain_error": "max", "drc_kit": "max"}),
     "not a check row of a bench"),
    (lambda s: s["planted_faults"]["c_c_halved"].update(fails={"reading_error": "max"}), "is not among the rows"),
    (lambda s: s["planted_faults"]["c_c_halved"].update(fails=["gain_error"]), "fails maps a row"),
    (lambda s: s["planted_faults"]["c_c_halved"].update(monte_carlo="some"), "monte_carlo is one of"),
    (lambda s: s.update(unreachable={"delta": {"min": "C_P never grows, says a reviewer, so no fault is needed"}}),
     "a planted fault fails it there"),
    (lambda s: s.update(unreachable={"delta": {"max": "too short"}}), "say why"),
    (lambda s: s.update(unreachable={"mc_error_sigma": {"min": "a sigma is never below zero, whatever the fault"}}),
     "not a side of its limit"),
])
def test_a_broken_table_is_a_clear_error(mutate, words):
    lib = cells.library()
    raw = specmod.read_yaml(cells.spec_path("racer_core"))
    bad = copy.deepcopy(dict(raw, tokens=lib["tokens"], corners=lib["corners"], released=bool(lib.get("released")),
                             forms=lib["forms"]))
    mutate(bad)
    with pytest.raises(RacerInputError, match=words):
        specmod.validate(bad)


def _good(signoff, cell):
    """{(row, tool kind): the sign-off's own record at tt on the schematic}."""
    out = {}
    for r in specmod.load_records(signoff["build"] / cell / "results"):
        if r.get("corner") == "tt" and r.get("view") == "schematic" and not (r.get("used") or {}).get("fault"):
            out[(r["row"], TOOLS.get((r.get("used") or {}).get("tool")))] = r
    return out


@pytest.mark.parametrize("cell, fault", CASES)
def test_a_planted_fault_fails_its_rows(planted, signoff, cell, fault):
    """The fault's runs fail every row the table names, on the side it names (the value past that side of the
    limit), further past it than the sign-off's own figure at tt on the schematic (rows marked unmet may miss
    there already), in records that name the fault."""
    run = planted.run(cell, fault)
    spec = planted.spec(cell)
    good = _good(signoff, cell)
    print(f"{cell} {fault}: CPU " + ", ".join(f"{k} {v:.1f} s" for k, v in run["cpu"].items()))
    for rid, side in spec["planted_faults"][fault]["fails"].items():
        r = specmod.row(spec, rid)
        kind = TOOLS[r["measured_by"]]
        rec = run[kind].get(rid)
        assert rec is not None, (fault, rid, sorted(run[kind]))
        assert rec["used"]["fault"] == fault and rec["corner"] == "tt" and rec["view"] == "schematic", rid
        v = rec["value"]
        assert specmod.verdict(r, v) == "fail", (fault, rid, v, r["limit"])
        assert specmod.side_past(r, v) == side, (fault, rid, v, r["limit"], side)
        g = good[(rid, kind)]["value"]
        assert (v < g) if side in LOWER else (v > g), (fault, rid, v, g)
