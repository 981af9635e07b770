"""Just past the limit, on the real tools (issue 17, section 4): a layout or a netlist one grid step (or
one fault) past a limit fails through racer's own command and the kit's own tool; the same thing one
step inside passes.

DRC  the kit's full deck through `racer drc`. One rule of each kind (a width, a spacing, an enclosure,
     an area; DRC_RULES, with where each value was read): a shape one grid step (5 nm) under the rule
     fails with that rule and no other; the same shape at the rule (one grid step inside the failing one)
     and one step further inside passes. Two kit runs: one top cell holds the four failing shapes side
     by side, their violations told apart by where they lie; the other the eight passing ones.
LVS  the kit's LVS through `racer lvs` on the tiny cell of tests/lvs_tiny.py: the nmos W one grid step
     off, its L one grid step off, two pin labels exchanged, an extra device, a missing device, a black
     box (a placed cell with no devices where the reference's subckt holds the pmos) and a placed cell
     the reference has no subckt for: each exits 1 with its reason; the matching drawing exits 0.
PEX  an extracted netlist that does not simulate fails its pex row: `racer pex` runs the real kpex
     through a wrapper (a pex venv of the test's own) that plants one line into kpex's netlist (an
     instance of a subckt defined nowhere; a node with no DC path), so the planted netlist takes the
     row's whole road (canonical form, ngspice load check, the row's record); the wrapper planting
     nothing passes.

Every tool run has its own folder under tmp_path; at most two run at once (fewer on fewer cores).
"""
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

import lvs_tiny
from racer import kit as kitmod
from racer import lvs, pex

from conftest import ROOT
from test_pex import draw_cmim, require_kpex

JOBS = max(1, min(2, len(os.sched_getaffinity(0))))       # tool runs side by side
GRID = 0.005                                               # the kit's manufacturing grid, um
LIB = ROOT / "tests" / "cases" / "library"
DRC_CELL = "tiny_inv"      # a test-library cell whose spec names no RACER layout rule: the kit's deck alone decides


