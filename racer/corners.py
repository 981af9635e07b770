"""The kit's device facts at every corner of the library, measured from its models with ngspice.

`measure(kit)` writes one small deck per corner of cells/library.yaml (its MOS, cap and res sections,
its temperature and supply, through racer.spec's corner), runs them side by side (one ngspice thread each)
and returns per corner the figures the sizing needs (FIGURES names each one with its unit). Each deck:

- dc sweeps of the gate, 1 mV steps: a 10/1 um hv nmos and pmos at |V_DS| 0.1 V (threshold by the
  maximum-gm linear extrapolation, V_th = V_GS(gm max) - I_D/gm max - V_DS/2) and at |V_DS| 0.8 V
  (kp = mu Cox of the saturation square law through sqrt(I_D) at overdrives 0.3 and 0.6 V above
  that threshold; its intercept is vt_sat); the gm device (L 1 um, V_DS 0.8 V) and the ro device
  (pmos 1.25/0.4 um, |V_DS| 1.6 V), whose gates then move to where I_D is 40 uA;
- one .ac at 1 Hz (the small-signal conductances, exact): the transmission gate (nmos W_n at the
  nmos's least length, pmos 2 W_n at the pmos's, gates at VDD and 0, bulks at 0 and VDD) and each of
  its devices alone, both terminals at V_cm = VDD/2; its pmos alone again with both terminals at three
  quarters of VDD (where a DAC tree's pmos-only switches pass their lowest taps' neighbours: the largest
  step of a conversion lands at three quarters of the string); the gm device's gm; the ro device's g_ds;
  a 10 x 10 um cap_cmim's capacitance;
- one .ac at 1 MHz (capacitances of a few fF, which beside the gate's conductance 1 Hz cannot resolve):
  the transmission gate's terminal capacitance with the gate on (the same gate) and off (a copy with
  its gates swapped), read at one terminal with the other at AC ground, both at V_cm; the capacitance
  to the body (at 0) of two rppd units, 4 x 4 and 8 x 4 um (w x l), their terminals driven together at
  V_cm, solved for an area and a perimeter coefficient;
- the operating point: the DC resistance of two rppd units, 4 x 4 and 4 x 8 um (w x l), 10 mV across
  each about V_cm: their difference is one square (the sheet at the corner), what the 4 x 4 unit has
  beyond its square is its two contact heads (given times the width: Ohm m).

The gm device's width is the one where gm/I_D = 5 /V at 40 uA at the reference corner (tt): found by
a few runs there first (each run gives the current density at gm/I_D = 5; the width follows it).

    python -m racer.corners            # measure and print the table
    python -m racer.corners --write    # and write racer/kit_corners.json (make kit-corners)
"""
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches as B
from . import cells, paths, runs
from . import kit as kitmod
from . import spec as specmod
from .errors import EXIT_BAD_INPUT, RacerInputError

TABLE = kitmod.CORNER_TABLE
REF = "tt"                        # the corner the gm device's width is chosen at, and cmim_factor's reference

# Devices and conditions (lengths in metres, volts, amperes); the table's header repeats them.
# Transmission gate: nmos width (pmos TG_WP_OVER_WN times it). Seen when written: the conductance per
# width is 0.5 % lower at 0.85 um and 4 % lower at 10 um (tt and ss_hot), narrow- and wide-width effects.
TG_WN = 1.0e-6
TG_WP_OVER_WN = 2.0
VT_W, VT_L = 10e-6, 1e-6          # threshold and kp devices
VDS_LIN, VDS_SAT = 0.1, 0.8       # |V_DS| of the threshold and of the kp fit
VOV_FIT = (0.3, 0.6)              # the kp fit's overdrives above the threshold
GM_L, GM_ID, GM_VDS, GM_GMID = 1e-6, 40e-6, 0.8, 5.0
# the ro device: the current density of the example's preamp mirror load (2.5 um at 80 uA)
RO_W, RO_L, RO_ID, RO_VDS = 1.25e-6, 0.4e-6, 40e-6, 1.6
CAP_W = CAP_L = 10e-6
STEP = 1e-3                       # dc sweep step, V
AC_F = 1.0                        # Hz
HI_SHARE = 0.75                   # the pmos's terminals at this share of VDD for g_p_hi_per_w
AC_F_C = 1e6                      # Hz, the capacitances' .ac
# rppd units (w, l) in the instance form of the DAC's string (X a b body rppd w l m=1 b=0): the resistance's
# two differ by one square in length, the capacitance's two in width (twice the area, 1.5 times the perimeter)
RPPD_R_UNITS = ((4e-6, 4e-6), (4e-6, 8e-6))
RPPD_C_UNITS = ((4e-6, 4e-6), (8e-6, 4e-6))
RPPD_DV = 0.01                    # V across a resistance unit, centred on V_cm

