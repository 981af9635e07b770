"""racer_comp, the comparator with its preamplifier: its sign-off rows, its figures against the sizing's
hand analysis and against each other, and the issue's planted faults (each must fail its check).

Its figures are the sign-off's records; each planted fault runs, at tt, only the bench that measures
the row it must fail, in a build folder of its own seeded with the sign-off's sizing and netlists."""
import json
import math
import shutil

import pytest

from racer import benches, cells
from racer.errors import RacerInputError
from racer import spec as specmod

from conftest import racer

CELL = "racer_comp"
AROUND = "racer_core"            # the cell its loop benches put around it


@pytest.fixture(scope="module")
def spec(signoff):
    """racer_comp's spec over the sign-off's sizing."""
    return specmod.load(CELL, sizes=signoff["sizing"] / "sizes.json")


@pytest.fixture(scope="module")
def records(signoff):
    return specmod.load_records(signoff["build"] / CELL / "results")


@pytest.fixture(scope="module")
def sizes(signoff):
    return json.loads((signoff["sizing"] / "sizes.json").read_text())


@pytest.fixture(scope="module")
def hand(sizes):
    """The comparator's hand figures (racer size: cells/racer_comp/sizing.py)."""
    return sizes["cells"][CELL]["figures"]


def _rec(records, row, corner="tt", view="schematic"):
    got = [r for r in records if r["row"] == row and r["corner"] == corner and r["view"] == view]
    assert len(got) == 1, (row, corner, view, len(got))
    return got[0]


def test_every_check_row_of_the_comparator_passes(spec, records, signoff):
    """No check row fails; the rows marked unmet (delta_loaded, i_quiescent: their first limits, restored)
    stand in the unmet list instead where they miss."""
    lines, unmet = specmod.evaluate(spec, records)
    bad = specmod.failures(lines)
    assert not bad, specmod.table(bad) + "\n" + signoff["out"][-3000:]
    assert set(unmet) <= {r["id"] for r in spec["rows"] if r.get("unmet") or r["kind"] == "binding"}
    text = signoff["report"].read_text()
    assert f"## Cell {CELL}" in text and "threshold_offset" in text


def test_every_row_was_measured_where_the_spec_says(spec, records):
    """At each corner of the short form (the sign-off's) its rows name, on each view."""
    for r in spec["rows"]:
        if r.get("measured_by") in (None, "racer drc", "racer lvs", "racer pex"):
            continue
        for v in r["views"]:
            for c in specmod.row_corners(spec, r, "short"):
                _rec(records, r["id"], c, v)


def test_records_carry_this_spec_and_sizing(spec, records):
    """The benches ran at the short form's corners; each record names the limit it was judged under, the
    sizing and the form: what makes it count in the table. The conditions each ran under (corner, V_cm,
    V_ref, C_P, IBIAS, the noise band, reltol, seeds) are read back from its decks (tests/test_decks.py)."""
    sims = [r for r in records if r.get("view") in ("schematic", "extracted") and r["row"] != "pex"]
    assert sims
    assert {r["corner"] for r in sims} == set(specmod.form_corners(spec, "short"))
    assert spec["conditions"]["ibias"] == "cell.ibias"          # the sizing's unit current, an expression
    for r in sims:
        used = r["used"]
        assert used.get("limit", {}) == (specmod.row(spec, r["row"]).get("limit") or {}), r["row"]
        assert used["sizing"] == spec["sizing"] and used["form"] == "short", r["row"]


# --- each simulated figure against the sizing's hand analysis: tight enough to catch a factor of 2,
# a swapped sense, min for max ---

@pytest.mark.parametrize("corner", ["tt"])
def test_loop_against_the_hand_analysis(records, hand, corner):
    gain = _rec(records, "loop_gain", corner)["value"]
    assert abs(gain - hand["loop_gain_db"]) < 4.0, (gain, hand["loop_gain_db"])         # 6 dB is a factor 2
    ugf = _rec(records, "ugf", corner)["value"]
    assert 1 / 1.5 < ugf / hand["ugf"] < 1.5, (ugf, hand["ugf"])
    pm = _rec(records, "phase_margin", corner)["value"]
    assert abs(pm - hand["pm"]) < 10, (pm, hand["pm"])


def test_the_loop_measured_twice_agrees(records, spec):
    """AC (Middlebrook) and transient (small kick) of the same loop: tau x 2 pi UGF near 1 everywhere."""
    for c in specmod.row_corners(spec, specmod.row(spec, "loop_tau_ratio"), "short"):
        for v in ("schematic", "extracted"):
            r = _rec(records, "loop_tau_ratio", c, v)
            assert 0.7 <= r["value"] <= 1.3, (c, v, r["value"])
            tau = r["detail"]["tau_step"]
            ugf = _rec(records, "ugf", c, v)["value"]
            assert tau * 2 * math.pi * ugf == pytest.approx(r["value"], rel=1e-9)


