"""The sizing of the charge-redistribution readout from C_S, C_R, C_P, V_ref and the bit count.

Every figure is a closed-form hand analysis of Kung, Lee, Howe (docs/refs), equations (1), (3)-(10)
and kT/C; `racer bench` and the cells' benches then hold the drawn circuit against it. The output
of `size()` is the one source of device sizes: the schematic, the layout generator and the benches
all read it. Each sized figure carries the bound that set it and its margin to the others
(`figures`, `cc_bounds`), in the hand analysis and in --json.

C_C is chosen between four bounds (see `_cc_bounds`):
  range  (C_C >= ...): the largest reading plus the calibration voltage within the DAC's +-V_ref;
  delta  (C_C >= ...): the comparator must be asked to resolve no less than its floor (eq. 3, 4),
                       at the cap corner that makes delta smallest;
  lsb    (C_C <= ...): one LSB of the reading finer than the target resolution, so that the
                       resolution row does not rest on noise dithering alone;
  noise  (C_C <= ...): kT/C, the comparator's noise budget and quantization, averaged over at most
                       averages_max readings, within the target resolution.
C_C is a whole count (one or more, odd or even) of C_S's unit; the largest count the upper bounds
allow is taken (the largest delta, the least the comparator is asked for). Where the range or delta
needs more than the LSB bound allows, they win and the hand analysis says the resolution then rests
on averaging with noise as dither; the noise bound never yields. An impossible combination is bad
input naming the bounds, by how much they miss, and each option that alone would make C_C fit, with
the value it would need (`_fit_hints`: the sizing re-run with that option moved, the others as given).

C_S's unit is a square (the family's unit, shared with C_C and the dummies); C_R's unit is the
rectangle w x l on the 10 nm grid, within CR_ASPECT_MAX of square and its long side at most one
step beyond the array's largest square unit, whose four copies make the drawn C_R - C_S closest to
the requested difference (`cmim_fit`). Its remaining error is held against the top cell's
reading_error limit (the spec's expression over this sizing): beyond it `racer size` warns
(`warnings` in sizes.json).
"""
import json
import math

from . import kit as kitmod
from . import sequences
from .errors import RacerInputError

K_BOLTZMANN = 1.380649e-23
NO_KIT = "none"             # --pdk none: pure hand analysis, the paper's case (no unit caps, no MOS)

class Option:
    """A sizing option: its command-line flag, default (SI), unit, the default as --help shows it, and
    what it is. `racer size --help` and the sizing read this one table."""

    def __init__(self, flag, default, unit, help, shown=None):
        self.flag, self.default, self.unit, self.help = flag, default, unit, help
        self.shown = shown

    def default_text(self):
        if self.shown is not None:
            return self.shown
        from .units import fmt_si
        if self.unit in ("F", "s", "V"):
            return fmt_si(self.default, self.unit).replace(" ", "")
        return f"{self.default:g}{(' ' + self.unit) if self.unit else ''}"


# Options a designer sets (racer size): name -> Option. `None` as the range's default means C_S / 10.
OPTIONS = {
    "sequence": Option("--sequence", sequences.DEFAULT, "", "switching sequence of Table IV (1, 6 or 9). Default 9: "
                       "its plates swing from +V_ref to -V_ref, so the reading is twice eq. (1) (g = 2): for the same "
                       "LSB of the reading C_C may be twice as large, which doubles delta (eq. 4) and halves kT/C "
                       "referred to the reading"),
    "range": Option("--range", None, "F", "full-scale |C_R - C_S| the reading must reach; default C_S / 10 (+-10 "
                    "percent of C_S, the converter's ramp)", shown="C_S/10"),
    "resolution": Option("--resolution", 0.05e-15, "F", "target rms resolution of the averaged reading (the brief's "
                         "resolution row)"),
    "averages_max": Option("--averages-max", 16, "", "most readings averaged for one result (the paper's 'reasonable "
                           "averaging of 16 times')"),
    "t_bit": Option("--t-bit", 250e-9, "s", "time of one SAR bit: twelve bits, the plate step and the reset fit the "
                    "4 us conversion RACER aims at (the paper took 120 us)"),
    "t_reset": Option("--t-reset", 100e-9, "s", "time S3 is closed to settle V_x before it opens"),
    "temp_c": Option("--temp", 27.0, "C", "temperature of the noise figures (kT), in C"),
    "vos": Option("--vos", 10e-3, "V", "a comparator offset for eq. (6): what the open-loop calibration would make of "
                  "it"),
    "comp_res_min": Option("--comp-res-min", 20e-6, "V", "the smallest V_x step RACER asks a comparator to decide: "
                           "below it the preamp's residual offset after auto-zero (its storage switches' injection) "
                           "and the latch's kickback are of the same size; a third of kT/C on V_x at 1.4 pF"),
    "comp_noise_ratio": Option("--comp-noise-ratio", 2.0, "", "the comparator's noise budget at V_x, rms, over kT/C on "
                               "V_x. Default 2: a single-stage preamp closed by S3 freezes about 2 gamma (1 + gm_load / "
                               "gm) kT/C of its own noise on V_x (1.4 kT/C by hand for the comparator cell) and adds its "
                               "decision noise: 1.5 kT/C in all, 2 leaves a third for the corners"),
}
# Design constants of the budget, each with its reason (in the hand analysis too).
INTERNAL = {
    "units_per_cap": 4,       # C_S and C_R: 2 x 2 interleaved units each (common centroid)
    "vx_wiring": 0.05,        # V_x wiring to its VSS shield, a share of C_total (kpex: 84 fF of 1.40 pF, 6 %, for the
                              # example at 8e9de7b: the top cell's delta row, its unmet reason)
}
AVERAGES_LIMIT = 4096
T_RESET_STEP = 10e-9      # a lengthened reset in steps of 10 ns
RESET_MAX = 2e-6          # the longest reset the sizing lengthens to: S3's junction leaks V_x away beyond it at 125 C


def flag(name):
    """The command-line flag of a sizing option (racer size)."""
    return OPTIONS[name].flag if name in OPTIONS else name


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


CR_ASPECT_MAX = 0.03     # C_R's unit: its long side at most 3 % longer than its short side
CR_GRID = 10e-9          # and each side on 10 nm (two layout grid steps: the unit stays centred)


def cmim_fit(c_target, facts, long_max, step=CR_GRID, aspect_max=CR_ASPECT_MAX):
    """The cmim rectangle w x l (each on `step`, w <= l <= (1 + aspect_max) w, l <= long_max) whose
    value is closest to c_target; on a tie the squarer one. Starts from the square of c_target."""
    sq = cmim_square(c_target, facts, step)
    ca, cp = facts["cmim_ca"], facts["cmim_cp"]
    n_max = math.floor(round(long_max / step, 6))
    n0 = round(sq["w"] / step)
    best = (abs(sq["c"] - c_target), 0, sq["w"], sq["l"]) if n0 <= n_max else None
    span = math.ceil(aspect_max * n0) + 2
    for a in range(max(1, n0 - span), n0 + 1):
        w = a * step
        l_star = (c_target - 2 * cp * w) / (ca * w + 2 * cp)     # C(w, l) = c_target, solved for l
        for b in (math.floor(l_star / step), math.ceil(l_star / step)):
            if b < a or b > n_max or b > a * (1 + aspect_max) + 1e-9:
                continue
            l = b * step
            if w < facts["cmim_w_min"] or w * l < facts["cmim_area_min"] or w * l > facts["cmim_area_max"]:
                continue
            key = (abs(cmim_value(w, l, facts) - c_target), b - a, w, l)
            if best is None or key[:2] < best[:2]:
                best = key
    if best is None:
        return sq
    _, _, w, l = best
    return {"w": w, "l": l, "c": cmim_value(w, l, facts)}


