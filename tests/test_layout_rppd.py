"""racer.layout.primitives.rppd_unit, the kit's rppd poly resistor drawn with klayout.db (issue 20, a first
step of the DAC's layout), held by the kit's own DRC and LVS on small test cells.

The test cell `rppd_row`: for each size, a string of two units A - M - B sharing their middle head and a
unit on its own C - D, every head labelled on its Metal1, and a p+ substrate tie VSS under the rows (the
kit's LVS puts the rppd's body on the substrate). Sizes: racer_dac's string units (6.5 x 2.5, 2 x 2, 3 x 2
and 7 x 3 um, w x l) and the rule minimums (Rppd.a x Rppd.e). The reference netlist is written here, one
line a unit in the form racer's xschem LVS netlists use (`RR0 VREFN T1 110.667 $SUB=VSS $[rppd]
w=6.5e-06 l=2.5e-06 b=0 m=1`; the kit's reader drops the value), from the sizes asked for, not from what
the primitive says it drew.

Tool runs (each in its own folder under tmp_path, at most three at once): the kit's DRC on the whole cell
(clean) and on a cell of 2 x 2 um units each one grid step past one rule the unit is drawn at (each fails
with that rule alone); the kit's LVS on the whole cell (match, with the sizes), on a 6.5 x 2.5 um row
whose lone unit is one grid step wider than the reference says, and on two rows with a head's contacts
cut away (the lone unit's: an open; the string's shared head: the two units merge into one).
"""
import os
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import klayout.rdb as rdb
import pytest

from racer import drc, lvs
from racer.layout import primitives as P
from racer.layout.primitives import GRID, CellLayout, G, Geo, grow, nm, r
from racer.layout.rules import R

CELL = "rppd_row"
DAC_SIZES = [(6.5, 2.5), (2.0, 2.0), (3.0, 2.0), (7.0, 3.0)]       # w x l, um: racer_dac's string units
SIZES = DAC_SIZES + [(R("Rppd.a"), R("Rppd.e"))]
# the space between units, rows and the tie: the widest of the rules that reach across it
GAP = max(r(k) for k in ("pSD.b", "EXTB.b", "EXTB.c", "Sal.b", "Sal.d", "Gat.b", "M1.b"))


def _tie_under(g):
    """A p+ substrate tie VSS (one row of contacts) along the bottom of what g holds; its pin."""
    bb = g.bbox()
    h = r("Cnt.a") + 2 * r("Cnt.c")
    top = bb.bottom - GAP - r("pSD.c1")
    tap = g.place(P.tie("p", bb.left, top - h, bb.right, top, "VSS"))
    g.pin("Metal1", "VSS", tap["m1"][1])


def build(sizes, wide=None, cut=None, cell=CELL):
    """The test cell: row k holds, for sizes[k] = (w, l), the string S<k>a (A<k> - M<k>) and S<k>b
    (M<k> - B<k>) sharing a head, and L<k> (C<k> - D<k>) on its own; a substrate tie VSS runs under the rows.
    wide=k draws L<k> one grid step wider than sizes[k]; cut=(k, "lone") removes the contacts of L<k>'s
    b head, cut=(k, "shared") those of the string's shared head (M<k>)."""
    g = Geo(cell)
    pins, y = [], 0
    for k, (w, l) in enumerate(sizes):
        u1 = P.rppd_unit(w, l, (f"A{k}", f"M{k}", "VSS"), name=f"S{k}a")
        u2 = P.rppd_unit(w, l, (f"M{k}", f"B{k}", "VSS"), name=f"S{k}b")
        lone = P.rppd_unit(w + (GRID if wide == k else 0), l, (f"C{k}", f"D{k}", "VSS"), name=f"L{k}")
        pitch = u1.ports["b"][1].center().x - u1.ports["a"][1].center().x   # u2's a head on u1's b head
        bb = u1.bbox()
        s1 = g.place(u1, 0, y - bb.bottom, prefix=f"s{k}a_", dprefix="")
        s2 = g.place(u2, pitch, y - bb.bottom, prefix=f"s{k}b_", dprefix="")
        s3 = g.place(lone, pitch + bb.right + GAP - lone.bbox().left, y - lone.bbox().bottom,
                     prefix=f"l{k}_", dprefix="")
        if cut is not None and cut[0] == k:
            g.cut("Cont", {"lone": s3, "shared": s1}[cut[1]]["bcont"][1])
        for net, (layer, box) in ((f"A{k}", s1["a"]), (f"M{k}", s1["b"]), (f"B{k}", s2["b"]),
                                  (f"C{k}", s3["a"]), (f"D{k}", s3["b"])):
            g.pin(layer, net, box)
            pins.append(net)
        y = g.bbox().top + GAP
    _tie_under(g)
    return CellLayout(g, {"sizes": sizes}, cell, pins + ["VSS"])


