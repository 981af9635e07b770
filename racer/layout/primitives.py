"""RACER's own klayout.db primitives for IHP SG13G2 (none of the kit's PCells or macros).

Every primitive returns a `Geo`: its shapes per layer (klayout.db.Region, 1 nm database unit,
every coordinate on the 5 nm grid), the devices it contains with their nets and sizes, and named
ports (a layer and a box) that a caller connects to. Layout and netlist travel together, as in
glayout: `Geo.place()` copies a child with its devices, renaming nets on the way (flat).

A cell is a `CellLayout` (a Geo with the cell's name and pins). One cell may place another cell as
an instance (`CellLayout.place()`): the GDS then holds the child as a cell of its own, placed by
reference, and the as-drawn netlist the child's .subckt and an X line (hierarchy, not flattening).
The parent joins a child pin by drawing metal onto the child's pin shape (`Instance.pin()`).

Rule values come from racer.layout.rules by the kit's rule name; none is typed here.
"""
import math

import klayout.db as db

from .rules import GRID, R

# GDS layer/datatype of the drawing layers (docs/design.md; toolchain notes).
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "SalBlock": (28, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0),     # the rppd's (the kit's LVS layer table)
}
PIN_DATATYPE = 2       # pin shapes <layer>/2
LABEL_DATATYPE = 25    # label texts <layer>/25 (read by the kit's LVS)

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]     # VIAS[i] joins METALS[i] and METALS[i+1]
_METAL_RULE = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5",
               "TopMetal1": "TM1", "TopMetal2": "TM2"}

DBU = 0.001            # um per database unit
G = int(round(GRID / DBU))   # grid in database units (5)


def nm(um):
    """um -> database units, snapped to the nearest grid point."""
    return int(round(um / DBU / G)) * G


def nm_up(um):
    """um -> database units, rounded up to the grid (for minimum sizes)."""
    return int(math.ceil(round(um / DBU / G, 6))) * G


def r(name):
    """A rule in database units (rounded up to the grid)."""
    return nm_up(R(name))


def metal_width(metal):
    return r(f"{_METAL_RULE[metal]}.a")


def metal_space(metal):
    return r(f"{_METAL_RULE[metal]}.b")


def metal_area(metal):
    """Minimum area in um2 (TopMetal1/2 have none beyond their width)."""
    key = f"{_METAL_RULE[metal]}.d"
    try:
        return R(key)
    except KeyError:
        return 0.0


class Geo:
    """Shapes per layer, labelled pins, devices with nets, and named ports."""

    def __init__(self, name=""):
        self.name = name
        self.shapes = {}          # layer -> db.Region
        self.pins = []            # (layer, text, db.Box): pin shape <layer>/2 and label <layer>/25
        self.devices = []         # dicts: kind, name, nets, w, l (um)
        self.ports = {}           # name -> (layer, db.Box)

    # -- drawing
    def region(self, layer):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        return self.shapes.setdefault(layer, db.Region())

    def box(self, layer, x1, y1, x2, y2):
        b = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        _check_grid(b)
        self.region(layer).insert(b)
        return b

    def add(self, layer, shape):
        """A db.Box, db.Polygon or db.Region."""
        if isinstance(shape, db.Region):
            self.region(layer).insert(shape)
        else:
            self.region(layer).insert(shape)
        return shape

    def cut(self, layer, shape):
        """Remove a box/polygon/region from a layer."""
        reg = shape if isinstance(shape, db.Region) else db.Region(shape)
        self.shapes[layer] = self.region(layer) - reg

    def port(self, name, layer, b):
        self.ports[name] = (layer, b)
        return b

    def pin(self, layer, text, b):
        """A pin of the cell: shape on <layer>/2, label on <layer>/25 at its centre (b inside drawn metal)."""
        self.pins.append((layer, text, b))

    def device(self, kind, name, nets, **params):
        self.devices.append({"kind": kind, "name": name, "nets": dict(nets), **params})

    # -- composition
    def place(self, child, dx=0, dy=0, mirror_x=False, mirror_y=False, nets=None, prefix="", dprefix=None):
        """Copy child into self, mirrored (x -> -x if mirror_x, y -> -y if mirror_y) then moved by (dx, dy).

        nets renames the child's nets (devices and pins); prefix goes before its port names and
        dprefix (default: prefix) before its device names.
        Returns the child's ports, transformed, keyed by their names."""
        t = _trans(dx, dy, mirror_x, mirror_y)
        for layer, reg in child.shapes.items():
            self.region(layer).insert(reg.transformed(t))
        nets = nets or {}
        for layer, text, b in child.pins:
            self.pins.append((layer, nets.get(text, text), b.transformed(t)))
        for d in child.devices:
            d2 = dict(d)
            d2["name"] = (prefix if dprefix is None else dprefix) + d["name"]
            d2["nets"] = {k: nets.get(v, v) for k, v in d["nets"].items()}
            self.devices.append(d2)
        out = {}
        for name, (layer, b) in child.ports.items():
            out[name] = (layer, b.transformed(t))
            self.ports[prefix + name] = out[name]
        return out

    def bbox(self, *layers):
        bb = db.Box()
        for layer, reg in self.shapes.items():
            if layers and layer not in layers:
                continue
            bb += reg.bbox()
        return bb

    def merge(self):
        for layer in list(self.shapes):
            self.shapes[layer] = self.shapes[layer].merged()

    # -- output
    def write(self, layout, cell):
        for layer, reg in self.shapes.items():
            li = layout.layer(*LAYERS[layer])
            cell.shapes(li).insert(reg.merged())
        for layer, text, b in self.pins:
            ln, _ = LAYERS[layer]
            cell.shapes(layout.layer(ln, PIN_DATATYPE)).insert(b)
            t = db.Text(text, db.Trans(b.center()))
            t.size = 200
            cell.shapes(layout.layer(ln, LABEL_DATATYPE)).insert(t)


