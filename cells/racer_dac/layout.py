"""racer_dac's layout generator: the string of rppd units, the E and O switch trees, and the code logic
(cells/racer_dac/layout_logic.py) beside them, from sizes.json, on racer.layout's shared primitives
(`racer layout --cell racer_dac`).

The topology is the schematic's: every device's name, nets and size key are read from
cells/racer_dac/schematic/draw.py (its `topology()`, run on a recording Drawing), every size from sizes.json
(sizes["cells"]["racer_dac"]["devices"]: sw, usw, lg, drv, runit), every rule value from racer.layout.rules.
The generator checks that the trees it draws hold exactly the schematic's tree devices.

Floorplan (x right, y up; string tap t at x = t p, p the string's unit pitch with shared heads):

    O row 7 (B11)  ...  O row 1 (B5)      the O tree above the string: the odd taps go up
    string: dummy R0 R1 ... R255 dummy    one row, tap t's shared head at x = t p
    E row 0 (B4), E row 1 (B5) ... E row 7 (B11)   the E tree below: the even taps go down
    east of the trees: a band of Metal3 columns, one a net (VDD, VSS, O, E, B4, BB4 ... B11, BB11),
    then the code logic (layout_logic.logic_block, placed flat), linked to the columns on Metal4.

  - Why this floorplan: a binary tree over a row of taps has its nodes' x fixed by the taps below them, so
    each tree level is one row of switches at its children's x, and every wire of a level is either a
    horizontal segment inside its row (Metal2) or a vertical from a child to its parent (Metal3), no vertical
    of a level crossing another (the children's intervals are disjoint). Odd taps feed the O tree and even taps
    the E tree, so putting O above and E below the string keeps every tap's vertical on its own side and
    short. The gate lines of a level are horizontal tracks along its row, all carried to the east band where
    one vertical per net joins the two trees' tracks and meets the logic: no gate line crosses a tree.
  - A switch (draw.py's switch: nmos and/or pmos between a node and a child) is drawn with its source column
    on its child's x: side a unmirrored (drain to the right), side b mirrored (drain to the left), so the two
    drains of a node face each other and the node is the Metal2 segment between them, its parent vertical
    rising from the segment's middle (the node's x, midway between its children). E's level 0 has two switches
    on every even tap (node 2i - 1's b and node 2i + 1's a), mirrored about the tap: they share the source
    diffusion and its contacts.
  - A row: a p+ substrate tie (VSS) strip, two Metal2 gate tracks (B, BB), the nmos sub-row (gate contacts
    towards the tracks), a middle gap where the source and drain Metal1 straps of a transmission gate's two
    devices meet and land (the source on a Metal1-Metal3 stack, the drain on a Metal1-Metal2 stack), the
    pmos sub-row in the row's NWell (gate contacts outwards), its two gate tracks, and an n+ NWell tie (VDD)
    strip. A switch passing only taps of the string's bottom third is its nmos alone, of the top third its
    pmos alone (draw.py's kind_of): the other sub-row is left empty there. The E rows are the O rows'
    mirror image about the string (children above, parent below). Each tree's rows lie under one
    ThickGateOx; every row ties the substrate and its own NWell.
  - The string: 256 rppd units (w x l from sizes), neighbours sharing a head, and one dummy unit at each end
    sharing the end tap's head, drawn alike but for the PolyRes mark, so that every unit sees the same
    neighbours: without the mark the kit's LVS extracts no resistor there, the dummy is a piece of the end tap's
    poly (its far head left unconnected), and the reference needs no dummy device. Tap 128 is VCM, tap 0 VREFN,
    tap 256 VREFP.
  - Roots: O's vertical rises above O row 7 and E's falls below E row 7 to a Metal2 run to their columns.
  - A closed p+ guard ring (VSS) round everything; every VSS strip runs west into it.
  - The code logic (layout_logic.logic_block(sizes), a flat Geo with ports named by net) is placed flat east of
    the column band, its bottom at the E root's run. Each of its west ports (B4..BB11, E, O: Metal2 stubs on its
    west edge, each at its own y) and its VDD and VSS tracks is carried out of the block on Metal2 into the gap,
    where a Metal2-Metal4 stack and a Metal4 run at the port's y go west to the net's column (a Metal3-Metal4
    stack on it): Metal4 is used nowhere else east of the trees, so these runs cross every column and track
    freely. Until that module exists (or with logic=False) the string and the trees are drawn alone and the
    columns carry the boundary nets as pins (B4..BB11, E, O, VDD, VSS): the trees' LVS against the reference
    cut to them.
  - Pins (labels <metal>/25, shapes <metal>/2): D11..D0, MID, U0..U15 on the logic's south Metal3 stubs;
    VREFP, VCM, VREFN on Metal4 at the same height (a Metal4 line from their tap's head straight down over the E
    tree, which has no Metal4); VDD on its column (Metal3); VSS on the guard ring (Metal1).
  - The string's unit pitch must hold E's level 0 (a switch pair every two taps): RowFrame.min_pitch; a unit too
    short for it is refused (Metal1 jumpers between units would widen the pitch; not drawn, no sizing needs it).

No planted faults here: faults are test patches applied to copies (tests/test_dac_layout_faults.py).
"""
import importlib.util
from pathlib import Path

import klayout.db as db

from racer.errors import RacerInputError
from racer.layout import primitives as P
from racer.layout.primitives import DBU, G, Geo, grow, nm, r, via_stack
from racer.layout.rules import GRID

HERE = Path(__file__).resolve().parent
NETLIST_PARAMS = ()      # every count and size is the sizing's


def netlist_params(vals):
    """Nothing beside sizes.tcl: every size of the schematic is the sizing's."""
    return {}


# Layout choices (um), each a margin on top of the kit's rules, not a rule.
MARGIN = 0.05           # added to spacings the generator computes
TRACK_W = 0.38          # Metal2 track / Metal3 vertical width: a Metal1-Metal2 (Metal2-Metal3) via pad's
TAP_H = 0.40            # tie strip height (one row of contacts)
STRIP_GAP = 0.40        # tie strip's Metal1 to the nearest track's via pad
PAD_GAP = 0.20          # a gate contact pad to the track via pads beside it
MID_MARGIN = 0.40       # nmos to pmos sub-row beyond the NWell / pSD rules
ROW_MARGIN = 0.30       # an NWell to the next row's substrate tie beyond NW.f1
STRING_GAP = 1.50       # the string's implants to a row's tie strip
ROW_X_MARGIN = 2.00     # a row's strips and wells beyond its outermost device
BAND_GAP = 2.00         # the rows' wells to the first column of the east band
COL_PITCH = 0.62        # column pitch in the band
ROOT_GAP = 1.50         # the last row's well to its root's Metal2 run
RING_GAP = 1.50         # everything inside to the guard ring
RING_W = 1.00           # guard ring width
LOGIC_GAP = 3.00        # the column band to the logic block
DUMMIES = 1             # dummy units at each end of the string

BITS, FINE = 12, 4
COARSE = 2 ** (BITS - FINE)     # 256 string units


# ---------------------------------------------------------------------------------------------
# topology and sizes

def _draw_module():
    where = HERE / "schematic" / "draw.py"
    spec = importlib.util.spec_from_file_location("racer_dac_draw", where)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def topology():
    """The schematic's devices from draw.py's topology(): ({MOS name: dict(kind, d, g, s, b, key)},
    {rppd name: (a, b)}), names as draw.py gives them (MNO1_0a, R0)."""
    mod = _draw_module()

    class Record(mod.Drawing):
        def __init__(self):
            self.mos_, self.res_ = {}, {}

        def column(self, title):
            pass

        def mos(self, kind, name, d, g, s, key):
            self.mos_[name] = {"kind": kind, "d": d, "g": g, "s": s, "b": "VSS" if kind == "nmos" else "VDD",
                               "key": key}

        def rppd(self, name, a, b):
            self.res_[name] = (a, b)

    rec = Record()
    mod.topology(rec)
    if mod.COARSE != COARSE or mod.BITS != BITS or mod.FINE != FINE:
        raise RacerInputError("racer_dac's layout is drawn for 12 bits, 4 fine: draw.py says otherwise")
    return rec.mos_, rec.res_, mod


def _um(v):
    return round(float(v) * 1e6, 4)


def _on_grid(v, what):
    if abs(v / GRID - round(v / GRID)) > 1e-6:
        raise RacerInputError(f"sizes: racer_dac.{what} = {v} um is off the {GRID * 1000:.0f} nm grid")
    return v


