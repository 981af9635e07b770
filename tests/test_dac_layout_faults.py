"""Deliberate test bugs, each made in a copy: four faults planted into COPIES of racer_dac's signed-off layout
(the sign-off's racer_dac.gds read with klayout.db, flattened, edited and written under pytest's tmp folder),
each shown to fail the kit's check that must catch it (issue 20). Nothing in racer/ or cells/ plants them: the
product's layout and its generator are not touched, and the sign-off's GDS is only read.

The four faults, each its own test, each naming its check:
  1. the MSB segment 5 % small: the top string unit R255 (between tap 255 and VREFP) drawn 5 % narrower across
     its bar (GatPoly and PolyRes cut back from the bar's top over the unit's body, w snapped to the grid): the
     kit's LVS fails with a device-size difference. (The DNL row tolerates such a unit by the design's hand
     analysis, tests/faults/racer_dac/faults.yaml's string_unit_5pct_small; tests/test_dac_faults.py holds that.
     This file shows only that the layout check sees it.)
  2. a spacing cut: a Metal1 finger drawn from the head pad of tap 100 towards the head pad of tap 101 (unit
     R100's two heads, neighbouring pads of the string), ending one grid step (5 nm) nearer to that pad than M1.b:
     the kit's DRC on the whole copy reports M1.b and nothing else. The control: the same finger ending exactly
     M1.b away; the kit's DRC of a crop of that copy round the two pads (every polygon that reaches into the
     window, kept whole) reports nothing, while the same crop of the faulty copy reports M1.b.
  3. one code line opened: D7's Metal3 stub cut across between its label and its Metal3-Metal4 via: LVS fails.
  4. two code lines shorted: a Metal3 bar joining the stubs of D3 and D11, neighbours on the logic's south edge,
     nothing else touched (checked here by geometry): LVS fails.
And the unchanged copy (the same read, flatten and write, no edit) passes LVS, so the failures are the faults'.

The tool runs (LVS about 12 s each, the whole cell's DRC about 65 s, a crop's DRC about 15 s) run side by side in
a thread pool of at most as many workers as this process has cores (os.sched_getaffinity), each in its own
folder under pytest's tmp folder; the fixture prints each run's seconds and the wall time (a record, never a
verdict).
"""
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import klayout.rdb as rdb
import pytest

from racer import drc, lvs
from racer.layout.primitives import LAYERS, LABEL_DATATYPE, PIN_DATATYPE, G, nm, r
from racer.layout.rules import GRID, R

DAC = "racer_dac"
COARSE = 256                 # string units; tap t's shared head at x = t * pitch, VREFN on tap 0, VREFP on tap 256
MSB_UNIT = 255               # fault 1: the top unit, between tap 255 and VREFP
SMALL = 0.95                 # fault 1: its drawn w, as a share of the reference's
CUT_TAP = 100                # fault 2: the head pads of taps 100 and 101 (unit R100's two heads)
FINGER_H = 0.20              # fault 2: the finger's height (um): at least M1.a, below the 0.3 um M1.e calls wide
CROP_MARGIN = (1.0, 3.4)     # fault 2's crop: the window round the two pads (um, x and y), reaching the tie strips
OPEN_PIN = "D7"              # fault 3
SHORT_PINS = ("D3", "D11")   # fault 4: neighbours on the south edge


# ------------------------------------------------------------------------------------------------ the copies

