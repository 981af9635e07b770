"""racer_comp's benches: what they measure and how the measures become the spec's rows.

`racer sim --cell racer_comp` renders five benches per corner and view, each with racer_core (the
same view, build/racer_core/) and the sensor's fixed C_P around the comparator, in run folders that
share one netlist:

- `loop`: the loop S3 closes, broken at VFB by Middlebrook's double injection (a series voltage
  source VZ, then a current source IZ; T = (T_v T_i - 1) / (T_v + T_i + 2)): DC loop gain, UGF, phase
  margin.
- `step`: the same loop in the time domain: a small DAC kick (tau of the recovery, overshoot), then
  V_x started at V_cm - V_ref and V_cm + V_ref by an ideal bench switch: the reset settling time, and
  the time constant of its linear tail (the loop's time constant measured a second way).
- `decision`: AZ falls t_az_lead before S3 opens; a preset puts V_x back on its level at AZ's fall
  (as the calibration does); five bits: -V_ref/2 (saturating), +res, -res, +res/2, -res/2 at V_x;
  DOUT at each bit's end, CLK-to-DOUT delay, supply current; delta with the comparator on; the latch
  events' kicks on V_x: what they leave at the next decision (against a reference run with CLK held
  low, no latch event; a sixth bit without a DAC step closes bit 5) and their peak (net of S3's
  junction leakage drift, read over the quiet bit after S3 opens).
- `offset`: the threshold after auto-zero by bisection of a one-bit step; the preamp's own offset
  (V_x - V_cm with S3 closed). Also the Monte Carlo bench (mos and cap mismatch, fixed seed).
- `noise`: .noise of the closed loop at V_x (frozen when S3 opens) and of the open preamp at VFB.
- `opoff`: the preamp's offset without auto-zero as a DC figure, the operating point with S3 closed
  (the Monte Carlo's: each sample's draw, beside the offset bench's threshold; the offset bench's own
  V_x - V_cm before AZ falls, a transient's, is kept with each sample as its second measurement).
"""
import math
import statistics

from racer import benches as B
from racer import spice
from racer import cells
from racer.errors import RacerInputError
from racer.units import fmt_si

AROUND = ("racer_core",)
AROUND_NODE = {"racer_core": lambda pin: "vfbc" if pin == "VFB" else pin.lower()}
BENCH_NODE = lambda pin: "vcmd" if pin == "VCM" else pin.lower()  # noqa: E731 (VNIN joins it to vcm)
# the measures without which a run counts as failed (a row's own measure missing makes that row fail:
# a planted fault must show in its row, not stop the bench)
EXPECT = {
    "loop": ("vx_op",),
    "step": ("e_final", "e_final2"),
    "decision": ("v_az", "v_open", "d1", "d2", "d3", "d4", "d5"),
    "offset": ("v_az", "dact"),
    "opoff": ("v_az",),
    "noise": ("frozen", "frozen_cal"),
    "tnoise": ("s_in", "n000"),
}
MC_SAMPLE_KEYS = ("preamp_offset", "threshold_offset", "delta_offset_bench", "preamp_offset_transient")
SIZES_KEYS = ("cell", "comparator_resolution", "delta", "c_total", "options", "sequence", "inputs", "t_conversion")
EXPECTED_DOUT = (0, 1, 0, 1, 0)       # the decision bench's bits: -big, +res, -res, +res/2, -res/2
BIT_LEVELS = (1, -1, 0.5, -0.5)       # bits 2 to 5: V_x's level about its level at AZ's fall, in comparator
                                      # resolutions (bit 1: -big_step x V_ref at the DAC)
JUST_BEFORE = 1e-9                    # s: where the decision bench reads V_x "just before" an edge
STEP_KICK = 10e-3                     # V: the DAC kick of the step bench (V_x moves delta x 10 mV)
PROBE = 1e-3                          # V: the DAC probe that measures delta (V_x moves 140 uV: the preamp
                                      # stays linear, as near its threshold)
SPAN_RES = 0.3125                     # the bisection's half span in comparator resolutions: 1.25 times the
                                      # limit (res / 4), so a threshold beyond it reads as the span's edge, a
                                      # fail, as any beyond the limit must (it was 6 times the limit, 1.5 res,
                                      # until the issue's second measurement asked for a finer bracket)
ITERATIONS = 7                        # bisection steps (a transient each): 0.625 res / 2^7 = res / 205, a
                                      # fiftieth of the limit (0.25 uV for the example, where 1.5 res gave
                                      # 1.2 uV): the same runs, a bracket 4.8 times finer, so that a second run
                                      # can tell a figure of 0.3 to 2 uV from its double (each bisection run
                                      # starts from t = 0: the latch's +-1 uV memory of its last decision is
                                      # the same in every run, and the threshold it bisects is one number)
NARROW = 0.8
# Numbers of the bench circuits themselves (the templates hold none): each with its reason.
R_DANGLE = 1e12      # Ohm: the node a vfb_open fault leaves racer_core's VFB on (DC defined, open for all else)
L_DC = 1e9           # H: holds V_x at DC with S3 open in the .noise bench (open above a few Hz, noiseless)
R_DC = 1e9           # Ohm: the same in the transient noise bench (an inductor that large stalls the transient);
                     # open above 200 Hz against C_total, its noise under 1 nV/rtHz at V_x
