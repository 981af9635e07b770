"""First sizing of the charge-redistribution readout from C_S, C_R, C_P, V_ref and the bit count.

Every figure is a closed-form hand analysis of Kung, Lee, Howe (docs/refs), equations (1), (3)-(9)
and kT/C; the benches then hold the drawn circuit against it. The output of `size()` is the one
source of device sizes: the schematic, the layout generator and the benches all read it.
"""
import json
import math

from . import kit as kitmod
from .errors import RacerInputError

K_BOLTZMANN = 1.380649e-23

# Design choices of the first sizing, each with its reason (see hand_analysis()).
DEFAULTS = {
    "resolution": 0.05e-15,   # F, the brief's resolution row (after averaging)
    "averages_max": 16,       # the paper's "reasonable averaging of 16 times"
    "units_per_cap": 4,       # C_S and C_R: 2x2 interleaved units each (common centroid)
    "range_fraction": 0.5,    # the measured difference may use half the DAC span; the rest is for calibration
    "t_reset": 100e-9,        # s, time S3 is given to settle V_x
    "s3_margin": 2.0,         # on-resistance margin of S3 for the slow, hot corner
    "temp_k": 300.15,
    "wp_over_wn": 2.0,        # transmission gates: pmos twice as wide (mobility, and charge cancellation)
}


def _snap_up(x, step):
    return math.ceil(round(x / step, 6)) * step


def _snap(x, step):
    return round(x / step) * step


def cmim_value(w, l, facts):
    return facts["cmim_ca"] * w * l + facts["cmim_cp"] * 2 * (w + l)


def cmim_square(c_target, facts, step=10e-9):
    """Square cmim of value c_target; side snapped to `step` (two grid steps keep it centred)."""
    a, b, c = facts["cmim_ca"], 4 * facts["cmim_cp"], -c_target
    w = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    w = _snap(w, step)
    if w < facts["cmim_w_min"] or w * w < facts["cmim_area_min"]:
        raise RacerInputError(f"a unit cap of {c_target * 1e15:.3g} fF is below the kit's minimum cmim "
                              f"({facts['cmim_w_min'] * 1e6:.2f} um side)")
    if w * w > facts["cmim_area_max"]:
        raise RacerInputError(f"a unit cap of {c_target * 1e15:.3g} fF exceeds the kit's largest cmim")
    return {"w": w, "l": w, "c": cmim_value(w, w, facts)}


# Input ranges, each with its reason (racer size refuses what it cannot size, in one line).
V_REF_MIN = 0.1          # V: below it an LSB of 12 bits (49 uV) falls under the kT/C noise of one reading
C_P_MAX = 100e-12        # F: beyond it delta = C_C / C_total falls under 0.2 % and eq. (3) asks the
                         # comparator for less than 1 uV


def _check_inputs(c_s, c_r, c_p, v_ref, bits, facts):
    for name, v in (("--cs", c_s), ("--cr", c_r)):
        if not v > 0:
            raise RacerInputError(f"{name} must be a positive capacitance, got {v:g}")
    if not c_p >= 0:
        raise RacerInputError(f"--cp must be zero or a positive capacitance, got {c_p:g}")
    if c_p > C_P_MAX:
        raise RacerInputError(f"--cp {c_p:g} F is above {C_P_MAX * 1e12:g} pF: delta = C_C / C_total would fall "
                              "so low that no comparator resolves eq. (3)")
    if not v_ref > 0:
        raise RacerInputError(f"--vref must be positive, got {v_ref:g}")
    if v_ref < V_REF_MIN:
        raise RacerInputError(f"--vref {v_ref:g} V is below {V_REF_MIN:g} V: the LSB would sink under the "
                              "kT/C noise of one reading")
    if 2 * v_ref > facts["supply_v"] + 1e-9:
        raise RacerInputError(f"--vref {v_ref:g} V: +-V_ref about V_cm must fit in the {facts['supply_v']} V supply")
    if not (isinstance(bits, int) and 1 <= bits <= 20):
        raise RacerInputError(f"--bits must be an integer in 1..20, got {bits}")


