"""racer bench: the equation benches against the hand figures, their gates, planted faults and bad input.

The runs of every bench on the default sizing (schematic netlist) are the sign-off's (`racer bench` at
the short form's corners, in the session's build folder): not run again here. The planted faults run
only the benches of the rows they fail (tests/plant.py, once a session, shared with tests/test_plant.py),
in a build folder of their own seeded with the sign-off's sizing and netlist. Independent references: the sizing's own hand figures in sizes.json (eq. 1 drawn, eq. 3, delta, C_total / C_C,
the eq. 9 bar, kT/C), the spec's limits, and a rerun of a written folder by hand (`ngspice -b`).
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import example_sizes
from plant import runs_of
from racer import bench as benchmod
from racer import cells
from racer import kit as kitmod
from racer import spec as specmod

ROOT = Path(__file__).resolve().parent.parent
CELL = "racer_core"
EQ = cells.get(CELL).equations               # cells/racer_core/benches/equations.py
SPEC = specmod.load(CELL, sizes=example_sizes())      # limits over the default example's sizing (the sign-off's)
BENCH_ROWS = [r for r in SPEC["rows"] if r.get("measured_by") == "racer bench"]
ROWS = {r["id"] for r in BENCH_ROWS}
SHORT = specmod.form_corners(SPEC, "short")          # tt, ss_hot, ff_cold


def racer(*argv, build, env=None):
    e = dict(os.environ, RACER_BUILD=str(build), **(env or {}))
    return subprocess.run([sys.executable, "-m", "racer.cli", *map(str, argv)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=e, cwd=ROOT)


def results(build, name):
    return {r["row"]: r for r in json.loads((build / CELL / "results" / f"{name}.json").read_text())}


@pytest.fixture(scope="module")
def build(signoff):
    """The sign-off's `racer bench` on the schematic view: its records, its log, its bench folders."""
    base = signoff["build"]
    log = base / "signoff_logs" / f"{CELL}_bench_schematic.txt"
    assert log.is_file(), "the sign-off did not run racer bench:\n" + signoff["out"][-3000:]
    sizes = json.loads((base / "sizing" / "sizes.json").read_text())
    return {"base": base, "out": log.read_text(), "sizes": sizes, "rows": results(base, "bench_schematic_tt"),
            "corners": {c: results(base, f"bench_schematic_{c}") for c in SHORT}}


# ------------------------------------------------------------------------------------ the spec rows

def test_every_bench_row_is_in_the_spec_with_its_reason_and_back():
    assert ROWS == set(EQ.UNITS)
    for r in BENCH_ROWS:
        assert r["kind"] == "check" and len(r.get("reason", "")) > 80, r["id"]
        assert "schematic" in r["views"], r["id"]
        assert {"min", "max"} <= set(r["limit"]), r["id"]
        assert r["bench"] and set(r["bench"]) <= set(EQ.EQUATIONS), r["id"]      # it names its bench(es)
    for eq in EQ.EQUATIONS:                                                      # and each bench has rows
        assert benchmod.eq_rows(SPEC, eq), eq
    assert {rid for eq in EQ.EQUATIONS for rid in benchmod.eq_rows(SPEC, eq)} == ROWS


def _edges():
    out = []
    for r in BENCH_ROWS:
        for side in ("min", "max"):
            lim = float(r["limit"][side])
            step = max(abs(lim), 1e-30) * 1e-6
            out += [(r["id"], lim, "pass"), (r["id"], lim + (-step if side == "min" else step), "fail"),
                    (r["id"], lim + (step if side == "min" else -step), "pass")]
    return out


@pytest.mark.parametrize("rid, value, expected", _edges())
def test_the_judge_passes_at_each_limit_and_fails_just_past_it(rid, value, expected):
    assert specmod.verdict(specmod.row(SPEC, rid), value) == expected


