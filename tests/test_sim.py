"""racer sim: every reported figure against an independent computation, the faults, repeatability.

The figures are the sign-off's own (its `racer sim` of the default example's schematic netlist at tt,
in the session's build folder: the benches are not run again here). The runs a test needs beyond the
sign-off's (a short Monte Carlo at another seed, an edited netlist, bad input) go to a build folder of
their own, seeded with the sign-off's sizing and netlist. Independent references:
- the kit's cmim formula (1.5 fF/um^2 area, 0.04 fF/um perimeter) for the AC-measured caps;
- eq. (4) from the AC caps for delta, and the plates' V_x step -V_ref (C_R - C_S) / C_total;
- eq. (1) from the AC caps for the null;
- a separate bench of S3 alone (its transmission gate and inverter from sizes.json on an ideal
  C_total) for the injection's sign and size.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from racer import benches as B
from racer import cells, deckread
from racer import kit as kitmod
from racer import spec as specmod
from racer import spice
from racer.errors import RacerInputError

ROOT = Path(__file__).resolve().parent.parent
CELL = "racer_core"
FIG = cells.module(CELL, "figures")          # the cell's benches: cells/racer_core/benches/figures.py
PINS = cells.get(CELL).pins


def racer(*argv, build):
    env = dict(os.environ, RACER_BUILD=str(build))
    return subprocess.run([sys.executable, "-m", "racer.cli", *map(str, argv)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env, cwd=ROOT)


def cmim(w, l):
    """cap_cmim as the kit documents it (SI)."""
    return 1.5e-3 * w * l + 4e-11 * 2 * (w + l)


def results(build, name):
    return {r["row"]: r for r in json.loads((build / CELL / "results" / f"{name}.json").read_text())}


def devs(sizes):
    return sizes["cells"][CELL]["devices"]


@pytest.fixture(scope="module")
def build(signoff):
    """The sign-off's build folder: its sizing, its schematic netlist and its `racer sim` at tt."""
    base = signoff["build"]
    net = base / CELL / "netlist" / f"{CELL}.spice"
    assert net.is_file(), "the sign-off wrote no netlist:\n" + signoff["out"][-3000:]
    sizes = json.loads((base / "sizing" / "sizes.json").read_text())
    log = base / "signoff_logs" / f"{CELL}_sim_schematic.txt"
    return {"base": base, "net": net, "sizes": sizes, "rows": results(base, "sim_schematic_tt"),
            "out": log.read_text() if log.is_file() else ""}


@pytest.fixture(scope="module")
def spec(build):
    """racer_core's spec over the sign-off's sizing."""
    return specmod.load(CELL, sizes=build["sizes"])


@pytest.fixture(scope="module")
def scratch(build, tmp_path_factory):
    """A build folder of this module's own runs, seeded with the sign-off's sizing and netlist (its
    records never reach the sign-off's results)."""
    base = tmp_path_factory.mktemp("simbuild")
    shutil.copytree(build["base"] / "sizing", base / "sizing")
    shutil.copytree(build["base"] / CELL / "netlist", base / CELL / "netlist")
    return {"base": base, "net": base / CELL / "netlist" / f"{CELL}.spice"}


@pytest.fixture(scope="module")
def detail(build):
    return build["rows"]["eq1_error"]["detail"]


# ---------------------------------------------------------------------------------- the figures

def test_every_corner_row_is_written_and_passes(build, spec):
    for rid in ("eq1_error", "gain_error", "reading_error", "dc_drawn_error", "delta", "delta_error", "s3_injection",
                "s3_injection_c"):
        r = build["rows"][rid]
        assert r["corner"] == "tt" and r["view"] == "schematic"
        assert specmod.verdict(specmod.row(spec, rid), r["value"]) in ("pass", "info"), (rid, r["value"])


