"""Draws racer_core.sch and racer_core.sym beside it (run once; the two files are committed).

The drawing holds connectivity and attribute *names* only: every W, L, cmim w/l reads
::racer(<device>_<key>) from build/sizing/sizes.tcl through xschem's tcleval(), and each cap
instance names its unit count by key (`units=unit_cs_n`); `racer netlist` expands it into that
many unit instances at netlist time (racer/schematic.py). Re-run after changing the topology:

    .venv/bin/python cells/racer_core/schematic/draw.py
"""
from pathlib import Path

from racer import spec as specmod

HERE = Path(__file__).resolve().parent
CELL = "racer_core"

# The spec's pin order (cells/racer_core/spec.yaml pins) and each pin's direction.
PINS = [(q["name"], q["dir"]) for q in specmod.load(CELL)["pins"]]

# Switches: control pin, the two nets it joins, the size key (sizes.tcl prefix).
SWITCHES = [("S1P", "PR", "VREFP", "s12"), ("S1M", "PR", "VCM", "s12"), ("S1N", "PR", "VREFN", "s12"),
            ("S2P", "PS", "VREFP", "s12"), ("S2M", "PS", "VCM", "s12"), ("S2N", "PS", "VREFN", "s12"),
            ("S3", "VX", "VFB", "s3")]

# Caps: instance, PLUS (top plate, TopMetal1), MINUS (Metal5), size key, note.
CAPS = [("CS", "PS", "VX", "unit_cs", "C_S"), ("CR", "PR", "VX", "unit_cr", "C_R"),
        ("CC", "VDAC", "VX", "unit_cc", "C_C"), ("CD", "VCM", "VSS", "unit_dummy", "dummies")]

HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
PR = "sg13g2_pr"


def sz(key):
    return f"tcleval($::racer({key}))"


class Sch:
    def __init__(self):
        self.lines = [HEADER, "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n"]
        self.n = 0

    def wire(self, x1, y1, x2, y2, lab):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={lab}}}\n")

    def inst(self, sym, x, y, props, rot=0, flip=0):
        self.lines.append(f"C {{{sym}}} {x} {y} {rot} {flip} {{{props}}}\n")

    def label(self, x, y, lab, right=False):
        self.n += 1
        self.inst("lab_pin.sym", x, y, f"name=l{self.n} sig_type=std_logic lab={lab}", 0, 1 if right else 0)

    def pin_to(self, px, py, dx, dy, lab):
        """Wire from a device pin (px, py) by (dx, dy), then a label there."""
        self.wire(px, py, px + dx, py + dy, lab)
        self.label(px + dx, py + dy, lab, right=dx > 0 or (dx == 0 and dy != 0))

    def text(self, x, y, s, size=0.4, layer=None, floater=False):
        s = s.replace("{", "\\{").replace("}", "\\}")
        attrs = f"layer={layer}" if layer is not None else ""
        if floater:
            attrs += " floater=true"
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{{attrs}}}\n")

    def mos(self, kind, name, x, y, d, g, s, b, key):
        """sg13_hv_nmos / sg13_hv_pmos at (x, y): D/S on the right at y-+30, gate left, bulk right."""
        pol = kind[0]  # n or p
        w, l = sz(f"{key}_w{pol}"), sz(f"{key}_l{pol}")
        self.inst(f"{PR}/sg13_hv_{kind}.sym", x, y,
                  f"name={name} l={l} w={w} ng=1 m=1 model=sg13_hv_{kind} spiceprefix=X")
        top, bot = (d, s) if kind == "nmos" else (s, d)   # the kit's pmos symbol has S on top
        self.pin_to(x + 20, y - 30, 90, 0, top)
        self.pin_to(x + 20, y + 30, 90, 0, bot)
        self.pin_to(x + 20, y, 90, 0, b)
        if g is not None:
            self.pin_to(x - 20, y, -20, 0, g)

    def write(self, path):
        Path(path).write_text("".join(self.lines))