def device_sizes(sizes, cell="racer_dac"):
    """What this module draws, in um: {sw: {wn, ln, wp, lp} (the trees' switches), runit: {w, l} (the string's
    unit)}, from sizes["cells"][cell]["devices"]; RacerInputError if one is missing or cannot be drawn. (usw, lg
    and drv are the logic block's: layout_logic reads them.)"""
    try:
        table = sizes["cells"][cell]["devices"]
    except (KeyError, TypeError):
        raise RacerInputError("sizes: no racer_dac devices (size with a current `racer size`)") from None
    out = {}
    try:
        e = table["sw"]
        out["sw"] = {k: _on_grid(_um(e[k]), f"sw.{k}") for k in ("wn", "ln", "wp", "lp")}
        e = table["runit"]
        out["runit"] = {"w": _on_grid(_um(e["w"]), "runit.w"), "l": _on_grid(_um(e["l"]), "runit.l")}
    except KeyError as e:
        raise RacerInputError(f"sizes: racer_dac device entry {e} missing") from None
    except (TypeError, ValueError) as e:
        raise RacerInputError(f"sizes: bad racer_dac device entry ({e})") from None
    for key, d in out.items():
        if any(v <= 0 for v in d.values()):
            raise RacerInputError(f"sizes: racer_dac.{key}: every size must be positive")
    return out