@pytest.mark.parametrize("rid", [r["id"] for r in BENCH_ROWS])
def test_limits_catch_a_factor_of_two_a_swapped_sign_and_a_missing_value(rid):
    r = specmod.row(SPEC, rid)
    lo, hi = float(r["limit"]["min"]), float(r["limit"]["max"])
    if EQ.UNITS[rid][1] == "ratio":                          # simulated / hand: 1 is the hand figure
        assert lo <= 1 <= hi
        for bad in (2.0, 0.5, -1.0):
            assert specmod.verdict(r, bad) == "fail", (rid, bad)
    else:                                                     # an error or a sensitivity about 0
        assert lo < 0 < hi
    assert specmod.verdict(r, None) == "fail" and specmod.verdict(r, float("nan")) == "fail"


# ------------------------------------------------------------------------------- the real run at tt

def test_every_bench_passes_at_tt_on_the_default_sizing(build):
    """Every row of every bench at each corner of the short form (eq7, eq8 and eq9's too, no longer tt
    only), judged against the spec over the sign-off's sizing, the deck's own verdict agreeing."""
    spec = specmod.load(CELL, sizes=build["sizes"])
    assert spec["sizing"] == SPEC["sizing"]                          # the sign-off sized the default example
    for c, rows in build["corners"].items():
        assert set(rows) == ROWS, c
        for rid, rec in rows.items():
            assert rec["corner"] == c and rec["view"] == "schematic"
            assert specmod.verdict(specmod.row(spec, rid), rec["value"]) == "pass", (c, rid, rec["value"])
            assert rec["detail"]["deck_verdict"] == "pass", (c, rid)           # the deck's own line agrees
            assert rec["used"]["limit"] == specmod.row(spec, rid)["limit"]
            assert rec["used"]["sequence"] == build["sizes"]["sequence"]["number"]
            assert (rec["used"]["sizing"], rec["used"]["tool"], rec["used"]["form"]) == (
                spec["sizing"], "racer bench", "short"), (c, rid)


def test_the_table_names_each_row_hand_figure_and_stand_in(build):
    out = build["out"]
    for rid in ROWS:
        for c in SHORT:
            assert re.search(rf"^eq\d+\s+{rid}\s+{c}\s", out, re.M), (rid, c)
    assert "DAC: ideal source until the DAC issue" in out
    assert "preamp: ideal VCVS until racer_comp" in out
    assert re.search(r"eq\. \(9\) error bar \(tt\): dC/C_S read [\d.]+ % \+- [\d.]+ %", out)


def test_hand_figures_are_the_sizings(build):
    """The hand column against sizes.json's own figures (tt is the sizing's corner)."""
    s, rows = build["sizes"], build["rows"]

    def hand(rid):
        return rows[rid]["detail"]["hand_figure"]
    g = s["sequence"]["gain"] if "sequence" in s else 2
    assert hand("eq1_null_ratio") == pytest.approx(g * 1.65 * (s["c_r_drawn"] - s["c_s_drawn"]) / s["c_c"], rel=1e-9)
    if "v_dac_eq1_drawn" in s:
        assert hand("eq1_null_ratio") == pytest.approx(s["v_dac_eq1_drawn"], rel=1e-9)
    assert hand("eq4_delta_ratio") == pytest.approx(s["delta"], rel=1e-9)
    assert hand("eq3_vx_ratio") == pytest.approx(s["delta"] * s["lsb_v"] / 2, rel=1e-9)
    assert hand("eq6_vos_ratio") == pytest.approx(s["c_total"] / s["c_c"], rel=1e-9)
    assert hand("eq10_vx_noise") == pytest.approx(s["ktc_vx"], rel=1e-6)
    assert hand("eq9_error_bar") == pytest.approx(2 * s["lsb_v"] / (abs(g) * 1.65) * s["c_c"] / s["c_s_drawn"],
                                                  rel=1e-9)
    if "eq9_ratio_error" in s:
        assert hand("eq9_error_bar") == pytest.approx(s["eq9_ratio_error"], rel=1e-9)
    assert hand("eq5_vos_gain") == 0.0
    # eq5's hand is -Q_S3 / C_C: the charge its ammeter integrated over the sizing's C_C (not the same run's
    # V_x step times C_total / C_C, which made the row a ratio of deltas)
    d = rows["eq5_cal_ratio"]["detail"]
    assert hand("eq5_cal_ratio") == pytest.approx(-d["q_s3"] / s["c_c"], rel=1e-9)
    assert d["vos"] == pytest.approx(s.get("options", {}).get("vos", EQ.VOS_DEFAULT))