def reference(path, sizes, cell=CELL):
    """The reference netlist of build(sizes): xschem's LVS form of the kit's rppd, sizes in metres."""
    def line(name, a, b, w, l):
        return f"R{name} {a} {b} 0 $SUB=VSS $[rppd] w={w * 1e-6:.6g} l={l * 1e-6:.6g} b=0 m=1"
    pins, body = [], []
    for k, (w, l) in enumerate(sizes):
        pins += [f"A{k}", f"M{k}", f"B{k}", f"C{k}", f"D{k}"]
        body += [line(f"S{k}a", f"A{k}", f"M{k}", w, l), line(f"S{k}b", f"M{k}", f"B{k}", w, l),
                 line(f"L{k}", f"C{k}", f"D{k}", w, l)]
    path.write_text("\n".join([f".subckt {cell} {' '.join(pins + ['VSS'])}", *body, ".ends", ""]))
    return path


# Just past: a 2 x 2 um unit one grid step past one rule it is drawn at, and the rule(s) the kit's deck
# must then report for it (the contacts moved together with their Met1 pads).
PAST = {
    "ok": set(),
    "contacts_away": {"Rppd.c"},               # one step further from the SalBlock than Rppd.c's maximum
    "contacts_close": {"Rppd.c", "Sal.e"},     # one step nearer than Rppd.c's (and Sal.e's) minimum
    "salblock_narrow": {"Sal.c"},              # the SalBlock one step less beyond the GatPoly's sides
    "extblock_small": {"Rppd.d"},              # the EXTBlock one step smaller all round
    "head_short": {"Cnt.d"},                   # each head's GatPoly one step shorter
}


def _past_unit(fault):
    u = P.rppd_unit(*DAC_SIZES[1], ("a", "b", "VSS"), name=fault)

    def shrink(layer, dx, dy):
        u.shapes[layer] = db.Region(grow(u.shapes[layer].bbox(), -dx, -dy))

    def move_contacts(step):                    # step > 0: away from the SalBlock
        for side, s in (("a", -step), ("b", step)):
            for layer, port in (("Cont", side + "cont"), ("Metal1", side)):
                box = u.ports[port][1]
                u.cut(layer, box)
                u.add(layer, box.moved(s, 0))
    if fault == "contacts_away":
        move_contacts(G)
        for layer in ("GatPoly", "pSD", "EXTBlock"):           # the heads keep Cnt.d and Rppd.d
            shrink(layer, -G, 0)
    elif fault == "contacts_close":
        move_contacts(-G)
    elif fault == "salblock_narrow":
        shrink("SalBlock", 0, G)
    elif fault == "extblock_small":
        shrink("EXTBlock", G, G)
    elif fault == "head_short":
        shrink("GatPoly", G, 0)
    elif fault != "ok":
        raise ValueError(fault)
    return u


def build_past(cell="rppd_past"):
    """The units of PAST side by side (GAP apart, each unit's x span in `info`) over a substrate tie."""
    g, spans, x = Geo(cell), {}, 0
    for fault in PAST:
        u = _past_unit(fault)
        g.place(u, x - u.bbox().left, 0)
        spans[fault] = (x, g.bbox().right)
        x = g.bbox().right + 2 * GAP
    _tie_under(g)
    return CellLayout(g, {"spans": spans}, cell, ["VSS"])


# ------------------------------------------------------------------------------------------------
# The primitive itself (no tool)

