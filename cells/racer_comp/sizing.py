"""The comparator with its preamplifier (cell racer_comp), sized from the readout's figures.

Topology (cells/racer_comp/schematic, docs/design.md): a telescopic preamp (nmos pair, nmos
cascodes, a plain pmos mirror) whose output VFB racer_core's S3 closes onto its inverting input V_x
(the paper's closed loop: V_x resets to V_cm + V_os); a cascoded second stage comparing VFB with
V_cm; output offset storage (two cmim caps onto the latch inputs, held at V_cm while AZ is high); a
StrongARM latch that decides on CLK's rising edge; a NAND set-reset latch and a buffer for DOUT.
(Between the two: a third stage, a copy of the second, with its own output offset storage.)

Every figure here is first-order hand analysis with the kit's estimated device facts (racer/kit.py);
the cell's benches measure each one (spec cells/racer_comp/spec.yaml). `size()` returns the device
sizes (one source of sizes: schematic, layout and benches read them) and the figures; the cell
interface (racer.cells) calls it with the system's budget and racer_core's sizing (S3's on-resistance).
"""
import math

TCL_PREFIX = "comp_"     # sizes.tcl keys: comp_in_w, ... (the schematic's ::racer(<key>))
CELL = "racer_comp"
CURRENT_ROW = "i_quiescent"   # the row whose limit bounds the comparator's static current (the tail is sized to it)
AROUND = "racer_core"    # the cell whose S3 closes the preamp's loop: its sizing comes first

K_BOLTZMANN = 1.380649e-23

# Design choices of the first comparator, each with its reason (printed in the hand analysis).
INTERNAL = {
    "ibias": (10e-6, "A", "the bench's bias current, sunk by a diode-connected unit nmos: every current "
                          "of the cell is a whole number of this unit"),
    "unit_w": (2e-6, "m", "the bias mirror's unit nmos, 2 um wide"),
    "unit_l": (2e-6, "m", "and 2 um long: V_ov about 0.3 V at 10 uA, matching of mirrored currents ~1 %"),
    "slew_share": (1 / 3, "", "share of the reset time the preamp may spend slewing V_x (C_total) from a "
                              "V_ref-sized start; the rest settles linearly"),
    "gm_id_in": (5.0, "1/V", "input pair's gm/I_D, strong inversion: a small gate on V_x (its capacitance "
                             "lowers delta) and a loop gain gm/I_D x V_A of about 40 dB, which keeps the Miller "
                             "multiple of the VFB-to-V_x coupling (S3's drain to source) small; the current buys the gm"),
    "gm_id_in_max": (8.0, "1/V", "the highest gm/I_D the pair may take when the decision noise asks for more gm than "
                                 "the tail gives at gm_id_in (V_ov 0.25 V; a 23 um pair at 80 uA on a 5 pF C_total "
                                 "passed every row at every corner, both views)"),
    "gm_id_step": (1.0, "1/V", "the step from gm_id_in towards gm_id_in_max"),
    "recovery_taus_min": (14.0, "", "fewest output time constants (A1 C_o / gm, by hand) in a bit's comparison window: "
                                    "the extracted output node is slower than the hand's (2.3x at a 1 um mirror) and a "
                                    "saturated output must come back within about 6 of its real ones; the example has 22"),
    "ugf_over_min": (1.3, "", "the preamp's UGF over the least that settles the reset, at the corner where its gm "
                              "on C_total is least (the kit's gm measured there): the drawn pair's gm/I_D sits under its "
                              "design value and the V_x wiring adds 5 % of C_total (the loop bench reads 0.83 of this "
                              "model's UGF at ss_hot); 1.3 leaves about 10 % beyond them"),
    "tail_max": (160e-6, "A", "the most preamp tail (16 bias units) before the reset is lengthened instead: what the "
                              "example's 100 ns reset needs at ss_hot; a sensor with more C_total gets a longer reset, "
                              "not more current (the static current is then about 220 uA: racer_comp's i_quiescent row, "
                              "200 uA, stands in the unmet list)"),
    "cas_over_in": (2.0, "", "cascode width over the input pair's: a lower V_gs leaves the pair its V_ds"),
    "l_in": (1e-6, "m", "input pair length: matching (A_vt / sqrt(WL)) and a gate-drain overlap small "
                        "against C_total"),
    "w_finger_max": (10e-6, "m", "the kit's largest hv finger width"),
    "l_load": (0.4e-6, "m", "pmos mirror length at the kit's minimum: a low output resistance keeps the "
                            "preamp's open-loop pole fast (overdrive recovery within a bit)"),
    "vov_load": (0.8, "V", "pmos mirror overdrive: its diode then sits near V_cm (the output's level in the "
                           "loop: no systematic offset) and its gm is half the pair's (its noise counts half)"),
    "vcn_over_vcm": (0.8, "V", "cascode gate above V_cm: the diode stands on the preamp's tail, so VCN follows "
                               "V_cm (and the supply); the input pair's V_ds about 0.8 V, the cascode's 0.35 V"),
    "l_vcn": (2e-6, "m", "the cascode bias diode's length"),
    "vth_body": (0.85, "V", "hv nmos threshold with its source at the tail (body effect), for the diode's width"),
    "w_pbias": (4e-6, "m", "the pmos bias mirror that feeds the cascode diode"),
    "l_pbias": (2e-6, "m", "and its length"),
    "s2_units": (2, "", "second stage tail in bias units (20 uA): its output nodes move within a few ns"),
    "s2_w": (4e-6, "m", "second-stage pair width"),
    "s2_l": (1e-6, "m", "second-stage pair length"),
    "s2_lcas": (0.45e-6, "m", "second-stage cascode length (isolates VFB from the latch's kickback)"),
    "s2_wload": (4e-6, "m", "second-stage diode loads, each with a cross-coupled pmos beside it: wide, so "
                            "the outputs sit about 1 V under VDD and the cascodes keep their V_ds at VDD 3.0 V"),
    "s2_wx": (3e-6, "m", "the cross-coupled pmos: three quarters of the diode's width cancels three quarters "
                         "of its conductance, the stage's gain about 7 without hysteresis (a quarter left)"),
    "s2_lload": (1e-6, "m", "second-stage load length"),
    "oos_side": (6e-6, "m", "output-offset-storage cmim side: 55 fF against the latch's 5 fF gate"),
    "sw_w": (0.3e-6, "m", "the storage switches: minimum width, least injection"),
    "latch_w_tail": (2e-6, "m", "StrongARM tail"),
    "latch_w_in": (4e-6, "m", "StrongARM input pair: 4 x 1 um, offset sigma about 7 mV (A_vt)"),
    "latch_l_in": (1e-6, "m", "StrongARM input pair length"),
    "latch_w_n": (1e-6, "m", "StrongARM cross-coupled nmos"),
    "latch_w_p": (1e-6, "m", "StrongARM cross-coupled pmos"),
    "latch_w_rst": (0.6e-6, "m", "StrongARM reset pmos"),
    "logic_wn": (0.6e-6, "m", "set-reset latch and buffer nmos"),
    "logic_wp": (0.6e-6, "m", "set-reset latch and buffer pmos"),
}