AC_PPD, NOISE_PPD = 40, 20      # points per decade of the loop's AC and of the .noise runs
HOLD_SWITCH = "vt=0.5 vh=0.1 ron=10 roff=1e15"   # the ideal bench switch that holds V_x at its start
TAU_FROM = 0.8       # the step bench's tau: from 0.8 of the kick's peak to 0.8/e (an exponential's ratio)
TAU_TO = TAU_FROM * math.exp(-1)
TAIL_BANDS = 64      # the step bench's settling tail: from 64 settling bands (0.8 mV for the example) to one, 4.2 time
                     # constants of the closed loop after the slew has ended (the pair's linear range is 0.57 V)
LOOP_FDC = 10.0      # Hz: the loop bench reads its DC loop gain here, far below the loop's dominant pole
                     # (the preamp's output resistance on C_total through S3: 1 MOhm on 5 pF is 32 kHz; the
                     # noise band's 100 kHz would read UGF / 100 kHz there, not the DC gain)
# Planted faults (the spec's planted_faults, each with the rows it drives past a limit): a copy of the netlist
# edited (apply_fault: devices resized, or an element added to the comparator's subckt), or the bench's wiring
# (values, cond_values). Each number below with why it is that large: past its rows' limits at tt with room.
REFERENCE_NARROW = NARROW        # the VCM device narrowed as the VX one: the offset the other way (-40 mV at tt)
PAIR_SHRINK = 16                 # the pair's area a sixteenth: its Vt mismatch sigma x4 (4.1 -> about 16 mV, the
                                 # sigma row allows the sizing's 10 mV); its flicker noise x16, which the calibration
                                 # does not cancel above 1 / (pi t_conversion) and the transient's white sources
                                 # leave out: the frozen noise a reading sees 106 -> 234 uV (max 140 uV), 0.60 of it
                                 # sampled in the transient (noise_tran_ratio, min 0.8)
LOAD_LONG = 50                   # the mirror's output resistance x50 at the same W/L: the loop gain 42 -> 63.5 dB
                                 # (max 60 dB; 20x reads 61.9)
R_VFB_LEAK = 20e3                # Ohm: the preamp's gain gm x 20 kOhm, the loop gain 42 -> 17 dB (min 34 dB)
R_VX_GATE = 300e3                # Ohm: with the pair's gate a pole near the UGF: phase margin 87 -> 39 deg (min 60),
                                 # the step overshoots 28 % (max 10 %), the reset settles in 190 ns (max 100 ns)
R_VCM_GATE = 1e6                 # Ohm: its 4kTR on the VCM gate, kT/C of the gate (about 35 fF): the frozen noise
                                 # 116 -> 594 uV, the decision noise 93 -> 444 uV (max 140, 125 uV)
C_VFB_LOAD = 1e-12               # F on VFB: the preamp's output pole band (the decision noise) 0.49 of the model's
                                 # (min 0.8); the step's kick shares its charge with it through S3 faster than the
                                 # loop (tau x 2 pi UGF 0.58, min 0.7)
STORAGE_WIDE = 8                 # the switch's charge injection on its storage plate, unbalanced: the threshold
                                 # -1.5 -> +33 / -36 uV (+-12.6 uV allowed)
C_LATCH_KICK = 1e-15             # F from the latch's tail to VX: each decision kicks V_x by about 1.2 mV (12.6 uV)
C_DOUT_LOAD = 10e-12             # F on DOUT: the decision takes about 116 ns (57.5 ns allowed)
TAIL_WIDE = 2                    # the preamp's tail x2: the supply current 215 -> 363 uA (max 200 uA)
DAC_KICK_TAU = 20e-9             # s: the step bench's DAC kick settles five loop time constants slowly: the step's
                                 # tau reads the DAC (tau x 2 pi UGF 4.7, max 1.3)
TNOISE_RIPPLE = (300e-6, 1e6)    # V, Hz: a ripple on V_cm that .noise cannot see: V_x follows it in the loop and
                                 # freezes its phase at each sample (a cycle of t_reset + noise_hold, 140 ns, steps
                                 # it by a seventh of a turn), 212 uV rms beside the 97 uV sampled: the ratio about
                                 # 2.2 (max 1.2)