def test_unit_as_drawn():
    """6.5 x 2.5 um: PolyRes is the body, the GatPoly runs a head beyond it each way, the SalBlock the body's
    length and Sal.c beyond its sides, pSD and EXTBlock one box over both, one contact column a head
    exactly Rppd.c from the SalBlock under a Metal1 port."""
    w, l = DAC_SIZES[0]
    u = P.rppd_unit(w, l, ("a", "b", "sub"), name="R0")
    assert u.devices == [{"kind": "rppd", "name": "R0", "nets": {"a": "a", "b": "b", "body": "sub"}, "w": w, "l": l}]
    assert P.rppd_unit(w, l, {"a": "a", "b": "b", "body": "sub"}, name="R0").devices == u.devices
    W, L = nm(w), nm(l)
    box = {k: reg.bbox() for k, reg in u.shapes.items()}
    head = r("Rppd.c") + r("Cnt.a") + r("Cnt.d")
    enc = max(r("Rppd.b"), r("pSD.n"), r("Rppd.d"))
    assert box["PolyRes"] == db.Box(0, 0, L, W)
    assert box["GatPoly"] == db.Box(-head, 0, L + head, W)
    assert box["SalBlock"] == db.Box(0, -r("Sal.c"), L, W + r("Sal.c"))
    ext = max(enc, r("Sal.c"))
    assert box["pSD"] == box["EXTBlock"] == db.Box(-head - enc, -ext, L + head + enc, W + ext)
    assert all(reg.count() == 1 for k, reg in u.shapes.items() if k not in ("Cont", "Metal1"))
    for side, gap in (("a", -r("Rppd.c")), ("b", L + r("Rppd.c"))):
        cont = u.ports[side + "cont"][1]
        assert (cont.right if side == "a" else cont.left) == gap
        layer, pad = u.ports[side]
        assert layer == "Metal1" and pad.contains(cont.p1) and pad.contains(cont.p2)
        assert pad.width() * pad.height() * P.DBU ** 2 >= R("M1.d") - 1e-12
    assert all(x.bbox().width() == x.bbox().height() == r("Cnt.a") and x.is_box() for x in u.shapes["Cont"].each())
    for bad in ((R("Rppd.a") - GRID, 2.0), (2.0, R("Rppd.e") - GRID), (2.0 + GRID / 2, 2.0)):
        with pytest.raises(ValueError):
            P.rppd_unit(*bad, ("a", "b", "sub"))


def test_string_shares_its_head():
    """The string's two units meet on one head: one contact column and one Metal1 pad there, not two."""
    g = Geo("flat")
    g.place(build(DAC_SIZES[:1]).geo)
    g.merge()
    n = P.rppd_unit(*DAC_SIZES[0], ("a", "b", "s")).ports["acont"][1].height() // (r("Cnt.a") + r("Cnt.b")) + 1
    tie = db.Region(g.ports["m1"][1])
    assert (g.shapes["Cont"] - tie).count() == 5 * n            # 3 units, 5 heads: the string shares one
    assert (g.shapes["Metal1"] - tie).count() == 5
    assert g.shapes["GatPoly"].count() == 2                     # the string's bar and the lone unit's
    assert g.shapes["PolyRes"].count() == 3 and g.shapes["SalBlock"].count() == 3


def test_as_drawn_netlist_is_the_reference(tmp_path):
    """CellLayout.spice() writes the rppd units as the hand-written reference does."""
    mine = [ln for ln in build(SIZES).spice().splitlines() if ln.startswith("R")]
    ref = [ln for ln in reference(tmp_path / "r.spice", SIZES).read_text().splitlines() if ln.startswith("R")]
    assert sorted(mine) == sorted(ref) and len(ref) == 3 * len(SIZES)


# ------------------------------------------------------------------------------------------------
# The kit's DRC and LVS