def test_ac_caps_against_the_kit_formula(build, detail):
    d = devs(build["sizes"])
    for key, dev in (("c_s", "unit_cs"), ("c_r", "unit_cr"), ("c_c", "unit_cc")):
        drawn = d[dev]["n"] * cmim(d[dev]["w"], d[dev]["l"])
        assert detail[key] == pytest.approx(drawn, rel=0.005), key
    cp = build["sizes"]["inputs"]["c_p"]
    caps = sum(d[k]["n"] * cmim(d[k]["w"], d[k]["l"]) for k in ("unit_cs", "unit_cr", "unit_cc"))
    # C_total: the caps, the sensor's fixed C_P, and a few fF of switch junctions and overlaps
    c_sw = detail["c_total"] - caps - cp
    assert 0 < c_sw < 0.01 * detail["c_total"], c_sw


def test_delta_against_eq4_and_the_raw_vx(build, detail, spec):
    delta = build["rows"]["delta"]["value"]
    assert delta == pytest.approx(detail["c_c"] / detail["c_total"], rel=1e-3)
    v = detail["vx_meas"]
    step = float(spec["conditions"]["dac_step"])
    assert delta == pytest.approx((v["v3"] - v["v2"]) / step, rel=1e-6)
    assert delta == pytest.approx(build["sizes"]["delta"], rel=0.02)       # the sizing's eq. (4)
    assert build["rows"]["delta_error"]["value"] == pytest.approx(
        delta / (detail["c_c"] / detail["c_total"]) - 1, abs=1e-12)


def test_plates_step_against_charge_conservation(detail):
    """The plates go from the sequence's step-1 to step-2 levels: V_x moves by -g V_ref (C_R - C_S) /
    C_total (AC caps, g of Table IV's sequence), whatever S3 injected before."""
    v = detail["vx_meas"]
    expect = -detail["sequence_gain"] * detail["v_ref"] * (detail["c_r"] - detail["c_s"]) / detail["c_total"]
    assert expect < 0
    assert v["v2"] - v["v1"] == pytest.approx(expect, rel=0.01)


def test_null_against_eq1(build, detail):
    lsb = 2 * detail["v_ref"] / 2 ** build["sizes"]["inputs"]["bits"]
    g = build["sizes"]["sequence"]["gain"]
    assert g == detail["sequence_gain"] == 2                # the sizing's default, sequence 9
    eq1 = g * detail["v_ref"] * (detail["c_r"] - detail["c_s"]) / detail["c_c"]
    assert eq1 > 0                                          # C_R > C_S: a positive DAC voltage
    assert abs(detail["reading_v"] - eq1) < 0.1 * lsb
    assert detail["reading_v"] == pytest.approx(build["sizes"]["v_dac_eq1"], rel=0.03)
    # the row: against eq. (1) with the netlist's own caps
    assert build["rows"]["eq1_error"]["value"] == pytest.approx((detail["reading_v"] - eq1) / lsb, abs=1e-9)
    # gain: the ratio read with the sizing's C_C/C_S (eq. 8) over the true (C_R - C_S)/C_S
    ratio = build["sizes"]["c_c"] / build["sizes"]["c_s_drawn"]
    true = (detail["c_r"] - detail["c_s"]) / detail["c_s"]
    assert build["rows"]["gain_error"]["value"] == pytest.approx(
        detail["reading_v"] / (g * detail["v_ref"]) * ratio / true - 1, abs=1e-12)
    # the reading against what the user asked for (3 fF), in farads
    lsb_c = 2 * build["sizes"]["c_c"] / (g * 2 ** build["sizes"]["inputs"]["bits"])
    asked = build["sizes"]["inputs"]["c_r"] - build["sizes"]["inputs"]["c_s"]
    got = detail["reading_v"] * build["sizes"]["c_c"] / (g * detail["v_ref"])
    assert build["rows"]["reading_error"]["value"] == pytest.approx(got - asked, abs=1e-24)
    # in the schematic the reading misses the request by the drawn pair's error alone (sizing's figure)
    assert build["rows"]["reading_error"]["value"] == pytest.approx(build["sizes"]["dc_drawn_error"],
                                                                   abs=0.02 * lsb_c)
    assert build["rows"]["dc_drawn_error"]["value"] == pytest.approx(build["sizes"]["dc_drawn_error"], abs=1e-18)
    # the calibration is subtracted: the measurement's null alone holds the injection
    assert detail["reading_v"] == pytest.approx(detail["null_meas_v"] - detail["null_cal_v"], abs=1e-12)
    assert detail["null_cal_v"] == pytest.approx(-build["rows"]["s3_injection"]["value"] / detail["delta_cal"],
                                                 rel=0.02)
    # the runs at the nulls landed V_x on its target
    assert abs(detail["null_residual_meas_lsb"]) < 0.01 and abs(detail["null_residual_cal_lsb"]) < 0.01