FIGURES = {
    "temp_c": ("C", "the corner's temperature"),
    "vdd": ("V", "the corner's supply"),
    "v_cm": ("V", "VDD/2: the terminals of the transmission gate and its devices"),
    "g_tg_per_wn": ("S/m", "transmission gate's conductance at V_cm per metre of nmos width"),
    "g_n_per_w": ("S/m", "its nmos alone at V_cm (gate VDD, bulk 0), per metre of nmos width"),
    "g_p_per_w": ("S/m", "its pmos alone at V_cm (gate 0, bulk VDD), per metre of pmos width"),
    "g_p_hi_per_w": ("S/m", "its pmos alone with both terminals at three quarters of VDD (gate 0, bulk VDD), per "
                            "metre of pmos width"),
    "vth_n": ("V", "10/1 um nmos threshold, source and bulk 0, V_DS 0.1 V, max-gm extrapolation"),
    "vth_p": ("V", "10/1 um pmos |threshold|, source and bulk VDD, |V_DS| 0.1 V, max-gm extrapolation"),
    "kp_n": ("A/V^2", "10/1 um nmos mu Cox: square law through I_D at V_GS = vth_n + 0.3 and + 0.6 V, V_DS 0.8 V"),
    "kp_p": ("A/V^2", "10/1 um pmos mu Cox: the same at |V_GS| = vth_p + 0.3 and + 0.6 V, |V_DS| 0.8 V"),
    "vt_sat_n": ("V", "that fit's intercept: the V_t that goes with kp_n in the saturation square law"),
    "vt_sat_p": ("V", "that fit's |intercept| for kp_p"),
    "vgs_gm": ("V", "gm device's V_GS at I_D 40 uA"),
    "gm_n_at_gmid5": ("S", "gm device's gm at I_D 40 uA (V_DS 0.8 V, source and bulk 0)"),
    "gm_ratio": ("", "gm_n_at_gmid5 over the reference corner's"),
    "ro_p_va_per_l": ("V/m", "ro device's Early voltage I_D/g_ds per metre of length (I_D 40 uA, |V_DS| 1.6 V)"),
    "c_cmim": ("F", "a 10 x 10 um cap_cmim's capacitance (.ac)"),
    "cmim_factor": ("", "c_cmim over the reference corner's (cap_typ)"),
    "c_tg_on_per_w": ("F/m", "transmission gate on (nmos gate VDD, pmos gate 0): one terminal's capacitance, both at "
                             "V_cm, the other at AC ground (.ac 1 MHz), per metre of total width (nmos + pmos)"),
    "c_tg_off_per_w": ("F/m", "the same with the gate off (nmos gate 0, pmos gate VDD)"),
    "c_rppd_area": ("F/m^2", "rppd's capacitance to its body (at 0) per area w l, terminals together at V_cm "
                             "(.ac 1 MHz): from a 4 x 4 and an 8 x 4 um unit (w x l) with c_rppd_perim"),
    "c_rppd_perim": ("F/m", "the same per perimeter 2 (w + l)"),
    "r_rppd_sq": ("Ohm", "rppd's resistance a square at the corner (its res section and temperature): the DC "
                         "resistance of a 4 x 8 um unit (w x l) less a 4 x 4 um one's, 10 mV across at V_cm"),
    "r_rppd_head": ("Ohm m", "the 4 x 4 um unit's resistance beyond its one square (its two contact heads) times "
                             "its width"),
}