LVS_JOBS = {"match": dict(sizes=SIZES), "wide": dict(sizes=DAC_SIZES[:1], wide=0),
            "cut_lone": dict(sizes=DAC_SIZES[:1], cut=(0, "lone")),
            "cut_shared": dict(sizes=DAC_SIZES[:1], cut=(0, "shared"))}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The kit's DRC on the whole cell and on the just-past cell, its LVS on each of LVS_JOBS."""
    d = tmp_path_factory.mktemp("rppd")
    build(SIZES).write(d / "cell.gds")
    past = build_past()
    past.write(d / "past.gds")
    for name, kw in LVS_JOBS.items():
        build(**kw).write(d / f"{name}.gds")
        reference(d / f"{name}.spice", kw["sizes"])

    def one(job):
        if job == "drc":
            return job, drc.run_kit_drc(d / "cell.gds", CELL, d / "drc")
        if job == "drc_past":
            return job, drc.run_kit_drc(d / "past.gds", past.cell, d / "drc_past") + (past.info["spans"],)
        return job, lvs.run_lvs(d / f"{job}.gds", d / f"{job}.spice", run_dir=d / f"lvs_{job}")
    with ThreadPoolExecutor(max(1, min(3, len(os.sched_getaffinity(0))))) as ex:
        return dict(ex.map(one, ["drc", "drc_past", *LVS_JOBS]))


def test_kit_drc_clean(runs):
    counts, _seconds, report = runs["drc"]
    assert counts == {}, (counts, str(report))


def test_kit_drc_one_step_past_fails_with_that_rule(runs):
    """Each unit of PAST reports the rule(s) it was moved past and no other; the unmoved one nothing."""
    _counts, _seconds, report, spans = runs["drc_past"]
    rep = rdb.ReportDatabase("")
    rep.load(str(report))
    found = {fault: set() for fault in PAST}
    for item in rep.each_item():
        rule = rep.category_by_id(item.category_id()).name()
        for v in item.each_value():
            shape = v.edge_pair() if v.is_edge_pair() else v.polygon() if v.is_polygon() else v.box()
            x = shape.bbox().center().x / P.DBU
            where = [f for f, (x0, x1) in spans.items() if x0 <= x <= x1]
            found.setdefault(where[0] if where else "outside every unit", set()).add(rule)
    assert found == PAST


def _devices(lvsdb):
    """[(w um, l um, (net a, net b), body net)] of the rppd devices the kit's LVS extracted from the layout."""
    x = db.LayoutVsSchematic()
    x.read(str(lvsdb))
    out = []
    for c in x.netlist().each_circuit():
        for dv in c.each_device():
            cls = dv.device_class()
            if cls.name.lower() != "rppd":
                continue
            nets = [dv.net_for_terminal(t.id()) for t in cls.terminal_definitions()]
            names = [n.expanded_name() if n else "-" for n in nets]
            out.append((round(dv.parameter("w"), 4), round(dv.parameter("l"), 4),
                        tuple(sorted(names[:2])), names[2]))
    return sorted(out)


def test_kit_lvs_matches_with_the_sizes(runs):
    res = runs["match"]
    assert res["ok"], res["reasons"]
    want = sorted((w, l, tuple(sorted(ab)), "VSS") for k, (w, l) in enumerate(SIZES)
                  for ab in ((f"A{k}", f"M{k}"), (f"M{k}", f"B{k}"), (f"C{k}", f"D{k}")))
    assert _devices(res["lvsdb"]) == want


def test_kit_lvs_one_grid_step_wider_fails(runs):
    res = runs["wide"]
    w, l = DAC_SIZES[0]
    assert not res["ok"]
    assert any(x.startswith("device size mismatch") and f"w={w + GRID:.4g}" in x for x in res["reasons"]), \
        res["reasons"]
    assert (round(w + GRID, 4), l, ("C0", "D0"), "VSS") in _devices(res["lvsdb"])


def test_kit_lvs_head_without_contacts_fails(runs):
    """The lone unit's head without contacts: the device is there, its b terminal on a poly net of its own, the
    pin D0 on nothing (only the strict port check says so: the circuit's devices and nets still pair up).
    The shared head without them: the string's two units merge into one of twice the length."""
    lone = runs["cut_lone"]
    assert not lone["ok"]
    assert any("port error" in x and "D0" in x for x in lone["reasons"]), lone["reasons"]
    w, l = DAC_SIZES[0]
    assert [d for d in _devices(lone["lvsdb"]) if "C0" in d[2]][0][2] != ("C0", "D0")
    shared = runs["cut_shared"]
    assert not shared["ok"]
    assert any("device size mismatch" in x for x in shared["reasons"]), shared["reasons"]
    assert any("S0B" in x and "is missing in the layout" in x for x in shared["reasons"]), shared["reasons"]
    assert (w, 2 * l, ("A0", "B0"), "VSS") in _devices(shared["lvsdb"])