def test_noise_against_the_hand_analysis_and_the_transient(records, spec, hand):
    frozen = _rec(records, "noise_frozen")["value"]
    assert 0.7 < frozen / hand["v_frozen"] < 1.4, (frozen, hand["v_frozen"])
    assert frozen > hand["v_ktc"]                           # never below kT/C_total alone
    r = _rec(records, "noise_tran_ratio")
    assert 0.8 <= r["value"] <= 1.2
    assert r["detail"]["tnoise_samples"] == specmod.form_value(spec["conditions"]["noise_samples"], "short")


def test_current_against_the_hand_analysis(records, hand):
    """At every corner and view it ran: an operating point left on the SR latch's balance point draws
    about 0.4 mA more (625 uA at ff_cold), which a transient may never leave."""
    got = [r for r in records if r["row"] == "i_quiescent" and not r["used"].get("fault")]
    assert {r["view"] for r in got} == {"schematic", "extracted"} and len(got) >= 4
    for r in got:
        assert 0.85 < r["value"] / hand["i_total"] < 1.15, (r["corner"], r["view"], r["value"], hand["i_total"])


def _latch_net(tmp_path, lines):
    p = tmp_path / "dut.spice"
    p.write_text("\n".join([".subckt racer_comp VX VCM VFB AZ CLK DOUT IBIAS VDD VSS", *lines, ".ends", ""]))
    fig = cells.get(CELL).figures
    blocks, ports = benches.read_dut(p, CELL)
    return fig.netlist_values(blocks, ports, CELL)


def test_the_latch_starts_holding_a_decision(signoff, tmp_path):
    """Every comparator bench starts the SR latch in a state (.ic on the net two inverters before DOUT),
    found in either view's netlist; a netlist where DOUT is not so driven is bad input in one line."""
    fig = cells.get(CELL).figures
    for net in (signoff["build"] / CELL / "netlist" / f"{CELL}.spice", signoff["build"] / CELL / "pex" / f"{CELL}_pex.spice"):
        got = fig.netlist_values(*benches.read_dut(net, CELL), CELL)["latch_state_net"]
        assert got.startswith("xdut.") and got != "xdut.dout", (net, got)
    decks = list((signoff["build"] / CELL / "sim").glob("*/deck.spice"))
    assert decks and all(".ic v(xdut." in d.read_text() for d in decks)
    inv = ["XP1 QI Q VDD VDD sg13_hv_pmos w=1u l=0.4u", "XN1 QI Q VSS VSS sg13_hv_nmos w=1u l=0.45u",
           "XP2 DOUT QI VDD VDD sg13_hv_pmos w=1u l=0.4u", "XN2 DOUT QI VSS VSS sg13_hv_nmos w=1u l=0.45u"]
    assert _latch_net(tmp_path, inv) == {"latch_state_net": "xdut.q"}
    with pytest.raises(RacerInputError, match="DOUT is not two inverters"):
        _latch_net(tmp_path, inv[:2] + ["XN2 DOUT QI VSS VSS sg13_hv_nmos w=1u l=0.45u",
                                        "XP2 DOUT CLK VDD VDD sg13_hv_pmos w=1u l=0.4u"])


def test_decisions_and_threshold_agree(records, sizes):
    """The decision bench's ±res/2 steps land on the side the bisected threshold says, and the steps
    it made are the ones asked for (±res and ±res/2 at V_x, within a fifth)."""
    res = sizes["comparator_resolution"]
    for v in ("schematic", "extracted"):
        d = _rec(records, "decision", "tt", v)["detail"]
        thr = _rec(records, "threshold_offset", "tt", v)["value"]
        assert abs(thr) < res / 4
        for step, want in zip(d["vx_steps"], (res, -res, res / 2, -res / 2)):
            assert step == pytest.approx(want, rel=0.2), (v, step, want)
        assert [x > 0.5 * max(d["dout"]) for x in d["dout"]] == [bool(b) for b in d["expected_dout"]]


def test_kickback_measured_twice_and_below_its_peak(records, spec):
    """What a bit's latch events leave on V_x at the next decision, at every corner and view of the short
    form, two ways: against the decision bench's run with CLK held low (the row, bits 1 to 5) and from the
    clocked run alone (x_(k+1) - x_k less the DAC step asked at the measured delta and the quiet stretch's
    drift over the bit, bits 2 to 5): within 1 uV, a twelfth of the limit (the second reads up to 0.6 uV:
    V_x's step departs from the asked one, at ss_hot by the leakage drift run 1's probe of delta holds).
    The kicks themselves (kickback_peak, from CLK's rise through its fall) peak far above what they leave:
    they decay within the bit."""
    row = specmod.row(spec, "kickback")
    for c in specmod.row_corners(spec, row, "short"):
        for v in row["views"]:
            r = _rec(records, "kickback", c, v)
            d = r["detail"]
            assert len(d["kicks_left"]) == 5 and len(d["kicks_left_arith"]) == 4, (c, v)
            assert r["value"] == max(abs(x) for x in d["kicks_left"]), (c, v)
            for a, b in zip(d["kicks_left"][1:], d["kicks_left_arith"]):
                assert abs(a - b) < 1e-6, (c, v, a, b)
            peak = _rec(records, "kickback_peak", c, v)
            assert len(peak["detail"]["kick_peaks"]) == 5 and peak["value"] == max(peak["detail"]["kick_peaks"])
            assert peak["value"] > 10 * r["value"], (c, v, peak["value"], r["value"])


