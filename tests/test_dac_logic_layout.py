"""cells/racer_dac/layout_logic.py: the logic part of racer_dac (the MID inverter, the code gates, the line
drivers, the thermometer, the swap and the 32 unit switches) as one flat block, held by the kit's own DRC and
LVS in a test cell.

The test cell `dac_logic` places the block alone and labels its ports (Geo.pin) so that the LVS reads the
boundary nets. The reference is the DAC's own LVS netlist (`racer size --example`, `racer netlist --cell
racer_dac`, in a build folder of the test's own), filtered to this block's devices: every MOS line but the
trees' (MN/MP O<l>_<j><a|b>, E<l>_<j><a|b>), the string's rppd lines left out, the boundary nets made the
subcircuit's pins. Its LVS must match with the sizes; a reference one grid step off in one unit switch's width
must not match. At other sizes (more fingers, other lengths) the kit's DRC (full deck, no density) must find nothing
in the block and its LVS match the block's as-drawn netlist. The block's DRC at the example's sizes is the whole
cell's, racer_dac/drc_kit, which the sign-off runs.
"""
import copy
import importlib.util
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, example_sizes, racer
from racer import drc, lvs
from racer.errors import RacerInputError
from racer.layout.primitives import DBU, CellLayout, Geo

CELL = "racer_dac"
TOP = "dac_logic"
TREE = re.compile(r"^MM[NP][OE]\d+_", re.I)      # the trees' switches in the LVS netlist (xschem adds the M)
N_LOGIC = 302      # MIDB 2, G0..G11 48, drivers 48, swap 8, thermometer 132, unit switches 64
N_MOS, N_RPPD = 1334, 256                         # the whole DAC's reference