def test_figures_against_the_physics(build):
    s, rows = build["sizes"], build["rows"]
    lsb = s["lsb_v"]
    # eq. (1): charge conservation, to far below an LSB
    d1 = rows["eq1_null_ratio"]["detail"]
    assert abs(d1["error_lsb"]) < 0.01
    assert abs(d1["calibration_residual_lsb"]) < 0.01 and abs(d1["measurement_residual_lsb"]) < 0.01
    # eq. (3): both half-LSB steps move V_x by delta lsb / 2, in opposite directions
    d3 = rows["eq3_vx_ratio"]["detail"]
    assert d3["vx_error_plus"] > 0 > d3["vx_error_minus"]
    assert d3["plus_ratio"] == pytest.approx(d3["minus_ratio"], rel=1e-3)
    # eq. (4): delta is the same up and down (linear caps)
    d4 = rows["eq4_delta_ratio"]["detail"]
    assert d4["delta_up"] == pytest.approx(d4["delta_down"], rel=1e-4)
    # eq. (5): Q_S3 measured twice at each corner, S3's current integrated and the sizing's C_total times
    # V_x's step to the DAC step, within 0.5 % (the junctions on V_x); the same sign
    for c, by_row in build["corners"].items():
        d5 = by_row["eq5_cal_ratio"]["detail"]
        assert d5["q_s3"] == pytest.approx(d5["q_s3_from_step"], rel=5e-3), (c, d5["q_s3"], d5["q_s3_from_step"])
    # eq. (5) closed loop: V_os barely moves the calibration; eq. (6) open loop: by C_total / C_C
    assert abs(rows["eq5_vos_gain"]["value"]) < s["c_total"] / s["c_c"] / 50          # 50x below the open loop
    assert rows["eq6_vos_ratio"]["detail"]["simulated"] > 0.9 * s["c_total"] / s["c_c"]
    # eq. (7), (8): SAR codes are whole LSBs, and the two readings agree with eq. (1) within +-4 dV
    for rid in ("eq7_meas_error", "eq8_ratio"):
        d = rows[rid]["detail"]
        assert d["code_cal"] == int(d["code_cal"]) and d["code_meas"] == int(d["code_meas"])
        assert abs(d["v_dac_cal"] - rows["eq5_cal_ratio"]["detail"]["hand_figure"]) <= lsb * 1.001   # +-2 dV
    assert abs(rows["eq7_meas_error"]["detail"]["v_dac_meas"] - d1["reading"]) <= 2 * lsb
    # eq. (10): V_x's noise is at least the frozen charge's; both near kT/C
    assert rows["eq10_vx_noise"]["detail"]["simulated"] >= rows["eq10_frozen_noise"]["detail"]["simulated"]


def test_folders_can_be_rerun_by_hand(build, tmp_path):
    bdir = build["base"] / CELL / "bench"
    for eq in EQ.EQUATIONS:
        f = bdir / f"{eq}_tt_schematic"
        for name in ("deck.spice", "dut.spice", ".spiceinit", "limits.txt", "meas.txt", "ngspice.log"):
            assert (f / name).is_file(), (eq, name)
        init = (f / ".spiceinit").read_text()
        assert "set num_threads=1" in init and "psp103.osdi" in init
        deck = (f / "deck.spice").read_text()
        assert "{" not in deck and "}" not in deck and "written by racer bench" in deck
        assert ".include dut.spice" in deck
        lim = (f / "limits.txt").read_text()
        for rid in benchmod.eq_rows(SPEC, eq):
            assert re.search(rf"^{rid} \| ", lim, re.M), (eq, rid)
    # a designer's rerun of one folder, copied elsewhere: the same measures and the PASS line
    src = bdir / "eq4_tt_schematic"
    dst = tmp_path / "eq4"
    shutil.copytree(src, dst)
    for stale in ("meas.txt", "ngspice.log"):
        (dst / stale).unlink()
    p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=dst, capture_output=True, text=True,
                       env=kitmod.tool_env(), stdin=subprocess.DEVNULL)
    assert "racer bench: eq4_delta_ratio = " in p.stdout and " PASS, limit " in p.stdout
    assert (dst / "meas.txt").read_text() == (src / "meas.txt").read_text()


