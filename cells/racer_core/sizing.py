"""racer_core's devices from the system's budget (racer.sizing): the unit caps of C_S, C_R, C_C and the
dummies, S3, the plate switches S1/S2 and the control inverters.

S3 is a transmission gate at V_cm: it must settle V_x within t_reset to a quarter of the comparator
resolution from a V_ref-sized start; the smallest width that does so (least injection). Its nmos
alone bounds the charge it injects on V_x (eq. 5): the budget's range bound leaves room for it
(feedback q_vx). S1 and S2 step a plate by up to 2 V_ref and must settle it, as seen at V_x, within
one bit time; never narrower than S3. The inverters drive a few fF of gate: minimum width.
"""
import math

TCL_PREFIX = ""          # sizes.tcl keys: unit_cs_w, s3_wn, ... (the schematic's ::racer(<key>))

# Design choices of the switches, each with its reason (in the hand analysis too).
INTERNAL = {
    "s3_margin": (2.0, "on-resistance margin of S3 (and S1/S2) for the slow, hot corner"),
    "wp_over_wn": (2.0, "transmission gates: pmos twice as wide (mobility, and charge cancellation)"),
}
SNAP = 50e-9             # switch widths in steps of 50 nm


def _v(key):
    return INTERNAL[key][0]


def _snap_up(x, step=SNAP):
    return math.ceil(round(x / step, 6)) * step


def _s3(c_total, comp_res, v_ref, t_reset, facts):
    vdd = facts["supply_v"]
    v_cm = vdd / 2
    ln_n, lp = facts["hv_nmos_l_min"], facts["hv_pmos_l_min"]
    n_tau = math.log(v_ref / (comp_res / 4))
    r_max = t_reset / (n_tau * c_total)
    g_per_wn = (facts["hv_nmos_kp"] * (vdd - v_cm - facts["hv_vth_n"]) / ln_n
                + _v("wp_over_wn") * facts["hv_pmos_kp"] * (v_cm - facts["hv_vth_p"]) / lp)
    wn_settle = _v("s3_margin") / (r_max * g_per_wn)
    wn = max(facts["hv_w_min"], _snap_up(wn_settle))
    wp = _snap_up(_v("wp_over_wn") * wn)
    # eq. (5) bound: S3's nmos alone would inject half its channel charge plus its overlap feedthrough.
    q = -(0.5 * wn * ln_n * facts["hv_cox"] * (vdd - v_cm - facts["hv_vth_n"]) + facts["hv_cov_per_w"] * wn * vdd)
    r_on = 1 / (wn * g_per_wn)
    return {"wn": wn, "wp": wp, "ln": ln_n, "lp": lp, "n_tau": n_tau, "r_max": r_max, "wn_settle": wn_settle,
            "g_per_wn": g_per_wn, "r_on": r_on, "q": q, "settle_margin": r_max / r_on}


def size(budget, sized, facts):
    """Devices and figures of racer_core for the budget (sizes.json's top level)."""
    b = budget
    o = b["options"]
    u, n_cc = b["units"], b["n_cc"]
    c_total, res, v_ref = b["c_total"], b["comparator_resolution"], b["inputs"]["v_ref"]
    s3 = _s3(c_total, res, v_ref, o["t_reset"], facts)
    # S1, S2 step one plate by up to 2 V_ref at the start of step 2; the plate must settle within one
    # bit time to a quarter of the comparator resolution as seen at V_x (through C_R / C_total)
    c_r_d = b["c_r_drawn"]
    c_plate = c_r_d * (c_total - c_r_d) / c_total
    vstep = 2 * v_ref * c_r_d / c_total
    n_tau_p = math.log(max(vstep / (res / 4), math.e))
    r_max_p = o["t_bit"] / (n_tau_p * c_plate)
    s12_wn = max(s3["wn"], _snap_up(_v("s3_margin") / (r_max_p * s3["g_per_wn"])))
    s12_wp = _snap_up(_v("wp_over_wn") * s12_wn)
    s12_margin = r_max_p * s12_wn * s3["g_per_wn"]
    ln_n, lp = s3["ln"], s3["lp"]
    n_u = u["n_per_cap"]
    us, ur = u["cs"], u["cr"]
    devices = {
        "unit_cs": {"w": us["w"], "l": us["l"], "c": us["c"], "n": n_u},
        "unit_cr": {"w": ur["w"], "l": ur["l"], "c": ur["c"], "n": n_u},
        "unit_cc": {"w": us["w"], "l": us["l"], "c": us["c"], "n": n_cc},
        "unit_dummy": {"w": us["w"], "l": us["l"], "c": us["c"]},
        "s3": {"wn": s3["wn"], "wp": s3["wp"], "ln": ln_n, "lp": lp},
        "s12": {"wn": s12_wn, "wp": s12_wp, "ln": ln_n, "lp": lp},
        "inv": {"wn": facts["hv_w_min"], "wp": _snap_up(_v("wp_over_wn") * facts["hv_w_min"]), "ln": ln_n, "lp": lp},
    }
    figures = {
        "s3_n_tau": s3["n_tau"], "s3_r_max": s3["r_max"], "s3_wn_settle": s3["wn_settle"], "s3_r_on": s3["r_on"],
        "s3_settle_margin": s3["settle_margin"], "q_s3_bound": s3["q"], "vx_s3_bound": s3["q"] / c_total,
        "s12_settle_margin": s12_margin, "s3_margin": _v("s3_margin"), "wp_over_wn": _v("wp_over_wn"),
    }
    return {"devices": devices, "figures": figures, "feedback": {"q_vx": s3["q"], "s3_width": s3["wn"]}}


