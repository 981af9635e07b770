"""Hierarchy: a cell that places other cells, in layout (GDS cell instances), in its as-drawn netlist
and its xschem netlists (child .subckt and X lines), through the kit's DRC and LVS and kpex.

The cells are the test library tests/cases/library (tiny_inv; tiny_buf: two tiny_inv in series and
a cmim load), sized by their own sizing.py, drawn by their layout.py and schematic/draw.py. The
functions are called directly (racer.layout.primitives, racer.schematic, racer.drc, racer.lvs,
racer.pex); every tool run has its own folder under tmp_path.
"""
import importlib.util
import os
import re
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from racer import cells, lvs, pex, schematic, spice, xsch
from racer.errors import RacerInputError
from racer.kit import FACTS
from racer.layout import primitives as P
from racer.spec import read_yaml

from conftest import ROOT

LIB = ROOT / "tests" / "cases" / "library"
ORDER = read_yaml(LIB / "library.yaml")["cells"]
LENGTHS = ("w", "l", "wn", "wp", "ln", "lp")
COUNTS = ("ng", "n")


@pytest.fixture(scope="module", autouse=True)
def tiny_library():
    """This module's library is the test library (racer.cells reads $RACER_CELLS), restored after."""
    old = os.environ.get("RACER_CELLS")
    os.environ["RACER_CELLS"] = str(LIB)
    yield LIB
    if old is None:
        os.environ.pop("RACER_CELLS", None)
    else:
        os.environ["RACER_CELLS"] = old


