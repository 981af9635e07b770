"""the comparator's layout generator: the comparator with its preamp, from sizes.json, on racer.layout's
shared primitives (`racer layout --cell racer_comp`).

The topology is the schematic's: every device's nets and size key are read from
cells/racer_comp/schematic/draw.py (DEVICES, CAPS), every size from sizes.json
(sizes["cells"][cell]["devices"][key]: w total, l, ng fingers; cmim w, l), every rule value from
racer.layout.rules. A MOS of width w and ng fingers is drawn as ng parallel fingers of w/ng (the
kit's LVS adds them up). The generator checks that its floorplan (ROWS, PAIRS, CAP_ROWS) holds
exactly the schematic's devices and caps.

Floorplan (x right, y up, the mirror axis at x = 0): eleven rows, each all nmos or all pmos, with a
routing channel below and above every row (channel k lies below row k). Bottom to top:

    pair     nmos  the input pair M1 (gate VCM) / M2 (gate VX) in common centroid, M1 M2 | M2 M1,
                   the tail M9's fingers beside them, half on each side
    cascode  nmos  the cascodes M3 / M4 right above M1 / M2 (the same ABBA), bias diode MB1 (MB4),
                   MB7 (left)
    load     pmos  the preamp mirror M7 / M8 (ABBA), the pmos bias MB5 (MB6)
    stage2   nmos  second-stage tail M13 (a finger each side), pair M11 (M12), cascodes M11C (M12C)
    s2load   pmos  loads M14 (M15) and cross pmos M16 (M17); the caps C21 / C22 over this row
    stage3   nmos  third-stage tail M33, pair M31 (M32), cascodes M31C (M32C), storage switch MZ1 (MZ2)
    s3load   pmos  loads M34 (M35), cross pmos M36 (M37); the caps C31 / C32 over this row
    latchn   nmos  StrongARM tail M20 (centre), inputs M22 (M21), cross nmos M24 (M23), switch MZ3 (MZ4)
    latchp   pmos  StrongARM cross pmos M26 (M25), reset pmos M28 M30 (M27 M29)
    srp      pmos  NAND pull-ups MS2P MS2Q (MS1P MS1Q), inverter MI3P (MI1P), DOUT buffer MI2P (right)
    srn      nmos  NAND pull-downs MS2N MS2M (MS1N MS1M), inverter MI3N (MI1N), DOUT buffer MI2N (right)

  - Symmetric halves drawn once and mirrored (BAG style): each row's half (its fingers, bulk ties
    and terminal landings) is one Geo drawn with its devices' nets left open; it is placed mirrored
    about x = 0 on the left, where it holds the primary devices (PAIRS' keys: the chain VFB -> M11
    -> O1 -> C21 -> L1 -> M31 -> P1 -> C31 -> K1 -> M22), and unmirrored on the right, where every
    device is its partner (M12 ... M21 -> OA -> MS1* -> Q -> MI1 -> MI2 -> DOUT) with the partner's
    nets from the schematic. The preamp's devices (M1-M4, M7, M8, M9) and the stage tails (M13, M33)
    are their own mirror image: half their fingers each side, so the pair and its cascodes are
    common centroid and the tail's centroid is the pair's. The routing is computed for the whole
    cell, mirror-symmetric where the nets are (a differential pair of nets takes mirror-image
    columns and one track).
  - Routing: every terminal leaves its row straight up or down into the channel on that side (ROWS
    names the side of each gate, source and drain): from the row above a channel on Metal1, from the
    row below on Metal3 (from a Metal1-Metal3 landing stack above that row). In a channel each net
    has a Metal2 track (interval packing). Nets that meet in several channels are joined by vertical
    Metal4 links, in columns clear of the Metal3 stubs of the channels they land in.
  - Bulk: a p+ substrate tie strip (VSS) at the centre and both ends of every nmos row, an n+ NWell
    tie strip (VDD) at the centre and ends of every pmos row inside the row's NWell (one NWell over
    two neighbouring pmos rows); a closed p+ guard ring on VSS around the whole cell (RACER's layout
    rule `ring`), every VSS track tied to it at both ends; ThickGateOx over the whole cell.
  - V_x enters at the bottom edge into the lowest channel, which holds only the pair's and the
    tail's gates (VX, VCM, IBIAS): a few um of wire, with the latch, CLK and the logic at the far end.
  - Caps: each pair side by side about x = 0 over its row (MIM over Metal4 only), PLUS (TopMetal1)
    on the latch-side node (L1, K1), MINUS (Metal5) on the stage output (O1, P1); the top plate is
    led out on TopMetal1 to a TopMetal1-Metal4 stack beside the cap, the bottom plate reached by a
    Metal4-Metal5 stack in its Metal5 margin. The third stage's pair lies beyond the second's.
  - Pins (PIN_EXITS): VX, VCM, IBIAS on Metal3 at the bottom edge; VFB, AZ, CLK, DOUT on Metal2 at
    the right edge (CLK and DOUT by the latch and the logic); VDD a Metal4 rail along the top edge;
    VSS the guard ring's Metal1. Labels on <metal>/25, pin shapes on <metal>/2.

Planted faults (build(fault=...), FAULTS): input_pair_mis_sized draws the left finger of M2 (the VX
input) 20 % narrower, so that the layout's M2 is smaller than the schematic's and LVS fails on size.
"""
import importlib.util
from pathlib import Path

