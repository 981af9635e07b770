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
    "s3_margin": (1.0, "on-resistance margin of S3 (and S1/S2) beyond the worst corner's bound: none, the bound is "
                       "already a worst case (the whole V_ref start settling through R_on alone, while the preamp slews "
                       "most of it): the example's S3 meets it exactly at ss_hot and the loop settles there in 74 ns "
                       "of its 100 ns (reset_settling)"),
    "wp_over_wn": (2.0, "transmission gates: pmos twice as wide (mobility, and charge cancellation)"),
}
SNAP = 50e-9             # switch widths in steps of 50 nm
SNAP_DOWN = 0.03         # S3 snaps down when that leaves its R_on under 3 % above the hardest corner's bound: the bound
                         # takes the whole V_ref start through R_on alone while the preamp slews most of it (the loop
                         # settles in 74 of its 100 ns at ss_hot on the example), and the least width injects least
VOS_GAIN_ROW = "eq5_vos_gain"   # the row that bounds S3's gate charge over C_C (its spec limit)
VOS_GAIN_SHARE = 0.7     # of that limit the hand's gate charge may take: the bench reads up to 1.33x the hand's
                         # half gate capacitance (-0.0564 V/V for 0.0423 by hand, a 1.3 um S3 at ff_cold)


def _v(key):
    return INTERNAL[key][0]


def _snap_up(x, step=SNAP):
    return math.ceil(round(x / step, 6)) * step


def _g_per_wn(f):
    """The transmission gate's conductance per metre of nmos width at V_cm at a corner (measured with pmos
    2 W: racer/kit_corners.json), for this cell's pmos-to-nmos ratio."""
    return f["g_n_per_w"] + _v("wp_over_wn") * f["g_p_per_w"]


def _s3(corners, comp_res, t_reset, c_c, vos_gain_max, facts):
    """S3 at every corner: the least width that settles V_x within t_reset (from a V_ref-sized start to a
    quarter of the comparator resolution) at the corner where that is hardest, with a margin; the most
    width whose gate charge, following V_x's level, stays within the offset row's bound over C_C; and the
    reset time the most width would need at the hardest corner (when the two cross)."""
    ln_n, lp = facts["hv_nmos_l_min"], facts["hv_pmos_l_min"]
    per = {}
    for name, f in corners.items():
        n_tau = math.log(f["v_ref"] / (comp_res / 4))
        r_max = t_reset / (n_tau * f["c_total"])
        per[name] = {"n_tau": n_tau, "r_max": r_max, "g_per_wn": _g_per_wn(f),
                     "wn_settle": _v("s3_margin") / (r_max * _g_per_wn(f))}
    hard = max(per, key=lambda c: per[c]["wn_settle"])
    # S3's channel follows V_x's level: half its gate capacitance per volt over C_C (eq5_vos_gain)
    cg_per_wn = facts["hv_cox"] * (ln_n + _v("wp_over_wn") * lp) / 2
    wn_charge = vos_gain_max * c_c / cg_per_wn
    down = math.floor(round(per[hard]["wn_settle"] / SNAP, 6)) * SNAP
    wn = down if down >= per[hard]["wn_settle"] * (1 - SNAP_DOWN) else _snap_up(per[hard]["wn_settle"])
    wn = max(facts["hv_w_min"], wn)
    t_need = 0.0
    if wn > wn_charge:
        wn_fit = max(facts["hv_w_min"], math.floor(round(wn_charge / SNAP, 6)) * SNAP)
        t_need = t_reset * per[hard]["wn_settle"] / wn_fit * (1 + 1e-6)
    wp = _snap_up(_v("wp_over_wn") * wn)
    for name, x in per.items():
        x["r_on"] = 1 / (wn * x["g_per_wn"])
        x["margin"] = x["r_max"] / x["r_on"]
    # eq. (5) bound: S3's nmos alone would inject half its channel charge plus its overlap feedthrough, at the
    # typical corner (the bound the benches' injection rows follow)
    vdd, v_cm = facts["supply_v"], facts["supply_v"] / 2
    q = -(0.5 * wn * ln_n * facts["hv_cox"] * (vdd - v_cm - facts["hv_vth_n"]) + facts["hv_cov_per_w"] * wn * vdd)
    return {"wn": wn, "wp": wp, "ln": ln_n, "lp": lp, "per": per, "hard": hard, "q": q, "wn_charge": wn_charge,
            "cg_per_wn": cg_per_wn, "t_need": t_need}