def s3_alone(tmp, sizes, spec, c_total):
    """V_x step when S3 alone (TG + inverter of sizes.json) opens on an ideal C_total at tt."""
    d = devs(sizes)
    tt = specmod.corner(spec, "tt", sizes)
    cond = spec["conditions"]
    T, e = float(cond["t_phase"]), float(cond["edge"])
    s3, inv = d["s3"], d["inv"]
    deck = f"""* S3 alone
.lib cornerMOShv.lib {tt['mos']}
.temp {tt['temp']}
.options reltol={float(cond['reltol'])}
VDD vdd 0 {tt['vdd']}
VFB vfb 0 {tt['v_cm']}
VS3 s3 0 pwl(0 {tt['vdd']} {T} {tt['vdd']} {T + e} 0)
XMN vx s3 vfb 0 sg13_hv_nmos w={s3['wn']} l={s3['ln']}
XMP vfb s3b vx vdd sg13_hv_pmos w={s3['wp']} l={s3['lp']}
XIN s3b s3 0 0 sg13_hv_nmos w={inv['wn']} l={inv['ln']}
XIP s3b s3 vdd vdd sg13_hv_pmos w={inv['wp']} l={inv['lp']}
CX vx 0 {c_total}
.control
tran {e} {2 * T + e}
let d = v(vx) - v(vfb)
meas tran a find d at={T}
meas tran b find d at={2 * T}
let step = b - a
print step > out.txt
.endc
.end
"""
    (tmp / "deck.spice").write_text(deck)
    (tmp / ".spiceinit").write_text(kitmod.spiceinit_text())
    subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp, capture_output=True, env=kitmod.tool_env(),
                   stdin=subprocess.DEVNULL)
    m = re.search(r"step\s*=\s*(\S+)", (tmp / "out.txt").read_text())
    return float(m.group(1))


def test_injection_against_s3_alone(build, detail, spec, tmp_path):
    inj = build["rows"]["s3_injection"]["value"]
    alone = s3_alone(tmp_path, build["sizes"], spec, detail["c_total"])
    assert alone != 0 and math.copysign(1, inj) == math.copysign(1, alone)
    assert inj == pytest.approx(alone, rel=0.1, abs=5e-6)
    assert build["rows"]["s3_injection_c"]["value"] == pytest.approx(inj * detail["c_total"] / detail["v_ref"],
                                                                     rel=1e-9)


def test_records_carry_this_spec_and_sizing(build, spec):
    """Each record at tt names the limit it was judged under, the sizing, the tool, the form and the cell:
    what makes it count. The corner and conditions it ran under are its decks' (tests/test_decks.py)."""
    for rid, r in build["rows"].items():
        u = r["used"]
        assert u["limit"] == (specmod.row(spec, rid).get("limit") or {}), rid
        assert (u["sizing"], u["tool"], u["form"], u["topcell"]) == (spec["sizing"], "racer sim", "short", CELL), rid


def test_the_rows_name_their_benches(build, spec):
    """Each row racer sim measures names its benches; the sign-off ran each of its corner benches at tt, and
    no other (the dice bench runs in the Monte Carlo only)."""
    benches = cells.get(CELL).benches("racer sim")
    mc = cells.get(CELL).benches("racer sim --mc")
    assert set(benches) | set(mc) == set(FIG.EXPECT) and "dice" in set(mc) - set(benches)
    for rid, r in build["rows"].items():
        assert set(specmod.row(spec, rid)["bench"]) <= set(benches), rid
    ran = {p.name for p in (build["base"] / CELL / "sim").iterdir() if p.name.endswith("_tt_schematic")}
    assert ran == {f"{b}_tt_schematic" for b in benches}