def _header(kit, w_gm):
    f = kitmod.FACTS[kit]
    um = lambda x: f"{x * 1e6:.4g} um"
    return {
        "kit": kit,
        "written_by": "python -m racer.corners --write (make kit-corners); checked by tests/test_kit_corners.py",
        "library": "cells/library.yaml: every corner (process -> MOS section, cap section, res section, "
                   "temperature, VDD)",
        "reference_corner": REF,
        "devices": {
            "tg": f"nmos W {um(TG_WN)} L {um(f['hv_nmos_l_min'])}, pmos W {um(TG_WP_OVER_WN * TG_WN)} "
                  f"L {um(f['hv_pmos_l_min'])} (sg13_hv, ng 1); its capacitance on and off",
            "vt_kp": f"sg13_hv_nmos and sg13_hv_pmos W {um(VT_W)} L {um(VT_L)}",
            "gm": f"sg13_hv_nmos W {um(w_gm)} L {um(GM_L)}: gm/I_D = {GM_GMID:g} /V at I_D "
                  f"{GM_ID * 1e6:g} uA, V_DS {GM_VDS:g} V at {REF}",
            "ro": f"sg13_hv_pmos W {um(RO_W)} L {um(RO_L)} at I_D {RO_ID * 1e6:g} uA, |V_DS| {RO_VDS:g} V",
            "cmim": f"cap_cmim W {um(CAP_W)} L {um(CAP_L)}",
            "rppd": f"{kitmod.RPPD} (X a b body {kitmod.RPPD} w l m=1 b=0, body at 0): resistance units "
                    + " and ".join(f"{um(w)} x {um(l)}" for w, l in RPPD_R_UNITS)
                    + f" (w x l), {RPPD_DV * 1e3:g} mV across about V_cm; capacitance units "
                    + " and ".join(f"{um(w)} x {um(l)}" for w, l in RPPD_C_UNITS) + ", terminals together at V_cm",
        },
        "gm_w": w_gm,
        "conditions": f"dc sweeps in {STEP * 1e3:g} mV steps; small-signal figures from one .ac at {AC_F:g} Hz, "
                      f"the tg's and rppd's capacitances from one at {AC_F_C:g} Hz; rppd's resistance from the "
                      "operating point; one ngspice thread, no Monte Carlo",
        "figures": {k: f"{d} [{u}]" if u else d for k, (u, d) in FIGURES.items()},
    }


def library_corners():
    """Every corner of the library, resolved by racer.spec (sections, temperature, VDD, V_cm = VDD/2)."""
    return specmod.corners(cells.library())


