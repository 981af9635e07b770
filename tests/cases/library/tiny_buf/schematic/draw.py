"""Draws tiny_buf.sch and tiny_buf.sym beside it (run once; the two files are committed).

Two tiny_inv instances (its symbol, tiny_inv.sym, found on the library path `racer netlist` sets)
and the cmim load, whose sides read ::racer(tbuf_cl_<w|l>) from sizes.tcl.

    .venv/bin/python tests/cases/library/tiny_buf/schematic/draw.py
"""
from pathlib import Path

from racer import xsch
from racer.spec import read_yaml

HERE = Path(__file__).resolve().parent
CELL = "tiny_buf"
CHILD = "tiny_inv"
PINS = [(q["name"], q["dir"]) for q in read_yaml(HERE.parent / "spec.yaml")["pins"]]
CHILD_PINS = [(q["name"], q["dir"]) for q in read_yaml(HERE.parent.parent / CHILD / "spec.yaml")["pins"]]
# instance, {child pin: net}
INSTANCES = [("xI1", {"A": "A", "Y": "MID", "VDD": "VDD", "VSS": "VSS"}),
             ("xI2", {"A": "MID", "Y": "Y", "VDD": "VDD", "VSS": "VSS"})]


def draw_sch(folder=HERE):
    s = xsch.Sch()
    s.text(0, -330, "tiny_buf: two tiny_inv in series, a cmim load on Y (a test cell of RACER's hierarchy)", 0.5)
    s.pins(PINS)
    for i, (name, nets) in enumerate(INSTANCES):
        s.cell(f"{CHILD}.sym", name, 200 + 400 * i, -100, CHILD_PINS, nets)
    s.cmim("CL", 1000, -100, "Y", "VSS", "tbuf_cl_w", "tbuf_cl_l")
    s.write(Path(folder) / f"{CELL}.sch")


def draw_sym(folder=HERE):
    xsch.symbol(PINS, Path(folder) / f"{CELL}.sym")


if __name__ == "__main__":
    draw_sch()
    draw_sym()