def test_run_folders_one_thread_and_the_kit(build, spec):
    sim = build["base"] / CELL / "sim"
    for bench in cells.get(CELL).benches("racer sim"):
        f = sim / f"{bench}_tt_schematic"
        init = (f / ".spiceinit").read_text()
        assert "set num_threads=1" in init and "psp103.osdi" in init and "ihp-sg13g2" in init
        deck = (f / "deck.spice").read_text()
        tt = specmod.corner(spec, "tt", build["sizes"])
        assert f".lib cornerMOShv.lib {tt['mos']}" in deck and f".lib cornerCAP.lib {tt['cap']}" in deck
        assert f".lib cornerRES.lib {tt['res']}" in deck
        assert re.search(rf"^\.temp {tt['temp']:g}$", deck, re.M)
        assert "{" not in deck and "}" not in deck
        cp = build["sizes"]["inputs"]["c_p"]
        assert re.search(rf"^CP vx 0 {cp:.12g}$", deck, re.M)                  # C_P: the sensor's, fixed
        caps = re.findall(r"^C\S*\s.*$", deck, re.M | re.I)
        assert caps == [f"CP vx 0 {cp:.12g}"]                                 # the only ideal capacitor


def test_templates_type_no_number():
    """Numbers come from the spec and sizes.json: the templates hold none but 0, 1 and 2."""
    for p in (ROOT / "cells").rglob("benches/**/*.spice"):
        code = "\n".join(ln.split("*")[0] if not ln.lstrip().startswith("*") else ""
                         for ln in p.read_text().splitlines())
        code = re.sub(r"\{[^}]*\}|set numdgt=\d+", "", code)      # print precision is no condition
        nums = set(re.findall(r"(?<![\w.])\d+(?:\.\d+)?(?:e-?\d+)?", code))
        assert nums <= {"0", "1", "2"}, (p, nums)


# ------------------------------------------------------------------------------------------ faults

# ------------------------------------------------------------------------------------- Monte Carlo

def mc_rows(base, net, seed, n=3):
    p = racer("sim", "--netlist", net, "--mc", n, "--seed", seed, build=base)
    assert p.returncode in (0, 1), p.stdout + p.stderr
    assert "redefinition" not in "".join(
        (base / CELL / "sim" / f"meas_tt_schematic_{k:03d}" / "ngspice.log").read_text() for k in range(n))
    return p.returncode, results(base, "sim_schematic_mc")


def test_monte_carlo_repeats_and_draws_both_mismatches(build, scratch, spec):
    """The sign-off's Monte Carlo (the spec's seed and samples; sample k draws with setseed seed + k) and
    one short run here of three samples from seed + 1: those repeat the sign-off's samples 1 to 3 number
    for number (the same seed, the same draw), and each differs from sample 0 (another seed, another draw)."""
    mc = spec["conditions"]["monte_carlo"]
    a = results(build["base"], "sim_schematic_mc")
    sa = a["mc_dc_sigma"]["detail"]["samples"]
    assert len(sa) == mc["samples"]
    n = 3
    rc, b = mc_rows(scratch["base"], scratch["net"], mc["seed"] + 1, n=n)
    assert rc == 0
    sb = b["mc_dc_sigma"]["detail"]["samples"]
    assert len(sb) == n
    # the seeds and sections the decks ran under, read back (the sign-off's: tests/test_decks.py)
    for k, s in enumerate(sb):
        for f in s["folders"].values():
            got = deckread.ran_under(deckread.read(f))
            assert (got["mc"], [got["mos"], got["cap"], got["res"]]) == (
                mc["seed"] + 1 + k, list(B.mc_sections(mc, specmod.corner(spec, mc["corner"])))), f
    keys = ("c_s", "c_r", "true_dc", "reading_dc", "s3_injection", "mc_error", "dice_ratios")
    for k in keys:
        assert [s[k] for s in sb] == [s[k] for s in sa[1:1 + n]], k     # same seed, same numbers
        assert all(s[k] != sa[0][k] for s in sb), k                      # another seed, another draw
    # cmim mismatch: each sample's C_S and C_R differ; MOS mismatch: the injection differs
    nominal = build["rows"]["eq1_error"]["detail"]
    assert len({s["c_s"] for s in sa}) == len(sa) and all(s["c_s"] != nominal["c_s"] for s in sa)
    assert len({s["true_dc"] for s in sa}) == len(sa)
    assert len({s["s3_injection"] for s in sa}) == len(sa)
    # kit: sigma(dC/C) = 1 % / sqrt(A / um^2) per unit; four units per cap: sigma(C_R - C_S) ~ 0.18 fF
    d = devs(build["sizes"])
    sig = math.hypot(*(d[k]["n"] ** 0.5 * d[k]["c"] * 0.01 / (d[k]["w"] * 1e6) for k in ("unit_cs", "unit_cr")))
    assert 0.2 * sig < a["mc_dc_sigma"]["value"] < 3 * sig
    # reading error of each sample = (reading - true C_R - C_S) / lsb_c
    for s in sa + sb:
        assert s["mc_error"] == pytest.approx((s["reading_dc"] - s["true_dc"]) / s["lsb_c"], rel=1e-9, abs=1e-9)


