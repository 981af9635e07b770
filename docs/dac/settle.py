#!/usr/bin/env python3
"""Settling analysis of a gen.py transient (wrdata: t E t O t Vx).
usage: settle.py WAVE.txt EB OB [--g 0.8] [--tstep 50e-9]
EB, OB: DC op values of E and O at code B (exact final values). V_x final by charge
conservation: Vx0 + g * mean_j dV(u_j), u_j = bus the unit sits on (needs codes -> --codeA/--codeB).
Prints for E, O, Vx: step, peak error after the step, tau (log-linear fit of the tail), and the
settling time (after the step edge) to |err| < 1e-4*3.3 V and < 1e-4*|step| (when step != 0),
and the error left at t = 50 ns + 200 ns.
"""
import sys, argparse
import numpy as np

p = argparse.ArgumentParser()
p.add_argument("wave")
p.add_argument("EB", type=float)
p.add_argument("OB", type=float)
p.add_argument("--codeA", type=int, required=True)
p.add_argument("--codeB", type=int, required=True)
p.add_argument("--g", type=float, default=200 / 250)
p.add_argument("--t0", type=float, default=50e-9)
a = p.parse_args()

d = np.loadtxt(a.wave)
t, E, O, X = d[:, 0], d[:, 1], d[:, 3], d[:, 5]

def onO(code, j):
    k, f = code >> 4, code & 15
    return ((j < f) ^ (k & 1)) == 1

i0 = np.searchsorted(t, a.t0) - 1
EA, OA, XA = E[i0], O[i0], X[i0]
du = np.mean([((a.OB if onO(a.codeB, j) else a.EB) - (OA if onO(a.codeA, j) else EA)) for j in range(16)])
XB = XA + a.g * du

def analyse(name, v, vA, vB):
    step = vB - vA
    m = t > a.t0
    tt, err = t[m] - a.t0, v[m] - vB
    peak = np.max(np.abs(err))
    out = f"{name}: A={vA:.6f} B={vB:.6f} step={step*1e3:+.3f} mV peak|err|={peak*1e3:.3f} mV"
    def tset(thr):
        bad = np.nonzero(np.abs(err) > thr)[0]
        if len(bad) == 0:
            return 0.0
        if bad[-1] == len(err) - 1:
            return float("nan")
        return tt[bad[-1] + 1]
    # tau: fit ln|err| where it lies between peak/20 and max(peak*1e-4, 2 uV), after the peak
    ipk = np.argmax(np.abs(err))
    sel = (np.arange(len(err)) > ipk) & (np.abs(err) < peak / 20) & (np.abs(err) > max(peak * 3e-4, 2e-6))
    tau = float("nan")
    if sel.sum() > 5:
        # only the first contiguous run (before ringing / noise floor)
        idx = np.nonzero(sel)[0]
        brk = np.nonzero(np.diff(idx) > 1)[0]
        if len(brk):
            idx = idx[: brk[0] + 1]
        if len(idx) > 5:
            sl = np.polyfit(tt[idx], np.log(np.abs(err[idx])), 1)[0]
            tau = -1 / sl
    out += f" tau={tau*1e9:.2f} ns"
    out += f" t(<330uV)={tset(3.3e-4)*1e9:.1f} ns"
    if abs(step) > 1e-6:
        out += f" t(<1e-4*step)={tset(1e-4*abs(step))*1e9:.1f} ns"
    e200 = np.interp(200e-9, tt, err)
    out += f" err@200ns={e200*1e6:+.2f} uV"
    print(out)

analyse("E ", E, EA, a.EB)
analyse("O ", O, OA, a.OB)
analyse("Vx", X, XA, XB)