def size(c_s, c_r, c_p, v_ref, bits, kit=kitmod.DEFAULT_KIT, **options):
    """Return the sizing as a dict in SI units (see README for the keys)."""
    facts = kitmod.check_kit(kit)
    _check_inputs(c_s, c_r, c_p, v_ref, bits, facts)
    o = dict(DEFAULTS)
    unknown = set(options) - set(o)
    if unknown:
        raise RacerInputError(f"unknown sizing option(s): {', '.join(sorted(unknown))}")
    o.update(options)
    n_u = o["units_per_cap"]

    # Unit caps: C_S units are the family's unit; C_R units are the same units scaled in area.
    u_s = cmim_square(c_s / n_u, facts)
    u_r = cmim_square(c_r / n_u, facts)
    c_s_d, c_r_d = n_u * u_s["c"], n_u * u_r["c"]
    dc = abs(c_r - c_s)

    # C_C: whole C_S units, an even count (half above, half below the C_S/C_R rows: one centroid).
    lsb_over_cc = 2.0 / 2 ** bits                       # lsb_c = lsb_v C_C / V_ref = 2 C_C / 2^bits
    cc_min = dc / o["range_fraction"]                   # range: V_ref |dC| / C_C within range_fraction of V_ref
    # eq. (9): single-measurement bound 4 dV C_C / V_ref = 2 lsb_c; averaging N_max times must bring it to the target
    cc_max = o["resolution"] * math.sqrt(o["averages_max"]) / (2 * lsb_over_cc)
    n_min = max(2, 2 * math.ceil(cc_min / u_s["c"] / 2 - 1e-9))
    n_max = 2 * math.floor(cc_max / u_s["c"] / 2 + 1e-9)
    if n_min > n_max:
        raise RacerInputError(
            f"no C_C fits: range needs C_C >= {cc_min * 1e15:.3g} fF, the LSB needs C_C <= {cc_max * 1e15:.3g} fF "
            f"at {bits} bits; use more bits or a smaller difference")
    n_cc = n_max                                         # largest: best delta (eq. 4), least comparator demand
    c_c = n_cc * u_s["c"]
    c_total = c_p + c_r_d + c_s_d + c_c
    delta = c_c / c_total

    lsb_v = 2 * v_ref / 2 ** bits
    lsb_c = lsb_v * c_c / v_ref
    dV = lsb_v / 2                                       # DAC quantization error, +-1/2 LSB
    v_dac_eq1 = v_ref * (c_r - c_s) / c_c

    # Comparator: it must resolve what half an LSB makes at V_x (eq. 3).
    comparator_resolution = delta * dV

    # kT/C sampled on V_x when S3 opens; calibration and measurement each sample once.
    kT = K_BOLTZMANN * o["temp_k"]
    vn_x = math.sqrt(kT / c_total)
    sigma_c_noise = math.sqrt(2 * kT * c_total) / v_ref
    sigma_c_quant = math.sqrt(2) * lsb_c / math.sqrt(12)
    sigma_c_single = math.hypot(sigma_c_noise, sigma_c_quant)
    averaging_count = 1
    while sigma_c_single / math.sqrt(averaging_count) > o["resolution"] and averaging_count < 1024:
        averaging_count *= 2
    resolution_after_avg = sigma_c_single / math.sqrt(averaging_count)

    # S3: a transmission gate at V_cm. It must settle V_x within t_reset to a quarter of the comparator
    # resolution from a V_ref-sized start; then the smallest width that does so, for least injection.
    vdd = facts["supply_v"]
    v_cm = vdd / 2
    ln_n, lp = facts["hv_nmos_l_min"], facts["hv_pmos_l_min"]
    n_tau = math.log(v_ref / (comparator_resolution / 4))
    r_max = o["t_reset"] / (n_tau * c_total)
    g_per_wn = (facts["hv_nmos_kp"] * (vdd - v_cm - facts["hv_vth_n"]) / ln_n
                + o["wp_over_wn"] * facts["hv_pmos_kp"] * (v_cm - facts["hv_vth_p"]) / lp)
    wn_settle = o["s3_margin"] / (r_max * g_per_wn)
    s3_wn = max(facts["hv_w_min"], _snap_up(wn_settle, 50e-9))
    s3_wp = _snap_up(o["wp_over_wn"] * s3_wn, 50e-9)
    # eq. (5) bound: S3's nmos alone would inject half its channel charge plus its overlap feedthrough.
    # The transmission gate's pmos injects the opposite charge and cancels most of it; what is left
    # depends on the devices' charge partition, which the calibration bench measures (racer sim).
    q_s3_bound = -(0.5 * s3_wn * ln_n * facts["hv_cox"] * (vdd - v_cm - facts["hv_vth_n"])
                   + facts["hv_cov_per_w"] * s3_wn * vdd)
    v_dac_cal_bound = -q_s3_bound / c_c

    # C_P is the sensor's parasitic, outside the block: a fixed capacitance (the benches drive it so).
    # The on-chip caps follow the cmim corner (kit spread of the density) while C_P does not, so
    # delta moves over the cap corners: its range, for the comparator (eq. 3) and delta's limits.
    spread = facts["cmim_spread"]
    c_on = c_r_d + c_s_d + c_c
    delta_range = {k: f * c_c / (c_p + f * c_on) for k, f in (("bcs", 1 - spread), ("wcs", 1 + spread))}
    # The drawn pair against the request: the units are squares on a 10 nm step, so C_R - C_S is
    # drawn only to a step of about 4 x 2 ca w 10 nm; the reading can be no closer than this.
    dc_drawn = c_r_d - c_s_d

    s = {
        "kit": kit,
        "inputs": {"c_s": c_s, "c_r": c_r, "c_p": c_p, "v_ref": v_ref, "bits": bits},
        "options": o,
        "c_c": c_c, "n_cc": n_cc,
        "c_s_drawn": c_s_d, "c_r_drawn": c_r_d,
        "c_total": c_total, "delta": delta,
        "lsb_v": lsb_v, "lsb_c": lsb_c, "v_dac_eq1": v_dac_eq1,
        "v_cm": v_cm, "vdd": vdd,
        "comparator_resolution": comparator_resolution,
        "s3_width": s3_wn,
        "averaging_count": averaging_count,
        "eq3_vx_error": delta * dV,
        "eq5_v_dac_cal_bound": v_dac_cal_bound,
        "eq6_offset_gain": c_total / c_c,
        "eq7_error": 4 * dV,
        "eq9_ratio_error": 4 * dV / v_ref * c_c / c_s,
        "eq9_c_error": 4 * dV * c_c / v_ref,
        "q_s3_bound": q_s3_bound,
        "vx_s3_bound": q_s3_bound / c_total,
        "ktc_vx": vn_x, "ktc_c": sigma_c_noise, "quant_c": sigma_c_quant,
        "resolution_single": sigma_c_single, "resolution_avg": resolution_after_avg,
        "cc_bounds": {"min": cc_min, "max": cc_max, "n_min": n_min, "n_max": n_max},
        "s3_settle": {"n_tau": n_tau, "r_max": r_max, "wn_settle": wn_settle},
        "devices": {
            "unit_cs": {"w": u_s["w"], "l": u_s["l"], "c": u_s["c"], "n": n_u},
            "unit_cr": {"w": u_r["w"], "l": u_r["l"], "c": u_r["c"], "n": n_u},
            "unit_cc": {"w": u_s["w"], "l": u_s["l"], "c": u_s["c"], "n": n_cc},
            "unit_dummy": {"w": u_s["w"], "l": u_s["l"], "c": u_s["c"]},
            "s3": {"wn": s3_wn, "wp": s3_wp, "ln": ln_n, "lp": lp},
            # S1, S2 drive C_S or C_R alone, over ten times less than S3 settles: S3's gate serves them.
            "s12": {"wn": s3_wn, "wp": s3_wp, "ln": ln_n, "lp": lp},
            # Inverters drive a few fF of transmission-gate gate: minimum width.
            "inv": {"wn": facts["hv_w_min"], "wp": _snap_up(o["wp_over_wn"] * facts["hv_w_min"], 50e-9),
                    "ln": ln_n, "lp": lp},
        },
        "delta_bcs": delta_range["bcs"], "delta_wcs": delta_range["wcs"], "cmim_spread": spread,
        "dc_requested": c_r - c_s, "dc_drawn": dc_drawn, "dc_drawn_error": dc_drawn - (c_r - c_s),
    }
    return s


