"""Deliberate test bugs, each made here in a copy and never in the product: a cut in the guard ring's p+ or in
its Metal1 (copies of the sign-off's racer_core GDS; racer_dac's: its ring's p+ cut, the dummy beside VREFN cut
away, a Metal5 square over one string unit), a PR unit moved so that the centroid moves to one grid step
and just past it, a dummy beside V_x dropped, the ring named on another net, a garbled lvsdb (copies of the units
read from the kit's lvsdb). The second count of RACER's layout rules (tests/layout_rules2.py, the drc_own rows'
second measurement) sees each; on the sign-off's own cells it counts 0, as racer/layout/checks.py does."""
import klayout.db as db
import pytest

import layout_rules2 as L2
from racer import cells
from racer import spec as specmod
from racer.layout import checks
from racer.layout.primitives import LAYERS
from racer.layout.rules import GRID

CORE = "racer_core"


def _signed_off(signoff, cell):
    """(GDS, lvsdb, layout_rules) of a cell as the sign-off left them."""
    base = signoff["build"] / cell
    gds, lvsdb = base / "layout" / f"{cell}.gds", base / "lvs" / cell / f"{cell}.lvsdb"
    assert gds.is_file() and lvsdb.is_file(), f"the sign-off wrote {cell}'s GDS and lvsdb"
    return gds, lvsdb, specmod.load(cell)["layout_rules"]


@pytest.fixture(scope="module")
def core(signoff):
    return _signed_off(signoff, CORE)


@pytest.mark.parametrize("cell", [c for c in cells.names() if cells.get(c).has("layout")])   # the laid-out cells
def test_both_counts_are_zero_on_the_signed_off_cells(signoff, cell):
    gds, lvsdb, rules = _signed_off(signoff, cell)
    assert L2.count(gds, cell, lvsdb, rules) == 0
    assert checks.check_gds(gds, cell, rules) == []


def _cut(gds, out, layer, box_of):
    """A copy of `gds` with `layer` cut by the box box_of(ring bbox) (a deliberate test fault)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(CORE)
    li = ly.find_layer(*LAYERS[layer])
    reg = db.Region(db.RecursiveShapeIterator(ly, top, li))
    ring = (db.Region(db.RecursiveShapeIterator(ly, top, ly.find_layer(*LAYERS["Activ"])))
            & db.Region(db.RecursiveShapeIterator(ly, top, ly.find_layer(*LAYERS["pSD"])))).merged()
    flat = reg - db.Region(box_of(ring.bbox()))
    top.flatten(True)
    top.shapes(li).clear()
    top.shapes(li).insert(flat)
    ly.write(str(out))
    return out


def _across_left_side(b):
    """A box 2 um high across the left side of the ring (whatever lies there inside the cell stays)."""
    y = (b.bottom + b.top) // 2
    return db.Box(b.left - 1000, y - 1000, b.left + 3000, y + 1000)


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_a_cut_ring_counts(core, tmp_path, layer):
    gds, lvsdb, rules = core
    bad = _cut(gds, tmp_path / f"cut_{layer}.gds", layer, _across_left_side)
    assert L2.count(bad, CORE, lvsdb, {"ring": rules["ring"]}) >= 1
    assert [v for v in checks.check_gds(bad, CORE, rules) if v.rule == "ring"]      # checks.py sees it too


def _units_and_lvs(core):
    gds, lvsdb, rules = core
    ly = db.Layout()
    ly.read(str(gds))
    us, lvs = L2.units(lvsdb, CORE)
    return ly, ly.cell(CORE), us, lvs, rules


def test_the_units_are_the_arrays(core):
    ly, cell, us, lvs, rules = _units_and_lvs(core)
    assert len(us) == len(checks._units(ly, cell, checks._Nets(ly, cell)))     # every MIM, each once
    assert {u[1] for u in us} >= {"PS", "PR", "VDAC"} and {u[2] for u in us} >= {"VX", "VSS"}


def test_a_moved_unit_breaks_the_centroid(core):
    ly, cell, us, lvs, rules = _units_and_lvs(core)
    assert L2.count_units(ly, cell, us, lvs, {"centroid": rules["centroid"]}) == 0
    k = next(i for i, u in enumerate(us) if u[1] == "PR")
    n = sum(u[1] == "PR" for u in us)
    for steps, want in ((n, 0), (n + 1, 1)):        # the centroid moves by steps / n grid steps: at one, past it
        for sign in (1, -1):
            moved = list(us)
            moved[k] = (us[k][0].moved(sign * steps * GRID, 0), us[k][1], us[k][2])
            assert L2.count_units(ly, cell, moved, lvs, {"centroid": rules["centroid"]}) == want, (steps, sign)


def test_a_dropped_unit_leaves_a_neighbour_missing(core):
    ly, cell, us, lvs, rules = _units_and_lvs(core)
    assert L2.count_units(ly, cell, us, lvs, {"neighbours": rules["neighbours"]}) == 0
    act = [L2._centre(u[0]) for u in us if u[2] == "VX"]
    px = L2._commonest_step(us, "x")

    def beside(u):                                                  # a dummy one pitch from an active unit
        x, y = L2._centre(u[0])
        return u[2] == "VSS" and any(abs(abs(x - a) - px) <= GRID and abs(y - b) <= GRID for a, b in act)
    k = next(i for i, u in enumerate(us) if beside(u))
    assert L2.count_units(ly, cell, us[:k] + us[k + 1:], lvs, {"neighbours": rules["neighbours"]}) >= 1


def test_a_ring_on_another_net_counts(core):
    ly, cell, us, lvs, rules = _units_and_lvs(core)
    assert L2.count_units(ly, cell, us, lvs, {"ring": {"net": "VDD"}}) == 1


def test_no_unit_from_a_garbled_lvsdb(core, tmp_path):
    """A garbled lvsdb is no input: reading it fails (it never counts 0)."""
    gds, lvsdb, rules = core
    bad = tmp_path / "garbled.lvsdb"
    bad.write_text(lvsdb.read_text()[: len(lvsdb.read_text()) // 3])
    with pytest.raises(Exception):
        L2.count(gds, CORE, bad, rules)


# ------------------------------------------------------------------------------------------------ racer_dac's rules

DAC = "racer_dac"


@pytest.fixture(scope="module")
def dac(signoff):
    return _signed_off(signoff, DAC)


def _edit(gds, out, fn):
    """A copy of `gds` (racer_dac, flattened) with fn(layout, top cell) applied: a deliberate test fault."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(DAC)
    top.flatten(True)
    fn(ly, top)
    ly.write(str(out))
    return out


