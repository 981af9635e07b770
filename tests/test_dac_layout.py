"""racer_dac's layout generator (cells/racer_dac/layout.py): the string of rppd units and the E and O switch
trees, with the code logic (cells/racer_dac/layout_logic.py) placed beside them, drawn from the example's sizes.

Without a tool: the generator plants no fault, refuses sizes it cannot read, reads the trees off the schematic
(every switch once, its kind draw.py's kind_of), lays its rows out to the NWell and pSD rules it names, puts
every tree node midway between its children, and draws exactly the schematic's string and tree devices (the
as-drawn netlist against `racer netlist`'s reference filtered to them, device for device).

With the kit's tools: the sign-off's DRC of the whole cell (full deck, no density: clean) and LVS of the whole cell
against `racer netlist`'s reference (match, with sizes), read from its records; and, run here, the LVS of the
string and trees drawn alone (logic=False) against the reference filtered to the string's and the trees'
devices, the boundary nets (gate lines, roots, references, supplies) as pins.
"""
import json
import re
from collections import Counter
from pathlib import Path

import pytest

from racer import cells as racer_cells
from racer import lvs
from racer.errors import RacerInputError
from racer.layout.primitives import G, nm, r
from racer.layout.rules import R

from conftest import racer

CELL = racer_cells.get("racer_dac")
dac = CELL.module("layout")

TREE = re.compile(r"^MM[NP][OE]\d")          # the trees' devices in the reference (MMNO1_0a ...)
BOUNDARY = ["VREFP", "VCM", "VREFN", "VDD", "VSS", "O", "E"] + [f"{ln}{b}" for b in range(4, 12) for ln in ("B", "BB")]


def filtered_reference(src, dst, cell="racer_dac"):
    """The reference netlist `src` cut to the string (R*) and the trees (MN/MP O*, E*), the nets where the rest
    met them (BOUNDARY) its pins: what the string and the trees drawn alone must match."""
    text = Path(src).read_text().replace("\n+", " ")
    keep = [ln for ln in text.splitlines() if ln.startswith("R") or TREE.match(ln)]
    Path(dst).write_text("\n".join([f".subckt {cell} {' '.join(BOUNDARY)}", *keep, ".ends", ""]))
    return dst


def _key(line):
    """A device line, names aside: (kind, model, {d, s}, g, b, w, l) or (R, {a, b}, w, l)."""
    t = line.split()
    if t[0].startswith("M"):
        w = float(re.search(r"\bw=([\d.e+-]+)u", line).group(1))
        l = float(re.search(r"\bl=([\d.e+-]+)u", line).group(1))
        return ("M", t[5], tuple(sorted((t[1], t[3]))), t[2], t[4], round(w, 4), round(l, 4))
    w = float(re.search(r"\bw=([\d.e+-]+)", line).group(1)) * 1e6
    l = float(re.search(r"\bl=([\d.e+-]+)", line).group(1)) * 1e6
    return ("R", tuple(sorted((t[1], t[2]))), round(w, 4), round(l, 4))


def _devices(text):
    return Counter(_key(ln) for ln in text.splitlines() if ln[:1] in ("M", "R"))


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """The example's sizes.json and `racer netlist`'s LVS reference of racer_dac, in a build folder of its own."""
    b = tmp_path_factory.mktemp("dac_build")
    p = racer("size", "--example", "--out", b / "sizing", build=b)
    assert p.returncode == 0, p.stderr
    p = racer("netlist", "--cell", "racer_dac", build=b)
    assert p.returncode == 0, p.stderr
    sizes = json.loads((b / "sizing" / "sizes.json").read_text())
    return {"dir": b, "sizes": sizes, "ref": b / "racer_dac" / "netlist" / "racer_dac_lvs.spice"}


@pytest.fixture(scope="module")
def trees(build):
    return dac.build(CELL, build["sizes"], logic=False)


# ------------------------------------------------------------------------------------------------
# without a tool

def test_no_planted_fault_switch(build):
    """The generator draws no fault (its faults are patches on copies, tests/test_dac_layout_faults.py): no FAULTS
    table, no fault parameter, and racer layout refuses --fault for the cell with exit 2."""
    import inspect
    assert not hasattr(dac, "FAULTS") and "fault" not in inspect.signature(dac.build).parameters
    p = racer("layout", "--cell", "racer_dac", "--fault", "string_unit_quarter", "--out", build["dir"] / "x.gds",
              build=build["dir"])
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1, p.stderr


def test_sizes_it_cannot_read_are_refused(build):
    s = json.loads(json.dumps(build["sizes"]))
    del s["cells"]["racer_dac"]["devices"]["sw"]
    with pytest.raises(RacerInputError, match="sw"):
        dac.device_sizes(s)
    s = json.loads(json.dumps(build["sizes"]))
    s["cells"]["racer_dac"]["devices"]["runit"]["w"] = 6.5012e-6
    with pytest.raises(RacerInputError, match="grid"):
        dac.device_sizes(s)
    d = dac.device_sizes(build["sizes"])
    assert d["sw"] == {"wn": 2.2, "ln": 0.45, "wp": 4.4, "lp": 0.4} and d["runit"] == {"w": 6.5, "l": 2.5}


