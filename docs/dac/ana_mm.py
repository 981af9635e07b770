#!/usr/bin/env python3
"""sigma of rppd units (from a gen_mm.py res log) or cmim units (from allac-style print)."""
import sys, re, numpy as np
kind, f = sys.argv[1], sys.argv[2]
txt = open(f).read()
if kind == "res":
    v = {m.group(1): float(m.group(2)) for m in re.finditer(r"^v\((s\d+_\d+)\) = (\S+)", txt, re.M)}
    if not v:
        v = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(s\d+_\d+) = (\S+)", txt, re.M)}
    ns = 1 + max(int(k.split("_")[0][1:]) for k in v)
    n = 1 + max(int(k.split("_")[1]) for k in v)
    rel = []
    for s in range(ns):
        vv = np.array([1.0] + [v[f"s{s}_{i}"] for i in range(1, n)] + [0.0])
        d = -np.diff(vv)                     # drop on each unit, proportional to its R
        rel += list(d / d.mean() - 1)
    rel = np.array(rel)
    print(f"units={len(rel)} sigma(R)/R={rel.std(ddof=1)*100:.4f} %  (+-{rel.std(ddof=1)/np.sqrt(2*len(rel))*100:.4f})")
else:
    c = []
    for m in re.finditer(r"^vc(\d+)#branch = (\S+),(\S+)", txt, re.M | re.I):
        c.append(np.hypot(float(m.group(2)), float(m.group(3))) / (2 * np.pi * 1e6))
    c = np.array(c)
    print(f"units={len(c)} mean C={c.mean()*1e15:.4f} fF sigma(C)/C={c.std(ddof=1)/c.mean()*100:.4f} %  (+-{c.std(ddof=1)/c.mean()/np.sqrt(2*len(c))*100:.4f})")