def test_dice_count_the_netlists_own_pair(build, spec):
    """mc_dc_miss counts the dice runs' copies of the drawn pair: each sample's dice run copies the DUT's
    elements between PS and VX and between PR and VX (nothing else; the header's DUT is held, not read),
    every copy draws its own units, and the row is the share of all copies outside the 3 % row's limits."""
    a = results(build["base"], "sim_schematic_mc")
    row, det = a["mc_dc_miss"], a["mc_dc_miss"]["detail"]
    mc = spec["conditions"]["monte_carlo"]
    ratios = [r for s in det["samples"] for r in s["dice_ratios"]]
    assert len(ratios) == det["dice"] == mc["samples"] * FIG.DICE
    lim = specmod.row(spec, FIG.MISMATCH_ROW)["limit"]
    out = sum(not float(lim["min"]) <= r <= float(lim["max"]) for r in ratios)
    assert det["dice_outside"] == out and row["value"] == out / len(ratios) and 0 < out < len(ratios)
    assert len(set(ratios)) == len(ratios)                              # every copy its own draw
    net = spice.parse((build["base"] / CELL / "netlist" / f"{CELL}.spice").read_text())
    sub = net.subckt(CELL)
    pair = [" ".join(i.tokens) for i in sub.instances()
            if {n.lower() for n in i.nodes} in ({"ps", "vx"}, {"pr", "vx"})]
    assert len(pair) == 2 * build["sizes"]["units"]["n_per_cap"]
    deck = (build["base"] / CELL / "sim" / "dice_tt_schematic_000" / "deck.spice").read_text()
    body = deck.split(".subckt racer_pair", 1)[1].split(".ends racer_pair", 1)[0].strip().splitlines()[1:]
    assert sorted(" ".join(b.split()) for b in body) == sorted(pair)
    assert not re.search(r"^\s*(let|print)\b.*\bvxh\b", deck, re.M | re.I)     # the DUT is held, not measured
    assert len(re.findall(r"^XP\d+ ps pr d\d+ racer_pair$", deck, re.M)) == FIG.DICE


def test_dice_outside_the_row_are_counted_at_its_edges(spec):
    """mc_dc_miss's count: a die at either edge of the 3 % row's limits is inside, one a float step past either
    edge is outside, and a ratio that is not a number counts as outside."""
    import math
    lim = specmod.row(spec, FIG.MISMATCH_ROW)["limit"]
    lo, hi = float(lim["min"]), float(lim["max"])
    mid = (lo + hi) / 2
    def miss(ratios):
        return FIG.monte_carlo([{"dice_ratios": ratios}, {"dice_ratios": [mid, mid * 1.001]}], spec)[0]["mc_dc_miss"]
    assert miss([lo, hi]) == 0
    assert miss([math.nextafter(lo, -1), hi]) == 1 / 4
    assert miss([lo, math.nextafter(hi, 1)]) == 1 / 4
    assert miss([math.nan, mid]) == 1 / 4


