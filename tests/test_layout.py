"""racer layout: the generator draws what sizes.json says, labels every pin, stays on the grid,
keeps PS and PR alike towards V_x, and plants each fault where it says. The kit's LVS of the default
example's GDS is the sign-off's: a test here holds the generator's as-drawn netlist to the netlist
that LVS matched, device for device, instead of running the kit's LVS on the same GDS again."""
import json
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from racer import cells as racer_cells
from racer import sizing
from racer.layout import checks, rules
from racer.layout.primitives import LABEL_DATATYPE, LAYERS, PIN_DATATYPE

ROOT = Path(__file__).resolve().parent.parent
CELL = "racer_core"
CORE = racer_cells.get(CELL)
core = CORE.module("layout")                 # the cell's generator, cells/racer_core/layout.py
RULES = CORE.spec["layout_rules"]
EXAMPLE = dict(c_s=100e-15, c_r=103e-15, c_p=1e-12, v_ref=1.65, bits=12)
SHORT, OPEN, WIDE = "short_between_top_plates_of_c_s_and_c_r", "net_opened_in_layout", "key_device_mis_sized"


def devs(sizes):
    """racer_core's devices in a sizes.json dict."""
    return sizes["cells"][CELL]["devices"]


def own(gds):
    return checks.check_gds(gds, CELL, RULES)