def _bodies(ly, top):
    reg = lambda n: db.Region(top.shapes(ly.find_layer(*LAYERS[n]))).merged()
    return sorted((p.bbox() for p in (reg("GatPoly") & reg("SalBlock")).each()), key=lambda b: b.center().x)


def test_a_dropped_end_dummy_counts_both_ways(dac, tmp_path):
    """The string's first body (the dummy beside VREFN) cut away with its SalBlock: unit 0 has nothing at its left."""
    gds, lvsdb, rules = dac

    def drop(ly, top):
        b = _bodies(ly, top)[0]
        for n in ("GatPoly", "SalBlock"):
            li = ly.find_layer(*LAYERS[n])
            keep = db.Region(top.shapes(li)) - db.Region(b)
            top.shapes(li).clear()
            top.shapes(li).insert(keep)
    bad = _edit(gds, tmp_path / "drop.gds", drop)
    assert L2.count(bad, DAC, lvsdb, rules) >= 1
    assert "string" in {v.rule for v in checks.check_gds(bad, DAC, rules)}


def test_metal_over_one_unit_counts_both_ways(dac, tmp_path):
    """A Metal5 square over the body of unit 100 alone: its metal differs from the first unit's."""
    gds, lvsdb, rules = dac

    def add(ly, top):
        b = _bodies(ly, top)[101]                 # the dummy is body 0: unit 100 is body 101
        top.shapes(ly.layer(*LAYERS["Metal5"])).insert(db.Box(b.center(), b.center()).enlarged(400))
    bad = _edit(gds, tmp_path / "m5.gds", add)
    assert L2.count(bad, DAC, lvsdb, rules) == 1
    assert [v.rule for v in checks.check_gds(bad, DAC, rules)] == ["string"]


def test_a_cut_dac_ring_counts_both_ways(dac, tmp_path):
    """The DAC's guard ring cut across its left side (Activ): it no longer holds the gates and the string."""
    gds, lvsdb, rules = dac

    def cut(ly, top):
        li = ly.find_layer(*LAYERS["Activ"])
        reg = db.Region(top.shapes(li))
        bb = top.bbox()
        slit = db.Box(bb.left - 10, bb.center().y, bb.left + 3000, bb.center().y + 1000)
        top.shapes(li).clear()
        top.shapes(li).insert(reg - db.Region(slit))
    bad = _edit(gds, tmp_path / "cut.gds", cut)
    assert L2.count(bad, DAC, lvsdb, rules) >= 1
    assert "ring" in {v.rule for v in checks.check_gds(bad, DAC, rules)}
