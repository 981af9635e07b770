"""RACER's own layout rules, run on a GDS with klayout.db (the kit's deck does not know them).

    ring        the p+ guard ring (Activ and pSD, contacted, with Metal1 over it) is closed around
                the cap array: one ring polygon has a hole that holds every MIM shape, its Metal1
                closes around them too, and it sits on the VSS net when the layout labels one;
                `around` names the layers it must hold instead of MIM (a resistor string: every rppd body,
                PolyRes, and every gate, GatPoly); nothing of them drawn is a violation
    centroid    C_S and C_R units share one centroid within one grid step; the units are told apart
                by connectivity: a MIM whose top plate (TopMetal1 through the TopVia1 inside it)
                reaches a PS label is C_S, PR is C_R; top plates that reach both labels are a violation
    neighbours  every active unit (a MIM whose Metal5 side is on the VX net) has a unit or dummy
                centred one array pitch away on each of its four sides
    vmim        if Vmim is drawn, every Vmim lies inside MIM with the MIM.d enclosure
    string      a resistor string's units alike: every rppd body (GatPoly under SalBlock and PolyRes)
                has a body of its own size one string pitch away on its left and on its right (a
                unit, or a dummy: the same body without PolyRes), and each carries the same metal
                over it (Metal1..TopMetal2 over the body, compared with the first unit's, moved)

`check_gds(path, topcell, rules)` / `check_layout(layout, cell, rules)` return a list of Violation(rule, message, where);
`rules` is a cell spec's layout_rules, each with the nets it looks at.
Connectivity: Metal1..TopMetal2 through their vias; TopVia1 joins Metal5 and TopMetal1 only
outside MIM (inside, it lands on the MIM top plate). Labels are texts on <metal>/25.
"""
from dataclasses import dataclass
from statistics import median

import klayout.db as db

from .primitives import LABEL_DATATYPE, LAYERS, METALS
from .rules import GRID, R

RULES = {
    "ring": "p+ guard ring closed around every MIM (Activ+pSD, Cont, Metal1), on VSS",
    "centroid": "C_S and C_R units share one centroid within one grid step",
    "neighbours": "every active unit has a unit or dummy one pitch away on all four sides",
    "vmim": "Vmim inside MIM with the MIM.d enclosure",
    "string": "every rppd unit of the string has a body of its size one pitch away on each side and the same metal over it",
}

_VIAS = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
         ("Metal4", "Via4", "Metal5"), ("TopMetal1", "TopVia2", "TopMetal2")]


@dataclass
class Violation:
    rule: str
    message: str
    where: str

    def __str__(self):
        return f"{self.rule}: {self.message} at {self.where}"


def _at(x, y):
    return f"({x:.3f}, {y:.3f}) um"


def check_gds(path, topcell, rules):
    """Violations of the GDS's cell; `rules` is a cell spec's layout_rules ({rule: its nets})."""
    from ..gds import top_cell
    ly, name = top_cell(path, topcell)
    return check_layout(ly, ly.cell(name), rules)


def _region(ly, cell, name):
    li = ly.find_layer(*LAYERS[name])
    if li is None:
        return db.Region()
    return db.Region(db.RecursiveShapeIterator(ly, cell, li)).merged()


