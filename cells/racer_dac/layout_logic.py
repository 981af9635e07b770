"""The logic part of racer_dac as one flat block (klayout.db, racer.layout's primitives): everything of the
DAC's schematic but the string (R*) and the two trees (O1_..O7_, E0_..E7_): the MID inverter, the code gates
G0..G11, the line drivers D<n>A/D<n>B (in fingers), the thermometer T<m>_<j>, the swap SW* and the 32 unit
switches U<j>H/U<j>L. Devices, nets and size keys come from cells/racer_dac/schematic/draw.py (topology()),
every W, L and finger count from the sizing (sizes["cells"]["racer_dac"]["devices"]), every rule value from
racer.layout.rules. Nothing here is a planted fault.

    logic_block(sizes, row_width=ROW_WIDTH) -> Geo    (flat; origin at the block's lower-left corner)

The Geo carries its devices (every finger a device of the schematic's name, "_<k>" added for a driver's
fingers), its ports (below) and no pins; g.bounds is the block's box and g.info["size_um"] its width and
height (um). A caller places it with Geo.place(g, dx, dy) and draws onto the ports it returns.

Floorplan (x right, y up). Rows of clusters: each cluster is one gate group (a unit's four switches, a
thermometer gate with its inverter, a code gate with its two drivers, the swap, the MID inverter) drawn as
[p+ substrate tie][its nmos fingers] then, in an NWell, [n+ NWell tie][its pmos fingers]. A cluster is drawn
once for each list of finger sizes (Cluster) and placed as often as the floorplan needs it, every second one
in a row mirrored (x -> -x), so that two neighbours' pmos blocks share one NWell and their nmos blocks meet
tie to tie. Every finger is racer's mos() with its gate contact below the Activ; every terminal leaves the
row upwards into the routing channel above it: source, drain and ties straight up on Metal1, the gate on
Metal3 from a Metal1-Metal3 landing on its contact. In a channel each net has a horizontal Metal2 track
(left-edge interval packing) between the channel's VSS rail (below) and VDD rail (above); nets of several
channels (and the ports) are joined by vertical Metal4 columns, clear of the Metal3 gate stubs where they
land. A channel is fed by the row below it only, so no two stubs meet head on.

Rows bottom to top: the unit switches and the swap, then the thermometer and the MID inverter, then the code
gates with their drivers (rows filled up to ROW_WIDTH, or the caller's row_width).

Ports (Geo ports, named by net; the caller labels them):
  - B4..B11, BB4..BB11, E, O: Metal2 stubs ending at the WEST edge (x = 0), each at its own y (at least
    WEST_PITCH apart), from a Metal4 column of its own in a strip along the west edge;
  - D0..D11, MID, U0..U15: Metal3 stubs ending at the SOUTH edge (y = 0), from the net's Metal4 column, at
    least SOUTH_PITCH apart;
  - VDD, VSS: the lowest channel's VDD and VSS rails (Metal2, RAIL_W wide), which run from the west to the
    east edge. Every channel has such a pair (VSS its lowest track, VDD its highest), tied together by a
    Metal4 strap each along the west edge (inside the west ports' strip) and along the east edge.
Substrate and NWell ties are inside (one pair a cluster at least, LU distances kept); ThickGateOx over the
block; no guard ring (the DAC's top cell draws one).
"""
import importlib.util
import re
from pathlib import Path

import klayout.db as db

from racer.errors import RacerInputError
from racer.layout import primitives as P
from racer.layout.primitives import DBU, G, Geo, grow, nm, nm_up, r, via_stack, wire
from racer.layout.rules import R

HERE = Path(__file__).resolve().parent
CELL = "racer_dac"
PREFIX = "dac_"                       # the schematic's size keys: dac_lg -> sizes.json's "lg"
TREE = re.compile(r"^M[NP][OE]\d+_")  # the trees' switches (not this block's)

WEST_NETS = [f"B{n}" for n in range(4, 12)] + [f"BB{n}" for n in range(4, 12)] + ["E", "O"]
SOUTH_NETS = [f"D{n}" for n in range(12)] + ["MID"] + [f"U{j}" for j in range(16)]
SUPPLIES = ("VSS", "VDD")