# First-order device facts of the hv MOS beyond racer/kit.py's (estimates; the benches measure).
GAMMA = 0.6                 # channel noise factor, moderate inversion
AVT = 10e-9                 # V m: hv pair mismatch, sigma(dV_T) sqrt(W L) (seen: 15 mV at 1 x 0.45 um)
VA_PER_L_P = 45e6           # V/m: hv pmos Early voltage per length (fitted: 8.9 / 0.4 um at 40 uA, ngspice)
C_OVERLAP_PER_W = 0.35e-9   # F/m (kit.py hv_cov_per_w)
C_JUNCTION_PER_W = 1.0e-9   # F/m: drain junction at mid-rail, per width (estimate)
DECISION_EXCESS = 2.05      # the decision noise a reading sees (.noise at VFB over the DC gain, S3 open, weighted as
                            # two samples one conversion apart: noise_decision_cal) over the output pole's white noise
                            # alone: the pair's and the load's 1/f noise and the second stage add to it; measured 0.95
                            # to 1.24x of 1.9 on the example and three sensors at tt, ss_hot and ff_cold: 2.05 centres it
FROZEN_EXCESS = 1.09        # the frozen noise's preamp part over 2 gamma (1 + gm_load / gm) kT/C_total, and a floor
FROZEN_FLOOR = 37e-6        # independent of C_total (V at 300 K, added in power): fitted to the frozen noise measured
                            # on the example and three sensors (0.64 to 5.1 pF) at tt, within 3 %


def _v(key):
    return INTERNAL[key][0]


def _snap(x, step=10e-9):
    return math.ceil(round(x / step, 6)) * step