class _Nets:
    """Nets of the metal stack, and the label texts each net carries."""

    def __init__(self, ly, cell):
        self.dbu = ly.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
        self.l2n = l2n
        self.layers = {}
        for m in METALS + [v for _, v, _ in _VIAS] + ["TopVia1", "MIM"]:
            li = ly.find_layer(*LAYERS[m])
            if li is None:
                li = ly.layer(*LAYERS[m])
            self.layers[m] = l2n.make_layer(li, m)
        tv1_open = self.layers["TopVia1"] - self.layers["MIM"]
        l2n.register(tv1_open, "tv1_open")
        for m in METALS:
            l2n.connect(self.layers[m])
        for lo, via, hi in _VIAS:
            l2n.connect(self.layers[lo], self.layers[via])
            l2n.connect(self.layers[via], self.layers[hi])
        l2n.connect(self.layers["Metal5"], tv1_open)
        l2n.connect(tv1_open, self.layers["TopMetal1"])
        self.texts = []       # (metal, text, point)
        for m in METALS:
            li = ly.find_layer(LAYERS[m][0], LABEL_DATATYPE)
            if li is None:
                continue
            it = db.RecursiveShapeIterator(ly, cell, li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans())
                    self.texts.append((m, t.string, t.position()))
                it.next()
        l2n.extract_netlist()
        self.labels = {}      # net cluster id -> set of label strings
        for m, s, p in self.texts:
            net = self.net_at(m, p)
            if net is not None:
                self.labels.setdefault(net, set()).add(s)

    def net_at(self, metal, point):
        """Cluster id of the net of `metal` at a database point, or None."""
        net = self.l2n.probe_net(self.layers[metal], point)
        return None if net is None else net.cluster_id

    def names(self, net):
        return self.labels.get(net, set())


def _units(ly, cell, nets):
    """Every MIM polygon with its top-plate net, bottom net, centre and area."""
    mim = _region(ly, cell, "MIM")
    tv1 = _region(ly, cell, "TopVia1")
    units = []
    for poly in mim.each():
        inside = tv1 & db.Region(poly)
        top = set()
        for v in inside.each():
            n = nets.net_at("TopMetal1", v.bbox().center())
            if n is not None:
                top.add(n)
        # bottom: Metal5 under the MIM, probed at a point inside the polygon
        probe = _inner_point(poly)
        bottom = nets.net_at("Metal5", probe) if probe is not None else None
        b = poly.bbox()
        units.append({"poly": poly, "top": top, "bottom": bottom, "cx": b.center().x, "cy": b.center().y,
                      "area": poly.area(), "box": b})
    return units


def _inner_point(poly):
    """A point inside a polygon (its bbox centre if inside, else a vertex nudged inwards)."""
    c = poly.bbox().center()
    if poly.inside(c):
        return c
    reg = db.Region(poly).sized(-1)
    for p in reg.each():
        return p.bbox().center() if p.inside(p.bbox().center()) else next(p.each_point_hull())
    return None


def check_layout(ly, cell, rules):
    unknown = set(rules) - set(RULES)
    if unknown:
        raise ValueError(f"unknown layout rule(s) {', '.join(sorted(unknown))} (known: {', '.join(RULES)})")
    out = []
    grid = int(round(GRID / ly.dbu))
    nets = _Nets(ly, cell)
    units = _units(ly, cell, nets)
    um = lambda v: v * ly.dbu
    if "ring" in rules:
        around = (rules["ring"] or {}).get("around", ["MIM"])
        if not isinstance(around, list) or not around or not all(a in LAYERS for a in around):
            raise ValueError(f"layout rule ring: around must list drawing layers, got {around!r}")
        held = db.Region()
        for layer in around:
            held += _region(ly, cell, layer)
        out += _check_ring(ly, cell, nets, held.merged(), um, _net(rules, "ring"), "/".join(around))
    if "centroid" in rules:
        for a, b in (rules["centroid"] or {}).get("pairs", []):
            out += _check_centroid(nets, units, grid, um, a, b)
    if "neighbours" in rules:
        out += _check_neighbours(nets, units, grid, um, _net(rules, "neighbours"))
    if "vmim" in rules:
        out += _check_vmim(ly, cell, um)
    if "string" in rules:
        out += _check_string(ly, cell, grid, um)
    return out


def _net(rules, rule):
    net = (rules[rule] or {}).get("net")
    if not isinstance(net, str):
        raise ValueError(f"layout rule {rule} needs its net (layout_rules: {rule}: {{net: NAME}})")
    return net