def test_templates_type_no_number():
    """Numbers come from the spec, the library's corners, sizes.json and equations.py: none in the templates."""
    for eq in EQ.EQUATIONS:
        for part in ("deck.spice", "measures.spice"):
            p = ROOT / "cells" / CELL / "benches" / eq / part
            code = "\n".join("" if ln.lstrip().startswith("*") else ln for ln in p.read_text().splitlines())
            code = re.sub(r"\{[^}]*\}|set numdgt=\d+", "", code)
            assert set(re.findall(r"(?<![\w.])\d+(?:\.\d+)?(?:e-?\d+)?", code)) <= {"0", "1", "2"}, p


def test_write_only_writes_the_folders_and_runs_nothing(build, tmp_path):
    base = tmp_path / "wb"
    shutil.copytree(build["base"] / "sizing", base / "sizing")
    shutil.copytree(build["base"] / CELL / "netlist", base / CELL / "netlist")
    p = racer("bench", "--write-only", "--eq", "eq1,eq10", "--corner", "tt,ss_hot", build=base)
    assert p.returncode == 0, p.stderr
    folders = sorted(x.name for x in (base / CELL / "bench").iterdir())
    assert folders == sorted(f"{e}_{c}_schematic" for e in ("eq1", "eq10") for c in ("tt", "ss_hot"))
    for f in folders:
        assert not (base / CELL / "bench" / f / "meas.txt").exists()
    assert not (base / CELL / "results").exists()
    # ss_hot: its corner's libraries and temperature
    deck = (base / CELL / "bench" / "eq10_ss_hot_schematic" / "deck.spice").read_text()
    c = specmod.corner(SPEC, "ss_hot")
    assert f".lib cornerMOShv.lib {c['mos']}" in deck and f".temp {c['temp']:g}" in deck


@pytest.mark.parametrize("form", ["short", "long"])
def test_the_default_plan_runs_each_bench_at_its_rows_corners(form):
    """Without --corner each bench runs at its rows' corners within the form: the short form's three,
    the long form's every corner (eq7, eq8 and eq9 included)."""
    runs = benchmod.plan(None, SPEC, list(EQ.EQUATIONS), form)
    for eq in EQ.EQUATIONS:
        want = {c for r in benchmod.eq_rows(SPEC, eq).values() for c in specmod.row_corners(SPEC, r, form)}
        assert {c for c, x in runs if x == eq} == want, eq
        assert want == set(specmod.form_corners(SPEC, form)), eq
    assert set(specmod.form_corners(SPEC, "short")) == {"tt", "ss_hot", "ff_cold"}
    assert specmod.form_corners(SPEC, "long") == list(SPEC["corners"])


# ------------------------------------------------------------------------------------------ faults