def _copy(src, out, edit=None):
    """A copy of `src` (racer_dac, flattened) written to `out`, with edit(layout, top) applied if given: the
    deliberate test fault. Returns what edit returns (its geometry, for the tests), or {}."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(DAC)
    top.flatten(True)
    info = edit(ly, top) if edit is not None else {}
    ly.write(str(out))
    return info


def _li(ly, name, datatype=0):
    return ly.layer(LAYERS[name][0], datatype)


def _region(ly, top, name, datatype=0):
    return db.Region(top.shapes(_li(ly, name, datatype)))


def _replace(ly, top, name, region, datatype=0):
    li = _li(ly, name, datatype)
    top.shapes(li).clear()
    top.shapes(li).insert(region)


def _labels(ly, top, name):
    """{text: db.Point} of the labels on <name>/25."""
    out = {}
    for s in top.shapes(_li(ly, name, LABEL_DATATYPE)).each():
        if s.is_text():
            out[s.text_string] = s.text_pos
    return out


def _pitch(ly, top):
    """The string's tap pitch (dbu) from the VREFN (tap 0) and VREFP (tap 256) labels."""
    t = _labels(ly, top, "Metal4")
    x0, x1 = t["VREFN"].x, t["VREFP"].x
    assert (x1 - x0) % COARSE == 0
    return (x1 - x0) // COARSE, x0


def _bodies(ly, top):
    """The string units' bodies (PolyRes boxes), by x: unit k is [k] (the dummies carry no PolyRes)."""
    bodies = sorted((p.bbox() for p in _region(ly, top, "PolyRes").merged().each()), key=lambda b: b.left)
    assert len(bodies) == COARSE
    return bodies


def _unit_body(ly, top, k):
    p, x0 = _pitch(ly, top)
    b = _bodies(ly, top)[k]
    assert b.left + b.right == 2 * x0 + (2 * k + 1) * p, (k, b)      # midway between taps k and k + 1
    return b


def _reference_w(netlist, k):
    """Unit R<k>'s w (um) in the reference netlist."""
    m = re.search(rf"^RR{k}\s.*\bw=(\S+)", netlist.read_text(), re.M)
    assert m, f"R{k} not in {netlist}"
    return float(m.group(1)) * 1e6


def narrow_unit(k, w_um):
    """Fault 1: unit k's body drawn at w_um (less than drawn) across the bar: GatPoly and PolyRes cut back from
    the bar's top over the body's length (x between the SalBlock's edges); the heads stay as drawn."""
    def edit(ly, top):
        b = _unit_body(ly, top, k)
        new = nm(w_um)
        assert abs(new * 1e-3 - w_um) < 1e-9 and new < b.height()
        strip = db.Region(db.Box(b.left, b.bottom + new, b.right, b.top))
        for name in ("GatPoly", "PolyRes"):
            _replace(ly, top, name, _region(ly, top, name) - strip)
        return {"body": b, "w_drawn": b.height(), "w_new": new}
    return edit


def _head_pads(ly, top, t):
    """The Metal1 pads of heads t and t + 1 (merged polygons), and the band y range of the finger (body centre)."""
    p, x0 = _pitch(ly, top)
    b = _unit_body(ly, top, t)
    m1 = _region(ly, top, "Metal1").merged()
    cy = b.center().y // G * G
    pads = []
    for tap in (t, t + 1):
        hit = m1.interacting(db.Region(db.Box(x0 + tap * p - 1, cy - 1, x0 + tap * p + 1, cy + 1)))
        assert hit.count() == 1, (tap, hit.count())
        pads.append(next(iter(hit.each())))
    return pads, cy


def finger(t, gap):
    """Fault 2 (gap one grid step under M1.b) and its control (gap exactly M1.b): a Metal1 finger FINGER_H high
    from head pad t's middle towards head pad t + 1, ending `gap` (dbu) from that pad's facing edge."""
    def edit(ly, top):
        (left, right), cy = _head_pads(ly, top, t)
        h = nm(FINGER_H)
        assert h >= r("M1.a")
        lo, hi = cy - h // 2 // G * G, cy - h // 2 // G * G + h
        band = db.Region(db.Box(left.bbox().left, lo, right.bbox().right, hi))
        le = (db.Region(left) & band).bbox().right          # the pads' facing edges at the finger's height
        re_ = (db.Region(right) & band).bbox().left
        box = db.Box(left.bbox().center().x, lo, re_ - gap, hi)
        assert le < box.right < re_
        m1 = _region(ly, top, "Metal1").merged()
        # the finger and M1.b round it reach the two pads and no other Metal1
        near = m1.interacting(db.Region(box.enlarged(r("M1.b"), r("M1.b"))))
        assert sorted(p.bbox().left for p in near.each()) == [left.bbox().left, right.bbox().left]
        top.shapes(_li(ly, "Metal1")).insert(box)
        return {"finger": box, "pads": (left.bbox(), right.bbox()), "gap": gap}
    return edit