def size(budget, sized, facts):
    """Devices and figures of the comparator for the budget (sizes.json's top level); S3's on-resistance
    from racer_core's sizing (sized before it)."""
    if AROUND not in sized:
        from racer.errors import RacerInputError
        raise RacerInputError(f"the comparator's sizing needs {AROUND}'s (S3's on-resistance): put {AROUND} "
                              "before it in the library's cells")
    from racer import cells
    o = budget["options"]
    i_max = cells.get(CELL).limit(CURRENT_ROW, "max")      # printed against the static current
    r_on = {c: x["s3_r_on"] for c, x in sized[AROUND]["corners"].items()}
    devices, figures, corners, t_need = _size(
        budget["c_total"], budget["comparator_resolution"], budget["inputs"]["v_ref"], facts["supply_v"],
        o["t_reset"], o["t_bit"], o["temp_c"], budget["comparator_noise_budget"], facts,
        sized[AROUND]["figures"]["s3_r_on"], budget["corners"], r_on, i_max)
    feedback = {"vx_noise": {c: x["v_comp"] for c, x in corners.items()}}
    if t_need:
        feedback["t_reset_min"] = t_need
        feedback["t_reset_why"] = (f"the preamp slews and settles C_total at {figures['tail_corner']} with at most "
                                   f"{_v('tail_max') * 1e6:.4g} uA of tail only in that time")
    return {"devices": devices, "figures": figures, "corners": corners, "feedback": feedback}


