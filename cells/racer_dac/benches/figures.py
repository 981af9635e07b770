"""racer_dac's benches: what they measure and how the measures become the spec's rows.

`racer sim --cell racer_dac` renders `transfer` and `settle` per corner into their run folders (a Monte Carlo sample
runs `transfer` alone). The transfer: one AC analysis with V_x driven gives each unit's capacitance (C_C's 16 units
are kit cmim devices of the bench until racer_core's array holds them, issue 20) and C_total (with C_S, C_R and the
sensor's C_P as the readout has them); its own DC operating point at mid-scale (MID high), kept as a plot of its own,
gives every tap of the rppd string and the units' plates.

Every other code: a DC operating point of the whole DAC costs 15 to 420 s of one core here from a cold start
(the string's OSDI resistors stop Newton, so ngspice steps gmin) and a few seconds from the .nodeset start the bench
gives it; a transient costs about 4 s a code. So the transfer does not run one per code. The code pins
route each unit's plate to one tap through the trees (no DC current flows through a switch that is on: its
plate sits at its tap); `Router` reads that routing off the DUT netlist itself, switch-level: every MOS a
switch on its gate's level, the logic's levels found by pulling each net to VDD or VSS through the switches
that are on, the trees' nets to the tap they join (a code the switches do not route is a failing check).
V at a code is then sum_j C_j V(tap of unit j) / sum_j C_j (C_C's charge balance on V_x, eq. 1), in LSB of
the reading (lsb_v = 2 V_ref / 2^bits; a sensor of fewer bits uses the top pins, 2^(12 - bits) DAC codes a
LSB). What that leaves out, the trees' junction leakage through the switches that are on, shows at
mid-scale: the op's own plates there sit within PLATE_TOL_LSB of the routed taps, or the run fails
(check_figures); the detail keeps the figure (plate_error_mid_lsb).

Codes: every code within the sizing's range (its window_codes) of mid-scale, and the coarse carries (k
2^(bits - 4) and the code below, k = 1 .. 15); the long form every code (every_code). Rows: dac_dnl = max |step - 1|
over consecutive codes of the set; dac_monotonic = every such step positive; dac_inl = max |V - mid - (code - mid)|;
dac_window = max over pairs at most window_codes apart, within the window, of |their difference less their code
difference|; dac_gain_error = the least-squares slope over the set, less 1. Their Monte Carlo rows (monte_carlo):
the worst over the samples.

The settle bench plays one conversion in time (settle_plan: the plate step, one SAR trial a bit towards mid-scale
plus the sizing's reading, then mid - 1, mid and mid + 1), a bit time a segment, V_x floating on its capacitors:
each segment's error at t_settle against the segment's end, plus what its last quarter still moved, gives
dac_settle (the conversion's largest), dac_settle_carry and dac_settle_lsb; each segment's step at V_x against its
code step, dac_step_error; the charge from VREFP over the conversion, dac_vrefp_charge.
"""
import math

from racer import benches as B
from racer import spice
from racer.errors import RacerInputError

AROUND = ()
AROUND_NODE = {}
BENCH_NODE = str.lower                   # every pin on the bench node of its own name
MC_SAMPLE_KEYS = ("dac_dnl", "dac_window", "dac_inl", "dac_gain_error", "dac_monotonic", "c_cc",
                  "plate_error_mid_lsb", "dnl_at", "dnl_signed", "window_at", "window_codes", "inl_at", "inl_signed",
                  "smallest_step", "slope")
BITS, FINE = 12, 4                       # the cell's code pins and its fine bits (cells/racer_dac/sizing.py)
COARSE = 2 ** (BITS - FINE)
UNITS = 2 ** FINE
MIN_BITS = 8                             # the fewest bits a sensor converts with (the envelope's)
SEG_PARTS = ("a", "q", "e")              # a settle segment's reads of V_x: at t_settle, at three quarters, at its end
ALWAYS = ("pl", "cm", "cc", "cl")       # the settle segments of every plan (settle_plan)
EXPECT = {"transfer": tuple(f"t{t:03d}" for t in range(COARSE + 1)) + tuple(f"p{j:02d}" for j in range(UNITS))
          + tuple(f"c{j:02d}" for j in range(UNITS)) + ("c_total", "i_refp_op"),
          "settle": tuple(f"{n}_{x}" for n in ALWAYS for x in SEG_PARTS) + ("q_refp", "i_refp", "x_reset")}
