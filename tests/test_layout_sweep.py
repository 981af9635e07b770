"""racer_core at any size: for C_S from 20 to 200 fF (C_R = 1.03 C_S) the road from the sizing to the
layout: `racer size`, `racer netlist`, `racer layout` and RACER's own rules at every point; the kit's
full DRC deck (`racer drc`: 0 and 0) and the kit's LVS (`racer lvs`: match) at the points that each draw
something no other point (nor the sign-off's default example) draws: a row pattern of C_C, a count, a
unit size (KIT_POINTS says which and why). More points force C_C counts the sizing does not give in
this range (3 units each side, the point-image case with a partial row, at a large unit; 24 each side,
six rows, at the smallest unit; one unit each side; and the odd counts' centre row alone: one unit at
the largest unit, three at the smallest).

The points run in parallel, one thread each (a thread waits on its tools, each tool runs one
process), as many at a time as this process may use cores. Per point the DRC and LVS wall seconds
go to `layout_sweep/summary.json` under $RACER_BUILD (or a tmp folder), a record, not a verdict.

The layout-only checks (every C_C count from 1 to 48, common centroids, mirror or point images) run
in-process on the generator and take a few seconds.
"""
import json
import math
import os
import re
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from racer import cells as racer_cells
from racer import sizing
from racer.errors import RacerInputError
from racer.layout import checks, rules

from conftest import racer
from test_layout import check_vx_tiles

CELL = "racer_core"
CORE = racer_cells.get(CELL)
core = CORE.module("layout")                 # cells/racer_core/layout.py: build, grid, dummy_count, cc_rows
RULES = CORE.spec["layout_rules"]
RATIO = 1.03                     # C_R / C_S (its inverse where C_R would leave the envelope's 200 fF)


def cr_ff(cs_ff):
    """C_R for a point: 3 % above C_S, or 3 % below it at the envelope's top (racer.sizing.ENVELOPE)."""
    return round(cs_ff * RATIO if cs_ff * RATIO <= 200 else cs_ff * (2 - RATIO), 4)
BASE = dict(c_p=1e-12, v_ref=1.65, bits=12)

# (label, C_S in fF, forced C_C unit count or None for the sizing's own)
POINTS = [("cs20", 20, None), ("cs30", 30, None), ("cs50", 50, None), ("cs70", 70, None),
          ("cs150", 150, None), ("cs200", 200, None),
          ("cs150_cc6", 150, 6), ("cs20_cc48", 20, 48), ("cs70_cc2", 70, 2),
          ("cs200_cc1", 200, 1), ("cs20_cc3", 20, 3)]

# The points the kit's DRC and LVS run at, each for what no other point draws. The sign-off draws the
# default example (C_S 100 fF, unit 4.03 um, C_C 8: one full row each side, mirror images, S3 0.85 um).
# C_C's rows each side (core.cc_rows), an odd count's centre row (core.cc_centre) and the unit at each
# point (sizing of this kit; C_R's unit a rectangle where that brings the drawn pair closer):
#   cs20   1.77 um, 41: a centre row of 5, then a 2-unit row over four full rows each side, mirrors
#   cs30   2.18 um, 27: a centre row of 5, then a 3-unit row over two full rows, point images
#   cs50   2.83 um, 16: two full rows, mirrors      -> within cs20_cc48's pattern (full mirrored rows)
#   cs70   3.36 um, 11: a centre row of 5, then one 3-unit row each side, point images
#   cs150  4.95 um,  5: a centre row of 5 alone      -> within cs20's, cs30's and cs70's centre rows
#   cs200  5.72 um,  4: a 2-unit row, mirrors: the largest unit (C_R 194 fF: 206 fF would leave the envelope)
#   cs150_cc6 4.95 um, 6: a 3-unit row, point images (the only even count's partial row of three)
#   cs20_cc48 1.77 um, 48: six full rows, mirrors: CC_MAX, the tallest array, the smallest unit (S3 0.75 um)
#   cs70_cc2  3.36 um, 2: one unit each side, point images (the only even count's 1-unit row)
#   cs200_cc1 5.72 um, 1: one unit alone at the centre (V_x joined to it under the dummies): the fewest
#   cs20_cc3  1.77 um, 3: a centre row of 3 and no other C_C row: the shortest array, the smallest unit
# test_kit_points_cover_every_row_pattern holds this list against the sweep's counts.
KIT_POINTS = ("cs20", "cs30", "cs70", "cs200", "cs150_cc6", "cs20_cc48", "cs70_cc2", "cs200_cc1", "cs20_cc3")


