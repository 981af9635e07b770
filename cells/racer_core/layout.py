"""racer_core's layout generator: the cap array, its guard ring, the switches and the routing, from
sizes.json, on racer.layout's shared primitives (`racer layout --cell racer_core`).

Floorplan (x right, y up, the array's centre at the origin):

    - cap array, unit grid from the array's grid rule (grid()) (6 x 6 for the default sizes; 6 wide and 4 + 2k
      high for k C_C rows each side): a dummy ring (PLUS/TopMetal1 = VCM through TopMetal1 bridges
      between the dummies, MINUS/Metal5 = VSS), C_S / C_R in the two middle rows of the 4 active
      columns (S R R S / R S S R), C_C's n_cc / 2 units in k = ceil(n_cc / 8) rows above and as many
      below (cc_rows): the rows next to the middle full, the outermost row holding the rest, centred
      (an odd rest: columns 2, or 1 to 3), its empty slots dummies bridged to the ring's. The bottom
      half of C_C is the top half's mirror image about y = 0 where every row holds an even count, else
      its point image about the centre: C_C's centroid is the array's centre either way. An odd count
      (7 wide, 5 + 2k high): a middle column of dummies and a centre row between the C_S / C_R rows
      (S R . R S / R S . S R) holding 1, 3 or 5 C_C units centred (cc_centre), the rest in rows above
      and below as an even count's (cc_rows; the middle column's slot in each a dummy): one C_C unit
      on the centre, the others in pairs about it (floorplan()). C_R units are C_S units grown in area
      about the same centres, squares or (as sized) rectangles w x l a few percent off square. One
      pitch both ways, from the largest unit outline; it grows past the plates' needs on small units
      so that PR's middle exit passes the C_C units beside it (_array_params).
    - every active unit is a tile, alike for C_S, C_R and C_C: its V_x Metal5 is its MIM with the
      MIM.c margin; its TopMetal1 plate (one size for all active units) covers that Metal5 and the
      M5.b gap round it; its only way up is a TopVia2 to TopMetal2. Between the tiles the Metal5 is
      a VSS sheet (the dummies' bottom plate), and the tiles join through Metal3 legs (one on each
      side of every tile, out to the channel's middle) under VSS Metal4 collars that close the
      M5.b gaps from below. So V_x is in sight of its own units' plates only: PS, PR and VDAC couple
      to V_x per unit (C_C/C_S keeps its 8 : 4 in the extracted cell), never through wiring. kpex 2.5D
      gives PS-VX 2.274 fF, PR-VX 2.302 fF (C_R's units are larger) and VDAC-VX 4.550 fF for the
      default sizes. A 1 um gap between the tiles and the VSS sheet was tried for delta (racer_core's
      spec, delta's unmet reason, 790480f): V_x to VSS 84 -> 72 fF and the example's extracted delta
      at cap_bcs 0.1268 -> 0.1291, over its 0.1283 floor; but the plate then overhangs the tile by the
      gap, its fringe onto V_x grows (VDAC-VX 4.55 -> 6.82 fF, about 0.017 fF per um of tile edge per um
      of overhang), and on sensor small_on_5p's small units (7.5 fF) that put the extracted delta at
      1.055 x its sized figure, past 1.05: taken back. An odd count's centre row: Metal3 links under its dummies join the tiles above
      and below them (the middle column parts C_S's and C_R's halves; they meet there).
    - V_x leaves on Metal3 at y = 0 to the right, under the VSS sheet and the guard ring, to its own
      Metal5 lane (VX_CLEAR beyond any switched-plate wiring) and reaches S3 below the switch row,
      crossing no bus.
    - switched plates: TopMetal2 straps over the array, drawn BAG-style: PR's half is drawn and
      mirrored about y = 0 into PS's, the top C_C rows' into the bottom's (mirrored, or turned half
      round for a point image; tests/test_layout.py and tests/test_layout_sweep.py hold it). C_C: in
      every row the units of columns 1-2 and of columns 3-4 bridged to a strap in the channel between
      them, the two straps (one where only one pair has units) out at the top past the outer rows;
      PR: its centre pair bridged and out through the middle channel (past every C_C row, between the
      straps), its corner units out sideways (the right-hand one over the dummy column and round to
      the far side, clear of V_x's lane). An odd count: PR's centre pair bridged over the middle
      column's dummy and out over the middle column; C_C's centre row bridged along y = 0 and out to
      the left, to the lane of the C_C straps' drop.
    - a closed p+ guard ring (VSS) just outside the dummy ring, under the VSS Metal5 sheet, tied to
      it by via stacks.
    - outside the ring: TopMetal2 exits land on via stacks; Metal3 runs vertical, Metal4 horizontal,
      in lanes around the ring and in a bus lane below it (VDAC, PS, PR, VREFP, VCM, VREFN), each
      bus as long as its drops need.
    - a switch row below the bus lane: seven slices, each one control inverter and one
      transmission gate (S1P S1M S1N on PR, S2P S2M S2N on PS, S3 between VX and VFB), NMOS above
      PMOS, a VSS substrate-tie rail on top (strapped to the guard ring), a VDD NWell-tie rail below.

Planted faults (build(fault=...)): spacing_cut grows the VDAC bus to half Metal4's space from the
PS bus; top_plate_short bridges an S and an R top plate on TopMetal1; net_open cuts the TopMetal1
hop of the left-hand R corner unit's exit (that unit floats); s3_wide draws S3's two transistors
four times wider.

Sizes come from sizes.json only (SI units); rule values from racer.layout.rules only.
"""
import klayout.db as db