def test_dice_pair_refuses_what_is_not_a_pair(tmp_path):
    """The dice bench's pair: a subckt between C_S's or C_R's plate and VX that is not a cmim unit, or a
    side with no cmim unit, is one line of error; an ideal capacitor there (extracted wiring) is kept."""
    pins = " ".join(PINS)
    def pair(body):
        f = tmp_path / "n.spice"
        f.write_text(f".subckt racer_core {pins}\n{body}\n.ends\n")
        blocks, ports = B.read_dut(f, CELL)
        return FIG.netlist_values(blocks, ports, CELL)["pair_source"]
    ok = "XS PS VX cap_cmim w=4u l=4u\nXR PR VX cap_cmim w=4u l=4u\nCW PS VX 1f\nXC VDAC VX cap_cmim w=4u l=4u"
    got = pair(ok).splitlines()
    assert got[0] == ".subckt racer_pair ps pr vx" and got[-1] == ".ends racer_pair"
    assert [g.split()[0] for g in got[1:-1]] == ["XS", "XR", "CW"]       # C_C's unit is not the pair's
    with pytest.raises(RacerInputError, match="no cap_cmim between C_R's plate and VX"):
        pair("XS PS VX cap_cmim w=4u l=4u\nCW PR VX 1f")
    with pytest.raises(RacerInputError, match="is not a cmim unit"):
        pair(ok + "\nXQ PR VX foo")


# ---------------------------------------------------------------------------------- netlist parts

def test_pins_mapped_by_name_with_sub_tied_to_vss(tmp_path):
    ports = list(reversed(PINS)) + ["sub!"]
    net = tmp_path / "x.spice"
    net.write_text(".subckt racer_core " + " ".join(ports[:9]) + "\n+ " + " ".join(ports[9:]) + "\n"
                   "XC1 PS VX cap_cmim w=1u l=1u\n.ends\n")
    blocks, got = B.read_dut(net, CELL)
    assert got == ports
    nodes = B.dut_nodes(got, PINS, CELL, FIG.BENCH_NODE)
    assert nodes == [("0" if p in ("VSS", "sub!") else p.lower()) for p in ports]
    with pytest.raises(Exception):
        B.dut_nodes(got[:-2] + ["sub!"], PINS, CELL, FIG.BENCH_NODE)             # VSS missing
    with pytest.raises(Exception):
        B.dut_nodes(got + ["EXTRA"], PINS, CELL, FIG.BENCH_NODE)


def test_fault_edits_units_m_and_a_wrapper(tmp_path):
    body = "\n".join(f"XCC{i} VDAC VX cap_cmim w=4u l=4u m=1" for i in range(8))
    pins = " ".join(PINS)
    flat = tmp_path / "flat.spice"
    flat.write_text(f".subckt racer_core {pins}\n{body}\nXS VFB G VX VSS sg13_hv_nmos w=0.85u l=0.45u\n.ends\n")
    blocks, ports = B.read_dut(flat, CELL)
    out, note = FIG.apply_fault(blocks, ports, "c_c_halved", CELL)
    text = B.dut_text(out, flat, CELL)
    assert len(re.findall(r"^XCC\d", text, re.M)) == 4 and "8 -> 4" in note
    out, note = FIG.apply_fault(blocks, ports, "s3_four_times_wider_with_calibration_off", CELL)
    assert "w=3.4e-06" in B.dut_text(out, flat, CELL)
    m8 = tmp_path / "m8.spice"
    m8.write_text(f".subckt inner A B {pins.replace('VX', 'Q')}\nXC VDAC Q cap_cmim w=4u l=4u m=8\n.ends\n"
                  f".subckt racer_core {pins}\nXI n1 n2 {pins} inner\n.ends\n")
    blocks, ports = B.read_dut(m8, CELL)
    out, note = FIG.apply_fault(blocks, ports, "c_c_halved", CELL)
    assert "XC VDAC Q cap_cmim w=4u l=4u m=4" in B.dut_text(out, m8, CELL)


