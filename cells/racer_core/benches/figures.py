"""racer_core's benches: what they measure and how the measures become the spec's rows.

`racer sim --cell racer_core` renders the three benches of this folder per corner, view and (Monte
Carlo) sample (and, per sample, the `dice` bench) into three run folders that share one netlist and one draw (each prints every
capacitor's value to fingerprint.txt): `ac` (each cap from an AC current), `cal` (calibration
cycle: the S3 injection and its null), `meas` (measurement cycle: the null of C_R - C_S). The rows
follow Kung, Lee, Howe:

- each null by linear solve from V_x at V_cm and at V_cm + dac_step (V_x back to its value before
  S3 opened), then confirmed by a run with the DAC at the null (residual in the detail);
- the plates follow the sizing's switching sequence (sizes.json sequence: Table IV's levels, and g of
  V_DAC = g V_ref (C_R - C_S) / C_C; the calibration holds the plates at their step-1 levels);
- reading = V_null(meas) - V_null(cal): the calibration subtracted digitally, eq. (5)-(7);
- eq1_error = (reading - g V_ref (C_R - C_S) / C_C) / lsb_v with the caps of the same netlist (AC),
  lsb_v = 2 V_ref / 2^bits: the equation itself (charge conservation with injection cancelled);
- gain_error = (reading / (g V_ref) (C_C/C_S)_sizing) / ((C_R - C_S) / C_S)_AC - 1: the ratio the
  readout reports (eq. 8, converting with the sizing's ratio) over the true ratio: a mis-sized unit
  of C_C or C_S in any view moves it;
- reading_error = reading C_C,sizing / (g V_ref) - (C_R - C_S)_asked, in farads: the reading against
  the difference the user asked for (sizing inputs): everything between the request and the reading
  (the drawn pair, the wiring, the conversion);
- dc_drawn_error = ((C_R - C_S) / C_S)_AC C_S,asked - (C_R - C_S)_asked: the drawn pair against the
  request, referred to C_S so that the cap corner's common scale drops out;
- delta = V_x step per DAC volt (meas), delta_error = delta / (C_C / C_total)_AC - 1 (eq. 4);
- s3_injection = V_x step when S3 opens (cal), s3_injection_c = step x C_total / V_ref;
- Monte Carlo: reading error = (reading (C_C/C_S)_sizing C_S / (g V_ref) - (C_R - C_S)) / lsb_c with each
  sample's own caps (AC), lsb_c = 2 C_C / (|g| 2^bits) one LSB of the reading: what the die reads
  against what the die has; and the drawn pair's spread
  against the brief's 3 % row: the share of dice of this pair that miss 3 % +- a tenth, counted over
  the `dice` bench's copies (DICE a sample, each unit its own draw; the header's DUT is held, not read,
  and the run prints no fingerprint).
"""
import math
import random
import statistics

from racer import benches as B
from racer import spice
from racer.errors import RacerInputError

EXPECT = {
    "ac": ("c_s", "c_r", "c_c", "c_total"),
    "cal": ("v0", "v1", "v2", "v3", "vnull", "w0", "w3"),
    "meas": ("v0", "v1", "v2", "v3", "vnull", "w0", "w3"),
}
DICE = 100          # copies of the drawn pair in one Monte Carlo sample's `dice` run (each its own draw):
                    # 2000 dice over the short form's 20 samples, 20000 over the long form's 200
OWN_DRAW = ("dice",)   # draws its own dice, not the sample's die: no fingerprint (racer sim compares the others')
EXPECT["dice"] = tuple(f"{x}{k:03d}" for x in "sr" for k in range(DICE))
SIZES_KEYS = ("c_c", "c_s_drawn", "inputs", "delta", "v_dac_eq1", "sequence")
MISMATCH_ROW = "mismatch_3pct"   # the brief's 3 % row: mc_dc_miss counts the dice of the drawn pair outside it
AROUND = ()                      # no cell around it: its benches drive VFB with an ideal V_cm
AROUND_NODE = {}
BENCH_NODE = str.lower           # every pin on the bench node of its own name
NULL_RESIDUAL_MAX_LSB = 0.1     # the run at the null must land V_x within this of its target, or the
                                # linear solve is not trusted (the run counts as failed)