import math

from racer.errors import RacerInputError
from racer.layout import primitives as P
from racer.layout.primitives import DBU, G, Geo, box_c, grow, nm, nm_up, r, via_stack, wire
from racer.layout.rules import GRID, R

# Planted faults (the spec's planted_faults names): what each draws.
FAULTS = {
    "spacing_cut": "the VDAC bus grown to half Metal4's space from the PS bus",
    "short_between_top_plates_of_c_s_and_c_r": "an S and an R top plate bridged on TopMetal1",
    "net_shorted_in_layout": "the same bridge: two nets (PS and PR) shorted in the layout",
    "net_opened_in_layout": "the TopMetal1 hop of the left-hand R corner unit's exit cut (that unit floats)",
    "key_device_mis_sized": "S3's two transistors drawn four times wider",
}
SHORT = ("short_between_top_plates_of_c_s_and_c_r", "net_shorted_in_layout")

# Switch slices in the row, left to right: (control pin, transmission-gate A net, B net).
SLICES = [
    ("S1P", "PR", "VREFP"), ("S1M", "PR", "VCM"), ("S1N", "PR", "VREFN"),
    ("S2P", "PS", "VREFP"), ("S2M", "PS", "VCM"), ("S2N", "PS", "VREFN"),
    ("S3", "VX", "VFB"),
]
BUSES = ["VDAC", "PS", "PR", "VREFP", "VCM", "VREFN"]     # top (array side) to bottom (switch side)
NETLIST_PARAMS = ("unit_dummy_n",)      # what `racer netlist` takes from here, not from sizes.tcl

# Layout choices (um), each a margin on top of the kit's rules, not a rule.
PLATE_MARGIN = 0.19     # TopMetal1 plate beyond the smallest size that holds its vias, each side
PITCH_MARGIN = 0.10     # unit pitch beyond what two active plates (TM1.b apart) need
RING_GAP = 0.40         # dummy Metal5 edge to the guard ring's Activ
RING_W = 1.00           # guard ring width
LANE0 = 2.00            # guard ring's outer edge to the first routing lane
LANE = 1.50             # routing lane pitch around the ring
WIRE = 0.40             # Metal3/Metal4 wire width
BUS_W = 0.60            # bus width (Metal4)
BUS_PITCH = 1.30
VX_W = 1.20             # V_x Metal5 lane width
VX_CLEAR = 8.50         # V_x's lane beyond the nearest switched-plate wiring (past the 2.5D extraction's 8 um halo)
HOP = 4.00              # left-hand corner exits: TopMetal1 hop from their TopVia2 landing to their Metal3 landing
S3_GAP = 2.00           # extra room between S3 (V_x) and its neighbour slice (PS)
SLICE_W = 4.00          # switch slice pitch
SLICE_INV_X = 0.40      # inverter's Activ from the slice's left edge
SLICE_TG_X = 1.80       # transmission gate's Activ from the slice's left edge
MID_MARGIN = 0.40       # between the NMOS and PMOS rows beyond the NWell/pSD rules
CTRL_PIN_DEPTH = 1.20   # control pins below the VDD rail


# ---------------------------------------------------------------------------------------------
# the array's unit grid: one place for the count rule that the schematic (the dummy cap's unit count,
# through netlist_params) and the layout (the dummy ring it draws) must agree on. It depends on the
# unit counts only, never on a size: C_S and C_R are 2x2 units each, interleaved in two rows
# (S R R S / R S S R); a ring of dummy units closes the array; grid positions C_C leaves empty are
# dummies too, so the array is a full rectangle (every active unit sees the same neighbours' edges).
#
# An even count of C_C sits in rows above and below the C_S / C_R rows, half each. An odd count
# cannot share their centroid on that grid (every unit centre is an odd multiple of half a pitch
# from the centre, and an odd number of them never sums to zero): its grid gets a middle column and
# a centre row, so that the array's centre is a unit's centre. The middle column is dummies but at
# the centre; the centre row, between the C_S / C_R rows (S R . R S / R S . S R), holds one, three or
# five C_C units centred, and the rest sit in rows above and below as the even count's do (the
# middle column's slots in them dummies): C_C is point-symmetric about the centre.

