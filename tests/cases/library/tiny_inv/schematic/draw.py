"""Draws tiny_inv.sch and tiny_inv.sym beside it (run once; the two files are committed).

Sizes read ::racer(tinv_<device>_<w|l|ng>) from sizes.tcl through xschem's tcleval().

    .venv/bin/python tests/cases/library/tiny_inv/schematic/draw.py
"""
from pathlib import Path

from racer import xsch
from racer.spec import read_yaml

HERE = Path(__file__).resolve().parent
CELL = "tiny_inv"
PINS = [(q["name"], q["dir"]) for q in read_yaml(HERE.parent / "spec.yaml")["pins"]]
# name, kind, drain, gate, source, bulk, size key (sizes.tcl's tinv_<key>_w / _l / _ng)
DEVICES = [("MN", "nmos", "Y", "A", "VSS", "VSS", "mn"),
           ("MP", "pmos", "Y", "A", "VDD", "VDD", "mp")]


def draw_sch(folder=HERE):
    s = xsch.Sch()
    s.text(0, -330, "tiny_inv: an hv inverter (a test cell of RACER's hierarchy)", 0.5)
    s.pins(PINS)
    for i, (name, kind, d, g, src, b, key) in enumerate(DEVICES):
        s.mos(kind, name, 60 + 260 * i, -100, d, g, src, b, key,
              size_keys=(f"tinv_{key}_w", f"tinv_{key}_l", f"tinv_{key}_ng"))
    s.write(Path(folder) / f"{CELL}.sch")


def draw_sym(folder=HERE):
    xsch.symbol(PINS, Path(folder) / f"{CELL}.sym")


if __name__ == "__main__":
    draw_sch()
    draw_sym()