S3_WIDE_FACTOR = 4
CS_UNIT_FACTOR = 1.05
S3_DEVICE_FACTOR = 8     # one of S3's two devices 8x wider: its channel charge no longer cancelled by the other's
                         # (the nmos alone injects -6.5 mV at tt, the pmos alone +7.7 mV: s3_injection's window is
                         # +-1.5 mV), and the pmos's 8x gate drags eq5_vos_gain past -0.05 (-0.058)
DAC_GAIN_ERROR = 0.05    # the DAC's gain 5 % off its code: the reading 3 LSB off eq. (1) (1 LSB allowed), the
                         # ratio read 5 % off (0.1 % allowed), delta 5 % off the AC caps' (1 % allowed)
DAC_GAIN_SPREAD = 0.02   # the DAC's gain drawn per die with 2 % sigma: 1.2 LSB on the 61 LSB reading, where
                         # mc_error_sigma allows 0.5 LSB (the cmim units' own spread: 0.09 LSB by hand)
C_P_FAULTS = {"c_p_halved": 0.5, "c_p_quadrupled": 4.0}    # the sensor's C_P off the stated: x its value
FAULTS = {
    "c_c_halved": "C_C units halved in a copy of the netlist",
    "dac_read_with_wrong_sign": "the DAC driven with the inverted sign of what the readout assumes (bench wiring)",
    "s3_four_times_wider_with_calibration_off": "S3 4x wider in a copy of the netlist, calibration not subtracted",
    "c_s_unit_mis_sized": "one C_S unit drawn 5 % wider in a copy of the netlist",
    "s3_nmos_wide": f"S3's nmos {S3_DEVICE_FACTOR}x wider in a copy of the netlist",
    "s3_pmos_wide": f"S3's pmos {S3_DEVICE_FACTOR}x wider in a copy of the netlist",
    "dac_gain_high": f"the DAC's output {DAC_GAIN_ERROR:.0%} above its code (bench wiring: the DAC's gain)",
    "dac_gain_low": f"the DAC's output {DAC_GAIN_ERROR:.0%} below its code (bench wiring: the DAC's gain)",
    "dac_gain_spread": f"the DAC's gain drawn per Monte Carlo die, {DAC_GAIN_SPREAD:.0%} sigma, from the sample's seed "
                       "(bench wiring)",
    **{k: f"the sensor's C_P {v:g}x the stated (bench wiring)" for k, v in C_P_FAULTS.items()},
}
NETLIST_FAULTS = ("c_c_halved", "s3_four_times_wider_with_calibration_off", "c_s_unit_mis_sized",
                  "s3_nmos_wide", "s3_pmos_wide")   # edit a copy


def check_sizes(sizes, where):
    missing = [k for k in SIZES_KEYS if k not in sizes]
    if missing:
        raise RacerInputError(f"{where}: not a racer sizes.json (no {', '.join(missing)})")
    inputs = sizes["inputs"] if isinstance(sizes["inputs"], dict) else {}
    for k in ("c_s", "c_r", "c_p", "v_ref", "bits"):
        v = inputs.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise RacerInputError(f"{where}: inputs.{k} is not a number >= 0 (rewrite it with `racer size`)")


def c_p(sizes, fault=None):
    """The sensor's C_P the benches put on V_x: the stated one, or a planted fault's."""
    return C_P_FAULTS.get(fault, 1.0) * sizes["inputs"]["c_p"]


def dac_factor(fault=None, cond=None):
    """The DAC's output per volt of its code: its sign (-1 for dac_read_with_wrong_sign) times its gain (1,
    or a planted gain fault's; dac_gain_spread draws it per Monte Carlo die from the sample's seed, 1 at a
    corner)."""
    sign = -1 if fault == "dac_read_with_wrong_sign" else 1
    gain = {"dac_gain_high": 1 + DAC_GAIN_ERROR, "dac_gain_low": 1 - DAC_GAIN_ERROR}.get(fault, 1.0)
    if fault == "dac_gain_spread" and (cond or {}).get("seed") is not None:
        gain = random.Random(cond["seed"]).gauss(1.0, DAC_GAIN_SPREAD)
    return sign * gain


def values(sizes, fault=None):
    """The cell's own template values: the sensor's fixed C_P and the DAC's sign (and gain)."""
    return {"c_p": B.fmt(c_p(sizes, fault)), "dac_sign": B.fmt(dac_factor(fault))}