def _module():
    spec = importlib.util.spec_from_file_location("racer_dac_layout_logic", ROOT / "cells" / CELL / "layout_logic.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


L = _module()
PINS = L.WEST_NETS + L.SOUTH_NETS + list(L.SUPPLIES)
DEVS = L.topology()


def block_cell(g, name=TOP):
    """The block placed alone in a cell, a label on each of its ports."""
    top = Geo(name)
    top.place(g)
    for net, (layer, box) in g.ports.items():
        top.pin(layer, net, box)
    return CellLayout(top, {}, name, PINS)



def reference(src, dst, subckt=TOP, widen=None):
    """The block's lines of the DAC's LVS netlist `src` as .subckt `subckt` with the boundary nets as pins;
    widen=name adds one grid step to that device's w. Returns the kept device lines."""
    lines = src.read_text().replace("\n+", " ").splitlines()
    mos = [ln for ln in lines if ln[:1] in "Mm"]
    rppd = [ln for ln in lines if ln[:1] in "Rr"]
    keep = [ln for ln in mos if not TREE.match(ln)]
    assert (len(mos), len(rppd), len(keep)) == (N_MOS, N_RPPD, N_LOGIC)
    if widen:
        def wider(ln):
            if ln.split()[0] != widen:
                return ln
            return re.sub(r"\bw=([0-9.]+)u", lambda m: f"w={float(m.group(1)) + 0.005:.4g}u", ln)
        keep = [wider(ln) for ln in keep]
    dst.write_text(f".subckt {subckt} {' '.join(PINS)}\n" + "\n".join(keep) + "\n.ends\n")
    return keep


def _params(ln):
    f = ln.split()
    kv = dict(x.split("=", 1) for x in f[6:] if "=" in x)
    return f[0], f[1:5], f[5], float(kv["w"].rstrip("u")), float(kv["l"].rstrip("u"))


@pytest.fixture(scope="module")
def block():
    return L.logic_block(example_sizes())


@pytest.fixture(scope="module")
def runs(tmp_path_factory, block):
    """The DAC's reference netlist in a build folder of its own; the test cell; the kit's DRC on it and its
    LVS against the filtered reference (and against one with a unit switch a grid step wider)."""
    d = tmp_path_factory.mktemp("dac_logic")
    build = d / "build"
    p = racer("size", "--example", "--out", build / "sizing", build=build)
    assert p.returncode == 0, p.stderr
    p = racer("netlist", "--cell", CELL, build=build)
    assert p.returncode == 0, p.stderr
    src = build / CELL / "netlist" / f"{CELL}_lvs.spice"
    cell = block_cell(block)
    cell.write(d / f"{TOP}.gds")
    keep = reference(src, d / "ref.spice")
    reference(src, d / "wide.spice", widen="MMNU3L")
    other = block_cell(L.logic_block(other_sizes()), "dac_logic_other")
    other.write(d / "other.gds")
    (d / "other.spice").write_text(other.spice())          # as drawn: the device test holds it to the schematic

    def one(job):
        if job.startswith("drc"):
            gds, top = (d / f"{TOP}.gds", TOP) if job == "drc" else (d / "other.gds", other.cell)
            return job, drc.run_kit_drc(gds, top, d / job)
        gds, top = (d / "other.gds", other.cell) if job == "other" else (d / f"{TOP}.gds", TOP)
        return job, lvs.run_lvs(gds, d / f"{job}.spice", top, d / f"lvs_{job}")
    with ThreadPoolExecutor(max(1, min(3, len(os.sched_getaffinity(0))))) as ex:
        out = dict(ex.map(one, ["drc_other", "ref", "wide", "other"]))
    out["keep"] = keep
    return out


# ------------------------------------------------------------------------------------------------
# The block itself (no tool)

def _drawn(g):
    """{device: (kind, {d, s} nets, g, b, l, total w)} of the block, its fingers added up."""
    out = {}
    for dv in g.devices:
        name = dv["name"] if dv["name"] in DEVS else re.sub(r"_\d+$", "", dv["name"])
        n = dv["nets"]
        key = (dv["kind"], frozenset((n["d"], n["s"])), n["g"], n["b"], dv["l"])
        if name in out:
            assert out[name][:5] == key, name
            out[name] = key + (round(out[name][5] + dv["w"], 4),)
        else:
            out[name] = key + (dv["w"],)
    return out


def _want(sizes):
    """{device: (kind, {d, s} nets, g, b, l, total w)} of the schematic's devices at `sizes`."""
    sz = sizes["cells"][CELL]["devices"]
    out = {}
    for name, dv in DEVS.items():
        e = sz[dv["key"][len(L.PREFIX):]]
        pol = dv["kind"][0]
        out[name] = (dv["kind"], frozenset((dv["d"], dv["s"])), dv["g"], dv["b"], round(e[f"l{pol}"] * 1e6, 4),
                     round(e[f"w{pol}"] * 1e6, 4))
    return out


def test_block_holds_the_schematics_devices_with_their_sizes(block):
    assert len(DEVS) == N_LOGIC
    assert _drawn(block) == _want(example_sizes())
    sz = example_sizes()["cells"][CELL]["devices"]
    fingers = [d for d in block.devices if re.match(r"^M[NP]D\d+[AB](_\d+)?$", d["name"])]
    assert len(fingers) == 12 * 2 * (sz["drv"]["ngn"] + sz["drv"]["ngp"])     # the drivers in fingers


def test_ports_on_their_edges(block):
    w, h = (round(v / DBU) for v in block.info["size_um"])
    bb = block.bbox()
    assert bb.left >= 0 and bb.bottom >= 0 and bb.right <= w and bb.top <= h
    assert sorted(block.ports) == sorted(PINS)
    ys = []
    for net in L.WEST_NETS:
        layer, b = block.ports[net]
        assert layer in ("Metal2", "Metal3") and b.left == 0 and b.width() > b.height(), net
        ys.append(b.center().y)
    ys.sort()
    assert all(b - a >= 2.0 / DBU for a, b in zip(ys, ys[1:]))          # the brief's least distance
    xs = []
    for net in L.SOUTH_NETS:
        layer, b = block.ports[net]
        assert layer in ("Metal2", "Metal3") and b.bottom == 0 and b.height() >= b.width(), net
        xs.append(b.center().x)
    xs.sort()
    assert all(b - a >= L.SOUTH_PITCH / DBU for a, b in zip(xs, xs[1:]))
    for net in L.SUPPLIES:
        layer, b = block.ports[net]
        assert layer in ("Metal1", "Metal2") and b.left == 0 and b.right == w, net


def other_sizes():
    """The example's sizing with wider drivers in more fingers and wider, longer gates and switches."""
    s = copy.deepcopy(example_sizes())
    t = s["cells"][CELL]["devices"]
    t["drv"].update(ngn=3, ngp=4, wn=3 * 5e-6, wp=4 * 7.5e-6)
    t["lg"].update(wn=1e-6, wp=2e-6, ln=0.5e-6)
    t["usw"].update(wn=0.5e-6, wp=1e-6)
    t["sw"].update(wn=3e-6, wp=6e-6)
    return s


def test_other_sizes_build():
    """The block follows other sizes (devices and ports); a finger off the grid is bad input."""
    s = other_sizes()
    t = s["cells"][CELL]["devices"]
    g = L.logic_block(s)
    drawn = _drawn(g)
    assert drawn == _want(s)
    assert drawn["MND4A"][5] == 15.0 and drawn["MPD4A"][5] == 30.0 and drawn["MNAG0"][4] == 0.5
    assert sum(1 for d in g.devices if d["name"].startswith("MND4A_")) == 3
    assert sorted(g.ports) == sorted(PINS)
    t["drv"].update(wn=3 * 5e-6 + 5e-9)                 # 5.00167 um a finger: off the grid
    with pytest.raises(RacerInputError, match="off the"):
        L.logic_block(s)


# ------------------------------------------------------------------------------------------------
# The kit's DRC and LVS

def test_reference_is_the_blocks_devices(runs):
    names = {_params(ln)[0] for ln in runs["keep"]}
    assert names == {"M" + n for n in DEVS}


def test_kit_lvs_matches_with_the_sizes(runs):
    res = runs["ref"]
    assert res["ok"], res["reasons"]


def test_kit_lvs_one_grid_step_wider_switch_fails(runs):
    res = runs["wide"]
    w = example_sizes()["cells"][CELL]["devices"]["usw"]["wn"] * 1e6 + 0.005
    assert not res["ok"]
    assert any(x.startswith("device size mismatch") and "MNU3L" in x and f"W={w:.4g}" in x
               for x in res["reasons"]), res["reasons"]


def test_other_sizes_kit_drc_clean_and_lvs_match(runs):
    """At other sizes: the kit's DRC clean, its LVS matching the block's as-drawn netlist (whose devices
    test_other_sizes_build holds to the schematic's)."""
    counts, _seconds, report = runs["drc_other"]
    assert counts == {}, (counts, str(report))
    assert runs["other"]["ok"], runs["other"]["reasons"]