import klayout.db as db

from racer.errors import RacerInputError
from racer.layout import primitives as P
from racer.layout.primitives import DBU, G, Geo, grow, nm, r, via_stack, wire

HERE = Path(__file__).resolve().parent
FAULTS = {
    "input_pair_mis_sized_in_layout": "the left finger of M2 (gate VX) drawn 20 % narrower: LVS must fail on size",
}
NETLIST_PARAMS = ()      # every count is a sizing result


def netlist_params(vals):
    """Nothing beside sizes.tcl: every size and count of the schematic is the sizing's."""
    return {}
FAULT_NARROW = 0.8      # the planted fault's width factor on M2's finger

# Rows, bottom to top: (name, kind, centre items, half items from the centre out (mirrored),
# left-only extras beyond the left half, right-only extras beyond the right half). An item is
# "<device>:<g><s><d>" (the side each terminal leaves on, u = up, d = down) or "tie:<side>" (a bulk
# tie strip). The left half holds the primary devices (PAIRS' keys), the right their partners.
ROWS = [
    ("pair",    "nmos", ["tie:u"],   ["M2:duu", "M1:duu", "M9:duu", "tie:u"], [], []),
    ("cascode", "nmos", ["tie:d"],   ["M4:udu", "M3:udu", "MB1:udu", "tie:d"], ["MB7:udu"], []),
    ("load",    "pmos", ["tie:u"],   ["M8:duu", "M7:duu", "MB5:dud", "tie:u"], [], []),
    ("stage2",  "nmos", ["tie:u"],   ["M13:duu", "M11:duu", "M11C:duu", "tie:u"], [], []),
    ("s2load",  "pmos", ["tie:d"],   ["M16:ddd", "M14:ddd", "tie:d"], [], []),
    ("stage3",  "nmos", ["tie:u"],   ["M33:duu", "M31:duu", "M31C:duu", "MZ1:udd", "tie:u"], [], []),
    ("s3load",  "pmos", ["tie:d"],   ["M36:ddd", "M34:ddd", "tie:d"], [], []),
    ("latchn",  "nmos", ["M20:udd"], ["M22:ddu", "M24:duu", "MZ3:udd", "tie:d"], [], []),
    ("latchp",  "pmos", ["tie:d"],   ["M26:udd", "M28:udd", "M30:udd", "tie:d"], [], []),
    ("srp",     "pmos", ["tie:u"],   ["MS2P:duu", "MS2Q:duu", "MI3P:duu", "tie:u"], [], ["MI2P:duu"]),
    ("srn",     "nmos", ["tie:d"],   ["MS2N:udd", "MS2M:udd", "MI3N:udd", "tie:d"], [], ["MI2N:udd"]),
]
# Mirror partners: the left device -> the right one (same size key). Devices in a half that are not
# here are their own mirror image (half their fingers each side). The signal runs on the left
# VFB -> M11 -> O1 -> C21 -> L1 -> M31 -> P1 -> C31 -> K1 -> M22, on the right VCM -> M12 ... -> M21
# -> OA -> MS1* -> Q -> MI1 -> QI -> MI2 -> DOUT (right edge).
PAIRS = {"MB1": "MB4", "MB5": "MB6", "M11": "M12", "M11C": "M12C", "M14": "M15", "M16": "M17",
         "MZ1": "MZ2", "M31": "M32", "M31C": "M32C", "M34": "M35", "M36": "M37", "MZ3": "MZ4",
         "M22": "M21", "M24": "M23", "M26": "M25", "M28": "M27", "M30": "M29",
         "MS2P": "MS1P", "MS2Q": "MS1Q", "MS2N": "MS1N", "MS2M": "MS1M", "MI3P": "MI1P", "MI3N": "MI1N",
         "C21": "C22", "C31": "C32"}
# The storage caps lie over a row each (MIM over Metal4 links only), the pairs side by side about
# x = 0, the later pair further out (beyond the earlier pair's top-plate islands).
CAP_ROWS = [(("C21", "C22"), "s2load"), (("C31", "C32"), "s3load")]
# Pin exits: net -> (edge, row, side of the row): the channel the pin leaves from.
PIN_EXITS = {"VX": ("bottom", "pair", "d"), "VCM": ("bottom", "pair", "d"), "IBIAS": ("bottom", "pair", "d"),
             "VFB": ("right", "load", "u"), "AZ": ("right", "latchn", "u"), "CLK": ("right", "latchp", "u"),
             "DOUT": ("right", "srp", "u")}