def _dice_values(cond):
    """The dice bench's lines: DICE copies of the pair (racer_pair, from netlist_values), each on its own
    held V_x node; each copy's C_S (after the first AC) and C_R (after the second) printed to meas.txt."""
    ks = range(DICE)
    def prints(x):
        lets = [f"let {x}{k:03d} = imag(i(vd{k:03d})) / (2 * pi * {B.fmt(cond['ac_freq'])})" for k in ks]
        return "\n".join(lets + ["print " + " ".join(f"{x}{k:03d}" for k in range(i, min(i + 10, DICE)))
                                 + " >> meas.txt" for i in range(0, DICE, 10)])
    return {"dice_count": str(DICE),
            "dice_instances": "\n".join(f"XP{k:03d} ps pr d{k:03d} racer_pair\nVD{k:03d} d{k:03d} 0 dc {B.fmt(cond['v_cm'])} ac 0"
                                        for k in ks),
            "dice_s": prints("s"), "dice_r": prints("r")}


def netlist_values(blocks, ports, cell):
    """Template values read off the DUT netlist (either view): `pair_source`, a subckt racer_pair
    (PS, PR, VX) of the DUT's elements connected between PS and VX or between PR and VX, as the
    netlist writes them (the cmim units; extracted, the wiring's capacitors too): the drawn pair that
    the dice bench copies."""
    idx, nets = spice.device_block(blocks, ports, cell)
    ps, pr, vx = nets.get("ps"), nets.get("pr"), nets.get("vx")
    sides = {frozenset((ps, vx)): "C_S", frozenset((pr, vx)): "C_R"}
    body, units = [], {"C_S": 0, "C_R": 0}
    for ln in blocks[idx]:
        inst = spice.Instance.parse(ln)
        if not inst.tokens or inst.kind not in ("X", "C"):
            continue
        side = sides.get(frozenset(n.lower() for n in inst.nodes))
        if side is None or len(inst.nodes) != 2:
            continue
        cmim = inst.kind == "X" and (inst.model or "").lower() == spice.CMIM
        if inst.kind == "X" and not cmim:
            raise RacerInputError(f"{cell} netlist: '{ln}' joins {side}'s plate to VX and is not a cmim unit")
        units[side] += cmim
        body.append(ln)
    missing = [s for s, n in units.items() if n == 0]
    if missing:
        raise RacerInputError(f"{cell} netlist: no cap_cmim between {' and '.join(missing)}'s plate and VX")
    return {"pair_source": "\n".join([f".subckt racer_pair {ps} {pr} {vx}", *body, ".ends racer_pair"])}


def plate_controls(levels, vdd):
    """The six plate controls of a switching sequence (sizes.json sequence.levels: V_R1, V_S1, V_R2,
    V_S2 in units of V_ref): for each, its level in step 1, between (break before make: low if it
    changes) and in step 2, in volts. S1x put PR on VREFP/VCM/VREFN (+1/0/-1), S2x likewise PS."""
    vr1, vs1, vr2, vs2 = levels
    out = {}
    for sw, (a, b) in (("s1", (vr1, vr2)), ("s2", (vs1, vs2))):
        for c, lvl in (("p", 1), ("m", 0), ("n", -1)):
            on1, on2 = a == lvl, b == lvl
            out[f"{sw}{c}_1"] = B.fmt(vdd if on1 else 0.0)
            out[f"{sw}{c}_m"] = B.fmt(vdd if (on1 and on2) else 0.0)
            out[f"{sw}{c}_2"] = B.fmt(vdd if on2 else 0.0)
    return out


def cond_values(cond, fault=None, sizes=None):
    k = dac_factor(fault, cond)
    out = {"dac_step": B.fmt(cond["dac_step"]), "dac_gain": B.fmt(k * cond["dac_step"]), "dac_sign": B.fmt(k),
           "ac_freq": B.fmt(cond["ac_freq"]), **_dice_values(cond)}
    if sizes is not None:
        seq = sizes["sequence"]
        out.update(plate_controls(seq["levels"], cond["vdd"]), sequence=str(seq["number"]))
    return out


# ------------------------------------------------------------------------------------------ faults