PLATE_TOL_LSB = 0.05     # the op's plates at mid-scale against the taps the routing gives them, in LSB: what the
                         # routed transfer leaves out (the trees' junction leakage through the switches that are on:
                         # 0.027 LSB at ss_hot for the example, 1e-6 to 3e-6 LSB at tt and ff_cold) stays a twentieth of the
                         # window row's limit
SETTLED_SHARE = 0.25     # a settle segment's last quarter bit may move V_x by at most this share of the settle rows'
                         # limit (a quarter of the comparator resolution): its end is then a settled reference (the
                         # rows add the tail to the error; the solver's own noise there is 0.7 uV at most, seen at tt)
SIZES_KEYS = ("cell", "cells", "inputs", "options")


def check_sizes(sizes, where):
    missing = [k for k in SIZES_KEYS if k not in sizes]
    if missing or "racer_core" not in sizes.get("cells", {}) or not isinstance(sizes["cell"].get("figures"), dict):
        raise RacerInputError(f"{where}: not a racer sizes.json with the DAC and racer_core (no "
                              f"{', '.join(missing) or 'figures'}; rewrite it with `racer size`)")


def values(sizes):
    """The bench's own lines: C_C's units on the DAC's outputs, racer_core's C_S and C_R units, C_P, the code
    pins held low, the prints of the taps and plates."""
    unit = sizes["cell"]["devices"]["unit_cc"]
    core = sizes["cells"]["racer_core"]["devices"]
    cc = [f"VU{j} u{j} uc{j} 0\nXCC{j} uc{j} vx cap_cmim w={B.fmt(unit['w'])} l={B.fmt(unit['l'])} m=1"
          for j in range(UNITS)]
    sr = [f"X{name.upper()}{i} {plate} vx cap_cmim w={B.fmt(core[name]['w'])} l={B.fmt(core[name]['l'])} m=1"
          for name, plate in (("unit_cs", "ps"), ("unit_cr", "pr")) for i in range(int(core[name]["n"]))]
    plates = [f"let p{j:02d} = v(u{j})" for j in range(UNITS)]
    plates += ["print " + " ".join(f"p{j:02d}" for j in range(i, i + 8)) + " >> meas.txt" for i in (0, 8)]
    return {"cc_units": "\n".join(cc), "cs_cr_units": "\n".join(sr), "c_p": B.fmt(sizes["inputs"]["c_p"]),
            "code_low": "\n".join(f"VD{n} d{n} 0 0" for n in range(BITS)), "plate_prints": "\n".join(plates)}


def _tap_prints(router):
    """The prints of the string's taps t000 .. t256 in the string's order as the netlist chains its units (the
    Router's chain: a schematic's T<k>, an extracted view's n<k>); the pins by the bench's own nodes."""
    pins = {0: "vrefn", COARSE // 2: "vcm", COARSE: "vrefp"}
    taps = [f"let t{t:03d} = v({pins.get(t, 'xdut.' + net)})" for t, net in enumerate(router.chain)]
    taps += ["print " + " ".join(f"t{t:03d}" for t in range(i, min(i + 10, COARSE + 1))) + " >> meas.txt"
             for i in range(0, COARSE + 1, 10)]
    return "\n".join(taps)


def cond_values(cond, sizes=None):
    f = B.fmt(cond["ac_freq"])
    caps = [f"let c{j:02d} = abs(imag(i(vu{j}))) / (2 * pi * {f})" for j in range(UNITS)]
    caps += ["print " + " ".join(f"c{j:02d}" for j in range(i, i + 8)) + " >> meas.txt" for i in (0, 8)]
    router = (cond.get("read_off") or {}).get("dac_router")
    return {"ac_freq": f, "cap_prints": "\n".join(caps),
            "nodesets": _nodesets(router, cond) if router is not None else "* no routing read off the netlist",
            "tap_prints": _tap_prints(router) if router is not None else "* no string read off the netlist",
            **_settle_values(cond, sizes)}


def settle_plan(bits, target, whole=True):
    """[(name, code of the reading)] of the settle bench's segments: the plate step at mid-scale ('pl'), one trial a
    bit MSB first towards `target` as the SAR searches (b<pin>: the DAC pin of the bit tried), then mid - 1 ('cm'),
    mid ('cc': the mid-scale carry) and mid + 1 ('cl': one LSB). Not `whole` (the spec's settle_conversion 0: a
    sensor's form), the conversion's first two trials only: mid-scale, then the largest step (mid + 2^(bits - 2))."""
    mid = 2 ** (bits - 1)
    out, kept = [("pl", mid)], 0
    if not whole:
        return out + [(f"b{BITS - 2}", mid | 2 ** (bits - 2)), ("cm", mid - 1), ("cc", mid), ("cl", mid + 1)]
    for r in range(bits - 1, -1, -1):
        trial = kept | (1 << r)
        out.append((f"b{r + BITS - bits}", trial))
        if trial <= target:
            kept = trial
    return out + [("cm", mid - 1), ("cc", mid), ("cl", mid + 1)]


def settle_target(sizes):
    """The conversion the settle bench plays: mid-scale plus the sizing's reading (its codes)."""
    bits = int(sizes["inputs"]["bits"])
    return 2 ** (bits - 1) + int(sizes["cell"]["figures"]["reading_codes"])


def _settle_values(cond, sizes):
    """The settle bench's code waveforms and reads (cond: the spec's conditions at the corner)."""
    if sizes is None or "t_bit" not in cond:
        return {}
    bits = int(sizes["inputs"]["bits"])
    per = 2 ** (BITS - bits)
    plan = settle_plan(bits, settle_target(sizes), bool(cond["settle_conversion"]))
    t0, tb, e, vdd = cond["t_reset"], cond["t_bit"], cond["edge"], cond["vdd"]
    starts = [t0 + i * tb for i in range(len(plan))]
    codes = [c * per for _, c in plan]
    fmt = B.fmt
    mid = f"pwl(0 {fmt(vdd)} {fmt(t0)} {fmt(vdd)} {fmt(t0 + e)} 0)"
    lines = []
    for n in range(BITS):
        pts, lv = [(0.0, 0)], 0
        for t, c in zip(starts, codes):
            b = (c >> n) & 1
            if b != lv:
                pts += [(t, lv), (t + e, b)]
                lv = b
        lines.append(f"VD{n} d{n} 0 pwl(" + " ".join(f"{fmt(t)} {fmt(vdd * v)}" for t, v in pts) + ")")
    meas = []
    for (name, _), t in zip(plan, starts):
        for part, dt in zip(SEG_PARTS, (cond["t_settle"], 0.75 * tb, tb - e)):
            meas.append(f"meas tran {name}_{part} find ex at={fmt(t + dt)}")
    names = [f"{n}_{x}" for n, _ in plan for x in SEG_PARTS]
    meas += ["print " + " ".join(names[i:i + 9]) + " >> meas.txt" for i in range(0, len(names), 9)]
    return {"mid_pwl": mid, "code_pwl": "\n".join(lines), "settle_meas": "\n".join(meas),
            "settle_tstop": fmt(starts[-1] + tb), "t_quiet": fmt(t0 / 2),
            "t_charge": fmt(min(t0 + (bits + 1) * tb, starts[-1] + tb)),    # the conversion (a whole plan's)
            "settle_tstep": fmt(cond["settle_tstep"]), "settle_reltol": fmt(cond["settle_reltol"]),
            "settle_trtol": fmt(cond["settle_trtol"]), "settle_abstol": fmt(cond["settle_abstol"]),
            "r_vx": fmt(cond["r_vx"])}


def _nodesets(router, cond, code=None):
    """.nodeset lines of the internal nets the switch levels decide at mid-scale (MID high), or at a DAC code
    (MID low) when `code` is given, at the corner's levels: a start for the operating point. From a cold start
    ngspice steps gmin for 15 to 420 s (the string's OSDI resistors stop Newton); from these it converges directly
    (13 s). A wrong start would only slow it."""
    lo, hi = cond["v_cm"] - cond["v_ref"], cond["v_cm"] + cond["v_ref"]
    pins = set(router.pin.values())
    items = []
    at = router.levels(0, mid=True) if code is None else router.levels(code)
    for net, v in sorted(at.items()):
        if net in pins:
            continue
        x = cond["vdd"] * v if not isinstance(v, tuple) else lo + (hi - lo) * v[1] / COARSE
        items.append(f"v(xdut.{net})={B.fmt(x)}")
    return "\n".join(".nodeset " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


# ------------------------------------------------------------------------------- the routing, switch-level

class RoutingError(RacerInputError):
    """A code the netlist's switches do not route (a unit on no tap, two sources joined): bad input where a netlist is
    read by itself, a failing check where a bench's figures meet it."""


class Router:
    """The DAC netlist read as switches: for a code, the tap each unit output joins.

    Nets are the subckt's own (its pins by their contract names). Sources: VDD (1), VSS (0), the code pins
    and MID (their levels), and the string's taps, each by its place on the string (the string one chain from
    VREFN, tap 0, to VREFP, tap COARSE, VCM its middle: `chain`, the nets whose levels the deck prints; a
    schematic names them T<k>, an extracted view n<k>). A MOS conducts
    when its gate is at a level that turns it on (nmos 1, pmos 0). Each round joins the nets over the switches
    that conduct; a group with one source takes its level, a group with two is a short (an error); the rounds
    end when no gate learns a level."""

    def __init__(self, blocks, ports, cell):
        idx, nets = spice.device_block(blocks, ports, cell)
        self.pin = nets
        self.mos, res = [], []
        for ln in blocks[idx]:
            inst = spice.Instance.parse(ln)
            if not inst.tokens or inst.kind != "X":
                continue
            model = (inst.model or "").lower()
            n = [x.lower() for x in inst.nodes]
            if model in ("sg13_hv_nmos", "sg13_hv_pmos") and len(n) == 4:
                self.mos.append((model[-4], n[0], n[1], n[2]))           # (n|p, d, g, s)
            elif model == "rppd" and len(n) == 3:
                res.append((n[0], n[1]))
            elif model == "cap_cmim" and len(n) == 2:
                continue                    # a capacitor joins nothing at DC: no part of the routing
            else:
                raise RacerInputError(f"{cell} netlist: '{ln[:80]}' is neither an hv MOS, an rppd unit nor a cmim")
        # a tap by its place on the string, as the deck prints it (t<k>: the chain's k-th net): a unit's plate sits
        # at the level of the net it joins, wherever that net lies on the string
        self.chain = self._chain(res, nets, cell)
        self.taps = {net: k for k, net in enumerate(self.chain)}
        # every net a switch joins: each takes its group's level whatever the terminal order. A group's root in the
        # union below (the last terminal joined) is in no parent's keys: the schematic writes a driver 'out in VSS',
        # its root the source; the extracted view 'VSS in out', its root the output, which must still be listed
        self.nets = {x for _, d, _, s in self.mos for x in (d, s)}

    @staticmethod
    def _chain(res, nets, cell):
        """The rppd chain from VREFN to VREFP, VCM its middle: [its nets in order], or one line of error."""
        nxt = {}
        for a, b in res:
            nxt.setdefault(a, []).append(b)
            nxt.setdefault(b, []).append(a)
        lo, hi, mid = nets["vrefn"], nets["vrefp"], nets["vcm"]
        order, prev, cur = [lo], None, lo
        while cur != hi:
            step = [x for x in nxt.get(cur, []) if x != prev]
            if len(step) != 1:
                raise RacerInputError(f"{cell} netlist: the rppd string is not one chain from VREFN to VREFP "
                                      f"(at net {cur}: {len(step)} ways on)")
            prev, cur = cur, step[0]
            order.append(cur)
        if len(order) != COARSE + 1 or len(res) != COARSE or order[COARSE // 2] != mid:
            raise RacerInputError(f"{cell} netlist: a string of {len(order) - 1} units (middle {order[len(order) // 2]}),"
                                  f" not {COARSE} with VCM in the middle")
        return order

    def route(self, code, mid=False):
        """[the tap index of U0 .. U15] at a DAC code (MID high when `mid`); each code routed once (the netlist is
        the same at every corner and Monte Carlo sample of a run)."""
        key = (code, bool(mid))
        memo = self.__dict__.setdefault("_routes", {})
        if key not in memo:
            memo[key] = self._route(code, mid)
        return list(memo[key])

    def _route(self, code, mid):
        value = self.levels(code, mid)
        out = []
        for j in range(UNITS):
            v = value.get(self.pin[f"u{j}"])
            if not (isinstance(v, tuple) and v[0] == "tap"):
                raise RoutingError(f"code {code}: output U{j} joins no tap (it reads {v!r})")
            out.append(v[1])
        return out

    def levels(self, code, mid=False):
        """{net: 0 | 1 | ("tap", index)} of every net the switch levels decide at a DAC code (MID high when
        `mid`): a net no switch that is on joins to a source is left out."""
        level = {self.pin["vdd"]: 1, self.pin["vss"]: 0, self.pin["mid"]: int(mid)}
        for n in range(BITS):
            level[self.pin[f"d{n}"]] = (code >> n) & 1
        value = dict(level)
        for _ in range(64):
            parent = {}

            def find(x):
                while parent.get(x, x) != x:
                    parent[x] = parent.get(parent[x], parent[x])
                    x = parent[x]
                return x
            for kind, d, g, s in self.mos:
                lv = value.get(g)
                if lv is not None and lv == (1 if kind == "n" else 0):
                    ra, rb = find(d), find(s)
                    if ra != rb:
                        parent[ra] = rb
            groups = {}
            for net in self.nets | set(level) | set(self.taps):
                groups.setdefault(find(net), []).append(net)
            new = dict(level)
            for members in groups.values():
                src = {("level", level[m]) for m in members if m in level} | \
                      {("tap", self.taps[m]) for m in members if m in self.taps}
                if len(src) > 1:
                    raise RoutingError(f"code {code}: a short between {sorted(src)} through the switches that are "
                                          f"on (nets {sorted(members)[:4]} ...)")
                if src:
                    kind, v = next(iter(src))
                    for m in members:
                        new[m] = v if kind == "level" else ("tap", v)
            if new == value:
                break
            value = new
        else:
            raise RacerInputError(f"code {code}: the switch levels did not settle in 64 rounds")
        return value


def netlist_values(blocks, ports, cell):
    """Read off the DUT netlist: the Router (no template value: figures() takes it from the conditions)."""
    return {"dac_router": Router(blocks, ports, cell)}


# ----------------------------------------------------------------------------------------- figures

def code_set(bits, window, every=False):
    """The transfer's codes of the reading: every code within `window` of mid-scale and the coarse carries (the
    short form); `every` code of the reading (the long form)."""
    top, mid = 2 ** bits - 1, 2 ** (bits - 1)
    if every:
        return list(range(top + 1))
    codes = set(range(max(0, mid - window), min(top, mid + window) + 1))
    step = 2 ** (bits - FINE)
    for k in range(1, UNITS):
        codes |= {k * step - 1, k * step}
    return sorted(codes)


def transfer(router, taps, caps, bits, window, every=False):
    """{code: V} at every code of the set: the units' taps weighted by their capacitance."""
    per = 2 ** (BITS - bits)
    total = sum(caps)
    out = {}
    for c in code_set(bits, window, every):
        route = router.route(c * per)
        out[c] = sum(cj * taps[t] for cj, t in zip(caps, route)) / total
    return out


def rows_of(v, lsb, bits, window):
    """The rows and their detail from {code: V}, lsb_v in volts."""
    mid = 2 ** (bits - 1)
    codes = sorted(v)
    x = {c: (v[c] - v[mid]) / lsb for c in codes}
    steps = [(c, x[c + 1] - x[c]) for c in codes if c + 1 in x]
    dnl = [(c, s - 1) for c, s in steps]
    inl = {c: x[c] - (c - mid) for c in codes}
    win = [c for c in codes if abs(c - mid) <= window]
    up, down, at_up, at_down = 0.0, 0.0, None, None          # the largest error of each sign between two codes
    for i, c1 in enumerate(win):
        for c2 in win[i + 1:]:
            if c2 - c1 > window:
                break
            e = inl[c2] - inl[c1]
            if e > up:
                up, at_up = e, (c1, c2)
            if -e > down:
                down, at_down = -e, (c1, c2)
    worst_w, at_w = (up, at_up) if up >= down else (down, at_down)
    n = len(codes)
    mc, mx = sum(codes) / n, sum(x.values()) / n
    slope = sum((c - mc) * (x[c] - mx) for c in codes) / sum((c - mc) ** 2 for c in codes)
    worst_dnl = max(dnl, key=lambda p: abs(p[1]))
    worst_inl = max(inl.items(), key=lambda p: abs(p[1]))
    values = {"dac_dnl": abs(worst_dnl[1]), "dac_monotonic": 1.0 if all(s > 0 for _, s in steps) else 0.0,
              "dac_inl": abs(worst_inl[1]), "dac_window": worst_w, "dac_gain_error": slope - 1}
    detail = {"codes": len(codes), "dnl_at": worst_dnl[0], "dnl_signed": worst_dnl[1], "inl_at": worst_inl[0],
              "inl_signed": worst_inl[1], "window_at": at_w, "window_codes": window, "slope": slope,
              "smallest_step": min(s for _, s in steps), "largest_step": max(s for _, s in steps),
              "dnl_lo": min(d for _, d in dnl), "dnl_hi": max(d for _, d in dnl),
              "inl_lo": min(inl.values()), "inl_hi": max(inl.values()), "window_up": up, "window_down": down}
    return values, detail


def figures(runs, cond, sizes):
    """Every figure of one corner from the measures of the benches that ran (SI units; the transfer's rows in
    LSB, the settle bench's in volts at V_x and coulombs)."""
    out = {}
    whole = bool(cond.get("settle_conversion", 1))
    if "transfer" in runs:
        out.update(_transfer_figures(runs["transfer"], cond, sizes))
    if "settle" in runs:
        out.update(settle_figures(runs["settle"], sizes, whole))
    if "transfer" in runs and "settle_segments" in out:
        out.update(step_figures(out, sizes, whole))
    return out


def step_figures(f, sizes, whole=True):
    """dac_step_error: each settle segment's step at V_x (from the previous segment's end, the first from the reset)
    against its code step (one LSB a code of the reading, through C_C / C_total from the transfer's AC), in LSB: a
    DAC that does not take its code in time, or takes another, shows here. The string's taps sit within their INL
    of the ideal (dac_inl: at most 0.03 LSB at a corner), which the comparison leaves in."""
    seg = f["settle_segments"]
    bits = int(sizes["inputs"]["bits"])
    plan = settle_plan(bits, settle_target(sizes), whole)
    scale = f["lsb_v"] * f["delta"]                    # one LSB at V_x
    prev_code, prev_end = 2 ** (bits - 1), f["settle_x_reset"]     # the reset: MID high, mid-scale
    errors = {}
    for name, code in plan:
        errors[name] = (seg[name]["end"] - prev_end) / scale - (code - prev_code)
        prev_code, prev_end = code, seg[name]["end"]
    worst = max(errors, key=lambda n: abs(errors[n]))
    return {"dac_step_error": abs(errors[worst]), "step_error_at": worst, "step_error_signed": errors[worst],
            "step_errors": errors}


def _transfer_figures(t, cond, sizes):
    router = (cond.get("read_off") or {}).get("dac_router")
    if router is None:
        raise RacerInputError("racer_dac figures: the conditions carry no routing read off the netlist")
    bits = int(sizes["inputs"]["bits"])
    window = int(sizes["cell"]["figures"]["window_codes"])
    taps = [t[f"t{i:03d}"] for i in range(COARSE + 1)]
    caps = [t[f"c{j:02d}"] for j in range(UNITS)]
    lsb = 2 * cond["v_ref"] / 2 ** bits
    c_cc = sum(caps)
    out = dict(lsb_v=lsb, v_ref=cond["v_ref"], c_cc=c_cc, c_total=t["c_total"], delta=c_cc / t["c_total"],
               vx_per_lsb=lsb * c_cc / t["c_total"], i_refp_op=t["i_refp_op"],
               tap_step_min=min(b - a for a, b in zip(taps, taps[1:])), taps=taps, caps=caps)
    try:
        v = transfer(router, taps, caps, bits, window, bool(cond.get("every_code")))
        mid_route = router.route(0, mid=True)
    except RoutingError as e:             # the circuit does not route a code: its rows fail (exit 1), not the input
        return dict(out, routing_problem=str(e))
    values, detail = rows_of(v, lsb, bits, window)
    plate_err = max(abs(t[f"p{j:02d}"] - taps[r]) for j, r in enumerate(mid_route))
    return dict(out, **values, **detail, plate_error_mid=plate_err, plate_error_mid_lsb=plate_err / lsb,
                transfer={str(c): v[c] for c in sorted(v)})


def settle_figures(m, sizes, whole=True):
    """The settle bench's figures from its measures m: each segment's error at t_settle against its end (V at V_x)
    and how much its last quarter bit still moved (the tail); a segment's bound is the two magnitudes added (the end
    lies within about the tail of the settled value while the decay is quick beside a quarter bit, which check_figures
    holds). The rows: dac_settle (the largest bound of the conversion's segments: the plate step and every bit's
    trial; not `whole`, the plate step and the largest trial), dac_settle_carry (the mid-scale carry's),
    dac_settle_lsb (one LSB's), dac_vrefp_charge (the charge drawn from VREFP over the conversion: a whole plan's
    only). A read the run lacks fails the run (settle_problem)."""
    bits = int(sizes["inputs"]["bits"])
    plan = settle_plan(bits, settle_target(sizes), whole)
    missing = [f"{n}_{x}" for n, _ in plan for x in SEG_PARTS if f"{n}_{x}" not in m]
    missing += [k for k in ("q_refp", "i_refp", "x_reset") if k not in m]
    if missing:
        return {"settle_problem": f"the settle run lacks {', '.join(missing[:4])}"}
    seg, prev = {}, None
    for name, code in plan:
        end = m[f"{name}_e"]
        err, tail = m[f"{name}_a"] - end, m[f"{name}_q"] - end
        seg[name] = {"code": code, "error": err, "tail": tail, "end": end, "bound": abs(err) + abs(tail),
                     "step": None if prev is None else end - prev}
        prev = end
    conv = [n for n, _ in plan[:-3]]                   # the conversion's segments (the carry and the LSB apart)
    worst = max(conv, key=lambda n: seg[n]["bound"])
    tail = max(seg, key=lambda n: abs(seg[n]["tail"]))
    return {"dac_settle": seg[worst]["bound"], "dac_settle_carry": seg["cc"]["bound"],
            "dac_settle_lsb": seg["cl"]["bound"], **({"dac_vrefp_charge": m["q_refp"]} if whole else {}),
            "settle_at": worst, "settle_signed": seg[worst]["error"], "settle_segments": seg,
            "settle_tail": abs(seg[tail]["tail"]), "settle_tail_at": tail,
            "settle_quarter_res": sizes["comparator_resolution"] / 4, "i_refp": m["i_refp"], "settle_x_reset": m["x_reset"],
            "settle_target": settle_target(sizes)}


mc_figures = figures     # a Monte Carlo sample runs the transfer alone (the spec's Monte Carlo rows)


def check_figures(f):
    """Problems that make the figures untrustworthy."""
    out = []
    if "routing_problem" in f:
        out.append(f"the netlist's switches do not route the transfer: {f['routing_problem']}")
    elif "c_cc" in f or "plate_error_mid_lsb" in f or not f:        # the transfer's figures (or none at all)
        if not f.get("plate_error_mid_lsb", math.inf) <= PLATE_TOL_LSB:
            out.append(f"the op's plates at mid-scale sit {f.get('plate_error_mid_lsb', math.inf):.3g} LSB from the taps "
                       f"the netlist's routing gives them (more than {PLATE_TOL_LSB:g}): the routed transfer does not "
                       "read the circuit")
    if "settle_problem" in f:
        out.append(f["settle_problem"])
    if "dac_settle" in f:
        bound = SETTLED_SHARE * f.get("settle_quarter_res", math.nan)
        if not f.get("settle_tail", math.inf) <= bound:
            out.append(f"the settle bench's segment {f.get('settle_tail_at')} still moved {f.get('settle_tail', math.inf):.3g} "
                       f"V at V_x in its last quarter bit (more than {bound:.3g} V, {SETTLED_SHARE:g} of the rows' limit): "
                       "its end is no settled reference")
    return out


def one_line(name, f):
    parts = []
    if "dac_dnl" in f:
        parts.append(f"DNL {f['dac_dnl']:.3g} LSB at {f['dnl_at']}, INL {f['dac_inl']:.3g} LSB, window "
                     f"{f['dac_window']:.3g} LSB, gain error {f['dac_gain_error']:.3g}; {f['codes']} codes, C_C "
                     f"{f['c_cc'] * 1e15:.4g} fF of C_total {f['c_total'] * 1e15:.4g} fF")
    if "dac_settle" in f:
        parts.append(f"settling {f['dac_settle'] * 1e6:.3g} uV at {f['settle_at']} (carry "
                     f"{f['dac_settle_carry'] * 1e6:.3g}, LSB {f['dac_settle_lsb'] * 1e6:.3g}; a quarter resolution "
                     f"{f['settle_quarter_res'] * 1e6:.3g} uV), VREFP {f.get('dac_vrefp_charge', math.nan) * 1e12:.4g} pC a conversion")
    return f"{name}: " + "; ".join(parts)


MC_ROWS = {"dac_dnl_mc": "dac_dnl", "dac_window_mc": "dac_window", "dac_inl_mc": "dac_inl"}


def monte_carlo(samples, spec):
    """(values of the Monte Carlo rows, detail, problems) from the samples' transfer figures: the worst DNL, window
    error and INL over the samples (the largest), the gain error farthest from zero (signed), and monotonic only
    when every sample is."""
    values, detail, problems = {}, {"samples": samples}, []
    got = [x for x in samples if all(k in x for k in MC_SAMPLE_KEYS)]
    if len(got) != len(samples):
        problems.append(f"Monte Carlo: {len(samples) - len(got)} sample(s) lack the transfer's figures")
    if not got:
        return values, detail, problems
    if len(got) > 1 and len({x["c_cc"] for x in got}) == 1 and len({x["dac_window"] for x in got}) == 1:
        problems.append("Monte Carlo: C_C and the window error are the same in every sample: the mismatch is not drawn")
    for row, key in MC_ROWS.items():
        at = max(got, key=lambda x: x[key])
        values[row] = at[key]
        detail[f"{row}_sample"] = at["sample"]
    g = max(got, key=lambda x: abs(x["dac_gain_error"]))
    values["dac_gain_error_mc"] = g["dac_gain_error"]
    values["dac_monotonic_mc"] = min(x["dac_monotonic"] for x in got)
    detail.update(gain_error_lo=min(x["dac_gain_error"] for x in got), gain_error_hi=max(x["dac_gain_error"] for x in got),
                  dnl_least=min(x["dac_dnl"] for x in got), window_least=min(x["dac_window"] for x in got))
    return values, detail, problems
