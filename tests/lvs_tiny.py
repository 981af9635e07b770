"""Tiny GDS + reference-netlist pairs for LVS tests, drawn with klayout.db (our own shapes, no kit cells).

The cell `tiny`: C_S = 2 cmim units PS-VX, C_R = 2 larger units PR-VX (interleaved S R R S), an
hv nmos (A-B, gate G) inside a p+ substrate ring on VSS, and an hv pmos (C-D, gate H) in an NWell
tied to VDD. The shapes are only good enough for the
kit's LVS extraction (no DRC). `VARIANTS` are the faults each drawing can carry; `PAST_VARIANTS` the
just-past ones of tests/test_just_past.py (one grid step off in W or L, two pin labels exchanged, an extra
device, a missing device, a black box, a placed cell the reference does not know).
"""
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "TGO": (44, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal5": (67, 0), "MIM": (36, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}

CS_W, CR_W = 4.03, 4.09
MN_W, MN_L = 0.85, 0.45
MP_W, MP_L = 1.7, 0.4
PINS = ["VX", "PS", "PR", "A", "B", "G", "VSS", "C", "D", "H", "VDD"]
VARIANTS = ("match", "short", "open", "wide", "no_label", "missing_unit")
GRID = 0.005          # the kit's manufacturing grid, um
PAST_VARIANTS = ("w_step", "l_step", "swapped_pins", "extra_device", "missing_device", "black_box", "unknown_cell")
BOX = "pmos_box"      # the placed cell of black_box and unknown_cell (where the pmos stands)


class _Draw:
    def __init__(self, top):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(top)
        self.cur = self.top           # the cell box() draws into

    def box(self, layer, x1, y1, x2, y2):
        self.cur.shapes(self.ly.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y, datatype=25):
        ln = LAYERS[layer][0]
        self.top.shapes(self.ly.layer(ln, datatype)).insert(db.DText(text, x, y))
        self.top.shapes(self.ly.layer(ln, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def cmim(self, x, y, w):
        self.box("Metal5", x - 0.6, y - 0.6, x + w + 0.6, y + w + 0.6)
        self.box("MIM", x, y, x + w, y + w)
        cx, cy = x + w / 2, y + w / 2
        self.box("TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
        self.box("TopMetal1", x + 0.2, y + 0.2, x + w - 0.2, y + w - 0.2)

    def nmos(self, x, y, w, l, pmos=False, bare=False):
        """An hv MOS (pmos: in an NWell with an n+ tie); `bare`: its Metal1 pads only, no device."""
        def dev(layer, *b):
            if not bare:
                self.box(layer, *b)
        dev("Activ", x - 1.0, y, x + l + 1.0, y + w)
        if pmos:
            dev("pSD", x - 1.2, y - 0.2, x + l + 1.2, y + w + 0.2)
            dev("NWell", x - 2.5, y - 1.5, x + l + 6.0, y + w + 2.0)
            dev("Activ", x + l + 3.0, y, x + l + 4.0, y + w)          # n+ well tie
            dev("Cont", x + l + 3.42, y + w / 2 - 0.08, x + l + 3.58, y + w / 2 + 0.08)
            self.box("Metal1", x + l + 3.2, y, x + l + 3.8, y + w)
        dev("GatPoly", x, y - 0.3, x + l, y + w + 0.8)
        dev("TGO", x - 1.5, y - 1.0, x + l + 1.5, y + w + 1.5)
        for sx in (x - 0.7, x + l + 0.5):
            dev("Cont", sx, y + w / 2 - 0.08, sx + 0.16, y + w / 2 + 0.08)
            self.box("Metal1", sx - 0.1, y, sx + 0.26, y + w)
        gx = x + l / 2
        dev("Cont", gx - 0.08, y + w + 0.5, gx + 0.08, y + w + 0.66)
        self.box("Metal1", gx - 0.2, y + w + 0.4, gx + 0.2, y + w + 1.2)
        return {"A": (x - 0.62, y + w / 2), "B": (x + l + 0.58, y + w / 2), "G": (gx, y + w + 1.0),
                "W": (x + l + 3.5, y + w / 2)}

    def ring(self, x1, y1, x2, y2, t=0.5):
        for b in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
            self.box("Activ", *b)
            self.box("pSD", b[0] - 0.1, b[1] - 0.1, b[2] + 0.1, b[3] + 0.1)
            self.box("Metal1", *b)
        for i in range(int((x2 - x1) - 1)):
            xx = x1 + 0.5 + i
            self.box("Cont", xx, y1 + 0.17, xx + 0.16, y1 + 0.33)


def draw(path, variant="match", top="tiny"):
    """Write the tiny cell (with the fault `variant`) to path; return path."""
    if variant not in VARIANTS + PAST_VARIANTS:
        raise ValueError(variant)
    d = _Draw(top)
    order = ["PS", "PR", "PR", "PS"]
    if variant == "missing_unit":
        order = ["PS", "PR", "PR"]
    xs = [8.0 * i for i in range(len(order))]
    for x, net in zip(xs, order):
        w = CR_W if net == "PR" else CS_W
        d.cmim(x, 0, w)
        if net == "PS":      # up to the PS strap
            d.box("TopMetal1", x + 1, 3.0, x + 2, 7.0)
        else:                # down to the PR strap
            d.box("TopMetal1", x + 1, -5.0, x + 2, 1.0)
    right = xs[-1] + 4.7
    d.box("TopMetal1", 0, 6.0, right, 7.0)        # PS strap
    d.box("TopMetal1", 0, -5.0, right, -4.0)      # PR strap
    if variant == "open":                          # VX strap cut between the 2nd and 3rd unit
        d.box("Metal5", -0.6, -2.6, 12.0, -0.5)
        d.box("Metal5", 14.0, -2.6, right, -0.5)
        d.label("Metal5", "VX", 20.0, -1.5)
    else:
        d.box("Metal5", -0.6, -2.6, right, -0.5)
    if variant == "short":                         # a TopMetal1 bar joins PS and PR
        d.box("TopMetal1", -3.0, -5.0, -2.0, 7.0)
        d.box("TopMetal1", -3.0, 6.0, 0.5, 7.0)
        d.box("TopMetal1", -3.0, -5.0, 0.5, -4.0)
    vx_dt = 0 if variant == "no_label" else 25     # datatype 0: the kit's LVS reads no such text
    d.label("Metal5", "VX", 1.0, -1.5, datatype=vx_dt)
    d.label("TopMetal1", "PS", 1.0, 6.5)
    d.label("TopMetal1", "PR", 1.0, -4.5)
    mn_w = {"wide": 2 * MN_W, "w_step": MN_W + GRID}.get(variant, MN_W)
    mn_l = MN_L + GRID if variant == "l_step" else MN_L
    p = d.nmos(50.0, 0.0, mn_w, mn_l)
    if variant == "swapped_pins":                  # the labels of A (source) and G (gate) exchanged
        p["A"], p["G"] = p["G"], p["A"]
    for k in ("A", "B", "G"):
        d.label("Metal1", k, *p[k])
    if variant == "extra_device":                  # a second nmos: drain on B, gate on G, source open
        e = d.nmos(53.5, 0.0, MN_W, MN_L)
        d.box("Metal1", p["B"][0], 0.0, e["A"][0], 0.2)
        d.box("Metal1", p["G"][0], 1.7, e["G"][0], 2.0)
    d.ring(45.0, -5.0, 56.0, 5.0)
    d.label("Metal1", "VSS", 46.0, -4.75)
    if variant in ("black_box", "unknown_cell"):   # the pmos's place taken by a placed cell of its own
        d.cur = d.ly.create_cell(BOX)
    q = d.nmos(65.0, 0.0, MP_W, MP_L, pmos=True, bare=variant in ("missing_device", "black_box"))
    if d.cur is not d.top:
        d.top.insert(db.CellInstArray(d.cur.cell_index(), db.Trans()))
        d.cur = d.top
    for k, n in (("A", "C"), ("B", "D"), ("G", "H"), ("W", "VDD")):
        d.label("Metal1", n, *q[k])
    d.ly.write(str(path))
    return Path(path)


def reference(path, top="tiny", variant="match"):
    """The matching LVS reference, in the form `racer netlist` writes (xschem vector unit names).
    For `black_box` the pmos sits in a .subckt of its own (BOX), where the layout places a cell of that
    name; every other variant's reference is the matching one."""
    mp = f"MMP1 C H D VDD sg13_hv_pmos w={MP_W}u l={MP_L}u ng=1 m=1"
    head = []
    if variant == "black_box":
        head = [f".subckt {BOX} C H D VDD", mp, ".ends", ""]
        mp = f"XBOX C H D VDD {BOX}"
    lines = head + [f".subckt {top} {' '.join(PINS)}",
             f"CCS[1] PS VX cap_cmim w={CS_W}u l={CS_W}u m=1",
             f"CS[0] PS VX cap_cmim w={CS_W}u l={CS_W}u m=1",
             f"CCR[1] PR VX cap_cmim w={CR_W}u l={CR_W}u m=1",
             f"CR[0] PR VX cap_cmim w={CR_W}u l={CR_W}u m=1",
             f"MMN1 B G A VSS sg13_hv_nmos w={MN_W}u l={MN_L}u ng=1 m=1",
             mp,
             ".ends", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)
