"""racer_core's equation benches (`racer bench`): one ngspice bench per equation of Kung, Lee, Howe.

Each bench is a folder of this one (`eq1/` ... `eq10/`: deck.spice, measures.spice) rendered by
racer.benches.render with the cell's header.spice. It runs the sized cell (sizes.json and the
netlist of a view) through the sizing's switching sequence (Table IV: plate levels of C_R and C_S in
step 1, S3 closed, and step 2, S3 open; g the factor the sequence puts on eq. 1) and holds what the
circuit does against the hand figure of the sizing. The deck computes its rows itself and echoes a
PASS or FAIL line (so that `ngspice -b deck.spice` in the folder tells a designer the verdict); racer
bench recomputes every row here from the deck's raw measures, judges it with racer.spec, and
requires the deck's figure to agree.

What each bench measures, and its rows (value = simulated / hand unless said):

- eq1: the null of the measurement cycle (plates switch) by linear solve from two DAC codes, then a
  run at the null; the same for a calibration cycle (no plate moves), subtracted: the reading
  against g V_ref (C_R - C_S)_drawn / C_C.                                   row eq1_null_ratio
- eq3: the DAC at the null +- 1/2 LSB: the V_x error it leaves, against delta lsb_v / 2.  eq3_vx_ratio
- eq4: delta = V_x step / DAC step after step 2, against C_C / C_total.     eq4_delta_ratio
- eq5: closed loop (the preamp, with a planted input offset V_os, drives VFB): V_DAC_cal by linear
  solve against -Q_S3 / C_C, Q_S3 the charge S3 puts on V_x measured as a current (its V_x terminals
  through a 0 V source in eq5's copy of the netlist, integrated from S3's opening to the DAC step;
  C_C the sizing's at the cap corner); and the calibration's change with V_os (0 and options.vos),
  which the closed loop cancels.
                                                          eq5_cal_ratio, eq5_vos_gain (V/V, hand 0)
- eq6: open loop (VFB on a V_cm source; V_os the comparator's threshold): (V_DAC_cal(V_os) -
  V_DAC_cal(0)) / V_os against C_total / C_C.                                 eq6_vos_ratio
- eq7: a SAR of `bits` bits (binary search in the .control loop, one tran per trial) finds V_DAC_cal;
  its negative is preset on C_C in the measurement cycle, whose SAR reads V_DAC_meas: against
  g V_ref (C_R - C_S)_drawn / C_C in LSB, limit eq. (7)'s +-4 dV.            eq7_meas_error (LSB)
- eq8: the same two SARs, the calibration subtracted digitally; dC/C_S = V_DAC / (g V_ref) x
  (C_C/C_S)_sizing (eq. 8) against the drawn (C_R - C_S)/C_S, and its error in units of the eq. (9)
  bar 4 dV / (|g| V_ref) x C_C/C_S.                                 eq8_ratio, eq9_error_bar (bars)
- eq10: `.noise` with S3 closed (the state just before it opens), integrated over frequency: V_x's
  rms, and the rms of the charge S3 freezes on V_x referred to V_x (q_x / C_total, a noiseless probe),
  against sqrt(kT / C_total).                                  eq10_vx_noise, eq10_frozen_noise

Ideal stand-ins of the benches (each row says which it leans on): the DAC (an ideal source until
the DAC issue), VFB (an ideal V_cm source, or the preamp: an ideal VCVS with one pole and a clamped
output, until racer_comp), the comparator (it decides on V_x - V_th at the end of a phase, V_th =
V_cm + V_os). C_P is the sensor's fixed capacitor, as in racer sim's benches.
"""
import math

from racer import benches as B
from racer import cells
from racer import sequences
from racer import spice
from racer.errors import RacerInputError

K_BOLTZMANN = 1.380649e-23

SIZES_KEYS = ("c_c", "c_s_drawn", "c_r_drawn", "c_total", "delta", "inputs")

def _faults():
    """The faults this step plants: racer sim's (figures.py FAULTS) of its netlist and C_P, the preamp's own."""
    fig = cells.module("racer_core", "figures")
    mine = ("c_c_halved", "dac_read_with_wrong_sign", "s3_four_times_wider_with_calibration_off", "c_s_unit_mis_sized",
            "s3_pmos_wide", *fig.C_P_FAULTS)
    return {**{k: fig.FAULTS[k] for k in mine},
            "preamp_gain_too_low": f"the preamp stand-in's gain {PREAMP_LOW_GAIN:g} (bench wiring): the closed loop "
                                   f"leaves V_os / {PREAMP_LOW_GAIN + 1:g} uncancelled"}