def sized_figures(r, budget):
    f, d, o = r["figures"], r["devices"], budget["options"]
    return {
        "s3_width": {"value": d["s3"]["wn"], "unit": "m", "set_by": "reset settling", "margin": f["s3_settle_margin"],
                     "reason": f"V_x settles in t_reset = {o['t_reset'] * 1e9:.4g} ns to a quarter of the comparator "
                               f"resolution ({f['s3_n_tau']:.3g} time constants on C_total), {f['s3_margin']}x for the "
                               f"slow corner; the smallest such width, for the least injection (|Q_S3| <= "
                               f"{abs(f['q_s3_bound']) * 1e15:.3g} fC)"},
        "s12_width": {"value": d["s12"]["wn"], "unit": "m", "set_by": "plate settling in one bit",
                      "margin": f["s12_settle_margin"],
                      "reason": "C_R's plate steps by up to 2 V_ref at step 2 and must settle, as seen at V_x, to a "
                                "quarter of the comparator resolution within one bit time; never narrower than S3"},
    }


def hand_analysis(r, budget):
    f, d, o = r["figures"], r["devices"], budget["options"]
    s12 = sized_figures(r, budget)["s12_width"]
    return [
        "## Switches (cell racer_core)",
        f"- S3: V_x must settle in {o['t_reset'] * 1e9:.4g} ns to a quarter of the comparator resolution: "
        f"{f['s3_n_tau']:.3g} time constants, R_on <= {f['s3_r_max'] / 1e3:.4g} kOhm on C_total; with a "
        f"{f['s3_margin']}x margin for the slow corner Wn >= {f['s3_wn_settle'] * 1e6:.3g} um, drawn "
        f"{d['s3']['wn'] * 1e6:.3g} um / p {d['s3']['wp'] * 1e6:.3g} um (the smallest width, for the least "
        f"injection); R_on {f['s3_r_on'] / 1e3:.4g} kOhm, {f['s3_settle_margin']:.3g}x inside the bound.",
        f"- eq. (5): S3's nmos alone (n {d['s3']['wn'] * 1e6:.3g} um) would inject {f['q_s3_bound'] * 1e15:.3g} fC (half "
        f"its channel charge plus overlap feedthrough), a V_x step of {f['vx_s3_bound'] * 1e3:.3g} mV and V_DAC_cal = "
        f"{-f['q_s3_bound'] / budget['c_c'] * 1e3:.3g} mV; the transmission gate's pmos (p {d['s3']['wp'] * 1e6:.3g} "
        "um) cancels most of it: a bound; the benches measure the rest.",
        f"- S1, S2: {s12['reason']}: Wn {d['s12']['wn'] * 1e6:.3g} um, {f['s12_settle_margin']:.3g}x inside the bound.",
        f"- Control inverters: minimum width ({d['inv']['wn'] * 1e6:.3g} / {d['inv']['wp'] * 1e6:.3g} um): they drive a "
        "few fF of transmission-gate gate.",
        "",
        "| choice | value | reason |",
        "|---|---|---|",
        *[f"| {k} | {v:.3g} | {why} |" for k, (v, why) in INTERNAL.items()],
        "",
    ]