def deck(kit, c, w_gm):
    """The deck of one corner `c` (racer.spec.corner's dict) with the gm device `w_gm` wide."""
    f = kitmod.FACTS[kit]
    ln, lp = f["hv_nmos_l_min"], f["hv_pmos_l_min"]
    vdd, vcm = c["vdd"], c["v_cm"]
    n = B.fmt
    on = {True: ("vdd", "0"), False: ("0", "vdd")}        # the gates (nmos, pmos) of a gate on and off
    tg = lambda name, nmos, pmos, gate=True: "\n".join(
        [f"V{name}A {name}a 0 dc {n(vcm)} ac 1", f"V{name}B {name}b 0 dc {n(vcm)}"]
        + ([f"X{name}N {name}a {on[gate][0]} {name}b 0 sg13_hv_nmos w={n(TG_WN)} l={n(ln)}"] if nmos else [])
        + ([f"X{name}P {name}a {on[gate][1]} {name}b vdd sg13_hv_pmos w={n(TG_WP_OVER_WN * TG_WN)} l={n(lp)}"]
           if pmos else []))
    rppd = lambda a, b, w, l: f"{a} {b} 0 {kitmod.RPPD} w={n(w)} l={n(l)} m=1 b=0"
    r_units = "\n".join(f"VR{k}A r{k}a 0 dc {n(vcm + RPPD_DV / 2)}\nVR{k}B r{k}b 0 dc {n(vcm - RPPD_DV / 2)}\n"
                        f"XR{k} " + rppd(f"r{k}a", f"r{k}b", w, l) for k, (w, l) in enumerate(RPPD_R_UNITS))
    c_units = "\n".join(f"VRC{k} rc{k} 0 dc {n(vcm)} ac 1\nXRC{k} " + rppd(f"rc{k}", f"rc{k}", w, l)
                        for k, (w, l) in enumerate(RPPD_C_UNITS))
    per_hz = f"(2 * pi * {n(AC_F_C)})"
    return f"""* racer.corners: device facts of {kit} at corner {c['name']} ({specmod.corner_text(c)})
* written by python -m racer.corners; do not edit
{B.lib_lines(c['mos'], c['cap'], c['res'])}
.temp {n(c['temp'])}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
VDD vdd 0 {n(vdd)}

* transmission gate, its nmos alone, its pmos alone: terminals at V_cm, 1 V ac on the first
{tg('TG', True, True)}
{tg('TN', True, False)}
{tg('TP', False, True)}
* its pmos alone at three quarters of VDD
VTHA tha 0 dc {n(HI_SHARE * vdd)} ac 1
VTHB thb 0 dc {n(HI_SHARE * vdd)}
XTHP tha 0 thb vdd sg13_hv_pmos w={n(TG_WP_OVER_WN * TG_WN)} l={n(lp)}
* the transmission gate off (its gates swapped)
{tg('TF', True, True, gate=False)}

* nmos gates on VGN: threshold device (V_DS {VDS_LIN:g}), kp device (V_DS {VDS_SAT:g}), gm device (V_DS {GM_VDS:g})
VGN gn 0 dc 0 ac 1
VNL nl 0 {n(VDS_LIN)}
VNS ns 0 {n(VDS_SAT)}
VNG ng 0 {n(GM_VDS)}
XNL nl gn 0 0 sg13_hv_nmos w={n(VT_W)} l={n(VT_L)}
XNS ns gn 0 0 sg13_hv_nmos w={n(VT_W)} l={n(VT_L)}
XNG ng gn 0 0 sg13_hv_nmos w={n(w_gm)} l={n(GM_L)}
* pmos gates on VGP below VDD: threshold, kp and ro devices (|V_DS| {VDS_LIN:g}, {VDS_SAT:g}, {RO_VDS:g})
* and 1 V ac on the ro device's drain
VGP gp vdd dc 0
VPL pl vdd {n(-VDS_LIN)}
VPS ps vdd {n(-VDS_SAT)}
VPR pr vdd dc {n(-RO_VDS)} ac 1
XPL pl gp vdd vdd sg13_hv_pmos w={n(VT_W)} l={n(VT_L)}
XPS ps gp vdd vdd sg13_hv_pmos w={n(VT_W)} l={n(VT_L)}
XPR pr gp vdd vdd sg13_hv_pmos w={n(RO_W)} l={n(RO_L)}

* cmim, 1 V ac
VC c 0 dc 0 ac 1
XC c 0 cap_cmim w={n(CAP_W)} l={n(CAP_L)}

* rppd, body at 0: resistance units ({n(RPPD_DV)} V across about V_cm); capacitance units (terminals together, 1 V ac)
{r_units}
{c_units}

.control
set numdgt=12
set wr_singlescale
dc vgn 0 {n(vdd)} {n(STEP)}
wrdata nsweep.txt i(vnl) i(vns) i(vng)
meas dc vg_n when i(vng)={n(-GM_ID)}
set vg_n = $&vg_n
dc vgp 0 {n(-vdd)} {n(-STEP)}
wrdata psweep.txt i(vpl) i(vps) i(vpr)
meas dc vg_p when i(vpr)={n(RO_ID)}
alter vgn dc = $vg_n
set vg_p = $&vg_p
alter vgp dc = $vg_p
ac lin 1 {n(AC_F)} {n(AC_F)}
let g_tg = real(i(vtgb))
let g_n = real(i(vtnb))
let g_p = real(i(vtpb))
let g_p_hi = real(i(vthb))
let gm = -real(i(vng))
let gds = -real(i(vpr))
let c_cmim = -imag(i(vc)) / (2 * pi * {n(AC_F)})
let vgs_gm = $vg_n
let vgs_ro = -$vg_p
print g_tg g_n g_p gm gds c_cmim vgs_gm > meas.txt
print vgs_ro g_p_hi >> meas.txt
ac lin 1 {n(AC_F_C)} {n(AC_F_C)}
let c_tg_on = -imag(i(vtga)) / {per_hz}
let c_tg_off = -imag(i(vtfa)) / {per_hz}
let c_rppd_0 = -imag(i(vrc0)) / {per_hz}
let c_rppd_1 = -imag(i(vrc1)) / {per_hz}
print c_tg_on c_tg_off c_rppd_0 c_rppd_1 >> meas.txt
op
let id_gm = -i(vng)
let id_ro = i(vpr)
let r_rppd_0 = {n(RPPD_DV)} / i(vr0b)
let r_rppd_1 = {n(RPPD_DV)} / i(vr1b)
print id_gm id_ro r_rppd_0 r_rppd_1 >> meas.txt
.endc
.end
"""


