"""RACER's own layout rules counted a second way, for tests/test_second.py (the drc_own rows' second measurement).

racer/layout/checks.py finds the cap units, their nets and the guard ring with its own connectivity (klayout.db's
LayoutToNetlist over the metal stack and RACER's labels) and tests the ring by the holes of its polygon. Here:

- the units and their nets come from the kit's LVS (the lvsdb that `racer lvs` wrote): every cap_cmim the kit's
  deck extracted, each unit of a combined device placed by its own transformation, its top and bottom nets as the
  deck named them;
- the ring is tested by the complement: in a box round the cell, what the p+ (Activ and pSD) leaves free is split
  into pieces, and the piece that reaches the box's edge must touch no unit; the same for the ring's Metal1;
- the ring's net: every layer of the lvsdb probed at a point of the ring's Metal1 gives VSS or nothing;
- the pitch of the neighbours rule is the commonest distance between units of a row (checks.py: a median);
- Vmim: what of it lies outside MIM shrunk by MIM.d.

- a ring `around` other layers than MIM (racer_dac: PolyRes and GatPoly) holds every device the kit's LVS extracted
  of the matching classes (rppd for PolyRes, the hv MOS and rppd for GatPoly), by the devices' own boxes;
- the string: the units are the rppd devices of the lvsdb, their bodies the GDS's GatPoly under SalBlock that each
  device's box holds, the dummies the bodies no device holds; each unit needs a body of its size at the
  commonest pitch on each side along x; the metal over each body is compared by its area on each layer (checks.py
  compares the shapes themselves).

`count(gds, topcell, lvsdb, rules)` returns the number of violations, in checks.py's units: one for each ring
fault, one for a centroid off by more than a grid step, one for each missing neighbour of an active unit, one
for each Vmim shape outside its enclosure, one for each missing side of a string unit and one for each unit
whose metal differs from the first's.
"""
from collections import Counter

import klayout.db as db

from racer.layout.primitives import LAYERS
from racer.layout.rules import GRID, R


def _gds_region(ly, cell, name):
    li = ly.find_layer(*LAYERS[name])
    return db.Region() if li is None else db.Region(db.RecursiveShapeIterator(ly, cell, li)).merged()


# the device classes of the kit's LVS whose boxes stand for a layer a ring is asked to hold
AROUND = {"MIM": ("cap_cmim",), "PolyRes": ("rppd",), "GatPoly": ("sg13_hv_nmos", "sg13_hv_pmos", "rppd")}


def device_boxes(lvsdb, topcell, classes):
    """[box in um] of every device of `classes` the kit's LVS extracted (each unit of a combined device)."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    circuit = lvs.netlist().circuit_by_name(topcell)
    assert circuit is not None, f"{lvsdb}: no circuit {topcell}"
    ly = lvs.internal_layout()
    out = []
    for d in circuit.each_device():
        if d.device_class().name not in classes:
            continue
        refs = [(db.DCplxTrans(), d.device_abstract)]
        refs += [(r.trans, r.device_abstract) for r in d.each_combined_abstract()]
        for t, ab in refs:
            out.append(d.trans * t * ly.cell(ab.cell_index()).bbox().to_dtype(ly.dbu))
    return out, lvs


def units(lvsdb, topcell):
    """[(box in um, top net, bottom net)] of every cap_cmim unit the kit's LVS extracted."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    nl = lvs.netlist()
    circuit = nl.circuit_by_name(topcell)
    assert circuit is not None, f"{lvsdb}: no circuit {topcell}"
    assert circuit.subcircuit_count() == 0 if hasattr(circuit, "subcircuit_count") else True, \
        f"{lvsdb}: {topcell} places sub-circuits, which this count does not follow"
    ly = lvs.internal_layout()
    dbu = ly.dbu
    out = []
    for d in circuit.each_device():
        if d.device_class().name != "cap_cmim":
            continue
        names = {t.name: d.net_for_terminal(t.id()) for t in d.device_class().terminal_definitions()}
        top, bottom = (names.get(k) for k in ("mim_top", "mim_btm"))
        top, bottom = (n.name if n is not None else None for n in (top, bottom))
        refs = [(db.DCplxTrans(), d.device_abstract)]
        refs += [(r.trans, r.device_abstract) for r in d.each_combined_abstract()]
        for t, ab in refs:
            box = ly.cell(ab.cell_index()).bbox().to_dtype(dbu)
            out.append((d.trans * t * box, top, bottom))
    return out, lvs


def _centre(box):
    return (box.center().x, box.center().y)


def _centroid(us):
    a = sum(b.area() for b, _, _ in us)
    return (sum(b.center().x * b.area() for b, _, _ in us) / a, sum(b.center().y * b.area() for b, _, _ in us) / a)


def _commonest_step(us, axis):
    """The commonest distance (on the grid) from a unit to the nearest unit beyond it in its row (or column)."""
    k, o = (0, 1) if axis == "x" else (1, 0)
    cs = [_centre(b) for b, _, _ in us]
    steps = Counter()
    for c in cs:
        nxt = [d[k] - c[k] for d in cs if abs(d[o] - c[o]) <= GRID and d[k] - c[k] > GRID]
        if nxt:
            steps[round(min(nxt) / GRID)] += 1
    return steps.most_common(1)[0][0] * GRID if steps else None