def _widen_s3(body, vx, vfb, fault, factor, kind=None):
    """S3's MOS (drain and source on VX and VFB; only the nmos or pmos when `kind` says) `factor` times
    wider, in place in the subckt's lines; how many. None there is bad input."""
    n = 0
    for i, ln in enumerate(body):
        toks, k = spice.split_instance(ln, spice.MOS)
        if not k or k < 5 or {toks[1].lower(), toks[3].lower()} != {vx, vfb} or (kind and kind not in toks[k].lower()):
            continue
        w = spice.get_param(toks, "w")
        if w is None:
            raise RacerInputError(f"fault {fault}: no w= on '{ln}'")
        spice.set_param(toks, "w", factor * w)
        body[i] = " ".join(toks)
        n += 1
    if n == 0:
        raise RacerInputError(f"fault {fault}: no {kind or 'MOS'} between VX and VFB in the netlist")
    return n


def apply_fault(blocks, ports, fault, cell):
    """Edit a copy of the netlist for a fault; return (blocks, a note of what was edited)."""
    if fault not in NETLIST_FAULTS:
        return blocks, None
    idx, nets = spice.device_block(blocks, ports, cell)
    body = list(blocks[idx])
    vx, vdac, vfb = nets.get("vx"), nets.get("vdac"), nets.get("vfb")
    if fault == "c_c_halved":
        hits = []
        for i, ln in enumerate(body):
            toks, k = spice.split_instance(ln, (spice.CMIM,))
            if k and {t.lower() for t in toks[1:k]} == {vdac, vx}:
                hits.append((i, int(round(spice.get_param(toks, "m", 1.0)))))
        if not hits:
            raise RacerInputError("fault c_c_halved: no cap_cmim between VDAC and VX in the netlist")
        total = sum(m for _, m in hits)
        if total % 2:
            raise RacerInputError(f"fault c_c_halved: C_C has an odd unit count ({total})")
        drop = total // 2
        for i, m in sorted(hits, key=lambda x: -x[1]):
            if drop == 0:
                break
            toks, _ = spice.split_instance(body[i], (spice.CMIM,))
            take = min(m, drop)
            drop -= take
            if take == m:
                body[i] = "* racer sim fault c_c_halved removed: " + body[i]
            else:
                if not spice.set_param(toks, "m", m - take):
                    toks.append(f"m={m - take}")
                body[i] = " ".join(toks)
        note = f"C_C {total} -> {total // 2} units"
    elif fault == "c_s_unit_mis_sized":
        ps = nets.get("ps")
        for i, ln in enumerate(body):
            toks, k = spice.split_instance(ln, (spice.CMIM,))
            if k and {t.lower() for t in toks[1:k]} == {ps, vx}:
                w = spice.get_param(toks, "w")
                if w is None or spice.get_param(toks, "m", 1.0) != 1.0:
                    raise RacerInputError(f"fault c_s_unit_mis_sized: not a single unit with w=: '{ln}'")
                spice.set_param(toks, "w", CS_UNIT_FACTOR * w)
                body[i] = " ".join(toks)
                break
        else:
            raise RacerInputError("fault c_s_unit_mis_sized: no cap_cmim between PS and VX in the netlist")
        note = f"one C_S unit: w x{CS_UNIT_FACTOR}"
    elif fault in ("s3_nmos_wide", "s3_pmos_wide"):
        kind = "nmos" if fault.startswith("s3_nmos") else "pmos"
        n = _widen_s3(body, vx, vfb, fault, S3_DEVICE_FACTOR, kind)
        note = f"S3's {kind}: {n} MOS widths x{S3_DEVICE_FACTOR}"
    else:
        n = _widen_s3(body, vx, vfb, fault, S3_WIDE_FACTOR)
        note = f"S3: {n} MOS widths x{S3_WIDE_FACTOR}"
    blocks = list(blocks)
    blocks[idx] = body
    return blocks, note


# ----------------------------------------------------------------------------------------- figures

def null_of(values, step):
    """(delta, null in DAC volts, residual of the run at the null in DAC volts) of one cycle."""
    delta = (values["v3"] - values["v2"]) / step
    null = -(values["v2"] - values["v0"]) / delta
    resid = (values["w3"] - values["w0"]) / delta
    return delta, null, resid