@pytest.mark.parametrize("fault, eqs, must_fail", [
    ("dac_read_with_wrong_sign", "eq1,eq4,eq5,eq7,eq8", ("eq1_null_ratio", "eq4_delta_ratio", "eq5_cal_ratio",
                                                         "eq7_meas_error", "eq8_ratio", "eq9_error_bar")),
    ("c_c_halved", "eq1,eq4,eq5", ("eq1_null_ratio", "eq4_delta_ratio", "eq5_cal_ratio")),
    ("s3_four_times_wider_with_calibration_off", "eq1", ("eq1_null_ratio",)),
    ("c_s_unit_mis_sized", "eq1", ("eq1_null_ratio",)),
])
def test_a_planted_fault_is_seen(build, planted, fault, eqs, must_fail):
    """At tt, the benches of the rows the fault fails (tests/plant.py: the session's run, shared with
    tests/test_plant.py, in a build folder of its own seeded with the sign-off's sizing and netlist)."""
    assert fault in cells.get(CELL).faults("bench")          # the spec plants it at this step
    assert set(eqs.split(",")) <= set(runs_of(SPEC, fault)["bench"])      # the run holds these benches
    recs = planted.run(CELL, fault)["bench"]
    for rid in must_fail:
        assert specmod.verdict(specmod.row(SPEC, rid), recs[rid]["value"]) == "fail", (fault, rid, recs[rid]["value"])
        assert recs[rid]["used"]["fault"] == fault
    if fault == "dac_read_with_wrong_sign":               # the sign swapped: eq. (1) and delta read negative
        assert recs["eq1_null_ratio"]["value"] == pytest.approx(-1, rel=1e-3)
        assert recs["eq4_delta_ratio"]["value"] == pytest.approx(-1, rel=2e-3)
        assert recs["eq5_cal_ratio"]["value"] == pytest.approx(-1, rel=5e-3)
    if fault == "c_c_halved":
        assert recs["eq1_null_ratio"]["value"] == pytest.approx(2, rel=1e-3)
        assert recs["eq5_cal_ratio"]["value"] == pytest.approx(2, rel=5e-3)      # Q_S3 stays, C_C halves
    # the fault's records never reach the table: the good run's records are untouched
    good = [r for rows in build["corners"].values() for r in rows.values()]
    spec = specmod.load(CELL, sizes=build["sizes"])
    lines, _ = specmod.evaluate(spec, good + list(recs.values()))
    assert not [ln for ln in lines if ln["row"] in ROWS and ln["verdict"] in specmod.BAD]


# --------------------------------------------------------------------------------------- bad input

def _bad_cases(j):
    sizes = json.loads((j.parent / "sizing" / "sizes.json").read_text())
    bad_seq = dict(sizes, sequence={"number": 4, "levels": [0, -1, -1, 0], "gain": 1})
    (j / "seq4.json").write_text(json.dumps(bad_seq))
    (j / "vos0.json").write_text(json.dumps(dict(sizes, options=dict(sizes.get("options", {}), vos=0))))
    (j / "bits.json").write_text(json.dumps(dict(sizes, inputs=dict(sizes["inputs"], bits=12.5))))
    (j / "object.json").write_text('{"kit": "ihp-sg13g2"}\n')
    (j / "folder").mkdir()
    (j / "lvs.spice").write_text(".subckt racer_core VX VDAC\nC1 VX VDAC 1f\n.ends\n")
    return [
        ["--eq", "eq2"], ["--eq", ""], ["--eq", "eq1,,eq3"], ["--corner", "nosuch"], ["--corner", ""],
        ["--corner", "tt,nosuch"], ["--view", "layout"], ["--jobs", "0"], ["--jobs", "two"],
        ["--fault", "nosuch"], ["--fault", "dac_sign"], ["--fault", "spacing_cut"], ["--cell", "nosuch"], ["--sizes", j / "nope.json"], ["--sizes", j / "folder"],
        ["--sizes", j / "object.json"], ["--sizes", j / "seq4.json"], ["--sizes", j / "vos0.json"],
        ["--sizes", j / "bits.json"], ["--netlist", j / "nope.spice"], ["--netlist", j / "folder"],
        ["--netlist", j / "lvs.spice"], ["--view", "extracted"],            # no extracted netlist in this build
    ]


def test_bad_input_is_one_line_exit_2_and_writes_nothing(build, tmp_path):
    base = tmp_path / "bb"
    shutil.copytree(build["base"] / "sizing", base / "sizing")
    shutil.copytree(build["base"] / CELL / "netlist", base / CELL / "netlist")
    j = base / "odd"
    j.mkdir()
    for argv in _bad_cases(j):
        p = racer("bench", *argv, build=base)
        assert p.returncode == 2, (argv, p.stdout, p.stderr)
        lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
        assert len(lines) == 1 and "Traceback" not in p.stderr and lines[0].startswith("racer bench"), (argv, p.stderr)
        assert not (base / CELL / "bench").exists() and not (base / CELL / "results").exists(), argv
    # a file where the bench folder goes
    (base / CELL / "bench").write_text("not a folder\n")
    p = racer("bench", "--eq", "eq4", build=base)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1, p.stderr