# -- (a) guard ring

def _closed_around(region, targets):
    """Polygons of `region` one of whose holes holds all of `targets` (a Region)."""
    found = []
    for poly in region.each():
        for k in range(poly.holes()):
            hole = db.Polygon(list(poly.each_point_hole(k)))
            if (targets - db.Region(hole)).is_empty():
                found.append(poly)
                break
    return found


def _check_ring(ly, cell, nets, mims, um, net_name, what="MIM"):
    """The ring around every shape of `mims` (a Region: the MIM shapes, or the layers `around` names)."""
    if mims.is_empty():
        return [Violation("ring", f"no {what} shape drawn: nothing for the ring to hold", "-")]
    b = mims.bbox()
    where = _at(um(b.left), um(b.bottom))
    p_act = (_region(ly, cell, "Activ") & _region(ly, cell, "pSD")).merged()
    rings = _closed_around(p_act, mims)
    if not rings:
        return [Violation("ring", f"no closed p+ ring (Activ and pSD) holds every {what} shape", where)]
    ring = db.Region(rings[0])
    out = []
    cont = _region(ly, cell, "Cont") & ring
    if cont.is_empty():
        out.append(Violation("ring", "the p+ ring carries no contacts", where))
    m1 = _region(ly, cell, "Metal1")
    if not (ring - m1).is_empty():
        bad = (ring - m1).bbox()
        out.append(Violation("ring", "Metal1 does not cover the whole p+ ring", _at(um(bad.left), um(bad.bottom))))
    if not _closed_around(m1.interacting(ring), mims):
        out.append(Violation("ring", "the ring's Metal1 is not closed around the array", where))
    if any(s == net_name for _, s, _ in nets.texts):
        c = next(iter(rings[0].each_point_hull()))
        net = nets.net_at("Metal1", c)
        if net is None or net_name not in nets.names(net):
            out.append(Violation("ring", f"the guard ring is not on {net_name} (its net carries "
                                         f"{sorted(nets.names(net)) if net is not None else 'nothing'})", where))
    return out


# -- (b) centroid

def _centroid(group):
    a = sum(u["area"] for u in group)
    # area-weighted centre of the MIM polygons (exact for rectangles: bbox centres)
    return (sum(u["cx"] * u["area"] for u in group) / a, sum(u["cy"] * u["area"] for u in group) / a)


def _check_centroid(nets, units, grid, um, a, b):
    s_units, r_units, both = [], [], []
    for u in units:
        names = set().union(*(nets.names(n) for n in u["top"])) if u["top"] else set()
        if a in names and b in names:
            both.append(u)
        elif a in names:
            s_units.append(u)
        elif b in names:
            r_units.append(u)
    out = []
    if both:
        u = both[0]
        out.append(Violation("centroid", f"{len(both)} unit(s) have a top plate on a net labelled both {a} and {b} "
                                         "(the two caps cannot be told apart)", _at(um(u["cx"]), um(u["cy"]))))
        return out
    if not s_units or not r_units:
        missing = a if not s_units else b
        return [Violation("centroid", f"no unit with its top plate on {missing} found", "-")]
    (sx, sy), (rx, ry) = _centroid(s_units), _centroid(r_units)
    dx, dy = rx - sx, ry - sy
    if abs(dx) > grid + 1e-6 or abs(dy) > grid + 1e-6:
        out.append(Violation("centroid", f"{b}'s centroid is off {a}'s by ({um(dx) * 1000:.1f}, {um(dy) * 1000:.1f}) nm, "
                                         f"more than one grid step ({um(grid) * 1000:.0f} nm)", _at(um(sx), um(sy))))
    return out


# -- (c) neighbours