# Input ranges, each with its reason (racer size refuses what it cannot size, in one line).
V_REF_MIN = 0.1          # V: below it an LSB of 12 bits (49 uV) falls under the kT/C noise of one reading
C_P_MAX = 100e-12        # F: beyond it delta = C_C / C_total falls under 0.2 % and eq. (3) asks the
                         # comparator for less than 1 uV


# The envelope of sensors RACER signs off with a kit: inside it the sized design passes every row of every cell
# at every corner and view of the short form, or stands in the unmet list with its best figure; outside it
# racer size refuses (--pdk none still sizes by hand). The sequences are Table IV's 1, 6 and 9 (--sequence).
ENVELOPE = {"c_s": ("--cs", "C_S", 20e-15, 200e-15, "F"), "c_r": ("--cr", "C_R", 20e-15, 200e-15, "F"),
            "c_p": ("--cp", "C_P", 0.5e-12, 5e-12, "F"), "bits": ("--bits", "bits", 8, 12, "")}


def envelope_text():
    from .units import fmt_si
    parts = [f"{what} {fmt_si(lo, u) if u else lo} to {fmt_si(hi, u) if u else hi}"
             for _, what, lo, hi, u in ENVELOPE.values()]
    return ", ".join(parts) + f", sequences {', '.join(map(str, sequences.SUPPORTED))}"


def _check_envelope(values):
    from .units import fmt_si
    for key, (flag_, what, lo, hi, u) in ENVELOPE.items():
        v = values[key]
        if not lo * (1 - 1e-9) <= v <= hi * (1 + 1e-9):
            shown = fmt_si(v, u).replace(" ", "") if u else v
            side = f"below {fmt_si(lo, u) if u else lo}" if v < lo else f"above {fmt_si(hi, u) if u else hi}"
            raise RacerInputError(f"{flag_} {shown} is {side}: outside the envelope RACER signs off ({envelope_text()}); "
                                  "--pdk none sizes it by hand only")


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
    if facts is not None and 2 * v_ref > facts["supply_v"] + 1e-9:
        raise RacerInputError(f"--vref {v_ref:g} V: +-V_ref about V_cm must fit in the {facts['supply_v']} V supply")
    if not (isinstance(bits, int) and not isinstance(bits, bool) and 1 <= bits <= 20):
        raise RacerInputError(f"--bits must be an integer in 1..20, got {bits}")
    if facts is not None:
        _check_envelope({"c_s": c_s, "c_r": c_r, "c_p": c_p, "bits": bits})


def _options(options, c_s):
    unknown = set(options) - set(OPTIONS) - set(INTERNAL)
    if unknown:
        raise RacerInputError(f"unknown sizing option(s): {', '.join(sorted(unknown))}")
    o = {k: v.default for k, v in OPTIONS.items()}
    o.update(INTERNAL)
    o.update({k: v for k, v in options.items() if v is not None})
    o["sequence"] = sequences.check_supported(o["sequence"])
    if o["range"] is None:
        o["range"] = c_s / 10

    def need(name, ok, what):
        v = o[name]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or not ok(v):
            raise RacerInputError(f"{flag(name)} must be {what}, got {v!r}")
    need("range", lambda v: v > 0, "a positive capacitance")
    need("resolution", lambda v: v > 0, "a positive capacitance")
    need("averages_max", lambda v: v == int(v) and 1 <= v <= AVERAGES_LIMIT, f"a whole count in 1..{AVERAGES_LIMIT}")
    o["averages_max"] = int(o["averages_max"])
    need("t_bit", lambda v: 0 < v <= 1e-3, "a time in (0, 1 ms]")
    need("t_reset", lambda v: 0 < v <= 1e-3, "a time in (0, 1 ms]")
    need("temp_c", lambda v: -273.15 < v <= 300, "a temperature in C above absolute zero (and <= 300)")
    need("vos", lambda v: abs(v) < 1, "an offset in V, |V_os| < 1 V")
    need("comp_res_min", lambda v: v > 0, "a positive voltage")
    need("comp_noise_ratio", lambda v: 0 <= v <= 10, "a ratio in 0..10")
    need("units_per_cap", lambda v: v == int(v) and v >= 2 and int(v) % 2 == 0, "an even count >= 2")
    need("vx_wiring", lambda v: 0 <= v < 0.5, "a share in [0, 0.5)")
    o["units_per_cap"] = int(o["units_per_cap"])
    return o


class _NoFit(RacerInputError):
    """No C_C fits: size() completes the refusal with the options that alone would make it fit."""


def _sigma_avg(c_c, c0, kT, ag, v_ref, bits, o, n):
    """rms of the reading in farads after n averages: kT/C on V_x sampled in calibration and in
    measurement (calibration averaged as often as the measurement), the comparator's budget alike,
    and the quantization of calibration and measurement; all referred to C_R - C_S through g V_ref."""
    s_ktc = math.sqrt(2 * kT * (c0 + c_c)) / (ag * v_ref)
    s_q = math.sqrt(2 / 12) * (2 * c_c / 2 ** bits) / ag
    return math.sqrt(s_ktc ** 2 * (1 + o["comp_noise_ratio"] ** 2) + s_q ** 2) / math.sqrt(n)


def _noise_max(c0, kT, ag, v_ref, bits, o):
    """The largest C_C whose averaged noise stays within the target (None when even C_C -> 0 misses)."""
    target, n = o["resolution"], o["averages_max"]
    if _sigma_avg(0.0, c0, kT, ag, v_ref, bits, o, n) > target:
        return None
    lo, hi = 0.0, 1e-15
    while _sigma_avg(hi, c0, kT, ag, v_ref, bits, o, n) <= target and hi < 1e-6:
        lo, hi = hi, hi * 2
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if _sigma_avg(mid, c0, kT, ag, v_ref, bits, o, n) <= target else (lo, mid)
    return lo


def _corners(cfacts, supply_v, v_ref, c_p, c_onchip):
    """The library's corners as the sizing sees them: the kit's device facts measured there (racer.corners,
    racer/kit_corners.json), the bench's V_ref at the corner's supply (V_ref scales with VDD: the spec's
    condition v_ref), C_total with the on-chip caps at the corner's cmim (C_P is the sensor's, fixed), kT."""
    out = {}
    for name, f in cfacts.items():
        out[name] = dict(f, v_ref=f["vdd"] / supply_v * v_ref, c_total=c_p + f["cmim_factor"] * c_onchip,
                         kT=K_BOLTZMANN * (f["temp_c"] + 273.15))
    return out


def worst(corners, fn, key=max):
    """(corner, value) where fn(corner facts) is worst (largest by default)."""
    name = key(corners, key=lambda c: fn(corners[c]))
    return name, fn(corners[name])


def _units_min(c, unit):
    """The fewest whole units (at least one) of `unit` that reach c."""
    return max(1, math.ceil(c / unit - 1e-9))


def _units_max(c, unit):
    """The most whole units of `unit` within c."""
    return math.floor(c / unit + 1e-9)


def _delta_min(c_c, c_p, c_sr, spread, wiring):
    """delta at the cap corner that makes it smallest (on-chip caps low, C_P fixed), less the V_x wiring."""
    f = 1 - spread
    return f * c_c / (c_p + f * (c_sr + c_c)) * (1 - wiring)