def _size(c_total, comp_res, v_ref, vdd, t_reset, t_bit, temp_c, noise_budget, facts, r_s3, corners, r_on, i_max):
    """Sizes and figures of racer_comp for a readout of C_total, resolution comp_res (V at V_x), at every corner
    of the library (the budget's: the kit's devices, C_total and V_ref there); its static current within i_max
    (a longer reset, t_need, where it does not fit)."""
    kT = K_BOLTZMANN * (temp_c + 273.15)
    ib = _v("ibias")
    kpn, kpp = facts["hv_nmos_kp"], facts["hv_pmos_kp"]
    ln_min, lp_min = facts["hv_nmos_l_min"], facts["hv_pmos_l_min"]
    wmax = _v("w_finger_max")
    v_cm = vdd / 2

    # ---- the preamp: the first gm/I_D (from gm_id_in up to gm_id_in_max) whose decision noise at its worst corner
    # fits the noise_decision row's budget (comp_noise_ratio x kT/C_total at the hottest corner) while its output
    # still recovers within a bit (recovery_taus_min): a large C_total asks for little noise, so for gm, which
    # comes from gm/I_D within the tail's budget; where none fits, the quietest that recovers (the sizing warns)
    hot = noise_budget * math.sqrt((max(f["temp_c"] for f in corners.values()) + 273.15) / (temp_c + 273.15))
    cands = []
    g = _v("gm_id_in")
    while g <= _v("gm_id_in_max") + 1e-9:
        cands += [(g, extra) for extra in range(0, int(round(_v("tail_max") / _v("ibias"))) + 1, 2)]
        g += _v("gm_id_step")
    scores = {}
    for cand in cands + [None]:
        if cand is None:                                  # none fits: the quietest of those that recover
            fast = {g: x for g, x in scores.items() if x[1]} or scores
            cand = min(fast, key=lambda g: fast[g][0])
        gm_id, extra = cand
        # ---- preamp tail: slew a V_ref-sized start on C_total within a share of the reset time, and reach the
        # UGF that settles the rest, at the corner where each is hardest (C_total, V_ref and gm there)
        t_slew = _v("slew_share") * t_reset
        i_slew_c = {c: f["c_total"] * f["v_ref"] / t_slew for c, f in corners.items()}
        # settling after the slew: from the pair's linear range (sqrt(2) V_ov) to a quarter of the resolution
        v_ov_in = 2 / gm_id
        n_tau = math.log(math.sqrt(2) * v_ov_in / (comp_res / 4))
        tau_max = (t_reset - t_slew) / n_tau
        ugf_min = 1 / (2 * math.pi * tau_max)
        i_ugf_c = {c: 2 * 2 * math.pi * _v("ugf_over_min") * ugf_min * f["c_total"] / (gm_id * f["gm_ratio"])
                   for c, f in corners.items()}
        need_c = {c: max(i_slew_c[c], i_ugf_c[c]) for c in corners}
        tail_corner = max(need_c, key=need_c.get)
        i_slew, i_ugf = i_slew_c[tail_corner], i_ugf_c[tail_corner]
        n_tail = max(2, math.ceil(need_c[tail_corner] / ib - 1e-9))
        n_tail += n_tail % 2                                  # even: the tail is drawn in two mirrored halves
        n_other = 2 + 2 * _v("s2_units")                      # bias branches, stages 2 and 3
        n_tail_max = int(math.floor(_v("tail_max") / ib + 1e-9))
        n_tail_max -= n_tail_max % 2
        t_need = 0.0
        if n_tail > n_tail_max:                               # both needs fall as 1 / t_reset
            t_need = t_reset * need_c[tail_corner] / (n_tail_max * ib) * (1 + 1e-6)
            n_tail = n_tail_max
        if extra and not t_need:                          # more tail than the reset needs, for the noise
            if n_tail + extra > n_tail_max:
                continue
            n_tail += extra
        i_tail = n_tail * ib
        i_d = i_tail / 2
        # ---- input pair: gm from gm/I_D; width from the square law at that gm
        gm1 = gm_id * i_d
        l_in = _v("l_in")
        w_in = l_in * gm1 ** 2 / (2 * kpn * i_d)
        ng_in = max(1, math.ceil(w_in / wmax - 1e-9))
        ng_in += ng_in % 2                                    # even fingers: common centroid ABBA
        w_in = ng_in * _snap(w_in / ng_in, 50e-9)
        ugf = gm1 / (2 * math.pi * c_total)
        w_cas = _v("cas_over_in") * w_in
        ng_cas = max(ng_in, 2 * math.ceil(w_cas / wmax / 2 - 1e-9))
        w_cas = ng_cas * _snap(w_cas / ng_cas, 50e-9)
        # ---- pmos mirror load: overdrive vov_load at I_D, minimum length
        l_p = _v("l_load")
        w_p = 2 * i_d / (kpp * _v("vov_load") ** 2) * l_p
        ng_p = max(1, math.ceil(w_p / wmax - 1e-9))
        ng_p += ng_p % 2
        w_p = ng_p * _snap(w_p / ng_p, 50e-9)
        gm_p = 2 * i_d / _v("vov_load")
        ro_p = VA_PER_L_P * l_p / i_d
        a1 = gm1 * ro_p                                       # the cascoded nmos side is far above ro_p
        # ---- output node: S3's drain, the mirror's and cascode's drains, the second stage's gate
        s2_w, s2_l = _v("s2_w"), _v("s2_l")
        c_o = (C_JUNCTION_PER_W * (w_p + w_in) + C_OVERLAP_PER_W * (w_p + w_in)
               + facts["hv_cox"] * s2_w * s2_l * 2 / 3 + 10e-15)
        tau_o = a1 * c_o / gm1                                # open-loop pole of the preamp (S3 open)
        # phase margin: the S3 pole R_on C_o (C_o against C_total) and the mirror's pole-zero doublet
        c_x = facts["hv_cox"] * w_p * l_p * 2 * 2 / 3
        f_mirror = gm_p / (2 * math.pi * c_x)
        f_s3 = 1 / (2 * math.pi * r_s3 * c_o)
        pm = 90 - math.degrees(math.atan(ugf / f_s3)) - math.degrees(math.atan(ugf / (2 * f_mirror)))
        # ---- cascode and its bias
        vcn = v_cm + _v("vcn_over_vcm")
        v_tail = v_cm - facts["hv_vth_n"] - v_ov_in
        l_vcn = _v("l_vcn")
        w_vcn = _snap(2 * ib * l_vcn / (kpn * (vcn - v_tail - _v("vth_body")) ** 2), 10e-9)
        w_vcn = max(w_vcn, facts["hv_w_min"])
        # ---- second stage, storage, latch
        gm_d = math.sqrt(kpp * _v("s2_wload") / _v("s2_lload") * 2 * _v("s2_units") * ib / 2)
        a2 = math.sqrt(kpn * s2_w / s2_l * 2 * _v("s2_units") * ib / 2) / (gm_d * (1 - _v("s2_wx") / _v("s2_wload")))
        c_oos = facts["cmim_ca"] * _v("oos_side") ** 2 + facts["cmim_cp"] * 4 * _v("oos_side")
        c_latch_in = facts["hv_cox"] * _v("latch_w_in") * _v("latch_l_in") * 2 / 3 + C_OVERLAP_PER_W * _v("latch_w_in")
        c_s3_in = facts["hv_cox"] * s2_w * s2_l * 2 / 3 + C_OVERLAP_PER_W * s2_w
        k_oos = c_oos / (c_oos + c_s3_in)                      # stage 2 -> stage 3's gates
        k_oos2 = c_oos / (c_oos + c_latch_in)                  # stage 3 -> the latch's gates
        gain_to_latch = a1 * a2 * k_oos * a2 * k_oos2
        # ---- offsets: the preamp's (cancelled by the loop and the storage), the latch's (divided by the gain)
        sig_in = math.sqrt(2) * AVT / math.sqrt(w_in * l_in)
        sig_load = math.sqrt(2) * AVT / math.sqrt(w_p * l_p) * gm_p / gm1
        sigma_pre = math.hypot(sig_in, sig_load)
        latch_sigma = math.sqrt(2) * AVT / math.sqrt(_v("latch_w_in") * _v("latch_l_in"))
        sigma_after = latch_sigma / gain_to_latch
        # ---- noise: the preamp's share frozen on V_x with S3 (closed-loop bandwidth gm1 / 4 C_total),
        # and its decision noise (open loop, bandwidth of the output pole)
        r = gm_p / gm1
        s_in = 2 * 4 * kT * GAMMA * (1 + r) / gm1              # V^2/Hz at the input
        v_frozen_ota = math.hypot(FROZEN_EXCESS * math.sqrt(s_in * gm1 / (4 * c_total)),
                                  FROZEN_FLOOR * math.sqrt((temp_c + 273.15) / 300))
        v_ktc = math.sqrt(kT / c_total)
        v_frozen = math.hypot(v_ktc, v_frozen_ota)
        v_decision = DECISION_EXCESS * math.sqrt(s_in / (4 * tau_o))
        v_comp = math.hypot(v_frozen_ota, v_decision)
        i_total = (n_tail + n_other) * ib                     # preamp (VCN's branch in its tail), bias, stages 2, 3
        # ---- the same at every corner: kT, C_total, the pair's gm (the kit's gm there at the same W, L, I_D),
        # the mirror's r_o (its Early voltage there), S3's R_on (racer_core's, there)
        per = {}
        for c, f in corners.items():
            kT_c = K_BOLTZMANN * (f["temp_c"] + 273.15)
            gm_c = gm1 * f["gm_ratio"]
            ro_c = f["ro_p_va_per_l"] * l_p / i_d
            tau_o_c = ro_c * c_o
            s_in_c = 2 * 4 * kT_c * GAMMA * (1 + gm_p / gm_c) / gm_c
            fro = math.hypot(FROZEN_EXCESS * math.sqrt(s_in_c * gm_c / (4 * f["c_total"])),
                             FROZEN_FLOOR * math.sqrt((f["temp_c"] + 273.15) / 300))
            dec = DECISION_EXCESS * math.sqrt(s_in_c / (4 * tau_o_c))
            ugf_c = gm_c / (2 * math.pi * f["c_total"])
            f_s3_c = 1 / (2 * math.pi * r_on.get(c, r_s3) * c_o)
            per[c] = {"v_ktc": math.sqrt(kT_c / f["c_total"]), "v_frozen_ota": fro, "noise_in_psd": s_in_c,
                      "v_frozen": math.hypot(math.sqrt(kT_c / f["c_total"]), fro), "v_decision": dec,
                      "v_comp": math.hypot(fro, dec), "ugf": ugf_c, "ugf_margin": ugf_c / ugf_min,
                      "slew_margin": i_tail / i_slew_c[c], "a1_db": 20 * math.log10(gm_c * ro_c),
                      "pm": 90 - math.degrees(math.atan(ugf_c / f_s3_c)) - math.degrees(math.atan(ugf_c / (2 * f_mirror)))}
        noise_corner = max(per, key=lambda c: per[c]["v_comp"])
        ugf_corner = min(per, key=lambda c: per[c]["ugf_margin"])
        pm_corner = min(per, key=lambda c: per[c]["pm"])
        dec_worst = max(x["v_decision"] for x in per.values())
        # the first gm/I_D is the cell's own design (its benches decide its recovery); a higher one must recover
        recovers = gm_id == cands[0][0] or t_bit * 0.75 / tau_o >= _v("recovery_taus_min")
        scores[cand] = (dec_worst, recovers)
        if (dec_worst <= hot and recovers) or len(scores) > len(cands):
            break
    preamps_tried = [(g, n, x[0], x[1]) for (g, n), x in scores.items()]

    devices = {
        "bias": {"w": _v("unit_w"), "l": _v("unit_l"), "ng": 1},
        "tail1": {"w": n_tail * _v("unit_w"), "l": _v("unit_l"), "ng": n_tail},
        "tail2": {"w": _v("s2_units") * _v("unit_w"), "l": _v("unit_l"), "ng": _v("s2_units")},
        "in": {"w": w_in, "l": l_in, "ng": ng_in},
        "cas": {"w": w_cas, "l": l_in, "ng": ng_cas},
        "load": {"w": w_p, "l": l_p, "ng": ng_p},
        "pbias": {"w": _v("w_pbias"), "l": _v("l_pbias"), "ng": 1},
        "vcn": {"w": w_vcn, "l": l_vcn, "ng": 1},
        "s2in": {"w": s2_w, "l": s2_l, "ng": 1},
        "s2cas": {"w": s2_w, "l": _v("s2_lcas"), "ng": 1},
        "s2load": {"w": _v("s2_wload"), "l": _v("s2_lload"), "ng": 1},
        "s2x": {"w": _v("s2_wx"), "l": _v("s2_lload"), "ng": 1},
        "oos": {"w": _v("oos_side"), "l": _v("oos_side"), "c": c_oos},
        "sw": {"w": _v("sw_w"), "l": ln_min, "ng": 1},
        "lt": {"w": _v("latch_w_tail"), "l": ln_min, "ng": 1},
        "li": {"w": _v("latch_w_in"), "l": _v("latch_l_in"), "ng": 1},
        "ln": {"w": _v("latch_w_n"), "l": ln_min, "ng": 1},
        "lp": {"w": _v("latch_w_p"), "l": lp_min, "ng": 1},
        "lr": {"w": _v("latch_w_rst"), "l": lp_min, "ng": 1},
        "gn": {"w": _v("logic_wn"), "l": ln_min, "ng": 1},
        "gp": {"w": _v("logic_wp"), "l": lp_min, "ng": 1},
    }
    figures = {
        "ibias": ib, "i_tail": i_tail, "n_tail": n_tail, "i_total": i_total,
        "t_slew": t_slew, "i_slew": i_slew, "i_ugf": i_ugf, "gm1": gm1, "v_ov_in": v_ov_in, "n_tau": n_tau,
        "ugf": ugf, "ugf_min": ugf_min, "gm_load": gm_p, "ro_load": ro_p, "a1": a1,
        "loop_gain_db": 20 * math.log10(a1), "c_o": c_o, "tau_o": tau_o, "f_mirror": f_mirror,
        "f_s3": f_s3, "pm": pm, "vcn": vcn, "a2": a2, "c_oos": c_oos, "k_oos": k_oos, "k_oos2": k_oos2,
        "gain_to_latch": gain_to_latch, "sigma_pre": sigma_pre, "sigma_after": sigma_after,
        "latch_sigma": latch_sigma, "noise_in_psd": s_in, "v_frozen_ota": v_frozen_ota, "v_ktc": v_ktc,
        "v_frozen": v_frozen, "v_decision": v_decision, "v_comp": v_comp, "noise_budget": noise_budget,
        "noise_margin": noise_budget / v_comp if v_comp > 0 else math.inf,
        "recovery_taus": t_bit * 0.75 / tau_o, "resolution": comp_res,
        "gm_id": gm_id, "preamps_tried": preamps_tried, "v_decision_hot_limit": hot,
        "tail_corner": tail_corner, "i_tail_need": need_c[tail_corner], "i_max": i_max, "n_tail_max": n_tail_max,
        "noise_corner": noise_corner, "v_comp_worst": per[noise_corner]["v_comp"],
        "ugf_corner": ugf_corner, "ugf_margin_worst": per[ugf_corner]["ugf_margin"],
        "pm_corner": pm_corner, "pm_worst": per[pm_corner]["pm"],
        "gate_cap_vx": facts["hv_cox"] * w_in * l_in * 2 / 3 / 2 + C_OVERLAP_PER_W * w_in * 2,
    }
    return devices, figures, per, t_need