def module(cell, part, lib=LIB):
    """A module of a room of the test library: through the cell interface (sizing, layout), or by path
    for a script of the room (schematic/draw)."""
    if "/" not in part:
        return cells.module(cell, part)
    key = f"racer_test_{cell}_{part.replace('/', '_')}"
    spec = importlib.util.spec_from_file_location(key, lib / cell / f"{part}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def pins(cell, lib=LIB):
    return [q["name"] for q in read_yaml(lib / cell / "spec.yaml")["pins"]]


def cell_of(name):
    return cells.get(name)


def to_tcl(sized):
    """sizes.tcl of the library's sizings: ::racer(<prefix><dev>_<param>), lengths in um, counts whole."""
    lines = ["# sizes of the test library"]
    for cell in ORDER:
        prefix = module(cell, "sizing").TCL_PREFIX
        for dev, par in sized[cell]["devices"].items():
            for k, v in par.items():
                if k in LENGTHS:
                    lines.append(f"set ::racer({prefix}{dev}_{k}) {v * 1e6:.4g}u")
                elif k in COUNTS:
                    lines.append(f"set ::racer({prefix}{dev}_{k}) {int(v)}")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Sizes, sizes.tcl, the GDS and as-drawn netlist of tiny_buf (and of its planted fault), and the
    xschem netlists of tiny_buf."""
    d = tmp_path_factory.mktemp("hier")
    sized = {}
    for cell in ORDER:
        sized[cell] = module(cell, "sizing").size({}, dict(sized), FACTS["ihp-sg13g2"])
    sizes = {"cells": sized}
    (d / "sizes.tcl").write_text(to_tcl(sized))
    gen = module("tiny_buf", "layout")
    out = {"dir": d, "sizes": sizes, "tcl": d / "sizes.tcl"}
    for fault in (None, *gen.FAULTS):
        lay = gen.build(cell_of("tiny_buf"), sizes, fault)
        stem = "tiny_buf" + (f"_{fault}" if fault else "")
        lay.write(d / f"{stem}.gds")
        (d / f"{stem}_drawn.spice").write_text(lay.spice())
        out[fault or "layout"] = lay
    sch = LIB / "tiny_buf" / "schematic" / "tiny_buf.sch"
    children = schematic.hierarchy(sch, LIB)
    out["lvs"], out["sim"] = schematic.write_netlists("tiny_buf", sch, pins("tiny_buf"), d / "sizes.tcl",
                                                      d / "netlist", children=children,
                                                      child_pins={c: pins(c) for c, _, _ in children})
    return out


# ------------------------------------------------------------------------------------------------
# the layout: one child cell, placed twice; its netlist: one child .subckt, two X lines

def test_gds_holds_the_child_once_placed_twice(built):
    ly = db.Layout()
    ly.read(str(built["dir"] / "tiny_buf.gds"))
    assert [c.name for c in ly.top_cells()] == ["tiny_buf"]
    top = ly.cell("tiny_buf")
    insts = list(top.each_inst())
    assert len(insts) == 2 and {ly.cell(i.cell_index).name for i in insts} == {"tiny_inv"}
    assert sorted(i.trans.disp.x for i in insts) == [0, built["layout"].info["pitch"]]
    assert sorted(ly.cell(ci).name for ci in top.called_cells()) == ["tiny_inv"]
    inv = ly.cell("tiny_inv")

    def texts(cell):
        out = set()
        for li in ly.layer_indexes():
            if ly.get_info(li).datatype == P.LABEL_DATATYPE:
                out |= {s.text.string for s in cell.shapes(li).each() if s.is_text()}
        return out

    def pin_shapes(cell):
        return sum(cell.shapes(li).size() for li in ly.layer_indexes() if ly.get_info(li).datatype == P.PIN_DATATYPE)
    assert texts(inv) == {"A", "Y", "VDD", "VSS"} == texts(top)
    assert pin_shapes(inv) == 4 and pin_shapes(top) == 4
    activ = ly.find_layer(*P.LAYERS["Activ"])
    assert inv.shapes(activ).size() > 0 and top.shapes(activ).size() == 0    # the devices are the child's


def test_drawn_netlist_has_the_child_subckt_once(built):
    text = built["layout"].spice()
    heads = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert heads == ["tiny_inv", "tiny_buf"]                 # the child first, once
    top = text[text.index(".subckt tiny_buf"):]
    x = [ln for ln in top.splitlines() if ln.startswith("X")]
    assert x == ["XI1 A MID VDD VSS tiny_inv", "XI2 MID Y VDD VSS tiny_inv"]
    assert re.search(r"^CCL Y VSS cap_cmim w=1\.64u l=1\.64u m=1$", top, re.M)
    inv = text[:text.index(".subckt tiny_buf")]
    assert len(re.findall(r"^M", inv, re.M)) == 2 and not re.search(r"^M", top, re.M)


def test_flat_view_and_bbox(built):
    lay = built["layout"]
    g = lay.flat()
    kinds = sorted(d["kind"] for d in g.devices)
    assert kinds == ["cmim", "nmos", "nmos", "pmos", "pmos"]
    nets = {(d["name"], d["nets"]["g"]) for d in g.devices if d["kind"] == "nmos"}
    assert nets == {("I1_MN", "A"), ("I2_MN", "MID")}
    assert lay.bbox() == g.bbox() and lay.bbox().width() > lay.geo.bbox().width()
    assert [p[1] for p in g.pins] == [p[1] for p in lay.geo.pins]           # the top's pins only


def test_instance_pins_follow_the_transform(built):
    inv = built["layout"].instances[0].child
    parent = P.CellLayout(P.Geo("p"), {}, "p", ["A", "Y", "VDD", "VSS"])
    nets = {p: p for p in inv.pins}
    a = parent.place(inv, "I1", nets, dx=1000, dy=2000)
    b = parent.place(inv, "I2", nets, dx=1000, dy=2000, mirror_x=True)
    _layer, name, box = inv.geo.pins[0]
    assert a.pin(name)[1] == box.moved(1000, 2000)
    assert b.pin(name)[1] == db.Box(-box.right + 1000, box.bottom + 2000, -box.left + 1000, box.top + 2000)
    assert a.ports["Y"][1] == a.pin("Y")[1]


@pytest.mark.parametrize("nets, msg", [
    ({"A": "A", "Y": "Y", "VDD": "VDD"}, "no net for pin"),
    ({"A": "A", "Y": "Y", "VDD": "VDD", "VSS": "VSS", "B": "B"}, "no such pin"),
])
def test_place_needs_every_pin(built, nets, msg):
    inv = built["layout"].instances[0].child
    parent = P.CellLayout(P.Geo("p"), {}, "p", ["A"])
    with pytest.raises(ValueError, match=msg):
        parent.place(inv, "I1", nets)


def test_two_layouts_of_one_name_are_refused(built):
    inv = built["layout"].instances[0].child
    other = P.CellLayout(P.Geo("tiny_inv"), {}, "tiny_inv", list(inv.pins))
    parent = P.CellLayout(P.Geo("p"), {}, "p", ["A"])
    nets = {p: p for p in inv.pins}
    parent.place(inv, "I1", nets)
    parent.place(other, "I2", nets)
    with pytest.raises(ValueError, match="two different layouts of cell tiny_inv"):
        parent.spice()


# ------------------------------------------------------------------------------------------------
# xschem: the child's symbol found, its .subckt written after the parent's


def _blocks(path):
    """{name: text} of each .subckt of a netlist, in file order (racer.spice reads it)."""
    return {s.name: "\n".join(s.lines()) + "\n" for s in spice.read(path).all_subckts()}


def test_xschem_netlists_are_hierarchical(built):
    for path, dev in ((built["lvs"], "M"), (built["sim"], "X")):
        blocks = _blocks(path)
        assert list(blocks) == ["tiny_buf", "tiny_inv"]
        top = blocks["tiny_buf"].splitlines()
        assert [ln for ln in top if ln.startswith("x")] == ["xI1 A MID VDD VSS tiny_inv", "xI2 MID Y VDD VSS tiny_inv"]
        inv = [ln for ln in blocks["tiny_inv"].splitlines() if ln[:1] in ("M", "X")]
        assert inv == [f"{dev}MN Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1",
                       f"{dev}MP Y A VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1"]
    assert "CCL Y VSS cap_cmim w=1.64u l=1.64u m=1" in built["lvs"].read_text()
    assert spice.read(built["sim"]).top().name == "tiny_buf"


def test_xschem_sim_netlist_loads_in_ngspice(built, tmp_path):
    assert pex.loads_in_ngspice(built["sim"], "tiny_buf", keep_dir=tmp_path / "load")


def test_hierarchy_errors(tmp_path):
    lib = tmp_path / "lib"
    for c in ("tiny_inv", "tiny_buf"):
        (lib / c / "schematic").mkdir(parents=True)
        (lib / c / "schematic" / f"{c}.sym").write_text((LIB / c / "schematic" / f"{c}.sym").read_text())
    (lib / "tiny_buf" / "schematic" / "tiny_buf.sch").write_text(
        (LIB / "tiny_buf" / "schematic" / "tiny_buf.sch").read_text())
    with pytest.raises(RacerInputError, match="has no schematic beside it"):
        schematic.hierarchy(lib / "tiny_buf" / "schematic" / "tiny_buf.sch", lib)
    (lib / "tiny_inv" / "schematic" / "tiny_inv.sch").write_text("C {tiny_buf.sym} 0 0 0 0 {name=x1}\n")
    with pytest.raises(RacerInputError, match="tiny_buf -> tiny_inv -> tiny_buf"):
        schematic.hierarchy(lib / "tiny_buf" / "schematic" / "tiny_buf.sch", lib)


def test_missing_symbol_is_an_error(built, tmp_path):
    """A schematic that places a cell xschem cannot find: xschem writes 'IS MISSING', racer says so."""
    sch = tmp_path / "tiny_buf.sch"
    sch.write_text((LIB / "tiny_buf" / "schematic" / "tiny_buf.sch").read_text())
    with pytest.raises(schematic.NetlistError, match="IS MISSING"):
        schematic.write_netlists("tiny_buf", sch, pins("tiny_buf"), built["tcl"], tmp_path / "nl")


def test_child_units_are_expanded(built, tmp_path):
    """A placed cell whose cap names its unit count (units=<key>): the child's .subckt holds the units."""
    lib = tmp_path / "lib"
    for c in ("tiny_inv", "tiny_buf"):
        (lib / c / "schematic").mkdir(parents=True)
        for f in (f"{c}.sym", f"{c}.sch"):
            (lib / c / "schematic" / f).write_text((LIB / c / "schematic" / f).read_text())
    sch = lib / "tiny_buf" / "schematic" / "tiny_buf.sch"
    sch.write_text(sch.read_text().replace("{name=CL ", "{name=CL units=tbuf_cl_n "))
    s = xsch.Sch()
    s.pins([(p, d) for p, d in [("A", "i"), ("Y", "o"), ("VDD", "io"), ("VSS", "io")]])
    s.cell("tiny_buf.sym", "xB", 200, -100, [(p, d) for p, d in [("A", "i"), ("Y", "o"), ("VDD", "io"), ("VSS", "io")]],
           {"A": "A", "Y": "Y", "VDD": "VDD", "VSS": "VSS"})
    (lib / "top" / "schematic").mkdir(parents=True)
    top = lib / "top" / "schematic" / "top.sch"
    s.write(top)
    children = schematic.hierarchy(top, lib)
    assert [c for c, _, _ in children] == ["tiny_inv", "tiny_buf"]
    tcl = tmp_path / "sizes.tcl"
    tcl.write_text(built["tcl"].read_text() + "set ::racer(tbuf_cl_n) 3\n")
    lvs_path, _ = schematic.write_netlists("top", top, ["A", "Y", "VDD", "VSS"], tcl, tmp_path / "nl",
                                           children=children, child_pins={c: pins(c) for c, _, _ in children})
    blocks = _blocks(lvs_path)
    assert list(blocks) == ["top", "tiny_buf", "tiny_inv"]
    assert len(re.findall(r"^C?CL\[\d\] Y VSS cap_cmim", blocks["tiny_buf"], re.M)) == 3   # xschem: CCL[2], CL[1], CL[0]


@pytest.mark.parametrize("cell", ORDER)
def test_committed_drawing_is_what_the_script_draws(tmp_path, cell):
    draw = module(cell, "schematic/draw")
    draw.draw_sch(tmp_path)
    draw.draw_sym(tmp_path)
    for f in (f"{cell}.sch", f"{cell}.sym"):
        assert (tmp_path / f).read_text() == (LIB / cell / "schematic" / f).read_text(), f


def test_sizing_interface():
    facts = FACTS["ihp-sg13g2"]
    inv = module("tiny_inv", "sizing").size({}, {}, facts)
    assert inv["devices"]["mn"] == {"w": facts["hv_w_min"], "l": facts["hv_nmos_l_min"], "ng": 1}
    buf = module("tiny_buf", "sizing").size({}, {"tiny_inv": inv}, facts)
    cl = buf["devices"]["cl"]
    assert cl["w"] == cl["l"] == pytest.approx(1.64e-6) and cl["n"] == 1
    for cell, res in (("tiny_inv", inv), ("tiny_buf", buf)):
        mod = module(cell, "sizing")
        assert set(res) == {"devices", "figures", "feedback"}
        assert all(set(v) >= {"value", "unit", "set_by", "margin", "reason"} for v in mod.sized_figures(res, {}).values())
        assert mod.hand_analysis(res, {})[0].startswith("## " + cell)


# ------------------------------------------------------------------------------------------------
# the kit's tools on the hierarchical layout

@pytest.fixture(scope="module")
def checked(built):
    """LVS of tiny_buf against its as-drawn netlist, and of the planted open (the kit's DRC and the LVS
    against the xschem netlist are the command line's, `cli`); two tools at a time."""
    d = built["dir"]
    gds = d / "tiny_buf.gds"
    jobs = {
        "lvs_drawn": lambda: lvs.run_lvs(gds, d / "tiny_buf_drawn.spice", run_dir=d / "lvs_drawn"),
        "lvs_open": lambda: lvs.run_lvs(d / "tiny_buf_open_between_inverters.gds", built["lvs"],
                                        run_dir=d / "lvs_open"),
    }
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_kit_drc_clean(cli):
    import json
    drc_rec = {r["row"]: r for r in json.loads((cli / "tiny_buf" / "results" / "drc.json").read_text())}
    assert drc_rec["drc_kit"]["value"] == 0 and drc_rec["drc_kit"]["detail"]["per_rule"] == {}


def _circuit_pairs(lvsdb):
    x = db.LayoutVsSchematic()
    x.read(lvsdb)
    return {(cp.first().name.lower() if cp.first() else None, cp.second().name.lower() if cp.second() else None):
            str(cp.status()).split(".")[-1] for cp in x.xref().each_circuit_pair()}


@pytest.mark.parametrize("ref", ["lvs_drawn", "lvs_xschem"])
def test_lvs_matches_per_circuit(checked, cli, ref):
    import json
    if ref == "lvs_xschem":                  # the command line's LVS against the xschem netlist
        rec = json.loads((cli / "tiny_buf" / "results" / "lvs.json").read_text())[0]
        r = {"ok": rec["value"] == 1, "reasons": rec["detail"]["reasons"], "flattened": rec["detail"]["flattened"],
             "lvsdb": rec["detail"]["lvsdb"]}
    else:
        r = checked[ref]
    assert r["ok"], r["reasons"]
    assert r["flattened"] == []
    assert _circuit_pairs(r["lvsdb"]) == {("tiny_buf", "tiny_buf"): "Match", ("tiny_inv", "tiny_inv"): "Match"}


def test_open_between_inverters_fails_lvs(checked):
    r = checked["lvs_open"]
    assert not r["ok"]
    assert "circuit tiny_buf: NoMatch" in r["reasons"]
    assert _circuit_pairs(r["lvsdb"])[("tiny_inv", "tiny_inv")] == "Match"     # the inverters are fine


def test_flattened_cells_are_named(built, tmp_path):
    """A reference without the child's .subckt: the kit's LVS compares flat, run_lvs says which."""
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt tiny_buf A Y VDD VSS\nCCL Y VSS cap_cmim w=1.64u l=1.64u m=1\n.ends\n")
    assert lvs.flattened_cells(built["dir"] / "tiny_buf.gds", "tiny_buf", flat) == ["tiny_inv"]


def test_kpex_extracts_the_hierarchy_flat(cli):
    """kpex gets the cell flattened (pex.flat_copy): its LVS matches the hierarchical reference, the
    netlist has the spec's ports only, every device in one subckt, and it loads in ngspice (the
    command line's `racer pex`)."""
    import json
    rec = json.loads((cli / "tiny_buf" / "results" / "pex.json").read_text())[0]
    info = rec["detail"]
    assert rec["value"] == 1 and info["lvs_match"] is True and info["loads_in_ngspice"]
    assert info["pins"] == pins("tiny_buf") and info["extra_pins"] == [] and info["missing_pins"] == []
    out = cli / "tiny_buf" / "pex" / "tiny_buf_pex.spice"
    blocks = _blocks(out)
    assert list(blocks) == ["tiny_buf"]
    body = blocks["tiny_buf"]
    assert len(re.findall(r"sg13_hv_[np]mos", body)) == 4 and body.count("cap_cmim") == 1
    assert re.search(r"^Cext_\d+ ", body, re.M)


# ------------------------------------------------------------------------------------------------
# every step on the placed cell, through the command line: netlist, layout, DRC, LVS, PEX and a bench

def _racer(*argv, build):
    import subprocess
    import sys
    env = dict(os.environ, RACER_CELLS=str(LIB), RACER_BUILD=str(build))
    return subprocess.run([sys.executable, "-m", "racer.cli", *map(str, argv)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env, cwd=ROOT)


@pytest.fixture(scope="module")
def cli(tmp_path_factory):
    """tiny_buf through every step on the command line, in a build folder of its own."""
    b = tmp_path_factory.mktemp("cli") / "build"
    steps = [["size", "--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "12",
              "--out", b / "sizing"],
             ["netlist", "--cell", "tiny_buf"], ["layout", "--cell", "tiny_buf"], ["drc", "--cell", "tiny_buf"],
             ["lvs", "--cell", "tiny_buf"], ["pex", "--cell", "tiny_buf"],
             ["sim", "--cell", "tiny_buf", "--corner", "tt", "--view", "schematic", "--jobs", "1"],
             ["sim", "--cell", "tiny_buf", "--corner", "tt", "--view", "extracted", "--jobs", "1"]]
    for argv in steps:
        p = _racer(*argv, build=b)
        assert p.returncode == 0, (argv, p.stdout[-2000:], p.stderr[-2000:])
    return b


def test_every_step_takes_a_cell_that_places_another(cli):
    """tiny_buf places tiny_inv twice: `racer netlist` writes both .subckt, `racer layout` both GDS cells,
    the kit's DRC is clean and its LVS matches each inverter as a circuit of its own, kpex extracts it,
    and `racer sim` runs its bench on the schematic view (several .subckt) and on the extracted one."""
    b = cli
    net = spice.read(b / "tiny_buf" / "netlist" / "tiny_buf.spice")
    assert [s.name for s in net.all_subckts()] == ["tiny_buf", "tiny_inv"]
    import json
    res = b / "tiny_buf" / "results"
    lvs_rec = json.loads((res / "lvs.json").read_text())[0]
    assert lvs_rec["value"] == 1 and lvs_rec["detail"]["flattened"] == []
    for view in ("schematic", "extracted"):
        recs = {r["row"]: r for r in json.loads((res / f"sim_{view}_tt.json").read_text())}
        assert recs["follows"]["value"] == 1, recs["follows"]
        assert 0 < recs["y_delay"]["value"] < 5e-9
    # the extracted view is slower than the schematic: the wiring's capacitance
    d = {v: json.loads((res / f"sim_{v}_tt.json").read_text()) for v in ("schematic", "extracted")}
    delay = {v: next(r["value"] for r in d[v] if r["row"] == "y_delay") for v in d}
    assert delay["extracted"] > delay["schematic"]


def test_a_flat_reference_of_a_placed_cell_fails_lvs(built, tmp_path):
    """The kit's LVS would compare the inverters flattened, silently, against a reference without their
    .subckt: RACER's verdict fails it (our own cells are never dissolved nor black boxes)."""
    flat = tmp_path / "flat.spice"
    inv = [ln for ln in built["lvs"].read_text().splitlines() if ln.startswith("M")]
    flat.write_text(".subckt tiny_buf A Y VDD VSS\n"
                    + "\n".join(ln.replace(" Y A ", " MID A ", 1) for ln in inv[:2]) + "\n"
                    + "\n".join(ln.replace(" Y A ", " Y MID ", 1) for ln in inv[:2]) + "\n"
                    + "CCL Y VSS cap_cmim w=1.64u l=1.64u m=1\n.ends\n")
    r = lvs.run_lvs(built["dir"] / "tiny_buf.gds", flat, topcell="tiny_buf", run_dir=tmp_path / "lvs")
    assert r["flattened"] == ["tiny_inv"] and r["ok"] is False
    assert "compared flattened" in r["reasons"][0]