def size(budget, sized, facts):
    """Devices and figures of racer_core for the budget (sizes.json's top level)."""
    from racer import cells
    b = budget
    o = b["options"]
    u, n_cc = b["units"], b["n_cc"]
    c_total, res, v_ref = b["c_total"], b["comparator_resolution"], b["inputs"]["v_ref"]
    corners = b["corners"]
    vos_gain_max = cells.get("racer_core").limit(VOS_GAIN_ROW, "max")
    s3 = _s3(corners, res, o["t_reset"], b["c_c"], VOS_GAIN_SHARE * vos_gain_max, facts)
    # S1, S2 step one plate by up to 2 V_ref at the start of step 2; the plate must settle within one
    # bit time to a quarter of the comparator resolution as seen at V_x (through C_R / C_total), at every corner
    c_r_d = b["c_r_drawn"]
    s12 = {}
    for name, f in corners.items():
        c_r_c = c_r_d * f["cmim_factor"]
        c_plate = c_r_c * (f["c_total"] - c_r_c) / f["c_total"]
        vstep = 2 * f["v_ref"] * c_r_c / f["c_total"]
        n_tau_p = math.log(max(vstep / (res / 4), math.e))
        r_max_p = o["t_bit"] / (n_tau_p * c_plate)
        s12[name] = {"r_max": r_max_p, "wn": _v("s3_margin") / (r_max_p * _g_per_wn(f))}
    s12_hard = max(s12, key=lambda c: s12[c]["wn"])
    s12_wn = max(s3["wn"], _snap_up(s12[s12_hard]["wn"]))
    s12_wp = _snap_up(_v("wp_over_wn") * s12_wn)
    s12_margin = {c: x["r_max"] * s12_wn * _g_per_wn(corners[c]) for c, x in s12.items()}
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
    hard, tt = s3["hard"], s3["per"].get("tt", s3["per"][s3["hard"]])
    figures = {
        "s3_n_tau": tt["n_tau"], "s3_r_max": tt["r_max"], "s3_r_on": tt["r_on"], "s3_settle_margin": tt["margin"],
        "s3_corner": hard, "s3_r_max_worst": s3["per"][hard]["r_max"], "s3_r_on_worst": s3["per"][hard]["r_on"],
        "s3_settle_margin_worst": s3["per"][hard]["margin"], "s3_wn_settle": s3["per"][hard]["wn_settle"],
        "s3_wn_charge": s3["wn_charge"], "s3_cg_per_wn": s3["cg_per_wn"], "vos_gain_max": vos_gain_max,
        "s3_vos_gain": s3["wn"] * s3["cg_per_wn"] / b["c_c"],
        "q_s3_bound": s3["q"], "vx_s3_bound": s3["q"] / c_total,
        "s12_settle_margin": s12_margin.get("tt", s12_margin[s12_hard]), "s12_corner": s12_hard,
        "s12_settle_margin_worst": s12_margin[s12_hard], "s3_margin": _v("s3_margin"), "wp_over_wn": _v("wp_over_wn"),
    }
    corner_figs = {c: {"s3_r_on": x["r_on"], "s3_r_max": x["r_max"], "s3_settle_margin": x["margin"],
                       "s12_settle_margin": s12_margin[c]} for c, x in s3["per"].items()}
    feedback = {"q_vx": s3["q"], "s3_width": s3["wn"]}
    if s3["wn_charge"] < facts["hv_w_min"]:           # even the least width: C_C must carry S3's gate charge
        feedback["c_c_min"] = facts["hv_w_min"] * s3["cg_per_wn"] / (VOS_GAIN_SHARE * vos_gain_max) * (1 + 1e-6)
    if s3["t_need"]:
        feedback["t_reset_min"] = s3["t_need"]
        feedback["t_reset_why"] = (f"S3 settles V_x at {hard} only {s3['per'][hard]['wn_settle'] * 1e6:.3g} um wide, "
                                   f"above the {s3['wn_charge'] * 1e6:.3g} um its gate charge over C_C allows "
                                   f"({VOS_GAIN_SHARE:g} of {VOS_GAIN_ROW} <= {vos_gain_max:g})")
    return {"devices": devices, "figures": figures, "corners": corner_figs, "feedback": feedback}


