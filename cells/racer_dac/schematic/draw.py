"""Draws racer_dac.sch and racer_dac.sym beside it (run once; the two files are committed).

The drawing holds connectivity and attribute *names* only: every W, L and rppd w/l reads ::racer(dac_<...>)
from build/sizing/sizes.tcl through xschem's tcleval() (cells/racer_dac/sizing.py sizes them). The topology
(docs/design.md, "The DAC: architecture by hand analysis") is fixed for every sensor: a string of 256 rppd
units, an E and an O tree of hv switches, a swap giving the low bus L (tap k) and the high bus H (tap k + 1),
16 unit outputs U0..U15 each switched to H or L by a thermometer decode of the low four bits, and the code
conditioning (MID forces mid-scale). Re-run after changing the topology:

    .venv/bin/python cells/racer_dac/schematic/draw.py
"""
from pathlib import Path

from racer import spec as specmod
from racer import xsch
from racer.xsch import PR, Sch, sz

HERE = Path(__file__).resolve().parent
CELL = "racer_dac"
PINS = [(q["name"], q["dir"]) for q in specmod.load(CELL)["pins"]]

BITS = 12                # code pins D11..D0
FINE = 4                 # the low bits: 16 unit outputs
COARSE = 2 ** (BITS - FINE)   # 256 string units
N_ONLY = COARSE // 3     # a tree switch whose taps all lie at or below this passes with its nmos alone
P_ONLY = COARSE - COARSE // 3         # and at or above this with its pmos alone (the top third)
SW, USW, LG, DRV = "dac_sw", "dac_usw", "dac_lg", "dac_drv"   # size keys (sizes.tcl prefix): the trees' and the swap's
                                                 # switches, the units' switches, logic, line drivers


# The unit's resistance for the LVS reference (its R line's value): the sizing's, from the kit's sheet and head
# figures (cells/racer_dac/sizing.py unit_r), which the kit's symbol writes with an expr_eng() this xschem leaves
R_VALUE = sz("dac_runit_r")


def tap(t):
    """The net of string tap t: VREFN at 0, VCM at the middle (tied), VREFP at the top."""
    return {0: "VREFN", COARSE // 2: "VCM", COARSE: "VREFP"}.get(t, f"T{t}")


def bit(n):
    """(the line high when code bit n is 1, the line high when it is 0)."""
    return f"B{n}", f"BB{n}"


class Drawing:
    """Devices placed on a grid, column by column, every pin on a labelled stub."""

    def __init__(self):
        self.s = Sch()
        self.x, self.y, self.right = 0, 0, None
        self.count = {"nmos": 0, "pmos": 0, "rppd": 0}

    def column(self, title):
        """A new column right of everything drawn so far, headed by its title."""
        self.x = 0 if self.right is None else self.right + 500
        self.right = self.x
        self.y = 0
        self.s.text(self.x - 40, -80, title, 0.4)

    def _next(self, h=120):
        y = self.y
        self.y += h
        if self.y > 24000:                        # a long column wraps into the next
            self.x += 260
            self.right = max(self.right, self.x)
            self.y, y = h, 0
        return y

    def mos(self, kind, name, d, g, s, key):
        y = self._next()
        pol = kind[0]
        keys = (f"{key}_w{pol}", f"{key}_l{pol}", f"{key}_ng{pol}") if key == DRV else None   # the drivers in fingers
        self.s.mos(kind, name, self.x, y, d, g, s, "VSS" if kind == "nmos" else "VDD", key, size_keys=keys)
        self.count[kind] += 1

    def switch(self, name, a, b, on_hi, on_lo, kind="tg", key=SW):
        """A switch between a and b: nmos gated by on_hi (high when on), pmos by on_lo (low when on)."""
        if kind in ("n", "tg"):
            self.mos("nmos", f"MN{name}", a, on_hi, b, key)
        if kind in ("p", "tg"):
            self.mos("pmos", f"MP{name}", a, on_lo, b, key)

    def rppd(self, name, a, b):
        y = self._next(100)
        self.s.inst(f"{PR}/rppd.sym", self.x, y + 30,
                    f"name={name} w={sz('dac_runit_w')} l={sz('dac_runit_l')} model=rppd body=VSS value={R_VALUE} "
                    "spiceprefix=X b=0 m=1")
        self.s.pin_to(self.x, y, 0, -10, a)
        self.s.pin_to(self.x, y + 60, 0, 10, b)
        self.count["rppd"] += 1

    def inv(self, name, a, out, key):
        self.mos("pmos", f"MP{name}", out, a, "VDD", key)
        self.mos("nmos", f"MN{name}", out, a, "VSS", key)

    def nand2(self, name, a, b, out, key=LG):
        self.mos("pmos", f"MPA{name}", out, a, "VDD", key)
        self.mos("pmos", f"MPB{name}", out, b, "VDD", key)
        self.mos("nmos", f"MNA{name}", out, a, f"{name}_M", key)
        self.mos("nmos", f"MNB{name}", f"{name}_M", b, "VSS", key)

    def nor2(self, name, a, b, out, key=LG):
        self.mos("pmos", f"MPA{name}", f"{name}_M", a, "VDD", key)
        self.mos("pmos", f"MPB{name}", out, b, f"{name}_M", key)
        self.mos("nmos", f"MNA{name}", out, a, "VSS", key)
        self.mos("nmos", f"MNB{name}", out, b, "VSS", key)


def kind_of(lo, hi):
    """The switch that passes taps lo..hi: nmos alone low on the string, pmos alone high, else both."""
    if hi <= N_ONLY:
        return "n"
    if lo >= P_ONLY:
        return "p"
    return "tg"


def topology(d):
    """Every device of the DAC, group by group, into the Drawing d."""
    # the string: 256 rppd units from VREFN to VREFP, the middle tap on VCM
    d.column("string: 256 rppd units, VREFN to VREFP, middle tap on VCM")
    for i in range(COARSE):
        d.rppd(f"R{i}", tap(i), tap(i + 1))

    # the code: MID forces mid-scale (bit 11 high, the rest low); each line and its complement driven
    d.column("code conditioning: MID forces mid-scale; each bit line and its complement driven")
    d.inv("MIDB", "MID", "MIDB", LG)
    for n in range(BITS):
        hi, lo = bit(n)
        if n == BITS - 1:
            d.nor2(f"G{n}", f"D{n}", "MID", f"X{n}")     # X = not (D or MID)
        else:
            d.nand2(f"G{n}", f"D{n}", "MIDB", f"X{n}")   # X = not (D and not MID)
        d.inv(f"D{n}A", f"X{n}", hi, DRV)
        d.inv(f"D{n}B", hi, lo, DRV)

    # the O tree: leaves the odd taps 2i + 1, levels 1..7 on bits 5..11
    d.column("O tree: the odd taps, levels on bits 5..11")
    cur = [(tap(2 * i + 1), 2 * i + 1, 2 * i + 1) for i in range(COARSE // 2)]
    _tree(d, "O", cur)

    # the E tree: level 0 on bit 4 (tap 2i when 0, 2i + 2 when 1), levels 1..7 on bits 5..11
    d.column("E tree: level 0 on bit 4 (taps 2i, 2i + 2), then bits 5..11")
    hi, lo = bit(FINE)
    cur = []
    for i in range(COARSE // 2):
        node = f"E0_{i}"
        d.switch(f"E0_{i}a", node, tap(2 * i), lo, hi, kind_of(2 * i, 2 * i))
        d.switch(f"E0_{i}b", node, tap(2 * i + 2), hi, lo, kind_of(2 * i + 2, 2 * i + 2))
        cur.append((node, 2 * i, 2 * i + 2))
    _tree(d, "E", cur)

    # the swap: k even, L = E and H = O; k odd, L = O and H = E
    d.column("swap on bit 4: L = tap k, H = tap k + 1")
    d.switch("SWEL", "E", "L", lo, hi)
    d.switch("SWOL", "O", "L", hi, lo)
    d.switch("SWEH", "E", "H", hi, lo)
    d.switch("SWOH", "O", "H", lo, hi)

    # the thermometer of the low bits: TH<j> high when f > j (j = 0..14), TL<j> its complement
    d.column("thermometer of bits 0..3: TH<j> = (f > j), TL<j> its complement")
    prev = {0: ("B0", "BB0")}                     # f[0:0] > 0
    for m in range(1, FINE):                      # f[m:0] > j from f[m-1:0] > j and bit m
        b_hi, b_lo = bit(m)
        half = 2 ** m
        nxt = {}
        for j in range(2 * half - 1):
            last = m == FINE - 1
            t_hi = f"TH{j}" if last else f"A{m}_{j}"
            t_lo = f"TL{j}" if last else f"A{m}_{j}B"
            if j < half - 1:                      # bit m or the lower bits > j
                d.nor2(f"T{m}_{j}", b_hi, prev[j][0], t_lo)
                d.inv(f"T{m}_{j}", t_lo, t_hi, LG)
            elif j == half - 1:                   # bit m alone
                t_hi, t_lo = b_hi, b_lo
            else:                                 # bit m and the lower bits > j - half
                d.nand2(f"T{m}_{j}", b_hi, prev[j - half][0], t_lo)
                d.inv(f"T{m}_{j}", t_lo, t_hi, LG)
            nxt[j] = (t_hi, t_lo)
        prev = nxt

    # the units: U<j> on H when f > j, else on L (U15 never on H: its H switch held off, drawn alike). Each
    # carries one unit's charge only: its own size (usw), small, so that the buses and plates it hangs on them
    # stay light (the trees' switches carry all 16)
    d.column("unit outputs: U<j> to H when f > j, else to L")
    for j in range(2 ** FINE):
        on_h, off_h = prev[j] if j in prev else ("VSS", "VDD")
        d.switch(f"U{j}H", f"U{j}", "H", on_h, off_h, key=USW)
        d.switch(f"U{j}L", f"U{j}", "L", off_h, on_h, key=USW)


def _tree(d, root, cur):
    """Levels 1..7 of a binary tree over the nodes `cur` [(net, first tap, last tap)], level l on bit 4 + l; the
    last level's node is `root`."""
    for lev in range(1, BITS - FINE):
        hi, lo = bit(FINE + lev)
        nxt = []
        for j in range(len(cur) // 2):
            node = root if len(cur) == 2 else f"{root}{lev}_{j}"
            (a, a0, a1), (b, b0, b1) = cur[2 * j], cur[2 * j + 1]
            d.switch(f"{root}{lev}_{j}a", node, a, lo, hi, kind_of(a0, a1))
            d.switch(f"{root}{lev}_{j}b", node, b, hi, lo, kind_of(b0, b1))
            nxt.append((node, a0, b1))
        cur = nxt


def draw_sch(folder=HERE):
    d = Drawing()
    d.s.text(0, -330, "racer_dac: the DAC that drives C_C's 16 units (IHP SG13G2, hv MOS and rppd)", 0.6)
    d.s.text(0, -290, "No size is typed here: W, L and rppd w/l read ::racer(dac_...) from build/sizing/sizes.tcl "
                      "(racer size). Code 16 k + f: f units of C_C on tap k + 1, 16 - f on tap k.", 0.3)
    d.s.text(0, -270, "Drawn by cells/racer_dac/schematic/draw.py; netlist with `racer netlist --cell racer_dac`.", 0.3)
    d.s.pins(PINS, x0=-600, y0=0)
    topology(d)
    d.s.write(Path(folder) / f"{CELL}.sch")
    return d.count


def draw_sym(folder=HERE):
    xsch.symbol(PINS, Path(folder) / f"{CELL}.sym")


if __name__ == "__main__":
    print(draw_sch())
    draw_sym()