# The comparator offset the benches plant when the sizing names none (sizes.json options.vos).
# A few mV: an untrimmed hv input pair (sigma(dVgs) 15 mV was seen on a 1u/0.45u pair at 1 uA).
VOS_DEFAULT = 5e-3

# The preamp stand-in (eq5, eq7, eq8), until racer_comp: an ideal VCVS of gain A, one pole, its output
# clamped to V_cm +- swing x V_ref. A = 1e5: the closed loop leaves V_os / (A delta) on V_DAC_cal (0.7 uV
# for 10 mV), 1e-3 of the 0.7 mV calibration voltage. GBW 5 MHz: below S3's pole (R_on C_total, R_on
# <= 6.1 kOhm by the sizing: >= 19 MHz), so the loop is stable; it settles in 1 / (2 pi GBW) = 32 ns,
# 12 time constants within t_phase. swing 0.5: S3's far side stays 0.8 V inside the rails (both of
# S3's devices off) while the DAC walks V_x during a SAR. A pole-less high-gain VCVS stalls ngspice
# (time step too small) when S3 opens.
PREAMP = {"gain": 1e5, "gbw": 5e6, "swing": 0.5, "r": 1e6}
# preamp_gain_too_low's gain (the same GBW): the closed loop cancels V_os only by A / (1 + A), so V_os / (1 + A)
# reaches the calibration times C_total / C_C: eq5_vos_gain 0.6 V/V against its +-0.05
PREAMP_LOW_GAIN = 10

# Planted faults: the netlist faults are racer sim's (figures.apply_fault edits a copy of the netlist);
# dac_sign drives the DAC with the sign opposite to what the readout assumes; s3_wide_nocal widens S3
# by 4 and leaves the calibration out (no subtraction in eq1/eq8, no preset in eq7); the C_P faults put
# racer sim's C_P (figures.c_p) on V_x; preamp_gain_too_low gives the preamp stand-in PREAMP_LOW_GAIN.
FAULTS = _faults()

# The noise analysis (eq10): V_x's pole (S3's R_on on C_total, 20-40 MHz) and the plates' (S1/S2's
# R_on on their few fF of junction, ~0.5 GHz) lie four decades inside 1 kHz .. 1 THz; 20 points a decade.
NOISE = {"fmin": 1e3, "fmax": 1e12, "per_decade": 20}

# eq5's ammeter: a 0 V source between S3's V_x terminals (every MOS between VX and VFB, and in an extracted
# netlist every capacitor between VX and S3's gates) and VX, in the copy of the netlist eq5 runs; a CCCS
# copies its current into an integrating capacitor, whose voltage times its capacitance is the charge S3
# has put on V_x, Q_S3: measured apart from V_x's step and C_total. The integral is the simulator's own,
# made with the circuit's integration formula and time steps: for the example it agrees with C_total x V_x's
# step within 0.1 %, where a meas integ of the ammeter's current over the output points read 15 to 40 % off.
# c: Q_S3 (0.05 to 0.4 fC for the example) reads 0.05 to 0.4 V on 1 fF, far above ngspice's vntol;
# r: the integrator's DC path (none else), R C = 1 s against a 1.6 us run, a droop of 2e-6.
S3_AMMETER = {"source": "VRACERQS3", "net": "racer_s3_vx", "cccs": "FRACERQS3", "q_net": "racer_qs3",
              "cap": "CRACERQS3", "c": 1e-15, "res": "RRACERQS3", "r": 1e15}

NULL_RESIDUAL_MAX_LSB = 0.1     # a run at a null must land V_x within this of its target (as racer sim)
AGREE_REL = 1e-6                # the deck's own figure and racer bench's must agree to this

DAC = "DAC: ideal source until the DAC issue"
PREAMP_NOTE = "preamp: ideal VCVS until racer_comp"
VFB_SOURCE = "VFB: ideal V_cm source (preamp) until racer_comp"
COMPARATOR = "comparator: ideal offset source and decision until racer_comp"


