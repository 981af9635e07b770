#!/usr/bin/env python3
"""Mismatch decks. res: NS strings of N rppd (w, l) from 1 V, one op; every unit's R is read from
its voltage drop (same current through the string). cap: N cap_cmim units from an AC source, each to
ground through its own 0 V source; |i| at 1 MHz gives each C.
usage: gen_mm.py res OUT.sp W L SEED [N NS] | gen_mm.py cap OUT.sp SIDE SEED [N]"""
import sys
kind, out = sys.argv[1], sys.argv[2]
L = ["* RACER DAC prototype: mismatch deck by gen_mm.py"]
if kind == "res":
    w, l, seed = sys.argv[3], sys.argv[4], int(sys.argv[5])
    n = int(sys.argv[6]) if len(sys.argv) > 6 else 256
    ns = int(sys.argv[7]) if len(sys.argv) > 7 else 4
    L += [f".option seed={seed}", ".lib cornerRES.lib res_typ_mismatch", "VT top 0 1"]
    for s in range(ns):
        for i in range(n):
            a = "top" if i == 0 else f"s{s}_{i}"
            b = "0" if i == n - 1 else f"s{s}_{i+1}"
            L.append(f"XR{s}_{i} {a} {b} 0 rppd w={w} l={l}")
    L += [".control", "op", "print all", ".endc", ".end"]
else:
    side, seed = sys.argv[3], int(sys.argv[4])
    n = int(sys.argv[5]) if len(sys.argv) > 5 else 256
    L += [f".option seed={seed}", ".lib cornerCAP.lib cap_typ_mismatch", "VA a 0 0 AC 1"]
    for i in range(n):
        L.append(f"XC{i} a c{i} cap_cmim w={side} l={side}")
        L.append(f"VC{i} c{i} 0 0")
    L += [".control", "ac lin 1 1meg 1meg", "let k = 0", "print all > allac.txt", ".endc", ".end"]
open(out, "w").write("\n".join(L) + "\n")
