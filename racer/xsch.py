"""Writing xschem schematics and symbols from Python: the shared drawing kit of the cells' draw.py.

A cell's schematic/draw.py places the kit's symbols (sg13g2_pr/...) and pins with these helpers and
writes <cell>.sch and <cell>.sym once; the two files are committed and a test holds them to what
draw.py draws. The drawings hold connectivity and attribute names only: every size is an
attribute `tcleval($::racer(<key>))` that `racer netlist` fills from build/sizing/sizes.tcl.
"""
from pathlib import Path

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

    def mos(self, kind, name, x, y, d, g, s, b, key, size_keys=None):
        """sg13_hv_nmos / sg13_hv_pmos at (x, y): D/S on the right at y-+30, gate left, bulk right.
        size_keys: (w, l[, ng]) sizes.tcl keys; default <key>_w<pol>, <key>_l<pol>, ng=1."""
        pol = kind[0]  # n or p
        if size_keys is None:
            w, l, ng = sz(f"{key}_w{pol}"), sz(f"{key}_l{pol}"), "1"
        else:
            w, l = sz(size_keys[0]), sz(size_keys[1])
            ng = sz(size_keys[2]) if len(size_keys) > 2 else "1"
        self.inst(f"{PR}/sg13_hv_{kind}.sym", x, y,
                  f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_hv_{kind} spiceprefix=X")
        top, bot = (d, s) if kind == "nmos" else (s, d)   # the kit's pmos symbol has S on top
        self.pin_to(x + 20, y - 30, 90, 0, top)
        self.pin_to(x + 20, y + 30, 90, 0, bot)
        self.pin_to(x + 20, y, 90, 0, b)
        if g is not None:
            self.pin_to(x - 20, y, -20, 0, g)

    def cmim(self, name, x, y, plus, minus, w_key, l_key, extra=""):
        self.inst(f"{PR}/cap_cmim.sym", x, y,
                  f"name={name} model=cap_cmim w={sz(w_key)} l={sz(l_key)} m=1 spiceprefix=X" + (f" {extra}" if extra else ""))
        self.pin_to(x, y - 30, 0, -30, plus)
        self.pin_to(x, y + 30, 0, 30, minus)

    def cell(self, sym, name, x, y, pins, nets, stub=40):
        """Another cell's symbol (`sym`, e.g. "tiny_inv.sym": its name only, found on the library
        path `racer netlist` sets) at (x, y) as instance `name` (x<k>: a SPICE subcircuit call), each
        pin wired by a stub to a label of its net. pins: the child's [(name, dir)] in its contract
        order (its spec), as `symbol` drew them; nets: {child pin: net here}, every pin."""
        if not name[:1] in ("x", "X"):
            raise ValueError(f"cell instance {name}: the name of a subcircuit call starts with x")
        missing = [p for p, _d in pins if p not in nets]
        if missing or set(nets) - {p for p, _d in pins}:
            raise ValueError(f"cell instance {name}: nets must name every pin of {sym} "
                             f"(missing {missing}, unknown {sorted(set(nets) - {p for p, _d in pins})})")
        self.inst(sym, x, y, f"name={name}")
        step = {"left": (-stub, 0), "right": (stub, 0), "top": (0, -stub), "bottom": (0, stub)}
        for p, (px, py, side) in symbol_pins(pins).items():
            dx, dy = step[side]
            self.pin_to(x + px, y + py, dx, dy, nets[p])

    def pins(self, pins, x0=-300, y0=-200):
        """The cell's pins (name, dir) in contract order down the left edge."""
        for i, (name, d) in enumerate(pins):
            sym = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}[d]
            x = x0 if d == "i" else x0 - 60
            self.inst(sym, x, y0 + 30 * i, f"name=p{i + 1} lab={name}")

    def write(self, path):
        Path(path).write_text("".join(self.lines))


def symbol_pins(pins):
    """{pin: (x, y, side)} of a cell symbol's pins (as `symbol` draws them): inputs on the left
    (x -120, side "left"), outputs and inouts on the right (x 120, "right"), VDD on top ("top"),
    VSS below ("bottom"); y from the top in contract order."""
    left = [p for p, d in pins if d == "i"]
    right = [p for p, d in pins if d != "i" and p not in ("VDD", "VSS")]
    h = 20 * max(len(left), len(right)) + 20
    y0 = -h // 2
    pos = {}
    for i, p in enumerate(left):
        pos[p] = (-120, y0 + 20 + 20 * i, "left")
    for i, p in enumerate(right):
        pos[p] = (120, y0 + 20 + 20 * i, "right")
    pos["VDD"] = (0, y0 - 20, "top")
    pos["VSS"] = (0, -y0 + 20, "bottom")
    return {p: pos[p] for p, _d in pins}


def symbol(pins, path):
    """The cell's symbol: inputs left, outputs and inouts right, VDD on top, VSS below; B lines in
    contract order (the subckt's pin order)."""
    left = [p for p, d in pins if d == "i"]
    right = [p for p, d in pins if d != "i" and p not in ("VDD", "VSS")]
    h = 20 * max(len(left), len(right)) + 20
    y0 = -h // 2
    L = [HEADER, "G {}\n",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
         "V {}\n", "S {}\n", "E {}\n",
         f"L 4 -100 {y0} 100 {y0} {{}}\n", f"L 4 -100 {-y0} 100 {-y0} {{}}\n",
         f"L 4 -100 {y0} -100 {-y0} {{}}\n", f"L 4 100 {y0} 100 {-y0} {{}}\n"]
    pos = symbol_pins(pins)
    dirs = dict(pins)
    for p, _d in pins:
        x, y, _side = pos[p]
        d = "in" if dirs[p] == "i" else "out" if dirs[p] == "o" and p not in ("VDD", "VSS") else "inout"
        L.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}\n")
    for p, _d in pins:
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
    Path(path).write_text("".join(L))
