"""The DAC that drives C_C (cell racer_dac), sized from the readout's figures.

Topology (docs/design.md, "The DAC: architecture by hand analysis"; cells/racer_dac/schematic): one fixed
12-bit cell for every sensor of the envelope. A string of 256 rppd units from VREFN to VREFP, its middle
tap tied to VCM; two binary trees of hv switches, E (the even taps, its first level shifted by k's last
bit) and O (the odd taps), so that for the coarse code k (the top eight bits) the pair is always taps k
and k + 1 with no adder; a swap of four switches (k odd: E and O exchange) gives the low bus L (tap k)
and the high bus H (tap k + 1); 16 unit outputs U0..U15, one per unit of C_C (C_C / 16 each, in
racer_core's array), unit j on H when the fine code f (the low four bits) exceeds j, else on L: code
16 k + f puts f units on tap k + 1 and 16 - f on tap k. The code enters on D11..D0 (MSB first, 3.3 V
levels); MID forces mid-scale (D11 high, the rest low) whatever the code. A sensor of fewer bits drives
the top `bits` pins and holds the others low.

Every figure here is first-order hand analysis with the kit's figures (racer/kit.py, and the rppd
matching measured by docs/dac/run.sh); the cell's benches measure each one (cells/racer_dac/spec.yaml).
"""
import math

from racer.sizing import _snap_up, cmim_square, cmim_value

TCL_PREFIX = "dac_"      # sizes.tcl keys: dac_runit_w, ... (the schematic's ::racer(<key>))
TCL_METRES = ("runit",)  # written in metres: the kit's rppd symbol computes its LVS value from w and l
CELL = "racer_dac"
DAC_BITS = 12            # the cell's code pins, whatever the sensor's bits
FINE_BITS = 4            # the low bits: 16 units of C_C interpolate between two taps
COARSE = 2 ** (DAC_BITS - FINE_BITS)   # 256 string units, 257 taps

# Design choices, each with its reason (printed in the hand analysis).
INTERNAL = {
    "window_sigma_max": (1 / 3, "LSB", "sigma of the error between two codes the sizing's range apart, in the reading's "
                                       "LSB: a reading is the difference of two codes, and racer_core's reading_error "
                                       "allows 3 LSB; the DAC takes one of them at three sigma"),
    "match_margin": (2.0, "", "the string unit's area over the least that meets window_sigma_max: the rppd matching "
                              "coefficient is measured on three seeds (docs/dac/run.sh), and the INL of a quarter "
                              "of the string (untied halves: 0.52 LSB) comes with the area too"),
    "r_side_min": (2e-6, "m", "the string unit's least side: a square unit's resistance does not depend on its side "
                              "(260 Ohm a square and two contact heads), so the side buys matching only"),
    "r_snap": (0.5e-6, "m", "the unit's side in steps of 0.5 um"),
    "settle_share": (0.5, "", "share of the bit time the plates may take to settle (the comparator decides in the "
                              "rest)"),
    "widen_step": (1.1, "", "the string unit's width over its length grows by this factor a step (its area kept) until "
                            "the settling model meets its bound at every corner: a lower unit resistance speeds the "
                            "string's recovery and the tap (and draws more current from VREFP)"),
    "tree_width_share": (2 / 3, "", "a tree switch's device width over a transmission gate's, on average over the "
                                    "string: the bottom third's switches are nmos alone, the top third's pmos alone "
                                    "(cells/racer_dac/schematic/draw.py kind_of)"),
    "sw_snap": (50e-9, "m", "switch widths in steps of 50 nm"),
    "wp_over_wn": (2.0, "", "transmission gates: pmos twice as wide"),
    "drv_fanout": (256, "", "the most switch gates one code line drives (E's first level: 256 switches on D4)"),
    "edge_max": (2e-9, "s", "a code line's edge at that fanout: within a hundredth of the bit time"),
}
N_SERIES = 9             # shared switches in a plate's path: 8 tree levels (E's first included) and the swap; then
                         # the unit's own switch (usw), which carries that unit's charge alone
TREE_NODES = 255 + 127   # E: 128 first-level nodes and 127 above; O: 127 (every node joined to one tap through the
                         # switches that are on: the trees hang on the string)
TREE_ENDS = 3 * TREE_NODES + 384   # switch ends on tree nodes (two children, one parent) and on the taps (E's first
                                   # level 256, O's 128)