def check(c_s, c_r, c_p, v_ref, bits, kit=kitmod.DEFAULT_KIT, **options):
    """The inputs' own checks, before any sizing: the kit, each input and option in its range, the
    range against the difference to read, and C_S's and C_R's unit caps within what the kit draws.
    RacerInputError (one line) names the flag; what passes here is a question the sizing answers,
    and size() refusing it (no C_C fits, a cell that cannot be sized) is the sizing's answer.
    Returns (the kit's facts or None, the options with their defaults)."""
    facts = None if kit == NO_KIT else kitmod.check_kit(kit)
    _check_inputs(c_s, c_r, c_p, v_ref, bits, facts)
    o = _options(options, c_s)
    dc = c_r - c_s
    if abs(dc) > o["range"] * (1 + 1e-9):
        raise RacerInputError(f"--range {o['range'] * 1e15:.4g} fF is below the difference to read, "
                              f"|C_R - C_S| = {abs(dc) * 1e15:.4g} fF")
    if facts:
        for name, c in (("--cs", c_s), ("--cr", c_r)):
            try:
                cmim_square(c / o["units_per_cap"], facts)
            except RacerInputError as e:
                raise RacerInputError(f"{name}: {e}") from None
    return facts, o


def size(c_s, c_r, c_p, v_ref, bits, kit=kitmod.DEFAULT_KIT, **options):
    """Return the sizing as a dict in SI units (see README for the keys). Where no C_C fits, the one-line
    refusal names each option that alone would make it fit, and the value it would need."""
    try:
        return _size(c_s, c_r, c_p, v_ref, bits, kit, options)
    except _NoFit as e:
        hints = _fit_hints(c_s, c_r, c_p, v_ref, bits, kit, options)
        raise RacerInputError(f"{e}; {hints}") from None