class Eq:
    """A bench: its title, the ideal stand-ins it leans on, the measures meas.txt must hold, and its
    ngspice analyses (a run-order hint: the long ones start first). Its rows are the spec's rows that
    name it (`bench: [eqN]`)."""
    def __init__(self, title, stand_ins, expect, runs):
        self.title, self.stand_ins, self.expect, self.runs = title, stand_ins, expect, runs


def _null(p):
    return tuple(f"{p}_{k}" for k in ("v0", "v2", "v3", "w0", "w3"))


EQUATIONS = {
    "eq1": Eq("eq. (1): the null against g V_ref (C_R - C_S) / C_C, calibration subtracted",
              (DAC, VFB_SOURCE), _null("c") + _null("m") + ("eq1_null_ratio",), 4),
    "eq3": Eq("eq. (3): V_x error of the DAC at the null +- 1/2 LSB against delta lsb_v / 2",
              (DAC, VFB_SOURCE), _null("s") + ("p_v0", "p_v3", "n_v0", "n_v3", "eq3_vx_ratio"), 4),
    "eq4": Eq("eq. (4): delta = V_x step / DAC step against C_C / C_total",
              (DAC, VFB_SOURCE), ("u_v2", "u_v3", "d_v2", "d_v3", "eq4_delta_ratio"), 2),
    "eq5": Eq("eq. (5): closed-loop V_DAC_cal against -Q_S3 / C_C, and its change with V_os",
              (DAC, PREAMP_NOTE),
              tuple(f"{p}_{k}" for p in "ab" for k in ("v0", "v1", "v2", "v3", "w3", "q1", "q2"))
              + ("eq5_cal_ratio", "eq5_vos_gain"), 4),
    "eq6": Eq("eq. (6): open-loop V_DAC_cal per V_os against C_total / C_C",
              (DAC, COMPARATOR),
              tuple(f"{p}_{k}" for p in "ab" for k in ("v0", "v2", "v3", "w3")) + ("eq6_vos_ratio",), 4),
    "eq7": Eq("eq. (7): V_DAC_meas (SAR) after the calibration preset, against eq. (1)",
              (DAC, PREAMP_NOTE), ("c_code", "m_code", "eq7_meas_error"), 24),
    "eq8": Eq("eq. (8), (9): dC/C_S read (SAR, calibration subtracted) against the drawn ratio",
              (DAC, PREAMP_NOTE),
              ("c_code", "m_code", "eq8_ratio", "eq9_error_bar"), 24),
    "eq10": Eq("eq. (10): kT/C noise with S3 closed, integrated, against sqrt(kT / C_total)",
               (DAC, VFB_SOURCE), ("vx_noise", "q_noise", "eq10_vx_noise",
                                                                           "eq10_frozen_noise"), 2),
}
UNITS = {"eq1_null_ratio": ("V", "ratio"), "eq3_vx_ratio": ("V", "ratio"), "eq4_delta_ratio": ("", "ratio"),
         "eq5_cal_ratio": ("V", "ratio"), "eq5_vos_gain": ("V/V", "V/V"), "eq6_vos_ratio": ("V/V", "ratio"),
         "eq7_meas_error": ("V", "LSB"), "eq8_ratio": ("", "ratio"), "eq9_error_bar": ("", "bars"),
         "eq10_vx_noise": ("V", "ratio"), "eq10_frozen_noise": ("V", "ratio")}   # (simulated/hand, value)


# ------------------------------------------------------------------------------------------- sizes