def summary(s):
    """The keys the issue names, for --json."""
    keys = ("c_c", "c_total", "delta", "lsb_v", "lsb_c", "v_dac_eq1", "comparator_resolution",
            "s3_width", "averaging_count")
    out = {k: s[k] for k in keys}
    out["sizes"] = s
    return out


def to_json(s):
    return json.dumps(s, indent=1, sort_keys=True)


def to_tcl(s):
    """Sizes for xschem: `source` this file, then instance attributes read ::racer(<name>)."""
    d = s["devices"]
    rows = []

    def um(x):
        return f"{x * 1e6:.4g}u"
    for dev in ("unit_cs", "unit_cr", "unit_cc", "unit_dummy"):
        rows.append((f"{dev}_w", um(d[dev]["w"])))
        rows.append((f"{dev}_l", um(d[dev]["l"])))
        if "n" in d[dev]:
            rows.append((f"{dev}_n", str(d[dev]["n"])))
    for dev in ("s3", "s12", "inv"):
        for k in ("wn", "wp", "ln", "lp"):
            rows.append((f"{dev}_{k}", um(d[dev][k])))
    lines = ["# written by racer size; the one source of device sizes for the schematic"]
    lines += [f"set ::racer({k}) {v}" for k, v in rows]
    return "\n".join(lines) + "\n"