def _size(c_s, c_r, c_p, v_ref, bits, kit, options):
    facts, o = check(c_s, c_r, c_p, v_ref, bits, kit, **options)
    cfacts = None if facts is None else kitmod.corner_facts(kit)
    seq = o["sequence"]
    g = sequences.gain(seq)
    ag = abs(g)
    dc = c_r - c_s
    kT = K_BOLTZMANN * (o["temp_c"] + 273.15)
    spread = facts["cmim_spread"] if facts else 0.0
    wiring = o["vx_wiring"] if facts else 0.0
    n_u = o["units_per_cap"]

    # ---- unit caps: C_S units are the family's unit (square, shared with C_C and the dummies); C_R's
    # unit is the rectangle whose copies make the drawn C_R - C_S closest to the difference asked for,
    # its long side at most one grid step beyond the array's largest square unit (the array's pitch
    # follows its largest unit outline: a rectangle moves it by a rounding step at most)
    if facts:
        u_s = cmim_square(c_s / n_u, facts)
        u_r_sq = cmim_square(c_r / n_u, facts)
        u_r = cmim_fit((n_u * u_s["c"] + dc) / n_u, facts, long_max=max(u_s["w"], u_r_sq["w"]) + CR_GRID)
        c_s_d, c_r_d = n_u * u_s["c"], n_u * u_r["c"]
        unit = u_s["c"]
    else:
        u_s = u_r = None
        c_s_d, c_r_d, unit = c_s, c_r, None
    c_sr = c_s_d + c_r_d
    c0 = c_p + c_sr
    lsb_v = 2 * v_ref / 2 ** bits

    # ---- the bounds on C_C (continuous), then whole counts of C_S units (one or more, odd or even)
    target = o["resolution"]
    lsb_max = ag * target * 2 ** bits / 2                 # lsb_c = 2 C_C / (|g| 2^bits) <= target
    # the noise bound at the library's corner where kT/C referred to the reading is largest (hot, the cmims
    # high, V_ref low with the supply); without a kit at --temp
    if cfacts:
        nc = _corners(cfacts, facts["supply_v"], v_ref, c_p, c_sr)
        noise_corner, _ = worst(nc, lambda f: f["kT"] * f["c_total"] / f["v_ref"] ** 2)
        kT_n, v_ref_n, c0_n = nc[noise_corner]["kT"], nc[noise_corner]["v_ref"], nc[noise_corner]["c_total"]
    else:
        noise_corner, kT_n, v_ref_n, c0_n = None, kT, v_ref, c0
    noise_max = _noise_max(c0_n, kT_n, ag, v_ref_n, bits, o)
    if noise_max is None:
        floor = _sigma_avg(0.0, c0_n, kT_n, ag, v_ref_n, bits, o, o["averages_max"])
        raise _NoFit(
            f"no C_C fits: the noise floor alone (kT/C and the comparator's budget on C_P + C_S + C_R) is "
            f"{floor * 1e15:.3g} fF rms after {o['averages_max']} averages, {floor / target - 1:.0%} above the "
            f"target {target * 1e15:.3g} fF")
    x = 2 * o["comp_res_min"] / lsb_v                     # delta the comparator floor needs (eq. 3)
    f, w = 1 - spread, 1 - wiring
    if x >= w:                                            # delta_min tends to 1 - wiring as C_C grows
        raise _NoFit(
            f"no C_C fits: half an LSB ({lsb_v / 2 * 1e6:.3g} uV) is below the comparator floor "
            f"{o['comp_res_min'] * 1e6:.3g} uV even with delta = 1")
    # delta_min(C_C) >= x, solved for C_C
    delta_cc = x * (c_p + f * c_sr) / (f * (w - x))

    def choose(q_s3, charge_cc=0.0):
        range_cc = ag * o["range"] + abs(q_s3) / v_ref     # |g V_ref dC_fs / C_C| + |Q_S3| / C_C <= V_ref
        lower = {"range": range_cc, "delta": delta_cc, "charge": charge_cc}
        upper = {"lsb": lsb_max, "noise": noise_max}
        lo_name = max(lower, key=lower.get)
        up_name = min(upper, key=upper.get)
        if unit:
            n_lo = _units_min(lower[lo_name], unit)
            n_up = _units_max(upper[up_name], unit)
            n_noise = _units_max(noise_max, unit)
            if n_up >= n_lo:
                n, decides = n_up, up_name
            elif n_noise >= n_lo:
                n, decides = n_lo, lo_name                  # the LSB bound yields to the range (or delta)
            else:
                miss = (f"{lower[lo_name] / noise_max - 1:.0%} too much" if lower[lo_name] > noise_max else
                        "no whole count of units lies between them")
                raise _NoFit(
                    f"no C_C fits: the {lo_name} bound needs C_C >= {lower[lo_name] * 1e15:.4g} fF "
                    f"({n_lo} units of {unit * 1e15:.4g} fF), the noise bound allows <= {noise_max * 1e15:.4g} fF "
                    f"({max(n_noise, 0)} units) at {bits} bits: {miss}")
            return n, n * unit, decides, lower, upper
        if upper[up_name] >= lower[lo_name]:
            return None, upper[up_name], up_name, lower, upper
        if noise_max >= lower[lo_name]:
            return None, lower[lo_name], lo_name, lower, upper
        raise _NoFit(
            f"no C_C fits: the {lo_name} bound needs C_C >= {lower[lo_name] * 1e15:.4g} fF, the noise bound "
            f"allows <= {noise_max * 1e15:.4g} fF at {bits} bits: {lower[lo_name] / noise_max - 1:.0%} too much")

    # The cells' switches inject charge on V_x (the reset switch S3), which the range bound must leave room
    # for, and their sizes depend on C_total (C_C): a few passes settle it. Each pass sizes every cell of
    # the library in sign-off order from the budget (racer.cells: cells/<name>/sizing.py).
    # A cell may need a longer reset than asked (S3 within its charge bound must still settle V_x at the
    # worst corner; the comparator must slew and settle C_total within its current budget): its feedback
    # t_reset_min lengthens the reset for every cell, and the sizing says so (notes).
    q_vx = 0.0
    sized = {}
    t_asked = o["t_reset"]
    why_longer = {}
    charge_cc, charge_why = 0.0, None
    for _ in range(12):
        n_cc, c_c, decides, lower, upper = choose(q_vx, charge_cc)
        c_total = c0 + c_c
        delta_min = _delta_min(c_c, c_p, c_sr, spread, wiring)
        comparator_resolution = delta_min * lsb_v / 2
        vn_x = math.sqrt(kT / c_total)
        core = {"kit": kit, "inputs": {"c_s": c_s, "c_r": c_r, "c_p": c_p, "v_ref": v_ref, "bits": bits},
                "options": o, "sequence": {"number": seq, "levels": list(sequences.levels(seq)), "gain": g},
                "c_c": c_c, "n_cc": n_cc, "c_s_drawn": c_s_d, "c_r_drawn": c_r_d, "c_total": c_total,
                "delta": c_c / c_total, "delta_min": delta_min, "lsb_v": lsb_v,
                "v_cm": facts["supply_v"] / 2 if facts else None, "vdd": facts["supply_v"] if facts else None,
                "comparator_resolution": comparator_resolution, "ktc_vx": vn_x,
                "comparator_noise_budget": o["comp_noise_ratio"] * vn_x,
                "units": ({"cs": u_s, "cr": u_r, "n_per_cap": n_u} if facts else None),
                "corners": (_corners(cfacts, facts["supply_v"], v_ref, c_p, c_sr + c_c) if cfacts else None)}
        if not facts:
            break
        sized = _size_cells(core, facts)
        q_new = sum(r["feedback"].get("q_vx", 0.0) for r in sized.values())
        c_need = max((r["feedback"].get("c_c_min", 0.0) for r in sized.values()), default=0.0)
        if c_need > charge_cc * (1 + 1e-9):               # a cell's least C_C (S3's gate charge over it, the DAC's unit)
            charge_cc = c_need
            charge_why = next((r["feedback"].get("c_c_min_why") for r in sized.values()
                               if r["feedback"].get("c_c_min", 0.0) == c_need), None)
            q_vx = q_new
            continue
        need = {n: r["feedback"]["t_reset_min"] for n, r in sized.items() if r["feedback"].get("t_reset_min")}
        t_need = max(need.values(), default=0.0)
        if t_need > o["t_reset"] * (1 + 1e-9):
            o["t_reset"] = _snap_up(t_need, T_RESET_STEP)
            why_longer = {n: (v, sized[n]["feedback"].get("t_reset_why", "")) for n, v in need.items() if v > t_asked}
            q_vx = q_new
            continue
        if abs(q_new - q_vx) <= 1e-21:
            break
        q_vx = q_new
    if o["t_reset"] > RESET_MAX:
        raise RacerInputError(
            f"no reset time fits: {', '.join(why_longer)} need(s) t_reset {o['t_reset'] * 1e9:.4g} ns, above "
            f"{RESET_MAX * 1e9:.4g} ns: a smaller C_P, fewer bits or a larger --vref")
    notes = []
    if o["t_reset"] > t_asked * (1 + 1e-9):
        notes.append(f"t_reset lengthened from {t_asked * 1e9:.4g} ns (asked) to {o['t_reset'] * 1e9:.4g} ns: "
                     + "; ".join(f"{n} needs {v * 1e9:.4g} ns ({why})" for n, (v, why) in why_longer.items()))
    feedback = {}
    for name, r in sized.items():
        for k, v in r["feedback"].items():
            if k in ("t_reset_min", "t_reset_why", "c_c_min"):
                continue
            if k == "vx_noise" and k in feedback:       # several comparators on V_x: the noisiest at each corner
                feedback[k] = (feedback[k][0], {c: max(x, v.get(c, 0.0)) for c, x in feedback[k][1].items()})
                continue
            if k in feedback and k != "q_vx":
                raise RacerInputError(f"cells {feedback[k][0]} and {name} both give the sizing's {k}")
            feedback[k] = (name, v)
    s3_width = feedback.get("s3_width", (None, None))[1]
    delta = c_c / c_total
    delta_bcs = _delta_min(c_c, c_p, c_sr, spread, 0.0)
    delta_wcs = _delta_min(c_c, c_p, c_sr, -spread, 0.0)
    lsb_cc = lsb_v * c_c / v_ref                         # one LSB of the DAC on C_C
    lsb_c = lsb_cc / ag                                  # one LSB of the reading of C_R - C_S
    dV = lsb_v / 2                                       # DAC quantization error, +-1/2 LSB

    # ---- noise and averaging: kT/C on V_x, the comparator's own noise (its cell's model where it gives one,
    # feedback vx_noise per corner; else the budget's comp_noise_ratio x kT/C) and the quantization, at --temp
    # (typical) and at every corner of the library; the averaging count is sized at the worst corner
    ktc_c = math.sqrt(2 * kT * c_total) / (ag * v_ref)
    comp_c = o["comp_noise_ratio"] * ktc_c
    quant_c = math.sqrt(2 / 12) * lsb_c
    sigma_typ = math.sqrt(ktc_c ** 2 + comp_c ** 2 + quant_c ** 2)
    vx_noise = feedback.get("vx_noise", (None, None))[1]
    noise_corners = {}
    for name, f in (core["corners"] or {}).items():
        ktc_v = math.sqrt(f["kT"] / f["c_total"])
        comp_v = vx_noise[name] if vx_noise else o["comp_noise_ratio"] * ktc_v
        to_c = math.sqrt(2) * f["c_total"] / (ag * f["v_ref"])
        noise_corners[name] = {"ktc_c": ktc_v * to_c, "comp_c": comp_v * to_c,
                               "sigma_single": math.sqrt((ktc_v * to_c) ** 2 + (comp_v * to_c) ** 2 + quant_c ** 2)}
    if noise_corners:
        sigma_corner, sigma_single = worst(noise_corners, lambda x: x["sigma_single"])
    else:
        sigma_corner, sigma_single = None, sigma_typ
    averaging_count = 1
    while sigma_single / math.sqrt(averaging_count) > target and averaging_count < o["averages_max"]:
        averaging_count *= 2
    averaging_count = min(averaging_count, o["averages_max"])
    resolution_avg = sigma_single / math.sqrt(averaging_count)
    if resolution_avg > target * (1 + 1e-9):
        raise _NoFit(
            f"no averaging count within --averages-max {o['averages_max']} reaches the target {target * 1e15:.3g} fF "
            f"at {sigma_corner} (one reading {sigma_single * 1e15:.3g} fF with the comparator's noise there, "
            f"{resolution_avg * 1e15:.3g} fF after {averaging_count})")

    v_dac_cal_bound = -q_vx / c_c                        # eq. (5): the calibration voltage of the injection

    # ---- eq. (5) against eq. (6): closed loop cancels V_os; open loop multiplies it by C_total / C_C
    offset_gain = c_total / c_c
    eq6_cal = o["vos"] * offset_gain + v_dac_cal_bound
    vos_open_max = (v_ref - abs(v_dac_cal_bound)) / offset_gain
    # ---- timing
    t_conv = o["t_reset"] + (bits + 1) * o["t_bit"]      # reset, plates, one bit time per bit

    # ---- every bound's margin (>= 1 where it holds) and the deciding one
    bounds = {}
    for name, v in lower.items():
        bounds[name] = {"kind": "min", "c_c": v, "margin": c_c / v if v > 0 else math.inf}
    for name, v in upper.items():
        bounds[name] = {"kind": "max", "c_c": v, "margin": v / c_c}
    bounds["range"]["reason"] = (f"the largest reading |g| V_ref dC_fs / C_C (g = {g}, dC_fs = {o['range'] * 1e15:.4g} fF) "
                                 f"plus the calibration voltage |Q_inj| / C_C of the charge the switches inject on "
                                 f"V_x within the DAC's V_ref: C_C >= |g| dC_fs + |Q_inj| / V_ref")
    bounds["delta"]["reason"] = (f"the comparator is asked to resolve delta_min lsb_v / 2 (eq. 3) >= its floor "
                                 f"{o['comp_res_min'] * 1e6:.3g} uV, delta_min at the low cap corner with the V_x wiring")
    bounds["charge"]["reason"] = charge_why or (
        "S3's gate charge follows V_x's level: at the kit's least width it moves the closed-loop "
        "calibration by its gate capacitance per volt over C_C, at most its cell's "
        "eq5_vos_gain limit (0 where S3 can be narrow enough)")
    bounds["lsb"]["reason"] = (f"one LSB of the reading, 2 C_C / (|g| 2^bits), finer than the target "
                               f"{target * 1e15:.3g} fF")
    bounds["noise"]["reason"] = (f"kT/C, the comparator's budget and quantization, averaged {o['averages_max']} "
                                 f"times, within {target * 1e15:.3g} fF rms")
    lsb_yields = decides in ("range", "delta", "charge")
    cc_bounds = {"decides": decides, "lsb_yields": lsb_yields, "bounds": bounds,
                 "min": max(lower.values()), "max": min(upper.values())}
    if unit:
        cc_bounds.update(n_min=_units_min(max(lower.values()), unit), n_max=_units_max(min(upper.values()), unit))

    figures = _figures(dict(
        o=o, bounds=bounds, decides=decides, lsb_yields=lsb_yields, c_c=c_c, delta=delta, delta_min=delta_min,
        x=x, comparator_resolution=comparator_resolution, averaging_count=averaging_count,
        sigma_corner=sigma_corner, sigma_typ=sigma_typ,
        resolution_avg=resolution_avg, sigma_single=sigma_single, lsb_c=lsb_c, t_conv=t_conv))
    s = dict(core)
    s.update({
        "delta": delta,
        "lsb_c": lsb_c, "lsb_cc": lsb_cc,
        "v_dac_eq1": g * v_ref * dc / c_c,
        "v_dac_eq1_drawn": g * v_ref * (c_r_d - c_s_d) / c_c,
        "s3_width": s3_width,
        "averaging_count": averaging_count,
        "q_vx": q_vx,
        "eq3_vx_error": delta * dV,
        "eq5_v_dac_cal_bound": v_dac_cal_bound,
        "eq6_offset_gain": offset_gain, "eq6_v_dac_cal": eq6_cal, "eq6_vos_max": vos_open_max,
        "eq7_error": 4 * dV,
        "eq9_ratio_error": 4 * dV / (ag * v_ref) * c_c / c_s_d,
        "eq9_c_error": 4 * dV * c_c / (ag * v_ref),
        "ktc_c": ktc_c, "comp_noise_c": comp_c, "quant_c": quant_c,
        "resolution_single": sigma_single, "resolution_avg": resolution_avg,
        "resolution_single_typ": sigma_typ, "resolution_avg_typ": sigma_typ / math.sqrt(averaging_count),
        "resolution_corner": sigma_corner, "noise_corners": noise_corners, "noise_bound_corner": noise_corner,
        "t_reset_asked": t_asked, "notes": notes,
        "t_conversion": t_conv, "t_measurement": 2 * averaging_count * t_conv,
        "cc_bounds": cc_bounds,
        "delta_bcs": delta_bcs, "delta_wcs": delta_wcs, "cmim_spread": spread, "vx_wiring": wiring,
        "dc_requested": dc, "dc_drawn": c_r_d - c_s_d, "dc_drawn_error": (c_r_d - c_s_d) - dc,
        "figures": figures,
        "cells": {},
    })
    for name, r in sized.items():
        s["cells"][name] = {"devices": r["devices"], "figures": r["figures"], "corners": r.get("corners", {}),
                            "sized": r["module"].sized_figures(r, s)}
    # ---- the drawn pair against the reading_error limit (the top cell's spec row, over this sizing)
    s["reading_error_limit"] = _reading_error_limit(s) if facts else None
    s["warnings"] = []
    # a sized figure short of its bound (the LSB bound may yield: documented in C_C's reason) is a miss the
    # benches will see: say so
    for cell, c in s["cells"].items():
        for k, x in c["sized"].items():
            if x.get("margin") is not None and x["margin"] < x.get("margin_floor", 1):
                s["warnings"].append(f"{cell} {k}: {x['margin']:.3g}x of its bound at {x.get('corner') or 'typical'} "
                                     f"({x['set_by']}): its rows will miss there")
    lim = s["reading_error_limit"]
    if lim is not None and not lim.get("min", -math.inf) <= s["dc_drawn_error"] <= lim.get("max", math.inf):
        s["warnings"].append(
            f"the drawn C_R - C_S misses the {dc * 1e15:.4g} fF asked for by {s['dc_drawn_error'] * 1e15:+.3g} fF, "
            f"beyond the reading_error limit {_limit_text(lim)} ({lim['expr']}): whole units of C_S's unit and "
            f"C_R's on the 10 nm grid come no closer")
    return s


