"""tiny_buf's layout: two tiny_inv instances in series and a cmim load on Y (a test cell of hierarchy).

The inverters are tiny_inv's own layout (cells' room beside this one, its build()), placed by
reference (`CellLayout.place`) side by side at tiny_inv's pitch, so that their tie strips, NWell and
ThickGateOx meet. This cell draws only what joins them:
  - MID: a Via1 on I1's Y column and one on I2's A bar, a Metal2 wire between them;
  - Y: a Metal1-to-TopMetal1 stack on I2's Y column, a TopMetal1 wire to the load's top plate;
  - the load CL (cap_cmim, PLUS on Y, MINUS on VSS) right of I2, its Metal5 bottom plate strapped
    down to a Metal1-to-Metal5 stack on the VSS rail;
  - VDD and VSS: Metal1 rails over both inverters' tie strips (and under the load for VSS).
Pins: A on I1's A bar, Y on I2's Y column, VDD and VSS on the rails (Metal1, labels <layer>/25).

Planted fault (FAULTS): open_between_inverters leaves out the Metal2 wire of MID, so I2's input floats.
"""

from racer import cells
from racer.layout import primitives as P
from racer.layout.primitives import DBU, G, Geo, nm, r, via_stack, wire

CHILD = "tiny_inv"
FAULTS = {"open_between_inverters": "no Metal2 wire from I1's Y to I2's A: LVS must fail"}
NETLIST_PARAMS = ()
CAP_GAP = 0.6          # um between I2's cell edge and the load's Metal5 plate


def netlist_params(vals):
    return {}


def build(cell, sizes, fault=None):
    """Draw tiny_buf from sizes["cells"]: its load from ["tiny_buf"]["devices"]["cl"], the inverters'
    sizes from ["tiny_inv"] (through tiny_inv's build)."""
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown fault '{fault}' of {cell.name} (known: {', '.join(FAULTS)})")
    inv = cells.get(CHILD).build_layout(sizes)           # the placed cell's own layout and as-drawn netlist
    cl = sizes["cells"][cell.name]["devices"]["cl"]
    g = Geo(cell.name)
    top = P.CellLayout(g, {}, cell.name, list(cell.pins))
    pitch = inv.info["pitch"]
    i1 = top.place(inv, "I1", {"A": "A", "Y": "MID", "VDD": "VDD", "VSS": "VSS"})
    i2 = top.place(inv, "I2", {"A": "MID", "Y": "Y", "VDD": "VDD", "VSS": "VSS"}, dx=pitch)

    # MID: I1's Y column to I2's A bar on Metal2, below the bar's middle; Y's stack above it
    _, a2 = i2.pin("A")
    _, y1 = i1.pin("Y")
    _, y2 = i2.pin("Y")
    step = nm(0.3)
    y_mid, y_out = a2.center().y - step, a2.center().y + step
    for x in (y1.center().x, a2.center().x):
        g.place(via_stack("Metal1", "Metal2", x, y_mid))
    if fault != "open_between_inverters":
        wire(g, "Metal2", y1.center().x, y_mid, a2.center().x, y_mid, r("M2.a"))

    # the load, right of I2, level with Y's stack
    w_um, l_um = round(cl["w"] * 1e6, 4), round(cl["l"] * 1e6, 4)
    m5 = P.cmim_unit(w_um, l_um, w_um, "Y", "VSS", name="CL", via_plate=min(w_um, l_um))
    m5_box = m5.ports["bottom"][1]
    cell_right = pitch + inv.info["x0"] + pitch
    cx = (cell_right + nm(CAP_GAP) - m5_box.left) // (2 * G) * (2 * G)
    cap = g.place(m5, cx, y_out)
    stack = via_stack("Metal1", "TopMetal1", y2.center().x, y_out)
    g.place(stack)
    h = r("TM1.a") // 2
    g.box("TopMetal1", y2.center().x, y_out - h, cx, y_out + h)

    # rails over the tie strips; VSS runs on under the load, strapped up to its Metal5 plate
    _, vss1 = i1.pin("VSS")
    _, vss2 = i2.pin("VSS")
    _, vdd1 = i1.pin("VDD")
    _, vdd2 = i2.pin("VDD")
    plate = cap["bottom"][1]
    vss = g.box("Metal1", vss1.left, vss1.bottom, plate.right, vss1.top)
    vdd = g.box("Metal1", vdd1.left, vdd1.bottom, vdd2.right, vdd1.top)
    vs = g.place(via_stack("Metal1", "Metal5", cx, vss.center().y))
    sw = max(r("M5.a"), nm(0.6))
    g.box("Metal5", cx - sw // 2, vs["Metal5"][1].bottom, cx + sw // 2, plate.bottom)

    # pins
    _, a1 = i1.pin("A")
    for name, b in (("A", a1), ("Y", y2)):
        g.box("Metal1", b.left, b.bottom, b.right, b.top)
        g.pin("Metal1", name, b)
    g.pin("Metal1", "VDD", vdd)
    g.pin("Metal1", "VSS", vss)
    bb = top.bbox()
    top.info.update(fault=fault, pitch=pitch, bbox_um=(bb.left * DBU, bb.bottom * DBU, bb.right * DBU, bb.top * DBU),
                    pitch_um=pitch * DBU, instances=[i.name for i in top.instances])
    return top