def _fmt(x):
    return f"{x:g}"


def _base(tmp_path_factory):
    b = os.environ.get("RACER_BUILD")
    return (Path(b) if b else tmp_path_factory.mktemp("build")) / "layout_sweep"


def _force_cc(sizing_dir, n_cc):
    """Rewrite the C_C unit count of a sizing (sizes.json and sizes.tcl alike): a count the sizing
    does not give at this unit size, to draw a row pattern the sweep would not reach otherwise."""
    sj = sizing_dir / "sizes.json"
    s = json.loads(sj.read_text())
    s["cells"][CELL]["devices"]["unit_cc"]["n"] = n_cc
    sj.write_text(json.dumps(s, indent=1))
    st = sizing_dir / "sizes.tcl"
    text, n = re.subn(r"(set ::racer\(unit_cc_n\)) \d+", rf"\g<1> {n_cc}", st.read_text())
    assert n == 1, "sizes.tcl has no unit_cc_n"
    st.write_text(text)


def _run_point(base, label, cs_ff, n_cc):
    """One point of the sweep in its own build folder; returns what the tests check."""
    b = base / label
    b.mkdir(parents=True, exist_ok=True)
    out = {"label": label, "cs_fF": cs_ff, "cr_fF": cr_ff(cs_ff), "steps": {}}

    def step(name, *argv):
        t = time.monotonic()
        p = racer(*argv, build=b)
        out["steps"][name] = {"rc": p.returncode, "seconds": round(time.monotonic() - t, 2),
                              "out": (p.stdout + p.stderr)[-3000:]}
        return p.returncode == 0

    sz, net, gds = b / "sizing", b / "netlist", b / "layout" / f"{CELL}.gds"
    ok = step("size", "size", "--cs", f"{_fmt(cs_ff)}f", "--cr", f"{_fmt(out['cr_fF'])}f", "--cp", "1p",
              "--vref", "1.65", "--bits", "12", "--out", sz)
    if ok and n_cc is not None:
        _force_cc(sz, n_cc)
    ok = ok and step("netlist", "netlist", "--sizes-tcl", sz / "sizes.tcl", "--out", net)
    ok = ok and step("layout", "layout", "--sizes", sz / "sizes.json", "--out", gds)
    if ok and label in KIT_POINTS:
        step("drc", "drc", gds, "--run-dir", b / "drc")
        step("lvs", "lvs", gds, net / f"{CELL}_lvs.spice", "--run-dir", b / "lvs")
    if ok:
        out["own"] = [f"{v.rule}: {v.message}" for v in checks.check_gds(gds, CELL, RULES)]
    out["build"] = str(b)
    out["gds"] = str(gds)
    if (sz / "sizes.json").is_file():
        d = json.loads((sz / "sizes.json").read_text())["cells"][CELL]["devices"]
        out["n_cc"] = d["unit_cc"]["n"]
        out["unit_um"] = round(d["unit_cs"]["w"] * 1e6, 4)
    res = b / CELL / "results"
    for name in ("drc", "lvs"):
        f = res / f"{name}_{gds.stem}.json"
        if f.is_file():
            out[name] = {x["row"]: x["value"] for x in json.loads(f.read_text())}
    return out


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    base = _base(tmp_path_factory)
    base.mkdir(parents=True, exist_ok=True)
    workers = max(1, min(len(POINTS), len(os.sched_getaffinity(0))))
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda p: _run_point(base, *p), POINTS))
    wall = round(time.monotonic() - t0, 1)
    summary = {"workers": workers, "wall_seconds": wall, "points": [
        {k: r.get(k) for k in ("label", "cs_fF", "cr_fF", "unit_um", "n_cc", "drc", "lvs")}
        | {f"{s}_seconds": r["steps"].get(s, {}).get("seconds") for s in ("drc", "lvs")}
        for r in results]}
    (base / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return {r["label"]: r for r in results}


@pytest.mark.parametrize("label", [p[0] for p in POINTS])
def test_point_draws_and_keeps_racers_rules(sweep, label):
    """Every point: sized, netlisted and drawn, and RACER's own rules hold on its layout."""
    r = sweep[label]
    for name in ("size", "netlist", "layout"):
        s = r["steps"].get(name)
        assert s is not None and s["rc"] == 0, f"{label}: racer {name} failed:\n" + (s or {}).get("out", "not run")
    assert r["own"] == [], r["own"]


@pytest.mark.parametrize("label", KIT_POINTS)
def test_point_signs_off(sweep, label):
    """The kit's full DRC deck and LVS at the points that each draw something new (KIT_POINTS)."""
    r = sweep[label]
    for name in ("size", "netlist", "layout", "drc", "lvs"):
        s = r["steps"].get(name)
        assert s is not None and s["rc"] == 0, f"{label}: racer {name} failed:\n" + (s or {}).get("out", "not run")
    assert r["drc"] == {"drc_kit": 0, "drc_own": 0}, r["drc"]
    assert r["lvs"] == {"lvs": 1}, r["lvs"]


def test_kit_points_cover_every_row_pattern(sweep):
    """Each kind of C_C row the sweep draws (a partial row of 1, 2 or 3 units, full rows, mirror or point
    images, one row or several), the smallest and the largest unit and the fewest and most C_C units are
    drawn at a point the kit's DRC and LVS run at (or at the sign-off's default example); and each kit
    point draws one that no other kit point draws."""
    def kinds(r):
        """The features of a point's C_C rows: an odd count's centre row (of how many units); its first row
        each side (partial, of how many units, or full), whether it has a full row, mirror or point image,
        one row or several (an odd count's rows are their own features: they skip the middle column)."""
        rows, mirror = core.cc_rows(r["n_cc"])
        odd = ("odd",) if r["n_cc"] % 2 else ()
        out = {("centre", len(core.cc_centre(r["n_cc"])))} if odd else set()
        if not rows:
            return out
        lens = [len(x) for x in rows]
        out |= {odd + (("partial", lens[0]) if lens[0] < 4 else ("full",)),
                odd + ("mirror" if mirror else "point", len(rows) > 1)}
        out |= {odd + ("full",)} if any(n == 4 for n in lens) else set()
        return out
    kit = {lab: sweep[lab] for lab in KIT_POINTS}
    example = {("full",), ("mirror", False)}                   # the sign-off's default example: 8 = one full row
    covered = set().union(example, *(kinds(r) for r in kit.values()))
    for lab, r in sweep.items():
        assert kinds(r) <= covered, (lab, kinds(r) - covered)
    units = [r["unit_um"] for r in sweep.values()]
    counts = [r["n_cc"] for r in sweep.values()]
    assert min(units) in [r["unit_um"] for r in kit.values()] and max(units) in [r["unit_um"] for r in kit.values()]
    assert min(counts) in [r["n_cc"] for r in kit.values()] and max(counts) in [r["n_cc"] for r in kit.values()]
    for lab, r in kit.items():
        others = set().union(example, *(kinds(x) for k, x in kit.items() if k != lab))
        extremes = {min(units), max(units)} & {r["unit_um"]} or {min(counts), max(counts)} & {r["n_cc"]}
        assert kinds(r) - others or extremes, f"{lab} draws nothing another kit point does not"


@pytest.mark.parametrize("label", [p[0] for p in POINTS])
def test_point_netlist_follows_the_sizes(sweep, label):
    """xschem's LVS netlist holds sizes.tcl's unit counts and the generator's dummy count, as drawn."""
    r = sweep[label]
    b = Path(r["build"])
    d = json.loads((b / "sizing" / "sizes.json").read_text())["cells"][CELL]["devices"]
    forced = dict((p[0], p[2]) for p in POINTS)[label]
    if forced is not None:
        assert d["unit_cc"]["n"] == forced
    tcl = dict(re.findall(r"set ::racer\((\w+)\) (\S+)", (b / "sizing" / "sizes.tcl").read_text()))
    for k in ("unit_cs", "unit_cr", "unit_cc"):
        assert int(tcl[f"{k}_n"]) == d[k]["n"]
    um = lambda v: f"{round(v * 1e6, 4):g}u"
    want = Counter({("PS", "VX", um(d["unit_cs"]["w"])): d["unit_cs"]["n"],
                    ("PR", "VX", um(d["unit_cr"]["w"])): d["unit_cr"]["n"],
                    ("VDAC", "VX", um(d["unit_cc"]["w"])): d["unit_cc"]["n"],
                    ("VCM", "VSS", um(d["unit_dummy"]["w"])): core.dummy_count(d["unit_cs"]["n"], d["unit_cr"]["n"],
                                                                               d["unit_cc"]["n"])})
    for name in (b / "netlist" / f"{CELL}_lvs.spice", b / "layout" / f"{CELL}_drawn.spice"):
        got = Counter()
        for line in name.read_text().splitlines():
            f = line.split()
            if len(f) >= 5 and f[0][:1].upper() == "C" and "cap_cmim" in f:
                w = next(x.split("=")[1] for x in f if x.startswith("w="))
                got[(f[1].upper(), f[2].upper(), f"{float(w.rstrip('u')):g}u")] += 1
        assert got == want, (name.name, got, want)


def test_sweep_covers_the_row_patterns(sweep):
    """Between them the points draw C_C in one row and in several rows each side, as mirror images
    and as point images, with partial rows; C_S from 20 to 200 fF."""
    n = {lab: r["n_cc"] for lab, r in sweep.items()}
    pats = {lab: core.cc_rows(v) for lab, v in n.items()}
    assert any(len(rows) == 1 for rows, _ in pats.values()) and any(len(rows) >= 5 for rows, _ in pats.values())
    assert any(m for _, m in pats.values()) and any(not m for _, m in pats.values())
    assert any(rows and len(rows[0]) < 4 for rows, _ in pats.values())
    assert {len(core.cc_centre(v)) for v in n.values()} >= {0, 1, 3, 5}          # odd counts' centre rows too
    cs = [r["cs_fF"] for r in sweep.values()]
    assert min(cs) <= 20 and max(cs) >= 200 and len({c for c in cs}) >= 5


# ---------------------------------------------------------------------------------------------
# layout only (in-process, fast)

def _sizes(cs_ff, n_cc=None):
    s = json.loads(sizing.to_json(sizing.size(c_s=cs_ff * 1e-15, c_r=cr_ff(cs_ff) * 1e-15, **BASE)))
    if n_cc is not None:
        s["cells"][CELL]["devices"]["unit_cc"]["n"] = n_cc
    return s


def _centroid(units, kind):
    pts = [(x, y) for k, x, y in units if k == kind]
    return sum(x for x, _ in pts) / len(pts), sum(y for _, y in pts) / len(pts)


def _net_shapes_xor(gds, net, layers, trans, band=0, inside=False):
    """Each layer's area of `net` (inside the guard ring; outside the band |y| < band um, or with
    `inside` inside it only) that `trans` does not map onto itself."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.top_cells()[0]
    nets = checks._Nets(ly, cell)
    n = next(nets.l2n.probe_net(nets.layers[m], p) for m, s, p in nets.texts if s == net)
    m = round((rules.R("MIM.c") + core.RING_GAP + core.RING_W) * 1000)
    ring = db.Region(checks._region(ly, cell, "MIM").bbox().enlarged(m, m))
    if band:
        b = round(band * 1000)
        cut = db.Region(db.Box(ring.bbox().left, -b, ring.bbox().right, b))
        ring = ring & cut if inside else ring - cut
    out = {}
    for layer in layers:
        sh = nets.l2n.shapes_of_net(n, nets.layers[layer], True).merged() & ring
        out[layer] = (sh.transformed(trans) ^ sh).area()
    return out


@pytest.mark.parametrize("cs_ff, n_cc", [(20, n) for n in range(1, 49)] + [(200, n) for n in (1, 2, 3, 4, 6, 7, 10, 26,
                                                                                               47, 48)])
def test_every_cc_count_draws_clean(cs_ff, n_cc, tmp_path):
    """Every C_C count from 1 to 48, at the smallest and the largest unit: the counts drawn are the
    sizes and the floorplan's, RACER's rules hold, C_C's units share the array's centre with C_S and
    C_R, and C_C's wiring is its own mirror image about y = 0 (or its own point image where a row holds
    an odd count); an odd count's centre row (on y = 0, out to the left) is its own mirror image about
    y = 0, and its rows above and below mirror or point-image each other as an even count's do."""
    s = _sizes(cs_ff, n_cc)
    lay = core.build(CORE, s)
    caps = Counter(d["nets"]["plus"] for d in lay.geo.devices if d["kind"] == "cmim")
    assert caps == {"PS": 4, "PR": 4, "VDAC": n_cc, "VCM": core.dummy_count(4, 4, n_cc)}
    gds = lay.write(tmp_path / "c.gds")
    assert checks.check_gds(gds, CELL, RULES) == []
    units = lay.info["units"]
    for kind in ("C", "S", "R"):
        cx, cy = _centroid(units, kind)
        assert abs(cx) < 1e-6 and abs(cy) < 1e-6, (kind, cx, cy)
    rows, mirror = core.cc_rows(n_cc)
    centre = len(core.cc_centre(n_cc))
    assert centre == (min(n_cc, 5) if n_cc % 2 else 0) and lay.info["cc_centre"] == centre
    assert lay.info["cc_rows_each_side"] == len(rows) == math.ceil((n_cc - centre) / 8)
    assert sum(map(len, rows)) * 2 + centre == n_cc
    flip = db.Trans(0, True, 0, 0) if mirror else db.Trans(2, False, 0, 0)
    band = lay.info["pitch_um"] / 2 if centre else 0
    xor = _net_shapes_xor(gds, "VDAC", ("TopMetal1", "TopMetal2"), flip, band)
    assert all(v == 0 for v in xor.values()), xor
    if centre:
        xor = _net_shapes_xor(gds, "VDAC", ("TopMetal1", "TopMetal2"), db.Trans(0, True, 0, 0), band, inside=True)
        assert all(v == 0 for v in xor.values()), xor