READING_ROW = "reading_error"      # the top cell's spec row the drawn C_R - C_S error is held against
_SPECS = {}                        # (spec path, mtime) -> the top cell's spec, its limits as expressions


def _reading_error_limit(s):
    """The top cell's reading_error limit over the sizing `s`, as the spec evaluates it (racer.spec):
    {min, max (F), expr}; None where the top cell has no such row."""
    from . import cells as cellsmod
    from . import expr
    from . import spec as specmod
    top = cellsmod.top()
    path = cellsmod.spec_path(top)
    key = (str(path), path.stat().st_mtime_ns)
    if key not in _SPECS:
        _SPECS[key] = specmod.load(top, sizes={})             # no sizing: its limits stay expressions
    spec = _SPECS[key]
    row = next((r for r in spec["rows"] if r["id"] == READING_ROW), None)
    if row is None or not row.get("limit_expr"):
        return None
    env = specmod.names(spec, s)
    out = {k: float(expr.evaluate(v, env, f"row {READING_ROW}: limit {k}")) for k, v in row["limit_expr"].items()}
    out["expr"] = " .. ".join(str(row["limit_expr"][k]) for k in ("min", "max") if k in row["limit_expr"])
    return out


def _limit_text(lim):
    lo, hi = lim.get("min"), lim.get("max")
    if lo is not None and hi is not None and abs(lo + hi) <= 1e-9 * abs(hi):
        return f"+-{hi * 1e15:.3g} fF"
    return " .. ".join(f"{v * 1e15:.3g} fF" for v in (lo, hi) if v is not None)


# ---- a refusal's hints: each option the designer sets, moved alone until a C_C fits
# (name, flag, unit, direction): "up" or "down" for a bound the option moves one way, "int_up" for a
# count, "scan" for one of a few values; --cp is the sensor's C_P (an input, not an option).
KNOBS = (("averages_max", "--averages-max", "", "int_up"), ("resolution", "--resolution", "F", "up"),
         ("v_ref", "--vref", "V", "up"), ("bits", "--bits", "", "scan"),
         ("comp_res_min", "--comp-res-min", "V", "down"), ("comp_noise_ratio", "--comp-noise-ratio", "", "down"),
         ("sequence", "--sequence", "", "scan"), ("range", "--range", "F", "down"), ("c_p", "--cp", "F", "down"))
HINT_DIGITS = 3                    # a hint's value: three significant digits, rounded towards fitting
_PREFIXES = {-18: "a", -15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: ""}


def _fits(c_s, c_r, c_p, v_ref, bits, kit, options):
    try:
        _size(c_s, c_r, c_p, v_ref, bits, kit, options)
        return True
    except RacerInputError:
        return False


def _prefix_exp(v):
    return 0 if v == 0 else max(-18, min(0, int(math.floor(math.log10(abs(v)) / 3) * 3)))


def _shown(v, exp):
    """v as `racer size` takes it, in the prefix of 10^exp: 5.8e-17 at -15 -> '0.058f'."""
    return f"{v / 10 ** exp:.6g}{_PREFIXES[exp]}"


def _round_sig(v, up):
    """v to HINT_DIGITS significant digits, up or down (a hint rounds towards fitting)."""
    if v == 0:
        return 0.0
    step = 10 ** (math.floor(math.log10(abs(v))) - HINT_DIGITS + 1)
    q = math.ceil(v / step - 1e-9) if up else math.floor(v / step + 1e-9)
    return float(f"{q * step:.{HINT_DIGITS + 2}g}")


