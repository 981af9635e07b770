"""RACER's own layout rules (racer.layout.checks), each held at its limit: a case just inside
passes, a case one grid step past fails. The layouts are small arrays drawn here from the
generator's primitives: 2 x 2 active units (S R / R S) over one VX Metal5 plate, a dummy ring,
a guard ring."""
import klayout.db as db
import pytest

from racer import cells
from racer.layout import checks
from racer.layout import primitives as P
from racer.layout.primitives import Geo, box_c, nm
from racer.layout.rules import GRID, R

PITCH = nm(7.5)
UNIT = 4.03
PLATE = 2.48
KINDS = ["DDDD", "DSRD", "DRSD", "DDDD"]
STEP = nm(GRID)
RULES = cells.get("racer_core").spec["layout_rules"]     # the rules racer_core's spec names, with their nets


def check(path):
    return checks.check_gds(path, "mini", RULES)


def centre(i, j):
    return (2 * j - 3) * PITCH // 2, (3 - 2 * i) * PITCH // 2


def mini(path, shift=None, drop=(), ring_gap=0, vmim_encl=None, vss_on_ring=True):
    """Write the small array to `path`. shift: {(i, j): (dx, dy)} in dbu; drop: units left out;
    ring_gap: width (dbu) of a slit through the guard ring; vmim_encl: draw one Vmim in an S unit
    with this MIM enclosure (dbu; negative puts it outside the MIM)."""
    shift = shift or {}
    g = Geo("mini")
    for i, row in enumerate(KINDS):
        for j, k in enumerate(row):
            if (i, j) in drop:
                continue
            x, y = centre(i, j)
            dx, dy = shift.get((i, j), (0, 0))
            plus = {"S": "PS", "R": "PR", "D": "VCM"}[k]
            u = P.cmim_unit(UNIT, UNIT, PLATE, plus, "VSS" if k == "D" else "VX", bottom=(k == "D"))
            g.place(u, x + dx, y + dy)
            if k != "D":
                g.pin("TopMetal1", plus, box_c(x + dx, y + dy, nm(0.4), nm(0.4)))
    half = PITCH // 2 + nm(UNIT) // 2 + nm(0.6)
    g.box("Metal5", -half, -half, half, half)
    g.pin("Metal5", "VX", box_c(0, 0, nm(0.4), nm(0.4)))
    ring = db.Box(-nm(16), -nm(16), nm(16), nm(16))
    g.place(P.guard_ring(ring, nm(1.0), "VSS"))
    label_at = box_c(-nm(15.5), 0, nm(0.4), nm(0.4)) if vss_on_ring else box_c(nm(20), 0, nm(0.4), nm(0.4))
    if not vss_on_ring:
        g.box("Metal1", nm(19.5), -nm(0.5), nm(20.5), nm(0.5))
    g.pin("Metal1", "VSS", label_at)
    if ring_gap:
        slit = db.Box(nm(14.5), 0, nm(16.5), ring_gap)
        for layer in ("Activ", "pSD", "Metal1", "Cont"):
            g.cut(layer, slit)
    if vmim_encl is not None:
        x, y = centre(1, 1)
        x0, y0 = x - nm(UNIT) // 2 + vmim_encl, y - nm(UNIT) // 2 + vmim_encl
        g.box("Vmim", x0, y0, x0 + nm(0.42), y0 + nm(0.42))
    ly = db.Layout()
    ly.dbu = P.DBU
    g.write(ly, ly.create_cell("mini"))
    ly.write(str(path))
    return path


def rules_hit(path, rule):
    return [v for v in check(path) if v.rule == rule]


def test_the_small_array_is_clean(tmp_path):
    assert check(mini(tmp_path / "m.gds")) == []


# -- centroid: one grid step allowed. Moving one of the two R units by d moves C_R's centroid by d/2.

@pytest.mark.parametrize("axis", [0, 1])
def test_centroid_exactly_one_grid_step_passes(tmp_path, axis):
    d = [0, 0]
    d[axis] = 2 * STEP                       # centroid off by one grid step
    assert rules_hit(mini(tmp_path / "m.gds", shift={(1, 2): tuple(d)}), "centroid") == []


@pytest.mark.parametrize("axis", [0, 1])
def test_centroid_two_grid_steps_fails(tmp_path, axis):
    d = [0, 0]
    d[axis] = -4 * STEP                      # centroid off by two grid steps
    hit = rules_hit(mini(tmp_path / "m.gds", shift={(2, 1): tuple(d)}), "centroid")
    assert len(hit) == 1 and "more than one grid step" in hit[0].message


def test_centroid_needs_both_groups(tmp_path):
    hit = rules_hit(mini(tmp_path / "m.gds", drop=((1, 2), (2, 1))), "centroid")
    assert len(hit) == 1 and "PR" in hit[0].message


# -- neighbours: a unit or dummy one pitch away on every side, within one grid step

def test_neighbour_one_grid_step_off_passes(tmp_path):
    assert rules_hit(mini(tmp_path / "m.gds", shift={(1, 0): (STEP, 0)}), "neighbours") == []


def test_neighbour_two_grid_steps_off_fails(tmp_path):
    hit = rules_hit(mini(tmp_path / "m.gds", shift={(1, 0): (-2 * STEP, 0)}), "neighbours")
    assert len(hit) == 1 and "left" in hit[0].message


@pytest.mark.parametrize("unit,side", [((1, 0), "left"), ((0, 2), "top"), ((3, 1), "bottom"), ((2, 3), "right")])
def test_missing_neighbour_fails(tmp_path, unit, side):
    hit = rules_hit(mini(tmp_path / "m.gds", drop=(unit,)), "neighbours")
    assert len(hit) == 1 and side in hit[0].message


# -- guard ring: closed around every MIM

def test_ring_with_a_one_grid_gap_fails(tmp_path):
    hit = rules_hit(mini(tmp_path / "m.gds", ring_gap=STEP), "ring")
    assert hit and "no closed p+ ring" in hit[0].message


def test_ring_not_on_vss_fails(tmp_path):
    hit = rules_hit(mini(tmp_path / "m.gds", vss_on_ring=False), "ring")
    assert len(hit) == 1 and "not on VSS" in hit[0].message


def test_ring_must_hold_every_mim(tmp_path):
    """A MIM outside the ring: the ring no longer holds the array."""
    p = mini(tmp_path / "m.gds")
    ly = db.Layout()
    ly.read(str(p))
    ly.top_cells()[0].shapes(ly.layer(*P.LAYERS["MIM"])).insert(db.Box(nm(18), nm(18), nm(20), nm(20)))
    ly.write(str(p))
    assert rules_hit(p, "ring")


# -- Vmim: inside MIM by MIM.d

def test_vmim_enclosure_exactly_mim_d_passes(tmp_path):
    assert rules_hit(mini(tmp_path / "m.gds", vmim_encl=nm(R("MIM.d"))), "vmim") == []


def test_vmim_enclosure_one_grid_step_short_fails(tmp_path):
    hit = rules_hit(mini(tmp_path / "m.gds", vmim_encl=nm(R("MIM.d")) - STEP), "vmim")
    assert hit and all("MIM.d" in v.message for v in hit)


def test_vmim_outside_mim_fails(tmp_path):
    hit = rules_hit(mini(tmp_path / "m.gds", vmim_encl=-nm(0.5)), "vmim")
    assert any("outside MIM" in v.message for v in hit)