def _trans(dx, dy, mirror_x, mirror_y):
    # db.Trans(rotation in quarter turns, mirror about the x axis first, dx, dy)
    if mirror_x and mirror_y:
        return db.Trans(2, False, dx, dy)
    if mirror_x:
        return db.Trans(2, True, dx, dy)     # y -> -y, then a half turn: x -> -x
    if mirror_y:
        return db.Trans(0, True, dx, dy)
    return db.Trans(0, False, dx, dy)


def _check_grid(b):
    for v in (b.left, b.right, b.bottom, b.top):
        if v % G:
            raise ValueError(f"off-grid coordinate {v} nm in {b}")


def box_c(cx, cy, w, h):
    """Box of size w x h (dbu) centred at (cx, cy); the half sizes must land on the grid."""
    return db.Box(cx - w // 2, cy - h // 2, cx - w // 2 + w, cy - h // 2 + h)


def grow(b, dx, dy=None):
    dy = dx if dy is None else dy
    return db.Box(b.left - dx, b.bottom - dy, b.right + dx, b.top + dy)


def _fit(length, size, space, margin):
    """Number of cuts of `size` at `space` that fit in `length` with `margin` each end (at least 1)."""
    return max(1, (length - 2 * margin - size) // (size + space) + 1)


def cut_array(g, layer, area, size, space, margin):
    """Centred array of square cuts inside box `area`, `margin` from its edges; returns the cut boxes."""
    nx = _fit(area.width(), size, space, margin)
    ny = _fit(area.height(), size, space, margin)
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    x0 = area.left + (area.width() - span_x) // 2 // G * G
    y0 = area.bottom + (area.height() - span_y) // 2 // G * G
    out = []
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            out.append(g.box(layer, x, y, x + size, y + size))
    return out


def finger(w, l, ng, what):
    """(width of one finger, length) in um of a MOS whose total width w and length l are given in metres, drawn in
    ng fingers: both on the layout's grid. RacerInputError naming `what` (the sizing's entry) if it cannot be drawn."""
    from ..errors import RacerInputError
    w, l = round(float(w) * 1e6, 4), round(float(l) * 1e6, 4)
    if ng < 1 or not (w > 0 and l > 0):
        raise RacerInputError(f"sizes: {what}: w, l must be positive and ng at least 1")
    wf = round(w / ng, 4)
    for name, v in (("w/ng", wf), ("l", l)):
        if abs(v / GRID - round(v / GRID)) > 1e-6:
            raise RacerInputError(f"sizes: {what}.{name} = {v} um is off the {GRID * 1000:.0f} nm grid")
    return wf, l


def gate_pad():
    """(width, height) in dbu of the Metal1 pad on a MOS gate contact: the contact with its Metal1
    end cap all round, stretched to the Metal1 minimum area."""
    ca, m1e = r("Cnt.a"), r("M1.c1")
    pw = ca + 2 * m1e + 2 * G * 2
    return pw, max(ca + 2 * m1e, nm_up(R("M1.d") / (pw * DBU)))


# --------------------------------------------------------------------------------------------
# MOS transistors (sg13_hv_nmos / sg13_hv_pmos), one finger.
# Local frame: Activ from (0, 0) to (2 sd + L, W); source left, drain right, gate poly vertical;
# gate contact above (gate="top") or below (gate="bottom") the Activ.

def mos(kind, w, l, nets, gate="top", name="M", stretch="up"):
    """hv MOS of width w and length l (um). nets: d, g, s, b. Ports: s, d (Metal1 over the
    contacts), g (Metal1 pad on the gate contact; none if gate="none"), activ, gate (the poly).
    gate="none" leaves the poly with end caps only (the caller joins gates); `stretch` then says
    which way short source/drain Metal1 grows to meet the area rule."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(kind)
    if gate not in ("top", "bottom", "none"):
        raise ValueError(gate)
    lmin = R("Gat.a3") if kind == "nmos" else R("Gat.a4")
    if l < lmin - 1e-9:
        raise ValueError(f"{kind} L {l} um below the kit's {lmin} um")
    g = Geo(name)
    W, L = nm(w), nm(l)
    ca, cb, cc, cf = r("Cnt.a"), r("Cnt.b"), r("Cnt.c"), r("Cnt.f")
    m1e = r("M1.c1")
    sd = cc + ca + cf                       # source/drain length: enclosure + contact + gate spacing
    act = g.box("Activ", 0, 0, 2 * sd + L, W)
    g.port("activ", "Activ", act)
    # contacts on source and drain, one column each
    n = _fit(W, ca, cb, cc)
    span = n * ca + (n - 1) * cb
    y0 = (W - span) // 2 // G * G
    m1min_len = nm_up(R("M1.d") / ((ca + 2 * m1e) * DBU))
    for side, x in (("s", cc), ("d", sd + L + cf)):
        for i in range(n):
            g.box("Cont", x, y0 + i * (ca + cb), x + ca, y0 + i * (ca + cb) + ca)
        lo, hi = y0 - m1e, y0 + span + m1e
        if hi - lo < m1min_len:             # meet the Metal1 area: stretch away from the gate contact
            if gate == "top" or (gate == "none" and stretch == "down"):
                lo = hi - m1min_len
            else:
                hi = lo + m1min_len
        g.port(side, "Metal1", g.box("Metal1", x - m1e, lo, x + ca + m1e, hi))
    # gate: end cap on the far side, contact head on the gate side
    cap = r("Gat.c")
    gc = r("Cnt.e") + 2 * G * 4             # contact's distance from the Activ edge (rule plus margin)
    cd = r("Cnt.d")
    pad_w = max(L, ca + 2 * cd)
    gx0 = sd + (L - pad_w) // 2
    if gate == "none":
        g.port("gate", "GatPoly", g.box("GatPoly", sd, -cap, sd + L, W + cap))
    elif gate == "top":
        cy = W + gc
        poly = g.box("GatPoly", sd, -cap, sd + L, cy + ca + cd)
        g.box("GatPoly", gx0, cy - cd, gx0 + pad_w, cy + ca + cd)
    else:
        cy = -gc - ca
        poly = g.box("GatPoly", sd, cy - cd, sd + L, W + cap)
        g.box("GatPoly", gx0, cy - cd, gx0 + pad_w, cy + ca + cd)
    if gate != "none":
        g.port("gate", "GatPoly", poly)
        cx = sd + (L - ca) // 2 // G * G
        g.box("Cont", cx, cy, cx + ca, cy + ca)
        g.port("gcont", "Cont", db.Box(cx, cy, cx + ca, cy + ca))
        # gate Metal1 pad, stretched away from the device to meet the Metal1 area
        pw, ph = gate_pad()
        px = cx + ca // 2 - pw // 2
        if gate == "top":
            pad = g.box("Metal1", px, cy - m1e, px + pw, cy - m1e + ph)
        else:
            pad = g.box("Metal1", px, cy + ca + m1e - ph, px + pw, cy + ca + m1e)
        g.port("g", "Metal1", pad)
    # thick gate oxide (hv device)
    tgo = max(r("TGO.a"), r("TGO.c"))
    g.box("ThickGateOx", -tgo, -tgo, act.right + tgo, W + tgo)
    if kind == "pmos":
        g.box("pSD", -r("pSD.c"), -r("pSD.i1"), act.right + r("pSD.c"), W + r("pSD.i1"))
        nw = r("NW.c1")
        g.box("NWell", -nw, -nw, act.right + nw, W + nw)
    g.device(kind, name, nets, w=round(W * DBU, 4), l=round(L * DBU, 4))
    return g


# --------------------------------------------------------------------------------------------
# Taps

def tie(kind, x1, y1, x2, y2, net, name="tap"):
    """A straight tap strip: Activ box with a row of contacts and Metal1 over it.
    kind "p": substrate tie (pSD); kind "n": NWell tie (N+, the caller draws the NWell around it)."""
    g = Geo(name)
    a = g.box("Activ", x1, y1, x2, y2)
    ca, cb, cc = r("Cnt.a"), r("Cnt.b"), r("Cnt.c")
    cut_array(g, "Cont", a, ca, cb, cc)
    m = g.box("Metal1", x1, y1, x2, y2)
    g.port("m1", "Metal1", m)
    if kind == "p":
        e = max(r("pSD.c1"), r("Cnt.g2") - cc)
        g.box("pSD", x1 - e, y1 - e, x2 + e, y2 + e)
    elif kind != "n":
        raise ValueError(kind)
    return g


def guard_ring(outer, width, net, name="guard"):
    """Closed p+ substrate ring (Activ + pSD + Cont + Metal1) whose outer edge is box `outer` (dbu)."""
    g = Geo(name)
    o = outer
    i = grow(o, -width)
    ring = db.Region(o) - db.Region(i)
    g.add("Activ", ring)
    g.add("Metal1", ring)
    e = max(r("pSD.c1"), r("Cnt.g2") - r("Cnt.c"))
    g.add("pSD", db.Region(grow(o, e)) - db.Region(grow(i, -e)))
    ca, cb, cc = r("Cnt.a"), r("Cnt.b"), r("Cnt.c")
    # contacts along each side; the vertical sides stop short of the corners the horizontal ones fill
    cut_array(g, "Cont", db.Box(o.left, o.top - width, o.right, o.top), ca, cb, cc)
    cut_array(g, "Cont", db.Box(o.left, o.bottom, o.right, o.bottom + width), ca, cb, cc)
    cut_array(g, "Cont", db.Box(o.left, i.bottom + cb, o.left + width, i.top - cb), ca, cb, cc)
    cut_array(g, "Cont", db.Box(i.right, i.bottom + cb, o.right, i.top - cb), ca, cb, cc)
    g.port("ring", "Metal1", o)
    g.port("inner", "Metal1", i)
    return g


# --------------------------------------------------------------------------------------------
# Vias

def _via_rules(via):
    """(size, space, lower-metal enclosure, upper-metal enclosure) of a via layer, in dbu."""
    if via in ("Via1", "Via2", "Via3", "Via4"):
        k = "V" + via[-1]
        e = r(f"{k}.c1")                    # endcap enclosure on every side: safe for any direction
        return r(f"{k}.a"), r(f"{k}.b"), e, e
    if via == "TopVia1":
        return r("TV1.a"), r("TV1.b"), r("TV1.c"), r("TV1.d")
    if via == "TopVia2":
        return r("TV2.a"), r("TV2.b"), r("TV2.c"), r("TV2.d")
    raise KeyError(via)


def via_stack(bottom, top, cx, cy, w=0, h=0, name="via"):
    """Vias from metal `bottom` up to metal `top`, centred at (cx, cy) in dbu, each level an array
    filling at least w x h (dbu); every metal between gets a pad that meets its width and area.
    Ports: the pad on each metal, by the metal's name."""
    g = Geo(name)
    i0, i1 = METALS.index(bottom), METALS.index(top)
    if i1 <= i0:
        raise ValueError(f"via_stack {bottom} -> {top}")
    pads = {}
    for k in range(i0, i1):
        via = VIAS[k]
        size, space, e_lo, e_hi = _via_rules(via)
        nx = max(1, (w - size) // (size + space) + 1) if w else 1
        ny = max(1, (h - size) // (size + space) + 1) if h else 1
        sx = nx * size + (nx - 1) * space
        sy = ny * size + (ny - 1) * space
        x0 = cx - sx // 2 // G * G
        y0 = cy - sy // 2 // G * G
        for ix in range(nx):
            for iy in range(ny):
                x, y = x0 + ix * (size + space), y0 + iy * (size + space)
                g.box(via, x, y, x + size, y + size)
        arr = db.Box(x0, y0, x0 + sx, y0 + sy)
        for metal, e in ((METALS[k], e_lo), (METALS[k + 1], e_hi)):
            b = grow(arr, e)
            pads[metal] = pads.get(metal, db.Box()) + b
    for metal, b in pads.items():
        b = b + box_c(cx, cy, w, h) if (w and h) else b
        # minimum width and area, grown symmetrically
        mw = metal_width(metal)
        if b.width() < mw:
            b = grow(b, (mw - b.width() + 2 * G - 1) // (2 * G) * G, 0)
        if b.height() < mw:
            b = grow(b, 0, (mw - b.height() + 2 * G - 1) // (2 * G) * G)
        amin = metal_area(metal)
        while b.width() * b.height() * DBU * DBU < amin - 1e-12:
            b = grow(b, G)
        g.port(metal, metal, g.box(metal, b.left, b.bottom, b.right, b.top))
    return g


# --------------------------------------------------------------------------------------------
# cmim unit

def cmim_unit(w, l, plate, plus, minus, name="C", bottom=True, via_plate=None):
    """cap_cmim of w x l um centred at the origin: MIM over Metal5 (MIM.c enclosure) under a square
    TopMetal1 plate of side `plate` um, joined to the MIM by TopVia1 inside MIM (MIM.d).

    The plate may sit inside the MIM or cover it together with its Metal5 margin (the MIM.c
    enclosure all round, or more: the plate then hides the unit's own bottom plate from everything
    above it).
    The TopVia1 array fills a centred square of side `via_plate` um (default: the plate) inside the MIM.
    bottom=False leaves the Metal5 to the caller (a shared plate). Ports: plate, mim, bottom."""
    g = Geo(name)
    W, L, P = nm(w), nm(l), nm(plate)
    VP = P if via_plate is None else min(nm(via_plate), P)
    if W % (2 * G) or L % (2 * G) or P % (2 * G) or VP % (2 * G):
        raise ValueError("cmim sizes must be even multiples of the grid to stay centred")
    if min(w, l) < R("MIM.a") - 1e-9 or w * l < R("MIM.f") - 1e-9 or w * l > R("MIM.g"):
        raise ValueError(f"cmim {w} x {l} um is outside MIM.a/f/g")
    mim = g.box("MIM", -W // 2, -L // 2, W // 2, L // 2)
    g.port("mim", "MIM", mim)
    c = r("MIM.c")
    m5 = grow(mim, c)
    if bottom:
        g.box("Metal5", m5.left, m5.bottom, m5.right, m5.top)
    g.port("bottom", "Metal5", m5)
    if P < r("TM1.a") or VP < r("TM1.a") or VP > min(W, L):
        raise ValueError(f"plate {plate} um (vias on {VP * DBU} um) must be at least TM1.a, its vias inside the MIM")
    pl = g.box("TopMetal1", -P // 2, -P // 2, P // 2, P // 2)
    g.port("plate", "TopMetal1", pl)
    size, space = r("TV1.a"), r("TV1.b")
    area = grow(box_c(0, 0, VP, VP), -r("TV1.d")) & grow(mim, -r("MIM.d"))
    cut_array(g, "TopVia1", area, size, space, 0)
    g.device("cmim", name, {"plus": plus, "minus": minus}, w=round(W * DBU, 4), l=round(L * DBU, 4))
    return g


# --------------------------------------------------------------------------------------------
# rppd unit (p+ poly resistor)

def rppd_unit(w, l, nets, name="R"):
    """The kit's rppd of width w and length l (um): a straight GatPoly bar along x with a contact head
    at each end. nets: (a, b, body) or {"a", "b", "body"}; a is the left head, b the right, body the
    substrate the kit's LVS ties the resistor to (the caller draws the substrate tie).

    Local frame: the resistor's body (PolyRes) from (0, 0) to (l, w); there pSD, SalBlock, EXTBlock
    and PolyRes all cover the GatPoly, which the kit's LVS extracts as one rppd (w across the bar, l
    between the SalBlock's edges, b=0) with its body on the substrate. Each head is GatPoly beyond the
    SalBlock: one column of contacts exactly Rppd.c from the SalBlock (the rule's min and max), the
    GatPoly ending Cnt.d beyond them, Metal1 over them (M1.c1 all round, stretched across the bar to
    M1.d). pSD and EXTBlock enclose the GatPoly (Rppd.b, pSD.n, Rppd.d) and the SalBlock.

    Ports: a, b (the heads' Metal1), poly (the GatPoly bar), res (the PolyRes body), acont and bcont
    (the heads' contact columns). Two units share a head (a string) when the second is placed with its
    a port on the first's b port: move it by (b - a) of the ports' centres along x."""
    if isinstance(nets, dict):
        nets = (nets["a"], nets["b"], nets["body"])
    a_net, b_net, body_net = nets
    for what, v, rule in (("w", w, "Rppd.a"), ("l", l, "Rppd.e")):
        if v < R(rule) - 1e-9:
            raise ValueError(f"rppd {what} {v} um below the kit's {rule} {R(rule)} um")
    g = Geo(name)
    W, L = nm(w), nm(l)
    if abs(W * DBU - w) > 1e-9 or abs(L * DBU - l) > 1e-9:
        raise ValueError(f"rppd {w} x {l} um is off the {GRID} um grid")
    ca, cb, cd, m1e = r("Cnt.a"), r("Cnt.b"), r("Cnt.d"), r("M1.c1")
    sc = r("Rppd.c")                         # SalBlock edge to the contacts, exactly
    head = sc + ca + cd                      # GatPoly beyond the SalBlock edge
    body = g.box("PolyRes", 0, 0, L, W)
    g.port("res", "PolyRes", body)
    poly = g.box("GatPoly", -head, 0, L + head, W)
    g.port("poly", "GatPoly", poly)
    sal = g.box("SalBlock", 0, -r("Sal.c"), L, W + r("Sal.c"))
    enc = max(r("Rppd.b"), r("pSD.n"), r("Rppd.d"))
    implant = grow(poly, enc) + sal          # pSD and EXTBlock one box: EXTB.c (space to pSD) finds no pair
    g.box("pSD", implant.left, implant.bottom, implant.right, implant.top)
    g.box("EXTBlock", implant.left, implant.bottom, implant.right, implant.top)
    # contact heads: one column each, centred across the bar
    n = _fit(W, ca, cb, cd)
    span = n * ca + (n - 1) * cb
    y0 = (W - span) // 2 // G * G
    m1min = nm_up(R("M1.d") / ((ca + 2 * m1e) * DBU))
    for side, x in (("a", -sc - ca), ("b", L + sc)):
        for i in range(n):
            g.box("Cont", x, y0 + i * (ca + cb), x + ca, y0 + i * (ca + cb) + ca)
        g.port(side + "cont", "Cont", db.Box(x, y0, x + ca, y0 + span))
        lo, hi = y0 - m1e, y0 + span + m1e
        if hi - lo < m1min:                  # meet the Metal1 area: grow across the bar, both ways
            extra = (m1min - (hi - lo) + 2 * G - 1) // (2 * G) * G
            lo, hi = lo - extra, hi + extra
        g.port(side, "Metal1", g.box("Metal1", x - m1e, lo, x + ca + m1e, hi))
    g.device("rppd", name, {"a": a_net, "b": b_net, "body": body_net}, w=round(W * DBU, 4), l=round(L * DBU, 4))
    return g


def wire(g, layer, x1, y1, x2, y2, width):
    """Straight Manhattan wire of `width` (dbu) between two points (same x or same y), ends extended by width/2."""
    h = width // 2
    if y1 == y2:
        return g.box(layer, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 - h + width)
    if x1 == x2:
        return g.box(layer, x1 - h, min(y1, y2) - h, x1 - h + width, max(y1, y2) + h)
    raise ValueError("wire must be horizontal or vertical")


# --------------------------------------------------------------------------------------------
# netlist of what was drawn

def spice_netlist(geo, cell, pins, instances=()):
    """Reference netlist of a Geo's devices as drawn (M/C/R prefixes, as the kit's LVS wants): one
    .subckt `cell` with `pins` in order; every MOS finger its own line (the LVS adds parallel fingers);
    then one X line per placed cell instance (`Instance`), its nets in the child's pin order."""
    lines = [f"* {cell}: devices as drawn by cells/{cell}/layout.py", f".subckt {cell} {' '.join(pins)}"]
    for d in geo.devices:
        n = d["nets"]
        if d["kind"] in ("nmos", "pmos"):
            model = "sg13_hv_nmos" if d["kind"] == "nmos" else "sg13_hv_pmos"
            lines.append(f"M{d['name']} {n['d']} {n['g']} {n['s']} {n['b']} {model} "
                         f"w={d['w']:.4g}u l={d['l']:.4g}u ng=1 m=1")
        elif d["kind"] == "cmim":
            lines.append(f"C{d['name']} {n['plus']} {n['minus']} cap_cmim w={d['w']:.4g}u l={d['l']:.4g}u m=1")
        elif d["kind"] == "rppd":      # xschem's LVS form of the kit's rppd; the kit's reader drops the value
            lines.append(f"R{d['name']} {n['a']} {n['b']} 0 $SUB={n['body']} $[rppd] "
                         f"w={d['w'] * 1e-6:.6g} l={d['l'] * 1e-6:.6g} b=0 m=1")
    for inst in instances:
        lines.append(inst.spice_line())
    lines.append(".ends")
    return "\n".join(lines) + "\n"


class Instance:
    """A cell placed in another by reference: `name`, the child `CellLayout`, `trans` (db.Trans: the
    child's mirror, then the move) and `nets` ({child pin: parent net}, every pin of the child).

    `ports` and `pins` are the child's, transformed into the parent's frame: ports {name: (layer,
    box)} as Geo.place returns them; pins {pin name: [(layer, box), ...]} the child's pin shapes (the
    shapes the parent draws its metal onto)."""

    def __init__(self, name, child, trans, nets):
        self.name, self.child, self.trans, self.nets = name, child, trans, dict(nets)
        self.ports = {k: (layer, b.transformed(trans)) for k, (layer, b) in child.geo.ports.items()}
        self.pins = {}
        for layer, text, b in child.geo.pins:
            self.pins.setdefault(text, []).append((layer, b.transformed(trans)))

    def pin(self, name, layer=None):
        """(layer, box) of the child's pin `name` in the parent's frame: its only shape (on `layer`
        if given); ValueError when the child has no such pin shape or several."""
        shapes = [s for s in self.pins.get(name, []) if layer is None or s[0] == layer]
        if len(shapes) != 1:
            have = ", ".join(f"{t} on {l}" for t, v in sorted(self.pins.items()) for l, _ in v)
            raise ValueError(f"instance {self.name} ({self.child.cell}): {len(shapes)} pin shapes "
                             f"for {name}{' on ' + layer if layer else ''} (has: {have})")
        return shapes[0]

    def bbox(self):
        return self.child.bbox().transformed(self.trans)

    def spice_line(self):
        """X<name> <parent nets in the child's pin order> <child cell> (the name keeps a leading X)."""
        head = self.name if self.name[:1] in ("X", "x") else f"X{self.name}"
        return f"{head} {' '.join(self.nets[p] for p in self.child.pins)} {self.child.cell}"


class CellLayout:
    """A generated cell: its Geo, what the checks and tests want to know about it (`info`), and the
    cell's name and pins; writes its GDS and its as-drawn reference netlist.

    It may place other cells' CellLayouts as instances (`place`): `write()` then writes each distinct
    child once as a GDS cell of its own (its shapes, labels <layer>/25 and pin shapes <layer>/2) and
    the parent's cell holds references to it (CellInstArray); `spice()` writes each child's .subckt
    once, children first, then the parent's with its devices and one X line per instance."""

    def __init__(self, geo, info, cell, pins):
        self.geo, self.info, self.cell, self.pins = geo, info, cell, pins
        self.instances = []

    def place(self, child, name, nets, dx=0, dy=0, mirror_x=False, mirror_y=False):
        """Place the CellLayout `child` as instance `name`, mirrored (x -> -x if mirror_x, y -> -y if
        mirror_y) then moved by (dx, dy) in dbu; `nets` maps each of the child's pins to the parent's
        net it joins. Returns the Instance (its pins and ports in this cell's frame)."""
        if not isinstance(child, CellLayout):
            raise TypeError(f"place() takes a CellLayout, not {type(child).__name__} (Geo.place flattens a Geo)")
        if child is self or self in child.cells():
            raise ValueError(f"cell {self.cell} cannot place itself")
        if any(i.name == name for i in self.instances):
            raise ValueError(f"{self.cell}: instance name {name} used twice")
        missing = [p for p in child.pins if p not in nets]
        unknown = [p for p in nets if p not in child.pins]
        if missing or unknown:
            raise ValueError(f"{self.cell}: instance {name} of {child.cell}: "
                             + "; ".join(([f"no net for pin(s) {', '.join(missing)}"] if missing else [])
                                         + ([f"no such pin(s) {', '.join(unknown)}"] if unknown else [])))
        for v in (dx, dy):
            if v % G:
                raise ValueError(f"off-grid placement {v} nm of instance {name}")
        inst = Instance(name, child, _trans(dx, dy, mirror_x, mirror_y), nets)
        self.instances.append(inst)
        return inst

    def cells(self):
        """Every distinct cell below this one (not itself), children before their parents, each once;
        ValueError when two different layouts carry one cell name."""
        seen, out = {}, []

        def walk(c):
            for inst in c.instances:
                ch = inst.child
                other = seen.get(ch.cell)
                if other is not None:
                    if other is not ch:
                        raise ValueError(f"two different layouts of cell {ch.cell} placed under {self.cell}")
                    continue
                walk(ch)
                seen[ch.cell] = ch
                out.append(ch)
        walk(self)
        if self.cell in seen:
            raise ValueError(f"cell {self.cell} is placed inside itself")
        return out

    def bbox(self, *layers):
        """Bounding box of the drawn shapes (dbu), the instances' included (all layers if none given)."""
        bb = self.geo.bbox(*layers)
        for inst in self.instances:
            bb += inst.child.bbox(*layers).transformed(inst.trans)
        return bb

    def flat(self):
        """One Geo with the instances' shapes, pins of this cell only and every device (flattened,
        device names prefixed <instance>_); the hierarchy's view as Geo.place would draw it."""
        g = Geo(self.cell)
        g.place(self.geo)
        for inst in self.instances:
            sub = inst.child.flat()
            sub.pins = []
            _place_trans(g, sub, inst.trans, inst.nets, f"{inst.name}_")
        return g

    def write(self, path):
        """The GDS: this cell on top, each distinct child cell once, placed by reference."""
        ly = db.Layout()
        ly.dbu = DBU
        self._write_cell(ly, {c.cell: c for c in self.cells()}, {})
        ly.write(str(path))
        return path

    def _write_cell(self, ly, known, done):
        if self.cell in done:
            return done[self.cell]
        cell = ly.create_cell(self.cell)
        done[self.cell] = cell.cell_index()
        self.geo.write(ly, cell)
        for inst in self.instances:
            ci = known[inst.child.cell]._write_cell(ly, known, done)
            cell.insert(db.CellInstArray(ci, inst.trans))
        return cell.cell_index()

    def spice(self):
        """Reference netlist of what was drawn (M/C/R prefixes, as the kit's LVS wants): each child's
        .subckt once (children first), then this cell's with its devices and X lines."""
        parts = [spice_netlist(c.geo, c.cell, c.pins, c.instances) for c in self.cells()]
        return "".join(parts) + spice_netlist(self.geo, self.cell, self.pins, self.instances)


def _place_trans(parent, child, t, nets, prefix):
    """Geo.place with a db.Trans: child's shapes, pins and devices into parent (nets renamed)."""
    for layer, reg in child.shapes.items():
        parent.region(layer).insert(reg.transformed(t))
    for layer, text, b in child.pins:
        parent.pins.append((layer, nets.get(text, text), b.transformed(t)))
    for d in child.devices:
        d2 = dict(d)
        d2["name"] = prefix + d["name"]
        d2["nets"] = {k: nets[v] if v in nets else f"{prefix}{v}" for k, v in d["nets"].items()}   # internal: prefixed
        parent.devices.append(d2)