def test_threshold_offset_monte_carlo_against_the_hand_sigma(records, hand):
    sig = _rec(records, "threshold_offset_sigma", "tt", "schematic")["value"]
    assert sig < 4 * hand["sigma_after"] + 1e-6, (sig, hand["sigma_after"])
    pre = _rec(records, "preamp_offset_sigma", "tt", "schematic")["value"]
    assert 0.25 < pre / hand["sigma_pre"] < 2.0, (pre, hand["sigma_pre"])
    # the auto-zero divides the offset by more than a thousand
    assert sig < pre / 1000


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_preamp_offset_by_the_operating_point_against_the_transient(records, view):
    """The Monte Carlo's preamp offset is a DC figure (opoff: the operating point with S3 closed); each
    sample's own transient (the offset bench's V_x - V_cm before AZ falls, the same draw) measures it a
    second way: they agree to a microvolt on every sample, and a swapped sign or a factor of 2 would not."""
    rec = _rec(records, "preamp_offset_mean", "tt", view)
    samples = rec["detail"]["samples"]
    assert len(samples) == rec["used"]["samples"] >= 2
    for s in samples:
        assert abs(s["preamp_offset"] - s["preamp_offset_transient"]) < 1e-6, s["sample"]
    spread = max(abs(s["preamp_offset"]) for s in samples)
    assert spread > 100e-6                      # the samples differ enough that a wrong sign would show


# --- the planted faults ---

def fault_build(signoff, tmp_path):
    """A build folder with the sign-off's sizing and the netlists of the comparator and the cell around it."""
    build = tmp_path / "build"
    shutil.copytree(signoff["sizing"], build / "sizing")
    for name in (CELL, AROUND):
        shutil.copytree(signoff["build"] / name / "netlist", build / name / "netlist")
    return build


def _fault_sim(planted, spec, fault):
    """The fault's racer sim run at tt on the schematic, with the benches of the rows it fails (tests/plant.py:
    once a session, in a build folder of its own, shared with tests/test_plant.py): its records by row."""
    assert fault in cells.get(CELL).faults("sim")
    row = spec["planted_faults"][fault]["check"]
    recs = planted.run(CELL, fault)["sim"]
    assert row in recs and all(r["used"]["fault"] == fault for r in recs.values())
    return recs


def _fails(spec, rec):
    return specmod.verdict(specmod.row(spec, rec["row"]), rec["value"]) == "fail"


def test_input_device_narrow_fails_the_offset_row(planted, spec):
    recs = _fault_sim(planted, spec, "input_device_20pct_narrow")
    assert _fails(spec, recs["preamp_offset"]), recs["preamp_offset"]["value"]
    assert recs["preamp_offset"]["used"]["fault"] == "input_device_20pct_narrow"


def test_vfb_open_fails_the_settling_row(planted, spec):
    recs = _fault_sim(planted, spec, "vfb_open_from_s3")
    assert _fails(spec, recs["reset_settling"]), recs["reset_settling"]["value"]


def test_clock_inverted_fails_the_decision_row(planted, spec):
    recs = _fault_sim(planted, spec, "latch_clock_inverted")
    assert _fails(spec, recs["decision"]), recs["decision"]["detail"]["dout"]


def test_input_pair_mis_sized_fails_lvs(signoff, spec, tmp_path):
    fault = "input_pair_mis_sized_in_layout"
    assert fault in cells.get(CELL).faults("layout") and spec["planted_faults"][fault]["check"] == "lvs"
    build = fault_build(signoff, tmp_path)
    p = racer("layout", "--cell", CELL, "--fault", fault, build=build)
    assert p.returncode == 0, p.stderr
    gds = build / CELL / "layout" / f"{CELL}_{fault}.gds"
    p = racer("lvs", "--cell", CELL, gds, build / CELL / "netlist" / f"{CELL}_lvs.spice", build=build)
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr[-1000:]
    rec = json.loads((build / CELL / "results" / f"lvs_{gds.stem}.json").read_text())
    assert [specmod.verdict(specmod.row(spec, "lvs"), x["value"]) for x in rec] == ["fail"]


def test_the_comparator_needs_racer_core_around_it(tmp_path):
    """Its loop benches put racer_core around it: without racer_core's netlist, bad input in one line."""
    build = tmp_path / "build"
    p = racer("size", "--example", "--out", build / "sizing", build=build)
    assert p.returncode == 0
    p = racer("netlist", "--cell", CELL, build=build)
    assert p.returncode == 0, p.stderr
    p = racer("sim", "--cell", CELL, "--corner", "tt", build=build)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert "racer_core" in p.stderr
    for old in ("no_such_fault", "clock_inverted", "vfb_open", "input_device_narrow", "input_pair_mis_sized_in_layout"):
        p = racer("sim", "--cell", CELL, "--fault", old, build=build)
        assert p.returncode == 2 and "unknown fault" in p.stderr, (old, p.stderr)