def racer(*argv, build):
    env = dict(os.environ, RACER_BUILD=str(build))
    return subprocess.run([sys.executable, "-m", "racer.cli", *map(str, argv)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env, cwd=ROOT)


@pytest.fixture(scope="module")
def sizes():
    return json.loads(sizing.to_json(sizing.size(**EXAMPLE)))


@pytest.fixture(scope="module")
def cells(sizes, tmp_path_factory):
    """The default cell and every fault variant, built once and written to a tmp folder."""
    d = tmp_path_factory.mktemp("layout")
    out = {}
    for fault in (None, *core.FAULTS):
        lay = core.build(CORE, sizes, fault)
        gds = d / f"racer_core{'_' + fault if fault else ''}.gds"
        lay.write(gds)
        out[fault] = (lay, gds)
    return out


def _um(x):
    return round(x * 1e6, 4)


def test_rule_table_matches_the_kit():
    assert rules.kit_mismatches() == []
    assert rules.R("M1.b") == 0.18 and rules.R("MIM.c") == 0.6 and rules.R("Cnt.b") == 0.18
    with pytest.raises(KeyError):
        rules.R("M9.z")


def test_devices_are_the_sizes(sizes, cells):
    lay, _ = cells[None]
    d = devs(sizes)
    drawn = lay.geo.devices
    caps = Counter((x["nets"]["plus"], x["nets"]["minus"], x["w"], x["l"]) for x in drawn if x["kind"] == "cmim")
    u = {k: (_um(d[k]["w"]), _um(d[k]["l"])) for k in ("unit_cs", "unit_cr", "unit_cc", "unit_dummy")}
    assert caps == {("PS", "VX") + u["unit_cs"]: d["unit_cs"]["n"],
                    ("PR", "VX") + u["unit_cr"]: d["unit_cr"]["n"],
                    ("VDAC", "VX") + u["unit_cc"]: d["unit_cc"]["n"],
                    ("VCM", "VSS") + u["unit_dummy"]: core.dummy_count(d["unit_cs"]["n"], d["unit_cr"]["n"],
                                                                       d["unit_cc"]["n"])}
    mos = [x for x in drawn if x["kind"] in ("nmos", "pmos")]
    assert len(mos) == 28
    for x in mos:
        g = x["nets"]["g"]
        ctrl = g[:-2] if g.endswith("_B") else g
        key = "inv" if x["name"].endswith("_inv") else ("s3" if ctrl == "S3" else "s12")
        w, l = ("wn", "ln") if x["kind"] == "nmos" else ("wp", "lp")
        assert (x["w"], x["l"]) == (_um(d[key][w]), _um(d[key][l])), x
        assert x["nets"]["b"] == ("VSS" if x["kind"] == "nmos" else "VDD")
    tg = {(x["nets"]["s"], x["nets"]["d"], x["nets"]["g"]) for x in mos if x["name"].endswith("_tg")}
    for ctrl, a, b in core.SLICES:
        assert (a, b, ctrl) in tg and (a, b, ctrl + "_B") in tg


def test_gds_pins_labels_grid(cells):
    _, gds = cells[None]
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cells()
    assert [c.name for c in top] == ["racer_core"]
    cell = top[0]
    found = {}
    for name, (ln, _) in LAYERS.items():
        li_t = ly.find_layer(ln, LABEL_DATATYPE)
        li_p = ly.find_layer(ln, PIN_DATATYPE)
        if li_t is None:
            continue
        pins = db.Region(cell.begin_shapes_rec(li_p)) if li_p is not None else db.Region()
        drawn = db.Region(cell.begin_shapes_rec(ly.find_layer(ln, 0)))
        for sh in cell.shapes(li_t).each():
            if sh.is_text():
                p = sh.text.position()
                assert pins.interacting(db.Region(db.Box(p, p).enlarged(1))).count() == 1, (name, sh.text.string)
                assert drawn.interacting(db.Region(db.Box(p, p).enlarged(1))).count() >= 1, (name, sh.text.string)
                found.setdefault(sh.text.string, []).append(name)
    assert sorted(found) == sorted(CORE.pins)
    assert all(len(v) == 1 for v in found.values()), found
    # every coordinate on the 5 nm grid
    for li in ly.layer_indexes():
        for sh in cell.shapes(li).each():
            pts = [sh.text.position()] if sh.is_text() else list(sh.polygon.each_point_hull())
            assert all(p.x % 5 == 0 and p.y % 5 == 0 for p in pts), (ly.get_info(li), sh)


def test_own_rules_on_the_generated_cells(cells):
    assert set(core.FAULTS) == set(CORE.faults("layout"))          # the spec's planted faults, by its names
    assert own(cells[None][1]) == []
    for fault in (SHORT, "net_shorted_in_layout"):
        short = own(cells[fault][1])
        assert [v.rule for v in short] == ["centroid"] and "both PS and PR" in short[0].message
    opened = own(cells[OPEN][1])
    assert [v.rule for v in opened] == ["centroid"]
    assert own(cells[WIDE][1]) == []
    assert own(cells["spacing_cut"][1]) == []


def _layer_regions(gds):
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.top_cells()[0]
    return {(i.layer, i.datatype): db.Region(cell.begin_shapes_rec(li)).merged()
            for li, i in ((li, ly.get_info(li)) for li in ly.layer_indexes())}


def test_faults_are_planted_where_they_say(sizes, cells):
    base = _layer_regions(cells[None][1])
    cut = _layer_regions(cells["spacing_cut"][1])
    changed = [k for k in set(base) | set(cut) if (base.get(k, db.Region()) ^ cut.get(k, db.Region())).area() > 0]
    assert changed == [LAYERS["Metal4"]]
    m4 = cut[LAYERS["Metal4"]]
    space = m4.space_check(int(rules.R("M4.b") * 1000))
    assert space.count() >= 1
    # key_device_mis_sized: S3's two transistors four times wider, every other device as drawn
    d = devs(sizes)["s3"]
    wide = {x["name"]: x for x in cells[WIDE][0].geo.devices}
    norm = {x["name"]: x for x in cells[None][0].geo.devices}
    assert wide["MN_S3_tg"]["w"] == pytest.approx(4 * _um(d["wn"]))
    assert wide["MP_S3_tg"]["w"] == pytest.approx(4 * _um(d["wp"]))
    assert all(wide[k]["w"] == norm[k]["w"] for k in norm if k not in ("MN_S3_tg", "MP_S3_tg"))
    # the top-plate short: one TopMetal1 bridge more; the open: one TopMetal1 path less
    tm1 = LAYERS["TopMetal1"]
    short = _layer_regions(cells[SHORT][1])[tm1]
    opened = _layer_regions(cells[OPEN][1])[tm1]
    assert (short - base[tm1]).count() == 1 and (base[tm1] - short).is_empty()
    assert (opened - base[tm1]).is_empty() and not (base[tm1] - opened).is_empty()
    # net_shorted_in_layout is the same bridge (the brief's two names for it): the same drawing
    same = _layer_regions(cells["net_shorted_in_layout"][1])
    whole = _layer_regions(cells[SHORT][1])
    assert set(same) == set(whole) and all((same[k] ^ whole[k]).is_empty() for k in whole)


def test_switched_plates_see_vx_only_through_their_own_units(sizes, cells):
    """Every active unit is a tile: its TopMetal1 plate covers its own V_x Metal5 (the MIM with its
    MIM.c margin), and V_x shows itself to nothing else. So PS, PR and VDAC couple to V_x per unit,
    alike for a C_S and a C_C unit (C_C/C_S keeps its 8 : 4), and PR differs from PS only by C_R's
    larger units:

    - PS's, PR's and VDAC's TopMetal1 overlaps V_x's Metal5 (outside the MIMs) inside their own
      units' tiles only, by exactly the tiles' margin area;
    - no PS, PR or VDAC Metal3/Metal4 lies over V_x, and their TopMetal2 over V_x has TopMetal1
      under it all the way;
    - V_x below Metal5 (its links inside the guard ring) lies under Metal5 or under the VSS Metal4
      collars: from above, nothing of it is in sight."""
    area = check_vx_tiles(cells[None][1], sizes)
    assert area["VDAC"] == 2 * area["PS"]


def check_vx_tiles(gds, sizes):
    """The tile property of test_switched_plates_see_vx_only_through_their_own_units on any GDS of
    the generator (tests/test_layout_sweep.py runs it on other sizes); returns each plate's TopMetal1
    area over V_x's Metal5 outside the MIMs (dbu^2)."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.top_cells()[0]
    nets = checks._Nets(ly, cell)
    l2n = nets.l2n

    def net(name):
        return next(l2n.probe_net(nets.layers[m], p) for m, s, p in nets.texts if s == name)

    def shapes(name, layer):
        return l2n.shapes_of_net(net(name), nets.layers[layer], True).merged()
    vx = shapes("VX", "Metal5")
    mim = checks._region(ly, cell, "MIM")
    tm1 = checks._region(ly, cell, "TopMetal1")
    c = round(rules.R("MIM.c") * 1000)
    d = devs(sizes)
    wl = {k: (round(d[k]["w"] * 1e9), round(d[k]["l"] * 1e9)) for k in ("unit_cs", "unit_cr", "unit_cc")}
    margin = {k: (w + 2 * c) * (l + 2 * c) - w * l for k, (w, l) in wl.items()}
    tiles = db.Region([p.bbox().enlarged(c, c) for p in mim.each()])
    area = {}
    for name in ("PS", "PR", "VDAC"):
        over = (shapes(name, "TopMetal1") & vx) - mim
        area[name] = over.area()
        assert (over - tiles).is_empty(), name
        for m in ("Metal3", "Metal4"):
            assert (shapes(name, m) & vx).is_empty(), (name, m)
        assert ((shapes(name, "TopMetal2") & vx) - tm1).is_empty(), name
    assert area["PS"] == d["unit_cs"]["n"] * margin["unit_cs"]
    assert area["PR"] == d["unit_cr"]["n"] * margin["unit_cr"]
    assert area["VDAC"] == d["unit_cc"]["n"] * margin["unit_cc"]
    ring_m = round((rules.R("MIM.c") + core.RING_GAP + core.RING_W) * 1000)
    ring = db.Region(mim.bbox().enlarged(ring_m, ring_m))
    m5 = checks._region(ly, cell, "Metal5")
    m4_other = checks._region(ly, cell, "Metal4") - shapes("VX", "Metal4")
    below = (shapes("VX", "Metal3") + shapes("VX", "Metal4")) & ring
    assert not below.is_empty()
    assert (below - m5 - m4_other).is_empty()
    return area


def test_cli_layout(tmp_path):
    p = racer("size", "--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "12",
              "--out", tmp_path / "sizing", build=tmp_path)
    assert p.returncode == 0, p.stderr
    p = racer("layout", build=tmp_path)
    assert p.returncode == 0, p.stderr
    assert (tmp_path / "racer_core" / "layout" / "racer_core.gds").is_file()
    p = racer("layout", "--fault", WIDE, build=tmp_path)
    assert p.returncode == 0, p.stderr
    assert (tmp_path / "racer_core" / "layout" / f"racer_core_{WIDE}.gds").is_file()
    out = tmp_path / "x" / "mine.gds"
    assert racer("layout", "--out", out, "--fault", OPEN, build=tmp_path).returncode == 0 and out.is_file()
    for argv in (("--fault", "nope"), ("--fault", "net_open"), ("--fault", "c_c_halved"),
                 ("--sizes", tmp_path / "missing.json"), ("--out", tmp_path / "x.txt")):
        p = racer("layout", *argv, build=tmp_path)
        assert p.returncode == 2 and p.stderr.count("\n") == 1 and "Traceback" not in p.stderr, p.stderr
    bad = tmp_path / "bad.json"
    bad.write_text("{\"devices\": {}}")
    p = racer("layout", "--sizes", bad, build=tmp_path)
    assert p.returncode == 2 and "Traceback" not in p.stderr, p.stderr


def _devices(text):
    """A SPICE netlist's devices as a multiset: (model, terminals by net name, total W, L); a MOS's
    source and drain as an unordered pair (the kit's LVS swaps them freely), sizes in um."""
    out = Counter()
    for line in text.splitlines():
        f = line.split()
        if not f or f[0][0].upper() not in "MC" or f[0].startswith("*"):
            continue
        kv = dict(x.split("=", 1) for x in f if "=" in x)
        num = lambda k: round(float(kv[k].rstrip("u")), 4)
        m = int(kv.get("m", 1))
        if f[0][0].upper() == "M":
            d, g, s, b, model = f[1:6]
            out[(model, tuple(sorted((d.upper(), s.upper()))), g.upper(), b.upper(), num("w") * m, num("l"))] += 1
        else:
            plus, minus, model = f[1:4]
            out[(model, plus.upper(), minus.upper(), num("w"), num("l"))] += m
    return out


def test_layout_matches_its_own_netlist_in_the_kit_lvs(cells, signoff):
    """The kit's LVS pairs the drawn GDS with the devices the generator says it drew. The sign-off ran
    the kit's LVS of this very GDS against xschem's netlist and it matched; the generator's as-drawn
    netlist is that netlist device for device, net by net name: so it is the drawn GDS's too."""
    lay, gds = cells[None]
    built = signoff["cell"]
    lvs = json.loads((built / "results" / "lvs.json").read_text())
    assert [x["value"] for x in lvs] == [1], lvs                      # the sign-off's LVS matched
    # the GDS it matched is the one drawn here, shape for shape
    mine, theirs = _layer_regions(gds), _layer_regions(built / "layout" / f"{CELL}.gds")
    assert set(mine) == set(theirs) and all((mine[k] ^ theirs[k]).is_empty() for k in mine)
    drawn = _devices(lay.spice())
    assert drawn == _devices((built / "layout" / f"{CELL}_drawn.spice").read_text())
    assert drawn == _devices((built / "netlist" / f"{CELL}_lvs.spice").read_text())
    assert sum(drawn.values()) == len(lay.geo.devices)


def _mirror_xor(gds, names, layers):
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.top_cells()[0]
    nets = checks._Nets(ly, cell)
    l2n = nets.l2n

    def shapes(name, layer):
        n = next(l2n.probe_net(nets.layers[m], p) for m, s, p in nets.texts if s == name)
        return l2n.shapes_of_net(n, nets.layers[layer], True).merged()
    ring_m = round((rules.R("MIM.c") + core.RING_GAP + core.RING_W) * 1000)
    ring = db.Region(checks._region(ly, cell, "MIM").bbox().enlarged(ring_m, ring_m))   # the guard ring's extent
    flip = db.Trans(0, True, 0, 0)
    out = {}
    for a, b in names:
        for layer in layers:
            sa, sb = shapes(a, layer) & ring, shapes(b, layer) & ring
            out[(a, b, layer)] = (sa.transformed(flip) ^ sb).area()
    return out


def test_array_wiring_is_mirror_symmetric(cells):
    """Inside the guard ring PR's wiring is PS's mirror image about y = 0 on every layer, and the
    C_C rows mirror each other."""
    xor = _mirror_xor(cells[None][1], [("PS", "PR"), ("VDAC", "VDAC")],
                      ("TopMetal1", "TopMetal2", "Metal5", "Metal4", "Metal3"))
    assert all(v == 0 for v in xor.values()), xor


def test_vx_plate_is_mirror_symmetric_for_equal_units(sizes, tmp_path):
    """With C_R's units drawn at C_S's size the V_x plate (slots included) is its own mirror image;
    with the real sizes it differs only along C_R's larger MIM margins."""
    eq = json.loads(json.dumps(sizes))
    devs(eq)["unit_cr"].update(w=devs(eq)["unit_cs"]["w"], l=devs(eq)["unit_cs"]["l"])
    gds = core.build(CORE, eq).write(tmp_path / "eq.gds")
    xor = _mirror_xor(gds, [("VX", "VX"), ("PS", "PR")], ("Metal5", "TopMetal1"))
    assert all(v == 0 for v in xor.values()), xor


@pytest.mark.parametrize("point", [dict(c_s=20e-15, c_r=20.6e-15, c_p=1e-12, v_ref=1.65, bits=12),
                                   dict(c_s=50e-15, c_r=52e-15, c_p=1e-12, v_ref=1.65, bits=11),
                                   dict(c_s=70e-15, c_r=72.1e-15, c_p=1e-12, v_ref=1.65, bits=12),
                                   dict(c_s=200e-15, c_r=194e-15, c_p=1e-12, v_ref=1.65, bits=12)])
def test_other_sizes_draw_clean(point, tmp_path):
    """Smaller and larger units and other C_C counts: the pitch, plates and V_x tiles follow the sizes,
    C_C takes as many rows as its count needs (dummies fill a short row), every count drawn is the
    sizes' and the floorplan's, and RACER's rules hold (the kit's DRC and LVS of such points:
    tests/test_layout_sweep.py)."""
    s = json.loads(sizing.to_json(sizing.size(**point)))
    d = devs(s)
    lay = core.build(CORE, s)
    gds = lay.write(tmp_path / "c.gds")
    assert own(gds) == []
    caps = Counter((x["nets"]["plus"], x["w"]) for x in lay.geo.devices if x["kind"] == "cmim")
    assert caps == {("PS", _um(d["unit_cs"]["w"])): d["unit_cs"]["n"], ("PR", _um(d["unit_cr"]["w"])): d["unit_cr"]["n"],
                    ("VDAC", _um(d["unit_cc"]["w"])): d["unit_cc"]["n"],
                    ("VCM", _um(d["unit_dummy"]["w"])): core.dummy_count(d["unit_cs"]["n"], d["unit_cr"]["n"],
                                                                         d["unit_cc"]["n"])}
    gr = core.grid(d["unit_cs"]["n"], d["unit_cr"]["n"], d["unit_cc"]["n"])
    assert (lay.info["rows"], lay.info["cols"]) == (gr["rows"], gr["cols"])
    assert lay.info["active_plate_um"] >= _um(d["unit_cr"]["w"]) + 2 * (rules.R("MIM.c") + rules.R("M5.b")) - 1e-9


def test_unsupported_counts_are_bad_input(sizes):
    """Counts the array cannot draw (C_S or C_R other than 4 units, C_C none or beyond CC_MAX), a unit
    too small for a plate's via field, a C_S unit that is not square, a C_R unit far off square, and an
    unknown fault: RacerInputError, one line."""
    from racer.errors import RacerInputError
    bad = [("unit_cc", "n", 0), ("unit_cc", "n", core.CC_MAX + 1), ("unit_cc", "n", core.CC_MAX + 2),
           ("unit_cs", "n", 6), ("unit_cr", "n", 2), ("unit_dummy", "w", 1.5e-6)]
    for dev, key, v in bad:
        s = json.loads(json.dumps(sizes))
        devs(s)[dev][key] = v
        if key == "w":
            devs(s)[dev]["l"] = v
        with pytest.raises(RacerInputError) as e:
            core.build(CORE, s)
        assert "\n" not in str(e.value), (dev, key, v)
    s = json.loads(json.dumps(sizes))
    devs(s)["unit_cs"]["n"] = devs(s)["unit_cr"]["n"] = 6
    with pytest.raises(RacerInputError, match="4 units"):
        core.build(CORE, s)
    with pytest.raises(RacerInputError):
        core.build(CORE, sizes, "no_such_fault")
    for dev, w, l in (("unit_cs", 4.03e-6, 4.05e-6), ("unit_cr", 4.0e-6, 4.4e-6)):
        s = json.loads(json.dumps(sizes))
        devs(s)[dev].update(w=w, l=l)
        with pytest.raises(RacerInputError, match="square"):
            core.build(CORE, s)
    for n_cc in range(1, core.CC_MAX + 1):                 # every count up to CC_MAX draws, odd ones too
        s = json.loads(json.dumps(sizes))
        devs(s)["unit_cc"]["n"] = n_cc
        assert sum(1 for x in core.build(CORE, s).geo.devices if x["nets"].get("plus") == "VDAC") == n_cc


def _odd_sizes(n_cc, point=None):
    s = json.loads(sizing.to_json(sizing.size(**(point or EXAMPLE))))
    devs(s)["unit_cc"]["n"] = n_cc
    return s


@pytest.mark.parametrize("n_cc", [1, 3, 5, 7, 9, 11, 13, 21, 47])
def test_odd_cc_count_is_common_centroid(n_cc, tmp_path):
    """An odd C_C count: its unit centres average to the array's centre (one unit on it, the others in
    pairs about it), as C_S's and C_R's do; the grid is a full rectangle closed by a ring of dummies (every
    slot a unit, every slot on the rim a dummy, the count the schematic is given); C_S / C_R keep their
    rows (S R . R S / R S . S R) about the centre row; RACER's rules hold and V_x shows itself to no
    plate but its own units'."""
    s = _odd_sizes(n_cc)
    lay = core.build(CORE, s)
    units = lay.info["units"]
    pitch = lay.info["pitch_um"]
    for kind in ("C", "S", "R"):
        pts = [(x, y) for k, x, y in units if k == kind]
        assert abs(sum(x for x, _ in pts) / len(pts)) < 1e-9 and abs(sum(y for _, y in pts) / len(pts)) < 1e-9, kind
    assert ("C", 0.0, 0.0) in [(k, round(x, 9), round(y, 9)) for k, x, y in units]      # the centre is C_C's
    cc = sorted((round(x / pitch), round(y / pitch)) for k, x, y in units if k == "C")
    assert cc == sorted((-a, -b) for a, b in cc)                                        # point symmetry
    gr = core.grid(4, 4, n_cc)
    rows, cols = lay.info["rows"], lay.info["cols"]
    assert (rows, cols) == (gr["rows"], gr["cols"]) and cols == 7 and rows % 2 == 1
    assert len(units) == rows * cols
    half_w, half_h = (cols - 1) * pitch / 2, (rows - 1) * pitch / 2
    rim = [k for k, x, y in units if abs(abs(x) - half_w) < 1e-6 or abs(abs(y) - half_h) < 1e-6]
    assert rim == ["D"] * (2 * (rows + cols) - 4)
    assert Counter(k for k, _, _ in units)["D"] == core.dummy_count(4, 4, n_cc)
    sr = {(k, round(x / pitch), round(y / pitch)) for k, x, y in units if k in "SR"}
    assert sr == {("S", -2, 1), ("R", -1, 1), ("R", 1, 1), ("S", 2, 1), ("R", -2, -1), ("S", -1, -1),
                  ("S", 1, -1), ("R", 2, -1)}
    gds = lay.write(tmp_path / "odd.gds")
    assert own(gds) == []
    check_vx_tiles(gds, s)


def test_non_square_cr_unit_draws_as_sized(tmp_path):
    """The 200 / 190 fF sensor at sequence 1: C_R's unit is a rectangle; the generator draws it w x l
    (four MIMs of that outline, netlisted so), C_C's odd count about the centre, RACER's rules hold."""
    point = dict(c_s=200e-15, c_r=190e-15, c_p=2e-12, v_ref=1.65, bits=12, sequence=1, averages_max=64)
    s = json.loads(sizing.to_json(sizing.size(**point)))
    d = devs(s)
    assert d["unit_cr"]["w"] != d["unit_cr"]["l"] and d["unit_cc"]["n"] == 3
    lay = core.build(CORE, s)
    got = Counter((x["nets"]["plus"], x["w"], x["l"]) for x in lay.geo.devices if x["kind"] == "cmim")
    assert got[("PR", _um(d["unit_cr"]["w"]), _um(d["unit_cr"]["l"]))] == 4
    gds = lay.write(tmp_path / "rect.gds")
    ly = db.Layout()
    ly.read(str(gds))
    mims = db.Region(ly.top_cells()[0].begin_shapes_rec(ly.find_layer(*LAYERS["MIM"])))
    w, l = round(d["unit_cr"]["w"] * 1e9), round(d["unit_cr"]["l"] * 1e9)
    assert sum(1 for p in mims.each() if (p.bbox().width(), p.bbox().height()) == (w, l)) == 4
    assert f"cap_cmim w={_um(d['unit_cr']['w']):.4g}u l={_um(d['unit_cr']['l']):.4g}u" in lay.spice()
    assert own(gds) == []
    check_vx_tiles(gds, s)