EXPECT = ("g_tg", "g_n", "g_p", "g_p_hi", "gm", "gds", "c_cmim", "vgs_gm", "vgs_ro", "id_gm", "id_ro",
          "c_tg_on", "c_tg_off", "c_rppd_0", "c_rppd_1", "r_rppd_0", "r_rppd_1")


def _sweep(path):
    """A wrdata file of one dc sweep: (|sweep voltage|, [|current| columns]) as lists."""
    rows = [[float(x) for x in ln.split()] for ln in Path(path).read_text().splitlines() if ln.strip()]
    return [abs(r[0]) for r in rows], [[abs(r[k]) for r in rows] for k in range(1, len(rows[0]))]


def _slope(x, y):
    return [(y[k + 1] - y[k - 1]) / (x[k + 1] - x[k - 1]) for k in range(1, len(x) - 1)]


def _at(x, y, x0):
    """y at x0, linear between the sweep's points."""
    k = next(k for k in range(1, len(x)) if x[k] >= x0)
    return y[k - 1] + (y[k] - y[k - 1]) * (x0 - x[k - 1]) / (x[k] - x[k - 1])


def vth_max_gm(v, i, vds):
    """Threshold by linear extrapolation at the maximum gm: V_GS - I_D/gm - V_DS/2 there."""
    g = _slope(v, i)
    k = max(range(len(g)), key=g.__getitem__)
    return v[k + 1] - i[k + 1] / g[k] - vds / 2


def kp_fit(v, i, vth, w, l):
    """(kp, V_t) of the square law I_D = kp/2 W/L (V_GS - V_t)^2 through the points at vth + VOV_FIT."""
    a, b = (math.sqrt(_at(v, i, vth + ov)) for ov in VOV_FIT)
    slope = (b - a) / (VOV_FIT[1] - VOV_FIT[0])
    return 2 * l / w * slope ** 2, vth + VOV_FIT[0] - a / slope


def current_at_gmid(v, i, gmid):
    """The current where gm/I_D falls through `gmid` (on the strong-inversion side) in a sweep of V_GS."""
    g = _slope(v, i)
    r = [gk / ik for gk, ik in zip(g, i[1:-1])]
    k = max(k for k in range(1, len(r)) if r[k - 1] >= gmid > r[k])
    return i[k] + (i[k + 1] - i[k]) * (r[k - 1] - gmid) / (r[k - 1] - r[k])