def _fit_hints(c_s, c_r, c_p, v_ref, bits, kit, options):
    """'it would fit with --x V (now v), ... or --y W (now w)': each option the designer sets (KNOBS) that,
    moved alone with the others as given, makes the sizing succeed, at the value nearest the one given
    (bisection on the sizing itself, rounded towards fitting, and the value as printed sized again);
    'none of the options alone makes it fit' where none does."""
    from .units import parse_si
    o = _options(options, c_s)
    facts = None if kit == NO_KIT else kitmod.check_kit(kit)
    now = dict(o, v_ref=v_ref, bits=bits, c_p=c_p)
    inputs = ("c_p", "v_ref", "bits")

    def fits(name, value):
        args = {"c_p": c_p, "v_ref": v_ref, "bits": bits}
        opts = dict(options)
        (args if name in inputs else opts)[name] = value
        return _fits(c_s, c_r, args["c_p"], args["v_ref"], args["bits"], kit, opts)

    out = []
    for name, fl, unit, how in KNOBS:
        cur = now[name]
        if how == "scan":
            values = sequences.SUPPORTED if name == "sequence" else range(1, 21)
            ok = [v for v in values if v != cur and fits(name, v)]
            if ok and name == "bits":
                ok = [min(ok, key=lambda v: (abs(v - cur), v))]
            if ok:
                out.append(f"{fl} {' or '.join(map(str, ok))} (now {cur})")
            continue
        if how == "int_up":
            lo, hi = int(cur), AVERAGES_LIMIT
            if hi <= lo or not fits(name, hi):
                continue
            while hi - lo > 1:                               # lo fails, hi fits
                mid = (lo + hi) // 2
                lo, hi = (lo, mid) if fits(name, mid) else (mid, hi)
            out.append(f"{fl} {hi} (now {cur})")
            continue
        up = how == "up"
        if up:
            far = facts["supply_v"] / 2 if (name == "v_ref" and facts) else cur * 1e3
        else:
            far = {"range": abs(c_r - c_s), "c_p": 0.0, "comp_noise_ratio": 0.0}.get(name, cur * 1e-4)
        if (far <= cur if up else far >= cur) or not fits(name, far):
            continue
        bad, good = cur, far
        for _ in range(60):                                  # bad fails, good fits
            mid = math.sqrt(bad * good) if bad > 0 and good > 0 else (bad + good) / 2
            bad, good = (bad, mid) if fits(name, mid) else (mid, good)
            if abs(good - bad) <= 1e-6 * abs(good):
                break
        exp = _prefix_exp(cur if cur else good)
        if unit == "":
            exp = 0
        val = _round_sig(good, up)
        for _ in range(3):                                   # the value as printed, as racer size parses it
            text = _shown(val, exp)
            parsed = parse_si(text, fl, unit)
            if fits(name, parsed):
                out.append(f"{fl} {text} (now {_shown(cur, exp)})")
                break
            val = _round_sig(val * (1 + 10 ** -HINT_DIGITS) if up else val * (1 - 10 ** -HINT_DIGITS), up)
    if not out:
        return "none of the options alone (" + ", ".join(k[1] for k in KNOBS) + ") makes it fit"
    return "it would fit with " + (", ".join(out[:-1]) + " or " + out[-1] if len(out) > 1 else out[0])


def _size_cells(budget, facts):
    """Every cell of the library with a sizing.py, in sign-off order: {cell: its result} (devices,
    figures, feedback to the budget)."""
    from . import cells as cellsmod
    sized = {}
    for name in cellsmod.names():
        cell = cellsmod.get(name)
        mod = cell.sizing
        if mod is None:
            continue
        r = mod.size(budget, sized, facts)
        if not isinstance(r, dict) or not {"devices", "figures", "feedback"} <= set(r):
            raise RacerInputError(f"cell {name}: sizing.py size() must return devices, figures and feedback")
        sized[name] = dict(r, module=mod)
    return sized


def _figures(v):
    """Each sized figure: value (SI), unit, the bound that set it, its margin, and the reason."""
    o, b = v["o"], v["bounds"]
    f15 = 1e15
    others = ", ".join(f"{k} {b[k]['margin']:.3g}x" for k in ("range", "delta", "charge", "lsb", "noise") if k != v["decides"])
    out = {
        "c_c": {"value": v["c_c"], "unit": "F", "set_by": f"{v['decides']} bound",
                "margin": b[v["decides"]]["margin"],
                "reason": f"the largest C_C the upper bounds allow, in whole C_S units: set by the {v['decides']} "
                          f"bound ({b[v['decides']]['reason']}); margins to the others: {others}"
                          + ("; the LSB bound yields: the resolution rests on averaging with noise as dither"
                             if v["lsb_yields"] else "")},
        "delta": {"value": v["delta"], "unit": "", "set_by": "C_C / C_total (eq. 4)",
                  "margin": v["delta_min"] / v["x"],
                  "reason": f"eq. (4); at the low cap corner with the V_x wiring {v['delta_min']:.4g}, "
                            f"{v['delta_min'] / v['x']:.3g}x the {v['x']:.4g} the comparator floor needs"},
        "comparator_resolution": {"value": v["comparator_resolution"], "unit": "V", "set_by": "eq. (3) at delta_min",
                                  "margin": v["comparator_resolution"] / o["comp_res_min"],
                                  "reason": f"half an LSB at the DAC seen at V_x through delta_min: "
                                            f"{v['comparator_resolution'] / o['comp_res_min']:.3g}x the floor "
                                            f"{o['comp_res_min'] * 1e6:.3g} uV"},
        "averaging_count": {"value": v["averaging_count"], "unit": "", "set_by": "target resolution",
                            "margin": o["resolution"] / v["resolution_avg"], "corner": v["sigma_corner"],
                            "margin_typ": o["resolution"] * math.sqrt(v["averaging_count"]) / v["sigma_typ"],
                            "reason": f"the fewest (power of two) readings whose average is within "
                                      f"{o['resolution'] * f15:.3g} fF rms at the worst corner "
                                      f"({v['sigma_corner'] or 'typical'}): one reading {v['sigma_single'] * f15:.3g} fF "
                                      f"there ({v['sigma_typ'] * f15:.3g} fF typical), {v['averaging_count']} give "
                                      f"{v['resolution_avg'] * f15:.3g} fF (at most {o['averages_max']})"},
        "lsb_c": {"value": v["lsb_c"], "unit": "F", "set_by": "lsb bound",
                  "margin": o["resolution"] / v["lsb_c"],
                  "reason": f"one LSB of the reading of C_R - C_S: 2 C_C / (|g| 2^bits), "
                            f"{o['resolution'] / v['lsb_c']:.3g}x finer than the target"},
        "t_conversion": {"value": v["t_conv"], "unit": "s", "set_by": "t_reset + (bits + 1) t_bit",
                         "margin": None, "reason": "reset, the plate step, one bit time per bit"},
    }
    return out


def summary(s):
    """--json: a key per sized figure (SI), the figures with their bounds and reasons, and all sizes."""
    keys = ("c_c", "c_total", "delta", "delta_min", "lsb_v", "lsb_c", "lsb_cc", "v_dac_eq1",
            "comparator_resolution", "comparator_noise_budget", "s3_width", "averaging_count",
            "resolution_single", "resolution_avg", "t_conversion", "t_measurement")
    out = {k: s[k] for k in keys}
    out["sequence"] = s["sequence"]["number"]
    out["warnings"] = list(s.get("warnings") or ())
    out["decides"] = s["cc_bounds"]["decides"]
    out["figures"] = s["figures"]
    out["sizes"] = s
    return out