def racer(*argv, env=None):
    return subprocess.run([sys.executable, "-m", "racer.cli", *map(str, argv)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=dict(os.environ, **(env or {})), cwd=ROOT)


def side_by_side(fn, items):
    with ThreadPoolExecutor(JOBS) as ex:
        return dict(zip(items, ex.map(fn, items)))


# ================================================================================================
# DRC

DRC_DIR = "libs.tech/klayout/tech/drc"          # under $PDK_ROOT/ihp-sg13g2
# The rules the just-past shapes sit on, one of each kind; values in um (area um2), read off the kit's
# documentation tables and its rule values (test_drc_values_are_the_kits holds them to both files).
DRC_RULES = {
    "M1.a": {"kind": "width", "value": 0.16, "doc": "docs/main_rules.md",
             "source": "main_rules.md 5.16 'Min. Metal1 width'; sg13g2_tech_default.json M1_a, "
                       "which rule_decks/beol/5_16_metal1.drc checks"},
    "M1.b": {"kind": "space", "value": 0.18, "doc": "docs/main_rules.md",
             "source": "main_rules.md 5.16 'Min. Metal1 space or notch'; sg13g2_tech_default.json M1_b, "
                       "rule_decks/beol/5_16_metal1.drc"},
    "TV1.c": {"kind": "enclosure", "value": 0.10, "doc": "docs/main_rules.md",
              "source": "main_rules.md 5.21 'Min. Metal5 enclosure of TopVia1'; sg13g2_tech_default.json TV1_c, "
                        "rule_decks/beol/5_21_topvia1.drc"},
    "M1.d": {"kind": "area", "value": 0.09, "doc": "docs/extra_rules.md",
             "source": "extra_rules.md 'Min. Metal1 area (um2)'; sg13g2_tech_default.json M1_d; the extra deck "
                       "rule_decks/sg13g2_maximal.drc writes 0.09 into the check itself"},
}
# Rules the shapes keep clear of (not at their limit), from the same files: the TopVia1's one size, and the
# widths above which other rules would take over (the spaced lines are drawn narrower).
DRC_SIDE = {
    "TV1.a": {"value": 0.42, "doc": "docs/main_rules.md",
              "source": "main_rules.md 5.21 'Min. and max. TopVia1 width'; sg13g2_tech_default.json TV1_a"},
    "M1.e_w": {"value": 0.3, "doc": None,
               "source": "sg13g2_tech_default.json M1_e_w: M1.e's wider spacing applies to lines wider than this"},
}
KINDS = ("width", "space", "enclosure", "area")
PITCH = 10.0               # um between structures: far beyond every rule's reach
LINE = 2.0                 # length of the width and spacing lines (area far above M1.d)
SPACED_W = 0.2             # width of the two spaced lines: above M1.a, below M1.e's wide-line width
TM1_OVER = 0.8             # TopMetal1 over the TopVia1, all round: above TV1.d, TopMetal1 above TM1.a


def drc_shapes(rule, step):
    """(layer, (x1, y1, x2, y2) in um) of the rule's structure at the origin, its limited dimension
    `step` grid steps away from the rule's value (negative: under it)."""
    r = DRC_RULES[rule]
    v = r["value"] + step * GRID
    if r["kind"] == "width":                       # one Metal1 line v wide
        return [("Metal1", (0, 0, v, LINE))]
    if r["kind"] == "space":                       # two Metal1 lines v apart
        return [("Metal1", (0, 0, SPACED_W, LINE)), ("Metal1", (SPACED_W + v, 0, 2 * SPACED_W + v, LINE))]
    if r["kind"] == "enclosure":                   # a TopVia1 that Metal5 encloses by v on every side
        via = DRC_SIDE["TV1.a"]["value"]
        return [("TopVia1", (0, 0, via, via)), ("Metal5", (-v, -v, via + v, via + v)),
                ("TopMetal1", (-TM1_OVER, -TM1_OVER, via + TM1_OVER, via + TM1_OVER))]
    if r["kind"] == "area":                        # a Metal1 square of the rule's area, one side `step` steps off
        side = round(r["value"] ** 0.5 / GRID) * GRID
        assert abs(side * side - r["value"]) < 1e-9, f"{rule}: {r['value']} um2 is no square on the grid"
        return [("Metal1", (0, 0, side, side + step * GRID))]
    raise ValueError(r["kind"])


DRC_LAYERS = {"Metal1": (8, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}


def drc_gds(path, top, steps):
    """Write `top`: each rule's structure in its own column (PITCH apart), one row per step in `steps`.
    Returns {(rule, step): its region (um), one PITCH/2 round its shapes}."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    where = {}
    for i, rule in enumerate(sorted(DRC_RULES, key=lambda r: KINDS.index(DRC_RULES[r]["kind"]))):
        for j, step in enumerate(steps):
            x0, y0 = i * PITCH, j * PITCH
            bb = db.DBox()
            for layer, (x1, y1, x2, y2) in drc_shapes(rule, step):
                b = db.DBox(x0 + x1, y0 + y1, x0 + x2, y0 + y2)
                cell.shapes(ly.layer(*DRC_LAYERS[layer])).insert(b)
                bb += b
            where[(rule, step)] = bb.enlarged(PITCH / 2 - 1.0, PITCH / 2 - 1.0)
    ly.write(str(path))
    return where


def lyrdb_items(path):
    """[(category name, bbox in um)] of every item of a KLayout report database."""
    d = rdb.ReportDatabase("")
    d.load(str(path))
    out = []
    for it in d.each_item():
        bb = db.DBox()
        for v in it.each_value():
            if v.is_box():
                bb += v.box()
            for kind in ("edge_pair", "polygon", "edge"):
                if getattr(v, f"is_{kind}")():
                    bb += getattr(v, kind)().bbox()
        out.append((d.category_by_id(it.category_id()).name(), bb))
    return out


@pytest.fixture(scope="module")
def drc_runs(tmp_path_factory):
    """`racer drc` on the failing cell (one step under every rule) and the passing one (at the rule and
    one step inside), side by side."""
    d = tmp_path_factory.mktemp("drc_past")
    cells = {"fail": (-1,), "pass": (0, 1)}

    def one(name):
        gds = d / f"past_{name}.gds"
        where = drc_gds(gds, f"past_{name}", cells[name])
        build = d / f"build_{name}"
        p = racer("drc", "--cell", DRC_CELL, gds, "--topcell", f"past_{name}", "--run-dir", d / f"run_{name}",
                  env={"RACER_BUILD": str(build), "RACER_CELLS": str(LIB)})
        res = build / DRC_CELL / "results" / f"drc_past_{name}.json"
        recs = {r["row"]: r for r in json.loads(res.read_text())} if res.is_file() else {}
        items = lyrdb_items(recs["drc_kit"]["detail"]["report"]) if recs else []
        return {"rc": p.returncode, "out": p.stdout + p.stderr, "where": where, "records": recs, "items": items}
    return side_by_side(one, tuple(cells))


def _doc_value(doc, rule):
    """The value column of `rule`'s row in one of the kit's rule tables (markdown)."""
    text = (kitmod.kit_dir() / DRC_DIR / doc).read_text()
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) >= 3 and cols[0] == rule:
            return float(cols[-1])
    raise AssertionError(f"{rule} has no row in {doc}")


def test_drc_values_are_the_kits():
    """Each value of the table is the kit's: its documentation table and the rule values its deck reads."""
    values = json.loads((kitmod.kit_dir() / DRC_DIR / "rule_decks" / "sg13g2_tech_default.json").read_text())
    values = values["drc_rules"]
    for rule, r in {**DRC_RULES, **DRC_SIDE}.items():
        assert float(values[rule.replace(".", "_")]) == pytest.approx(r["value"], abs=1e-9), rule
        if r["doc"]:
            assert _doc_value(r["doc"], rule) == pytest.approx(r["value"], abs=1e-9), (rule, r["doc"])
    deck = (kitmod.kit_dir() / DRC_DIR / "rule_decks" / "sg13g2_maximal.drc").read_text()
    assert re.search(r'with_area\(\[\["<", 0\.09\.um2\]\]\)\s*end\.\(\)\.output\("M1\.d"', deck)
    assert {r["kind"] for r in DRC_RULES.values()} == set(KINDS)


def test_drc_shapes_on_the_grid():
    """Every drawn coordinate is on the 5 nm grid and the limited dimension is the rule +- one step."""
    for rule in DRC_RULES:
        for step in (-1, 0, 1):
            for _, b in drc_shapes(rule, step):
                assert all(abs(c / GRID - round(c / GRID)) < 1e-6 for c in b), (rule, step, b)


@pytest.mark.parametrize("rule", list(DRC_RULES), ids=[f"{DRC_RULES[r]['kind']}-{r}" for r in DRC_RULES])
def test_drc_one_step_under_fails(drc_runs, rule):
    """A shape one grid step under the rule: `racer drc` exits 1 and reports the rule, at that shape."""
    r = drc_runs["fail"]
    assert r["rc"] == 1, r["out"]
    assert re.search(rf"^\s+{re.escape(rule)}\s+[1-9]\d*\s*$", r["out"], re.M), r["out"]
    assert "racer drc: VIOLATIONS" in r["out"]
    assert r["records"]["drc_kit"]["detail"]["per_rule"].get(rule, 0) >= 1
    mine = r["where"][(rule, -1)]
    hits = [bb for cat, bb in r["items"] if cat == rule]
    assert hits and all(mine.contains(bb.center()) for bb in hits), (rule, hits, mine)
    # and nothing else fires at this shape: its one step under breaks this rule only
    others = [cat for cat, bb in r["items"] if cat != rule and mine.contains(bb.center())]
    assert not others, (rule, others)


def test_drc_one_step_under_breaks_nothing_else(drc_runs):
    """The failing cell's violations are exactly the four rules, each at its own shape."""
    r = drc_runs["fail"]
    assert set(r["records"]["drc_kit"]["detail"]["per_rule"]) == set(DRC_RULES), r["out"]
    assert r["records"]["drc_own"]["value"] == 0


@pytest.mark.parametrize("rule", list(DRC_RULES), ids=[f"{DRC_RULES[r]['kind']}-{r}" for r in DRC_RULES])
def test_drc_at_the_rule_and_one_step_inside_pass(drc_runs, rule):
    """The same shape at the rule and one grid step further inside: `racer drc` exits 0, zero violations."""
    r = drc_runs["pass"]
    assert (rule, 0) in r["where"] and (rule, 1) in r["where"]
    assert r["rc"] == 0, r["out"]
    assert "racer drc: clean" in r["out"]
    assert r["records"]["drc_kit"]["value"] == 0 and r["records"]["drc_kit"]["detail"]["per_rule"] == {}
    assert r["items"] == []


# ================================================================================================
# LVS

LVS_CAUSES = {     # variant: what the first reason says
    "w_step": f"device size mismatch: layout sg13_hv_nmos $1 (L={lvs_tiny.MN_L:g} W={lvs_tiny.MN_W + GRID:g})",
    "l_step": f"device size mismatch: layout sg13_hv_nmos $1 (L={lvs_tiny.MN_L + GRID:g} W={lvs_tiny.MN_W:g})",
    "swapped_pins": "comparer: Port mismatch 'A' vs. 'G'",
    "extra_device": "extra layout device sg13_hv_nmos",
    "missing_device": "schematic device sg13_hv_pmos MP1",
    "black_box": "schematic device sg13_hv_pmos BOX.MP1",        # MP1 inside the reference's XBOX
    "unknown_cell": f"placed cell(s) {lvs_tiny.BOX} compared flattened",
}
assert set(LVS_CAUSES) == set(lvs_tiny.PAST_VARIANTS)


@pytest.fixture(scope="module")
def lvs_runs(tmp_path_factory):
    """`racer lvs` on the matching tiny cell and on each just-past variant (its own GDS, reference, run
    folder and build), two at a time."""
    d = tmp_path_factory.mktemp("lvs_past")

    def one(v):
        gds = lvs_tiny.draw(d / f"tiny_{v}.gds", v)
        net = lvs_tiny.reference(d / f"tiny_{v}.spice", variant=v)
        build = d / f"build_{v}"
        p = racer("lvs", gds, net, "--topcell", "tiny", "--run-dir", d / f"run_{v}", env={"RACER_BUILD": str(build)})
        res = build / "racer_core" / "results" / f"lvs_tiny_{v}.json"
        rec = json.loads(res.read_text())[0] if res.is_file() else None
        return {"rc": p.returncode, "out": p.stdout + p.stderr, "record": rec}
    return side_by_side(one, ("match",) + lvs_tiny.PAST_VARIANTS)


def test_lvs_match_passes(lvs_runs):
    r = lvs_runs["match"]
    assert r["rc"] == 0, r["out"]
    assert "racer lvs: MATCH" in r["out"]
    assert r["record"]["value"] == 1 and r["record"]["detail"]["reasons"] == []


@pytest.mark.parametrize("variant", lvs_tiny.PAST_VARIANTS)
def test_lvs_just_past_fails(lvs_runs, variant):
    """Exit 1, MISMATCH, and the reason that names the fault first."""
    r = lvs_runs[variant]
    assert r["rc"] == 1, r["out"]
    assert "racer lvs: MISMATCH" in r["out"]
    first = next(ln for ln in r["out"].splitlines() if ln.startswith("  - "))
    assert LVS_CAUSES[variant] in first, r["out"]
    assert r["record"]["value"] == 0 and r["record"]["detail"]["reasons"][0] in first


def test_lvs_missing_and_black_box_say_what_is_missing(lvs_runs):
    for v in ("missing_device", "black_box"):
        assert "is missing in the layout" in lvs_runs[v]["out"], lvs_runs[v]["out"]


def test_lvs_unknown_cell_fails_on_racer_guard_alone(lvs_runs):
    """A placed cell the reference has no subckt for, holding the right pmos: the kit's comparison
    flattens it and matches; racer lvs still fails it (no cell of ours is compared dissolved)."""
    r = lvs_runs["unknown_cell"]
    assert lvs.judge_lvsdb(r["record"]["detail"]["lvsdb"]) == (True, [])
    assert r["record"]["detail"]["flattened"] == [lvs_tiny.BOX]
    assert r["rc"] == 1 and r["record"]["detail"]["reasons"][0].startswith("placed cell(s)")


# ================================================================================================
# PEX

PLANTS = {   # name: (line planted before the top subckt's .ENDS, what ngspice's log says of it)
    "none": (None, None),
    "dangling_subckt": ("Xplanted PS VX no_such_subckt", "unknown subckt"),
    "floating_node": ("Cplanted VX nfloat 1f", "singular matrix"),
}


def kpex_wrapper(venv, plant):
    """A pex venv whose kpex runs the real one, then plants `plant` into the netlist it wrote."""
    real = pex.pex_venv() / "bin" / "kpex"
    exe = venv / "bin" / "kpex"
    exe.parent.mkdir(parents=True)
    exe.write_text(f"""#!{sys.executable}
# test_just_past.py: the real kpex, then one line planted into its netlist
import subprocess, sys
argv = sys.argv[1:]
p = subprocess.run([{str(real)!r}] + argv)
plant = {plant!r}
if p.returncode or plant is None or "--out-netlist" not in argv:
    sys.exit(p.returncode)
out = argv[argv.index("--out-netlist") + 1]
text = open(out).read()
i = text.upper().rindex(".ENDS")
open(out, "w").write(text[:i] + plant + "\\n" + text[i:])
""")
    exe.chmod(0o755)
    return venv


@pytest.fixture(scope="module")
def pex_runs(tmp_path_factory):
    """`racer pex` on the one-cmim cell of test_pex.py through each wrapper, two at a time."""
    require_kpex()
    d = tmp_path_factory.mktemp("pex_past")
    gds = draw_cmim(d / "tinycap.gds", 12.0, 8.0)
    ref = d / "tinycap_lvs.spice"
    ref.write_text(".subckt tinycap PS VX\nC1 PS VX cap_cmim w=1.2e-05 l=8e-06 m=1\n.ends tinycap\n")

    def one(name):
        venv = kpex_wrapper(d / f"venv_{name}", PLANTS[name][0])
        build, out = d / f"build_{name}", d / f"out_{name}"
        p = racer("pex", gds, "--schematic", ref, "--topcell", "tinycap", "--out", out,
                  env={"RACER_BUILD": str(build), "RACER_PEX_VENV": str(venv)})
        res = build / "racer_core" / "results" / "pex_tinycap.json"
        rec = json.loads(res.read_text())[0] if res.is_file() else None
        log = out / "tinycap_load" / "load.log"
        return {"rc": p.returncode, "out": p.stdout + p.stderr, "record": rec, "netlist": out / "tinycap_pex.spice",
                "log": log.read_text() if log.is_file() else ""}
    return side_by_side(one, tuple(PLANTS))


def test_pex_unplanted_wrapper_passes(pex_runs):
    """The wrapper itself changes nothing: the row passes."""
    r = pex_runs["none"]
    assert r["rc"] == 0, r["out"]
    assert r["record"]["value"] == 1 and r["record"]["detail"]["loads_in_ngspice"] is True
    assert "planted" not in r["netlist"].read_text().lower()


@pytest.mark.parametrize("plant", [k for k in PLANTS if k != "none"])
def test_pex_netlist_that_does_not_simulate_fails_its_row(pex_runs, plant):
    """Extracted, kpex's LVS matched, but the netlist does not simulate: exit 1 and the row's value 0."""
    line, cause = PLANTS[plant]
    r = pex_runs[plant]
    assert r["rc"] == 1, r["out"]
    assert "does NOT load in ngspice" in r["out"] and "racer pex: FAIL" in r["out"]
    det = r["record"]["detail"]
    assert r["record"]["row"] == "pex" and r["record"]["value"] == 0
    assert det["extracted"] is True and det["lvs_match"] is True and det["loads_in_ngspice"] is False
    name = line.split()[0]
    planted = [ln for ln in r["netlist"].read_text().splitlines() if ln.lower().startswith(name.lower())]
    assert len(planted) == 1, r["netlist"].read_text()        # the planted line reached the row's netlist
    assert cause in r["log"].lower(), r["log"]
    assert pex.loads_in_ngspice(r["netlist"], "tinycap") is False
