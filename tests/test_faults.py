"""Planted faults (spec planted_faults): each must make its check fail.

Each fault runs in its own build folder, seeded with the sign-off's sizes and netlists, so its
records never reach the sign-off's spec table. A fault goes by its name in the spec's planted_faults
(the brief's names), one name at every step.
"""
import json
import shutil

import klayout.db as db
import pytest

from racer import cells
from racer import spec as specmod

from conftest import racer

CELL = "racer_core"


@pytest.fixture(scope="module")
def spec(signoff):
    """racer_core's spec over the sign-off's sizing."""
    return specmod.load(CELL, sizes=signoff["sizing"] / "sizes.json")


def test_every_planted_fault_plants_at_its_steps():
    """The spec's planted faults are the ones each step knows, by the same names: layout.py draws the
    layout's, figures.py (racer sim) and equations.py (racer bench) plant the others."""
    cell = cells.get(CELL)
    assert set(cell.module("layout").FAULTS) == set(cell.faults("layout"))
    assert set(cell.figures.FAULTS) == set(cell.faults("sim"))
    assert set(cell.equations.FAULTS) == set(cell.faults("bench"))


def fault_build(signoff, tmp_path):
    """A build folder with the sign-off's sizes and netlists, for one fault."""
    src = signoff["cell"]
    assert (signoff["sizing"] / "sizes.json").is_file(), "the sign-off did not size the cell:\n" + signoff["out"][-3000:]
    shutil.copytree(signoff["sizing"], tmp_path / "sizing")
    dst = tmp_path / CELL
    dst.mkdir(parents=True)
    shutil.copytree(src / "netlist", dst / "netlist")
    return tmp_path


def records(build, name):
    return json.loads((build / CELL / "results" / f"{name}.json").read_text())


def verdicts(spec, recs, rid):
    r = specmod.row(spec, rid)
    return [specmod.verdict(r, x["value"]) for x in recs if x["row"] == rid]


def layout_fault(build, fault):
    assert fault in cells.get(CELL).faults("layout")
    gds = build / CELL / "layout" / f"{CELL}_{fault}.gds"
    p = racer("layout", "--fault", fault, "--out", gds, build=build)
    assert p.returncode == 0, p.stderr
    assert gds.is_file()
    return gds


def lvs_fails(spec, build, gds, cause):
    p = racer("lvs", gds, build / CELL / "netlist" / f"{CELL}_lvs.spice", build=build)
    assert p.returncode == 1, p.stdout + p.stderr
    recs = records(build, f"lvs_{gds.stem}")          # another file than the cell's own layout
    assert verdicts(spec, recs, "lvs") == ["fail"]
    assert any(cause in x for x in recs[0]["detail"]["reasons"]), recs[0]["detail"]["reasons"]


def test_spacing_cut(spec, signoff, tmp_path):
    b = fault_build(signoff, tmp_path)
    gds = layout_fault(b, "spacing_cut")
    p = racer("drc", gds, build=b)
    assert p.returncode == 1, p.stdout + p.stderr
    rec = {x["row"]: x for x in records(b, f"drc_{gds.stem}")}
    assert rec["drc_kit"]["value"] >= 1 and "M4.b" in rec["drc_kit"]["detail"]["per_rule"]
    assert verdicts(spec, [rec["drc_kit"]], "drc_kit") == ["fail"]
    assert rec["drc_own"]["value"] == 0            # the cut is the kit's to find


def _regions(gds):
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.top_cells()[0]
    return {(i.layer, i.datatype): db.Region(cell.begin_shapes_rec(li)).merged()
            for li, i in ((li, ly.get_info(li)) for li in ly.layer_indexes())}


def test_top_plate_short(spec, signoff, tmp_path):
    """short_between_top_plates_of_c_s_and_c_r fails LVS; net_shorted_in_layout, the brief's other name for
    the same bridge, draws the very same layout (so the one LVS run holds for both)."""
    b = fault_build(signoff, tmp_path)
    gds = layout_fault(b, "short_between_top_plates_of_c_s_and_c_r")
    lvs_fails(spec, b, gds, "PR and PS shorted")
    same, whole = _regions(layout_fault(b, "net_shorted_in_layout")), _regions(gds)
    assert set(same) == set(whole) and all((same[k] ^ whole[k]).is_empty() for k in whole)
    assert spec["planted_faults"]["net_shorted_in_layout"]["check"] == "lvs"


def test_net_open(spec, signoff, tmp_path):
    b = fault_build(signoff, tmp_path)
    lvs_fails(spec, b, layout_fault(b, "net_opened_in_layout"), "open")


def test_s3_wide_layout(spec, signoff, tmp_path):
    b = fault_build(signoff, tmp_path)
    lvs_fails(spec, b, layout_fault(b, "key_device_mis_sized"), "size mismatch")