def internal_rows():
    """(name, value, unit, reason) of every design choice, for the hand analysis."""
    return [(k, v[0], v[1], v[2]) for k, v in INTERNAL.items()]


def hand_analysis(c, budget):
    """Markdown section of the comparator's hand analysis from its sizing."""
    res_v = budget["comparator_resolution"]
    f = c["figures"]
    d = c["devices"]
    um = 1e6
    L = [
        "## Comparator and preamplifier (cell racer_comp)",
        "",
        f"- Bias: IBIAS = {f['ibias'] * um:.3g} uA sunk by a diode-connected unit nmos "
        f"({d['bias']['w'] * um:.3g} / {d['bias']['l'] * um:.3g} um); every current is a whole number of units.",
        f"- Preamp tail: slewing C_total over V_ref within {f['t_slew'] * 1e9:.3g} ns needs {f['i_slew'] * um:.3g} uA; "
        f"the UGF ({_v('ugf_over_min'):.3g}x the settling's least) at gm/I_D = {f['gm_id']:.3g} needs "
        f"{f['i_ugf'] * um:.3g} uA: {f['n_tail']} units, {f['i_tail'] * um:.3g} uA.",
        f"- Input pair: gm/I_D = {f['gm_id']:.3g}: gm = {f['gm1'] * um:.4g} uS, W/L = {d['in']['w'] * um:.4g} / "
        f"{d['in']['l'] * um:.3g} um in {d['in']['ng']} fingers (common centroid), V_ov ~ {f['v_ov_in']:.3g} V. "
        f"The first gm/I_D from {_v('gm_id_in'):.3g} whose decision noise at its worst corner fits the noise_decision "
        f"budget ({f['v_decision_hot_limit'] * 1e6:.3g} uV at the hottest corner) and whose output recovers within a "
        f"bit, at the tail the reset needs and then with more (in bias units, at most the tail's budget): tried "
        f"(gm/I_D, extra units, worst decision noise, recovers) "
        + "; ".join(f"{g:.3g}, +{n}, {v * 1e6:.3g} uV, {'yes' if ok else 'no'}" for g, n, v, ok in f["preamps_tried"])
        + ".",
        f"- Unity-gain frequency of the S3 loop: gm / (2 pi C_total) = {f['ugf'] / 1e6:.4g} MHz; settling from the "
        f"pair's linear range to a quarter of the resolution takes {f['n_tau']:.3g} time constants in what the slew "
        f"leaves of t_reset: at least {f['ugf_min'] / 1e6:.4g} MHz ({f['ugf'] / f['ugf_min']:.3g}x).",
        f"- Loop gain: gm x r_o of the pmos mirror ({f['ro_load'] / 1e3:.4g} kOhm at L = {d['load']['l'] * um:.3g} um): "
        f"{f['a1']:.4g} ({f['loop_gain_db']:.3g} dB); the nmos side is cascoded, so V_x sees the input pair's "
        f"gate-drain overlap once, not multiplied by the gain (about {f['gate_cap_vx'] * 1e15:.3g} fF on V_x).",
        f"- Phase margin: the S3 pole (R_on with the output node's {f['c_o'] * 1e15:.3g} fF, {f['f_s3'] / 1e6:.4g} MHz) "
        f"and the mirror's doublet ({f['f_mirror'] / 1e6:.4g} MHz) against the UGF: {f['pm']:.3g} deg.",
        f"- Open loop (S3 open): the preamp's output pole tau = A1 C_o / gm = {f['tau_o'] * 1e9:.3g} ns; a bit's "
        f"comparison window (3/4 of t_bit) holds {f['recovery_taus']:.3g} of them: the output recovers from "
        "a saturating step of the opposite sign (why the mirror is short and not cascoded).",
        f"- Cascode bias VCN = V_cm + {_v('vcn_over_vcm'):.3g} V = {f['vcn']:.3g} V from a {d['vcn']['w'] * um:.3g} / "
        f"{d['vcn']['l'] * um:.3g} um diode at IBIAS standing on the preamp's tail: it follows V_cm.",
        f"- Second and third stages (cascoded pairs, diode loads with cross-coupled pmos): gain ~ {f['a2']:.3g} each; "
        f"each drives {f['c_oos'] * 1e15:.3g} fF of output offset storage onto the next gates ({f['k_oos']:.3g} and "
        f"{f['k_oos2']:.3g} kept), held at V_cm while AZ is high: {f['gain_to_latch']:.4g} from V_x to the latch. "
        "The third stage's inputs are both floating storage nodes: the latch's kick reaches them alike.",
        f"- Offsets: the preamp's own ({f['sigma_pre'] * 1e3:.3g} mV sigma by A_vt) is cancelled by the loop (V_x resets "
        f"to it) and the storage; the second stage's by the storage; the latch's {f['latch_sigma'] * 1e3:.3g} mV divided "
        f"by the gain: {f['sigma_after'] * 1e6:.3g} uV sigma at V_x, against a quarter of the resolution "
        f"{res_v / 4 * 1e6:.3g} uV.",
        f"- Noise: input-referred {math.sqrt(f['noise_in_psd']) * 1e9:.3g} nV/rtHz; frozen on V_x with S3: kT/C "
        f"{f['v_ktc'] * 1e6:.3g} uV and the preamp's {f['v_frozen_ota'] * 1e6:.3g} uV (closed-loop band gm / 4 C_total), "
        f"{f['v_frozen'] * 1e6:.3g} uV in all; decision noise {f['v_decision'] * 1e6:.3g} uV (output pole). The "
        f"comparator's share {f['v_comp'] * 1e6:.3g} uV against the budget {f['noise_budget'] * 1e6:.3g} uV "
        f"({f['noise_margin']:.3g}x).",
        f"- Current: {f['i_total'] * um:.3g} uA static (preamp, bias branches, second and third stages); the latch draws only "
        "while it decides.",
        "",
        "| choice | value | reason |",
        "|---|---|---|",
    ]
    for k, v, unit, why in internal_rows():
        shown = f"{v * um:.3g} um" if unit == "m" else (f"{v * um:.3g} uA" if unit == "A" else f"{v:.3g} {unit}".strip())
        L.append(f"| {k} | {shown} | {why} |")
    L.append("")
    return L