LOAD_USW_ENDS = 4 * 2 ** 4         # the units' switch ends on the plates (two a unit) and on the buses L and H
LOAD_SW_ENDS = 12                  # the swap's ends on E, O, L, H (8) and the trees' top switches on E and O (4)
SEG = 2 ** (12 - 4) // 2           # string units from VCM (the middle tap) to a reference: the segment a tap lies in
RPPD_MM = 0.0162         # sigma(R)/R x sqrt(w l in um^2) of the kit's rppd: docs/dac/run.sh step 3 at 2b7175f read
                         # 0.40-0.41 % at 2u x 8u and 0.19-0.20 % at 4u x 16u (1024 resistors a seed, three seeds)
CMIM_MM = 0.01           # sigma(C)/C x sqrt(w l in um^2) of the kit's cmim (its mismatch library: 1 % / sqrt(area))
RPPD_RSH = 260.0         # Ohm a square, and the two contact heads 70e-6 Ohm m over the width (the kit's rppd value
RPPD_HEAD = 70e-6        # at res_typ, which the LVS value follows; the settling model takes each corner's own)


def _v(key):
    return INTERNAL[key][0]


def unit_r(w, l):
    """The kit's rppd resistance of one unit (b = 0): sheet over the effective width, with its heads."""
    weff = w + 6e-9
    return RPPD_HEAD / weff + RPPD_RSH * l / weff


def codes(bits):
    """DAC codes per code of the reading (a sensor of fewer bits drives the top pins)."""
    return 2 ** (DAC_BITS - bits)