FAULTS = {
    "input_device_20pct_narrow": "the preamp's VX input device 20 % narrower in a copy of the netlist",
    "vfb_open_from_s3": "the comparator's VFB left unconnected from racer_core's S3 (bench wiring)",
    "latch_clock_inverted": "the latch's clock inverted inside a copy of the netlist (an inverter on CLK)",
    "reference_device_20pct_narrow": "the preamp's VCM input device 20 % narrower in a copy of the netlist",
    "input_pair_shrunk": f"both devices of the preamp's input pair 1/{PAIR_SHRINK:g} as wide in a copy of the netlist",
    "preamp_load_long": f"the preamp's pmos mirror {LOAD_LONG:g}x long and {LOAD_LONG:g}x wide (the same W/L) in a copy "
                        "of the netlist",
    "vfb_leak": f"a {fmt_si(R_VFB_LEAK, 'Ohm')} resistor from the preamp's output (VFB) to VCM in a copy of the netlist",
    "vx_input_through_resistor": f"the preamp's VX input device's gate reached through {fmt_si(R_VX_GATE, 'Ohm')} in a "
                                 "copy of the netlist",
    "vcm_input_through_resistor": f"the preamp's VCM input device's gate reached through {fmt_si(R_VCM_GATE, 'Ohm')} in "
                                  "a copy of the netlist",
    "vfb_loaded": f"a {fmt_si(C_VFB_LOAD, 'F')} capacitor from the preamp's output (VFB) to VSS in a copy of the netlist",
    "storage_switch_wide_vfb_side": f"the storage switch of the second stage's VFB side {STORAGE_WIDE:g}x wide in a copy "
                                    "of the netlist",
    "storage_switch_wide_vcm_side": f"the storage switch of the second stage's VCM side {STORAGE_WIDE:g}x wide in a copy "
                                    "of the netlist",
    "latch_tail_coupled_to_vx": f"{fmt_si(C_LATCH_KICK, 'F')} from the latch's clocked tail node to VX in a copy of the "
                                "netlist",
    "dout_loaded": f"a {fmt_si(C_DOUT_LOAD, 'F')} capacitor on DOUT in a copy of the netlist",
    "preamp_tail_twice_wide": f"the preamp's tail device {TAIL_WIDE:g}x as wide in a copy of the netlist",
    **{k: f"the sensor's C_P {v:g}x the stated (bench wiring)"
       for k, v in cells.module(AROUND[0], "figures").C_P_FAULTS.items()},      # racer_core's factors, its names
    "dac_settles_slowly": f"the step bench's DAC kick settles with a {fmt_si(DAC_KICK_TAU, 's')} time constant (bench "
                          "wiring)",
    "tnoise_vcm_ripple": f"a {fmt_si(TNOISE_RIPPLE[0], 'V')}, {fmt_si(TNOISE_RIPPLE[1], 'Hz')} ripple on the comparator's "
                         "V_cm input in the transient noise bench (bench wiring)",
}


def check_sizes(sizes, where):
    missing = [k for k in SIZES_KEYS if k not in sizes]
    if missing or not isinstance(sizes["cell"].get("figures"), dict) or AROUND[0] not in sizes.get("cells", {}):
        raise RacerInputError(f"{where}: not a racer sizes.json with this comparator and {AROUND[0]} (no "
                              f"{', '.join(missing) or 'figures'}; rewrite it with `racer size`)")


def _core_figures():
    return cells.module("racer_core", "figures")


def _timing(sizes, cond):
    o = sizes["options"]
    e, tb, tr = cond["edge"], o["t_bit"], o["t_reset"]
    t = {"t_open": tr, "t_open_e": tr + e, "t_az": tr - cond["t_az_lead"], "t_az_e": tr - cond["t_az_lead"] + e}
    if not (0 < t["t_az"] and 4 * e < cond["clk_high"] * tb < tb):
        raise RacerInputError("spec conditions: t_az_lead, edge and clk_high do not fit the sizing's reset and bit times")
    b1 = tr + tb                       # S3 opens, then one bit time (the plates' step in the readout)
    on = cond["clk_high"] * tb
    for k in range(1, 7):              # bit 6: no DAC step; V_x just before its CLK rise closes bit 5
        tk = b1 + (k - 1) * tb
        t[f"t_b{k}"], t[f"t_b{k}e"] = tk, tk + e
        t[f"t_rise{k}"] = tk + tb - on
        t[f"t_r{k}m"] = tk + tb - on - JUST_BEFORE
        t[f"t_e{k}"] = tk + tb - e
    t["t_rise1_e"] = t["t_rise1"] + e
    t["t_clk_on"] = on - 2 * e
    t["t_stop"] = t["t_rise6"]
    t["t_stop1"] = b1 + tb + 5e-9
    t["t_end"] = b1 + tb - JUST_BEFORE
    # the quiet stretch: the second half of the bit V_x rests after S3 opens (no clock, no DAC step), where
    # the decision bench reads V_x's drift (S3's junction leakage at 125 C)
    t["t_q0"], t["t_q1"] = b1 - tb / 2, b1 - JUST_BEFORE
    t["t_quiet"] = t["t_q1"] - t["t_q0"]
    t["t_iq0"], t["t_iq1"] = tr - cond["t_az_lead"] - 40e-9, tr - cond["t_az_lead"] - 5e-9
    # step bench: S3 closes at t_close; the small kick after 1.5 reset times; 3 reset times in all
    t["t_close"], t["t_close_e"] = 2e-9, 2e-9 + e
    t["t_release"] = t["t_close_e"] + 0.1e-9
    t["t_kick"] = 2e-9 + 1.5 * tr
    t["t_kick_e"] = t["t_kick"] + 0.5e-9
    t["t_kick_end"] = t["t_kick"] + 0.3 * tr
    t["t_stop_s"] = 2e-9 + 3 * tr
    return t


def values(sizes, fault=None):
    """The cell's own template values (the sizing's figures; the fault's bench wiring)."""
    v = {"c_p": B.fmt(_core_figures().c_p(sizes, fault)), "delta_sized": B.fmt(sizes["delta"]),
         "r_dangle": B.fmt(R_DANGLE), "l_dc": B.fmt(L_DC), "r_dc": B.fmt(R_DC), "ac_ppd": str(AC_PPD),
         "noise_ppd": str(NOISE_PPD), "half_turn": "180", "hold_switch": HOLD_SWITCH,
         "tau_from": B.fmt(TAU_FROM), "tau_to": B.fmt(TAU_TO), "loop_fdc": B.fmt(LOOP_FDC),
         "probe": B.fmt(PROBE), "iterations": str(ITERATIONS),
         "span": B.fmt(SPAN_RES * sizes["comparator_resolution"]),
         "settle_band": B.fmt(sizes["comparator_resolution"] / 4), "step_dac": B.fmt(STEP_KICK),
         "tail_band": B.fmt(TAIL_BANDS * sizes["comparator_resolution"] / 4)}
    return v


def cond_values(cond, fault=None, sizes=None):
    out = {"ibias": B.fmt(cond["ibias"]), "edge": B.fmt(cond["edge"]), "tran_step": B.fmt(cond["tran_step"]),
           "step_tstep": B.fmt(cond["tran_step"] / 5), "noise_fmin": B.fmt(cond["noise_fmin"]),
           "noise_fmax": B.fmt(cond["noise_fmax"]), "v_half": B.fmt(cond["vdd"] / 2),
           "v_start": B.fmt(cond["v_cm"])}
    if sizes is not None:
        seq = sizes["sequence"]
        out.update(_core_figures().plate_controls(seq["levels"], cond["vdd"]), sequence=str(seq["number"]))
        t = _timing(sizes, cond)
        out.update({k: B.fmt(x) for k, x in t.items()})
        out["t_stop_m"] = B.fmt(t["t_stop_s"] - JUST_BEFORE)
        # the step bench's DAC kick: a step (of STEP_KICK at t_kick, edge t_kick_e - t_kick), or for
        # dac_settles_slowly an exponential of DAC_KICK_TAU from t_kick
        # (its fall back, exp's second delay, at twice the run's end: never)
        out["kick_wave"] = (f"exp(0 {B.fmt(STEP_KICK)} {out['t_kick']} {B.fmt(DAC_KICK_TAU)} {B.fmt(2 * t['t_stop_s'])} "
                            f"{B.fmt(DAC_KICK_TAU)})" if fault == "dac_settles_slowly" else
                            f"pwl(0 0 {out['t_kick']} 0 {out['t_kick_e']} {B.fmt(STEP_KICK)})")
        out["t_stop"] = B.fmt(t["t_stop"])
        res, d = sizes["comparator_resolution"], sizes["delta"]
        u = (-cond["big_step"] * cond["v_ref"],) + tuple(m * res / d for m in BIT_LEVELS)
        out.update({f"u{k + 1}": B.fmt(x) for k, x in enumerate(u)})
        out["t_bit"] = B.fmt(sizes["options"]["t_bit"])
        # CLK: high for the last clk_high of each bit; the decision bench's reference run holds it low (no
        # latch event), the same source with its high level at its low one
        clk = [0.0, cond["vdd"], t["t_rise1"], cond["edge"], cond["edge"], t["t_clk_on"], sizes["options"]["t_bit"]]
        out["clk_pulse"] = "pulse(" + " ".join(B.fmt(x) for x in clk) + ")"
        out["clk_held_low"] = "[ " + " ".join(B.fmt(x) for x in clk[:1] + clk[:1] + clk[2:]) + " ]"
        # the noise a reading sees: two samples one conversion apart (calibration, then measurement)
        out["t_cal"], out["f_cal"] = B.fmt(sizes["t_conversion"]), B.fmt(1 / (2 * sizes["t_conversion"]))
    out["vz_to"] = "vfb_open" if fault == "vfb_open_from_s3" else "vfb"
    # the transient noise bench: S3 closed for t_reset, open for noise_hold, noise_samples times
    n, hold = int(cond["noise_samples"]), cond["noise_hold"]
    amp, f_rip = TNOISE_RIPPLE
    out["vcm_ripple"] = (f"{B.fmt(amp)} * sin({B.fmt(2 * math.pi * f_rip)} * time)" if fault == "tnoise_vcm_ripple"
                         else "0")
    out.update(ts=B.fmt(cond["noise_ts"]), noise_reltol=B.fmt(cond["noise_reltol"]), ts_delay=B.fmt(cond["noise_ts"] / 2.1), noise_seed=str(int(cond["noise_seed"])), f_white=B.fmt(cond["noise_f_white"]),
               )
    if sizes is not None:
        tr = min(sizes["options"]["t_reset"], cond["noise_reset"])
        cyc = tr + hold
        kt = 1.380649e-23 * (cond["temp"] + 273.15)
        # S3's channel noise, 4kT/R_on one-sided, from trrandom steps of ts: sigma = sqrt(S / (2 ts))
        g_s3 = math.sqrt(4 * kt / sizes["cells"][AROUND[0]]["figures"]["s3_r_on"] / (2 * cond["noise_ts"]))
        out.update(t_hold=B.fmt(hold), t_on=B.fmt(tr - cond["edge"]), t_cycle=B.fmt(cyc),
                   t_stop_n=B.fmt(hold + n * cyc), g_s3=B.fmt(g_s3))
        at = [hold + (k + 1) * cyc - 2e-9 for k in range(n)]
        out["sample_meas"] = "\n".join(f"meas tran n{k:03d} find ex at={B.fmt(t)}" for k, t in enumerate(at))
        out["sample_print"] = "\n".join("print " + " ".join(f"n{k:03d}" for k in range(i, min(i + 10, n)))
                                        + " >> meas.txt" for i in range(0, n, 10))
    return out


def netlist_values(blocks, ports, cell):
    """Template values read off the DUT netlist (either view): `latch_state_net`, the bench's node of the
    SR latch's state (DOUT is two inverters after it), which the header starts low (.ic): an operating
    point found by gmin stepping can sit on the latch's balance point."""
    idx, nets = spice.device_block(blocks, ports, cell)
    if spice.header(blocks[idx][0])[0].lower() != cell.lower():
        raise RacerInputError(f"{cell} bench: the netlist wraps the comparator's devices in a subckt of its own; "
                              f"give them to .subckt {cell} directly (the bench names the latch's node under XDUT)")
    gates = {}                                        # drain net -> the gates of the MOS that drive it
    for ln in blocks[idx]:
        toks, k = spice.split_instance(ln, spice.MOS)
        if k and k >= 5:
            gates.setdefault(toks[1].lower(), set()).add(toks[2].lower())
    net = nets.get("dout")
    for _ in range(2):                                # DOUT <- QI <- Q
        g = gates.get(net, set())
        if len(g) != 1:
            raise RacerInputError(f"{cell} bench: DOUT is not two inverters after the latch's state node in the "
                                  f"netlist (net {net} is driven by gates {sorted(g) or 'none'})")
        net, = g
    return {"latch_state_net": f"xdut.{net}"}


# ------------------------------------------------------------------------------------------ faults

def apply_fault(blocks, ports, fault, cell):
    """Edit a copy of the netlist for a fault; return (blocks, a note of what was edited)."""
    if fault not in NETLIST_FAULTS:
        return blocks, ({"vfb_open_from_s3": "VZ joins racer_core's VFB to a dangling node"}.get(fault))
    idx, nets = spice.device_block(blocks, ports, cell)
    body = list(blocks[idx])
    note = NETLIST_FAULTS[fault](body, nets, fault)
    blocks = list(blocks)
    blocks[idx] = body
    return blocks, note


def _mos(body):
    """[(line index, tokens, drain, gate, source, model)] of the MOS lines of a subckt body (nets lower case)."""
    out = []
    for i, ln in enumerate(body):
        toks, k = spice.split_instance(ln, spice.MOS)
        if k and k >= 5:
            out.append((i, toks, toks[1].lower(), toks[2].lower(), toks[3].lower(), toks[k].lower()))
    return out


def _scale(body, hits, fault, **factors):
    """Multiply the named parameters (w=, l=) of the MOS `hits` (from _mos) in place."""
    if not hits:
        raise RacerInputError(f"fault {fault}: the netlist has no such device")
    for i, toks, *_ in hits:
        for key, f in factors.items():
            v = spice.get_param(toks, key)
            if v is None:
                raise RacerInputError(f"fault {fault}: no {key}= on '{body[i]}'")
            spice.set_param(toks, key, f * v)
        body[i] = " ".join(toks)
    return f"{len(hits)} MOS " + ", ".join(f"{k} x{f:g}" for k, f in factors.items())


def _add(body, line):
    """Add an element before the subckt's .ends."""
    body[-1:-1] = [line]


def _inputs(body, nets, fault):
    """(the preamp's VX input devices, its VCM input devices): the MOS with their gate on VX, and the MOS with
    their gate on VCM and their source on the VX devices' (the pair's tail)."""
    vx = [m for m in _mos(body) if m[3] == nets.get("vx")]
    tails = {m[4] for m in vx}
    ref = [m for m in _mos(body) if m[3] == nets.get("vcm") and m[4] in tails]
    if not vx or not ref:
        raise RacerInputError(f"fault {fault}: no input pair (gates on VX and VCM, one tail) in the netlist")
    return vx, ref


def _narrow(body, nets, fault):
    vx, ref = _inputs(body, nets, fault)
    hits = vx if fault == "input_device_20pct_narrow" else ref
    factor = NARROW if fault == "input_device_20pct_narrow" else REFERENCE_NARROW
    return f"{'VX' if hits is vx else 'VCM'} input: " + _scale(body, hits, fault, w=factor)


def _shrink(body, nets, fault):
    vx, ref = _inputs(body, nets, fault)
    for i, toks, *_ in vx + ref:                 # one finger: the narrow device keeps the kit's least finger width
        spice.set_param(toks, "ng", 1)
    return "input pair, one finger each: " + _scale(body, vx + ref, fault, w=1 / PAIR_SHRINK)


def _load_long(body, nets, fault):
    out = [m for m in _mos(body) if m[2] == nets.get("vfb") and "pmos" in m[5]]
    gates = {m[3] for m in out}
    diode = [m for m in _mos(body) if m[2] == m[3] and m[2] in gates and "pmos" in m[5]]
    if len(out) != 1 or not diode:
        raise RacerInputError(f"fault {fault}: no pmos mirror (a diode and the device driving VFB) in the netlist")
    return "the preamp's mirror: " + _scale(body, out + diode, fault, w=LOAD_LONG, l=LOAD_LONG)


def _gate_through(body, nets, fault):
    vx, ref = _inputs(body, nets, fault)
    hits, pin, r = (vx, "vx", R_VX_GATE) if fault == "vx_input_through_resistor" else (ref, "vcm", R_VCM_GATE)
    node = f"racer_fault_{pin}_gate"
    for i, toks, *_ in hits:
        toks[2] = node
        body[i] = " ".join(toks)
    _add(body, f"RRACERFAULT {node} {nets[pin]} {B.fmt(r)}")
    return f"the preamp's {pin.upper()} gate ({len(hits)} MOS) through {B.fmt(r)} Ohm"


def _element(body, nets, fault):
    kind, a, b, value = {"vfb_leak": ("R", "vfb", "vcm", R_VFB_LEAK), "vfb_loaded": ("C", "vfb", "vss", C_VFB_LOAD),
                         "dout_loaded": ("C", "dout", "vss", C_DOUT_LOAD)}[fault]
    _add(body, f"{kind}RACERFAULT {nets[a]} {nets[b]} {B.fmt(value)}")
    return f"{kind} {B.fmt(value)} from {a.upper()} to {b.upper()}"


def _storage_switch(body, nets, fault):
    """The AZ switch on the second stage's storage plate of one side: from the stage's input device (gate VFB,
    or gate VCM on the same source), through its cascode to the storage cap, to the switch on its far plate."""
    mos = _mos(body)
    first = [m for m in mos if m[3] == nets.get("vfb")]
    if fault.endswith("vcm_side"):
        first = [m for m in mos if m[3] == nets.get("vcm") and m[4] in {x[4] for x in first}]
    casc = [m for m in mos if m[4] in {x[2] for x in first}]
    out = {m[2] for m in casc}
    plates = set()
    for ln in body:
        toks, k = spice.split_instance(ln, (spice.CMIM,))
        ends = {t.lower() for t in toks[1:k]} if k else set()
        if ends & out:
            plates |= ends - out
    hits = [m for m in mos if m[3] == nets.get("az") and {m[2], m[4]} & plates]
    if len(first) != 1 or len(hits) != 1:
        raise RacerInputError(f"fault {fault}: no single storage switch on the second stage's plate in the netlist")
    return "storage switch: " + _scale(body, hits, fault, w=STORAGE_WIDE)


def _latch_kick(body, nets, fault):
    tail = [m for m in _mos(body) if m[3] == nets.get("clk") and m[4] == nets.get("vss") and "nmos" in m[5]]
    if len(tail) != 1:
        raise RacerInputError(f"fault {fault}: no single clocked nmos tail of the latch in the netlist")
    _add(body, f"CRACERFAULT {tail[0][2]} {nets['vx']} {B.fmt(C_LATCH_KICK)}")
    return f"C {B.fmt(C_LATCH_KICK)} from the latch's tail ({tail[0][2]}) to VX"


def _tail_wide(body, nets, fault):
    vx, _ = _inputs(body, nets, fault)
    hits = [m for m in _mos(body) if m[2] in {x[4] for x in vx}]
    return "the preamp's tail: " + _scale(body, hits, fault, w=TAIL_WIDE)


def _clock_inverted(body, nets, fault):
    clk, vdd, vss = nets.get("clk"), nets.get("vdd"), nets.get("vss")
    hits = 0
    for i, toks, d, g, *_ in _mos(body):
        if g == clk:
            toks[2] = "racer_fault_clkb"
            body[i] = " ".join(toks)
            hits += 1
    if not hits:
        raise RacerInputError("fault latch_clock_inverted: no MOS with its gate on CLK in the netlist")
    body[-1:-1] = [f"XRACERFAULTN racer_fault_clkb {clk} {vss} {vss} sg13_hv_nmos w=1u l=0.45u ng=1 m=1",
                   f"XRACERFAULTP racer_fault_clkb {clk} {vdd} {vdd} sg13_hv_pmos w=2u l=0.4u ng=1 m=1"]
    return f"CLK inverted into {hits} latch gates"


NETLIST_FAULTS = {
    "input_device_20pct_narrow": _narrow, "reference_device_20pct_narrow": _narrow, "input_pair_shrunk": _shrink,
    "preamp_load_long": _load_long, "vfb_leak": _element, "vx_input_through_resistor": _gate_through,
    "vcm_input_through_resistor": _gate_through, "vfb_loaded": _element, "dout_loaded": _element,
    "storage_switch_wide_vfb_side": _storage_switch, "storage_switch_wide_vcm_side": _storage_switch,
    "latch_tail_coupled_to_vx": _latch_kick, "preamp_tail_twice_wide": _tail_wide,
    "latch_clock_inverted": _clock_inverted,
}


# ----------------------------------------------------------------------------------------- figures

def _num(x, default=float("nan")):
    return x if isinstance(x, (int, float)) and math.isfinite(x) else default


def _f(fn, *xs):
    """fn(*xs), or None when a measure it needs is missing (the row then fails)."""
    if any(x is None or not isinstance(x, (int, float)) or not math.isfinite(x) for x in xs):
        return None
    try:
        return fn(*xs)
    except (ZeroDivisionError, ValueError, OverflowError):
        return None


def figures(runs, cond, sizes, fault=None):
    """Every figure of one corner and view from the measures of the benches that ran (SI units; None
    where a measure is missing): each bench's rows, and the rows of two benches when both ran."""
    res = sizes["comparator_resolution"]
    vhalf = cond["vdd"] / 2
    f = {"resolution": res, "c_total_sized": sizes["c_total"],
         "hand": {k: sizes["cell"]["figures"][k] for k in
                  ("loop_gain_db", "ugf", "pm", "v_frozen", "v_decision", "i_total", "sigma_after", "sigma_pre")}}
    lp, st, dc, of, nz, tn = (runs.get(b) for b in ("loop", "step", "decision", "offset", "noise", "tnoise"))
    if lp is not None:
        # vx_op: V_x - V_cm at the loop bench's operating point (S3 closed): the preamp's offset by a DC analysis
        f.update(loop_gain=lp.get("a0_db"), ugf=lp.get("ugf"), phase_margin=lp.get("pm"), vx_op=lp.get("vx_op"))
    if st is not None:
        t = _timing(sizes, cond)
        window = t["t_stop_s"] - t["t_close"]
        # reset settling: both starts must end on the same level (the loop's), else the loop is broken
        s_lo, s_hi = st.get("settle_lo"), st.get("settle_hi")
        same_end = abs(st["e_final"] - st["e_final2"]) <= res / 4
        f.update(step_overshoot=_f(lambda x: max(0.0, x), st.get("overshoot")),
                 reset_settling=max(_num(s_lo, window), _num(s_hi, window)) if same_end else window,
                 settle_lo=s_lo, settle_hi=s_hi, settle_same_end=same_end, e_final_lo=st["e_final"],
                 e_final_hi=st["e_final2"], tau_step=st.get("tau_step"),
                 tau_tail=_f(lambda t: t / math.log(TAIL_BANDS), st.get("tail_lo")))
    if st is not None and lp is not None:
        f["loop_tau_ratio"] = _f(lambda a, b: a * 2 * math.pi * b, st.get("tau_step"), lp.get("ugf"))
    if dc is not None:
        dout = [dc[f"d{k}"] for k in range(1, 6)]
        delays = [dc.get(f"td{k}") for k in range(2, 6)]
        left, peaks, arith = _kicks(dc, res, sizes["options"]["t_bit"])
        f.update(decision=1.0 if all((d > vhalf) == bool(w) for d, w in zip(dout, EXPECTED_DOUT)) else 0.0,
                 decision_time=None if None in delays else max(delays),
                 kickback=None if None in left else max(abs(k) for k in left),
                 kickback_peak=None if None in peaks else max(peaks),
                 delta_loaded=dc.get("delta_loaded"),
                 i_quiescent=_f(lambda i: -i, dc.get("i_q")), i_bit=_f(lambda i: -i, dc.get("i_bit")),
                 dout=dout, expected_dout=list(EXPECTED_DOUT), delays=delays, kicks_left=left, kick_peaks=peaks,
                 kicks_left_arith=arith, kick_tail_bit5=dc.get("tail5"), vx_drift=dc.get("drift"),
                 **{f"kick_left_{k + 1}": x for k, x in enumerate(left)},
                 kick_arith_largest=None if None in arith else max(abs(a) for a in arith),
                 vx_steps=[_f(lambda x, v: x - v, dc.get(f"x{k}"), dc["v_az"]) for k in range(2, 6)],
                 v_az=dc["v_az"], v_open=dc["v_open"], s3_step=dc["v_open"] - dc["v_az"])
    if of is not None:
        f.update(threshold_offset=of.get("threshold"), preamp_offset=of["v_az"],
                 threshold_bracket=of.get("bracket"), delta_offset_bench=of["dact"])
    if nz is not None:
        f.update(noise_frozen=nz["frozen"], noise_frozen_c=nz["frozen"] * sizes["c_total"] / sizes["inputs"]["v_ref"],
                 vfb_noise=nz.get("vfb_noise"), noise_frozen_cal=nz.get("frozen_cal"))
    if nz is not None and lp is not None:
        f["noise_decision"] = _f(lambda n, a: n / 10 ** (a / 20), nz.get("vfb_noise"), lp.get("a0_db"))
        f["noise_decision_cal"] = _f(lambda n, a: n / 10 ** (a / 20), nz.get("vfb_noise_cal"), lp.get("a0_db"))
    # the sizing's noise model at this corner (racer_comp's sizing, per corner) against the noise a reading
    # sees (what the calibration does not cancel): the figure the sizing sizes the averaging count from
    model = (sizes["cell"].get("corners") or {}).get(cond.get("corner"))
    if model and f.get("noise_frozen_cal") is not None:
        f["noise_frozen_model"] = _f(lambda a, b: a / b, f["noise_frozen_cal"], model["v_frozen"])
    if model and f.get("noise_decision_cal") is not None:
        f["noise_decision_model"] = _f(lambda a, b: a / b, f["noise_decision_cal"], model["v_decision"])
    if tn is not None and nz is not None:
        f.update(noise_tran_ratio=_f(lambda a, b: a / b, _tran_sigma(tn), nz.get("frozen_cal")),
                 tnoise_sigma=_tran_sigma(tn),
                 tnoise_s_in=tn["s_in"], tnoise_samples=len(_tran_samples(tn)))
    return f


def _kicks(dc, res, t_bit):
    """(left, peaks, left_arith) of the latch events on V_x (V, from the decision bench's measures).
    x_k is V_x just before CLK rises in bit k (run 2), r_k the same in the reference run with CLK held
    low (run 3: no latch event, the same DAC steps and leakage): what bit k's events leave at the next
    decision is (x_(k+1) - r_(k+1)) - (x_k - r_k), bits 1 to 5 (bit 6 has no DAC step). The peaks (bits 1
    to 5) come from the deck, drift removed. left_arith, its second measurement from run 2 alone (bits
    2 to 5): x_(k+1) - x_k less the step the DAC asked at V_x (res x the levels' difference: run 2
    scales the DAC by delta_sized / delta_measured) and the drift over the bit (the quiet stretch's rate
    x t_bit); it also holds how far V_x's step departs from the asked one (at ss_hot mostly the leakage
    drift run 1's probe of delta holds: 0.5 % of each step)."""
    dx = [_f(lambda x, r: x - r, dc.get(f"x{k}"), dc.get(f"r{k}")) for k in range(1, 7)]
    left = [_f(lambda a, b: b - a, dx[k], dx[k + 1]) for k in range(len(dx) - 1)]
    xs = [dc.get(f"x{k}") for k in range(2, 7)]
    want = [res * m for m in BIT_LEVELS] + [res * BIT_LEVELS[-1]]
    arith = [_f(lambda a, b, d, k=k: (b - a) - (want[k + 1] - want[k]) - d * t_bit,
                xs[k], xs[k + 1], dc.get("drift")) for k in range(len(xs) - 1)]
    peaks = [_f(abs, dc.get(f"p{k}")) for k in range(1, 6)]
    return left, peaks, arith


def _tran_samples(tn):
    return [v for k, v in sorted(tn.items()) if k[:1] == "n" and k[1:].isdigit()]


def _tran_sigma(tn):
    return statistics.stdev(_tran_samples(tn))


def mc_figures(runs, cond, sizes, fault=None):
    """One Monte Carlo sample: the preamp's offset, a DC figure, from the operating point (opoff); the
    threshold after auto-zero from the offset bench's bisection (each of the benches that ran: `racer sim
    --mc --bench opoff` runs the first alone)."""
    out = {}
    if "opoff" in runs:
        out["preamp_offset"] = runs["opoff"]["v_az"]
    if "offset" in runs:
        of = runs["offset"]
        out.update(threshold_offset=of["threshold"], delta_offset_bench=of["dact"], threshold_bracket=of["bracket"],
                   preamp_offset_transient=of["v_az"])
    return out


def check_figures(f):
    """Problems that make the figures untrustworthy."""
    out = []
    if f.get("threshold_bracket") is not None and not abs(f["threshold_bracket"]) <= 2e-6:
        out.append(f"the threshold bisection did not close ({f['threshold_bracket'] * 1e6:.3g} uV bracket)")
    return out


def one_line(name, f):
    def x(k, scale, fmt):
        return "-" if f.get(k) is None else format(f[k] * scale, fmt)
    dec = "-" if f.get("decision") is None else ("right" if f["decision"] else "WRONG")
    return (f"{name}: loop {x('loop_gain', 1, '.1f')} dB, UGF {x('ugf', 1e-6, '.1f')} MHz, PM {x('phase_margin', 1, '.1f')} deg, "
            f"settle {x('reset_settling', 1e9, '.1f')} ns, decisions {dec} "
            f"(slowest {x('decision_time', 1e9, '.1f')} ns), threshold {x('threshold_offset', 1e6, '+.2f')} uV, "
            f"preamp offset {x('preamp_offset', 1e3, '+.2f')} mV, frozen noise {x('noise_frozen', 1e6, '.1f')} uV, "
            f"I {x('i_quiescent', 1e6, '.0f')} uA")


def monte_carlo(samples, spec):
    """(values of the Monte Carlo rows, detail, problems) from the samples' figures (of the benches that ran)."""
    values, detail, problems = {}, {"samples": samples}, []
    pre = [x["preamp_offset"] for x in samples if "preamp_offset" in x]
    thr = [x["threshold_offset"] for x in samples if "threshold_offset" in x]
    if pre:
        if not statistics.stdev(pre) > 0:
            problems.append("Monte Carlo: the preamp offset does not vary: MOS mismatch is not active")
        values.update(preamp_offset_mean=statistics.fmean(pre), preamp_offset_sigma=statistics.stdev(pre))
    if thr:
        values.update(threshold_offset_mc=max(abs(x) for x in thr), threshold_offset_sigma=statistics.stdev(thr))
        detail.update(threshold_mean=statistics.fmean(thr), threshold_min=min(thr), threshold_max=max(thr))
    return values, detail, problems