# Layout choices (um), each a margin on top of the kit's rules, not a rule.
GAP = 0.60              # Activ to Activ between fingers and ties in a row
LAND_GAP = 0.40         # a row's highest shape to its landing stacks' pads
CH_MARGIN = 0.70        # a channel's edge (the rows' metal) to its nearest track centre
MARGIN = 0.03           # added to every spacing the router computes
BODY_GAP = 2.00         # least Activ-to-Activ distance between two rows
COL_STEP = 0.05         # the column search's step
LANE_OUT = 8.00         # how far beyond the rows a link column may go when none is free among them
RING_GAP = 1.50         # the core's outermost shape to the guard ring
RING_W = 1.00           # guard ring width
PIN_OUT = 1.00          # pins reach this far beyond the guard ring
RAIL_GAP = 1.00         # guard ring to the VDD rail
RAIL_W = 1.20           # VDD rail width (Metal4)
CAP_GAP = 0.40          # cap plate / island margins beyond the Metal5 and TopMetal1 spacings


# ---------------------------------------------------------------------------------------------
# topology and sizes

def topology():
    """The schematic's devices and caps (cells/racer_comp/schematic/draw.py): {name: dict(kind, d, g,
    s, b, key)} and {name: dict(plus, minus, key)}."""
    where = HERE / "schematic" / "draw.py"
    spec = importlib.util.spec_from_file_location("racer_comp_draw", where)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    devs = {}
    for _, rows in mod.DEVICES:
        for name, kind, d, g, s, b, key in rows:
            devs[name] = {"kind": kind, "d": d, "g": g, "s": s, "b": b, "key": key}
    caps = {name: {"plus": p, "minus": m, "key": key} for name, p, m, key in mod.CAPS}
    return devs, caps


def _um(v):
    return round(float(v) * 1e6, 4)


def device_sizes(sizes, devs, caps, cell):
    """{size key: {w, l (um per finger), ng}} of the MOS keys and {w, l} of the cmim keys, from
    sizes["cells"][cell]["devices"]; RacerInputError if one is missing or cannot be drawn."""
    try:
        table = sizes["cells"][cell]["devices"]
    except (KeyError, TypeError):
        raise RacerInputError("sizes: no comparator devices (size with a current `racer size`)") from None
    out = {}
    try:
        for key in sorted({d["key"] for d in devs.values()}):
            e = table[key]
            ng = int(e["ng"])
            wf, l = P.finger(e["w"], e["l"], ng, f"comparator.{key}")
            out[key] = {"w": wf, "l": l, "ng": ng}
        for key in sorted({c["key"] for c in caps.values()}):
            e = table[key]
            out[key] = {"w": _um(e["w"]), "l": _um(e["l"])}
    except KeyError as e:
        raise RacerInputError(f"sizes: comparator device {e} missing") from None
    except (TypeError, ValueError) as e:
        raise RacerInputError(f"sizes: bad comparator device entry ({e})") from None
    return out


def Layout(cell, geo, info):
    return P.CellLayout(geo, info, cell.name, cell.pins)


def partner(name):
    back = {v: k for k, v in PAIRS.items()}
    return PAIRS.get(name, back.get(name, name))


# ---------------------------------------------------------------------------------------------
# placement: rows of fingers and ties, halves drawn once and mirrored

def _pad(lo, hi, metal):
    """Width of the square pad a via stack from `lo` to `hi` puts on `metal` (dbu)."""
    return via_stack(lo, hi, 0, 0).ports[metal][1].width()


