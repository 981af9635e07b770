"""A deliberate test bug, made here in a copy and never in the product: a Metal1 sliver one grid step under M1.a
drawn beside the sign-off's racer_comp. The drc_kit rows' second run (tests/drc_flat.py: the kit's deck in flat
mode, its report read as XML) counts at least one marker on that copy (the sign-off's own GDS counts none:
tests/test_second.py)."""
import klayout.db as db

import drc_flat
from racer.layout.primitives import LAYERS
from racer.layout.rules import GRID, R

CELL = "racer_comp"


def test_the_flat_run_counts_a_sliver(signoff, tmp_path):
    gds = signoff["build"] / CELL / "layout" / f"{CELL}.gds"
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL)
    b = top.bbox()
    w = int(round((R("M1.a") - GRID) / ly.dbu))          # one grid step under Metal1's least width
    top.shapes(ly.layer(*LAYERS["Metal1"])).insert(db.Box(b.right + 5000, b.bottom, b.right + 5000 + w, b.bottom + 2000))
    bad = tmp_path / "sliver.gds"
    ly.write(str(bad))
    assert drc_flat.count(bad, CELL, tmp_path / "bad") >= 1