def figures(runs, cond, sizes, fault=None):
    """Every figure of one corner/view/sample from the three runs' measures (SI units); with a Monte Carlo
    sample's dice run, its copies' ratios (C_R - C_S) / C_S (`dice_ratios`, in the copies' order), and those
    alone when the dice ran alone (`racer sim --mc --bench dice`)."""
    dice = {}
    if "dice" in runs:
        d = runs["dice"]
        dice["dice_ratios"] = [d[f"r{k:03d}"] / d[f"s{k:03d}"] - 1 for k in range(DICE)]
    if not {"ac", "cal", "meas"} <= set(runs):
        return dice
    ac, cal, meas = runs["ac"], runs["cal"], runs["meas"]
    step, v_ref = cond["dac_step"], cond["v_ref"]
    bits = int(sizes["inputs"]["bits"])
    g = sizes["sequence"]["gain"]                        # V_DAC = g V_ref (C_R - C_S) / C_C (Table IV)
    cc_d = sizes["c_c"]                                  # C_C as sized: what the readout converts with
    ratio = cc_d / sizes["c_s_drawn"]                    # (C_C/C_S)_sizing (eq. 8)
    dc_asked = sizes["inputs"]["c_r"] - sizes["inputs"]["c_s"]
    lsb_v = 2 * v_ref / 2 ** bits
    lsb_c = 2 * cc_d / (abs(g) * 2 ** bits)               # one LSB of the reading in farads: lsb_v C_C / (|g| V_ref)
    d_cal, null_cal, resid_cal = null_of(cal, step)
    d_meas, null_meas, resid_meas = null_of(meas, step)
    subtract = fault != "s3_four_times_wider_with_calibration_off"
    reading = null_meas - (null_cal if subtract else 0.0)
    c_s, c_r, c_c, c_tot = ac["c_s"], ac["c_r"], ac["c_c"], ac["c_total"]
    true_dc = c_r - c_s
    eq1 = g * v_ref * true_dc / c_c                      # eq. (1) with the netlist's own caps, times g
    reading_ratio = reading / (g * v_ref) * ratio        # eq. (8) over g: dC/C_S as the readout reports it
    inj = cal["v1"] - cal["v0"]
    delta_eq4 = c_c / c_tot
    return {
        **dice,
        "eq1_error": (reading - eq1) / lsb_v,
        "gain_error": reading_ratio / (true_dc / c_s) - 1,
        "reading_error": reading * cc_d / (g * v_ref) - dc_asked,
        "dc_drawn_error": true_dc / c_s * sizes["inputs"]["c_s"] - dc_asked,
        "delta": d_meas,
        "delta_error": d_meas / delta_eq4 - 1,
        "s3_injection": inj,
        "s3_injection_c": inj * c_tot / v_ref,
        "eq1_error_v": reading - eq1,
        "reading_v": reading, "null_meas_v": null_meas, "null_cal_v": null_cal,
        "calibration_subtracted": subtract,
        "eq1_v": eq1, "eq1_hand_v": sizes["v_dac_eq1"], "reading_ratio": reading_ratio,
        "reading_dc_sized": reading * cc_d / (g * v_ref), "dc_asked": dc_asked, "sequence_gain": g,
        "delta_cal": d_cal, "delta_eq4_ac": delta_eq4, "delta_hand": sizes["delta"],
        "null_residual_cal_lsb": resid_cal / lsb_v, "null_residual_meas_lsb": resid_meas / lsb_v,
        "c_s": c_s, "c_r": c_r, "c_c": c_c, "c_total": c_tot, "true_dc": true_dc,
        "reading_dc": reading_ratio * c_s,
        "mc_error": (reading_ratio * c_s - true_dc) / lsb_c,
        "cc_over_cs_true": c_c / c_s, "cc_over_cs_design": ratio,
        "lsb_v": lsb_v, "lsb_c": lsb_c, "v_ref": v_ref, "bits": bits,
        "vx_cal": {k: cal[k] for k in ("v0", "v1", "v2", "v3", "w0", "w3")},
        "vx_meas": {k: meas[k] for k in ("v0", "v1", "v2", "v3", "w0", "w3")},
    }


mc_figures = figures     # a Monte Carlo sample: the same benches, the same figures (and the dice's ratios)


def check_figures(f):
    """Problems that make the figures untrustworthy."""
    out = []
    if "reading_v" not in f:
        return out                               # a dice run alone: no null to check
    for k in ("null_residual_cal_lsb", "null_residual_meas_lsb"):
        if not abs(f[k]) <= NULL_RESIDUAL_MAX_LSB:
            out.append(f"the run at the null missed V_x's target by {f[k]:.3g} LSB ({k})")
    return out