def _run(kit, c, w_gm, folder):
    folder = paths.out_dir(folder, "run folder")
    for stale in ("meas.txt", "nsweep.txt", "psweep.txt", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.spice").write_text(deck(kit, c, w_gm))
    (folder / ".spiceinit").write_text(kitmod.spiceinit_text(kit))
    out = B.run_ngspice(folder, EXPECT, kit)
    if out["problems"]:
        raise RacerInputError(f"racer.corners: {folder}: {'; '.join(out['problems'])}")
    return out


def _figures(kit, c, w_gm, out):
    f = kitmod.FACTS[kit]
    m, folder = out["values"], Path(out["folder"])
    vn, (nl, ns, ng) = _sweep(folder / "nsweep.txt")
    vp, (pl, ps, _) = _sweep(folder / "psweep.txt")
    vth_n, vth_p = vth_max_gm(vn, nl, VDS_LIN), vth_max_gm(vp, pl, VDS_LIN)
    (kp_n, vt_sat_n), (kp_p, vt_sat_p) = kp_fit(vn, ns, vth_n, VT_W, VT_L), kp_fit(vp, ps, vth_p, VT_W, VT_L)
    return {
        "mos": c["mos"], "cap": c["cap"], "res": c["res"], "temp_c": c["temp"], "vdd": c["vdd"], "v_cm": c["v_cm"],
        "g_tg_per_wn": m["g_tg"] / TG_WN, "g_n_per_w": m["g_n"] / TG_WN,
        "g_p_per_w": m["g_p"] / (TG_WP_OVER_WN * TG_WN), "g_p_hi_per_w": m["g_p_hi"] / (TG_WP_OVER_WN * TG_WN),
        "vth_n": vth_n, "vth_p": vth_p, "kp_n": kp_n, "kp_p": kp_p, "vt_sat_n": vt_sat_n, "vt_sat_p": vt_sat_p,
        "vgs_gm": m["vgs_gm"], "gm_n_at_gmid5": m["gm"], "ro_p_va_per_l": m["id_ro"] / m["gds"] / RO_L,
        "c_cmim": m["c_cmim"], "_w_gmid": GM_ID / current_at_gmid(vn, ng, GM_GMID) * w_gm,
        "c_tg_on_per_w": m["c_tg_on"] / ((1 + TG_WP_OVER_WN) * TG_WN),
        "c_tg_off_per_w": m["c_tg_off"] / ((1 + TG_WP_OVER_WN) * TG_WN),
        **rppd_caps(m["c_rppd_0"], m["c_rppd_1"]), **rppd_sheet(m["r_rppd_0"], m["r_rppd_1"]),
    }


def rppd_caps(c0, c1):
    """{c_rppd_area, c_rppd_perim}: C = area coefficient w l + perimeter coefficient 2 (w + l) through the
    capacitances c0, c1 of the two RPPD_C_UNITS."""
    (a0, p0), (a1, p1) = ((w * l, 2 * (w + l)) for w, l in RPPD_C_UNITS)
    det = a0 * p1 - a1 * p0
    return {"c_rppd_area": (c0 * p1 - c1 * p0) / det, "c_rppd_perim": (a0 * c1 - a1 * c0) / det}


def rppd_sheet(r0, r1):
    """{r_rppd_sq, r_rppd_head}: the resistance a square from the resistances r0, r1 of the two RPPD_R_UNITS
    (one width, lengths apart), and what the first has beyond its squares, times its width."""
    (w, l0), (w1, l1) = RPPD_R_UNITS
    assert w1 == w, "the resistance units share their width"
    sq = (r1 - r0) * w / (l1 - l0)
    return {"r_rppd_sq": sq, "r_rppd_head": (r0 - sq * l0 / w) * w}


def gm_width(kit, c, folder, w=5e-6, tries=6):
    """The gm device's width where gm/I_D = GM_GMID at GM_ID at corner `c` (each run scales the width by
    where its own sweep crosses GM_GMID), to 1 nm."""
    for k in range(tries):
        new = round(_figures(kit, c, w, _run(kit, c, w, Path(folder) / f"width_{k}"))["_w_gmid"], 9)
        if abs(new - w) <= 1e-9:
            return new
        w = new
    raise RacerInputError(f"racer.corners: the gm device's width did not settle in {tries} runs ({w:g} m)")


def measure(kit=kitmod.DEFAULT_KIT, folder=None, jobs=None):
    """The figures of every corner of the library: {corner: {figure: value}} and the table's header."""
    kitmod.check_kit(kit)
    kitmod.need("models", "osdi", kit=kit)
    cs = {c["name"]: c for c in library_corners()}
    if REF not in cs:
        raise RacerInputError(f"racer.corners: the library has no corner '{REF}' (the reference corner)")
    folder = Path(folder) if folder else paths.build_root() / "kit_corners"
    w_gm = gm_width(kit, cs[REF], folder)
    with ThreadPoolExecutor(max_workers=jobs or runs.cores()) as ex:
        outs = dict(zip(cs, ex.map(lambda n: _run(kit, cs[n], w_gm, folder / n), cs)))
    table = {n: _figures(kit, cs[n], w_gm, outs[n]) for n in cs}
    ref = table[REF]
    for t in table.values():
        del t["_w_gmid"]
        t["gm_ratio"] = t["gm_n_at_gmid5"] / ref["gm_n_at_gmid5"]
        t["cmim_factor"] = t["c_cmim"] / ref["c_cmim"]
    return {"header": _header(kit, w_gm), "corners": table}


def _g(x):
    return float(f"{x:.6g}") if isinstance(x, float) else x


def text(result):
    out = {"header": result["header"],
           "corners": {n: {k: _g(v) for k, v in t.items()} for n, t in result["corners"].items()}}
    return json.dumps(out, indent=1) + "\n"


COLUMNS = [("g_tg_per_wn", 1, "g_tg/Wn S/m"), ("g_n_per_w", 1, "g_n/W"), ("g_p_per_w", 1, "g_p/W"),
           ("vth_n", 1, "vth_n V"), ("vth_p", 1, "vth_p V"), ("kp_n", 1e6, "kp_n uA/V2"), ("kp_p", 1e6, "kp_p"),
           ("vt_sat_n", 1, "vt_sat_n"), ("vt_sat_p", 1, "vt_sat_p"),
           ("gm_n_at_gmid5", 1e6, "gm uS"), ("gm_ratio", 1, "gm ratio"), ("ro_p_va_per_l", 1e-6, "V_A/L V/um"),
           ("cmim_factor", 1, "cmim"), ("c_tg_on_per_w", 1e9, "Ctg on fF/um"), ("c_tg_off_per_w", 1e9, "Ctg off"),
           ("c_rppd_area", 1e3, "Crp fF/um2"), ("c_rppd_perim", 1e9, "Crp fF/um"), ("r_rppd_sq", 1, "rppd Ohm/sq"),
           ("r_rppd_head", 1e6, "head Ohm um")]


def table_text(result):
    """The figures as a plain table, one corner a line."""
    lines = [f"{'corner':<9}{'C':>5}{'VDD':>5} " + "".join(f"{h:>13}" for _, _, h in COLUMNS)]
    for n, t in result["corners"].items():
        lines.append(f"{n:<9}{t['temp_c']:>5g}{t['vdd']:>5g} " + "".join(f"{t[k] * s:>13.4g}" for k, s, _ in COLUMNS))
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m racer.corners", description=__doc__.splitlines()[0])
    ap.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    ap.add_argument("--write", action="store_true", help=f"write the table {TABLE.name} beside this module")
    ap.add_argument("--jobs", type=int, help="parallel ngspice runs, one thread each (default: every core)")
    args = ap.parse_args(argv)
    try:
        result = measure(args.kit, jobs=runs.jobs_count(args.jobs))
        print(f"gm device width {result['header']['gm_w'] * 1e6:.4g} um")
        print(table_text(result))
        if args.write:
            paths.write_text(TABLE, text(result))
            print(f"wrote {TABLE}")
    except RacerInputError as e:
        print(f"racer.corners: error: {' '.join(str(e).splitlines())}", file=sys.stderr)
        return EXIT_BAD_INPUT
    return 0


if __name__ == "__main__":
    sys.exit(main())
