"""tiny_inv's layout: one hv inverter on racer.layout's primitives (a test cell, placed twice by tiny_buf).

Bottom to top: a p+ substrate tie strip (VSS), the nmos (gate contact above), the gates' Metal1 bar
(A), the pmos (gate contact below) in an NWell with an n+ tie strip (VDD) above it. The drains meet
in a Metal1 column right of the gate bar (Y). The pSD of the substrate tie and the NWell span the
cell's full width (`info["pitch"]`, from `info["x0"]`) and the ThickGateOx a little more, so that two
instances side by side at that pitch merge them; the tie strips' Activ stops Act.b/2 short of the
edges (two neighbours' strips stay apart: the parent joins them in Metal1).

Pins (Metal1, labels <layer>/25, pin shapes <layer>/2): A the gate bar, Y the drain column, VDD and
VSS the two strips. A parent reaches A and Y with a Via1 inside the pin shape (both are wide enough
for a Via1's Metal1 pad).
"""

from racer.layout import primitives as P
from racer.layout.primitives import DBU, G, Geo, nm, r

FAULTS = {}
NETLIST_PARAMS = ()


def netlist_params(vals):
    return {}


def _up(v):
    return -(-v // G) * G


def build(cell, sizes, fault=None):
    """Draw the inverter from sizes["cells"][cell.name]["devices"] (mn, mp: w, l in metres)."""
    if fault is not None:
        raise ValueError(f"{cell.name} has no planted faults")
    d = sizes["cells"][cell.name]["devices"]
    g = Geo(cell.name)
    mn = P.mos("nmos", d["mn"]["w"] * 1e6, d["mn"]["l"] * 1e6, {"d": "Y", "g": "A", "s": "VSS", "b": "VSS"},
               gate="top", name="MN")
    mp = P.mos("pmos", d["mp"]["w"] * 1e6, d["mp"]["l"] * 1e6, {"d": "Y", "g": "A", "s": "VDD", "b": "VDD"},
               gate="bottom", name="MP")
    # pmos above the nmos: Activ to Activ the NWell's enclosure of the pmos plus its space to N+ Activ
    n_act, p_act0 = mn.ports["activ"][1], mp.ports["activ"][1]
    dy = _up(n_act.top + r("NW.c1") + r("NW.d1") + nm(0.05))
    dx = mn.ports["g"][1].center().x - mp.ports["g"][1].center().x     # gate pads one above the other
    pn = g.place(mn)
    pp = g.place(mp, dx, dy - p_act0.bottom)
    gn, gp = pn["g"][1], pp["g"][1]
    v1 = P.via_stack("Metal1", "Metal2", 0, 0).ports["Metal1"][1].width()   # a Via1's Metal1 pad
    half = max(gn.width(), v1) // 2
    cx = gn.center().x
    bar = g.box("Metal1", cx - half, gn.bottom, cx + half, gp.top)       # A: the gates joined
    # Y: a Metal1 column right of the bar, over both drains
    m1b = r("M1.b")
    y_l = bar.right + m1b
    y_w = max(r("M1.a"), v1)
    dn, dp = pn["d"][1], pp["d"][1]
    y_r = max(dn.right, dp.right, y_l + y_w)
    ycol = g.box("Metal1", y_l, dn.bottom, y_r, dp.top)
    for dd in (dn, dp):
        g.box("Metal1", min(dd.left, y_l), dd.bottom, y_r, dd.top)
    # cell width: the NWell's enclosure of everything drawn, both sides
    act_l = min(n_act.left, pp["activ"][1].left)
    act_r = max(n_act.right, pp["activ"][1].right, y_r)
    x0, x1 = act_l - r("NW.c1"), act_r + r("NW.c1")
    # VSS: p+ tie strip below the nmos, clear of its gate's end cap by pSD.j1
    poly_bot = pn["gate"][1].bottom
    e = max(r("pSD.c1"), r("Cnt.g2") - r("Cnt.c"))
    strip_h = r("Cnt.a") + 2 * r("Cnt.c")
    vss_t = _up(poly_bot - r("pSD.j1") - e - G) // G * G
    vss_t = min(vss_t, pn["s"][1].bottom - m1b)
    m = _up(r("Act.b") // 2 + G)               # neighbours' strips at this pitch stay Act.b apart
    vss = P.tie("p", x0 + m, vss_t - strip_h, x1 - m, vss_t, "VSS", name="tap_vss")
    g.place(vss)
    g.box("pSD", x0, vss_t - strip_h - e, x1, vss_t + e)                 # one pSD along a row of cells
    sn = pn["s"][1]
    g.box("Metal1", sn.left, vss_t - strip_h, sn.right, sn.top)        # nmos source down to the strip
    # VDD: n+ tie strip above the pmos, clear of its pSD by pSD.d1, in the NWell
    psd_top = mp.bbox("pSD").moved(dx, dy - p_act0.bottom).top
    vdd_b = _up(max(psd_top + r("pSD.d1"), pp["s"][1].top + m1b, pp["d"][1].top + m1b))
    nw_e = r("NW.e1")
    vdd = P.tie("n", x0 + nw_e, vdd_b, x1 - nw_e, vdd_b + strip_h, "VDD", name="tap_vdd")
    g.place(vdd)
    sp = pp["s"][1]
    g.box("Metal1", sp.left, sp.bottom, sp.right, vdd_b + strip_h)     # pmos source up to the strip
    nw_b = pp["activ"][1].bottom - r("NW.c1")
    g.box("NWell", x0, nw_b, x1, vdd_b + strip_h + nw_e)
    tgo = max(r("TGO.a"), r("TGO.c"))
    bb = g.bbox("Activ")
    g.box("ThickGateOx", bb.left - tgo, bb.bottom - tgo, bb.right + tgo, bb.top + tgo)   # overlaps a neighbour's
    # pins
    g.pin("Metal1", "A", bar)
    g.pin("Metal1", "Y", ycol)
    g.pin("Metal1", "VSS", vss.ports["m1"][1])
    g.pin("Metal1", "VDD", vdd.ports["m1"][1])
    g.port("A", "Metal1", bar)
    g.port("Y", "Metal1", ycol)
    g.port("VSS", "Metal1", vss.ports["m1"][1])
    g.port("VDD", "Metal1", vdd.ports["m1"][1])
    bbox = g.bbox()
    info = {"fault": None, "pitch": x1 - x0, "x0": x0, "bbox_um": (bbox.left * DBU, bbox.bottom * DBU,
                                                                     bbox.right * DBU, bbox.top * DBU),
            "pitch_um": (x1 - x0) * DBU}
    return P.CellLayout(g, info, cell.name, list(cell.pins))
