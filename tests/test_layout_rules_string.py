"""RACER's own layout rules for a resistor string (racer.layout.checks: `string`, and `ring` with `around`), as
racer_dac's spec names them, each held at its limit on a small string drawn here: four rppd units with a dummy at
each end (the same body without PolyRes), a Metal2 strip over every body, a guard ring on VSS round it. A case
just inside passes; a case one step past fails, with the rule's name."""
import klayout.db as db
import pytest

from racer import cells
from racer.layout import checks
from racer.layout import primitives as P
from racer.layout.primitives import Geo, nm
from racer.layout.rules import GRID

RULES = cells.get("racer_dac").spec["layout_rules"]
W, L = 2.0, 2.0               # um, each unit
PITCH = nm(6.0)               # the units' centres along x
STEP = nm(GRID)
N = 6                         # dummy, four units, dummy


def string(path, drop=(), shift=None, narrow=None, over_one=False, strip=True, outside_gate=False, no_res=False):
    """Write the small string to `path`. drop: body indices left out (0 and N-1 are the dummies); shift: {index:
    dx} in dbu; narrow: a body drawn one grid step narrower (w); over_one: an extra Metal3 strip over unit 2 alone;
    strip: the Metal2 strip over every body; outside_gate: a MOS outside the ring; no_res: no unit marked PolyRes."""
    shift = shift or {}
    g = Geo("mini")
    for k in range(N):
        if k in drop:
            continue
        w = W - GRID if narrow == k else W
        u = P.rppd_unit(w, L, (f"A{k}", f"B{k}", "VSS"), name=f"R{k}")
        if k in (0, N - 1) or no_res:
            u.shapes["PolyRes"] = db.Region()            # a dummy: the body without the resistor's mark
        g.place(u, k * PITCH + shift.get(k, 0) - nm(L) // 2, 0)
    if strip:
        g.box("Metal2", -nm(L), nm(0.6), (N - 1) * PITCH + nm(L), nm(1.4))
    if over_one:
        c = 2 * PITCH
        g.box("Metal3", c - nm(0.5), nm(0.2), c + nm(0.5), nm(1.8))
    if outside_gate:
        g.place(P.mos("nmos", 1.0, 0.45, {"d": "d", "g": "g", "s": "s", "b": "VSS"}), (N + 3) * PITCH, 0)
    ring = db.Box(-nm(6), -nm(6), (N - 1) * PITCH + nm(6), nm(8))
    g.place(P.guard_ring(ring, nm(1.0), "VSS"))
    g.pin("Metal1", "VSS", db.Box(-nm(5.8), 0, -nm(5.4), nm(0.4)))
    ly = db.Layout()
    ly.dbu = P.DBU
    g.write(ly, ly.create_cell("mini"))
    ly.write(str(path))
    return path


def rules_of(path):
    return sorted({v.rule for v in checks.check_gds(path, "mini", RULES)})


def test_racer_dac_names_the_string_rules():
    assert RULES["ring"]["around"] == ["PolyRes", "GatPoly"] and "string" in RULES


def test_the_small_string_is_clean(tmp_path):
    assert checks.check_gds(string(tmp_path / "a.gds"), "mini", RULES) == []


@pytest.mark.parametrize("end", [0, N - 1])
def test_a_missing_end_dummy_fails(tmp_path, end):
    v = checks.check_gds(string(tmp_path / "a.gds", drop=(end,)), "mini", RULES)
    assert [x.rule for x in v] == ["string"], v           # the one end unit, on that side alone
    assert ("left" if end == 0 else "right") in v[0].message


def test_a_unit_one_grid_step_off_its_pitch_passes(tmp_path):
    assert rules_of(string(tmp_path / "a.gds", shift={2: STEP})) == []


def test_a_unit_two_grid_steps_off_its_pitch_fails(tmp_path):
    assert rules_of(string(tmp_path / "a.gds", shift={2: 2 * STEP})) == ["string"]


@pytest.mark.parametrize("k", [0, 2])
def test_a_body_one_grid_step_narrower_fails(tmp_path, k):
    """A dummy or a unit one grid step narrower than its neighbours: they are not alike."""
    assert rules_of(string(tmp_path / "a.gds", narrow=k)) == ["string"]


def test_metal_over_one_unit_alone_fails(tmp_path):
    v = checks.check_gds(string(tmp_path / "a.gds", over_one=True), "mini", RULES)
    assert [x.rule for x in v] == ["string"] and "Metal3" in v[0].message, v


def test_no_unit_marked_fails(tmp_path):
    assert rules_of(string(tmp_path / "a.gds", no_res=True)) == ["string"]


def test_a_gate_outside_the_ring_fails(tmp_path):
    v = checks.check_gds(string(tmp_path / "a.gds", outside_gate=True), "mini", RULES)
    assert [x.rule for x in v] == ["ring"] and "PolyRes/GatPoly" in v[0].message, v


def test_nothing_for_the_ring_to_hold_fails(tmp_path):
    v = checks.check_gds(string(tmp_path / "a.gds"), "mini", {"ring": {"net": "VSS", "around": ["MIM"]}})
    assert [x.rule for x in v] == ["ring"] and "nothing" in v[0].message, v


@pytest.mark.parametrize("around", [[], ["Nope"], "PolyRes"])
def test_a_garbled_around_is_refused(tmp_path, around):
    with pytest.raises(ValueError):
        checks.check_gds(string(tmp_path / "a.gds"), "mini", {"ring": {"net": "VSS", "around": around}})