def to_json(s):
    return json.dumps(s, indent=1, sort_keys=True)


LENGTHS = ("w", "l", "wn", "wp", "ln", "lp")     # device parameters written to sizes.tcl in um
COUNTS = ("n", "ng", "ngn", "ngp")                # and as whole counts (ngn, ngp: a pair's nmos and pmos fingers)
VALUES = ("r",)                                   # and as plain numbers (a resistor's ohms: its LVS value)


def to_tcl(s):
    """Sizes for xschem: `source` this file, then instance attributes read ::racer(<key>). Every cell's
    devices, keyed <the cell's TCL_PREFIX><device>_<parameter>: lengths in um, counts as integers."""
    from . import cells as cellsmod
    if not s.get("cells"):
        raise RacerInputError("a sizing with --pdk none has no devices to draw")
    rows, owner = {}, {}

    def um(x):
        return f"{x * 1e6:.6g}u"     # six digits: a size on the 5 nm grid up to 1 mm, as the layout draws it
    for name, c in s["cells"].items():
        mod = cellsmod.get(name).sizing
        prefix = mod.TCL_PREFIX
        metres = getattr(mod, "TCL_METRES", ())   # devices whose lengths a symbol computes with (plain numbers)
        for dev, x in c["devices"].items():
            for k, v in x.items():
                if k not in LENGTHS + COUNTS + VALUES:
                    continue
                length = f"{v:.4g}" if dev in metres else um(v)
                key, text = f"{prefix}{dev}_{k}", (length if k in LENGTHS else f"{v:.6g}" if k in VALUES
                                                   else str(int(v)))
                if key in rows and rows[key] != text:
                    raise RacerInputError(f"sizes.tcl: cells {owner[key]} and {name} give ::racer({key}) "
                                          f"{rows[key]} and {text}: give one of them another TCL_PREFIX")
                rows.setdefault(key, text)
                owner.setdefault(key, name)
    lines = ["# written by racer size; the one source of device sizes for the schematics"]
    lines += [f"set ::racer({k}) {v}" for k, v in rows.items()]
    return "\n".join(lines) + "\n"


def _m(x):
    return "-" if x is None else f"{x:.3g}x"