@pytest.mark.parametrize("cs_ff, n_cc", [(20, None), (30, None), (70, None), (200, None), (150, 6), (70, 2),
                                         (150, None), (200, 1), (20, 3)])
def test_vx_seen_only_through_own_units(cs_ff, n_cc, tmp_path):
    """The V_x tile scheme at other sizes and counts: PS, PR and VDAC see V_x through their own units'
    tiles only, by exactly their margin areas, and V_x's links stay hidden under VSS."""
    s = _sizes(cs_ff, n_cc)
    check_vx_tiles(core.build(CORE, s).write(tmp_path / "c.gds"), s)


@pytest.mark.parametrize("cs_ff", [20, 200])
def test_faults_plant_at_other_sizes(cs_ff, tmp_path):
    """The planted faults draw at any size; RACER's rules see the top-plate short and the open."""
    s = _sizes(cs_ff)
    assert set(core.FAULTS) == set(CORE.faults("layout"))             # the spec's names, one name everywhere
    seen = ("short_between_top_plates_of_c_s_and_c_r", "net_shorted_in_layout", "net_opened_in_layout")
    for fault in core.FAULTS:
        v = checks.check_gds(core.build(CORE, s, fault).write(tmp_path / f"{fault}.gds"), CELL, RULES)
        assert [x.rule for x in v] == (["centroid"] if fault in seen else []), (fault, v)


@pytest.mark.parametrize("n_cc", [0, 49, 50, 64])
def test_counts_outside_the_array_are_bad_input(n_cc):
    with pytest.raises(RacerInputError) as e:
        core.build(CORE, _sizes(100, n_cc))
    assert "\n" not in str(e.value)


def test_cli_refuses_a_count_it_cannot_draw(tmp_path):
    """`racer layout` on a C_C count beyond the array: one line on stderr, exit 2, no GDS."""
    s = _sizes(100, core.CC_MAX + 2)
    (tmp_path / "sizes.json").write_text(json.dumps(s))
    gds = tmp_path / "x.gds"
    p = racer("layout", "--sizes", tmp_path / "sizes.json", "--out", gds, build=tmp_path)
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and "Traceback" not in p.stderr, p.stderr
    assert f"1 to {core.CC_MAX}" in p.stderr and not gds.exists()