# Layout choices (um), each a margin on top of the kit's rules, not a rule.
GAP = 0.60              # Activ to Activ between fingers and ties of one well
NP_MARGIN = 0.20        # added to the NWell rules across an n/p boundary in a row
TIE_SHARE = 0.60        # a further tie when a block runs this share of the LU distance (LU.a, LU.b) past its last
CH_MARGIN = 0.50        # a channel's edge (the rows' metal) to its nearest track centre
MARGIN = 0.03           # added to every spacing the router computes
BODY_GAP = 2.00         # least Activ-to-Activ distance between two rows
COL_STEP = 0.05         # the column search's step
ROW_WIDTH = 110.0       # a row is filled with clusters up to this width
RAIL_W = 1.00           # the VDD and VSS rails (Metal2, one pair a channel) and their Metal4 straps
LANE_OUT = 60.0         # how far east of the rows a column may go when none is free among them
EDGE = 0.60             # the block's edges to its nearest shape (but the ports)
SOUTH_Y = 0.60          # the south ports' Metal3-Metal4 stacks above the south edge
WEST_PITCH = 2.00       # least distance between two west ports
SOUTH_PITCH = 1.50      # least distance between two south ports
WEST_STEP = 0.05        # the west ports' y search step
TGO_MARGIN = 0.10       # added to TGO.a: ThickGateOx beyond the rows' Activ


# ---------------------------------------------------------------------------------------------
# topology and sizes

