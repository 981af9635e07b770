"""racer_core's benches: what they measure and how the measures become the spec's rows.

`racer sim --cell racer_core` renders the three benches of this folder per corner, view and (Monte
Carlo) sample into three run folders that share one netlist and one draw (each prints every
capacitor's value to fingerprint.txt): `ac` (each cap from an AC current), `cal` (calibration
cycle: the S3 injection and its null), `meas` (measurement cycle: the null of C_R - C_S). The rows
follow Kung, Lee, Howe:

- each null by linear solve from V_x at V_cm and at V_cm + dac_step (V_x back to its value before
  S3 opened), then confirmed by a run with the DAC at the null (residual in the detail);
- reading = V_null(meas) - V_null(cal): the calibration subtracted digitally, eq. (5)-(7);
- eq. (1) with the AC-measured C_R, C_S and C_C = (C_C/C_S)_design x C_S (the readout converts with
  the design ratio), eq1_error = (reading - eq. 1) / lsb_v, lsb_v = 2 V_ref / 2^bits;
- gain_error = (C_C/C_S)_AC / (C_C/C_S)_design - 1: the conversion's gain, whatever the difference;
- delta = V_x step per DAC volt (meas), delta_error = delta / (C_C / C_total)_AC - 1 (eq. 4);
- s3_injection = V_x step when S3 opens (cal), s3_injection_c = step x C_total / V_ref;
- Monte Carlo: reading error = (reading - true C_R - C_S) in LSB, true from each sample's AC run.
"""
import statistics

from racer import benches as B
from racer.errors import RacerInputError

BENCHES = ("ac", "cal", "meas")
EXPECT = {
    "ac": ("c_s", "c_r", "c_c", "c_total"),
    "cal": ("v0", "v1", "v2", "v3", "vnull", "w0", "w3"),
    "meas": ("v0", "v1", "v2", "v3", "vnull", "w0", "w3"),
}
CONDITIONS = ("edge", "t_phase", "dac_step", "ac_freq", "reltol")   # the spec's bench conditions used
CORNER_ROWS = ("eq1_error", "gain_error", "delta", "delta_error", "s3_injection", "s3_injection_c")
MC_ROWS = ("mc_error_mean", "mc_error_sigma", "mc_dc_sigma")
SIZES_KEYS = ("c_c", "c_s_drawn", "inputs", "bench", "delta", "v_dac_eq1")
NULL_RESIDUAL_MAX_LSB = 0.1     # the run at the null must land V_x within this of its target, or the
                                # linear solve is not trusted (the run counts as failed)
S3_WIDE_FACTOR = 4
FAULTS = {
    "c_c_halved": "C_C units halved in a copy of the netlist",
    "dac_sign": "the DAC driven with the inverted sign of what the readout assumes",
    "s3_wide_nocal": "S3 4x wider, calibration not subtracted",
}


def check_sizes(sizes, where):
    missing = [k for k in SIZES_KEYS if k not in sizes]
    if missing:
        raise RacerInputError(f"{where}: not a racer sizes.json (no {', '.join(missing)})")
    cp = (sizes.get("bench") or {}).get("c_p")
    if not isinstance(cp, dict) or not {"w", "l"} <= set(cp):
        raise RacerInputError(f"{where}: sizes.json has no bench.c_p cmim (the bench's C_P)")


def values(sizes, fault=None):
    """The cell's own template values: the bench's C_P and the DAC's sign."""
    cp = sizes["bench"]["c_p"]
    sign = -1 if fault == "dac_sign" else 1
    return {"cp_w": B.fmt(cp["w"]), "cp_l": B.fmt(cp["l"]), "dac_sign": str(sign)}


def cond_values(cond, fault=None):
    sign = -1 if fault == "dac_sign" else 1
    return {"dac_step": B.fmt(cond["dac_step"]), "dac_gain": B.fmt(sign * cond["dac_step"]),
            "ac_freq": B.fmt(cond["ac_freq"])}


# ------------------------------------------------------------------------------------------ faults