def hand_analysis(s):
    """Markdown hand analysis of eq. (1), (3)-(10) and kT/C, with every choice, its bound and reason."""
    i, o = s["inputs"], s["options"]
    u = s["units"]
    f = 1e15
    b = s["cc_bounds"]
    sq = s["sequence"]
    g = sq["gain"]
    nokit = s["kit"] == NO_KIT
    L = [
        "# RACER hand analysis",
        "",
        f"Inputs: C_S = {i['c_s'] * f:.4g} fF, C_R = {i['c_r'] * f:.4g} fF, C_P = {i['c_p'] * f:.4g} fF, "
        f"V_ref = {i['v_ref']:.4g} V, {i['bits']} bits, kit {s['kit']}"
        + (" (pure hand analysis: no unit caps, no switches)." if nokit else "."),
        ("No supply is assumed (the paper's +-5 V)." if nokit else
         f"Single {s['vdd']:.3g} V supply: the paper's ground is V_cm = {s['v_cm']:.4g} V; the DAC spans V_cm +- V_ref."),
        "",
        "## Options",
        "",
        "| option | value | what it is, and why the default |",
        "|---|---|---|",
    ]
    for k, opt in OPTIONS.items():
        val, unit, why = o[k], opt.unit, opt.help
        shown = f"{val:.4g} {unit}".strip() if isinstance(val, float) else f"{val} {unit}".strip()
        if unit == "F":
            shown = f"{val * f:.4g} fF"
        elif unit == "s":
            shown = f"{val * 1e9:.4g} ns"
        elif unit == "V" and abs(val) < 1e-3:
            shown = f"{val * 1e6:.4g} uV"
        elif unit == "V":
            shown = f"{val * 1e3:.4g} mV"
        L.append(f"| {k} ({opt.flag}) | {shown} | {why} |")
    L += [
        "",
        f"## Switching sequence {sq['number']} (Table IV)",
        f"Plates in units of V_ref about V_cm: step 1 V_R1 = {sq['levels'][0]:+d}, V_S1 = {sq['levels'][1]:+d}; "
        f"step 2 V_R2 = {sq['levels'][2]:+d}, V_S2 = {sq['levels'][3]:+d}. Charge conservation on V_x: "
        f"V_DAC C_C = (V_R1 - V_R2) C_R + (V_S1 - V_S2) C_S = g V_ref (C_R - C_S), g = {g:+d}.",
        "",
    ]
    if not nokit:
        ur = u["cr"]
        shape = ("a square" if ur["w"] == ur["l"] else
                 f"a rectangle {max(ur['w'], ur['l']) / min(ur['w'], ur['l']) - 1:.1%} off square")
        lim = s.get("reading_error_limit")
        err = s["dc_drawn_error"]
        L += [
            "## Unit capacitors",
            f"C_S = {u['n_per_cap']} units of {u['cs']['w'] * 1e6:.3f} x {u['cs']['l'] * 1e6:.3f} um "
            f"({u['cs']['c'] * f:.4g} fF each, {s['c_s_drawn'] * f:.5g} fF drawn), the family's unit (C_C's and the "
            f"dummies'); C_R = {u['n_per_cap']} units of {ur['w'] * 1e6:.3f} x {ur['l'] * 1e6:.3f} um "
            f"({ur['c'] * f:.4g} fF each, {s['c_r_drawn'] * f:.5g} fF drawn), {shape}, about the same centres: of "
            f"the rectangles on the 10 nm grid within {CR_ASPECT_MAX:.0%} of square (the long side at most one step "
            "beyond the array's largest square unit), the one whose copies bring the drawn C_R - C_S closest to the "
            "difference asked for.",
            f"Drawn C_R - C_S = {s['dc_drawn'] * f:.4g} fF against the {s['dc_requested'] * f:.4g} fF asked for "
            f"({err * f:+.3g} fF, {err / s['lsb_c']:+.2f} LSB of the reading): a side steps by 10 nm, one step of "
            "one side of C_R's unit moves the drawn difference by about 4 x 1.5 fF/um2 x side x 10 nm, and a "
            "rectangle's two sides stepped apart move it by less; the reading can be no closer to the request "
            "than this."
            + ("" if lim is None else
               f" Against the reading_error limit {_limit_text(lim)} ({lim['expr']}, the top cell's spec row over "
               f"this sizing): " + (f"within it, {abs(err) / lim['max']:.2f} of it." if not s["warnings"] else
                                    f"**beyond it** ({abs(err) / lim['max']:.2f} of it): `racer size` warns.")),
            "",
        ]
    L += [
        "## C_C: range, delta, LSB and noise",
        "",
        "| bound | C_C | margin | reason |",
        "|---|---|---|---|",
    ]
    for name in ("range", "delta", "charge", "lsb", "noise"):
        x = b["bounds"][name]
        sign = ">=" if x["kind"] == "min" else "<="
        mark = " **(decides)**" if name == b["decides"] else ""
        L.append(f"| {name}{mark} | {sign} {x['c_c'] * f:.4g} fF | {_m(x['margin'])} | {x['reason']} |")
    L += [
        "",
        (f"C_C = {s['c_c'] * f:.5g} fF" + ((f" ({s['n_cc']} units of C_S's unit, an even count: half above, half "
                                           "below the C_S/C_R rows)") if not nokit and s["n_cc"] % 2 == 0 else
                                          (f" ({s['n_cc']} units of C_S's unit, an odd count: one at the array's "
                                           "centre, between the C_S/C_R rows, the rest point-symmetric about it)")
                                          if not nokit else "")
         + f": {s['figures']['c_c']['reason']}."),
        "",
        "## Equations",
        f"- eq. (1), with sequence {sq['number']}: V_DAC = g V_ref (C_R - C_S) / C_C = {s['v_dac_eq1'] * 1e3:.5g} mV "
        f"({s['v_dac_eq1'] / s['lsb_v']:.4g} LSB); with the drawn caps {s['v_dac_eq1_drawn'] * 1e3:.5g} mV.",
        f"- eq. (2): dC/C = (V_DAC / V_ref)(C_C / C) as the paper tabulates it; C_R - C_S is that over g = {g:+d}.",
        f"- eq. (4): C_total = {s['c_total'] * f:.5g} fF, delta = C_C / C_total = {s['delta']:.5g}."
        + ("" if nokit else
           f" C_P is the sensor's, fixed; the on-chip caps follow the cmim corner (+-{s['cmim_spread']:.0%}): "
           f"delta {s['delta_bcs']:.4f} at cap_bcs to {s['delta_wcs']:.4f} at cap_wcs; with "
           f"{s['vx_wiring']:.0%} of C_total for the V_x wiring delta_min = {s['delta_min']:.4f}."),
        f"- LSB: lsb_v = 2 V_ref / 2^bits = {s['lsb_v'] * 1e3:.5g} mV; of the DAC on C_C lsb_cc = lsb_v C_C / V_ref = "
        f"{s['lsb_cc'] * f:.4g} fF; of the reading of C_R - C_S lsb_c = lsb_cc / |g| = {s['lsb_c'] * f:.4g} fF.",
        f"- eq. (3): +-1/2 LSB at the DAC moves V_x by delta lsb_v / 2 = {s['eq3_vx_error'] * 1e6:.4g} uV "
        f"(typical); at delta_min {s['comparator_resolution'] * 1e6:.4g} uV: the comparator resolution.",
    ]
    if not nokit:
        L.append(
            f"- eq. (5): closed loop, V_DAC_cal = -Q_inj / C_C +- 2 dV: the cells' switches inject at most "
            f"{abs(s['q_vx']) * f:.3g} fC on V_x (their sections below), V_DAC_cal = {s['eq5_v_dac_cal_bound'] * 1e3:.3g} mV "
            "by that bound; the benches measure it. The comparator's offset does not appear: the loop through S3 "
            "resets V_x to it.")
    else:
        L.append("- eq. (5): closed loop, V_DAC_cal = -Q_S3 / C_C +- 2 dV (no kit: Q_S3 is not sized here and the "
                 "range bound takes it as 0).")
    L += [
        f"- eq. (6): open loop, V_DAC_cal = V_os C_total / C_C - Q_S3 / C_C: the offset is multiplied by "
        f"{s['eq6_offset_gain']:.4g}; V_os = {o['vos'] * 1e3:.3g} mV gives {s['eq6_v_dac_cal'] * 1e3:.4g} mV "
        f"against the closed loop's {s['eq5_v_dac_cal_bound'] * 1e3:.3g} mV, and an offset beyond "
        f"{s['eq6_vos_max'] * 1e3:.4g} mV would push the open-loop calibration out of the DAC's span "
        "(the paper's reason to prefer the closed loop, which RACER is).",
        f"- eq. (7): V_DAC_meas = eq. (1) +- 4 dV = +- {s['eq7_error'] * 1e3:.4g} mV.",
        f"- eq. (8), (9): dC/C = V_DAC / (g V_ref) C_C / C +- 4 dV / (|g| V_ref) C_C / C = +- "
        f"{s['eq9_ratio_error'] * 100:.4g} % on C_S (+- {s['eq9_c_error'] * f:.4g} fF) for one measurement.",
        f"- eq. (10), kT/C: sqrt(kT / C_total) = {s['ktc_vx'] * 1e6:.4g} uV at V_x at {o['temp_c']:.4g} C, sampled "
        f"when S3 opens, in calibration and in measurement: sqrt(2 kT C_total) / (|g| V_ref) = {s['ktc_c'] * f:.4g} fF "
        f"of the reading; the comparator's budget ({o['comp_noise_ratio']:.3g} x kT/C, "
        f"{s['comparator_noise_budget'] * 1e6:.4g} uV rms at V_x) {s['comp_noise_c'] * f:.4g} fF; quantization "
        f"sqrt(2) lsb / sqrt(12) = {s['quant_c'] * f:.4g} fF; one reading {s['resolution_single'] * f:.4g} fF rms.",
        f"- Averaging: {s['averaging_count']} readings give {s['resolution_avg'] * f:.4g} fF rms "
        f"(target {o['resolution'] * f:.3g} fF, at most {o['averages_max']}).",
        f"- Time: one conversion t_reset + (bits + 1) t_bit = {s['t_conversion'] * 1e6:.4g} us; an averaged reading "
        f"with its calibration (2 x {s['averaging_count']} conversions) {s['t_measurement'] * 1e6:.4g} us.",
        "",
    ]
    from . import cells as cellsmod
    for name, c in s.get("cells", {}).items():
        L += cellsmod.get(name).sizing.hand_analysis(c, s)
    L += ["## Sized figures", "",
          "Each figure is sized at the library's corner where it is worst (racer/kit_corners.json: the kit's devices "
          "measured there); its margin at the typical corner and at that one.", "",
          "| figure | value | set by | margin (typical) | worst corner | margin there | reason |",
          "|---|---|---|---|---|---|---|"]
    rows = list(s["figures"].items()) + [(k, x) for c in s.get("cells", {}).values() for k, x in c["sized"].items()]
    for k, x in rows:
        L.append(f"| {k} | {_fmt(x['value'], x['unit'])} | {x['set_by']} | {_m(x.get('margin_typ', x['margin']))} | "
                 f"{x.get('corner') or '-'} | {_m(x['margin']) if x.get('corner') else '-'} | {x['reason']} |")
    if s.get("notes"):
        L += ["", "## Notes", ""] + [f"- {n}" for n in s["notes"]]
    L.append("")
    return "\n".join(L)


def _fmt(v, unit):
    from .units import fmt_si
    if unit in ("", None):
        return f"{v:.5g}" if isinstance(v, float) else str(v)
    return fmt_si(v, unit)


def text_report(s):
    f = 1e15
    b = s["cc_bounds"]
    rows = [
        ("C_C", f"{s['c_c'] * f:.5g} fF" + (f" ({s['n_cc']} units)" if s["n_cc"] else "")
         + f", set by the {b['decides']} bound"),
        ("C_total", f"{s['c_total'] * f:.5g} fF"),
        ("delta (eq. 4)", f"{s['delta']:.5g} (min {s['delta_min']:.4g})"),
        ("lsb_v", f"{s['lsb_v'] * 1e3:.5g} mV"),
        ("lsb_c (of the reading)", f"{s['lsb_c'] * f:.5g} fF (sequence {s['sequence']['number']}, g = {s['sequence']['gain']:+d})"),
        ("V_DAC (eq. 1)", f"{s['v_dac_eq1'] * 1e3:.5g} mV"),
        ("comparator resolution", f"{s['comparator_resolution'] * 1e6:.4g} uV"),
        ("S3 width (n)", f"{s['s3_width'] * 1e6:.3g} um" if s["s3_width"] else "- (no kit)"),
        ("averaging count", f"{s['averaging_count']} ({s['resolution_avg'] * f:.3g} fF rms)"),
    ]
    rows.append(("conversion", f"{s['t_conversion'] * 1e6:.4g} us (reset {s['options']['t_reset'] * 1e9:.4g} ns, "
                               f"bit {s['options']['t_bit'] * 1e9:.4g} ns)"))
    rows += [("warning", x) for x in s.get("warnings") or ()]
    w = max(len(r[0]) for r in rows)
    notes = "".join(f"note: {n}\n" for n in s.get("notes") or [])
    return "\n".join(f"{a:<{w}}  {b}" for a, b in rows) + "\n" + notes + "\n" + hand_analysis(s)