def _pitch(units, axis, grid):
    """Median distance to the next unit along `axis` among units on the same row/column."""
    a, o = ("cx", "cy") if axis == "x" else ("cy", "cx")
    d = []
    for u in units:
        nxt = [v[a] - u[a] for v in units if abs(v[o] - u[o]) <= grid and v[a] - u[a] > grid]
        if nxt:
            d.append(min(nxt))
    return median(d) if d else None


def _check_neighbours(nets, units, grid, um, net_name):
    active = [u for u in units if u["bottom"] is not None and net_name in nets.names(u["bottom"])]
    if not active:
        return [Violation("neighbours", f"no active unit found (no MIM over the {net_name} Metal5)", "-")]
    px, py = _pitch(units, "x", grid), _pitch(units, "y", grid)
    out = []
    for u in active:
        for dx, dy, side in ((px, 0, "right"), (-px if px else None, 0, "left"),
                             (0, py, "top"), (0, -py if py else None, "bottom")):
            if dx is None or dy is None:
                ok = False
            else:
                ok = any(abs(v["cx"] - (u["cx"] + dx)) <= grid and abs(v["cy"] - (u["cy"] + dy)) <= grid
                         for v in units if v is not u)
            if not ok:
                out.append(Violation("neighbours", f"active unit has no unit or dummy on its {side} at the array pitch",
                                     _at(um(u["cx"]), um(u["cy"]))))
    return out


# -- (d) Vmim

def _check_vmim(ly, cell, um):
    vmim = _region(ly, cell, "Vmim")
    if vmim.is_empty():
        return []
    mim = _region(ly, cell, "MIM")
    out = []
    for p in (vmim - mim).each():
        b = p.bbox()
        out.append(Violation("vmim", "Vmim outside MIM", _at(um(b.left), um(b.bottom))))
    d = int(round(R("MIM.d") / ly.dbu))
    for ep in mim.enclosing_check(vmim & mim, d).each():
        c = ep.bbox().center()
        out.append(Violation("vmim", f"MIM encloses Vmim by less than MIM.d ({R('MIM.d')} um)", _at(um(c.x), um(c.y))))
    return out


# -- (e) a resistor string's units alike

_OVER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def _check_string(ly, cell, grid, um):
    bodies = (_region(ly, cell, "GatPoly") & _region(ly, cell, "SalBlock")).merged()
    res = _region(ly, cell, "PolyRes")
    units = [p.bbox() for p in bodies.each()]
    active = [b for b in units if not (res & db.Region(b)).is_empty()]
    if not active:
        return [Violation("string", "no rppd unit (GatPoly under SalBlock and PolyRes) found", "-")]
    d = []
    for u in active:
        nxt = [v.center().x - u.center().x for v in units
               if abs(v.center().y - u.center().y) <= grid and v.center().x - u.center().x > grid]
        if nxt:
            d.append(min(nxt))
    pitch = median(d) if d else None
    out = []
    for u in active:
        c = u.center()
        for sign, side in ((1, "right"), (-1, "left")):
            ok = pitch is not None and any(
                abs(v.center().x - (c.x + sign * pitch)) <= grid and abs(v.center().y - c.y) <= grid
                and v.width() == u.width() and v.height() == u.height() for v in units)
            if not ok:
                out.append(Violation("string", f"rppd unit has no body of its size on its {side} at the string pitch"
                                               f" ({um(pitch) if pitch else 0:.3f} um)", _at(um(c.x), um(c.y))))
    ref = active[0]
    metals = {m: _region(ly, cell, m) for m in _OVER}
    want = {m: (r & db.Region(ref)).moved(-ref.left, -ref.bottom) for m, r in metals.items()}
    for u in active[1:]:
        for m, r in metals.items():
            got = (r & db.Region(u)).moved(-u.left, -u.bottom)
            if not (got ^ want[m]).is_empty() or u.width() != ref.width() or u.height() != ref.height():
                out.append(Violation("string", f"{m} over this rppd unit differs from the first unit's",
                                     _at(um(u.center().x), um(u.center().y))))
                break
    return out