def test_extracted_style_netlist_pins_and_wiring_cap(build, scratch, spec, tmp_path):
    """kpex orders the pins its own way and adds sub!; a wiring cap PS-VX of 2 fF adds to C_S. Eq. (1)
    with the netlist's own caps still holds (eq1_error ~ 0: the equation is right), while the readout,
    converting with the sizing's C_C/C_S, reads a smaller difference: gain_error and reading_error
    show it as the hand predicts, and gain_error fails its limit."""
    text = build["net"].read_text()
    head = re.search(r"^\.subckt racer_core (.*)$", text, re.M | re.I)
    ports = head.group(1).split()
    order = list(reversed(ports)) + ["sub!"]
    extra = 2e-15
    text = text.replace(head.group(0), ".subckt racer_core " + " ".join(order))
    text = re.sub(r"^\.ends", f"Cext_1 PS VX {extra}\nCext_2 VX sub! 1e-15\n.ends", text, count=1, flags=re.M | re.I)
    net = tmp_path / "racer_core_pex.spice"
    net.write_text(text)
    base = scratch["base"]
    p = racer("sim", "--netlist", net, "--view", "extracted", "--corner", "tt", build=base)
    assert p.returncode in (0, 1), p.stdout + p.stderr
    rows = results(base, "sim_extracted_tt")
    x = rows["eq1_error"]
    s = build["rows"]["eq1_error"]["detail"]                       # the schematic's caps
    assert x["detail"]["c_s"] == pytest.approx(s["c_s"] + extra, rel=1e-3)
    assert x["detail"]["c_total"] == pytest.approx(s["c_total"] + 1e-15, rel=1e-3)
    assert abs(x["value"]) < 0.02                                  # the equation holds
    c_s, c_r, c_c = s["c_s"] + extra, s["c_r"], s["c_c"]
    sz = build["sizes"]
    ratio = sz["c_c"] / sz["c_s_drawn"]
    gain = ratio * c_s / c_c - 1                                   # by hand: +2 % of C_S
    assert rows["gain_error"]["value"] == pytest.approx(gain, abs=2e-4)
    assert specmod.verdict(specmod.row(spec, "gain_error"), rows["gain_error"]["value"]) == "fail"
    lsb_c = 2 * sz["c_c"] / (sz["sequence"]["gain"] * 2 ** sz["inputs"]["bits"])
    reading = (c_r - c_s) * sz["c_c"] / c_c - (sz["inputs"]["c_r"] - sz["inputs"]["c_s"])
    assert rows["reading_error"]["value"] == pytest.approx(reading, abs=0.02 * lsb_c)
    assert rows["reading_error"]["value"] < -1.9e-15               # 2 fF of a 3 fF difference lost
    assert (base / CELL / "sim" / "meas_tt_extracted" / "deck.spice").read_text().count(" 0 racer_core") == 1


# --------------------------------------------------------------------------------------- bad input

def test_bad_input_exits_2(scratch, tmp_path):
    base, net = scratch["base"], scratch["net"]
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt other A B\n.ends\n")
    for argv in (["--netlist", tmp_path / "nope.spice"], ["--netlist", empty], ["--netlist", net, "--corner", "xx"],
                 ["--netlist", net, "--mc", "1"], ["--netlist", net, "--seed", "3"],
                 ["--netlist", net, "--jobs", "0"], ["--netlist", net, "--fault", "nope"],
                 ["--netlist", net, "--fault", "s3_wide_nocal"], ["--netlist", net, "--fault", "key_device_mis_sized"],
                 ["--netlist", net, "--bench", "nosuch"], ["--netlist", net, "--corner", "tt,"],
                 ["--netlist", net, "--sizes", tmp_path / "nope.json"]):
        p = racer("sim", *argv, build=base)
        assert p.returncode == 2, (argv, p.stdout, p.stderr)
        assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr
