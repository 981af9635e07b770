#!/usr/bin/env python3
"""A one-level string of 2^bits rppd units with a row/column select: the full string that the DAC architecture's
hand analysis rejects (docs/design.md, "The DAC: architecture by hand analysis"). It writes a transient of the
mid-scale carry (code 2^(bits-1) - 1 to 2^(bits-1) at 20 ns, 300 ns) whose only use is to time one run of it.
Tap switches: hv nmos below mid-scale, hv pmos above, gated by ideal row lines; a transmission gate per column.

    fullstring.py BITS OUT.sp
"""
import sys

bits, out = int(sys.argv[1]), sys.argv[2]
n = 2 ** bits
nc = 2 ** (bits // 2)
nr = n // nc
lo, hi = n // 2 - 1, n // 2                       # the carry's two codes
L = ["* a full rppd string with row/column select (docs/dac/fullstring.py)",
     ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ",
     "VP vrefp 0 3.3", "VN vrefn 0 0", "VDD vdd 0 3.3"]
for i in range(n):
    a = "vrefn" if i == 0 else f"t{i}"
    b = f"t{i + 1}" if i < n - 1 else "vrefp"
    L.append(f"XR{i} {a} {b} 0 rppd w=4e-6 l=4e-6")


def line(name, node, before, after):
    """A gate line at `before` (0 or 1) up to 20 ns, then at `after`."""
    v0, v1 = 3.3 * before, 3.3 * after
    if v0 == v1:
        return f"V{name} {node} 0 {v0}"
    return f"V{name} {node} 0 pulse({v0} {v1} 20n 1n 1n 1 2)"


for r in range(nr):
    a, b = int(r == lo // nc), int(r == hi // nc)
    L.append(line(f"R{r}", f"r{r}", a, b))
    L.append(line(f"RB{r}", f"rb{r}", 1 - a, 1 - b))
for r in range(nr):
    for c in range(nc):
        t = r * nc + c
        if t < n // 2:
            L.append(f"XS{t} t{t} r{r} c{c} 0 sg13_hv_nmos w=1e-6 l=0.45e-6")
        else:
            L.append(f"XS{t} t{t} rb{r} c{c} vdd sg13_hv_pmos w=1e-6 l=0.45e-6")
for c in range(nc):
    a, b = int(c == lo % nc), int(c == hi % nc)
    L.append(line(f"C{c}", f"g{c}", a, b))
    L.append(line(f"CB{c}", f"gb{c}", 1 - a, 1 - b))
    L.append(f"XCN{c} c{c} g{c} vout 0 sg13_hv_nmos w=2e-6 l=0.45e-6")
    L.append(f"XCP{c} c{c} gb{c} vout vdd sg13_hv_pmos w=4e-6 l=0.45e-6")
L += ["CL vout 0 300f", ".control", "tran 1n 300n", "meas tran v300 find v(vout) at=300n", "rusage time", ".endc", ".end"]
open(out, "w").write("\n".join(L) + "\n")