def topology():
    """This block's devices from the schematic's topology(): {name: dict(kind, d, g, s, b, key)}, in the
    order the schematic draws them (the string and the trees left out)."""
    spec = importlib.util.spec_from_file_location("racer_dac_draw", HERE / "schematic" / "draw.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)

    class Rec(mod.Drawing):
        def __init__(self):
            self.devs = {}

        def column(self, title):
            pass

        def rppd(self, name, a, b):
            pass

        def mos(self, kind, name, d, g, s, key):
            if name in self.devs:
                raise RacerInputError(f"racer_dac schematic: device {name} twice")
            self.devs[name] = {"kind": kind, "d": d, "g": g, "s": s, "b": "VSS" if kind == "nmos" else "VDD",
                               "key": key}

    rec = Rec()
    mod.topology(rec)
    return {n: v for n, v in rec.devs.items() if not TREE.match(n)}


def device_sizes(sizes, devs):
    """{(size key, kind): {w (um per finger), l (um), ng}} from sizes["cells"]["racer_dac"]["devices"]."""
    try:
        table = sizes["cells"][CELL]["devices"]
    except (KeyError, TypeError):
        raise RacerInputError("sizes: no racer_dac devices (size with a current `racer size`)") from None
    out = {}
    for key, kind in sorted({(d["key"], d["kind"]) for d in devs.values()}):
        pol = kind[0]
        try:
            e = table[key[len(PREFIX):] if key.startswith(PREFIX) else key]
            ng = int(e.get(f"ng{pol}", 1))
            w, l = float(e[f"w{pol}"]), float(e[f"l{pol}"])
        except (KeyError, TypeError, ValueError) as ex:
            raise RacerInputError(f"sizes: racer_dac.{key} ({kind}): missing or bad entry ({ex})") from None
        wf, l = P.finger(w, l, ng, f"racer_dac.{key} ({kind})")
        out[(key, kind)] = {"w": wf, "l": l, "ng": ng}
    return out


def cluster_of(name):
    """The cluster (gate group) a device belongs to."""
    base = name[2:]
    if base == "MIDB":
        return "MIDB"
    for pat, fmt in ((r"^[AB]?G(\d+)$", "D{}"), (r"^D(\d+)[AB]$", "D{}"), (r"^[AB]?(T\d+_\d+)$", "{}"),
                     (r"^SW[EO][LH]$", "SW"), (r"^U(\d+)[HL]$", "U{}")):
        m = re.match(pat, base)
        if m:
            return fmt.format(m.group(1)) if "{}" in fmt else fmt
    raise RacerInputError(f"racer_dac logic block: device {name} belongs to no cluster")


def floorplan(devs):
    """Clusters in three groups (bottom to top): [(group, [(cluster, [device names])])]."""
    cl = {}
    for name in devs:
        cl.setdefault(cluster_of(name), []).append(name)

    def num(k):
        return [int(v) for v in re.findall(r"\d+", k)]
    units = sorted([k for k in cl if k.startswith("U")], key=num) + (["SW"] if "SW" in cl else [])
    therm = sorted([k for k in cl if k.startswith("T")], key=num) + (["MIDB"] if "MIDB" in cl else [])
    drv = sorted([k for k in cl if k.startswith("D")], key=num)
    groups = [("units", units), ("therm", therm), ("drivers", drv)]
    if sum(len(g) for _, g in groups) != len(cl):
        raise RacerInputError("racer_dac logic block: clusters left out of the floorplan")
    return [(gname, [(k, cl[k]) for k in ks]) for gname, ks in groups]


# ---------------------------------------------------------------------------------------------
# geometry helpers

def _pad(lo, hi, metal):
    """Width of the square pad a via stack from `lo` to `hi` puts on `metal` (dbu)."""
    return via_stack(lo, hi, 0, 0).ports[metal][1].width()


def _even(v):
    return -(-v // (2 * G)) * (2 * G)


def _snap(v):
    return v // G * G


def _box_tuple(b):
    return b.left, b.bottom, b.right, b.top


def _tie_w():
    return r("Cnt.a") + 2 * r("Cnt.c")


def _tie_h_min():
    """Least height of a tie strip (dbu): its Activ area (Act.d) and its pSD's (pSD.k, the p+ tie's), plus MARGIN."""
    w = _tie_w() * DBU
    e = max(R("pSD.c1"), R("Cnt.g2") - R("Cnt.c"))          # the pSD beyond a p+ tie's Activ (primitives.tie)
    return nm_up(max(R("Act.d") / w, R("pSD.k") / (w + 2 * e) - 2 * e) + MARGIN)


def _tie_every():
    return nm(TIE_SHARE * min(R("LU.a"), R("LU.b")))


class Cluster:
    """One cluster's drawing in its own frame (x from 0, Activ bottoms at y = 0): [p+ tie][nmos fingers]
    then [n+ tie][pmos fingers] in an NWell, each finger's nets left open ('#<finger>.<terminal>'). Drawn
    once for each distinct list of finger sizes (`signature`) and placed as often as the row needs it,
    every second time mirrored (Row)."""

    def __init__(self, signature):
        self.geo = Geo("cluster")
        self.terms = []                       # dicts: net, kind (m1 | m3), x, box (, y_from)
        gap = nm(GAP)
        np_gap = max(r("NW.c1"), r("NW.e1")) + max(r("NW.d1"), r("NW.f1")) + nm(NP_MARGIN)
        x = 0
        self.kinds = []
        for kind in ("nmos", "pmos"):
            fingers = [(i, w, l) for i, (k, w, l) in enumerate(signature) if k == kind]
            if not fingers:
                continue
            if self.kinds:
                x += np_gap
            self.kinds.append(kind)
            tie_h = max(max(nm(w) for _, w, _ in fingers), _tie_h_min())
            b0 = x
            x = self._tie(kind, x, tie_h)
            last_tie = x
            for i, w, l in fingers:
                x += gap
                if x - last_tie > _tie_every():
                    x = self._tie(kind, x, tie_h) + gap
                    last_tie = x
                x = self._finger(i, kind, w, l, x)
            if kind == "pmos":
                act = (self.geo.region("Activ") & db.Region(db.Box(b0, -10 ** 6, x, 10 ** 6))).bbox()
                self.geo.box("NWell", *_box_tuple(grow(act, max(r("NW.c1"), r("NW.e1")))))
        self.width = x

    def _tie(self, kind, x, h):
        net = "VSS" if kind == "nmos" else "VDD"
        w = _tie_w()
        t = P.tie("p" if kind == "nmos" else "n", x, 0, x + w, h, net)
        self.geo.place(t)
        b = t.ports["m1"][1]
        self.terms.append({"net": net, "kind": "m1", "x": _snap(b.center().x), "box": b})
        return x + w

    def _finger(self, i, kind, w, l, x):
        nets = {t: f"#{i}.{t}" for t in ("d", "g", "s")}
        nets["b"] = "VSS" if kind == "nmos" else "VDD"
        f = P.mos(kind, w, l, nets, gate="bottom", name=f"#{i}")
        ports = self.geo.place(f, x, 0)
        for t in ("s", "d"):
            b = ports[t][1]
            self.terms.append({"net": nets[t], "kind": "m1", "x": _snap(b.center().x), "box": b})
        pad = ports["g"][1]
        gx = _snap(pad.center().x)
        gy = _snap(pad.bottom + _pad("Metal1", "Metal2", "Metal1") // 2)
        self.geo.place(via_stack("Metal1", "Metal3", gx, gy))
        self.terms.append({"net": nets["g"], "kind": "m3", "x": gx, "y_from": gy, "box": pad})
        return ports["activ"][1].right


class Row:
    """One row in its own frame (Activ bottoms at y = 0): its Geo and its terminals, each a dict
    (net, kind 'm1' (a Metal1 box going up) or 'm3' (a Metal3 stub from a landing at y_from), x, box).
    Clusters in a row alternate plain and mirrored (x -> -x): two pmos blocks share one NWell, two nmos
    blocks meet tie to tie."""

    def __init__(self, clusters, devs, ds, x0, cache):
        self.geo = Geo("row")
        self.terms = []
        self.spans = []                       # (cluster, x from, x to)
        gap = nm(GAP)
        np_gap = max(r("NW.c1"), r("NW.e1")) + max(r("NW.d1"), r("NW.f1")) + nm(NP_MARGIN)
        x, last = x0, None
        for k, (cname, names) in enumerate(clusters):
            fingers = []                      # (device, finger, size) in drawing order: nmos, then pmos
            for kind in ("nmos", "pmos"):
                for n in names:
                    d = devs[n]
                    if d["kind"] == kind:
                        s = ds[(d["key"], kind)]
                        fingers += [(n, f, s) for f in range(s["ng"])]
            sig = tuple((devs[n]["kind"], s["w"], s["l"]) for n, _, s in fingers)
            if sig not in cache:
                cache[sig] = Cluster(sig)
            cl = cache[sig]
            mirror = k % 2 == 1
            kinds = cl.kinds[::-1] if mirror else cl.kinds
            if last is not None:
                x += gap if kinds[0] == last else np_gap
            last = kinds[-1]
            dx = x + cl.width if mirror else x
            nets = {}
            for i, (n, _, _) in enumerate(fingers):
                for t in ("d", "g", "s"):
                    nets[f"#{i}.{t}"] = devs[n][t]
            n0 = len(self.geo.devices)
            self.geo.place(cl.geo, dx, 0, mirror_x=mirror, nets=nets)
            for dv, (n, f, s) in zip(self.geo.devices[n0:], fingers):
                dv["name"] = f"{n}_{f}" if s["ng"] > 1 else n
            for t in cl.terms:
                b = t["box"]
                if mirror:
                    b = db.Box(dx - b.right, b.bottom, dx - b.left, b.top)
                    xx = dx - t["x"]
                else:
                    b = b.moved(dx, 0)
                    xx = dx + t["x"]
                self.terms.append(dict(t, net=nets.get(t["net"], t["net"]), x=xx, box=b))
            self.spans.append((cname, x, x + cl.width))
            x += cl.width
        # pSD closed over gaps below the pSD space (the pmos fingers side by side)
        s = -(-r("pSD.b") // (2 * G)) * G + G
        self.geo.shapes["pSD"] = self.geo.region("pSD").merged().sized(s).sized(-s)
        self.right = x
        m = self.geo.bbox("Metal1", "Metal2", "Metal3", "GatPoly", "Activ")
        self.top, self.bot = m.top, m.bottom
        self.activ_top = self.geo.bbox("Activ").top
        self.activ_bot = self.geo.bbox("Activ").bottom


def _assign_tracks(intervals, sep):
    """Greedy left-edge interval packing: {net: (lo, hi)} -> ({net: track index}, track count); VSS and VDD
    (whole-width rails) first."""
    tracks, out = [], {}
    order = sorted(intervals, key=lambda n: (n not in SUPPLIES, intervals[n][0], -intervals[n][1], n))
    for n in order:
        lo, hi = intervals[n]
        for t, ivs in enumerate(tracks):
            if all(hi + sep <= a or b + sep <= lo for a, b in ivs):
                ivs.append((lo, hi))
                out[n] = t
                break
        else:
            tracks.append([(lo, hi)])
            out[n] = len(tracks) - 1
    return out, len(tracks)


# ---------------------------------------------------------------------------------------------
# the block

def logic_block(sizes, row_width=ROW_WIDTH):
    """The block as a flat Geo (origin at its lower-left corner) with its ports; g.info says what was drawn
    (size_um: the block's width and height; rows; tracks), g.bounds is the block's box (dbu). row_width
    (um) sets the rows' length, and so the block's aspect."""
    devs = topology()
    ds = device_sizes(sizes, devs)
    nets = {d[t] for d in devs.values() for t in ("d", "g", "s")}
    for n in WEST_NETS + SOUTH_NETS + list(SUPPLIES):
        if n not in nets:
            raise RacerInputError(f"racer_dac logic block: boundary net {n} is on none of its devices")
    top = Geo("racer_dac_logic")

    pad1 = _pad("Metal1", "Metal2", "Metal2")
    pad3 = _pad("Metal2", "Metal3", "Metal3")
    pad4 = _pad("Metal2", "Metal4", "Metal4")
    tw = _even(max(r("M2.a"), pad1, pad3, pad4))      # track, stub and column width: the pads' (no notches)
    pitch = _even(tw + r("M2.b") + 2 * nm(MARGIN))
    seg_sep = tw + r("M2.b") + 2 * nm(MARGIN)
    col_space = _even(tw + max(r("M3.b"), r("M4.b")) + 2 * nm(MARGIN))
    clear3 = tw // 2 + r("M3.b") + tw // 2 + nm(MARGIN)

    # ---- west strip: one Metal4 column a west port
    west_x = {n: nm(EDGE) + tw // 2 + k * col_space for k, n in enumerate(WEST_NETS)}
    rail = _even(nm(RAIL_W))
    gap4 = max(r("M3.b"), r("M4.b")) + 2 * nm(MARGIN)
    straps = {("VSS", "west"): max(west_x.values()) + tw // 2 + gap4 + rail // 2}   # the supplies' west straps
    straps[("VDD", "west")] = straps[("VSS", "west")] + rail + gap4
    x_rows = straps[("VDD", "west")] + rail // 2 + gap4 + nm(EDGE)

    # ---- rows
    rows, cache = [], {}
    for gname, cls in floorplan(devs):
        cur = []
        for c in cls:
            trial = Row(cur + [c], devs, ds, x_rows, cache)
            if cur and trial.right - x_rows > nm(row_width):
                rows.append((gname, Row(cur, devs, ds, x_rows, cache)))
                cur = [c]
            else:
                cur.append(c)
        if cur:
            rows.append((gname, Row(cur, devs, ds, x_rows, cache)))
    groups = [g for g, _ in rows]
    rows = [rw for _, rw in rows]
    nrow = len(rows)
    x_lo = x_rows
    x_hi = max(rw.right for rw in rows) + nm(LANE_OUT)       # a column may lie beyond the rows

    # ---- channels: channel c lies above row c and takes row c's terminals
    chans = {}                       # net -> sorted channels
    for c, rw in enumerate(rows):
        for t in rw.terms:
            chans.setdefault(t["net"], set()).add(c)
    chans = {n: sorted(v) for n, v in chans.items()}
    blocked3 = [[t["x"] for t in rw.terms if t["kind"] == "m3"] for rw in rows]
    mean_x = {}
    for rw in rows:
        for t in rw.terms:
            mean_x.setdefault(t["net"], []).append(t["x"])
    mean_x = {n: sum(v) // len(v) for n, v in mean_x.items()}

    columns = []                     # (x, level lo, level hi, net)
    links = {}                       # net -> (x, [channels])

    def free(x, lev, cs):
        if not x_lo <= x <= x_hi:
            return False
        for u, a, b, _ in columns:
            if abs(x - u) < col_space and not (lev[1] < a or b < lev[0]):
                return False
            if lev[0] == a == -1 and abs(x - u) < nm(SOUTH_PITCH):          # two south ports
                return False
        return all(abs(x - b) >= clear3 for c in cs for b in blocked3[c])

    def search(pref, lev, cs):
        step = nm(COL_STEP)
        pref = _snap(min(max(pref, x_lo), x_hi))
        for k in range(0, (x_hi - x_lo) // step + 2):
            for x in ((pref + k * step, pref - k * step) if k else (pref,)):
                if free(x, lev, cs):
                    return x
        raise RacerInputError(f"racer_dac logic block: no free column between channels {cs}")

    for n in WEST_NETS:
        cs = chans[n]
        links[n] = (west_x[n], cs)
        columns.append((west_x[n], -1, 2 * nrow + 1, n))
    south = {}
    for n in sorted(SOUTH_NETS, key=lambda n: -max(chans[n])):
        cs = chans[n]
        lev = (-1, 2 * max(cs) + 1)
        x = search(mean_x[n], lev, cs)
        columns.append((x, lev[0], lev[1], n))
        links[n] = (x, cs)
        south[n] = x
    others = [n for n, cs in chans.items() if len(cs) > 1 and n not in links and n not in SUPPLIES]
    for n in sorted(others, key=lambda n: (-(max(chans[n]) - min(chans[n])), n)):
        cs = chans[n]
        lev = (2 * min(cs) + 1, 2 * max(cs) + 1)
        x = search(mean_x[n], lev, cs)
        columns.append((x, lev[0], lev[1], n))
        links[n] = (x, cs)

    # ---- the east edge: the VSS and VDD straps
    x_east = max([rw.right for rw in rows] + [c[0] + tw // 2 for c in columns])
    straps[("VSS", "east")] = x_east + gap4 + rail // 2
    straps[("VDD", "east")] = straps[("VSS", "east")] + rail + gap4
    width = _even(straps[("VDD", "east")] + rail // 2 + nm(EDGE))

    # ---- tracks per channel
    ch = []
    for c in range(nrow):
        xs = {}
        for t in rows[c].terms:
            xs.setdefault(t["net"], []).append(t["x"])
        for n, (x, cs) in links.items():
            if c in cs:
                xs.setdefault(n, []).append(x)
        iv = {n: (min(v), max(v)) for n, v in xs.items() if n not in SUPPLIES}
        asg, k = _assign_tracks(iv, seg_sep)
        ch.append((iv, asg, k))

    # ---- stack the rows
    # a channel bottom up: the VSS rail, the signal tracks, the VDD rail
    margin = nm(CH_MARGIN)
    space_e = r("M2.b") + 2 * nm(MARGIN)
    hr = rail // 2
    rel = []                                  # per channel: (VSS centre, first track, VDD centre, height) from its bottom
    for _, _, k in ch:
        vss = margin - tw // 2 + hr
        first = vss + hr + space_e + tw // 2
        vdd = (first + (k - 1) * pitch + tw // 2 if k else vss + hr) + space_e + hr
        rel.append((vss, first, vdd, vdd + hr + margin - tw // 2))
    heights = [x[3] for x in rel]
    y_s = nm(SOUTH_Y)
    y0s, ch_bot = [], []
    y = y_s + tw // 2 + r("M3.b") + nm(MARGIN) + nm(CH_MARGIN)
    for c, rw in enumerate(rows):
        y0 = y - rw.bot
        if c:
            y0 = max(y0, y0s[-1] + rows[c - 1].activ_top + nm(BODY_GAP) - rw.activ_bot)
        y0 = _even(y0)
        y0s.append(y0)
        ch_bot.append(y0 + rw.top)
        y = y0 + rw.top + heights[c]
    height = _even(y + nm(EDGE))
    track_y = [[ch_bot[c] + rel[c][1] + i * pitch for i in range(ch[c][2])] for c in range(nrow)]

    def ty(c, n):
        if n == "VSS":
            return ch_bot[c] + rel[c][0]
        if n == "VDD":
            return ch_bot[c] + rel[c][2]
        return track_y[c][ch[c][1][n]]

    for rw, y0 in zip(rows, y0s):
        top.place(rw.geo, 0, y0)

    # ---- stubs and tracks
    for c, rw in enumerate(rows):
        y0 = y0s[c]
        for t in rw.terms:
            yt = ty(c, t["net"])
            x = t["x"]
            if t["kind"] == "m1":
                b = t["box"]
                top.box("Metal1", b.left, y0 + b.top - G, b.right, yt)
                top.place(via_stack("Metal1", "Metal2", x, yt))
            else:
                wire(top, "Metal3", x, y0 + t["y_from"], x, yt, tw)
                top.place(via_stack("Metal2", "Metal3", x, yt))
        iv, asg, _ = ch[c]
        for n, (a, b) in iv.items():
            wire(top, "Metal2", a, ty(c, n), b, ty(c, n), tw)
        for n in SUPPLIES:
            top.box("Metal2", 0, ty(c, n) - hr, width, ty(c, n) + hr)

    # ---- columns (the west ones wait for their port's y)
    col_ys, ports = {}, {}
    for n, (x, cs) in links.items():
        ys = [ty(c, n) for c in cs]
        for yy in ys:
            top.place(via_stack("Metal2", "Metal4", x, yy))
        col_ys[n] = ys
    for n, x in south.items():
        top.place(via_stack("Metal3", "Metal4", x, y_s))
        top.box("Metal3", x - tw // 2, 0, x - tw // 2 + tw, y_s)
        col_ys[n].append(y_s)
        ports[n] = ("Metal3", db.Box(x - tw // 2, 0, x - tw // 2 + tw, tw))
    for (n, side), x in straps.items():
        ys = [ty(c, n) for c in range(nrow)]
        for yy in ys:
            top.place(via_stack("Metal2", "Metal4", x, yy, w=rail, h=rail))
        top.box("Metal4", x - hr, min(ys) - hr, x + hr, max(ys) + hr)
    for n in SUPPLIES:
        ports[n] = ("Metal2", db.Box(0, ty(0, n) - hr, width, ty(0, n) + hr))

    # ---- west ports: a free y each (Metal2 stub from the edge to the column), WEST_PITCH apart
    m2 = top.region("Metal2").merged()
    space2 = r("M2.b") + nm(MARGIN)
    chosen = []
    lo_y, hi_y = nm(EDGE) + tw, height - nm(EDGE) - tw
    for n in WEST_NETS:
        x = west_x[n]
        pref = _snap(sum(col_ys[n]) // len(col_ys[n]))
        step = nm(WEST_STEP)
        found = None
        for k in range(0, (hi_y - lo_y) // step + 2):
            for yy in ((pref + k * step, pref - k * step) if k else (pref,)):
                if not lo_y <= yy <= hi_y or any(abs(yy - u) < nm(WEST_PITCH) for u in chosen):
                    continue
                probe = db.Box(0, yy - tw // 2 - space2, x + tw // 2 + space2, yy - tw // 2 + tw + space2)
                if (m2 & db.Region(probe)).is_empty():
                    found = yy
                    break
            if found is not None:
                break
        if found is None:
            raise RacerInputError(f"racer_dac logic block: no free y for the west port {n}")
        chosen.append(found)
        stub = top.box("Metal2", 0, found - tw // 2, x, found - tw // 2 + tw)
        top.place(via_stack("Metal2", "Metal4", x, found))
        m2.insert(grow(stub, tw // 2, 0))
        col_ys[n].append(found)
        ports[n] = ("Metal2", stub)
    for n, (x, cs) in links.items():
        ys = col_ys[n]
        if len(ys) > 1:
            wire(top, "Metal4", x, min(ys), x, max(ys), tw)

    # ---- ThickGateOx over the rows
    act = top.bbox("Activ")
    tgo = r("TGO.a") + nm(TGO_MARGIN)
    top.box("ThickGateOx", *_box_tuple(grow(act, tgo)))

    bb = top.bbox()
    if bb.left < 0 or bb.bottom < 0 or bb.right > width or bb.top > height:
        raise RacerInputError(f"racer_dac logic block: shapes outside the block ({bb} against {width} x {height})")
    # only the boundary nets are ports (Geo.place copied every child's ports in)
    top.ports = {n: ports[n] for n in WEST_NETS + SOUTH_NETS + list(SUPPLIES)}
    top.info = {
        "size_um": (width * DBU, height * DBU),
        "rows": [(g, [s[0] for s in rw.spans], y0 * DBU) for g, rw, y0 in zip(groups, rows, y0s)],
        "tracks": [k for _, _, k in ch],
        "devices": len(devs),
        "fingers": len(top.devices),
        "columns": len(columns),
    }
    top.bounds = db.Box(0, 0, width, height)
    return top