def open_line(pin):
    """Fault 3: `pin`'s Metal3 stub (the one holding its label) cut across by a band M3.b high, one grid step below
    its Via3; the pin shape (<Metal3>/2) is cut there too. The piece left holding the label touches no via."""
    def edit(ly, top):
        at = _labels(ly, top, "Metal3")[pin]
        m3 = _region(ly, top, "Metal3").merged()
        stub = m3.interacting(db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
        assert stub.count() == 1
        s = stub.bbox()
        vias = _region(ly, top, "Via3").interacting(stub)
        assert vias.count() >= 1
        v_lo = min(v.bbox().bottom for v in vias.each())
        band = db.Box(s.left, v_lo - G - r("M3.b"), s.right, v_lo - G)
        assert band.bottom > at.y and band.top < v_lo
        # the band crosses this stub alone: no other Metal3 within it
        assert m3.interacting(db.Region(band)).count() == 1
        for dt in (0, PIN_DATATYPE):
            _replace(ly, top, "Metal3", _region(ly, top, "Metal3", dt) - db.Region(band), dt)
        dot = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
        piece = _region(ly, top, "Metal3").merged().interacting(dot)
        assert piece.count() == 1
        assert all(_region(ly, top, v).interacting(piece).is_empty() for v in ("Via2", "Via3"))
        return {"band": band, "stub": s}
    return edit


def short_lines(a, b):
    """Fault 4: a Metal3 bar (M3.a high) at the labels' height from `a`'s stub to `b`'s, neighbours on the south
    edge; it touches those two stubs and no other Metal3."""
    def edit(ly, top):
        labels = _labels(ly, top, "Metal3")
        pa, pb = labels[a], labels[b]
        assert pa.y == pb.y
        between = [n for n, p in labels.items() if p.y == pa.y and min(pa.x, pb.x) < p.x < max(pa.x, pb.x)]
        assert between == [], between                      # no south pin between them: neighbours
        h = r("M3.a")
        bar = db.Box(min(pa.x, pb.x), pa.y - h // 2 // G * G, max(pa.x, pb.x), pa.y - h // 2 // G * G + h)
        m3 = _region(ly, top, "Metal3").merged()
        hit = m3.interacting(db.Region(bar))
        held = sorted(n for n, p in labels.items() if any(q.inside(p) for q in hit.each()))
        assert hit.count() == 2 and held == sorted((a, b)), held
        top.shapes(_li(ly, "Metal3")).insert(bar)
        return {"bar": bar, "labels": labels}
    return edit


def crop(src, out, window, cell="crop"):
    """A small layout of `src` (flat racer_dac) round `window`: on every drawn layer each merged polygon reaching
    into the window, kept whole (no shape is clipped), and every contact inside a kept Activ (so a kept tie strip
    keeps all its contacts); no labels."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(DAC)
    top.flatten(True)
    win = db.Region(window)
    act = _region(ly, top, "Activ").merged().interacting(win)
    res = db.Layout()
    res.dbu = ly.dbu
    c = res.create_cell(cell)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype == LABEL_DATATYPE:
            continue
        reg = db.Region(top.shapes(li))
        if (info.layer, info.datatype) == LAYERS["Cont"]:
            keep = reg.interacting(win) + reg.inside(act)
        else:
            keep = reg.merged().interacting(win)
        c.shapes(res.layer(info)).insert(keep)
    res.write(str(out))
    return out


# ------------------------------------------------------------------------------------------------ the runs

@pytest.fixture(scope="module")
def runs(signoff, tmp_path_factory):
    """Every copy written, every tool run once: LVS of the unchanged copy and of faults 1, 3, 4; DRC of fault 2's
    whole copy and of the two crops (at the rule, one step under it)."""
    base = signoff["build"] / DAC
    gds, net = base / "layout" / f"{DAC}.gds", base / "netlist" / f"{DAC}_lvs.spice"
    assert gds.is_file() and net.is_file(), \
        "the sign-off wrote racer_dac's GDS and LVS netlist:\n" + signoff["out"][-3000:]
    d = tmp_path_factory.mktemp("dac_layout_faults")
    w_ref = _reference_w(net, MSB_UNIT)
    w_small = round(round(SMALL * w_ref / GRID) * GRID, 4)
    step = r("M1.b") - G
    edits = {"unchanged": None, "msb_small": narrow_unit(MSB_UNIT, w_small), "spacing_cut": finger(CUT_TAP, step),
             "spacing_at_rule": finger(CUT_TAP, r("M1.b")), "line_open": open_line(OPEN_PIN),
             "lines_shorted": short_lines(*SHORT_PINS)}
    info = {name: _copy(gds, d / f"{name}.gds", fn) for name, fn in edits.items()}
    (lp, rp), fb = info["spacing_at_rule"]["pads"], info["spacing_at_rule"]["finger"]
    mx, my = nm(CROP_MARGIN[0]), nm(CROP_MARGIN[1])
    window = (lp + rp + fb).enlarged(mx, my)
    for name in ("spacing_cut", "spacing_at_rule"):
        crop(d / f"{name}.gds", d / f"crop_{name}.gds", window)

    jobs = [("drc", "spacing_cut"), ("lvs", "unchanged"), ("lvs", "msb_small"), ("lvs", "line_open"),
            ("lvs", "lines_shorted"), ("crop", "spacing_at_rule"), ("crop", "spacing_cut")]

    def one(job):
        kind, name = job
        t0 = time.monotonic()
        if kind == "lvs":
            out = lvs.run_lvs(d / f"{name}.gds", net, DAC, d / f"lvs_{name}")
        elif kind == "drc":
            out = drc.run_kit_drc(d / f"{name}.gds", DAC, d / f"drc_{name}")
        else:
            out = drc.run_kit_drc(d / f"crop_{name}.gds", "crop", d / f"drc_crop_{name}")
        return job, (out, time.monotonic() - t0)
    t0 = time.monotonic()
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(workers) as ex:
        done = dict(ex.map(one, jobs))
    wall = time.monotonic() - t0
    print(f"\ndac layout faults: {len(jobs)} tool runs on {workers} worker(s) in {wall:.1f} s wall: "
          + ", ".join(f"{k}:{n} {s:.1f} s" for (k, n), (_o, s) in done.items()))
    for (k, n), (o, _s) in done.items():
        if k == "lvs":
            print(f"  lvs {n}: {'match' if o['ok'] else 'FAIL'}"
                  + "".join(f"\n    {x[:200]}" for x in o["reasons"][:6]))
    return {"info": info, "w_ref": w_ref, "w_small": w_small, "window": window,
            **{f"{k}:{n}": o for (k, n), (o, _s) in done.items()}}


def _reasons(res):
    return "\n".join(res["reasons"])


# ------------------------------------------------------------------------------------------------ the tests

def test_unchanged_copy_passes_lvs(runs):
    """The copying itself (read, flatten, write; no edit) keeps the layout matching its reference."""
    res = runs["lvs:unchanged"]
    assert res["ok"] and res["reasons"] == [], _reasons(res)


def test_msb_unit_5pct_narrow_fails_lvs_with_device_size(runs):
    """Fault 1: R255 drawn 5 % narrower. The kit's LVS extracts it at the new w and reports a size difference."""
    info = runs["info"]["msb_small"]
    assert info["w_drawn"] == nm(runs["w_ref"])                         # the sign-off drew it at the reference's w
    assert info["w_new"] == nm(runs["w_small"]) and runs["w_small"] == pytest.approx(SMALL * runs["w_ref"], abs=GRID)
    res = runs["lvs:msb_small"]
    assert not res["ok"]
    size = [x for x in res["reasons"] if "device size mismatch" in x]
    assert size, _reasons(res)
    assert any(f"w={runs['w_small']:.4g}" in x and f"R{MSB_UNIT} (w={runs['w_ref']:.4g}" in x for x in size), \
        _reasons(res)


def test_head_pad_spacing_cut_fails_kit_drc_with_m1b(runs):
    """Fault 2: the finger ends M1.b - 5 nm from the neighbouring head pad: the kit's DRC of the whole copy reports
    M1.b once, there, and nothing else."""
    assert R("M1.b") == pytest.approx(r("M1.b") * 1e-3)                   # the rule is on the grid: no rounding
    info = runs["info"]["spacing_cut"]
    assert info["gap"] == r("M1.b") - G
    counts, _seconds, report = runs["drc:spacing_cut"]
    assert counts == {"M1.b": 1}, (counts, str(report))
    rep = rdb.ReportDatabase("")
    rep.load(str(report))
    item = next(iter(rep.each_item()))
    where = [v.edge_pair().bbox() for v in item.each_value() if v.is_edge_pair()]
    end = info["finger"].right * 1e-3
    gap_box = db.DBox(end, info["finger"].bottom * 1e-3, end + info["gap"] * 1e-3, info["finger"].top * 1e-3)
    assert len(where) == 1 and gap_box.inside(where[0].enlarged(1e-3, 1e-3)), (where, gap_box)


def test_head_pad_spacing_at_rule_is_clean_on_a_crop(runs):
    """Fault 2's control: the same finger ending exactly M1.b from the pad. The kit's DRC runs on a crop round the
    two pads (whole polygons, so the crop itself adds no violation): clean at the rule, M1.b once a step under."""
    assert runs["info"]["spacing_at_rule"]["gap"] == r("M1.b")
    assert runs["info"]["spacing_cut"]["finger"].inside(runs["window"])
    at, _s, report = runs["crop:spacing_at_rule"]
    assert at == {}, (at, str(report))
    cut, _s, report = runs["crop:spacing_cut"]
    assert cut == {"M1.b": 1}, (cut, str(report))


def test_code_line_opened_fails_lvs(runs):
    """Fault 3: D7's stub cut across below its via: the label sits on a piece of its own, the line's logic on a
    net without the name. The kit's LVS fails on the pin: the schematic's D7 has no layout pin (the comparer's
    port check; no device sits on the labelled piece, so the devices and nets alone still pair up)."""
    info = runs["info"]["line_open"]
    assert info["band"].height() == r("M3.b") and info["band"].width() == info["stub"].width()
    res = runs["lvs:line_open"]
    assert not res["ok"]
    assert any(x.startswith("port error") and re.search(rf"\b{OPEN_PIN}\b", x) for x in res["reasons"]), \
        _reasons(res)


def test_two_code_lines_shorted_fails_lvs(runs):
    """Fault 4: D3 and D11 joined by a Metal3 bar (two stubs, nothing else: the edit checks it). The kit's LVS
    fails with the two nets shorted."""
    bar = runs["info"]["lines_shorted"]["bar"]
    assert bar.height() == r("M3.a")
    res = runs["lvs:lines_shorted"]
    assert not res["ok"]
    a, b = SHORT_PINS
    assert any("shorted" in x and re.search(rf"\b{a}\b", x) and re.search(rf"\b{b}\b", x) for x in res["reasons"]), \
        _reasons(res)