def sim_fault(spec, signoff, tmp_path, fault, view="schematic", planted=None):
    """The fault's racer sim records at tt: on the schematic the session's run (tests/plant.py, shared with
    tests/test_plant.py), on the extracted view a run of its own."""
    if view == "schematic":
        recs = list(planted.run(CELL, fault)["sim"].values())
        assert recs and all(x["used"]["fault"] == fault for x in recs)
        return recs
    b = fault_build(signoff, tmp_path)
    net = signoff["cell"] / "pex" / f"{CELL}_pex.spice"
    p = racer("sim", "--netlist", net, "--view", view, "--corner", "tt", "--fault", fault, build=b)
    assert p.returncode == 1, p.stdout + p.stderr              # the fault fails a check: exit 1
    recs = [x for f in (b / CELL / "results").glob("*.json") for x in json.loads(f.read_text())]
    assert recs and all(x["used"]["fault"] == fault for x in recs)
    return recs


def _fault_fails(spec, signoff, tmp_path, fault, row="eq1_error", view="schematic", planted=None):
    recs = sim_fault(spec, signoff, tmp_path, fault, view, planted)
    v = verdicts(spec, recs, row)
    assert v and all(x == "fail" for x in v), recs
    return recs


def _fault_eq1(spec, signoff, tmp_path, fault, planted):
    return _fault_fails(spec, signoff, tmp_path, fault, "eq1_error", planted=planted)


def good_eq1(signoff):
    return [x for x in json.loads((signoff["cell"] / "results" / "sim_schematic_tt.json").read_text())
            if x["row"] == "eq1_error"][0]


def test_c_c_halved(spec, signoff, tmp_path, planted):
    recs = _fault_fails(spec, signoff, tmp_path, "c_c_halved", "gain_error", planted=planted)
    row = {x["row"]: x for x in recs}
    good = good_eq1(signoff)
    # half the C_C: the null doubles while the readout still converts with the sizing's ratio
    assert row["gain_error"]["detail"]["c_c"] == pytest.approx(good["detail"]["c_c"] / 2, rel=1e-3)
    assert row["gain_error"]["detail"]["reading_v"] == pytest.approx(2 * good["detail"]["reading_v"], rel=0.01)
    assert row["gain_error"]["value"] == pytest.approx(1.0, abs=0.01)          # the ratio read twice the true
    assert row["reading_error"]["value"] > 2.5e-15                             # about +3 fF: fails too
    assert verdicts(spec, [row["reading_error"]], "reading_error") == ["fail"]
    assert abs(row["eq1_error"]["value"]) < 0.05                               # eq. (1) itself still holds


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_cs_unit_mis_sized(spec, signoff, tmp_path, view, planted):
    """One C_S unit 5 % wider (+2.6 % of C_S): the readout, converting with the sizing's C_C/C_S, reports the
    ratio 2.6 % high against the drawn one, in either view."""
    recs = _fault_fails(spec, signoff, tmp_path, "c_s_unit_mis_sized", "gain_error", view, planted)
    row = {x["row"]: x for x in recs}
    d = row["gain_error"]["detail"]
    u = json.loads((signoff["sizing"] / "sizes.json").read_text())["cells"][CELL]["devices"]["unit_cs"]
    grown = 1.5e-3 * u["w"] * u["l"] * (1.05 - 1) + 4e-11 * u["l"] * (1.05 - 1) * 2   # the kit's formula
    expect = d["c_s"] / (d["c_s"] - grown) - 1                      # C_S (with the fault) over C_S as sized
    assert row["gain_error"]["value"] == pytest.approx(expect, rel=0.05)
    assert abs(row["eq1_error"]["value"]) < 0.05


def test_dac_sign(spec, signoff, tmp_path, planted):
    recs = _fault_eq1(spec, signoff, tmp_path, "dac_read_with_wrong_sign", planted)
    e = [x for x in recs if x["row"] == "eq1_error"][0]
    assert e["detail"]["reading_v"] == pytest.approx(-good_eq1(signoff)["detail"]["reading_v"], rel=0.01)
    assert e["value"] < -10                         # read as -3 fF: about -60 LSB


def test_s3_wide_nocal(spec, signoff, tmp_path, planted):
    recs = _fault_eq1(spec, signoff, tmp_path, "s3_four_times_wider_with_calibration_off", planted)
    e = [x for x in recs if x["row"] == "eq1_error"][0]
    assert e["detail"]["calibration_subtracted"] is False
    inj = [x for x in recs if x["row"] == "s3_injection"][0]["value"]
    good = [x for x in json.loads((signoff["cell"] / "results" / "sim_schematic_tt.json").read_text())
            if x["row"] == "s3_injection"][0]["value"]
    assert abs(inj) > 3 * abs(good)                 # four times the switch, several times the charge
