"""racer_core from sizes.json: the cap array, its guard ring, the switches and the routing.

Floorplan (x right, y up, the array's centre at the origin):

    - cap array, unit grid from racer.floorplan (6 x 6 for the default sizes): a dummy ring
      (PLUS/TopMetal1 = VCM through a TopMetal2 ring over the dummies, MINUS/Metal5 = VSS), C_C rows
      at the top and bottom of the active 4 x 4, C_S / C_R in the middle rows (S R R S / R S S R);
      C_R units are C_S units grown in area about the same centres. One pitch both ways.
    - V_x: one Metal5 plate under the active units. Where a TopMetal1 wire crosses it the plate is
      slotted across the whole channel, keeping only the MIM.c margins (a 10 um wire then couples
      about 0.9 fF instead of 1.5 fF). It leaves on Metal5 at y = 0 to the right, runs down its
      own lane (and as far up, so PS's and PR's right-hand lanes see it alike) and reaches S3
      below the switch row, crossing no bus.
    - switched plates: TopMetal1 plates (inside their MIM) joined by TopMetal1 bridges between
      same-net neighbours and TopMetal1 tracks in the channels between units, drawn BAG-style:
      PR's half is drawn and mirrored about y = 0 into PS's, the top C_C row's into the bottom's.
      Inside the guard ring PS and PR are wired alike by construction (tests/test_layout.py holds
      it); kpex 2.5D gives PS-VX 3.453 fF, PR-VX 3.431 fF (3.447 fF each with equal units) and
      VDAC-VX 3.669 fF for the default sizes.
    - a closed p+ guard ring (VSS) just outside the dummy ring, under the dummies' VSS Metal5,
      tied to it by via stacks.
    - outside the ring: TopMetal1 exits land on via stacks; Metal3 runs vertical, Metal4 horizontal,
      in lanes around the ring and in a bus lane below it (VDAC, PS, PR, VREFP, VCM, VREFN), each
      bus as long as its drops need.
    - a switch row below the bus lane: seven slices, each one control inverter and one
      transmission gate (S1P S1M S1N on PR, S2P S2M S2N on PS, S3 between VX and VFB), NMOS above
      PMOS, a VSS substrate-tie rail on top (strapped to the guard ring), a VDD NWell-tie rail below.

Planted faults (build(fault=...)): spacing_cut grows the VDAC bus to half Metal4's space from the
PS bus; top_plate_short bridges an S and an R top plate on TopMetal1; net_open cuts the strap from
one R corner unit's plate to its channel (that unit floats); s3_wide draws S3's two transistors
four times wider.

Sizes come from sizes.json only (SI units); rule values from racer.layout.rules only.
"""
import klayout.db as db

from .. import floorplan
from ..errors import RacerInputError
from . import primitives as P
from .primitives import DBU, G, Geo, box_c, grow, nm, r, via_stack, wire
from .rules import GRID, R

CELL = "racer_core"
FAULTS = ("spacing_cut", "top_plate_short", "net_open", "s3_wide")

# Switch slices in the row, left to right: (control pin, transmission-gate A net, B net).
SLICES = [
    ("S1P", "PR", "VREFP"), ("S1M", "PR", "VCM"), ("S1N", "PR", "VREFN"),
    ("S2P", "PS", "VREFP"), ("S2M", "PS", "VCM"), ("S2N", "PS", "VREFN"),
    ("S3", "VX", "VFB"),
]
BUSES = ["VDAC", "PS", "PR", "VREFP", "VCM", "VREFN"]     # top (array side) to bottom (switch side)
PINS = ["VX", "VDAC", "VFB", "PR", "PS", "VREFP", "VCM", "VREFN",
        "S1P", "S1M", "S1N", "S2P", "S2M", "S2N", "S3", "VDD", "VSS"]

# Layout choices (um), each a margin on top of the kit's rules, not a rule.
PLATE_MARGIN = 0.19     # TopMetal1 plate beyond the smallest size that holds its vias, each side
PITCH_MARGIN = 0.10     # unit pitch beyond what a TopMetal1 track between two plates needs
RING_GAP = 0.40         # dummy Metal5 edge to the guard ring's Activ
RING_W = 1.00           # guard ring width
LANE0 = 2.00            # guard ring's outer edge to the first routing lane
LANE = 1.50             # routing lane pitch around the ring
WIRE = 0.40             # Metal3/Metal4 wire width
BUS_W = 0.60            # bus width (Metal4)
BUS_PITCH = 1.30
VX_W = 1.20             # V_x Metal5 exit width
S3_GAP = 2.00           # extra room between S3 (V_x) and its neighbour slice (PS)
SLICE_W = 4.00          # switch slice pitch
SLICE_INV_X = 0.40      # inverter's Activ from the slice's left edge
SLICE_TG_X = 1.80       # transmission gate's Activ from the slice's left edge
MID_MARGIN = 0.40       # between the NMOS and PMOS rows beyond the NWell/pSD rules
CTRL_PIN_DEPTH = 1.20   # control pins below the VDD rail