def one_line(name, f):
    """A line of the run's log for one corner."""
    return (f"{name}: reading {f['reading_v'] * 1e3:.4f} mV = {f['reading_dc_sized'] * 1e15:.4f} fF "
            f"(asked {f['dc_asked'] * 1e15:.4g} fF), eq.1 {f['eq1_v'] * 1e3:.4f} mV; C_S {f['c_s'] * 1e15:.3f} fF, "
            f"C_R {f['c_r'] * 1e15:.3f} fF, C_C {f['c_c'] * 1e15:.3f} fF, C_total {f['c_total'] * 1e15:.1f} fF")


MC_SAMPLE_KEYS = ("mc_error", "true_dc", "reading_dc", "s3_injection", "delta", "c_s", "c_r", "c_c", "c_total",
                  "lsb_c", "null_cal_v", "null_meas_v", "reading_error", "dice_ratios")


def _normal_cdf(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def monte_carlo(samples, spec):
    """(values of the Monte Carlo rows, detail, problems) from the samples' figures: the three benches'
    rows where the samples carry them, mc_dc_miss where they carry the dice run's ratios."""
    values, detail, problems = {}, {"samples": samples}, []
    lim = next(r for r in spec["rows"] if r["id"] == MISMATCH_ROW)["limit"]
    lo, hi = float(lim["min"]), float(lim["max"])
    if all("mc_error" in x for x in samples):
        errs = [x["mc_error"] for x in samples]
        dcs = [x["true_dc"] for x in samples]
        ratios = [x["true_dc"] / x["c_s"] for x in samples]
        injs = [x["s3_injection"] for x in samples]
        if not statistics.stdev(dcs) > 0:
            problems.append("Monte Carlo: the true C_R - C_S does not vary: cmim mismatch is not active")
        if not statistics.stdev(injs) > 0:
            problems.append("Monte Carlo: the S3 injection does not vary: MOS mismatch is not active")
        # the samples' own dice against the brief's 3 % row: their count, and the normal law of their
        # ratio (20 samples scatter its tails by x/2: a figure for the reader, not the row)
        mu, sd = statistics.fmean(ratios), statistics.stdev(ratios)
        law = _normal_cdf((lo - mu) / sd) + 1 - _normal_cdf((hi - mu) / sd) if sd > 0 else float(not lo <= mu <= hi)
        values.update({"mc_error_mean": statistics.fmean(errs), "mc_error_sigma": statistics.stdev(errs),
                       "mc_dc_sigma": statistics.stdev(dcs)})
        detail.update({"true_dc_mean": statistics.fmean(dcs), "ratio_mean": mu, "ratio_sigma": sd,
                       "samples_missing_the_row": sum(not lo <= r <= hi for r in ratios),
                       "samples_normal_law_miss": law,
                       "s3_injection_mean": statistics.fmean(injs), "s3_injection_sigma": statistics.stdev(injs),
                       "error_min": min(errs), "error_max": max(errs)})
    if all("dice_ratios" in x for x in samples):
        # the drawn pair against the brief's 3 % row: the share of the dice (DICE copies a sample, each
        # its own draw) whose own (C_R - C_S) / C_S lies outside 3 % +- a tenth; a ratio that is not a
        # number counts as outside
        dice = [r for x in samples for r in x["dice_ratios"]]
        bad = sum(not math.isfinite(r) for r in dice)
        out = sum(not lo <= r <= hi for r in dice)
        fin = [r for r in dice if math.isfinite(r)]
        if len(fin) > 1 and not statistics.stdev(fin) > 0:
            problems.append("Monte Carlo: the dice's (C_R - C_S) / C_S does not vary: cmim mismatch is not active")
        values["mc_dc_miss"] = out / len(dice) if dice else None
        detail.update({"dice": len(dice), "dice_outside": out, "dice_not_finite": bad,
                       "dice_ratio_mean": statistics.fmean(fin) if fin else None,
                       "dice_ratio_sigma": statistics.stdev(fin) if len(fin) > 1 else None})
    detail.update({"ratio_row": [lo, hi], "ratio_lo": lo, "ratio_hi": hi})
    return values, detail, problems