def tap_index(net):
    """String tap of a net (VREFN 0, VCM 128, VREFP 256, T<t> t), else None."""
    if net in ("VREFN", "VCM", "VREFP"):
        return {"VREFN": 0, "VCM": COARSE // 2, "VREFP": COARSE}[net]
    if net.startswith("T") and net[1:].isdigit():
        return int(net[1:])
    return None


def tree_switches(devs):
    """The trees' switches from the schematic's devices: [dict(tree, level, node, child, side, kinds, name,
    devices)], one per draw.py switch (MN<name> and/or MP<name>), and the devices not in a tree (the logic's).
    A switch's node is its devices' d net, its child their s net."""
    sw, rest = {}, {}
    for name, d in devs.items():
        base = name[2:]
        if name[:2] in ("MN", "MP") and base[:1] in ("O", "E") and base[1:2].isdigit():
            lev, _, tail = base[1:].partition("_")
            s = sw.setdefault(base, {"tree": base[0], "level": int(lev), "name": base, "side": tail[-1],
                                     "node": d["d"], "child": d["s"], "kinds": set(), "devices": {}})
            if (s["node"], s["child"]) != (d["d"], d["s"]):
                raise RacerInputError(f"draw.py: {name}'s nets differ from its switch partner's")
            s["kinds"].add(d["kind"])
            s["devices"][d["kind"]] = (name, d)
        else:
            rest[name] = d
    return list(sw.values()), rest


# ---------------------------------------------------------------------------------------------
# small helpers

_VIA_CACHE = {}


def via(g, bottom, top, x, y):
    """A racer via_stack from `bottom` to `top` centred at (x, y) (dbu) placed into g; its pads by metal."""
    key = (bottom, top)
    if key not in _VIA_CACHE:
        _VIA_CACHE[key] = via_stack(bottom, top, 0, 0)
    v = _VIA_CACHE[key]
    g.place(v, x, y)
    return {m: b.moved(x, y) for m, (_, b) in v.ports.items()}


def pad_size(bottom, top, metal):
    """Width of the square pad a via stack from `bottom` to `top` puts on `metal` (dbu)."""
    return via_stack(bottom, top, 0, 0).ports[metal][1].width()


def _even(v):
    """Round up to an even multiple of the grid (so that halves stay on it)."""
    return -(-v // (2 * G)) * (2 * G)


def hwire(g, layer, x1, x2, y, w):
    """Horizontal wire of width w (dbu) from x1 to x2 at y, ends flush with the pads (extended by w/2)."""
    h = w // 2
    return g.box(layer, min(x1, x2) - h, y - h, max(x1, x2) + h, y - h + w)


def vwire(g, layer, x, y1, y2, w):
    h = w // 2
    return g.box(layer, x - h, min(y1, y2) - h, x - h + w, max(y1, y2) + h)


# ---------------------------------------------------------------------------------------------
# the tree row

class RowFrame:
    """The y layout of one tree row (dbu, O orientation: children below, parent above; y = 0 at the bottom of
    the substrate tie strip) and the switch prototypes, from the switch sizes."""

    def __init__(self, sw):
        self.sw = sw
        nets = {"d": "d", "g": "g", "s": "s", "b": "b"}
        self.proto = {"nmos": P.mos("nmos", sw["wn"], sw["ln"], dict(nets, b="VSS"), gate="bottom"),
                      "pmos": P.mos("pmos", sw["wp"], sw["lp"], dict(nets, b="VDD"), gate="top")}
        # x offsets in each prototype: its source contact column's centre is the switch's x
        self.s_off = {k: p.ports["s"][1].center().x for k, p in self.proto.items()}
        self.tw = _even(max(nm(TRACK_W), pad_size("Metal1", "Metal2", "Metal2"),
                            pad_size("Metal2", "Metal3", "Metal3")))
        self.pitch = _even(self.tw + r("M2.b") + nm(MARGIN))
        pad1 = pad_size("Metal1", "Metal2", "Metal1")
        self.tap_h = nm(TAP_H)
        self.t1 = _even(self.tap_h + nm(STRIP_GAP) + self.tw // 2)
        self.t2 = self.t1 + self.pitch
        gbot = self.proto["nmos"].ports["g"][1].bottom          # below the nmos Activ (negative)
        self.y_n = _even(self.t2 + max(self.tw, pad1) // 2 + nm(PAD_GAP) - gbot)
        wn, wp = nm(sw["wn"]), nm(sw["wp"])
        gap = max(r("NW.c1") + r("NW.d1"), r("pSD.i1") + r("pSD.j1")) + nm(MID_MARGIN)
        gap = _even(gap)
        self.y_v = self.y_n + wn + gap // 2                  # the landing stacks' y (middle gap)
        self.y_p = self.y_n + wn + gap
        gtop = self.proto["pmos"].ports["g"][1].top          # above the pmos Activ bottom
        self.t3 = _even(self.y_p + gtop + nm(PAD_GAP) + max(self.tw, pad1) // 2)
        self.t4 = self.t3 + self.pitch
        self.ntie = _even(self.t4 + self.tw // 2 + nm(STRIP_GAP))
        self.nw_bot = self.y_p - max(r("NW.c1"), r("NW.a"))
        self.nw_top = self.ntie + self.tap_h + r("NW.e1")
        self.top = self.nw_top
        self.pitch_row = _even(self.top + r("NW.f1") + nm(ROW_MARGIN) + r("pSD.c1"))
        # tracks: n side BB far, B near; p side B near, BB far
        self.tracks = {("nmos", "BB"): self.t1, ("nmos", "B"): self.t2, ("pmos", "B"): self.t3,
                       ("pmos", "BB"): self.t4}

    def min_pitch(self):
        """The least tap pitch (dbu) for E's level 0, a switch pair every two taps with their sources on the taps:
        the two drains' landings and the parent's between them, M2.b apart, and the Activ of neighbouring pairs
        Act.b apart."""
        need = 0
        for k, p in self.proto.items():
            d_off = p.ports["d"][1].center().x - self.s_off[k]
            ext = p.ports["activ"][1].right - self.s_off[k]
            need = max(need, d_off + self.tw + r("M2.b") // 2, ext + r("Act.b") // 2 + G)
        return _even(need)


def gate_line(side, kind):
    """Which line (B or BB) gates a switch's device: draw.py's switch a passes its child when the bit is 0
    (nmos on BB, pmos on B), switch b when it is 1 (nmos on B, pmos on BB)."""
    if side == "a":
        return "BB" if kind == "nmos" else "B"
    return "B" if kind == "nmos" else "BB"


def draw_switch(g, fr, x, s):
    """One switch of a tree into row Geo g (O orientation): source column at x; side a unmirrored (drain to
    the right), side b mirrored. Returns (source landing point, drain landing x, gate points {(kind, line): x})."""
    mirror = s["side"] == "b"
    ports = {}
    for kind in ("nmos", "pmos"):
        if kind not in s["kinds"]:
            continue
        name, d = s["devices"][kind]
        dev = P.mos(kind, fr.sw["wn" if kind == "nmos" else "wp"], fr.sw["ln" if kind == "nmos" else "lp"],
                    {"d": d["d"], "g": d["g"], "s": d["s"], "b": d["b"]},
                    gate="bottom" if kind == "nmos" else "top", name=name)
        y0 = fr.y_n if kind == "nmos" else fr.y_p
        dx = x + fr.s_off[kind] if mirror else x - fr.s_off[kind]
        ports[kind] = g.place(dev, dx, y0, mirror_x=mirror, prefix="", dprefix="")
    # straps: source and drain Metal1 from each device to the landing y
    land = {}
    for term in ("s", "d"):
        boxes = [ports[k][term][1] for k in ports]
        lo = max(b.left for b in boxes)
        hi = min(b.right for b in boxes)
        if hi - lo < r("M1.a"):
            raise ValueError("the transmission gate's nmos and pmos source/drain columns do not line up")
        cx = (lo + hi) // 2 // G * G
        y_lo = min([fr.y_v] + [b.top - G for b in boxes if b.top < fr.y_v])
        y_hi = max([fr.y_v] + [b.bottom + G for b in boxes if b.bottom > fr.y_v])
        g.box("Metal1", lo, y_lo, hi, y_hi)
        land[term] = cx
    via(g, "Metal1", "Metal3", land["s"], fr.y_v)
    via(g, "Metal1", "Metal2", land["d"], fr.y_v)
    # gates: Metal1 from each gate pad to its track, a Metal1-Metal2 stack there
    gates = {}
    for kind, pp in ports.items():
        pad = pp["g"][1]
        line = gate_line(s["side"], kind)
        ty = fr.tracks[(kind, line)]
        gx = pad.center().x // G * G
        if kind == "nmos":
            g.box("Metal1", pad.left, ty, pad.right, pad.top)
        else:
            g.box("Metal1", pad.left, pad.bottom, pad.right, ty)
        via(g, "Metal1", "Metal2", gx, ty)
        gates[(kind, line)] = gx
    return land["s"], land["d"], gates


def tree_row(fr, switches, xs, x_lo, x_hi):
    """One row of switches (O orientation) in its own frame. switches: the level's switch dicts; xs: their
    child's x. Returns (Geo, info): info has each node's segment {node net: (x0, x1)} and the gate vias' span
    {(kind, line): (x0, x1)}."""
    g = Geo("row")
    nodes = {}
    span = {}
    for s in switches:
        _, xd, gates = draw_switch(g, fr, xs[s["name"]], s)
        nodes.setdefault(s["node"], []).append(xd)
        for (kind, line), gx in gates.items():
            a, b = span.get((kind, line), (gx, gx))
            span[(kind, line)] = (min(a, gx), max(b, gx))
    parents = {}
    for node, xds in nodes.items():
        if len(xds) != 2:
            raise ValueError(f"tree node {node} has {len(xds)} switches in its row")
        a, b = sorted(xds)
        hwire(g, "Metal2", a, b, fr.y_v, fr.tw)
        parents[node] = (a, b)
    # strips, wells, implants
    tie_p = P.tie("p", x_lo, 0, x_hi, fr.tap_h, "VSS")
    g.place(tie_p)
    g.place(P.tie("n", x_lo, fr.ntie, x_hi, fr.ntie + fr.tap_h, "VDD"))
    nw = r("NW.e1")
    g.box("NWell", x_lo - nw, fr.nw_bot, x_hi + nw, fr.nw_top)
    return g, {"parents": parents, "span": span}


# ---------------------------------------------------------------------------------------------
# the cell

def Layout(cell_name, pins, geo, info):
    return P.CellLayout(geo, info, cell_name, pins)


def _logic_module():
    where = HERE / "layout_logic.py"
    spec = importlib.util.spec_from_file_location("racer_dac_layout_logic", where)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def build(cell, sizes, logic=True):
    """Draw racer_dac (racer.cells.Cell) from a sizes dict (sizes.json). logic: True to place
    cells/racer_dac/layout_logic.py's block, False to draw the string and the trees alone (boundary nets as pins)."""
    name = getattr(cell, "name", "racer_dac")
    pins = list(getattr(cell, "pins", []))
    ds = device_sizes(sizes, name)
    devs, res, drawmod = topology()
    switches, _logic_devices = tree_switches(devs)
    lmod = _logic_module() if logic else None
    top = Geo(name)
    info = {"logic": lmod is not None}
    fr = RowFrame(ds["sw"])

    # ---- the string
    ru = ds["runit"]
    proto = P.rppd_unit(ru["w"], ru["l"], ("a", "b", "VSS"))
    a_c, b_c = proto.ports["a"][1].center().x, proto.ports["b"][1].center().x
    p = b_c - a_c
    info["pitch_um"] = p * DBU
    need = fr.min_pitch()
    if p < need:
        raise RacerInputError(f"the string's unit pitch {p * DBU:.3g} um (rppd l {ru['l']} um with shared heads) is "
                              f"below the {need * DBU:.3g} um the trees' level-0 switch pairs need")
    res_names = sorted(res, key=lambda n: int(n[1:]))
    if len(res_names) != COARSE:
        raise RacerInputError(f"draw.py's string has {len(res_names)} units, the layout {COARSE}")
    heads = {}
    for k in range(-DUMMIES, COARSE + DUMMIES):
        if 0 <= k < COARSE:
            a, b = res[f"R{k}"]
            if (tap_index(a), tap_index(b)) != (k, k + 1):
                raise RacerInputError(f"draw.py: string unit R{k} is not between taps {k} and {k + 1}")
            u = P.rppd_unit(ru["w"], ru["l"], (a, b, "VSS"), name=f"R{k}")
        else:
            u = P.rppd_unit(ru["w"], ru["l"], ("dummy", "dummy", "VSS"), name="dummy")
            u.shapes.pop("PolyRes")
            u.devices = []
        ports = top.place(u, k * p - a_c, 0, prefix="", dprefix="")
        heads[k] = ports["a"][1]
        heads[k + 1] = ports["b"][1]
    s_bb = db.Box()
    for layer in ("pSD", "EXTBlock", "SalBlock", "GatPoly", "Metal1"):
        s_bb += top.shapes[layer].bbox()
    y_str_top, y_str_bot = s_bb.top, s_bb.bottom

    # ---- the trees: x of every node
    xs_of = {}                      # net -> x (taps and nodes)
    for t in range(COARSE + 1):
        xs_of[drawmod.tap(t)] = t * p
    by_level = {}
    for s in switches:
        by_level.setdefault((s["tree"], s["level"]), []).append(s)
    levels = sorted(by_level)
    info["levels"] = [f"{t}{l}" for t, l in levels]
    for tree in ("E", "O"):
        for lev in sorted(l for t, l in levels if t == tree):
            for s in by_level[(tree, lev)]:
                if s["child"] not in xs_of:
                    raise RacerInputError(f"draw.py: switch {s['name']}'s child {s['child']} has no place below it")
            nodes = {}
            for s in by_level[(tree, lev)]:
                nodes.setdefault(s["node"], []).append(s)
            for node, pair in nodes.items():
                sides = sorted(q["side"] for q in pair)
                if sides != ["a", "b"]:
                    raise RacerInputError(f"draw.py: tree node {node} is not one a and one b switch")
                xa = xs_of[[q for q in pair if q["side"] == "a"][0]["child"]]
                xb = xs_of[[q for q in pair if q["side"] == "b"][0]["child"]]
                if xa >= xb:
                    raise RacerInputError(f"draw.py: tree node {node}'s a child lies right of its b child")
                xs_of[node] = (xa + xb) // 2 // G * G

    # ---- rows: O above the string (levels 1..7), E below (levels 0..7, mirrored)
    x_dev_lo = -fr.proto["nmos"].bbox().width()
    x_dev_hi = COARSE * p + fr.proto["nmos"].bbox().width()
    x_lo, x_hi = x_dev_lo - nm(ROW_X_MARGIN), x_dev_hi + nm(ROW_X_MARGIN)
    gap = nm(STRING_GAP)
    tw = fr.tw
    rows = {}                        # (tree, level) -> (y of row frame 0, sign)
    tracks = {}                      # net -> [(y abs, x0, x1)]
    landings = {}                    # (tree, level) -> {node: (x, y)} parents' landing on the segment
    sources = {}                     # child net -> [(x, y)] where a switch's source lands
    o_levels = sorted(l for t, l in levels if t == "O")
    e_levels = sorted(l for t, l in levels if t == "E")
    y = y_str_top + gap
    for lev in o_levels:
        rows[("O", lev)] = (y, 1)
        y += fr.pitch_row
    o_top = y - fr.pitch_row + fr.top
    y = y_str_bot - gap
    for lev in e_levels:
        rows[("E", lev)] = (y, -1)
        y -= fr.pitch_row
    e_bot = y + fr.pitch_row - fr.top
    for (tree, lev), (y0, sgn) in rows.items():
        sws = by_level[(tree, lev)]
        xs = {s["name"]: xs_of[s["child"]] for s in sws}
        rg, rinfo = tree_row(fr, sws, xs, x_lo, x_hi)
        top.place(rg, 0, y0, mirror_y=(sgn < 0))
        bit = FINE + lev
        for (kind, line), (a, b) in rinfo["span"].items():
            tracks.setdefault(f"{line}{bit}", []).append((y0 + sgn * fr.tracks[(kind, line)], a))
        lands = {}
        for n, (a, b) in rinfo["parents"].items():
            if not a + tw < xs_of[n] < b - tw:
                raise ValueError(f"tree node {n}: its x lies off its segment")
            lands[n] = (xs_of[n], y0 + sgn * fr.y_v)
        landings[(tree, lev)] = lands
        for s in sws:
            sources.setdefault(s["child"], []).append((xs[s["name"]], y0 + sgn * fr.y_v))
        # VSS strip to the west ring and the band; VDD strip to the band
        info.setdefault("strips", []).append((y0 + sgn * fr.tap_h // 2, y0 + sgn * (fr.ntie + fr.tap_h // 2)))
    # ThickGateOx: one box a tree over its rows (strips included)
    tgo = r("TGO.a") + nm(MARGIN)
    nw = r("NW.e1")
    top.box("ThickGateOx", x_lo - nw - tgo, y_str_top + gap - tgo, x_hi + nw + tgo, o_top + tgo)
    top.box("ThickGateOx", x_lo - nw - tgo, e_bot - tgo, x_hi + nw + tgo, y_str_bot - gap + tgo)

    # ---- verticals: taps to their switches, nodes to their parents' switches
    tw = fr.tw
    for t in range(COARSE + 1):
        net = drawmod.tap(t)
        h = heads[t]
        for (xq, yq) in sources.get(net, []):
            yh = h.top - tw // 2 - G if yq > 0 else h.bottom + tw // 2 + G
            via(top, "Metal1", "Metal3", xq, yh)
            vwire(top, "Metal3", xq, yh, yq, tw)
    roots = {}
    for (tree, lev), lands in landings.items():
        for node, (xq, yq) in lands.items():
            via(top, "Metal2", "Metal3", xq, yq)
            if node in sources:
                for (x2, y2) in sources[node]:
                    if x2 != xq:
                        raise ValueError(f"node {node}: its parent's switch is not above it")
                    vwire(top, "Metal3", xq, yq, y2, tw)
            else:
                roots[node] = (tree, xq, yq)
    if sorted(roots) != ["E", "O"]:
        raise RacerInputError(f"the trees' roots are {sorted(roots)}, not E and O")

    # ---- the east band: one Metal3 column a net
    band_nets = ["VDD", "VSS", "O", "E"] + [f"{ln}{b}" for b in range(FINE, BITS) for ln in ("B", "BB")]
    x_band = x_hi + nw + nm(BAND_GAP)
    cols = {n: _even(x_band + k * _even(nm(COL_PITCH))) for k, n in enumerate(band_nets)}
    col_y = {n: [] for n in band_nets}
    for net, lst in tracks.items():
        if net not in cols:
            raise RacerInputError(f"gate line {net} has no column in the band")
        for (yt, x0) in lst:
            hwire(top, "Metal2", x0, cols[net], yt, tw)
            via(top, "Metal2", "Metal3", cols[net], yt)
            col_y[net].append(yt)
    y_o_root = o_top + nm(ROOT_GAP)
    y_e_root = e_bot - nm(ROOT_GAP)
    for node, (tree, xq, yq) in roots.items():
        yr = y_o_root if tree == "O" else y_e_root
        vwire(top, "Metal3", xq, yq, yr, tw)
        via(top, "Metal2", "Metal3", xq, yr)
        hwire(top, "Metal2", xq, cols[node], yr, tw)
        via(top, "Metal2", "Metal3", cols[node], yr)
        col_y[node].append(yr)
    # strips: VSS west to the ring and east to its column, VDD east to its column
    ring_in_l = min(x_lo - nw, top.bbox().left) - nm(RING_GAP)
    for (yv, yd) in info.pop("strips"):
        hh = fr.tap_h // 2
        top.box("Metal1", ring_in_l, yv - hh, cols["VSS"] + tw, yv + hh)
        via(top, "Metal1", "Metal3", cols["VSS"], yv)
        col_y["VSS"].append(yv)
        top.box("Metal1", x_hi, yd - hh, cols["VDD"] + tw, yd + hh)
        via(top, "Metal1", "Metal3", cols["VDD"], yd)
        col_y["VDD"].append(yd)
    # ---- the code logic (flat) east of the band, its ports joined to the columns on Metal4
    x_east = max(cols.values()) + tw
    tree_pins = []
    if lmod is not None:
        x_east, logic_pins = _place_logic(top, lmod, sizes, cols, col_y, x_east, y_e_root - tw, tw)
    for net, ys in col_y.items():
        if ys:
            vwire(top, "Metal3", cols[net], min(ys), max(ys), tw)
    if lmod is None:
        for net in band_nets:
            ys = col_y[net]
            yt = max(ys)
            b = db.Box(cols[net] - tw // 2, yt - tw // 2, cols[net] + tw // 2, yt + tw // 2)
            top.pin("Metal3", net, b)
            tree_pins.append(net)

    # ---- the references' pins: Metal4 from their tap's head down to the south edge, beside the logic's pins
    y_pin = y_e_root - tw // 2
    for net in ("VREFN", "VCM", "VREFP"):
        t = tap_index(net)
        h = heads[t]
        yh = h.bottom + tw // 2 + G
        via(top, "Metal3", "Metal4", t * p, yh)
        vwire(top, "Metal4", t * p, yh, y_pin, tw)
        top.pin("Metal4", net, db.Box(t * p - tw // 2, y_pin - tw // 2, t * p + tw // 2, y_pin + tw // 2))

    # ---- the guard ring
    bb = top.bbox()
    ring_w = nm(RING_W)
    inner = db.Box(ring_in_l, bb.bottom - nm(RING_GAP), max(bb.right, x_east) + nm(RING_GAP), bb.top + nm(RING_GAP))
    outer = grow(inner, ring_w)
    top.place(P.guard_ring(outer, ring_w, "VSS"))
    top.pin("Metal1", "VSS", db.Box(outer.left, outer.bottom, outer.left + ring_w, outer.bottom + ring_w))
    if lmod is not None:
        yv = max(col_y["VDD"])
        top.pin("Metal3", "VDD", db.Box(cols["VDD"] - tw // 2, yv - tw // 2, cols["VDD"] + tw // 2, yv + tw // 2))
        missing = [n for n in pins if n not in logic_pins + ["VREFP", "VCM", "VREFN", "VDD", "VSS"]]
        if missing:
            raise RacerInputError(f"racer_dac's layout: no pin shape for {', '.join(missing)}")

    bb = top.bbox()
    info["bbox_um"] = [v * DBU for v in (bb.left, bb.bottom, bb.right, bb.top)]
    info["size_um"] = (bb.width() * DBU, bb.height() * DBU)
    info["devices"] = len(top.devices)
    want = {n for s in switches for n, _ in s["devices"].values()}
    drawn = {d["name"] for d in top.devices if d["kind"] in ("nmos", "pmos") and d["name"] in want}
    if drawn != want or len([d for d in top.devices if d["kind"] == "rppd"]) != COARSE:
        raise RacerInputError(f"racer_dac's layout and its schematic differ: not drawn {sorted(want - drawn)[:5]}, "
                              f"not in the schematic {sorted(drawn - want)[:5]}")
    if lmod is None:
        pins = ["VREFP", "VCM", "VREFN"] + tree_pins
    return Layout(name, pins, top, info)


def _place_logic(top, lmod, sizes, cols, col_y, x_east, y_bottom, tw):
    """Place layout_logic.logic_block east of the band (flat, its bottom at y_bottom) and join its ports to the
    columns: each west port's Metal2 stub carried out of the block into the gap, a Metal2-Metal4 stack there and
    a Metal4 run west to its column (a Metal3-Metal4 stack on it); the block's VDD and VSS tracks alike. The
    cell's pins on its south ports (D0..D11, MID, U0..U15). Returns (the block's right edge, cell pins placed)."""
    blk = lmod.logic_block(sizes)
    bb = blk.bbox()
    dx = _even(x_east + nm(LOGIC_GAP) - bb.left)
    dy = _even(y_bottom - bb.bottom)
    blk_ports = dict(blk.ports)
    top.place(blk, dx, dy, prefix="L_", dprefix="")
    left = bb.left + dx
    placed = []
    stagger = {"VDD": 1, "VSS": 2}
    for net in cols:
        if net not in blk_ports:
            raise RacerInputError(f"layout_logic's block has no port {net}")
        layer, b = blk_ports[net]
        b = b.moved(dx, dy)
        if layer != "Metal2" or b.left != left:
            raise RacerInputError(f"layout_logic's port {net} is not a Metal2 stub on the block's west edge")
        yp = b.center().y // G * G
        xv = left - nm(LOGIC_GAP) // 2 - stagger.get(net, 0) * _even(nm(COL_PITCH))
        top.box("Metal2", xv - tw // 2, b.bottom, b.left + G, b.top)
        via(top, "Metal2", "Metal4", xv, yp)
        hwire(top, "Metal4", cols[net], xv, yp, tw)
        via(top, "Metal3", "Metal4", cols[net], yp)
        col_y[net].append(yp)
    for net, (layer, b) in blk_ports.items():
        if net[:1] in ("D", "U") and net[1:].isdigit() or net == "MID":
            top.pin(layer, net, b.moved(dx, dy))
            placed.append(net)
    return top.bbox().right, placed