def _ring(ly, cell, us, lvs, net):
    """Violations of the ring rule: the p+ closed round every unit (by the complement), contacted, under Metal1
    that covers it and is closed round them too, and on `net` in the kit's LVS."""
    if not us:
        return 1                                      # nothing for the ring to hold: a check that cannot run
    dbu = ly.dbu
    unit_reg = db.Region([db.Box(b.to_itype(dbu)) for b, _, _ in us])
    big = db.Box(ly.cell(cell.cell_index()).bbox()).enlarged(int(round(1.0 / dbu)))
    frame = db.Region(big) - db.Region(big).sized(-1)

    def outside(shapes):
        """The pieces of the box that `shapes` leave free and that reach the box's edge."""
        return (db.Region(big) - shapes).merged().interacting(frame)

    bad = 0
    p_act = (_gds_region(ly, cell, "Activ") & _gds_region(ly, cell, "pSD")).merged()
    out = outside(p_act)
    if not out.interacting(unit_reg).is_empty():
        return 1                                      # no ring: nothing else of it can be asked
    inner = (db.Region(big) - p_act - out).merged().interacting(unit_reg)
    ring = p_act.interacting(out).interacting(inner.sized(1))
    if (_gds_region(ly, cell, "Cont") & ring).is_empty():
        bad += 1
    m1 = _gds_region(ly, cell, "Metal1")
    if not (ring - m1).is_empty():
        bad += 1
    ring_m1 = m1.interacting(ring)
    if not outside(ring_m1).interacting(unit_reg).is_empty():
        bad += 1
    # the ring's net: probe every layer of the kit's LVS at a point of the ring's Metal1 over the p+
    spot = (ring_m1 & ring).sized(-int(round(0.1 / dbu)))
    if spot.is_empty():
        return bad + 1
    p = next(next(spot.each()).each_point_hull())        # a corner of the shrunk piece: 0.1 um inside the ring
    found = set()
    for i in lvs.layer_indexes():
        n = lvs.probe_net(lvs.layer_by_index(i), db.DPoint(p.x * dbu, p.y * dbu))
        if n is not None:
            found.add(n.name or n.expanded_name())
    if found != {net}:
        bad += 1
    return bad


def count(gds, topcell, lvsdb, rules):
    """RACER's layout-rule violations of `topcell` in `gds`, counted from the kit's lvsdb and the GDS geometry."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(topcell)
    assert cell is not None, f"{gds}: no cell {topcell}"
    us, lvs = units(lvsdb, topcell)
    bad = 0
    around = (rules.get("ring") or {}).get("around")
    if around:                                        # the ring holds devices of other layers than MIM
        classes = {c for a in around for c in AROUND[a]}
        boxes, _ = device_boxes(lvsdb, topcell, classes)
        bad += _ring(ly, cell, [(b, None, None) for b in boxes], lvs, rules["ring"]["net"])
        rules = {k: v for k, v in rules.items() if k != "ring"}
    if "string" in rules:
        boxes, _ = device_boxes(lvsdb, topcell, AROUND["PolyRes"])
        bad += _string(ly, cell, boxes)
    return bad + count_units(ly, cell, us, lvs, rules)


def _string(ly, cell, boxes):
    """Violations of the string rule: the lvsdb's rppd devices (`boxes`, um) with the GDS's bodies."""
    dbu = ly.dbu
    bodies = [p.bbox().to_dtype(dbu) for p in (_gds_region(ly, cell, "GatPoly") & _gds_region(ly, cell, "SalBlock")).each()]
    units = [b for b in bodies if any(d.overlaps(b) for d in boxes)]
    if not units:
        return 1
    step = _commonest_step([(b, None, None) for b in units], "x")
    bad = 0
    for u in units:
        for sign in (1, -1):
            if step is None or not any(abs(v.center().x - u.center().x - sign * step) <= GRID
                                       and abs(v.center().y - u.center().y) <= GRID
                                       and abs(v.width() - u.width()) < GRID / 2 and abs(v.height() - u.height()) < GRID / 2
                                       for v in bodies):
                bad += 1
    metals = [_gds_region(ly, cell, m) for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                                                 "TopMetal2")]

    def areas(b):
        return [(m & db.Region(b.to_itype(dbu))).area() for m in metals]
    first = areas(units[0])
    bad += sum(areas(u) != first for u in units[1:])
    return bad


def count_units(ly, cell, us, lvs, rules):
    """As count(), over the units `us` ([(box in um, top net, bottom net)]) and the lvsdb `lvs`."""
    bad = 0
    if "ring" in rules:
        bad += _ring(ly, cell, us, lvs, rules["ring"]["net"])
    if "centroid" in rules:
        for a, b in rules["centroid"]["pairs"]:
            ga = [u for u in us if u[1] == a]
            gb = [u for u in us if u[1] == b]
            if not ga or not gb:
                bad += 1
                continue
            (ax, ay), (bx, by) = _centroid(ga), _centroid(gb)
            bad += int(abs(ax - bx) > GRID + 1e-9 or abs(ay - by) > GRID + 1e-9)
    if "neighbours" in rules:
        net = rules["neighbours"]["net"]
        active = [u for u in us if u[2] == net]
        if not active:
            bad += 1
        px, py = _commonest_step(us, "x"), _commonest_step(us, "y")
        cs = [_centre(b) for b, _, _ in us]
        for b, _, _ in active:
            x, y = _centre(b)
            for dx, dy in ((px, 0), (-px if px else None, 0), (0, py), (0, -py if py else None)):
                if dx is None or dy is None or not any(abs(c[0] - x - dx) <= GRID and abs(c[1] - y - dy) <= GRID
                                                       for c in cs):
                    bad += 1
    if "vmim" in rules:
        vmim = _gds_region(ly, cell, "Vmim")
        inside = _gds_region(ly, cell, "MIM").sized(-int(round(R("MIM.d") / ly.dbu)))
        bad += (vmim - inside).count()
    return bad