def sized_figures(r, budget):
    f, d, o = r["figures"], r["devices"], budget["options"]
    return {
        "s3_width": {"value": d["s3"]["wn"], "unit": "m", "set_by": "reset settling at the worst corner",
                     "margin": f["s3_settle_margin_worst"], "corner": f["s3_corner"],
                     "margin_typ": f["s3_settle_margin"], "margin_floor": 1 - SNAP_DOWN,
                     "reason": f"V_x settles in t_reset = {o['t_reset'] * 1e9:.4g} ns to a quarter of the comparator "
                               f"resolution through S3's R_on on C_total at {f['s3_corner']}, where that is hardest "
                               f"(R_on {f['s3_r_on_worst'] / 1e3:.4g} kOhm against {f['s3_r_max_worst'] / 1e3:.4g} kOhm; "
                               f"typical {f['s3_r_on'] / 1e3:.4g} against {f['s3_r_max'] / 1e3:.4g}), {f['s3_margin']}x "
                               f"beyond it; the smallest such width, for the least injection (|Q_S3| <= "
                               f"{abs(f['q_s3_bound']) * 1e15:.3g} fC) and gate charge ({f['s3_vos_gain']:.3g} V/V of "
                               f"offset over C_C, at most {VOS_GAIN_SHARE:g} of {f['vos_gain_max']:g})"},
        "s12_width": {"value": d["s12"]["wn"], "unit": "m", "set_by": "plate settling in one bit",
                      "margin": f["s12_settle_margin_worst"], "corner": f["s12_corner"],
                      "margin_typ": f["s12_settle_margin"],
                      "reason": "C_R's plate steps by up to 2 V_ref at step 2 and must settle, as seen at V_x, to a "
                                "quarter of the comparator resolution within one bit time at every corner; never "
                                "narrower than S3"},
    }


def hand_analysis(r, budget):
    f, d, o = r["figures"], r["devices"], budget["options"]
    s12 = sized_figures(r, budget)["s12_width"]
    rows = [f"| {c} | {x['s3_r_on'] / 1e3:.4g} | {x['s3_r_max'] / 1e3:.4g} | {x['s3_settle_margin']:.3g}x | "
            f"{x['s12_settle_margin']:.3g}x |" for c, x in r.get("corners", {}).items()]
    return [
        "## Switches (cell racer_core)",
        f"- S3: V_x must settle in {o['t_reset'] * 1e9:.4g} ns to a quarter of the comparator resolution: "
        f"{f['s3_n_tau']:.3g} time constants (typical), R_on <= {f['s3_r_max'] / 1e3:.4g} kOhm on C_total typical, "
        f"<= {f['s3_r_max_worst'] / 1e3:.4g} kOhm at {f['s3_corner']} (C_total and V_ref there). With the kit's "
        f"transmission-gate conductance measured at every corner (racer/kit_corners.json) and {f['s3_margin']}x "
        f"beyond the hardest, Wn >= {f['s3_wn_settle'] * 1e6:.3g} um, drawn {d['s3']['wn'] * 1e6:.3g} um / p "
        f"{d['s3']['wp'] * 1e6:.3g} um (the smallest width, for the least injection): R_on "
        f"{f['s3_r_on'] / 1e3:.4g} kOhm typical ({f['s3_settle_margin']:.3g}x inside), {f['s3_r_on_worst'] / 1e3:.4g} kOhm "
        f"at {f['s3_corner']} ({f['s3_settle_margin_worst']:.3g}x inside).",
        f"- S3's gate charge follows V_x's level, so a comparator offset moves the closed-loop calibration by half its "
        f"gate capacitance per volt over C_C: {f['s3_vos_gain']:.3g} V/V, at most {VOS_GAIN_SHARE:g} of {f['vos_gain_max']:g} "
        f"(row eq5_vos_gain): Wn <= {f['s3_wn_charge'] * 1e6:.3g} um."
        + (" Where the settling needs more, the reset is lengthened (the budget's notes)." if True else ""),
        f"- eq. (5): S3's nmos alone (n {d['s3']['wn'] * 1e6:.3g} um) would inject {f['q_s3_bound'] * 1e15:.3g} fC (half "
        f"its channel charge plus overlap feedthrough), a V_x step of {f['vx_s3_bound'] * 1e3:.3g} mV and V_DAC_cal = "
        f"{-f['q_s3_bound'] / budget['c_c'] * 1e3:.3g} mV; the transmission gate's pmos (p {d['s3']['wp'] * 1e6:.3g} "
        "um) cancels most of it: a bound; the benches measure the rest.",
        f"- S1, S2: {s12['reason']}: Wn {d['s12']['wn'] * 1e6:.3g} um, {f['s12_settle_margin']:.3g}x inside the bound "
        f"typical, {f['s12_settle_margin_worst']:.3g}x at {f['s12_corner']}.",
        f"- Control inverters: minimum width ({d['inv']['wn'] * 1e6:.3g} / {d['inv']['wp'] * 1e6:.3g} um): they drive a "
        "few fF of transmission-gate gate.",
        "",
        "| corner | S3 R_on (kOhm) | bound (kOhm) | S3 margin | S1/S2 margin |",
        "|---|---|---|---|---|",
        *rows,
        "",
        "| choice | value | reason |",
        "|---|---|---|",
        *[f"| {k} | {v:.3g} | {why} |" for k, (v, why) in INTERNAL.items()],
        "",
    ]