def apply_fault(blocks, ports, fault, cell):
    """Edit a copy of the netlist for a fault; return (blocks, a note of what was edited)."""
    if fault not in ("c_c_halved", "s3_wide_nocal"):
        return blocks, None
    idx, nets = B._device_block(blocks, ports, cell)
    body = list(blocks[idx])
    vx, vdac, vfb = nets.get("vx"), nets.get("vdac"), nets.get("vfb")
    if fault == "c_c_halved":
        hits = []
        for i, ln in enumerate(body):
            toks, k = B._split_instance(ln, (B.CMIM,))
            if k and {t.lower() for t in toks[1:k]} == {vdac, vx}:
                hits.append((i, int(round(B._get_param(toks, "m", 1.0)))))
        if not hits:
            raise RacerInputError("fault c_c_halved: no cap_cmim between VDAC and VX in the netlist")
        total = sum(m for _, m in hits)
        if total % 2:
            raise RacerInputError(f"fault c_c_halved: C_C has an odd unit count ({total})")
        drop = total // 2
        for i, m in sorted(hits, key=lambda x: -x[1]):
            if drop == 0:
                break
            toks, _ = B._split_instance(body[i], (B.CMIM,))
            take = min(m, drop)
            drop -= take
            if take == m:
                body[i] = "* racer sim fault c_c_halved removed: " + body[i]
            else:
                if not B._set_param(toks, "m", m - take):
                    toks.append(f"m={m - take}")
                body[i] = " ".join(toks)
        note = f"C_C {total} -> {total // 2} units"
    else:
        n = 0
        for i, ln in enumerate(body):
            toks, k = B._split_instance(ln, B.MOS)
            if not k or k < 5:
                continue
            d, s = toks[1].lower(), toks[3].lower()
            if {d, s} == {vx, vfb}:
                w = B._get_param(toks, "w")
                if w is None:
                    raise RacerInputError(f"fault s3_wide_nocal: no w= on '{ln}'")
                B._set_param(toks, "w", S3_WIDE_FACTOR * w)
                body[i] = " ".join(toks)
                n += 1
        if n == 0:
            raise RacerInputError("fault s3_wide_nocal: no MOS between VX and VFB in the netlist")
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
    """Every figure of one corner/view/sample from the three runs' measures (SI units)."""
    ac, cal, meas = runs["ac"], runs["cal"], runs["meas"]
    step, v_ref = cond["dac_step"], cond["v_ref"]
    bits = int(sizes["inputs"]["bits"])
    ratio = sizes["c_c"] / sizes["c_s_drawn"]            # (C_C/C_S)_design: what the readout converts with
    lsb_v = 2 * v_ref / 2 ** bits
    d_cal, null_cal, resid_cal = null_of(cal, step)
    d_meas, null_meas, resid_meas = null_of(meas, step)
    subtract = fault != "s3_wide_nocal"
    reading = null_meas - (null_cal if subtract else 0.0)
    c_s, c_r, c_c, c_tot = ac["c_s"], ac["c_r"], ac["c_c"], ac["c_total"]
    eq1 = v_ref * (c_r - c_s) / (ratio * c_s)
    lsb_c = lsb_v * ratio * c_s / v_ref
    inj = cal["v1"] - cal["v0"]
    delta_eq4 = c_c / c_tot
    return {
        "eq1_error": (reading - eq1) / lsb_v,
        "gain_error": (c_c / c_s) / ratio - 1,
        "delta": d_meas,
        "delta_error": d_meas / delta_eq4 - 1,
        "s3_injection": inj,
        "s3_injection_c": inj * c_tot / v_ref,
        "eq1_error_v": reading - eq1,
        "reading_v": reading, "null_meas_v": null_meas, "null_cal_v": null_cal,
        "calibration_subtracted": subtract,
        "eq1_v": eq1, "eq1_true_cc_v": v_ref * (c_r - c_s) / c_c, "eq1_hand_v": sizes["v_dac_eq1"],
        "delta_cal": d_cal, "delta_eq4_ac": delta_eq4, "delta_hand": sizes["delta"],
        "null_residual_cal_lsb": resid_cal / lsb_v, "null_residual_meas_lsb": resid_meas / lsb_v,
        "c_s": c_s, "c_r": c_r, "c_c": c_c, "c_total": c_tot, "true_dc": c_r - c_s,
        "reading_dc": reading * ratio * c_s / v_ref,
        "cc_over_cs_true": c_c / c_s, "cc_over_cs_design": ratio,
        "lsb_v": lsb_v, "lsb_c": lsb_c, "v_ref": v_ref, "bits": bits,
        "vx_cal": {k: cal[k] for k in ("v0", "v1", "v2", "v3", "w0", "w3")},
        "vx_meas": {k: meas[k] for k in ("v0", "v1", "v2", "v3", "w0", "w3")},
    }


def check_figures(f):
    """Problems that make the figures untrustworthy."""
    out = []
    for k in ("null_residual_cal_lsb", "null_residual_meas_lsb"):
        if not abs(f[k]) <= NULL_RESIDUAL_MAX_LSB:
            out.append(f"the run at the null missed V_x's target by {f[k]:.3g} LSB ({k})")
    return out


def one_line(name, f):
    """A line of the run's log for one corner."""
    return (f"{name}: eq1_error {f['eq1_error_v'] * 1e6:+.2f} uV, reading {f['reading_v'] * 1e3:.4f} mV, "
            f"eq.1 {f['eq1_v'] * 1e3:.4f} mV; C_S {f['c_s'] * 1e15:.3f} fF, C_R {f['c_r'] * 1e15:.3f} fF, "
            f"C_C {f['c_c'] * 1e15:.3f} fF, C_total {f['c_total'] * 1e15:.1f} fF")


MC_SAMPLE_KEYS = ("eq1_error", "true_dc", "reading_dc", "s3_injection", "delta", "c_s", "c_r", "c_c", "c_total",
                  "lsb_c", "null_cal_v", "null_meas_v")


def monte_carlo(samples):
    """(values of MC_ROWS, detail, problems) from the samples' figures."""
    errs = [x["eq1_error"] for x in samples]
    dcs = [x["true_dc"] for x in samples]
    injs = [x["s3_injection"] for x in samples]
    problems = []
    if not statistics.stdev(dcs) > 0:
        problems.append("Monte Carlo: the true C_R - C_S does not vary: cmim mismatch is not active")
    if not statistics.stdev(injs) > 0:
        problems.append("Monte Carlo: the S3 injection does not vary: MOS mismatch is not active")
    values = {"mc_error_mean": statistics.fmean(errs), "mc_error_sigma": statistics.stdev(errs),
              "mc_dc_sigma": statistics.stdev(dcs)}
    detail = {"samples": samples, "true_dc_mean": statistics.fmean(dcs),
              "s3_injection_mean": statistics.fmean(injs), "s3_injection_sigma": statistics.stdev(injs),
              "error_min": min(errs), "error_max": max(errs)}
    return values, detail, problems