def _size_um(v):
    return round(float(v) * 1e6, 4)


def device_sizes(sizes):
    """The device sizes the layout draws, in um, from a sizes.json dict; RacerInputError if unusable."""
    try:
        d = sizes["devices"]
        out = {k: {p: _size_um(d[k][p]) for p in ("w", "l")} for k in ("unit_cs", "unit_cr", "unit_cc", "unit_dummy")}
        for k in ("unit_cs", "unit_cr", "unit_cc"):
            out[k]["n"] = int(d[k]["n"])
        for k in ("s3", "s12", "inv"):
            out[k] = {p: _size_um(d[k][p]) for p in ("wn", "wp", "ln", "lp")}
    except (KeyError, TypeError, ValueError) as e:
        raise RacerInputError(f"sizes: missing or bad device entry ({e})") from None
    for k, v in out.items():
        for p, x in v.items():
            if p != "n" and not x > 0:
                raise RacerInputError(f"sizes: {k}.{p} must be positive, got {x}")
            if p != "n" and abs(x / GRID - round(x / GRID)) > 1e-6:
                raise RacerInputError(f"sizes: {k}.{p} = {x} um is off the {GRID * 1000:.0f} nm grid")
    for k in ("unit_cs", "unit_cr", "unit_cc", "unit_dummy"):
        if out[k]["w"] != out[k]["l"]:
            raise RacerInputError(f"sizes: {k} must be square for the array (w {out[k]['w']}, l {out[k]['l']})")
    return out


class Layout:
    """The generated cell: a Geo plus what the checks and tests want to know about it."""

    def __init__(self, geo, info):
        self.geo, self.info = geo, info

    def write(self, path):
        ly = db.Layout()
        ly.dbu = DBU
        top = ly.create_cell(CELL)
        self.geo.write(ly, top)
        ly.write(str(path))
        return path

    def spice(self):
        """Reference netlist of what was drawn (M/C prefixes, as the kit's LVS wants)."""
        return netlist(self.geo)


# ---------------------------------------------------------------------------------------------
# cap array

