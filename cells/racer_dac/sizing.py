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
    "tap_share": (0.5, "", "share of a plate's time constant the string's tap may take (the switches the rest): the "
                           "string unit is drawn wider than long where a square one would take more"),
    "load_over_cc": (1.5, "", "the capacitance a tree path charges over C_C: the units' plates and the bus and tree "
                              "nodes' junctions (the prototype's 16 units on 100 fF of bus each)"),
    "sw_snap": (50e-9, "m", "switch widths in steps of 50 nm"),
    "wp_over_wn": (2.0, "", "transmission gates: pmos twice as wide"),
    "drv_fanout": (256, "", "the most switch gates one code line drives (E's first level: 256 switches on D4)"),
    "edge_max": (2e-9, "s", "a code line's edge at that fanout: within a hundredth of the bit time"),
}
N_SERIES = 10            # switches in a plate's path: 8 tree levels (E's first included), the swap, the unit's gate
RPPD_MM = 0.0162         # sigma(R)/R x sqrt(w l in um^2) of the kit's rppd: docs/dac/run.sh step 3 at 2b7175f read
                         # 0.40-0.41 % at 2u x 8u and 0.19-0.20 % at 4u x 16u (1024 resistors a seed, three seeds)
RPPD_RSH = 260.0         # Ohm a square, and the two contact heads 70e-6 Ohm m over the width (the kit's rppd value)
RPPD_HEAD = 70e-6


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
    # settling: a plate's path (N_SERIES switches and the tap's Thevenin resistance) charges the units and
    # the buses; the largest step (up to V_ref at the plates) settles within settle_share of a bit to a
    # quarter of the comparator resolution as V_x sees it (times delta)
    c_load = _v("load_over_cc") * c_c
    res = b["comparator_resolution"]
    t_avail = _v("settle_share") * o["t_bit"]
    per_c = {}
    for name, f in b["corners"].items():
        delta = b["delta"] * f["cmim_factor"]          # within a few % at a cap corner; the bound is ln
        n_tau = math.log(max(f["v_ref"] * delta / (res / 4), math.e))
        per_c[name] = {"n_tau": n_tau, "tau_max": t_avail / n_tau,
                       "g_per_wn": f["g_n_per_w"] + _v("wp_over_wn") * f["g_p_per_w"]}
    tau_min = min(x["tau_max"] for x in per_c.values())
    # the string unit: square for matching, unless the tap's resistance (a quarter tap between VCM and a rail,
    # 32 units) would take more than tap_share of the path's time constant: then wider than long, its area kept
    l_u = w_u = side
    r_u_max = _v("tap_share") * tau_min / c_load / (COARSE // 8)
    if unit_r(side, side) > r_u_max:
        k = 1.0
        while unit_r(side * math.sqrt(k), side / math.sqrt(k)) > r_u_max and k < 1e4:
            k *= 1.1
        w_u = _snap_up(side * math.sqrt(k), _v("r_snap"))
        l_u = max(_v("r_side_min"), _snap_up(area_min / w_u, _v("r_snap")))
    sig_r = RPPD_MM / math.sqrt(w_u * l_u * 1e12)
    r_u = unit_r(w_u, l_u)
    r_string = COARSE * r_u
    r_tap = (COARSE // 4) * r_u / 2
    figures = {"bits": bits, "codes_per_lsb": per, "window_codes": win, "sigma_r_max": sig_r_max, "sigma_r": sig_r,
               "r_unit": r_u, "r_string": r_string, "side": side, "area_min": area_min, "r_unit_max": r_u_max}
    figures.update(_matching(sig_r, win, per, b, lsb_c))
    for name, x in per_c.items():
        x["r_sw_max"] = (x["tau_max"] / c_load - r_tap) / N_SERIES
        x["wn"] = 1 / (x["r_sw_max"] * x["g_per_wn"])
    hard = max(per_c, key=lambda c: per_c[c]["wn"])
    wn = max(facts["hv_w_min"], _snap_up(per_c[hard]["wn"], _v("sw_snap")))
    wp = _snap_up(_v("wp_over_wn") * wn, _v("sw_snap"))
    ln_, lp_ = facts["hv_nmos_l_min"], facts["hv_pmos_l_min"]
    for name, x in per_c.items():
        x["r_sw"] = 1 / (wn * x["g_per_wn"])
        x["tau"] = c_load * (N_SERIES * x["r_sw"] + r_tap)
        x["margin"] = x["tau_max"] / x["tau"]
    # code-line drivers: drv_fanout switch gates (nmos and pmos of a transmission gate) within edge_max
    c_gate = _v("drv_fanout") * facts["hv_cox"] * (wn * ln_ + wp * lp_)
    g_drv = _g_drive(b)
    drv_wn = max(facts["hv_w_min"], _snap_up(c_gate / (_v("edge_max") / 2.2) / g_drv, _v("sw_snap")))
    lg_wn = facts["hv_w_min"] * 2                     # logic gates: NAND2/NOR2 and inverters, small
    devices = {
        "runit": {"w": w_u, "l": l_u, "r": r_u, "n": COARSE},
        "sw": {"wn": wn, "wp": wp, "ln": ln_, "lp": lp_},
        "lg": {"wn": lg_wn, "wp": _snap_up(_v("wp_over_wn") * lg_wn, _v("sw_snap")), "ln": ln_, "lp": lp_},
        "drv": {"wn": drv_wn, "wp": _snap_up(_v("wp_over_wn") * drv_wn, _v("sw_snap")), "ln": ln_, "lp": lp_},
        # C_C's unit, C_C / 16: racer_core's array will draw it (issue 20); this cell's benches put it on its outputs
        "unit_cc": dict(cmim_square(max(c_c / 2 ** FINE_BITS, c_unit_min), facts), n=2 ** FINE_BITS),
    }
    t_conv = o["t_reset"] + (bits + 1) * o["t_bit"]     # reset, the plate step, one bit time per bit
    feedback = {}
    if c_c / 2 ** FINE_BITS < c_unit_min * (1 - 1e-9):   # C_C's unit must be a legal cmim: C_C at least 16 of them
        feedback["c_c_min"] = 2 ** FINE_BITS * c_unit_min
        feedback["c_c_min_why"] = (f"the DAC's {2 ** FINE_BITS} units of C_C / {2 ** FINE_BITS} (cell racer_dac) are "
                                   f"each at least the kit's least square cmim, {c_unit_min * 1e15:.3g} fF "
                                   f"(its {c_side_min * 1e6:.3g} um side and its area floor)")
    i_str = 2 * v_ref / r_string
    figures.update({
        "c_load": c_load, "r_tap": r_tap, "settle_corner": hard, "c_gate_line": c_gate, "g_drv": g_drv,
        "tau": per_c.get("tt", per_c[hard])["tau"], "tau_worst": per_c[hard]["tau"],
        "settle_margin": per_c.get("tt", per_c[hard])["margin"], "settle_margin_worst": per_c[hard]["margin"],
        "i_string": i_str, "q_string": i_str * t_conv, "t_conversion": t_conv,
        "q_switching": c_c * v_ref, "unit_cc": c_c / 2 ** FINE_BITS,
        "area_string": COARSE * (w_u + 1.0e-6) * (l_u + 2 * 0.86e-6 + 0.6e-6),   # heads 0.86 um (the kit's lhead)
    })
    corners = {c: {"tau": x["tau"], "tau_max": x["tau_max"], "settle_margin": x["margin"], "r_sw": x["r_sw"]}
               for c, x in per_c.items()}
    return {"devices": devices, "figures": figures, "corners": corners, "feedback": feedback}


def _g_drive(b):
    """A driver's conductance per metre of nmos width at the typical corner (its pmos twice as wide pulls up as
    well): the kit's nmos at V_cm, as the transmission gates' figure, a conservative stand-in for a full gate drive."""
    f = b["corners"].get("tt") or next(iter(b["corners"].values()))
    return f["g_n_per_w"]


def _matching(sig_r, win, per, b, lsb_c):
    """The transfer's errors by hand from the string unit's matching: in the reading's LSB."""
    fine = 2 ** FINE_BITS
    w61 = max(1, round(abs(b["inputs"]["c_r"] - b["inputs"]["c_s"]) / lsb_c))
    def window(w):
        return sig_r * math.sqrt(fine * abs(w) * per) / per
    quarter = COARSE // 4
    return {
        "window_sigma": window(win), "window_sigma_reading": window(w61), "reading_codes": w61,
        "dnl_sigma": fine * sig_r / per,                # a coarse boundary: one unit's deviation, 16 DAC codes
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
            "reason": f"a plate's path ({N_SERIES} switches and the tap) charges {f['c_load'] * 1e15:.3g} fF with "
                      f"tau {f['tau_worst'] * 1e9:.3g} ns at {f['settle_corner']} ({f['tau'] * 1e9:.3g} ns typical): "
                      f"the largest step settles to a quarter of the comparator resolution at V_x within "
                      f"{_v('settle_share'):g} of the bit time"},
    }


def hand_analysis(r, budget):
    f, d = r["figures"], r["devices"]
    rows = [f"| {c} | {x['r_sw'] / 1e3:.3g} | {x['tau'] * 1e9:.3g} | {x['tau_max'] * 1e9:.3g} | "
            f"{x['settle_margin']:.3g}x |" for c, x in (r.get("corners") or {}).items()]
    return [
        "## The DAC (cell racer_dac)",
        f"- Architecture (docs/design.md, \"The DAC: architecture by hand analysis\"): a string of {COARSE} rppd "
        f"units (middle tap on VCM), an E and an O tree of hv switches and a swap giving taps k and k + 1, and "
        f"C_C in {2 ** FINE_BITS} units of {f['unit_cc'] * 1e15:.4g} fF interpolating between them; {DAC_BITS} "
        f"code pins, the sensor's {f['bits']} bits on the top ones ({f['codes_per_lsb']} DAC "
        f"code{'s' if f['codes_per_lsb'] > 1 else ''} a reading LSB).",
        f"- String unit: rppd {d['runit']['w'] * 1e6:.3g} x {d['runit']['l'] * 1e6:.3g} um, {f['r_unit']:.4g} Ohm "
        f"(the kit's 260 Ohm a square and its heads), {f['r_string'] / 1e3:.4g} kOhm in all: "
        f"{f['i_string'] * 1e6:.3g} uA from VREFP to VREFN. Its sigma {f['sigma_r'] * 100:.3g} % "
        f"({RPPD_MM * 100:g} % um over the side) gives, in the reading's LSB: windowed error "
        f"{f['window_sigma']:.3g} sigma at {f['window_codes']} codes (the range; at most {f['sigma_r_max'] * 100:.3g} % "
        f"for {_v('window_sigma_max'):.3g}), {f['window_sigma_reading']:.3g} at {f['reading_codes']} codes (the "
        f"example's reading), DNL {f['dnl_sigma']:.3g} sigma at a coarse boundary, INL {f['inl_sigma']:.3g} sigma "
        f"at a quarter of full scale (middle tied).",
        f"- Switches: {N_SERIES} in a plate's path, each Wn {d['sw']['wn'] * 1e6:.3g} / Wp {d['sw']['wp'] * 1e6:.3g} um "
        f"(a transmission gate; one polarity where the tree passes only low or only high taps): tau "
        f"{f['tau'] * 1e9:.3g} ns typical on {f['c_load'] * 1e15:.3g} fF, {f['tau_worst'] * 1e9:.3g} ns at "
        f"{f['settle_corner']}.",
        f"- Code-line drivers: {_v('drv_fanout'):g} switch gates ({f['c_gate_line'] * 1e12:.3g} pF) within "
        f"{_v('edge_max') * 1e9:.3g} ns: Wn {d['drv']['wn'] * 1e6:.3g} um; logic gates Wn {d['lg']['wn'] * 1e6:.3g} um.",
        f"- Charge from VREFP per conversion: the string's {f['i_string'] * 1e6:.3g} uA over "
        f"{f['t_conversion'] * 1e9:.4g} ns, {f['q_string'] * 1e12:.3g} pC, and C_C's {f['q_switching'] * 1e12:.3g} pC "
        f"switched at most; the string's area about {f['area_string'] * 1e12:.4g} um2.",
        "",
        "| corner | switch R_on (kOhm) | tau (ns) | tau bound (ns) | margin |",
        "|---|---|---|---|---|",
        *rows,
        "",
        "| choice | value | reason |",
        "|---|---|---|",
        *[f"| {k} | {v:.3g} {u} | {why} |" for k, (v, u, why) in INTERNAL.items()],
        "",
    ]