def sized_figures(r, budget):
    """The comparator's sized figures, each with the bound that set it, its margin and its reason."""
    c = r["figures"]
    out = {}
    per = r.get("corners") or {}
    tt = per.get("tt") or {}
    out["comp_tail_current"] = {
        "value": c["i_tail"], "unit": "A", "set_by": "reset: slewing and UGF at the worst corner",
        "margin": c["i_tail"] / max(c["i_slew"], c["i_ugf"]), "corner": c["tail_corner"],
        "margin_typ": tt.get("slew_margin") and min(tt["slew_margin"], tt["ugf_margin"] / _v("ugf_over_min")),
        "reason": f"the preamp slews a V_ref-sized start on C_total within a third of t_reset "
                  f"({c['i_slew'] * 1e6:.3g} uA at {c['tail_corner']}) and reaches its UGF there with the kit's gm "
                  f"({c['i_ugf'] * 1e6:.3g} uA); in whole bias units ({c['n_tail']}), at most "
                  f"{_v('tail_max') * 1e6:.3g} uA (a longer reset beyond); the static current "
                  f"{c['i_total'] * 1e6:.3g} uA against the i_quiescent row's {c['i_max'] * 1e6:.3g} uA"}
    out["comp_ugf"] = {
        "value": c["ugf"], "unit": "Hz", "set_by": "reset settling", "margin": c["ugf_margin_worst"],
        "corner": c["ugf_corner"], "margin_typ": c["ugf"] / c["ugf_min"],
        "reason": f"gm / (2 pi C_total) of the S3 loop against the {c['ugf_min'] / 1e6:.3g} MHz that settles V_x to a "
                  f"quarter of the comparator resolution in what the slew leaves of t_reset; least at "
                  f"{c['ugf_corner']} (the kit's gm and C_total there); phase margin by hand {c['pm_worst']:.3g} deg "
                  f"at {c['pm_corner']}"}
    nc = c["noise_corner"]
    hot = budget["comparator_noise_budget"] / budget["ktc_vx"] * math.sqrt(
        max(f["kT"] for f in budget["corners"].values()) / budget["c_total"])
    out["comp_noise"] = {
        "value": per[nc]["v_decision"], "unit": "V", "set_by": "comparator noise budget (hottest corner)",
        "margin": hot / per[nc]["v_decision"], "corner": nc,
        "margin_typ": hot / per["tt"]["v_decision"] if "tt" in per else None,
        "reason": f"the preamp's decision noise (its output pole's band, 1/f and the second stage: x{DECISION_EXCESS}) "
                  f"at {nc}, where its noise is largest, against comp_noise_ratio x kT/C_total at the hottest corner "
                  f"= {hot * 1e6:.3g} uV (the noise_decision row); frozen on V_x with S3 there "
                  f"{per[nc]['v_frozen'] * 1e6:.3g} uV with kT/C"}
    out["comp_offset_after_az"] = {
        "value": c["sigma_after"], "unit": "V", "set_by": "gain to the latch", "margin": c["resolution"] / 4 / c["sigma_after"],
        "reason": f"the latch's offset over the gain from V_x to it ({c['gain_to_latch']:.3g}): sigma against a quarter "
                  "of the comparator resolution"}
    return out