def _num(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def check_sizes(sizes, where):
    missing = [k for k in SIZES_KEYS if k not in sizes]
    if missing:
        raise RacerInputError(f"{where}: not a racer sizes.json (no {', '.join(missing)})")
    for k in SIZES_KEYS[:-1]:
        if not _num(sizes[k]) or sizes[k] <= 0:
            raise RacerInputError(f"{where}: {k} is not a number > 0 (rewrite it with `racer size`)")
    inputs = sizes["inputs"] if isinstance(sizes["inputs"], dict) else {}
    for k in ("c_s", "c_r", "c_p", "v_ref", "bits"):
        v = inputs.get(k)
        if not _num(v) or v < 0:
            raise RacerInputError(f"{where}: inputs.{k} is not a number >= 0 (rewrite it with `racer size`)")
    bits = inputs["bits"]
    if bits != int(bits) or not 1 <= bits <= 20:
        raise RacerInputError(f"{where}: inputs.bits {bits!r} is not an integer in 1..20")
    sequence(sizes, where)
    vos = (sizes.get("options") or {}).get("vos", VOS_DEFAULT)
    if not _num(vos) or vos == 0 or abs(vos) >= 1:
        raise RacerInputError(f"{where}: options.vos {vos!r} is not an offset in V, 0 < |V_os| < 1")


def sequence(sizes, where="sizes.json"):
    """(number, (V_R1, V_S1, V_R2, V_S2), g) of the sizing's switching sequence (Table IV)."""
    seq = sizes.get("sequence")
    number = seq.get("number") if isinstance(seq, dict) else (sizes.get("options") or {}).get("sequence",
                                                                                            sequences.DEFAULT)
    try:
        n = sequences.check_supported(number, f"{where}: sequence")
        levels = sequences.levels(n)
        g = sequences.gain(n)
    except RacerInputError as e:
        raise RacerInputError(str(e)) from None
    if isinstance(seq, dict) and (list(seq.get("levels", levels)) != list(levels) or seq.get("gain", g) != g):
        raise RacerInputError(f"{where}: sequence {n}'s levels or gain differ from Table IV")
    return n, levels, g


def cap_scale(sizes, corner_info):
    """The on-chip caps' scale at the corner's cap section (C_P, the sensor's, stays)."""
    spread = sizes.get("cmim_spread", 0.10)
    return {"cap_bcs": 1 - spread, "cap_wcs": 1 + spread}.get(corner_info["cap"], 1.0)


def hand(sizes, corner_info, cond):
    """The hand figures of the sizing at the corner: the bench's V_ref, temperature and cap scale."""
    _, _, g = sequence(sizes)
    f = cap_scale(sizes, corner_info)
    v_ref = cond["v_ref"]
    bits = int(sizes["inputs"]["bits"])
    c_p = sizes["inputs"]["c_p"]
    c_c, c_s, c_r = f * sizes["c_c"], f * sizes["c_s_drawn"], f * sizes["c_r_drawn"]
    c_total = c_p + f * (sizes["c_total"] - c_p)
    lsb = 2 * v_ref / 2 ** bits
    delta = c_c / c_total
    temp_k = corner_info["temp"] + 273.15
    dv = lsb / 2                                                       # the paper's Delta V (1/2 LSB)
    return {
        "g": g, "v_ref": v_ref, "bits": bits, "lsb": lsb, "cap_scale": f, "c_total": c_total, "c_c": c_c,
        "c_s": c_s, "c_r": c_r, "delta": delta, "temp_k": temp_k,
        "eq1": g * v_ref * (c_r - c_s) / c_c,                          # eq. (1) x g, drawn caps
        "eq1_asked": g * v_ref * (sizes["inputs"]["c_r"] - sizes["inputs"]["c_s"]) / sizes["c_c"],
        "eq3": delta * lsb / 2,
        "eq6": c_total / c_c,                                          # C_total / C_C
        "eq7_bound": 4 * dv,
        "eq8": (c_r - c_s) / c_s,                                      # the drawn (C_R - C_S) / C_S
        "cc_over_cs": sizes["c_c"] / sizes["c_s_drawn"],               # the readout converts with the sizing's
        "eq9_bar": 4 * dv / (abs(g) * v_ref) * sizes["c_c"] / sizes["c_s_drawn"],
        "ktc": math.sqrt(K_BOLTZMANN * temp_k / c_total),
        "k_r": c_r / c_total, "k_s": c_s / c_total,                    # the frozen-charge probe's weights
        "vos": (sizes.get("options") or {}).get("vos", VOS_DEFAULT),
        "sizing": {k: sizes.get(k) for k in ("v_dac_eq1_drawn", "eq3_vx_error", "delta", "eq6_offset_gain",
                                              "eq7_error", "eq9_ratio_error", "ktc_vx")},
    }


def bench_netlist(eq, blocks, ports, cell):
    """(blocks, note) of the netlist copy a bench runs: eq5's with S3_AMMETER in series with S3's V_x
    terminals; the others' unchanged (note None)."""
    if eq != "eq5":
        return blocks, None
    idx, nets = spice.device_block(blocks, ports, cell)
    vx, vfb = nets.get("vx"), nets.get("vfb")
    src, net = S3_AMMETER["source"], S3_AMMETER["net"]
    body, gates, n = list(blocks[idx]), set(), 0
    for i, ln in enumerate(body):
        toks, k = spice.split_instance(ln, spice.MOS)
        if not k or k < 5 or {toks[1].lower(), toks[3].lower()} != {vx, vfb}:
            continue
        toks[1 if toks[1].lower() == vx else 3] = net
        gates.add(toks[2].lower())
        body[i] = " ".join(toks)
        n += 1
    if not n:
        raise RacerInputError(f"bench eq5: no MOS between VX and VFB (S3) in the {cell} netlist")
    caps = 0
    for i, ln in enumerate(body):
        toks = spice.tokens(ln)
        if len(toks) >= 3 and toks[0][:1].upper() == "C" and {t.lower() for t in toks[1:3]} & gates \
                and vx in (toks[1].lower(), toks[2].lower()):
            toks[1 if toks[1].lower() == vx else 2] = net
            body[i] = " ".join(toks)
            caps += 1
    a = S3_AMMETER
    body[-1:-1] = [f"{src} {net} {vx} 0", f"{a['cccs']} 0 {a['q_net']} {src} 1",
                   f"{a['cap']} {a['q_net']} 0 {B.fmt(a['c'])}", f"{a['res']} {a['q_net']} 0 {B.fmt(a['r'])}"]
    blocks = list(blocks)
    blocks[idx] = body
    return blocks, (f"S3's V_x terminals ({n} MOS" + (f", {caps} capacitors to its gates" if caps else "")
                    + f") through {src}, 0 V, its current integrated on {a['cap']}: Q_S3")


# ------------------------------------------------------------------------------------------ decks

_PLATES = (("s1", "PR", 0, 2), ("s2", "PS", 1, 3))      # switch, plate, index of its step-1 and step-2 level
_POS = (("p", 1), ("m", 0), ("n", -1))                   # S?P: VREFP (+1), S?M: VCM (0), S?N: VREFN (-1)


def _waves(levels, vdd, t):
    """Per control pin: its hold (step-1 level throughout) and move (step 1 -> step 2, break before
    make) waveforms, as pwl() and as alter vectors."""
    out = {}
    f = B.fmt
    for sw, _, i1, i2 in _PLATES:
        for pos, lvl in _POS:
            pin = f"{sw}{pos}"
            a, b = (vdd if levels[i1] == lvl else 0.0), (vdd if levels[i2] == lvl else 0.0)
            hold = [0, a, t["tstop"], a]
            if a == b:
                move = hold
            elif a > b:                                          # opens first (break)
                move = [0, a, t["t2"], a, t["t2e"], b]
            else:                                                # closes after (make)
                move = [0, a, t["t2e"], a, t["t2ee"], b]
            out[pin] = {"hold": hold, "move": move}
    return {pin: {k: (f"pwl({' '.join(f(x) for x in v)})", f"[ {' '.join(f(x) for x in v)} ]")
                  for k, v in w.items()} for pin, w in out.items()}


def _alter_block(waves, which):
    return "\n".join(f"alter @v{pin}[pwl] = {w[which][1]}" for pin, w in waves.items())


def _level_name(x):
    return {1: "V_ref+", 0: "V_cm", -1: "V_ref-"}[x]


def verdict_block(rows, spec_rows):
    """The deck's own PASS/FAIL lines: each row's vector against the spec's limits."""
    out = ["* the verdict: each row against its limits (cells/racer_core/spec.yaml); racer bench judges the same"]
    for rid in rows:
        lim = (spec_rows[rid].get("limit") or {})
        conds = []
        if "min" in lim:
            conds.append(f"{rid} >= {B.fmt(float(lim['min']))}")
        if "max" in lim:
            conds.append(f"{rid} <= {B.fmt(float(lim['max']))}")
        text = limit_words(lim)
        out += [f"if {' & '.join(conds) or f'{rid} = {rid}'}",
                f"  echo \"racer bench: {rid} = $&{rid} PASS, limit {text}\"",
                "else",
                f"  echo \"racer bench: {rid} = $&{rid} FAIL, limit {text}\"",
                "end"]
    return "\n".join(out)


def limit_words(lim):
    lo, hi = lim.get("min"), lim.get("max")
    if lo is not None and hi is not None:
        return f"{float(lo):g} to {float(hi):g}"
    if lo is not None:
        return f"at least {float(lo):g}"
    if hi is not None:
        return f"at most {float(hi):g}"
    return "none"


def values(eq, sizes, corner_info, cond, spec_rows, fault=None):
    """The template values of one bench (spec_rows: its rows, {id: spec row}): sequence, plates, DAC,
    preamp, hand figures, verdict lines."""
    n, levels, g = sequence(sizes)
    h = hand(sizes, corner_info, cond)
    t = B.timing(cond)
    vdd = corner_info["vdd"]
    waves = _waves(levels, vdd, t)
    f = B.fmt
    gain = PREAMP_LOW_GAIN if fault == "preamp_gain_too_low" else PREAMP["gain"]
    pre_c = 1 / (2 * math.pi * PREAMP["gbw"] / gain * PREAMP["r"])     # pole = GBW / A
    v = {
        "c_p": f(cells.module("racer_core", "figures").c_p(sizes, fault)),
        "sequence": str(n), "g": str(g),
        "lr1": _level_name(levels[0]), "ls1": _level_name(levels[1]),
        "lr2": _level_name(levels[2]), "ls2": _level_name(levels[3]),
        "plates_hold": ("* plates: every control holds its step-1 level (no plate moves)\n"
                        + _alter_block(waves, "hold")),
        "plates_move": ("* plates: step 1 -> step 2 at the end of phase 1 (break before make)\n"
                        + _alter_block(waves, "move")),
        "dac_sign": str(-1 if fault == "dac_read_with_wrong_sign" else 1),
        "dac_step": f(cond["dac_step"]), "minus_dac_step": f(-cond["dac_step"]),
        "sar_tmax": f(cond["sar_tmax"]),
        "lsb": f(h["lsb"]), "half_lsb": f(h["lsb"] / 2), "bits": str(h["bits"]), "sar_half": str(2 ** (h["bits"] - 1)),
        "cal_on": "0" if fault == "s3_four_times_wider_with_calibration_off" else "1",
        "vos": f(h["vos"]),
        "pre_gain": f(gain), "pre_r": f(PREAMP["r"]), "pre_c": f(pre_c),
        "pre_swing": f(PREAMP["swing"] * cond["v_ref"]),
        "hand_eq1": f(h["eq1"]), "hand_eq3": f(h["eq3"]), "hand_delta": f(h["delta"]), "ctot_over_cc": f(h["eq6"]),
        "c_c": f(h["c_c"]), "q_s3_node": f"xdut.{S3_AMMETER['q_net']}", "q_s3_c": f(S3_AMMETER["c"]),
        "hand_eq8": f(h["eq8"]), "cc_over_cs": f(h["cc_over_cs"]), "g_vref": f(g * cond["v_ref"]),
        "eq9_bar": f(h["eq9_bar"]), "hand_ktc": f(h["ktc"]), "k_r": f(h["k_r"]), "k_s": f(h["k_s"]),
        "noise_fmin": f(NOISE["fmin"]), "noise_fmax": f(NOISE["fmax"]), "noise_ppd": str(NOISE["per_decade"]),
        "verdict": verdict_block(list(spec_rows), spec_rows),
    }
    for pin, w in waves.items():
        v[f"{pin}_hold"] = w["hold"][0]
    return v


def limits_text(eq, cell, corner, view, sizes, corner_info, cond, spec_rows, fault=None):
    """limits.txt of a bench folder: the rows, their hand figures and limits, and the stand-ins."""
    h = hand(sizes, corner_info, cond)
    n, levels, g = sequence(sizes)
    e = EQUATIONS[eq]
    lines = [f"# racer bench {eq} of {cell}, corner {corner}, view {view}"
             + (f", planted fault {fault}" if fault else ""),
             f"# {e.title}",
             f"# switching sequence {n} (Table IV), g = {g}: C_R {levels[0]:+d} -> {levels[2]:+d}, "
             f"C_S {levels[1]:+d} -> {levels[3]:+d} (units of V_ref about V_cm)",
             "# run: ngspice -b deck.spice   (measures in meas.txt, a PASS/FAIL line per row on the terminal)",
             "# row | value | hand figure | limit | reason (cells/racer_core/spec.yaml)"]
    for rid, r in spec_rows.items():
        lines.append(f"{rid} | {UNITS[rid][1]} | {hand_text(rid, h)} | {limit_words(r.get('limit') or {})} | "
                     f"{r.get('reason', '')}")
    lines += [f"# stand-in: {s}" for s in e.stand_ins]
    return "\n".join(lines) + "\n"


def hand_text(rid, h):
    return {
        "eq1_null_ratio": f"g V_ref (C_R - C_S)_drawn / C_C = {h['eq1'] * 1e3:.6g} mV",
        "eq3_vx_ratio": f"delta lsb_v / 2 = {h['eq3'] * 1e6:.6g} uV",
        "eq4_delta_ratio": f"C_C / C_total = {h['delta']:.6g}",
        "eq5_cal_ratio": (f"-Q_S3 / C_C, Q_S3 = the charge through S3's V_x terminals from its opening to the DAC "
                          f"step (current integral), C_C = {h['c_c'] * 1e15:.6g} fF"),
        "eq5_vos_gain": f"0 V/V (closed loop; the open loop's would be {h['eq6']:.6g})",
        "eq6_vos_ratio": f"C_total / C_C = {h['eq6']:.6g} V/V",
        "eq7_meas_error": (f"g V_ref (C_R - C_S)_drawn / C_C = {h['eq1'] * 1e3:.6g} mV, "
                           f"+-4 dV = +-{h['eq7_bound'] * 1e3:.4g} mV"),
        "eq8_ratio": f"(C_R - C_S)_drawn / C_S = {h['eq8'] * 100:.6g} %",
        "eq9_error_bar": f"eq. (9) bar 4 dV / (|g| V_ref) x C_C / C_S = {h['eq9_bar'] * 100:.6g} %",
        "eq10_vx_noise": f"sqrt(kT / C_total) = {h['ktc'] * 1e6:.6g} uV at {h['temp_k'] - 273.15:g} C",
        "eq10_frozen_noise": f"sqrt(kT / C_total) = {h['ktc'] * 1e6:.6g} uV at {h['temp_k'] - 273.15:g} C",
    }[rid]


# ---------------------------------------------------------------------------------------- figures

def _solve(m, p, step):
    """(delta per code volt, null code, residual of the run at the null in code volts) of a linear solve."""
    d = (m[f"{p}_v3"] - m[f"{p}_v2"]) / step
    null = -(m[f"{p}_v2"] - m[f"{p}_v0"]) / d
    return d, null, (m[f"{p}_w3"] - m[f"{p}_w0"]) / d


def figures(eq, m, sizes, corner_info, cond, fault=None):
    """{row: {sim, hand, value}}, detail and problems of one bench from its measures (meas.txt)."""
    h = hand(sizes, corner_info, cond)
    step, lsb = cond["dac_step"], h["lsb"]
    cal_on = fault != "s3_four_times_wider_with_calibration_off"
    rows, detail, problems = {}, {}, []

    def resid(name, r):
        detail[f"{name}_residual_lsb"] = r / lsb
        if not abs(r / lsb) <= NULL_RESIDUAL_MAX_LSB:
            problems.append(f"{eq}: the run at the {name} null missed V_x's target by {r / lsb:.3g} LSB")

    if eq == "eq1":
        dc, nc, rc = _solve(m, "c", step)
        dm, nm, rm = _solve(m, "m", step)
        resid("calibration", rc)
        resid("measurement", rm)
        reading = nm - (nc if cal_on else 0.0)
        rows["eq1_null_ratio"] = (reading, h["eq1"], reading / h["eq1"])
        detail.update(null_cal=nc, null_meas=nm, reading=reading, delta_cal=dc, delta_meas=dm,
                      eq1_asked=h["eq1_asked"], error_lsb=(reading - h["eq1"]) / lsb, calibration_subtracted=cal_on)
    elif eq == "eq3":
        d, null, r = _solve(m, "s", step)
        resid("measurement", r)
        ep, en = m["p_v3"] - m["p_v0"], m["n_v3"] - m["n_v0"]
        sim = (ep - en) / 2
        rows["eq3_vx_ratio"] = (sim, h["eq3"], sim / h["eq3"])
        detail.update(null=null, delta=d, vx_error_plus=ep, vx_error_minus=en, plus_ratio=ep / h["eq3"],
                      minus_ratio=-en / h["eq3"])
    elif eq == "eq4":
        up = (m["u_v3"] - m["u_v2"]) / step
        down = (m["d_v3"] - m["d_v2"]) / -step
        rows["eq4_delta_ratio"] = (up, h["delta"], up / h["delta"])
        detail.update(delta_up=up, delta_down=down, dac_step=step)
    elif eq in ("eq5", "eq6"):
        cal = {}
        for p in "ab":
            d = (m[f"{p}_v3"] - m[f"{p}_v2"]) / step
            cal[p] = -m[f"{p}_v2"] / d                       # back to the comparator's threshold V_th
            resid(f"V_os {'0' if p == 'a' else 'planted'}", m[f"{p}_w3"] / d)
            detail[f"delta_{p}"] = d
        vos = h["vos"]
        gain = (cal["b"] - cal["a"]) / vos
        detail.update(v_dac_cal_vos0=cal["a"], v_dac_cal_vos=cal["b"], vos=vos)
        if eq == "eq5":
            # Q_S3: the charge S3's V_x terminals carry from its opening (x0) to the DAC step (x2, what the
            # null cancels: S3's injection, and its junction's leakage until then), by the ammeter
            q = {p: m[f"{p}_q2"] for p in "ab"}
            hb = -q["b"] / h["c_c"]                          # eq. (5): -Q_S3 / C_C
            rows["eq5_cal_ratio"] = (cal["b"], hb, cal["b"] / hb)
            rows["eq5_vos_gain"] = (gain, 0.0, gain)
            inj = {p: m[f"{p}_v1"] - m[f"{p}_v0"] for p in "ab"}
            held = {p: m[f"{p}_v2"] - m[f"{p}_v0"] for p in "ab"}
            detail.update(q_s3=q["b"], q_s3_vos0=q["a"], q_s3_open=m["b_q1"],
                          cal_ratio_vos0=cal["a"] / (-q["a"] / h["c_c"]),
                          s3_step_vos0=inj["a"], s3_step_vos=inj["b"], vx_held_vos=held["b"],
                          # the same charge from V_x's step (C_total, the sizing's): a second reading of Q_S3,
                          # and the ratio as first written (V_DAC_cal over -C_total x the step at S3's
                          # opening / C_C: a ratio of deltas, the sizing's over the bench's)
                          q_s3_from_step=held["b"] * h["c_total"],
                          cal_ratio_same_run_step=cal["b"] / (-inj["b"] * h["eq6"]), open_loop_gain_hand=h["eq6"])
        else:
            rows["eq6_vos_ratio"] = (gain, h["eq6"], gain / h["eq6"])
    elif eq in ("eq7", "eq8"):
        half = 2 ** (h["bits"] - 1)
        v_cal = (m["c_code"] - half) * lsb
        v_meas = (m["m_code"] - half) * lsb
        detail.update(code_cal=m["c_code"], code_meas=m["m_code"], v_dac_cal=v_cal, v_dac_meas=v_meas,
                      calibration_applied=cal_on)
        if eq == "eq7":
            rows["eq7_meas_error"] = (v_meas, h["eq1"], (v_meas - h["eq1"]) / lsb)
            detail.update(error_v=v_meas - h["eq1"], bound_v=h["eq7_bound"], eq1_asked=h["eq1_asked"])
        else:
            reading = v_meas - (v_cal if cal_on else 0.0)
            ratio = reading / (h["g"] * h["v_ref"]) * h["cc_over_cs"]
            rows["eq8_ratio"] = (ratio, h["eq8"], ratio / h["eq8"])
            rows["eq9_error_bar"] = (ratio - h["eq8"], h["eq9_bar"], (ratio - h["eq8"]) / h["eq9_bar"])
            detail.update(reading=reading, ratio_read=ratio, ratio_drawn=h["eq8"], eq9_bar=h["eq9_bar"])
    elif eq == "eq10":
        rows["eq10_vx_noise"] = (m["vx_noise"], h["ktc"], m["vx_noise"] / h["ktc"])
        rows["eq10_frozen_noise"] = (m["q_noise"], h["ktc"], m["q_noise"] / h["ktc"])
        detail.update(band_hz=[NOISE["fmin"], NOISE["fmax"]], per_decade=NOISE["per_decade"])
    else:
        raise RacerInputError(f"no figures for bench '{eq}'")
    for rid, (_, _, val) in rows.items():          # the deck's own arithmetic must give the same number
        deck = m.get(rid)
        if deck is None or not math.isclose(deck, val, rel_tol=AGREE_REL, abs_tol=1e-12):
            problems.append(f"{eq}: the deck's {rid} ({deck}) and racer bench's ({val:.9g}) disagree")
    detail["hand"] = {k: v for k, v in h.items() if k != "sizing"}
    detail["sizing"] = h["sizing"]
    return rows, detail, problems