def _even(v):
    return -(-v // (2 * G)) * (2 * G)


class _Part:
    """Items laid out from x = 0 outwards (+x): fingers (one mos each) and tie strips. Device nets
    are left open as '<device>|<terminal>' (resolved when the part is placed); ties carry VSS/VDD."""

    def __init__(self, items, kind, devs, ds, tie_h, split, narrow=None, centred=False):
        self.geo = Geo("part")
        self.terms = []        # (port, device or None, terminal, side)
        x = 0
        tie_w = r("Cnt.a") + 2 * r("Cnt.c")
        n_item = 0
        for item in items:
            what, sides = item.split(":")
            if x:
                x += nm(GAP)
            if what == "tie":
                t = P.tie("p" if kind == "nmos" else "n", x, 0, x + tie_w, tie_h,
                          "VSS" if kind == "nmos" else "VDD")
                port = f"t{n_item}"
                self.geo.place(t, prefix=f"{port}_")
                self.geo.port(port, "Metal1", t.ports["m1"][1])
                self.terms.append((port, None, "VSS" if kind == "nmos" else "VDD", sides))
                x += tie_w
                n_item += 1
                continue
            dv = devs[what]
            if dv["kind"] != kind:
                raise RacerInputError(f"the comparator's layout: {what} is {dv['kind']}, placed in a {kind} row (ROWS)")
            size = ds[dv["key"]]
            n = size["ng"] // 2 if split(what) else size["ng"]
            if split(what) and size["ng"] % 2:
                raise RacerInputError(f"sizes: {what} ({dv['key']}) has {size['ng']} fingers; the layout "
                                      "draws it in two mirrored halves and needs an even count")
            g_side, s_side, d_side = sides
            for k in range(n):
                if k:
                    x += nm(GAP)
                w = size["w"]
                if narrow and what in narrow and k == 0:
                    w = round(nm(w * narrow[what]) * DBU, 4)
                nets = {"d": f"{what}|d", "g": f"{what}|g", "s": f"{what}|s", "b": dv["b"]}
                f = P.mos(kind, w, size["l"], nets, gate="top" if g_side == "u" else "bottom", name=f"{what}.{k}")
                port = f"f{n_item}"
                ports = self.geo.place(f, x, 0, prefix=f"{port}_", dprefix="")
                for term, side in (("g", g_side), ("s", s_side), ("d", d_side)):
                    self.terms.append((f"{port}_{term}", what, term, side))
                self._check_sides(what, ports, sides)
                x += ports["activ"][1].width()
                n_item += 1
        self.width = x
        if centred:
            self.shift = -(x // 2 // G * G)
        else:
            self.shift = 0

    @staticmethod
    def _check_sides(what, ports, sides):
        """A gate that leaves on the same side as its source or drain must keep their landing pads
        apart (long devices only)."""
        need = _pad("Metal1", "Metal3", "Metal2") + r("M2.b")
        gx = ports["g"][1].center().x
        for term, side in (("s", sides[1]), ("d", sides[2])):
            if side == sides[0] and abs(ports[term][1].center().x - gx) < need:
                raise ValueError(f"{what}: gate and {term} leave on one side (ROWS) but are too close for it")

    def top(self):
        return self.geo.bbox("Metal1", "GatPoly").top

    def land(self, y_land):
        """Up terminals: Metal1 up to y_land and a Metal1-Metal3 stack there."""
        for port, _, _, side in self.terms:
            if side != "u":
                continue
            b = self.geo.ports[port][1]
            cx = b.center().x // G * G
            self.geo.box("Metal1", b.left, b.top - G, b.right, y_land)
            self.geo.place(via_stack("Metal1", "Metal3", cx, y_land))


class Row:
    """One placed row in its own frame (Activ bottoms at y = 0): the Geo, its terminals with nets
    (dicts: net, x, box, side, y_from) and its extents."""

    def __init__(self, spec, devs, ds, fault):
        name, kind, centre, half, extra_l, extra_r = spec
        self.name, self.kind = name, kind
        split = lambda d: d not in PAIRS and d not in PAIRS.values()
        fingers = [ds[devs[it.split(":")[0]]["key"]]["w"] for it in centre + half + extra_l + extra_r
                   if not it.startswith("tie")]
        tie_h = max(nm(max(fingers)), nm(1.0)) if fingers else nm(1.0)
        narrow = {"M2": FAULT_NARROW} if fault == "input_pair_mis_sized_in_layout" and name == "pair" else None
        parts = {
            "centre": _Part(centre, kind, devs, ds, tie_h, lambda d: False, centred=True),
            "right": _Part(half, kind, devs, ds, tie_h, split),
            "left": _Part(half, kind, devs, ds, tie_h, split, narrow=narrow),
            "extra_l": _Part(extra_l, kind, devs, ds, tie_h, lambda d: False),
            "extra_r": _Part(extra_r, kind, devs, ds, tie_h, lambda d: False),
        }
        live = [p for p in parts.values() if p.width]
        y_land = max(p.top() for p in live) + nm(LAND_GAP) + _pad("Metal1", "Metal3", "Metal2") // 2
        y_land = _even(y_land)
        for p in live:
            p.land(y_land)
        self.geo = Geo(name)
        self.terms = []
        x_half = parts["centre"].width // 2 // G * G + (nm(GAP) if parts["centre"].width else 0)
        x_half = max(x_half, nm(GAP) // 2 // G * G)
        x_extra = x_half + parts["left"].width + nm(GAP)          # the halves are as wide
        placements = [("centre", parts["centre"].shift, False, "C", lambda d: d),
                      ("right", x_half, False, "R", partner),
                      ("left", -x_half, True, "L", lambda d: d),
                      ("extra_l", -x_extra, True, "X", lambda d: d),
                      ("extra_r", x_extra, False, "Y", lambda d: d)]
        for key, dx, mirror, tag, who in placements:
            part = parts[key]
            if not part.width:
                continue
            n0 = len(self.geo.devices)
            ports = self.geo.place(part.geo, dx, 0, mirror_x=mirror, prefix=f"{tag}:", dprefix="")
            for dev in self.geo.devices[n0:]:             # the partner's name and nets on the right
                base, k = dev["name"].split(".")
                real = who(base)
                dev["name"] = f"{real}_{tag}{k}"
                dev["nets"] = {t: (devs[real][t] if "|" in v else v) for t, v in dev["nets"].items()}
            for port, d, term, side in part.terms:
                net = devs[who(d)][term] if d else term
                b = ports[port][1]
                self.terms.append({"net": net, "x": b.center().x // G * G, "box": b, "side": side,
                                   "y_from": y_land, "dev": who(d) if d else "tie"})
        self.mirrored = [(d, partner(d)) for d in {it.split(":")[0] for it in half} if d != "tie"]
        self._wells()
        m = self.geo.bbox(*P.METALS)
        self.top, self.bot = m.top, min(m.bottom, self.geo.bbox("GatPoly").bottom)
        body = self.geo.bbox("Activ")
        self.body_top, self.body_bot = body.top, body.bottom
        self.left, self.right = self.geo.bbox().left, self.geo.bbox().right

    def _wells(self):
        if self.kind != "pmos":
            return
        # pSD: the fingers' boxes closed over gaps below the pSD space; one NWell over the row's
        # Activ (fingers and n+ ties) with the NWell enclosures
        s = -(-r("pSD.b") // (2 * G)) * G + G
        psd = self.geo.region("pSD").merged()
        self.geo.shapes["pSD"] = psd.sized(s).sized(-s)
        nw = max(r("NW.c1"), r("NW.e1"))
        self.geo.box("NWell", *_box_tuple(grow(self.geo.bbox("Activ"), nw)))


def _box_tuple(b):
    return b.left, b.bottom, b.right, b.top


# ---------------------------------------------------------------------------------------------
# routing: channels, tracks, links

class _Router:
    """Channel k lies below row k (channel len(rows) above the last). Stubs from the row above a
    channel come down on Metal1, from the row below up on Metal3; tracks are Metal2; links between
    channels (and to the caps and the VDD rail) are vertical Metal4 columns."""

    def __init__(self, rows):
        self.rows = rows
        n = len(rows)
        self.stubs = [[] for _ in range(n + 1)]          # per channel: (term, from) from 'above' | 'below'
        for k, row in enumerate(rows):
            for t in row.terms:
                if t["side"] == "d":
                    self.stubs[k].append((t, "above"))
                else:
                    self.stubs[k + 1].append((t, "below"))
        pad3 = _pad("Metal2", "Metal3", "Metal3")
        pad4 = _pad("Metal2", "Metal4", "Metal4")
        pad2 = _pad("Metal1", "Metal2", "Metal2")
        self.tw = _even(max(r("M2.a"), pad2, pad3, pad4))      # track, stub and link width: the pads' (no notches)
        self.pitch = _even(pad2 + r("M2.b") + 2 * nm(MARGIN))
        self.seg_sep = pad2 + r("M2.b") + 2 * nm(MARGIN)                   # interval ends on one track
        self.clear3 = pad3 // 2 + r("M3.b") + max(pad3, self.tw) // 2 + nm(MARGIN)
        self.col_space = pad4 + r("M4.b") + 2 * nm(MARGIN)
        self.columns = []                                # (x, net)
        self.links = {}                                  # net -> list of (x, [channels it lands in])

    def channels_of(self, net):
        return sorted({c for c, st in enumerate(self.stubs) for t, _ in st if t["net"] == net})

    def blocked(self, c):
        return [t["x"] for t, frm in self.stubs[c] if frm == "below"]

    def free(self, x, chans, lo, hi):
        if not lo <= x <= hi:
            return False
        if any(abs(x - u) < self.col_space for u, _ in self.columns):
            return False
        return all(abs(x - b) >= self.clear3 for c in chans for b in self.blocked(c))

    def search(self, pref, ok, lo, hi):
        step = nm(COL_STEP)
        pref = min(max(pref, lo), hi) // G * G
        for k in range(0, (hi - lo) // step + 2):
            for x in ((pref + k * step, pref - k * step) if k else (pref,)):
                if ok(x):
                    return x
        return None

    def column(self, net, x, chans):
        self.columns.append((x, net))
        self.links.setdefault(net, []).append((x, list(chans)))


def _net_map(rows, devs):
    """The mirror's map of nets (left net -> right net) where it is one to one; else None for a net."""
    seen = {}
    for row in rows:
        for d, p in row.mirrored:
            for t in ("d", "g", "s"):
                seen.setdefault(devs[d][t], set()).add(devs[p][t])
    return {n: (next(iter(v)) if len(v) == 1 else None) for n, v in seen.items()}


def _assign_tracks(intervals, sep, pairs):
    """Greedy interval packing: {net: (lo, hi)} -> {net: track index}; mirror pairs of nets
    (net -> partner) take one track together where their intervals allow it."""
    tracks = []                                            # per track: list of (lo, hi)
    out = {}

    def fits(t, iv):
        return all(iv[1] + sep <= a or b + sep <= iv[0] for a, b in tracks[t])

    def apart(ivs):
        return all(a[1] + sep <= b[0] or b[1] + sep <= a[0] for i, a in enumerate(ivs) for b in ivs[i + 1:])

    def put(ivs):
        t = 0
        while True:
            if t == len(tracks):
                tracks.append([])
            if all(fits(t, iv) for iv in ivs):
                tracks[t].extend(ivs)
                return t
            t += 1

    order = sorted(intervals, key=lambda n: (-(intervals[n][1] - intervals[n][0]), n))
    for n in order:
        if n in out:
            continue
        q = pairs.get(n)
        if q and q != n and q in intervals and q not in out and apart([intervals[n], intervals[q]]):
            out[n] = out[q] = put([intervals[n], intervals[q]])
        else:
            out[n] = put([intervals[n]])
    return out, len(tracks)


# ---------------------------------------------------------------------------------------------
# the cell

def build(cell, sizes, fault=None):
    """Draw the cell (racer.cells.Cell) from a sizes dict (sizes.json). fault: None or one of FAULTS."""
    if fault is not None and fault not in FAULTS:
        raise RacerInputError(f"unknown fault '{fault}' (known: {', '.join(FAULTS)})")
    devs, caps = topology()
    ds = device_sizes(sizes, devs, caps, cell.name)
    drawn = [it.split(":")[0] for spec in ROWS for part in spec[2:] for it in part if not it.startswith("tie")]
    want = set(devs)
    have = set(drawn) | {PAIRS[d] for d in drawn if d in PAIRS}
    if have != want:
        raise RacerInputError(f"the comparator's layout floorplan (ROWS, PAIRS) and its schematic differ: "
                              f"not drawn {sorted(want - have)}, not in the schematic {sorted(have - want)}")
    top = Geo(cell.name)
    info = {"fault": fault, "rows": [s[0] for s in ROWS]}

    # ---- placement: rows in their own frames
    rows = [Row(spec, devs, ds, fault) for spec in ROWS]
    index = {row.name: k for k, row in enumerate(rows)}
    rt = _Router(rows)
    nmap = _net_map(rows, devs)
    pairs = {n: m for n, m in nmap.items() if m is not None and nmap.get(m) == n}

    # ---- caps (x now, y once the rows are stacked): each pair side by side about x = 0 (the left
    # cap holds the primary nets), each cap's top plate led out to an island (a TopMetal1 -> Metal4
    # via stack) on its outer side; a later pair lies beyond the earlier pair's islands
    if sorted(c for pair, _ in CAP_ROWS for c in pair) != sorted(caps):
        raise RacerInputError("the comparator's layout floorplan (CAP_ROWS) and its schematic's caps differ")
    isl5 = _pad("Metal4", "TopMetal1", "Metal5")
    isl_tm = _pad("Metal4", "TopMetal1", "TopMetal1")
    cap_geo = {}                     # cap -> dict(x (signed centre), m5, w, l, row, isl (x range, signed))
    x_next = r("TM1.b") // 2
    for pair, rname in CAP_ROWS:
        sz = [ds[caps[c]["key"]] for c in pair]
        m5 = max(nm(max(v["w"], v["l"])) for v in sz) + 2 * r("MIM.c")     # square plates
        cx = _even(x_next + m5 // 2 + nm(CAP_GAP))
        i0 = cx + m5 // 2 + r("M5.b") + isl5 // 2 + nm(CAP_GAP)
        i1 = i0 + isl_tm
        for sgn, c in zip((-1, 1), pair):
            cap_geo[c] = {"x": sgn * cx, "m5": m5, "w": ds[caps[c]["key"]]["w"],
                          "l": ds[caps[c]["key"]]["l"], "row": rname,
                          "isl": tuple(sorted((sgn * i0, sgn * i1)))}
        cap_outer = i1 + isl_tm // 2                     # the pair's outermost TopMetal1
        x_next = cap_outer + r("TM1.b")

    # ---- columns: pins at the bottom edge, links between channels, the caps, the VDD rail
    lo_x = min(row.left for row in rows) - nm(LANE_OUT)         # a column may lie beyond the rows
    hi_x = max(row.right for row in rows) + nm(LANE_OUT)
    chans = {net: rt.channels_of(net) for row in rows for net in {t["net"] for t in row.terms}}
    mean_x = {}
    for row in rows:
        for t in row.terms:
            mean_x.setdefault(t["net"], []).append(t["x"])
    mean_x = {n: sum(v) // len(v) for n, v in mean_x.items()}
    pin_ch = {}
    for net, (edge, rname, side) in PIN_EXITS.items():
        c = index[rname] + (1 if side == "u" else 0)
        if c not in chans.get(net, []):
            raise RacerInputError(f"the comparator's layout: pin {net} has no track in the channel {side} row {rname} (PIN_EXITS)")
        pin_ch[net] = (edge, c)
    for net, (edge, c) in sorted(pin_ch.items(), key=lambda kv: abs(mean_x[kv[0]])):
        if edge != "bottom":
            continue
        x = rt.search(mean_x[net], lambda x: rt.free(x, [c], lo_x, hi_x), lo_x, hi_x)
        rt.columns.append((x, net))
        pin_ch[net] = (edge, c, x)
    # cap plates: bottom plate (MINUS) via its Metal5 band, top plate (PLUS) via its island
    cap_ranges = {}                  # plate net -> the x range its link column may take
    for cname, cp in caps.items():
        g_ = cap_geo[cname]
        band = g_["m5"] // 2 - _pad("Metal4", "Metal5", "Metal4")
        cap_ranges[cp["minus"]] = (g_["x"] - band, g_["x"] + band)
        cap_ranges[cp["plus"]] = g_["isl"]
    link_nets = [n for n, cs in chans.items() if n != "VSS" and (len(cs) > 1 or n in cap_ranges or n == "VDD")]
    done = set()

    def rng(net):
        if net in cap_ranges:
            return cap_ranges[net]
        return lo_x, hi_x

    for net in sorted(link_nets, key=lambda n: (n not in cap_ranges, -len(chans[n]), n)):
        if net in done:
            continue
        q = pairs.get(net)
        lo, hi = rng(net)
        single = lambda n: rt.search(min(max(mean_x[n], rng(n)[0]), rng(n)[1]),
                                     lambda x: rt.free(x, chans[n], *rng(n)), *rng(n))
        if q and q != net and q in link_nets:             # a mirror pair of nets: mirror-image columns
            qlo, qhi = rng(q)
            x = rt.search(mean_x[net], lambda x: rt.free(x, chans[net], lo, hi) and rt.free(-x, chans[q], qlo, qhi)
                          and abs(2 * x) >= rt.col_space, lo, hi)
            cols = [(net, x), (q, None if x is None else -x)]
            done |= {net, q}
        elif q == net:                                    # its own mirror image: the axis, or a pair of columns
            x = 0 if rt.free(0, chans[net], lo, hi) else rt.search(
                nm(1.0), lambda x: x > 0 and rt.free(x, chans[net], lo, hi) and rt.free(-x, chans[net], lo, hi)
                and 2 * x >= rt.col_space, 0, hi)
            cols = [(net, x)] + ([(net, -x)] if x else [])
            done.add(net)
        else:
            cols = [(net, None)]
            done.add(net)
        for n, x in cols:
            if cols[0][1] is None:                        # no symmetric place: each net where it fits
                x = single(n)
            if x is None:
                raise ValueError(f"no free column for the links of {n}")
            rt.column(n, x, chans[n])

    # ---- ring x (the core's widest shapes), so that VSS and the side pins can reach it
    cols_x = [x for x, _ in rt.columns]
    half_pad = rt.tw // 2
    core_l = min([row.left for row in rows] + [-cap_outer] + [x - half_pad for x in cols_x])
    core_r = max([row.right for row in rows] + [cap_outer] + [x + half_pad for x in cols_x])
    ring_in_l, ring_in_r = core_l - nm(RING_GAP), core_r + nm(RING_GAP)
    ring_w = nm(RING_W)
    ring_c_l, ring_c_r = ring_in_l - ring_w // 2, ring_in_r + ring_w // 2
    edge_l, edge_r = ring_in_l - ring_w - nm(PIN_OUT), ring_in_r + ring_w + nm(PIN_OUT)

    # ---- tracks per channel
    ch_tracks = []
    n_tracks = []
    for c, st in enumerate(rt.stubs):
        xs = {}
        for t, _ in st:
            xs.setdefault(t["net"], []).append(t["x"])
        for net, links in rt.links.items():
            for x, cs in links:
                if c in cs:
                    xs.setdefault(net, []).append(x)
        for net, pc in pin_ch.items():
            if pc[1] != c:
                continue
            if pc[0] == "bottom":
                xs[net].append(pc[2])
            else:
                xs[net].append(edge_l if pc[0] == "left" else edge_r)
        if "VSS" in xs:
            xs["VSS"] += [ring_c_l, ring_c_r]
        iv = {n: (min(v), max(v)) for n, v in xs.items()}
        asg, n = _assign_tracks(iv, rt.seg_sep, pairs)
        ch_tracks.append((iv, asg))
        n_tracks.append(n)

    # ---- stack the rows: channel heights from their tracks, rows apart by BODY_GAP at least
    margin = nm(CH_MARGIN)
    heights = [2 * margin + max(0, n - 1) * rt.pitch for n in n_tracks]
    ch_bot, y0s = [], []
    y = 0
    for k, row in enumerate(rows):
        ch_bot.append(y)
        y0 = y + heights[k] - row.bot
        if k:
            prev = rows[k - 1]
            y0 = max(y0, y0s[-1] + prev.body_top + nm(BODY_GAP) - row.body_bot)
        y0 = _even(y0)
        y0s.append(y0)
        y = y0 + row.top
    ch_bot.append(y)
    y_top = y + heights[-1]
    track_y = [[ch_bot[c] + margin + i * rt.pitch for i in range(n_tracks[c])] for c in range(len(rows) + 1)]
    for row, y0 in zip(rows, y0s):
        top.place(row.geo, 0, y0)
    info["rows_y_um"] = {row.name: y0 * DBU for row, y0 in zip(rows, y0s)}

    def ty(c, net):
        return track_y[c][ch_tracks[c][1][net]]

    # ---- routing: stubs, tracks
    w = rt.tw
    for c, st in enumerate(rt.stubs):
        for t, frm in st:
            yt = ty(c, t["net"])
            x = t["x"]
            k = c if frm == "above" else c - 1
            b = t["box"]
            if frm == "above":                           # Metal1 down from the terminal to its track
                top.box("Metal1", b.left, yt, b.right, y0s[k] + b.bottom + G)
                top.place(via_stack("Metal1", "Metal2", x, yt))
            else:                                        # Metal3 up from the row's landing stack
                wire(top, "Metal3", x, y0s[k] + t["y_from"], x, yt, w)
                top.place(via_stack("Metal2", "Metal3", x, yt))
        iv, asg = ch_tracks[c]
        for net, (a, b2) in iv.items():
            wire(top, "Metal2", a, ty(c, net), b2, ty(c, net), w)

    # ---- the ring's y and the VDD rail
    ring_in_b, ring_in_t = -nm(RING_GAP), y_top + nm(RING_GAP)
    rail_b = ring_in_t + ring_w + nm(RAIL_GAP)
    rail_t = rail_b + nm(RAIL_W)
    rail_y = (rail_b + rail_t) // 2 // G * G
    pin_bot = ring_in_b - ring_w - nm(PIN_OUT)

    # ---- caps over their rows
    cap_pts = {}
    info["caps_um"] = {}
    for cname, cp in caps.items():
        g_ = cap_geo[cname]
        k = index[g_["row"]]
        cap_y = _even(y0s[k] + (rows[k].body_top + rows[k].body_bot) // 2)
        u = P.cmim_unit(g_["w"], g_["l"], g_["m5"] * DBU, cp["plus"], cp["minus"], name=cname,
                        via_plate=min(g_["w"], g_["l"]))
        top.place(u, g_["x"], cap_y)
        band_y = (cap_y - nm(g_["l"]) // 2 - r("MIM.c") // 2) // G * G
        cap_pts[cp["minus"]] = ("band", band_y, cname)
        cap_pts[cp["plus"]] = ("island", cap_y, cname)
        info["caps_um"][cname] = (g_["x"] * DBU, cap_y * DBU)

    # ---- links: Metal4 columns from track to track (and to a cap's plate, and to the VDD rail)
    for net, links in rt.links.items():
        for x, cs in links:
            ys = [ty(c, net) for c in cs]
            for c in cs:
                top.place(via_stack("Metal2", "Metal4", x, ty(c, net)))
            if net in cap_pts:
                kind, yp, cname = cap_pts[net]
                ys.append(yp)
                if kind == "band":
                    top.place(via_stack("Metal4", "Metal5", x, yp))
                else:
                    top.place(via_stack("Metal4", "TopMetal1", x, yp))
                    edge = cap_geo[cname]["x"]
                    h = r("TM1.a") // 2
                    top.box("TopMetal1", edge, yp - h, x, yp + h)
            if net == "VDD":
                ys.append(rail_y)
            wire(top, "Metal4", x, min(ys), x, max(ys), w)
    info["links"] = {n: [x * DBU for x, _ in v] for n, v in sorted(rt.links.items())}

    # ---- guard ring (VSS), every VSS track tied to it; the VDD rail; ThickGateOx over everything
    outer = db.Box(ring_in_l - ring_w, ring_in_b - ring_w, ring_in_r + ring_w, ring_in_t + ring_w)
    top.place(P.guard_ring(outer, ring_w, "VSS"))
    for c in range(len(rows) + 1):
        if "VSS" in ch_tracks[c][1]:
            for x in (ring_c_l, ring_c_r):
                top.place(via_stack("Metal1", "Metal2", x, ty(c, "VSS")))
    top.box("Metal4", outer.left, rail_b, outer.right, rail_t)
    tgo = r("TGO.a") + nm(0.1)
    top.box("ThickGateOx", *_box_tuple(grow(outer, tgo)))
    # NWell across a channel between two pmos rows (one well, not two a channel apart)
    for k in range(len(rows) - 1):
        if rows[k].kind == rows[k + 1].kind == "pmos":
            a = rows[k].geo.bbox("NWell").moved(0, y0s[k])
            b = rows[k + 1].geo.bbox("NWell").moved(0, y0s[k + 1])
            top.box("NWell", max(a.left, b.left), a.top - G, min(a.right, b.right), b.bottom + G)

    # ---- pins
    pw = nm(1.0) // (2 * G) * (2 * G)
    for net, pc in pin_ch.items():
        edge, c = pc[0], pc[1]
        yt = ty(c, net)
        if edge == "bottom":
            x = pc[2]
            top.place(via_stack("Metal2", "Metal3", x, yt))
            wire(top, "Metal3", x, pin_bot, x, yt, w)
            top.pin("Metal3", net, db.Box(x - w // 2, pin_bot - w // 2, x + w // 2, pin_bot + w // 2))
        else:
            x = edge_l if edge == "left" else edge_r
            top.pin("Metal2", net, db.Box(x - w // 2, yt - w // 2, x + w // 2, yt + w // 2))
    top.pin("Metal4", "VDD", db.Box(outer.left, rail_b, outer.left + pw, rail_t))
    top.pin("Metal1", "VSS", db.Box(outer.left + ring_w, outer.bottom, outer.left + ring_w + pw, outer.bottom + ring_w))

    bb = top.bbox()
    info["bbox_um"] = [v * DBU for v in (bb.left, bb.bottom, bb.right, bb.top)]
    info["pitch_um"] = rt.pitch * DBU
    info["tracks"] = n_tracks
    info["mirror_halves"] = sorted({f"{d} -> {p}" for row in rows for d, p in row.mirrored})
    return Layout(cell, top, info)