def grid(n_cs, n_cr, n_cc):
    """Unit grid of the array, dummy ring included: a dict with `cols`, `rows` (the whole grid),
    `active_cols`, `active_rows`, `cc_rows_each_side`, `cc_centre` (C_C's units in the centre row:
    0 for an even count), `n_active`, `n_dummy`."""
    for name, n in (("unit_cs.n", n_cs), ("unit_cr.n", n_cr), ("unit_cc.n", n_cc)):
        if not (isinstance(n, int) and not isinstance(n, bool) and n >= 0):
            raise RacerInputError(f"{name} must be a whole count, got {n!r}")
    if n_cs != n_cr or n_cs % 2 or n_cs < 2:
        raise RacerInputError(f"C_S and C_R interleave in two rows: they need the same even unit count "
                              f"(got {n_cs} and {n_cr})")
    per_row = n_cs                                # two rows of n_cs/2 + n_cr/2 units each; C_C rows as wide
    if n_cc % 2:
        cols = per_row + 1                        # a middle column: the centre is a unit's
        centre = min(n_cc, cols)                  # odd, centred in the centre row
        cc_rows = math.ceil((n_cc - centre) // 2 / per_row)
        active_rows = 3 + 2 * cc_rows
    else:
        cols, centre = per_row, 0
        cc_rows = math.ceil(n_cc // 2 / per_row)  # each side
        active_rows = 2 + 2 * cc_rows
    rows, all_cols = active_rows + 2, cols + 2    # one dummy unit all around
    n_active = n_cs + n_cr + n_cc
    return {"cols": all_cols, "rows": rows, "active_cols": cols, "active_rows": active_rows,
            "cc_rows_each_side": cc_rows, "cc_centre": centre, "n_active": n_active,
            "n_dummy": all_cols * rows - n_active}


def dummy_count(n_cs, n_cr, n_cc):
    """Number of dummy cmim units (unit_dummy size, PLUS = VCM, MINUS = VSS)."""
    return grid(n_cs, n_cr, n_cc)["n_dummy"]


def netlist_params(vals):
    """The dummy unit count for the schematic (`racer netlist`), from sizes.tcl's unit counts: the
    array rule this generator draws (the array's grid rule (grid()))."""
    try:
        return {"unit_dummy_n": dummy_count(*(int(vals[k]) for k in ("unit_cs_n", "unit_cr_n", "unit_cc_n")))}
    except (KeyError, ValueError):
        return {}


def _size_um(v):
    return round(float(v) * 1e6, 4)


def device_sizes(sizes, cell):
    """The device sizes the layout draws, in um, from a sizes.json dict; RacerInputError if unusable."""
    try:
        d = sizes["cells"][cell]["devices"]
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
    for k in ("unit_cs", "unit_cc", "unit_dummy"):
        if out[k]["w"] != out[k]["l"]:
            raise RacerInputError(f"sizes: {k} must be square for the array (w {out[k]['w']}, l {out[k]['l']})")
    w, l = out["unit_cr"]["w"], out["unit_cr"]["l"]
    if max(w, l) > (1 + CR_ASPECT_MAX) * min(w, l) + 1e-9:
        raise RacerInputError(f"sizes: unit_cr {w} x {l} um is more than {CR_ASPECT_MAX:.0%} off square: the array "
                              "draws its units about one pitch")
    return out


CR_ASPECT_MAX = 0.05    # C_R's unit may be a rectangle this near square (the sizing keeps within 3 %)


def _side(d, biggest=True):
    """A unit's longest (or shortest) side, um."""
    return max(d["w"], d["l"]) if biggest else min(d["w"], d["l"])


def Layout(cell, geo, info):
    return P.CellLayout(geo, info, cell.name, cell.pins)


# ---------------------------------------------------------------------------------------------
# cap array

def _array_params(ds):
    kinds = ("unit_cs", "unit_cr", "unit_cc", "unit_dummy")
    size = max(_side(ds[k]) for k in kinds)
    smallest = min(_side(ds[k], False) for k in kinds)
    # via field: a 2 x 2 TopVia1 array (fewer vias on small units, down to one) inside every MIM by
    # MIM.d and inside TopMetal1 by TV1.d, at least TM1.a wide and never wider than the MIM; dummy
    # plate: the via field
    even = lambda v: -(-v // (2 * G)) * (2 * G)        # up to an even number of grid steps
    least = even(max(nm_up(R("TV1.a") + 2 * R("TV1.d")), r("TM1.a")))
    wanted = nm(max(2 * R("TV1.a") + R("TV1.b") + 2 * R("TV1.d"), least * DBU) + 2 * PLATE_MARGIN)
    room = nm(smallest) - 2 * r("MIM.d")
    field = max(min(wanted, room) // (2 * G) * (2 * G), least)
    if field > nm(smallest):
        raise RacerInputError(f"unit caps of {smallest} um are too small for RACER's array (a {least * DBU:g} um "
                              f"TopMetal1 via field must fit inside every MIM)")
    plate = field
    # active units: a plate of one size covering the largest active unit's Metal5 (MIM.c all round)
    # and the M5.b gap round it, so that nothing of V_x is in sight from above but under a unit's
    # own plate
    biggest = max(_side(ds[k]) for k in ("unit_cs", "unit_cr", "unit_cc"))
    aplate = nm(biggest) + 2 * r("MIM.c") + 2 * r("M5.b")
    # pitch: TM1.b between two active plates; a VSS Metal5 strip (M5.b each side) between two V_x
    # tiles; MIM.b between units; a dummy plate and its TopMetal1 bridges are smaller than these;
    # and room for PR's TopMetal2 exit in the middle channel of every C_C row, with the C_C units
    # beside it keeping their TopVia2 a TopMetal2 space from it and its TopMetal1 pad on their plate
    p1 = aplate * DBU + R("TM1.b")
    p2 = biggest + 2 * R("MIM.c") + 2 * R("M5.b") + R("M5.a")
    p3 = (2 * _mid_room() + _tv2_pad("TopMetal1") - aplate) * DBU
    pitch = max(p1, p2, p3, size + R("MIM.b")) + PITCH_MARGIN
    pitch = -(-nm(pitch) // (4 * G)) * (4 * G)           # half and quarter pitch stay on the grid
    return plate, aplate, pitch, field


def _tv2_pad(metal):
    """Width of a TopVia2 landing's pad on `metal` (TopMetal1 or TopMetal2), dbu."""
    return via_stack("TopMetal1", "TopMetal2", 0, 0).ports[metal][1].width()


def _mid_room():
    """Least distance (dbu) from the middle channel's TopMetal2 exit (x = 0) to the centre of a
    TopVia2 landing beside it: half the wire, the TopMetal2 space, half the landing."""
    return r("TM2.a") // 2 + r("TM2.b") + r("TM2.a") // 2


# C_C's rows: its units above and below the C_S / C_R rows (for an odd count, those the centre row
# leaves), half each side, in rows of up to ACTIVE_COLS; the rows nearest the middle are full, the
# outermost holds the rest, the empty slots are dummies.
ACTIVE_COLS = 4
CC_MAX = 48             # RACER's array is drawn and checked for C_C of 1 to CC_MAX units
# the outermost row's units (active columns 0..3) by their count: centred where the count is even
# (the bottom half is the top half's mirror image), else the bottom half is its point image
CC_OUTER = {1: (1,), 2: (1, 2), 3: (0, 1, 2), 4: (0, 1, 2, 3)}
# an odd count's centre row: its C_C units (of the five columns, the middle one 2) by their count
CC_CENTRE = {1: (2,), 3: (1, 2, 3), 5: (0, 1, 2, 3, 4)}


def cc_centre(n_cc):
    """An odd count's C_C units in the centre row (columns 0..4 of its five, centred); () for an even one."""
    return CC_CENTRE[min(n_cc, ACTIVE_COLS + 1)] if n_cc % 2 else ()


def cc_rows(n_cc):
    """C_C's top rows, outermost first: each a tuple of active columns (0..3 of the four C_C columns);
    and whether the bottom half is the top half's mirror image about y = 0 (True) or its point image
    about the centre. An odd count's rows hold what its centre row leaves (none for up to five)."""
    m = (n_cc - len(cc_centre(n_cc))) // 2
    if m == 0:
        return [], True
    k = -(-m // ACTIVE_COLS)
    rem = m - ACTIVE_COLS * (k - 1)
    rows = [CC_OUTER[rem]] + [tuple(range(ACTIVE_COLS))] * (k - 1)
    return rows, all(len(cs) % 2 == 0 for cs in rows)


def floorplan(n_cc):
    """Where each kind sits, in grid columns and rows (dummy ring included; rows counted from the top)
    for C_C of n_cc units: `cc_cols` (grid columns of the four C_C columns), `mid` (the middle column,
    None for an even count), `inner` and `outer` (C_R's pair in row `r1` and its pair in row `r2`: the
    middle pair and the corners), `r1`, `r2` (the C_S / C_R rows), `rc` (the centre row, None for an
    even count), `centre` (C_C's grid columns in the centre row), `top` and `mirror` (cc_rows)."""
    top, mirror = cc_rows(n_cc)
    odd = n_cc % 2 == 1
    k = len(top)
    cols = [1, 2, 4, 5] if odd else [1, 2, 3, 4]
    return {"cc_cols": cols, "mid": 3 if odd else None, "inner": (cols[1], cols[2]), "outer": (cols[0], cols[3]),
            "r1": 1 + k, "r2": (3 if odd else 2) + k, "rc": 2 + k if odd else None,
            "centre": tuple(1 + a for a in cc_centre(n_cc)), "top": top, "mirror": mirror}


def _grid_kinds(ds):
    n_cs, n_cr, n_cc = ds["unit_cs"]["n"], ds["unit_cr"]["n"], ds["unit_cc"]["n"]
    gr = grid(n_cs, n_cr, n_cc)
    if n_cs != 4 or n_cr != 4:
        raise RacerInputError(f"the layout generator draws C_S and C_R of 4 units each (S R R S / R S S R), "
                              f"got {n_cs} and {n_cr}")
    if not 1 <= n_cc <= CC_MAX:
        raise RacerInputError(f"the layout generator draws C_C of 1 to {CC_MAX} units, got {n_cc}")
    rows, cols = gr["rows"], gr["cols"]
    fp = floorplan(n_cc)
    top_rows, mirror = fp["top"], fp["mirror"]
    if cols != ACTIVE_COLS + 2 + (n_cc % 2):
        raise RuntimeError("the array's grid rule (grid())'s grid is not 4 (odd C_C: 5) active columns wide")
    if rows != 2 * len(top_rows) + 4 + (n_cc % 2) or gr["cc_centre"] != len(fp["centre"]):
        raise RuntimeError("the array's grid rule (grid())'s C_C rows differ from the generator's")
    kinds = [["D"] * cols for _ in range(rows)]
    cc = fp["cc_cols"]
    for t, cs in enumerate(top_rows):
        for a in cs:
            kinds[1 + t][cc[a]] = "C"
            kinds[rows - 2 - t][cc[a if mirror else ACTIVE_COLS - 1 - a]] = "C"
    (o1, o2), (i1, i2) = fp["outer"], fp["inner"]
    for j, k in ((o1, "S"), (i1, "R"), (i2, "R"), (o2, "S")):
        kinds[fp["r1"]][j] = k
    for j, k in ((o1, "R"), (i1, "S"), (i2, "S"), (o2, "R")):
        kinds[fp["r2"]][j] = k
    for j in fp["centre"]:
        kinds[fp["rc"]][j] = "C"
    n_d = sum(row.count("D") for row in kinds)
    if n_d != gr["n_dummy"] or sum(row.count("C") for row in kinds) != n_cc:
        raise RuntimeError("the drawn grid and the array's grid rule (grid()) disagree on the dummy count")
    return kinds, gr, fp


def build(cell, sizes, fault=None):
    """Draw the cell (racer.cells.Cell) from a sizes dict (sizes.json). fault: None or one of FAULTS."""
    if fault is not None and fault not in FAULTS:
        raise RacerInputError(f"unknown fault '{fault}' (known: {', '.join(FAULTS)})")
    ds = device_sizes(sizes, cell.name)
    if fault == "key_device_mis_sized":
        ds["s3"] = dict(ds["s3"], wn=round(4 * ds["s3"]["wn"], 4), wp=round(4 * ds["s3"]["wp"], 4))
    kinds, gr, fp = _grid_kinds(ds)
    cc_top, cc_mirror = fp["top"], fp["mirror"]
    plate, aplate, pitch, field = _array_params(ds)
    rows, cols = len(kinds), len(kinds[0])
    top = Geo(cell.name)
    info = {"pitch_um": pitch * DBU, "plate_um": plate * DBU, "active_plate_um": aplate * DBU,
            "rows": rows, "cols": cols, "fault": fault, "cc_rows_each_side": len(cc_top),
            "cc_centre": len(fp["centre"])}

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
            u = P.cmim_unit(unit_size[k]["w"], unit_size[k]["l"], (plate if k == "D" else aplate) * DBU,
                            plus_net[k], "VSS" if k == "D" else "VX", name=f"C{k}{count[k]}",
                            bottom=(k == "D"), via_plate=field * DBU)
            top.place(u, X(j), Y(i))
            units.append({"kind": k, "i": i, "j": j, "x": X(j), "y": Y(i), "w": nm(unit_size[k]["w"]),
                          "l": nm(unit_size[k]["l"])})
    info["units"] = [(u["kind"], u["x"] * DBU, u["y"] * DBU) for u in units]

    # ---- every active unit is one tile, alike for C_S, C_R and C_C (see the module's docstring): V_x
    # shows itself to nothing but its own unit's plate, so every switched plate couples to V_x through
    # its own units only, never through wiring. All wiring of the switched plates runs on TopMetal2.
    c1, c2, c3, c4 = fp["cc_cols"]                     # C_C's four columns (an odd count: the middle one between)
    (xo1, xo2), (xi1, xi2) = fp["outer"], fp["inner"]  # C_R's corners (row r_2) and middle pair (row r_1)
    r_1, r_2 = fp["r1"], fp["r2"]                      # the C_S / C_R rows; C_C's rows above and below
    xm = lambda a, b: (X(a) + X(b)) // 2               # channel between columns a and b
    if Y(r_1) != -Y(r_2) or X(xi1) != -X(xi2) or X(xo1) != -X(xo2):
        raise RuntimeError("the unit grid is not centred: the mirror construction needs it")
    if fp["rc"] is not None and Y(fp["rc"]) != 0:
        raise RuntimeError("the centre row is not at the array's centre")
    act = [u for u in units if u["kind"] != "D"]
    dum = [u for u in units if u["kind"] == "D"]
    mc = r("MIM.c")
    tile = lambda u: box_c(u["x"], u["y"], u["w"] + 2 * mc, u["l"] + 2 * mc)

    # guard ring and lanes
    # (x and y apart: the array is taller than wide when C_C takes more than one row each side)
    mim_ext = max(max(u["w"], u["l"]) for u in dum) // 2
    ring_in = X(cols - 1) + mim_ext + mc + nm(RING_GAP)  # the dummies' Metal5 edge, then the gap
    ring_out = ring_in + nm(RING_W)
    ring_in_y = Y(0) + mim_ext + mc + nm(RING_GAP)
    ring_out_y = ring_in_y + nm(RING_W)
    lane = lambda k: ring_out + nm(LANE0) + k * nm(LANE)            # x of the lanes beside the ring
    y_top = lambda k: ring_out_y + nm(LANE0) + k * nm(LANE)         # y of the lanes above it
    y_bot0 = -y_top(0)
    edge, edge_y = ring_out, ring_out_y                # the mirrored halves end just past the guard ring

    # ---- V_x: the tiles, joined by Metal3 legs under VSS Metal4 collars. Each tile has one leg on
    # each side, from a via stack (Metal3 to Metal5) at its MIM's edge out to the channel's middle: two
    # legs make a link between neighbours, a leg towards a dummy ends there. Round each tile a VSS
    # Metal4 collar lies under the M5.b gap between the tile and the VSS sheet, so that from above the
    # only V_x in sight is the tile itself, under its own plate (which also covers that gap).
    vx = db.Region()
    for u in act:
        vx.insert(tile(u))
    top.add("Metal5", vx)
    pos = {(u["i"], u["j"]): u for u in act}
    w = nm(WIRE)
    gap5 = r("M5.b")
    probe = via_stack("Metal3", "Metal5", 0, 0)
    pad4 = probe.ports["Metal4"][1].width()             # the stack's Metal4 pad (square)
    inset = pad4 + r("M4.b")                            # collar's inner edge from the MIM edge
    if inset > mc + G:
        raise RuntimeError("no room for V_x's via stack and its Metal4 collar in the MIM.c margin")
    # the collar reaches under the VSS sheet far enough for a via stack (Metal4 to Metal5) to tie it
    probe5 = via_stack("Metal4", "Metal5", 0, 0).ports["Metal5"][1].width()
    collar_out = gap5 + probe5
    for u in act:
        t = tile(u)
        collar = db.Region(grow(t, collar_out)) - db.Region(grow(t, inset - mc))
        top.add("Metal4", collar)
        for sx in (-1, 1):
            for sy in (-1, 1):
                cx = u["x"] + sx * (t.width() // 2 + gap5 + probe5 // 2)
                cy = u["y"] + sy * (t.height() // 2 + gap5 + probe5 // 2)
                top.place(via_stack("Metal4", "Metal5", cx // G * G, cy // G * G))
        off_x = u["w"] // 2 + pad4 // 2 // G * G          # via stack centres: their pads just outside the MIM
        off_y = u["l"] // 2 + pad4 // 2 // G * G
        for dx1, dy1 in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            xa, ya = u["x"] + dx1 * off_x, u["y"] + dy1 * off_y
            xb, yb = u["x"] + dx1 * pitch // 2, u["y"] + dy1 * pitch // 2
            wire(top, "Metal3", xa, ya, xb, yb, w)
            top.place(via_stack("Metal3", "Metal5", xa, ya))
    # an odd count's centre row: under each of its dummies a Metal3 link joins the legs of the tiles
    # above and below it (C_S / C_R: the two halves of the array, which the middle column's dummies
    # part, meet there and through the centre row's C_C units); a C_C unit there with no active
    # neighbour (one unit alone at the centre) joins the links beside it by Metal3 along y = 0. Under
    # a dummy V_x is hidden below its VSS Metal5. The links are their own mirror images about both axes.
    if fp["rc"] is not None:
        rc = fp["rc"]
        for j in range(1, cols - 1):
            if kinds[rc][j] == "D" and (rc - 1, j) in pos and (rc + 1, j) in pos:
                wire(top, "Metal3", X(j), -pitch // 2, X(j), pitch // 2, w)
        for u in act:
            if u["i"] == rc and (rc, u["j"] - 1) not in pos and (rc, u["j"] + 1) not in pos:
                for s in (1, -1):
                    wire(top, "Metal3", u["x"] + s * pitch // 2, 0, u["x"] + s * pitch, 0, w)
    # the exit: Metal3 at y = 0 from the link between the right-hand tiles of rows r_1 and r_2 (an odd
    # count: through the centre row's right-hand slot), under the VSS sheet and the guard ring, out to
    # V_x's lane; the lane (Metal5) runs down to S3. The lane stays VX_CLEAR beyond PR's right-hand
    # route (TopMetal2 over the dummy column and its landing).
    w2 = r("TM2.a")
    x_vx = lane(0)
    while x_vx - nm(VX_W) // 2 < X(cols - 1) + w2 // 2 + nm(VX_CLEAR):
        x_vx += nm(LANE)
    wire(top, "Metal3", X(xo2), 0, x_vx, 0, w)
    top.place(via_stack("Metal3", "Metal5", x_vx, 0))
    top.pin("Metal5", "VX", db.Box(x_vx - nm(VX_W) // 2, -nm(VX_W) // 2, x_vx + nm(VX_W) // 2, nm(VX_W) // 2))

    # ---- VSS Metal5: one sheet from the tiles out over the guard ring (the dummies' bottom plates)
    outer = db.Box(-ring_out, -ring_out_y, ring_out, ring_out_y)
    vss_m5 = db.Region(outer) - vx.sized(r("M5.b"))
    top.add("Metal5", vss_m5)

    # ---- guard ring, tied to the VSS Metal5 by via stacks (none where V_x's Metal3 leaves)
    gr_geo = P.guard_ring(outer, nm(RING_W), "VSS")
    top.place(gr_geo)
    rc, rc_y = (ring_in + ring_out) // 2, (ring_in_y + ring_out_y) // 2
    ties = [(X(j), s * rc_y) for j in range(cols) for s in (1, -1)] + [(s * rc, Y(i)) for i in range(rows) for s in (-1, 1)]
    for (x, y) in ties:
        if abs(y) < nm(VX_W) + pitch // 4 and x > 0:
            continue
        top.place(via_stack("Metal1", "Metal5", x, y))
    top.pin("Metal1", "VSS", db.Box(-ring_out, -rc_y - nm(RING_W) // 4, -ring_out + nm(RING_W), -rc_y + nm(RING_W) // 4))

    # ---- dummies' top plates (VCM): TopMetal1 bridges around the dummy ring, a stub out to the left lane
    T = r("TM1.a")
    half = plate // 2
    for u in dum:
        for (i2, j2) in ((u["i"], u["j"] + 1), (u["i"] + 1, u["j"])):
            if not (0 <= i2 < rows and 0 <= j2 < cols) or kinds[i2][j2] != "D":
                continue
            if i2 == u["i"]:
                top.box("TopMetal1", u["x"] + half, u["y"] - T // 2, X(j2) - half, u["y"] + T // 2)
            else:
                top.box("TopMetal1", u["x"] - T // 2, Y(i2) + half, u["x"] + T // 2, u["y"] - half)
    x_vcm = -lane(3)                                    # from the top-left corner dummy, clear of the side exits
    wire(top, "TopMetal1", X(0), Y(0), x_vcm, Y(0), T)
    top.place(via_stack("Metal3", "TopMetal1", x_vcm, Y(0)))

    # ---- TopMetal2 wiring of the switched plates: a TopVia2 on each active plate, one half drawn and
    # mirrored about y = 0 (C_C's: its point image where its rows are not mirror-symmetric). C_C's
    # rows: the units of each pair of columns (c1 c2, c3 c4) bridged to a strap in the channel between
    # them, the two straps out at the top past every C_C row; PR (mirrored: PS): its centre pair
    # bridged and out at the top through the middle channel (an odd count: over the middle column's
    # dummies; between the C_C straps), its corner units out sideways (the right-hand one over the
    # dummy column and down). An odd count's centre row: its units bridged along y = 0 and out to the
    # left lane of C_C's straps (its own mirror image about y = 0).
    def pad(g, x, y):
        return g.place(via_stack("TopMetal1", "TopMetal2", x, y))

    # the C_C units beside the middle exit keep their TopVia2 a TopMetal2 space from it (the pitch
    # leaves room for their TopMetal1 pads on their plates, see _array_params)
    shift = max(0, _mid_room() - X(c3)) // G * G
    strap_x = {c1: xm(c1, c2), c2: xm(c1, c2), c3: xm(c3, c4), c4: xm(c3, c4)}
    cc_half = Geo("cc_top")
    straps = {}                                       # strap x -> y of its innermost row
    for t, cs in enumerate(cc_top):
        y = Y(1 + t)
        for a in cs:
            j = fp["cc_cols"][a]
            xa = X(j) - (shift if j == c2 else 0) + (shift if j == c3 else 0)
            pad(cc_half, xa, y)
            wire(cc_half, "TopMetal2", xa, y, strap_x[j], y, w2)
            straps[strap_x[j]] = y
    for xs, y in straps.items():
        wire(cc_half, "TopMetal2", xs, y, xs, edge_y, w2)
    vdac_top = sorted(straps)
    vdac_bot = vdac_top if cc_mirror else sorted(-x for x in vdac_top)
    pr_half = Geo("pr")
    pad(pr_half, X(xi1), Y(r_1))
    pad(pr_half, X(xi2), Y(r_1))
    wire(pr_half, "TopMetal2", X(xi1), Y(r_1), X(xi2), Y(r_1), w2)
    wire(pr_half, "TopMetal2", 0, Y(r_1), 0, edge_y, w2)
    pad(pr_half, X(xo1), Y(r_2))
    wire(pr_half, "TopMetal2", X(xo1), Y(r_2), -edge, Y(r_2), w2)
    pad(pr_half, X(xo2), Y(r_2))
    wire(pr_half, "TopMetal2", X(xo2), Y(r_2), X(cols - 1), Y(r_2), w2)
    wire(pr_half, "TopMetal2", X(cols - 1), Y(r_2), X(cols - 1), -edge_y, w2)
    tm = Geo("tm2")
    tm.place(cc_half)
    tm.place(cc_half, mirror_x=not cc_mirror, mirror_y=True)
    tm.place(pr_half)
    tm.place(pr_half, mirror_y=True)
    top.place(tm)
    info["mirror_halves"] = ["PR -> PS", "C_C top -> bottom" if cc_mirror else "C_C top -> bottom (point image)"]
    centre_x = [X(j) for j in fp["centre"]]
    for x in centre_x:
        pad(top, x, 0)
    if centre_x:
        wire(top, "TopMetal2", max(centre_x), 0, -edge, 0, w2)
    if fault in SHORT:
        # an S and an R top plate (row r_1, the left-hand corner and its neighbour) bridged on TopMetal1
        aph = aplate // 2
        top.box("TopMetal1", X(xo1) + aph, Y(r_1) - T // 2, X(xi1) - aph, Y(r_1) + T // 2)

    # ---- outside the ring: TopMetal2 exits land on via stacks; Metal3 runs vertical, Metal4
    # horizontal, in lanes around the ring and in a bus lane below it (VDAC, PS, PR, VREFP, VCM, VREFN)
    def land(x, y, lo="Metal3", hi="TopMetal2"):
        return top.place(via_stack(lo, hi, x, y))

    bus_y = {}
    y0 = y_bot0 - nm(LANE0)
    for k, net in enumerate(BUSES):
        bus_y[net] = y0 - k * nm(BUS_PITCH)
    # top: C_C's straps on y_top(0) (Metal4 to the left lane 2), PR's centre on y_top(1) (to the
    # left lane 0), PS's right-hand unit on y_top(2) (to the left lane 1); an odd count's centre row
    # on TopMetal2 straight out to lane 2 at y = 0 (over lanes 0 and 1, between PR's and PS's hops)
    x_d = X(cols - 1)
    for x, k in [(x, 0) for x in vdac_top] + [(0, 1), (x_d, 2)]:
        wire(top, "TopMetal2", x, edge_y, x, y_top(k), w2)
        land(x, y_top(k), "Metal4")
    if vdac_top:
        wire(top, "Metal4", max(vdac_top), y_top(0), -lane(2), y_top(0), w)
    wire(top, "Metal4", 0, y_top(1), -lane(0), y_top(1), w)
    wire(top, "Metal4", x_d, y_top(2), -lane(1), y_top(2), w)
    for x, y in ([(-lane(2), y_top(0))] if vdac_top else []) + [(-lane(0), y_top(1)), (-lane(1), y_top(2))]:
        top.place(via_stack("Metal3", "Metal4", x, y))
    if centre_x:
        wire(top, "TopMetal2", -edge, 0, -lane(2), 0, w2)
        land(-lane(2), 0)
    # left: the corner units' exits come down to TopMetal1 on their lanes (PR's on lane 0, PS's on
    # lane 1) and hop along the lane on TopMetal1 before they go down to Metal3 (net_open cuts PR's hop)
    # (PS's hop goes up towards the VCM stub on the top dummy row: where the array has no C_C row above
    # C_S / C_R, the hop is shortened to keep its landing a TopMetal1 space from the stub)
    pad_tm1 = via_stack("Metal3", "TopMetal1", 0, 0).ports["TopMetal1"][1].height()
    room_ps = (Y(0) - T // 2 - r("TM1.b") - (pad_tm1 + 1) // 2 - Y(r_1)) // G * G
    hops = {}
    for net, k, y, sy in (("PR", 0, Y(r_2), -1), ("PS", 1, Y(r_1), 1)):
        hop = nm(HOP) if sy < 0 else min(nm(HOP), room_ps)
        wire(top, "TopMetal2", -edge, y, -lane(k), y, w2)
        p_hi = land(-lane(k), y, "TopMetal1")
        wire(top, "TopMetal1", -lane(k), y, -lane(k), y + sy * hop, T)
        p_lo = land(-lane(k), y + sy * hop, "Metal3", "TopMetal1")
        hops[net] = (k, y + sy * hop, p_hi["TopMetal1"][1], p_lo["TopMetal1"][1])
    if fault == "net_opened_in_layout":
        # PR's hop cut between its two landings: the left-hand R corner unit floats
        _, _, b_hi, b_lo = hops["PR"]
        xk = -lane(0)
        top.cut("TopMetal1", db.Box(xk - T, b_lo.top, xk + T, b_hi.bottom))
    # bottom: C_C's straps, PS's centre pair, PR's right-hand unit
    for x in vdac_bot + [0, x_d]:
        wire(top, "TopMetal2", x, -edge_y, x, y_bot0, w2)
        land(x, y_bot0)

    # ---- Metal3 drops onto the bus lane (Metal4) below the ring
    bus_x = {net: [] for net in BUSES}

    def drop(x, y_from, net):
        """Metal3 from (x, y_from) to bus `net`, with a Metal3-Metal4 via stack there (one for
        drops of the same net that meet the bus within a wire width of each other)."""
        wire(top, "Metal3", x, y_from, x, bus_y[net], w)
        if all(abs(x - x2) >= 2 * w for x2 in bus_x[net]):
            top.place(via_stack("Metal3", "Metal4", x, bus_y[net]))
            bus_x[net].append(x)

    drop(-lane(2), y_top(0) if vdac_top else 0, "VDAC")
    drop(-lane(0), y_top(1), "PR")
    drop(-lane(1), y_top(2), "PS")
    for net, (k, y, _, _) in hops.items():
        drop(-lane(k), y, net)
    drop(x_vcm, Y(0), "VCM")
    for x in vdac_bot:
        drop(x, y_bot0, "VDAC")
    drop(0, y_bot0, "PS")
    drop(x_d, y_bot0, "PR")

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
                wire(top, "Metal5", x_vx, 0, x_vx, y_vx, nm(VX_W))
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
        top.box("Metal1", x, vss.bottom, x + sw_w, -ring_in_y)
    info["bbox_um"] = [v * DBU for v in (top.bbox().left, top.bbox().bottom, top.bbox().right, top.bbox().top)]
    info["bus_y_um"] = {k: v * DBU for k, v in bus_y.items()}
    return Layout(cell, top, info)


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