def hand_analysis(s):
    """Markdown hand analysis of eq. (1), (3)-(9) and kT/C, with the choices and their reasons."""
    i, o, d = s["inputs"], s["options"], s["devices"]
    f = 1e15
    b = s["cc_bounds"]
    t = s["s3_settle"]
    L = [
        "# RACER hand analysis",
        "",
        f"Inputs: C_S = {i['c_s'] * f:.4g} fF, C_R = {i['c_r'] * f:.4g} fF, C_P = {i['c_p'] * f:.4g} fF, "
        f"V_ref = {i['v_ref']:.4g} V, {i['bits']} bits, kit {s['kit']}.",
        f"Single {s['vdd']:.3g} V supply: the paper's ground is V_cm = {s['v_cm']:.4g} V; the DAC spans V_cm +- V_ref.",
        "",
        "## Unit capacitors",
        f"C_S = {d['unit_cs']['n']} units of {d['unit_cs']['w'] * 1e6:.3f} x {d['unit_cs']['l'] * 1e6:.3f} um "
        f"({d['unit_cs']['c'] * f:.4g} fF each, {s['c_s_drawn'] * f:.5g} fF drawn); "
        f"C_R = {d['unit_cr']['n']} units of {d['unit_cr']['w'] * 1e6:.3f} um ({s['c_r_drawn'] * f:.5g} fF drawn), "
        "scaled in area about the same centres.",
        f"Drawn C_R - C_S = {s['dc_drawn'] * f:.4g} fF against the {s['dc_requested'] * f:.4g} fF asked for "
        f"({s['dc_drawn_error'] * f:+.3g} fF, {s['dc_drawn_error'] / s['lsb_c']:+.2f} LSB): the unit sides step by "
        "10 nm, so the drawn difference steps by about 4 x 2 x 1.5 fF/um2 x side x 10 nm; the reading can be "
        "no closer to the request than this.",
        "",
        "## C_C: range against LSB against delta",
        f"- Range: the difference may use {o['range_fraction']:.0%} of the DAC span, so C_C >= |C_R - C_S| / "
        f"{o['range_fraction']} = {b['min'] * f:.4g} fF.",
        f"- LSB: eq. (9) bounds one measurement by 4 dV C_C / V_ref = 2 lsb_c; {o['averages_max']} averages must bring "
        f"it to {o['resolution'] * f:.3g} fF, so C_C <= {b['max'] * f:.4g} fF.",
        f"- Delta: within those bounds the largest even number of units gives the largest delta: "
        f"{s['n_cc']} units (allowed {b['n_min']}..{b['n_max']}), C_C = {s['c_c'] * f:.5g} fF.",
        "",
        "## Equations",
        f"- eq. (1): V_DAC = V_ref (C_R - C_S) / C_C = {s['v_dac_eq1'] * 1e3:.5g} mV "
        f"({s['v_dac_eq1'] / s['lsb_v']:.4g} LSB).",
        f"- eq. (4): C_total = {s['c_total'] * f:.5g} fF, delta = C_C / C_total = {s['delta']:.5g}. C_P is the "
        f"sensor's, fixed; the on-chip caps follow the cmim corner (+-{s['cmim_spread']:.0%}): delta "
        f"{s['delta_bcs']:.4f} at cap_bcs to {s['delta_wcs']:.4f} at cap_wcs, before the wiring on V_x.",
        f"- LSB: lsb_v = 2 V_ref / 2^bits = {s['lsb_v'] * 1e3:.5g} mV; lsb_c = lsb_v C_C / V_ref = {s['lsb_c'] * f:.4g} fF.",
        f"- eq. (3): +-1/2 LSB at the DAC moves V_x by delta lsb_v / 2 = {s['eq3_vx_error'] * 1e6:.4g} uV: "
        f"the comparator resolution.",
        f"- eq. (5): S3's nmos alone (n {d['s3']['wn'] * 1e6:.3g} um) would inject {s['q_s3_bound'] * f:.3g} fC "
        f"(half its channel charge plus overlap feedthrough), a V_x step of {s['vx_s3_bound'] * 1e3:.3g} mV and a "
        f"calibration voltage -Q_S3 / C_C of {s['eq5_v_dac_cal_bound'] * 1e3:.3g} mV. The transmission gate's pmos "
        f"(p {d['s3']['wp'] * 1e6:.3g} um) cancels most of it: these are bounds; the calibration bench measures the rest.",
        f"- eq. (6): open loop would multiply the comparator offset by C_total / C_C = {s['eq6_offset_gain']:.4g} "
        "(RACER is closed-loop: eq. (5) applies).",
        f"- eq. (7): V_DAC_meas = eq. (1) +- 4 dV = +- {s['eq7_error'] * 1e3:.4g} mV.",
        f"- eq. (8), (9): dC/C = V_DAC/V_ref C_C/C +- {s['eq9_ratio_error'] * 100:.4g} % "
        f"(+- {s['eq9_c_error'] * f:.4g} fF on C_S).",
        f"- kT/C: sqrt(kT / C_total) = {s['ktc_vx'] * 1e6:.4g} uV at V_x, sampled in calibration and in measurement: "
        f"sqrt(2 kT C_total) / V_ref = {s['ktc_c'] * f:.4g} fF; quantization sqrt(2) lsb_c / sqrt(12) = "
        f"{s['quant_c'] * f:.4g} fF; one measurement {s['resolution_single'] * f:.4g} fF rms.",
        f"- Averaging: {s['averaging_count']} averages give {s['resolution_avg'] * f:.4g} fF rms "
        f"(target {o['resolution'] * f:.3g} fF).",
        "",
        "## S3 width",
        f"V_x must settle in {o['t_reset'] * 1e9:.4g} ns to a quarter of the comparator resolution: "
        f"{t['n_tau']:.3g} time constants, R_on <= {t['r_max'] / 1e3:.4g} kOhm on C_total; with a {o['s3_margin']}x "
        f"margin for the slow corner Wn >= {t['wn_settle'] * 1e6:.3g} um, drawn {s['s3_width'] * 1e6:.3g} um "
        "(the smallest width, for the least injection).",
        "",
    ]
    return "\n".join(L)


def text_report(s):
    f = 1e15
    rows = [
        ("C_C", f"{s['c_c'] * f:.5g} fF ({s['n_cc']} units)"),
        ("C_total", f"{s['c_total'] * f:.5g} fF"),
        ("delta (eq. 4)", f"{s['delta']:.5g}"),
        ("lsb_v", f"{s['lsb_v'] * 1e3:.5g} mV"),
        ("lsb_c", f"{s['lsb_c'] * f:.5g} fF"),
        ("V_DAC (eq. 1)", f"{s['v_dac_eq1'] * 1e3:.5g} mV"),
        ("comparator resolution", f"{s['comparator_resolution'] * 1e6:.4g} uV"),
        ("S3 width (n)", f"{s['s3_width'] * 1e6:.3g} um"),
        ("averaging count", f"{s['averaging_count']}"),
    ]
    w = max(len(r[0]) for r in rows)
    return "\n".join(f"{a:<{w}}  {b}" for a, b in rows) + "\n\n" + hand_analysis(s)