def size(budget, sized, facts):
    """Devices and figures of the DAC for the budget (sizes.json's top level)."""
    b, o = budget, budget["options"]
    bits = int(b["inputs"]["bits"])
    v_ref, c_c = b["inputs"]["v_ref"], b["c_c"]
    c_side_min = _snap_up(max(facts["cmim_w_min"], math.sqrt(facts["cmim_area_min"])), 10e-9)
    c_unit_min = cmim_value(c_side_min + 10e-9, c_side_min + 10e-9, facts)   # a grid step inside the kit's floor
    lsb_c = 2 * c_c / (abs(b["sequence"]["gain"]) * 2 ** bits)    # one LSB of the reading in farads
    per = codes(bits)
    win = max(1, round(o["range"] / lsb_c))            # the sizing's range in codes of the reading
    # matching: the window's error is the string units' between its ends: W codes span W per / 16 units of
    # 16 DAC codes each; in the reading's LSB (per DAC codes): sigma_R sqrt(16 W per) / per
    sig_r_max = _v("window_sigma_max") * per / math.sqrt(2 ** FINE_BITS * win * per)
    area_min = (RPPD_MM / sig_r_max) ** 2 * 1e-12 * _v("match_margin")
    side = max(_v("r_side_min"), _snap_up(math.sqrt(area_min), _v("r_snap")))
    # settling: the largest step (up to V_ref at the plates) settles within settle_share of a bit to a quarter of
    # the comparator resolution as V_x sees it (times delta): tau at most tau_max at every corner (settle_tau)
    res = b["comparator_resolution"]
    t_avail = _v("settle_share") * o["t_bit"]
    bound = {}
    for name, f in b["corners"].items():
        delta = b["delta"] * f["cmim_factor"]          # within a few % at a cap corner; the bound is ln
        n_tau = math.log(max(f["v_ref"] * delta / (res / 4), math.e))
        bound[name] = {"n_tau": n_tau, "tau_max": t_avail / n_tau, "delta": delta}
    usw = max(facts["hv_w_min"], _snap_up(facts["hv_w_min"], _v("sw_snap")))
    # the string unit: square for matching; wider than long (its area kept) while the settling model misses its
    # bound at some corner with the best switch width; the switch width the one that settles fastest there
    l_u = w_u = side
    k, wn, worst = 1.0, None, math.inf
    while True:
        wn, worst = _best_switch(b, facts, bound, c_c, w_u, l_u, usw)
        if worst <= 1 or k > 1e3:
            break
        k *= _v("widen_step")
        w_u = _snap_up(side * math.sqrt(k), _v("r_snap"))
        l_u = max(_v("r_side_min"), _snap_up(area_min / w_u, _v("r_snap")))
    sig_r = RPPD_MM / math.sqrt(w_u * l_u * 1e12)
    r_u = unit_r(w_u, l_u)
    r_string = COARSE * r_u
    r_tap = (SEG // 2) * r_u / 2
    figures = {"bits": bits, "codes_per_lsb": per, "window_codes": win, "sigma_r_max": sig_r_max, "sigma_r": sig_r,
               "r_unit": r_u, "r_string": r_string, "side": side, "area_min": area_min, "widened": w_u / l_u}
    unit_cc = cmim_square(max(c_c / 2 ** FINE_BITS, c_unit_min), facts)
    figures.update(_matching(sig_r, win, per, b, lsb_c, unit_cc["w"] * unit_cc["l"]))
    wp = _snap_up(_v("wp_over_wn") * wn, _v("sw_snap"))
    ln_, lp_ = facts["hv_nmos_l_min"], facts["hv_pmos_l_min"]
    per_c = {}
    for name, f in b["corners"].items():
        t = settle_tau(f, c_c, bound[name]["delta"], wn, wp, usw, _snap_up(_v("wp_over_wn") * usw, _v("sw_snap")),
                       w_u, l_u)
        per_c[name] = dict(t, tau_max=bound[name]["tau_max"], n_tau=bound[name]["n_tau"],
                           margin=bound[name]["tau_max"] / t["tau"])
    hard = min(per_c, key=lambda c: per_c[c]["margin"])
    # code-line drivers: drv_fanout switch gates (nmos and pmos of a transmission gate) within edge_max
    c_gate = _v("drv_fanout") * facts["hv_cox"] * (wn * ln_ + wp * lp_)
    g_drv = _g_drive(b)
    fingers = lambda w: math.ceil(w / facts["hv_w_max"] - 1e-9)     # the kit's width a finger at most
    # each finger drawn on the layout's grid: the width grows (by less than a grid step a finger) to a multiple of it
    on_grid = lambda w: fingers(w) * _snap_up(w / fingers(w), facts["grid"])
    drv_wn = on_grid(max(facts["hv_w_min"], _snap_up(c_gate / (_v("edge_max") / 2.2) / g_drv, _v("sw_snap"))))
    drv_wp = on_grid(_snap_up(_v("wp_over_wn") * drv_wn, _v("sw_snap")))
    lg_wn = facts["hv_w_min"] * 2                     # logic gates: NAND2/NOR2 and inverters, small
    devices = {
        "runit": {"w": w_u, "l": l_u, "r": r_u, "n": COARSE},
        "sw": {"wn": wn, "wp": wp, "ln": ln_, "lp": lp_},
        "usw": {"wn": usw, "wp": _snap_up(_v("wp_over_wn") * usw, _v("sw_snap")), "ln": ln_, "lp": lp_},
        "lg": {"wn": lg_wn, "wp": _snap_up(_v("wp_over_wn") * lg_wn, _v("sw_snap")), "ln": ln_, "lp": lp_},
        "drv": {"wn": drv_wn, "wp": drv_wp, "ln": ln_, "lp": lp_, "ngn": fingers(drv_wn), "ngp": fingers(drv_wp)},
        # C_C's unit, C_C / 16: racer_core's array will draw it (issue 20); this cell's benches put it on its outputs
        "unit_cc": dict(unit_cc, n=2 ** FINE_BITS),
    }
    t_conv = o["t_reset"] + (bits + 1) * o["t_bit"]     # reset, the plate step, one bit time per bit
    feedback = {}
    if c_c / 2 ** FINE_BITS < c_unit_min * (1 - 1e-9):   # C_C's unit must be a legal cmim: C_C at least 16 of them
        feedback["c_c_min"] = 2 ** FINE_BITS * c_unit_min
        feedback["c_c_min_why"] = (f"the DAC's {2 ** FINE_BITS} units of C_C / {2 ** FINE_BITS} (cell racer_dac) are "
                                   f"each at least the kit's least square cmim, {c_unit_min * 1e15:.3g} fF "
                                   f"(its {c_side_min * 1e6:.3g} um side and its area floor)")
    i_str = 2 * v_ref / r_string
    typ = per_c.get("tt", per_c[hard])
    figures.update({
        "c_load": typ["c_load"], "c_tap": typ["c_tap"], "r_tap": r_tap, "settle_corner": hard, "c_gate_line": c_gate,
        "g_drv": g_drv, "tau": typ["tau"], "tau_worst": per_c[hard]["tau"], "tau_max": typ["tau_max"],
        "tau_max_worst": per_c[hard]["tau_max"], "settle_margin": typ["margin"],
        "settle_margin_worst": per_c[hard]["margin"], "t_settle": t_avail,
        "i_string": i_str, "q_string": i_str * t_conv, "t_conversion": t_conv,
        "q_switching": c_c * v_ref, "unit_cc": c_c / 2 ** FINE_BITS,
        "area_string": COARSE * (w_u + 1.0e-6) * (l_u + 2 * 0.86e-6 + 0.6e-6),   # heads 0.86 um (the kit's lhead)
    })
    corners = {c: {k2: x[k2] for k2 in ("tau", "tau_max", "margin", "r_sw", "r_unit", "tau_string", "tau_tap",
                                        "tau_path", "tau_unit", "c_load", "c_tap")} for c, x in per_c.items()}
    for c in corners:
        corners[c]["settle_margin"] = corners[c].pop("margin")
    return {"devices": devices, "figures": figures, "corners": corners, "feedback": feedback}


def settle_tau(f, c_c, delta, wn, wp, uwn, uwp, w_u, l_u):
    """The plates' settling time constant at one corner (kit facts f), by hand: the sum of the circuit's
    open-circuit time constants, grouped.
    - The string: its segment from VCM to a reference (SEG units) carries its units' capacitance and every tree
      node (each joined to one tap through the switches that are on) and the trees' tap-side switch ends: the
      segment's slowest mode, R C / pi^2 of its totals, sets how fast a disturbed tap recovers.
    - The tap: its Thevenin resistance (a quarter tap, SEG / 2 units from VCM and from the reference: the worst)
      charges the load, the units' plates through C_C (C_C (1 - delta) as V_x's other capacitance holds V_x) and
      every switch end on the buses and plates.
    - The path: N_SERIES switches, each at the least conductance a tree switch has where the largest step lands
      (a transmission gate at V_cm, or a pmos alone at three quarters of the supply), charge the same load.
    - The unit: its own switch charges its unit.
    A switch end is the mean of a transmission gate's terminal capacitance on and off (the kit's, per width)."""
    c_end = (f["c_tg_on_per_w"] + f["c_tg_off_per_w"]) / 2
    e_sw, e_usw = c_end * (wn + wp), c_end * (uwn + uwp)
    weff = w_u + 6e-9
    r_u = f["r_rppd_head"] / weff + f["r_rppd_sq"] * l_u / weff
    c_rppd = f["c_rppd_area"] * w_u * l_u + f["c_rppd_perim"] * 2 * (w_u + l_u)
    c_tap = c_rppd + TREE_ENDS * _v("tree_width_share") * e_sw / COARSE
    tau_string = (SEG * r_u) * (SEG * c_tap) / math.pi ** 2
    c_load = c_c * (1 - delta) + LOAD_USW_ENDS * e_usw + LOAD_SW_ENDS * e_sw
    r_tap = (SEG // 2) * r_u / 2
    g = min(f["g_tg_per_wn"], wp / wn * f["g_p_hi_per_w"])
    r_sw = 1 / (g * wn)
    r_usw = 1 / (f["g_tg_per_wn"] * uwn)
    c_unit = c_c / 2 ** FINE_BITS * (1 - delta) + 2 * e_usw
    parts = {"tau_string": tau_string, "tau_tap": r_tap * c_load, "tau_path": N_SERIES * r_sw * c_load,
             "tau_unit": r_usw * c_unit}
    return dict(parts, tau=sum(parts.values()), r_sw=r_sw, r_unit=r_u, c_load=c_load, c_tap=c_tap)


def _best_switch(b, facts, bound, c_c, w_u, l_u, usw):
    """(the tree switch's nmos width that settles fastest against the bound at its worst corner, that worst
    tau / tau_max): a wider switch lowers the path's resistance and hangs more capacitance on the string."""
    step = _v("sw_snap")
    uwp = _snap_up(_v("wp_over_wn") * usw, step)
    best = (None, math.inf)
    n = int(round(facts["hv_w_max"] / _v("wp_over_wn") / step))
    for i in range(int(round(facts["hv_w_min"] / step)), n + 1):
        wn = i * step
        wp = _snap_up(_v("wp_over_wn") * wn, step)
        worst = max(settle_tau(f, c_c, bound[c]["delta"], wn, wp, usw, uwp, w_u, l_u)["tau"] / bound[c]["tau_max"]
                    for c, f in b["corners"].items())
        if worst < best[1] * (1 - 1e-9):
            best = (wn, worst)
    return best


def _g_drive(b):
    """A driver's conductance per metre of nmos width at the typical corner (its pmos twice as wide pulls up as
    well): the kit's nmos at V_cm, as the transmission gates' figure, a conservative stand-in for a full gate drive."""
    f = b["corners"].get("tt") or next(iter(b["corners"].values()))
    return f["g_n_per_w"]


def _matching(sig_r, win, per, b, lsb_c, c_unit_area):
    """The transfer's errors by hand from the string unit's and C_C unit's matching: in the reading's LSB."""
    fine = 2 ** FINE_BITS
    w61 = max(1, round(abs(b["inputs"]["c_r"] - b["inputs"]["c_s"]) / lsb_c))
    def window(w):
        return sig_r * math.sqrt(fine * abs(w) * per) / per
    quarter = COARSE // 4
    sig_cu = CMIM_MM / math.sqrt(c_unit_area * 1e12)    # a C_C unit's share of C_C: the weight of a one-unit step
    return {
        "window_sigma": window(win), "window_sigma_reading": window(w61), "reading_codes": w61, "sigma_cu": sig_cu,
        # a code step moves one C_C unit by one tap step (per = 1), or a whole tap step (per = 16): its relative
        # error is the string unit's, and the C_C unit's where one unit moves alone
        "dnl_sigma": math.sqrt(sig_r ** 2 + (sig_cu ** 2 if per < fine else 0.0)),
        "inl_sigma": fine * sig_r * math.sqrt(quarter * (COARSE // 2 - quarter) / (COARSE // 2)) / per,
    }


def sized_figures(r, budget):
    """The DAC's sized figures, each with the bound that set it, its margin and its reason."""
    f, d = r["figures"], r["devices"]
    return {
        "dac_unit_side": {
            "value": d["runit"]["w"], "unit": "m", "set_by": "windowed error at the sizing's range",
            "margin": _v("window_sigma_max") / f["window_sigma"],
            "reason": f"the string unit's sigma ({f['sigma_r'] * 100:.3g} %, the kit's rppd matching over its "
                      f"area) puts the error between two codes {f['window_codes']} apart (the sizing's range) at "
                      f"{f['window_sigma']:.3g} LSB sigma, within {_v('window_sigma_max'):.3g} LSB; "
                      f"{_v('match_margin'):g}x the least area"},
        "dac_switch_width": {
            "value": d["sw"]["wn"], "unit": "m", "set_by": "plate settling at the worst corner",
            "margin": f["settle_margin_worst"], "corner": f["settle_corner"], "margin_typ": f["settle_margin"],
            "reason": f"a plate's time constant by hand (the string's segment with the trees hung on it, the tap, "
                      f"{N_SERIES} shared switches and the unit's own, on {f['c_load'] * 1e15:.3g} fF) is "
                      f"{f['tau_worst'] * 1e9:.3g} ns at {f['settle_corner']} ({f['tau'] * 1e9:.3g} ns typical): the "
                      f"largest step settles to a quarter of the comparator resolution at V_x within "
                      f"{_v('settle_share'):g} of the bit time; the width where the path's resistance and what the "
                      f"switches hang on the string balance (the string unit {f['widened']:.3g} times wider than "
                      f"long for the rest)"},
    }


def hand_analysis(r, budget):
    f, d = r["figures"], r["devices"]
    rows = [f"| {c} | {x['r_sw'] / 1e3:.3g} | {x['r_unit']:.4g} | {x['tau_string'] * 1e9:.3g} | "
            f"{x['tau_tap'] * 1e9:.3g} | {x['tau_path'] * 1e9:.3g} | {x['tau'] * 1e9:.3g} | {x['tau_max'] * 1e9:.3g} | "
            f"{x['settle_margin']:.3g}x |" for c, x in (r.get("corners") or {}).items()]
    return [
        "## The DAC (cell racer_dac)",
        f"- Architecture (docs/design.md, \"The DAC: architecture by hand analysis\"): a string of {COARSE} rppd "
        f"units (middle tap on VCM), an E and an O tree of hv switches and a swap giving taps k and k + 1, and "
        f"C_C in {2 ** FINE_BITS} units of {f['unit_cc'] * 1e15:.4g} fF interpolating between them; {DAC_BITS} "
        f"code pins, the sensor's {f['bits']} bits on the top ones ({f['codes_per_lsb']} DAC "
        f"code{'s' if f['codes_per_lsb'] > 1 else ''} a reading LSB).",
        f"- String unit: rppd {d['runit']['w'] * 1e6:.3g} x {d['runit']['l'] * 1e6:.3g} um (w x l), {f['r_unit']:.4g} "
        f"Ohm (the kit's 260 Ohm a square and its heads), {f['r_string'] / 1e3:.4g} kOhm in all: "
        f"{f['i_string'] * 1e6:.3g} uA from VREFP to VREFN. Its sigma {f['sigma_r'] * 100:.3g} % "
        f"({RPPD_MM * 100:g} % um over the side) gives, in the reading's LSB: windowed error "
        f"{f['window_sigma']:.3g} sigma at {f['window_codes']} codes (the range; at most {f['sigma_r_max'] * 100:.3g} % "
        f"for {_v('window_sigma_max'):.3g}), {f['window_sigma_reading']:.3g} at {f['reading_codes']} codes (the "
        f"example's reading), DNL {f['dnl_sigma']:.3g} sigma (a code step moves one C_C unit by a tap step: the string "
        f"unit's and the C_C unit's {f['sigma_cu'] * 100:.3g} %), INL {f['inl_sigma']:.3g} sigma "
        f"at a quarter of full scale (middle tied). Its area is set by the matching ({f['area_min'] * 1e12:.3g} um2 "
        f"at least, {_v('match_margin'):g}x); its shape ({f['widened']:.3g} times wider than long) by the settling.",
        f"- Settling by hand (settle_tau): a plate's time constant is the string's ({SEG} units from VCM to a "
        f"reference, each tap carrying {f['c_tap'] * 1e15:.3g} fF: its rppd and the trees' {TREE_NODES} nodes hung on "
        f"the taps, slowest mode R C / pi^2), the quarter tap's {f['r_tap'] / 1e3:.3g} kOhm and {N_SERIES} shared "
        f"switches (Wn {d['sw']['wn'] * 1e6:.3g} / Wp {d['sw']['wp'] * 1e6:.3g} um, at the least conductance where "
        f"the largest step lands) on {f['c_load'] * 1e15:.3g} fF (C_C's plates and the switch ends on them), and the "
        f"unit's own switch (Wn {d['usw']['wn'] * 1e6:.3g} / Wp {d['usw']['wp'] * 1e6:.3g} um). tau "
        f"{f['tau'] * 1e9:.3g} ns typical, {f['tau_worst'] * 1e9:.3g} ns at {f['settle_corner']}, against "
        f"{f['t_settle'] * 1e9:.4g} ns over the time constants from V_ref delta to a quarter of the resolution.",
        f"- Code-line drivers: {_v('drv_fanout'):g} switch gates ({f['c_gate_line'] * 1e12:.3g} pF) within "
        f"{_v('edge_max') * 1e9:.3g} ns: Wn {d['drv']['wn'] * 1e6:.3g} um in {d['drv']['ngn']} finger(s), Wp "
        f"{d['drv']['wp'] * 1e6:.3g} um in {d['drv']['ngp']} (the kit's widest finger at most each); logic gates Wn "
        f"{d['lg']['wn'] * 1e6:.3g} um.",
        f"- Charge from VREFP per conversion: the string's {f['i_string'] * 1e6:.3g} uA over "
        f"{f['t_conversion'] * 1e9:.4g} ns, {f['q_string'] * 1e12:.3g} pC, and C_C's {f['q_switching'] * 1e12:.3g} pC "
        f"switched at most; the string's area about {f['area_string'] * 1e12:.4g} um2.",
        "",
        "| corner | switch R_on (kOhm) | unit R (Ohm) | string (ns) | tap (ns) | path (ns) | tau (ns) | tau bound (ns) | margin |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "| choice | value | reason |",
        "|---|---|---|",
        *[f"| {k} | {v:.3g} {u} | {why} |" for k, (v, u, why) in INTERNAL.items()],
        "",
    ]