def test_a_string_unit_too_short_for_the_trees_is_refused(build):
    """E's level 0 needs RowFrame.min_pitch between taps: the example's switches at a 0.5 um unit (1.06 um pitch)
    do not fit and the generator says so; a 0.8 um unit (1.36 um, DRC-clean when drawn) is drawn."""
    s = json.loads(json.dumps(build["sizes"]))
    fr = dac.RowFrame(dac.device_sizes(s)["sw"])
    s["cells"]["racer_dac"]["devices"]["runit"]["l"] = R("Rppd.e") * 1e-6
    with pytest.raises(RacerInputError, match="pitch"):
        dac.build(CELL, s, logic=False)
    s["cells"]["racer_dac"]["devices"]["runit"]["l"] = 0.8e-6
    lay = dac.build(CELL, s, logic=False)
    assert nm(lay.info["pitch_um"]) >= fr.min_pitch()


def test_tap_and_gate_line_helpers():
    assert [dac.tap_index(n) for n in ("VREFN", "T1", "VCM", "T255", "VREFP", "O1_0", "E")] == \
        [0, 1, 128, 255, 256, None, None]
    # draw.py's switch a passes when the bit is 0: its nmos on BB, its pmos on B; switch b the other way
    assert [dac.gate_line(s, k) for s in "ab" for k in ("nmos", "pmos")] == ["BB", "B", "B", "BB"]


def test_trees_read_off_the_schematic():
    devs, res, draw = dac.topology()
    sw, rest = dac.tree_switches(devs)
    assert len(res) == 256 and len(devs) == 1334
    by = Counter((s["tree"], s["level"]) for s in sw)
    assert by[("E", 0)] == 256 and all(by[(t, l)] == 2 ** (8 - l) for t in "OE" for l in range(1, 8))
    assert ("O", 0) not in by
    for s in sw:                                  # the kinds are draw.py's kind_of over the taps below
        kinds = {"n": {"nmos"}, "p": {"pmos"}, "tg": {"nmos", "pmos"}}
        if s["level"] == (0 if s["tree"] == "E" else 1):
            t = dac.tap_index(s["child"])
            assert s["kinds"] == kinds[draw.kind_of(t, t)], s["name"]
    assert sum(len(s["devices"]) for s in sw) + len(rest) == 1334


def test_row_frame_keeps_the_well_rules(build):
    fr = dac.RowFrame(dac.device_sizes(build["sizes"])["sw"])
    wn = nm(2.2)
    assert fr.y_p - (fr.y_n + wn) >= r("NW.c1") + r("NW.d1")           # nmos to pmos across the well edge
    assert fr.y_p - (fr.y_n + wn) >= r("pSD.i1") + r("pSD.j1")
    assert fr.nw_bot - (fr.y_n + wn) >= r("NW.d1")
    assert fr.pitch_row - fr.nw_top >= r("NW.f1")                       # the next row's substrate tie
    ys = sorted(fr.tracks.values())
    assert all(b - a - fr.tw >= r("M2.b") for a, b in zip(ys, ys[1:]))
    assert ys[0] - fr.tw // 2 - fr.tap_h >= r("M1.b")
    assert all(v % G == 0 for v in (fr.y_n, fr.y_p, fr.y_v, fr.pitch_row, *ys))


def test_string_and_trees_as_the_schematic(build, trees):
    """Every string and tree device of the reference drawn once, with its nets and sizes; the string's pitch is
    the unit's with shared heads; the boundary nets are the pins of the trees drawn alone."""
    ref = filtered_reference(build["ref"], build["dir"] / "trees_ref.spice")
    assert _devices(trees.spice()) == _devices(Path(ref).read_text())
    assert trees.info["pitch_um"] == pytest.approx(2.5 + 2 * R("Rppd.c") + R("Cnt.a"))
    assert sorted(trees.pins) == sorted(BOUNDARY)
    labels = {t for _, t, _ in trees.geo.pins}
    assert labels == set(BOUNDARY)


def test_whole_cell_pins(build):
    lay = dac.build(CELL, build["sizes"])
    assert {t for _, t, _ in lay.geo.pins} == set(CELL.pins)
    assert lay.pins == CELL.pins


# ------------------------------------------------------------------------------------------------
# the kit's DRC and LVS

@pytest.fixture(scope="module")
def trees_lvs(build, trees, tmp_path_factory):
    """The kit's LVS of the string and the trees drawn alone against the reference cut to them."""
    d = tmp_path_factory.mktemp("dac_runs")
    trees.write(d / "trees.gds")
    return lvs.run_lvs(d / "trees.gds", filtered_reference(build["ref"], d / "trees_ref.spice"), run_dir=d / "lvs_trees")


def _signed_off(signoff, row):
    """The sign-off's record of racer_dac's layout row (its DRC and LVS ran on the whole cell there)."""
    recs = json.loads((signoff["build"] / "racer_dac" / "results" / f"{row.split('_')[0]}.json").read_text())
    recs = recs if isinstance(recs, list) else [recs]
    got = [r for r in recs if r.get("row") == row]
    assert len(got) == 1, (row, recs)
    return got[0]


def test_kit_drc_clean(signoff):
    """The sign-off's kit DRC of the whole cell (full deck, no density) counted 0."""
    rec = _signed_off(signoff, "drc_kit")
    assert rec["value"] == 0, rec


def test_kit_lvs_string_and_trees_match(trees_lvs):
    assert trees_lvs["ok"], trees_lvs["reasons"]


def test_kit_lvs_whole_cell_matches(signoff):
    """The sign-off's kit LVS of the whole cell against racer netlist's reference matched, with the sizes."""
    rec = _signed_off(signoff, "lvs")
    assert rec["value"] == 1, rec