def draw_sch(folder=HERE):
    s = Sch()
    s.text(0, -330, "racer_core: charge-redistribution capacitance readout core (IHP SG13G2)", 0.6)
    s.text(0, -290, "No size is typed here: W, L and cmim w/l read ::racer(...) from build/sizing/sizes.tcl "
                       "(racer size); each cap's units=<key> is its unit count,", 0.3)
    s.text(0, -270, "expanded into that many unit instances by `racer netlist` "
                       "(the dummy count comes from the layout's array rule). Netlist with `racer netlist`.", 0.3)

    # Pins, in contract order, down the left edge.
    for i, (name, d) in enumerate(PINS):
        sym = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}[d]
        x = -300 if d == "i" else -360
        s.inst(sym, x, -200 + 30 * i, f"name=p{i + 1} lab={name}")

    # Capacitor array.
    s.text(0, -220, "capacitor array (cmim: PLUS = TopMetal1 top plate, MINUS = Metal5)", 0.4)
    for i, (name, plus, minus, key, note) in enumerate(CAPS):
        x, y = 60 + 420 * i, -100
        s.inst(f"{PR}/cap_cmim.sym", x, y,
               f"name={name} model=cap_cmim w={sz(key + '_w')} l={sz(key + '_l')} m=1 spiceprefix=X "
               f"units={key}_n")
        s.pin_to(x, y - 30, 0, -30, plus)
        s.pin_to(x, y + 30, 0, 30, minus)
        s.text(x - 30, y + 80, f"tcleval({note}: $::racer({key}_n) units of $::racer({key}_w) x $::racer({key}_l))", 0.3, floater=True)

    # Transmission gates: nmos gate = control, pmos gate = inverted control.
    s.text(0, 60, "switches: transmission gates (nmos bulk VSS, pmos bulk VDD)", 0.4)
    for i, (ctl, a, b, key) in enumerate(SWITCHES):
        x = 60 + 300 * i
        s.mos("nmos", f"MN_{ctl}", x, 160, a, ctl, b, "VSS", key)
        s.mos("pmos", f"MP_{ctl}", x, 280, b, f"{ctl}_B", a, "VDD", key)

    # Control inverters: <ctl> -> <ctl>_B.
    s.text(0, 380, "control inverters", 0.4)
    for i, (ctl, _a, _b, _key) in enumerate(SWITCHES):
        x, yp, yn = 80 + 300 * i, 470, 570
        out = f"{ctl}_B"
        s.inst(f"{PR}/sg13_hv_pmos.sym", x, yp,
               f"name=MPI_{ctl} l={sz('inv_lp')} w={sz('inv_wp')} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X")
        s.inst(f"{PR}/sg13_hv_nmos.sym", x, yn,
               f"name=MNI_{ctl} l={sz('inv_ln')} w={sz('inv_wn')} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X")
        s.pin_to(x + 20, yp - 30, 90, 0, "VDD")
        s.pin_to(x + 20, yp, 90, 0, "VDD")
        s.pin_to(x + 20, yn + 30, 90, 0, "VSS")
        s.pin_to(x + 20, yn, 90, 0, "VSS")
        s.wire(x + 20, yp + 30, x + 20, (yp + yn) // 2, out)
        s.wire(x + 20, (yp + yn) // 2, x + 20, yn - 30, out)
        s.pin_to(x + 20, (yp + yn) // 2, 70, 0, out)
        s.wire(x - 20, yp, x - 40, yp, ctl)
        s.wire(x - 40, yp, x - 40, (yp + yn) // 2, ctl)
        s.wire(x - 40, (yp + yn) // 2, x - 40, yn, ctl)
        s.wire(x - 40, yn, x - 20, yn, ctl)
        s.pin_to(x - 40, (yp + yn) // 2, -20, 0, ctl)
    s.write(Path(folder) / f"{CELL}.sch")


def draw_sym(folder=HERE):
    left = [p for p, d in PINS if d == "i"]
    right = [p for p, d in PINS if d != "i" and p not in ("VDD", "VSS")]
    h = 20 * max(len(left), len(right)) + 20
    y0 = -h // 2
    L = [HEADER, "G {}\n",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
         "V {}\n", "S {}\n", "E {}\n",
         f"L 4 -100 {y0} 100 {y0} {{}}\n", f"L 4 -100 {-y0} 100 {-y0} {{}}\n",
         f"L 4 -100 {y0} -100 {-y0} {{}}\n", f"L 4 100 {y0} 100 {-y0} {{}}\n"]
    pos = {}
    for i, p in enumerate(left):
        pos[p] = (-120, y0 + 20 + 20 * i, "in")
    for i, p in enumerate(right):
        pos[p] = (120, y0 + 20 + 20 * i, "inout")
    pos["VDD"] = (0, y0 - 20, "inout")
    pos["VSS"] = (0, -y0 + 20, "inout")
    for p, _d in PINS:                          # B lines in contract order: the subckt's pin order
        x, y, d = pos[p]
        L.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}\n")
    for p, _d in PINS:
        x, y, _ = pos[p]
        if p in ("VDD", "VSS"):
            yy = y0 if p == "VDD" else -y0
            L.append(f"L 7 0 {y} 0 {yy} {{}}\n")
            L.append(f"T {{{p}}} 5 {yy + (4 if p == 'VDD' else -16)} 0 0 0.2 0.2 {{}}\n")
        elif x < 0:
            L.append(f"L 7 {x} {y} -100 {y} {{}}\n")
            L.append(f"T {{{p}}} -95 {y - 6} 0 0 0.2 0.2 {{}}\n")
        else:
            L.append(f"L 7 100 {y} {x} {y} {{}}\n")
            L.append(f"T {{{p}}} 95 {y - 6} 0 1 0.2 0.2 {{}}\n")
    L.append(f"T {{@symname}} -60 {-y0 - 40} 0 0 0.3 0.3 {{}}\n")
    L.append(f"T {{@name}} 105 {y0 - 25} 0 0 0.2 0.2 {{}}\n")
    (Path(folder) / f"{CELL}.sym").write_text("".join(L))


if __name__ == "__main__":
    draw_sch()
    draw_sym()