def _array_params(ds):
    size = max(ds["unit_cs"]["w"], ds["unit_cr"]["w"], ds["unit_cc"]["w"], ds["unit_dummy"]["w"])
    smallest = min(ds["unit_cs"]["w"], ds["unit_cr"]["w"], ds["unit_cc"]["w"], ds["unit_dummy"]["w"])
    # plate: a 2 x 2 TopVia1 array inside TopMetal1 (fewer vias on small units, down to one),
    # and on dummies one TopVia2; inside every MIM by MIM.d
    least = max(R("TV1.a") + 2 * R("TV1.d"), R("TV2.a") + 2 * R("TV2.c"), R("TM1.a"))
    wanted = max(2 * R("TV1.a") + R("TV1.b") + 2 * R("TV1.d"), least) + 2 * PLATE_MARGIN
    room = smallest - 2 * R("MIM.d")
    if least > room + 1e-9:
        raise RacerInputError(f"unit caps of {smallest} um are too small for RACER's array "
                              f"(a {least} um TopMetal1 plate must sit inside every MIM)")
    plate = min(wanted, room)
    plate = int(round(plate * 1000)) // (2 * G) * (2 * G) * DBU
    # pitch: a TopMetal1 track between two plates (TM1.b each side), and MIM.e from the track to
    # the largest MIM; MIM.b between units trivially follows
    p1 = plate + 2 * R("TM1.b") + R("TM1.a")
    p2 = size + 2 * R("MIM.e") + R("TM1.a")
    pitch = max(p1, p2, size + R("MIM.b")) + PITCH_MARGIN
    pitch = -(-nm(pitch) // (4 * G)) * (4 * G)           # half and quarter pitch stay on the grid
    return nm(plate), pitch


def _grid_kinds(ds):
    n_cs, n_cr, n_cc = ds["unit_cs"]["n"], ds["unit_cr"]["n"], ds["unit_cc"]["n"]
    gr = floorplan.grid(n_cs, n_cr, n_cc)
    if n_cs != 4 or n_cr != 4 or n_cc != 8:
        raise RacerInputError(f"the layout generator draws C_S and C_R of 4 units and C_C of 8 "
                              f"(got {n_cs}, {n_cr}, {n_cc}): other counts need a new array routing")
    rows, cols = gr["rows"], gr["cols"]
    kinds = [["D"] * cols for _ in range(rows)]
    for j in range(1, cols - 1):
        kinds[1][j] = "C"
        kinds[rows - 2][j] = "C"
    for j, k in enumerate("SRRS"):
        kinds[2][1 + j] = k
    for j, k in enumerate("RSSR"):
        kinds[3][1 + j] = k
    return kinds, gr


def build(sizes, fault=None):
    """Draw racer_core from a sizes dict (sizes.json). fault: None or one of FAULTS."""
    if fault is not None and fault not in FAULTS:
        raise RacerInputError(f"unknown fault '{fault}' (known: {', '.join(FAULTS)})")
    ds = device_sizes(sizes)
    if fault == "s3_wide":
        ds["s3"] = dict(ds["s3"], wn=round(4 * ds["s3"]["wn"], 4), wp=round(4 * ds["s3"]["wp"], 4))
    kinds, gr = _grid_kinds(ds)
    plate, pitch = _array_params(ds)
    rows, cols = len(kinds), len(kinds[0])
    top = Geo(CELL)
    info = {"pitch_um": pitch * DBU, "plate_um": plate * DBU, "rows": rows, "cols": cols, "fault": fault}

    def X(j):
        return (2 * j - (cols - 1)) * pitch // 2

    def Y(i):
        return ((rows - 1) - 2 * i) * pitch // 2

    T = r("TM1.a")              # TopMetal1 track width
    half = plate // 2
    unit_size = {"S": ds["unit_cs"], "R": ds["unit_cr"], "C": ds["unit_cc"], "D": ds["unit_dummy"]}
    plus_net = {"S": "PS", "R": "PR", "C": "VDAC", "D": "VCM"}
    units = []
    count = {"S": 0, "R": 0, "C": 0, "D": 0}
    for i in range(rows):
        for j in range(cols):
            k = kinds[i][j]
            count[k] += 1
            u = P.cmim_unit(unit_size[k]["w"], unit_size[k]["l"], plate * DBU, plus_net[k],
                            "VSS" if k == "D" else "VX", name=f"C{k}{count[k]}", bottom=(k == "D"))
            top.place(u, X(j), Y(i))
            units.append({"kind": k, "i": i, "j": j, "x": X(j), "y": Y(i), "w": nm(unit_size[k]["w"])})
    info["units"] = [(u["kind"], u["x"] * DBU, u["y"] * DBU) for u in units]

    # ---- TopMetal1 wiring of the switched plates, BAG-style: one half drawn, the other its mirror
    # image about y = 0. PR's wiring (its centre pair in row 1 bridged and out at the top, its corner
    # units in row 2 down into channel h3 and out sideways) mirrored is PS's; the top C_C row's
    # (two bridged pairs, each out through the channel between its units) mirrored is the bottom
    # row's. Inside the guard ring PS and PR are wired alike by construction; outside, each exit
    # runs on to its own landing.
    tm = Geo("tm1")
    c1, c2, c3, c4 = 1, 2, cols - 3, cols - 2          # active columns (4 of them)
    r_ct, r_1, r_2, r_cb = 1, 2, 3, rows - 2           # active rows
    xm = lambda a, b: (X(a) + X(b)) // 2               # channel between columns a and b
    ym = lambda a, b: (Y(a) + Y(b)) // 2               # channel between rows a and b
    if Y(r_1) != -Y(r_2) or Y(r_ct) != -Y(r_cb):
        raise RuntimeError("the unit grid is not centred: the mirror construction needs it")

    def bridge(g, i, ja, jb):
        g.box("TopMetal1", X(ja) + half, Y(i) - T // 2, X(jb) - half, Y(i) + T // 2)

    # guard ring and lanes
    mim_ext = max(u["w"] for u in units if u["kind"] == "D") // 2
    dummy_m5 = X(cols - 1) + mim_ext + r("MIM.c")        # outer edge of the dummies' Metal5
    ring_in = dummy_m5 + nm(RING_GAP)
    ring_out = ring_in + nm(RING_W)
    lane = lambda k: ring_out + nm(LANE0) + k * nm(LANE)
    y_top = lambda k: ring_out + nm(LANE0) + k * nm(LANE)
    y_bot0 = -(ring_out + nm(LANE0))
    edge = ring_out                                    # the half-wiring ends just past the guard ring
    yh1, yh3 = ym(r_ct, r_1), ym(r_2, r_cb)

    cc_half = Geo("cc_top")
    for ja, jb in ((c1, c2), (c3, c4)):
        bridge(cc_half, r_ct, ja, jb)
        wire(cc_half, "TopMetal1", xm(ja, jb), Y(r_ct), xm(ja, jb), edge, T)
    pr_half = Geo("pr")
    bridge(pr_half, r_1, c2, c3)
    wire(pr_half, "TopMetal1", 0, Y(r_1), 0, edge, T)
    for jc, sx in ((c1, -1), (c4, 1)):
        wire(pr_half, "TopMetal1", X(jc), Y(r_2), X(jc), yh3, T)
        wire(pr_half, "TopMetal1", X(jc), yh3, sx * edge, yh3, T)
    for half_geo in (cc_half, pr_half):
        tm.place(half_geo)
        tm.place(half_geo, mirror_y=True)
    # exits on to their landings: top C_C on lane 0, PR centre on lane 1; bottom C_C and PS centre;
    # left PR on lane 0, PS on lane 1; right both on lane 0 (PS up, PR down: mirror images beside V_x)
    side_land = {-1: {"PS": lane(1), "PR": lane(0)}, 1: {"PS": lane(0), "PR": lane(0)}}
    for ja, jb in ((c1, c2), (c3, c4)):
        wire(tm, "TopMetal1", xm(ja, jb), edge, xm(ja, jb), y_top(0), T)
        wire(tm, "TopMetal1", xm(ja, jb), -edge, xm(ja, jb), y_bot0, T)
    wire(tm, "TopMetal1", 0, edge, 0, y_top(1), T)
    wire(tm, "TopMetal1", 0, -edge, 0, y_bot0, T)
    for sx in (-1, 1):
        wire(tm, "TopMetal1", sx * edge, yh1, sx * side_land[sx]["PS"], yh1, T)
        wire(tm, "TopMetal1", sx * edge, yh3, sx * side_land[sx]["PR"], yh3, T)
    if fault == "top_plate_short":
        bridge(tm, r_1, c1, c2)                             # S (row 1, col 1) to R (row 1, col 2)
    if fault == "net_open":
        # the strap from the left-hand R corner unit's plate down to its channel, cut: that unit floats
        tm.cut("TopMetal1", db.Box(X(c1) - T, yh3 + T // 2, X(c1) + T, Y(r_2) - half))
    top.place(tm)
    info["mirror_halves"] = ["PR -> PS", "C_C top -> bottom"]

    # ---- V_x: one Metal5 plate under the active units, slotted under the TopMetal1 wiring
    act = [u for u in units if u["kind"] != "D"]
    vx = db.Region()
    for u in act:
        vx.insert(box_c(u["x"], u["y"], u["w"], u["w"]))
    vx_box = grow(vx.bbox(), r("MIM.c"))
    keep = db.Region()
    for u in act:
        keep.insert(grow(box_c(u["x"], u["y"], u["w"], u["w"]), r("MIM.c")))
    # each slot clears the whole channel a wire runs in, keeping only the MIM.c margins: the wire's
    # fringe to V_x falls by a third against a slot of the wire's width. A slot widens a wire across
    # its run, never along it; if V_x would split, the slots narrow (down to the wires' width).
    chan = pitch - min(u["w"] for u in act)
    wires = [p.bbox() for p in tm.region("TopMetal1").each()]
    vx_plate = None
    for grow_slot in range(max(0, (chan - T) // 2 // G * G), -1, -10 * G):
        slots = db.Region()
        for b in wires:
            slots.insert(grow(b, 0, grow_slot) if b.width() >= b.height() else grow(b, grow_slot, 0))
        slots = (slots & db.Region(vx_box)) - keep
        vx_plate = (db.Region(vx_box) - slots).merged()
        # close notches narrower than M5.b, then drop slivers narrower than M5.a
        c, o = (r("M5.b") + 2 * G) // (2 * G) * G, (r("M5.a") + 2 * G) // (2 * G) * G
        vx_plate = vx_plate.sized(c).sized(-c).sized(-o).sized(o).merged()
        if vx_plate.count() == 1:
            break
    info["vx_slot_um"] = grow_slot * DBU
    # the V_x exit: Metal5 at y = 0 to the right, out to its lane, then down
    x_vx = lane(4)                    # four lanes clear of PS's and PR's right-hand lane
    vx_plate.insert(db.Box(vx_box.right - 10 * G, -nm(VX_W) // 2, x_vx + nm(VX_W) // 2, nm(VX_W) // 2))
    vx_plate = vx_plate.merged()
    if vx_plate.count() != 1:
        raise RuntimeError(f"V_x plate fell into {vx_plate.count()} pieces")
    top.add("Metal5", vx_plate)
    top.pin("Metal5", "VX", db.Box(x_vx - nm(VX_W) // 2, -nm(VX_W) // 2, x_vx + nm(VX_W) // 2, nm(VX_W) // 2))

    # ---- dummies' Metal5 (VSS): one ring from the V_x plate's neighbourhood out over the guard ring,
    # open where V_x leaves
    outer = db.Box(-ring_out, -ring_out, ring_out, ring_out)
    inner = grow(vx_box, (pitch - max(u["w"] for u in act) - 2 * r("MIM.c")) // 2 // G * G)
    vss_m5 = db.Region(outer) - db.Region(inner)
    gap = r("M5.e") * 2
    vss_m5 -= db.Region(db.Box(inner.right - G, -nm(VX_W) // 2 - gap, ring_out + G, nm(VX_W) // 2 + gap))
    top.add("Metal5", vss_m5)

    # ---- guard ring, tied to the dummy Metal5 by via stacks between the TopMetal1 exits
    gr_geo = P.guard_ring(outer, nm(RING_W), "VSS")
    top.place(gr_geo)
    rc = (ring_in + ring_out) // 2
    for k in range(cols):
        for (x, y) in ((X(k), rc), (X(k), -rc), (-rc, X(k)), (rc, X(k))):
            if abs(y) < nm(VX_W) + pitch // 4 and x > 0:
                continue
            top.place(via_stack("Metal1", "Metal5", x, y))
    top.pin("Metal1", "VSS", db.Box(-ring_out, -rc - nm(RING_W) // 4, -ring_out + nm(RING_W), -rc + nm(RING_W) // 4))

    # ---- dummies' top plates: TopVia2 up to a TopMetal2 ring (VCM), stub out to the left lane
    tv2 = r("TV2.a")
    dum = [u for u in units if u["kind"] == "D"]
    for u in dum:
        top.box("TopVia2", u["x"] - tv2 // 2, u["y"] - tv2 // 2, u["x"] + tv2 // 2, u["y"] + tv2 // 2)
    tw = r("TM2.a")
    xr = X(cols - 1)
    ring2 = db.Region(grow(db.Box(-xr, -xr, xr, xr), tw // 2)) - db.Region(grow(db.Box(-xr, -xr, xr, xr), -tw // 2))
    top.add("TopMetal2", ring2)
    x_vcm = -lane(3)
    wire(top, "TopMetal2", -xr, 0, x_vcm, 0, tw)
    top.place(via_stack("Metal3", "TopMetal2", x_vcm, 0))

    # ---- landings of the TopMetal1 exits
    def land(x, y, lo="Metal3"):
        return top.place(via_stack(lo, "TopMetal1", x, y))

    w = nm(WIRE)
    bus_y = {}
    y0 = y_bot0 - nm(LANE0)
    for k, net in enumerate(BUSES):
        bus_y[net] = y0 - k * nm(BUS_PITCH)
    y_ps_top = -bus_y["PR"]        # PS's wire over the top mirrors PR's bus about y = 0 on the V_x side
    # top: both C_C pairs on lane 0 (Metal4 to the left lane 2), PR centre on lane 1 (to left lane 0)
    for ja, jb in ((c1, c2), (c3, c4)):
        land(xm(ja, jb), y_top(0), "Metal4")
    wire(top, "Metal4", xm(c3, c4), y_top(0), -lane(2), y_top(0), w)
    land(0, y_top(1), "Metal4")
    wire(top, "Metal4", 0, y_top(1), -lane(0), y_top(1), w)
    # right-hand PS exit goes up its lane and over the top to the left PS lane
    wire(top, "Metal4", lane(0), y_ps_top, -lane(1), y_ps_top, w)
    for x, y in ((-lane(2), y_top(0)), (-lane(0), y_top(1)), (lane(0), y_ps_top), (-lane(1), y_ps_top)):
        top.place(via_stack("Metal3", "Metal4", x, y))
    # sides
    for sx in (-1, 1):
        land(sx * side_land[sx]["PS"], yh1)
        land(sx * side_land[sx]["PR"], yh3)
    # bottom: C_C pairs and PS centre
    for ja, jb in ((c1, c2), (c3, c4)):
        land(xm(ja, jb), y_bot0)
    land(0, y_bot0)

    # ---- Metal3 drops onto the bus lane (Metal4) below the ring
    bus_x = {net: [] for net in BUSES}

    def drop(x, y_from, net):
        """Metal3 from (x, y_from) to bus `net`, with a Metal3-Metal4 via stack there (one for
        drops of the same net that meet the bus within a wire width of each other)."""
        wire(top, "Metal3", x, y_from, x, bus_y[net], w)
        if all(abs(x - x2) >= 2 * w for x2 in bus_x[net]):
            top.place(via_stack("Metal3", "Metal4", x, bus_y[net]))
            bus_x[net].append(x)

    drop(-lane(2), y_top(0), "VDAC")
    drop(-lane(0), y_top(1), "PR")
    drop(-lane(1), y_ps_top, "PS")
    wire(top, "Metal3", lane(0), yh1, lane(0), y_ps_top, w)      # right PS lane goes up
    drop(-lane(0), yh3, "PR")
    drop(lane(0), yh3, "PR")
    drop(-lane(3), 0, "VCM")
    for ja, jb in ((c1, c2), (c3, c4)):
        drop(xm(ja, jb), y_bot0, "VDAC")
    drop(0, y_bot0, "PS")

    # ---- switch row
    sw, sw_info = switch_row(ds)
    y_row_top = bus_y[BUSES[-1]] - nm(LANE0) - sw_info["vx_clear"]
    dy = y_row_top - sw_info["top"]
    dx = -sw_info["width"] // 2 // G * G
    ports = top.place(sw, dx, dy)
    info["switch_row_um"] = (dx * DBU, dy * DBU, sw_info["width"] * DBU, sw_info["top"] * DBU)
    # slice A/B verticals up to the buses; S3's A to V_x, B to the VFB pin
    y_vx = dy - nm(3.0)            # V_x runs to S3 below the switch row, far from every bus
    for k, (ctrl, a, b) in enumerate(SLICES):
        for term, net in (("a", a), ("b", b)):
            _, pb = ports[f"{ctrl}_{term}"]
            x, y = pb.center().x, pb.center().y
            if net in bus_y:
                drop(x, y, net)
            elif net == "VX":
                wire(top, "Metal3", x, y, x, y_vx, w)
                top.place(via_stack("Metal3", "Metal5", x, y_vx))
                wire(top, "Metal5", x, y_vx, x_vx, y_vx, nm(VX_W))
                # V_x's lane runs as far above y = 0 as below: PS's and PR's right-hand lanes see it alike
                wire(top, "Metal5", x_vx, y_ps_top + 2 * nm(LANE), x_vx, y_vx, nm(VX_W))
            else:                                            # VFB: a Metal3 stub with the pin
                y_pin = y + nm(LANE0)
                wire(top, "Metal3", x, y, x, y_pin, w)
                top.pin("Metal3", net, db.Box(x - w // 2, y_pin - w // 2, x + w // 2, y_pin + w // 2))
        _, pb = ports[f"{ctrl}_ctrl"]
        top.pin("Metal3", ctrl, pb)
    # buses: each as long as its drops need
    bw = nm(BUS_W)
    for net, y in bus_y.items():
        xl, xr = min(bus_x[net]) - w, max(bus_x[net]) + w
        y_lo = y - bw // 2
        if fault == "spacing_cut" and net == "VDAC":
            # planted fault: the VDAC bus grown towards PS until their gap is half of Metal4's space rule
            y_lo = bus_y["PS"] + bw // 2 + (r("M4.b") // 2) // G * G
        top.box("Metal4", xl, y_lo, xr, y + bw // 2)
        top.pin("Metal4", net, db.Box(xl, y - bw // 2, xl + 2 * w, y + bw // 2))
    _, vdd = ports["vdd"]
    top.pin("Metal1", "VDD", db.Box(vdd.left, vdd.bottom, vdd.left + vdd.height(), vdd.top))
    # VSS rail to the guard ring: Metal1 straps at both ends of the row
    _, vss = ports["vss"]
    sw_w = nm(1.0)
    for x in (vss.left, vss.right - sw_w):
        top.box("Metal1", x, vss.bottom, x + sw_w, -ring_in)
    info["bbox_um"] = [v * DBU for v in (top.bbox().left, top.bbox().bottom, top.bbox().right, top.bbox().top)]
    info["bus_y_um"] = {k: v * DBU for k, v in bus_y.items()}
    return Layout(top, info)


# ---------------------------------------------------------------------------------------------
# switch row: seven slices of control inverter + transmission gate

def switch_row(ds):
    """The seven switch slices in a row (local frame: VDD rail bottom at y = 0, first slice at x = 0).

    Returns (Geo, info); ports per slice: <ctrl>_a, <ctrl>_b (Metal3 pads on the gate's terminals),
    <ctrl>_ctrl (Metal3 pin pad at the bottom edge); vdd, vss (Metal1 rails)."""
    g = Geo("switches")
    ca, m1e, cc = r("Cnt.a"), r("M1.c1"), r("Cnt.c")
    gc = r("Cnt.e") + 2 * G * 4                 # gate-contact offset used by primitives.mos
    margin = nm(0.05)
    tap_h = ca + 2 * cc + 2 * margin            # rails: one row of contacts in Activ
    tg = {name: (ds["s3"] if name == "S3" else ds["s12"]) for name, _, _ in SLICES}
    inv = ds["inv"]
    wp_max = nm(max([inv["wp"]] + [t["wp"] for t in tg.values()]))
    wn_max = nm(max([inv["wn"]] + [t["wn"] for t in tg.values()]))
    m1_pad_h = P.gate_pad()[1]                  # gate pad height in primitives.mos
    # bottom region: VDD rail, then the pmos gate heads (contact below the Activ), then the pmos row
    y_p = tap_h + r("M1.b") + gc + ca + m1e + margin * 6 + (m1_pad_h - ca - 2 * m1e)
    y_p = -(-y_p // (2 * G)) * 2 * G
    mid = max(r("NW.c1") + r("NW.d1"), r("pSD.i1") + r("pSD.j1")) + nm(MID_MARGIN)
    y_n = y_p + wp_max + mid
    y_v = y_n + wn_max + gc + ca + m1e + (m1_pad_h - ca - 2 * m1e) + r("M1.b") + margin * 4
    y_v = -(-y_v // (2 * G)) * 2 * G
    y_mid = (y_p + wp_max + y_n) // 2 // G * G
    slice_w, x_tg, x_inv = nm(SLICE_W), nm(SLICE_TG_X), nm(SLICE_INV_X)
    n = len(SLICES)
    gap_s3 = nm(S3_GAP)
    width = n * slice_w + gap_s3
    # rails
    g.place(P.tie("n", 0, 0, width, tap_h, "VDD"))
    g.port("vdd", "Metal1", db.Box(0, 0, width, tap_h))
    g.place(P.tie("p", 0, y_v, width, y_v + tap_h, "VSS"))
    g.port("vss", "Metal1", db.Box(0, y_v, width, y_v + tap_h))
    nw = r("NW.e1")
    g.box("NWell", -nw, -nw, width + nw, y_p + wp_max + r("NW.c1"))
    g.box("pSD", -nw, y_p - r("pSD.i1"), width + nw, y_p + wp_max + r("pSD.i1"))
    tgo = r("TGO.a") + 6 * margin               # ThickGateOx beyond the NWell and the rails
    g.box("ThickGateOx", -nw - tgo, -nw - tgo, width + nw + tgo, y_v + tap_h + tgo)
    w2 = r("M2.a") + 2 * margin                 # Metal2 control wires
    for k, (ctrl, a, b) in enumerate(SLICES):
        x0 = k * slice_w + (gap_s3 if ctrl == "S3" else 0)
        t = tg[ctrl]
        ctrl_b = f"{ctrl}_B"
        xi, xt = x0 + x_inv, x0 + x_tg
        # inverter: nmos above, pmos below, one poly gate through the middle, contact on a head to the left
        mn = P.mos("nmos", inv["wn"], inv["ln"], {"d": ctrl_b, "g": ctrl, "s": "VSS", "b": "VSS"},
                   gate="none", name=f"MN_{ctrl}_inv", stretch="up")
        mp = P.mos("pmos", inv["wp"], inv["lp"], {"d": ctrl_b, "g": ctrl, "s": "VDD", "b": "VDD"},
                   gate="none", name=f"MP_{ctrl}_inv", stretch="down")
        pn = g.place(mn, xi, y_n, prefix=f"{ctrl}_in_", dprefix="")
        pp = g.place(mp, xi, y_p, prefix=f"{ctrl}_ip_", dprefix="")
        gn, gp = pn["gate"][1], pp["gate"][1]
        g.box("GatPoly", gp.left, gp.top - G * 2, min(gn.right, gp.right), gn.bottom + G * 2)
        head = ca + 2 * r("Cnt.d")               # poly head that holds the gate contact
        g.box("GatPoly", gp.left - head, y_mid - head // 2, gp.left + G * 2, y_mid + head // 2)
        xc = gp.left - head // 2
        g.box("Cont", xc - ca // 2, y_mid - ca // 2, xc + ca // 2, y_mid + ca // 2)
        g.place(via_stack("Metal1", "Metal3", xc, y_mid))
        # inverter straps: sources to the rails, drains together
        s_n, s_p = pn["s"][1], pp["s"][1]
        g.box("Metal1", s_n.left, s_n.bottom, s_n.right, y_v + tap_h // 2)
        g.box("Metal1", s_p.left, tap_h // 2, s_p.right, s_p.top)
        d_n, d_p = pn["d"][1], pp["d"][1]
        dl, dr = max(d_n.left, d_p.left), min(d_n.right, d_p.right)
        g.box("Metal1", dl, d_p.bottom, dr, d_n.top)
        # transmission gate: nmos gate contact up (towards the VSS rail), pmos gate contact down
        tn = P.mos("nmos", t["wn"], t["ln"], {"d": b, "g": ctrl, "s": a, "b": "VSS"}, gate="top",
                   name=f"MN_{ctrl}_tg")
        tp = P.mos("pmos", t["wp"], t["lp"], {"d": b, "g": ctrl_b, "s": a, "b": "VDD"}, gate="bottom",
                   name=f"MP_{ctrl}_tg")
        qn = g.place(tn, xt, y_n, prefix=f"{ctrl}_tn_", dprefix="")
        qp = g.place(tp, xt, y_p, prefix=f"{ctrl}_tp_", dprefix="")
        for term in ("s", "d"):
            bn, bp = qn[term][1], qp[term][1]
            l, rr = max(bn.left, bp.left), min(bn.right, bp.right)
            g.box("Metal1", l, bp.bottom, rr, bn.top)
        xa = (max(qn["s"][1].left, qp["s"][1].left) + min(qn["s"][1].right, qp["s"][1].right)) // 2 // G * G
        xb = (max(qn["d"][1].left, qp["d"][1].left) + min(qn["d"][1].right, qp["d"][1].right)) // 2 // G * G
        pa = g.place(via_stack("Metal1", "Metal3", xa, y_mid + nm(0.3)))
        pb = g.place(via_stack("Metal1", "Metal3", xb, y_mid - nm(0.3)))
        g.port(f"{ctrl}_a", "Metal3", pa["Metal3"][1])
        g.port(f"{ctrl}_b", "Metal3", pb["Metal3"][1])
        # ctrl (Metal2): from the inverter's gate head up and across to the TG nmos gate
        gcn = qn["g"][1]
        xg_n = gcn.center().x // G * G
        yg_n = (gcn.top - nm(0.15)) // G * G
        g.place(via_stack("Metal1", "Metal2", xg_n, yg_n))
        wire(g, "Metal2", xc, y_mid, xc, yg_n, w2)
        wire(g, "Metal2", xc, yg_n, xg_n, yg_n, w2)
        # ctrl_b (Metal2): from the inverter's drain strap down and across to the TG pmos gate
        gcp = qp["g"][1]
        xg_p = gcp.center().x // G * G
        yg_p = (gcp.bottom + nm(0.15)) // G * G
        g.place(via_stack("Metal1", "Metal2", xg_p, yg_p))
        xd = (dl + dr) // 2 // G * G
        yd = y_mid - nm(0.4)
        g.place(via_stack("Metal1", "Metal2", xd, yd))
        wire(g, "Metal2", xd, yd, xd, yg_p, w2)
        wire(g, "Metal2", xd, yg_p, xg_p, yg_p, w2)
        # control input: Metal3 from below the VDD rail up to the gate head
        y_in = -nm(CTRL_PIN_DEPTH)
        wire(g, "Metal3", xc, y_in, xc, y_mid, nm(WIRE))
        g.port(f"{ctrl}_ctrl", "Metal3", db.Box(xc - nm(WIRE) // 2, y_in - nm(WIRE) // 2, xc + nm(WIRE) // 2, y_in + nm(WIRE) // 2))
    info = {"width": width, "top": y_v + tap_h, "vx_clear": nm(LANE0)}
    return g, info


# ---------------------------------------------------------------------------------------------
# netlist of what was drawn

def netlist(geo, cell=CELL, pins=PINS):
    lines = [f"* {cell}: devices as drawn by racer.layout.core", f".subckt {cell} {' '.join(pins)}"]
    for d in geo.devices:
        n = d["nets"]
        if d["kind"] in ("nmos", "pmos"):
            model = "sg13_hv_nmos" if d["kind"] == "nmos" else "sg13_hv_pmos"
            lines.append(f"M{d['name']} {n['d']} {n['g']} {n['s']} {n['b']} {model} "
                         f"w={d['w']:.4g}u l={d['l']:.4g}u ng=1 m=1")
        elif d["kind"] == "cmim":
            lines.append(f"C{d['name']} {n['plus']} {n['minus']} cap_cmim w={d['w']:.4g}u l={d['l']:.4g}u m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
