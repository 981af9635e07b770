"""racer_dac at schematic level: its netlist follows the sizing, the switch-level routing its transfer bench
reads off the netlist (cells/racer_dac/benches/figures.py's Router) gives each code's taps and refuses a
netlist it cannot read, and the transfer's rows are computed as their docstring says (min and max in both
orders)."""
import json

import pytest

from racer import benches as B
from racer import cells
from racer.errors import RacerInputError

CELL = "racer_dac"
FIG = cells.get(CELL).figures


@pytest.fixture(scope="module")
def built(signoff):
    base = signoff["build"]
    net = base / CELL / "netlist" / f"{CELL}.spice"
    blocks, ports = B.read_dut(net, CELL)
    sizes = json.loads((base / "sizing" / "sizes.json").read_text())
    sizes["cell"] = sizes["cells"][CELL]                   # as racer sim hands a cell its sizing
    return {"base": base, "net": net, "blocks": blocks, "ports": ports, "sizes": sizes}


@pytest.fixture(scope="module")
def router(built):
    return FIG.Router(built["blocks"], built["ports"], CELL)


def test_netlist_follows_the_sizing(built):
    dev = built["sizes"]["cells"][CELL]["devices"]
    text = built["net"].read_text().splitlines()
    res = [ln.split() for ln in text if ln.startswith("XR")]
    assert len(res) == dev["runit"]["n"] == 256
    assert all(f"w={dev['runit']['w']:.4g}" in r and f"l={dev['runit']['l']:.4g}" in r for r in res)
    sw = [ln for ln in text if ln.startswith(("XMNE", "XMNO", "XMNSW"))]
    assert sw and all(f"w={dev['sw']['wn'] * 1e6:.4g}u" in ln for ln in sw)
    usw = [ln for ln in text if ln.startswith("XMNU")]
    assert len(usw) == 32 and all(f"w={dev['usw']['wn'] * 1e6:.4g}u" in ln for ln in usw)
    drv = [ln for ln in text if ln.startswith(("XMND", "XMPD")) and ln.split()[0][-1] in "AB"]
    assert len(drv) == 48 and all(f"ng={dev['drv']['ngn' if ln.startswith('XMN') else 'ngp']}" in ln for ln in drv)


def test_each_code_routes_its_units_to_taps_k_and_k_plus_1(router):
    for code in (0, 15, 16, 17, 2047, 2048, 2049, 2063, 2064, 4080, 4095, 1234, 3333):
        k, f = code >> 4, code & 15
        assert router.route(code) == [k + 1 if j < f else k for j in range(16)], code
    assert router.route(1234, mid=True) == [128] * 16           # MID holds mid-scale whatever the code


def test_the_routing_does_not_hang_on_a_terminal_order(built, router):
    """Every MOS written source first (as kpex writes its extracted netlist, 'VSS in out' for a driver) routes as the
    schematic does; a Router that listed a group's nets from the union's keys alone left a driver's output undecided
    there and U0 joined no tap."""
    blocks, ports = built["blocks"], built["ports"]
    idx = next(i for i, b in enumerate(blocks) if b and b[0].lower().startswith(".subckt racer_dac"))
    swapped = [list(b) for b in blocks]

    def flip(ln):
        t = ln.split()
        if len(t) > 5 and t[5].lower() in ("sg13_hv_nmos", "sg13_hv_pmos"):
            t[1], t[3] = t[3], t[1]
        return " ".join(t)
    swapped[idx] = [flip(ln) for ln in swapped[idx]]
    assert swapped[idx] != blocks[idx]
    r = FIG.Router(swapped, ports, CELL)
    for code in (0, 255, 2047, 2048, 3072, 4095):
        assert r.route(code) == router.route(code), code
    assert r.route(1234, mid=True) == [128] * 16
    # the extracted view's string is named by kpex (n<k>): its taps by their place on the chain
    renamed = [[ln.replace(" T77 ", " n9 ") for ln in b] for b in blocks]
    r = FIG.Router(renamed, ports, CELL)
    assert r.chain[77] == "n9" and r.route(77 * 16 + 3)[:3] == [78, 78, 78]


def test_a_short_or_an_unread_device_is_one_line(built):
    blocks, ports = built["blocks"], built["ports"]
    idx = next(i for i, b in enumerate(blocks) if b and b[0].lower().startswith(".subckt racer_dac"))
    short = [list(b) for b in blocks]
    short[idx].insert(1, "XMNSHORT T1 VDD T2 VSS sg13_hv_nmos w=1u l=0.45u")     # two taps joined: a short
    r = FIG.Router(short, ports, CELL)
    with pytest.raises(RacerInputError, match="a short between"):
        r.route(0)
    odd = [list(b) for b in blocks]
    odd[idx].insert(1, "XQ T1 T2 foo")
    with pytest.raises(RacerInputError, match="neither an hv MOS, an rppd unit nor a cmim"):
        FIG.Router(odd, ports, CELL)
    cut = [list(b) for b in blocks]
    cut[idx] = [ln for ln in cut[idx] if not ln.startswith("XR200 ")]
    with pytest.raises(RacerInputError, match="not one chain"):
        FIG.Router(cut, ports, CELL)


def _line(step_lsb, codes, mid=8):
    """{code: V} with lsb 1: every step 1 but the one after `step_lsb[0]`, which is step_lsb[1]."""
    v, x = {}, 0.0
    for c in codes:
        v[c] = x
        x += step_lsb[1] if c == step_lsb[0] else 1.0
    base = v[mid]
    return {c: x - base for c, x in v.items()}


@pytest.mark.parametrize("at, step", [(5, 1.6), (5, 0.3), (11, 1.6), (11, 0.3)])
def test_the_rows_take_the_worst_of_either_sign(at, step):
    """A DNL of +0.6 or -0.7 at code 5 or 11 (either side of mid-scale 8): each row reads the worst of both
    signs, and a planted min for max would not."""
    codes = list(range(0, 17))
    v = _line((at, step), codes)
    vals, det = FIG.rows_of(v, 1.0, 4, 8)
    assert vals["dac_dnl"] == pytest.approx(abs(step - 1)) and max(abs(det["dnl_lo"]), abs(det["dnl_hi"])) == vals["dac_dnl"]
    assert min(abs(det["dnl_lo"]), abs(det["dnl_hi"])) < vals["dac_dnl"]
    assert vals["dac_window"] == pytest.approx(abs(step - 1)) == max(det["window_up"], det["window_down"])
    assert vals["dac_inl"] == pytest.approx(abs(step - 1))
    assert vals["dac_monotonic"] == 1.0
    v2 = _line((at, -0.2), codes)
    assert FIG.rows_of(v2, 1.0, 4, 8)[0]["dac_monotonic"] == 0.0


def test_the_gain_row_reads_the_slope_either_way():
    codes = list(range(0, 17))
    for g in (1.01, 0.99, -1.0):
        v = {c: g * (c - 8) for c in codes}
        assert FIG.rows_of(v, 1.0, 4, 8)[0]["dac_gain_error"] == pytest.approx(g - 1)


def test_the_laid_out_cell_travels_every_layout_step():
    """racer_dac has its layout.py (issue 20): its sign-off steps are its netlist, its layout and the checks of
    the layout its rows name (DRC and LVS; its extraction is not in the sign-off yet: no row of it names racer pex)."""
    cell = cells.get(CELL)
    assert cell.has("layout") and cell.steps() == ["netlist", "layout", "drc", "lvs"]
    assert cells.get("racer_core").steps() == ["netlist", "layout", "drc", "lvs", "pex"]


def test_the_routed_transfer_check_passes_at_its_bound_and_fails_just_past():
    """check_figures: the op's plates at mid-scale within PLATE_TOL_LSB of the routed taps pass, a part in a
    million past fails, and a figure that is missing (the check cannot run) fails."""
    import math
    tol = FIG.PLATE_TOL_LSB
    assert FIG.check_figures({"plate_error_mid_lsb": tol}) == []
    assert FIG.check_figures({"plate_error_mid_lsb": tol * (1 + 1e-6)})
    assert FIG.check_figures({"plate_error_mid_lsb": math.nan})
    assert FIG.check_figures({})


# ------------------------------------------------------------------------------------------ the settle bench

def test_the_settle_plan_is_a_sar_conversion_then_the_carry_and_one_lsb():
    """One trial a bit MSB first towards the target (a trial kept when it is at most the target), named by the DAC
    pin of the bit tried; a sensor of fewer bits tries the top pins only."""
    plan = FIG.settle_plan(12, 2048 + 61)
    assert plan[0] == ("pl", 2048) and plan[-3:] == [("cm", 2047), ("cc", 2048), ("cl", 2049)]
    trials = plan[1:13]
    assert [n for n, _ in trials] == [f"b{k}" for k in range(11, -1, -1)]
    assert [c for _, c in trials][:4] == [2048, 3072, 2560, 2304]      # kept, too high, too high, too high
    kept = 0
    for (_, c), k in zip(trials, range(11, -1, -1)):
        assert c == kept | (1 << k)
        kept = c if c <= 2109 else kept
    assert kept == 2109
    short = FIG.settle_plan(12, 2048 + 61, whole=False)       # a sensor's form: the largest step, carry, LSB
    assert short == [("pl", 2048), ("b10", 3072), ("cm", 2047), ("cc", 2048), ("cl", 2049)]
    assert FIG.settle_plan(10, 512 + 20, whole=False)[1] == ("b10", 768)
    small = FIG.settle_plan(8, 128 + 4)
    assert [n for n, _ in small[1:9]] == [f"b{k}" for k in range(11, 3, -1)] and small[-2] == ("cc", 128)


def _settle_measures(plan, err=None, tail=None):
    m = {"q_refp": 1e-10, "i_refp": 1e-5, "x_reset": 0.0}
    for i, (n, c) in enumerate(plan):
        m[f"{n}_e"] = 1e-4 * c
        m[f"{n}_a"] = m[f"{n}_e"] + (err or {}).get(n, 0.0)
        m[f"{n}_q"] = m[f"{n}_e"] + (tail or {}).get(n, 0.0)
    return m


@pytest.mark.parametrize("first, second", [("b10", "b3"), ("b3", "b10")])
def test_the_settle_row_is_the_largest_bound_of_the_conversion_either_order(built, first, second):
    """dac_settle takes the conversion segment with the largest |error| + |tail|, whichever comes first; the carry's
    and one LSB's segments are rows of their own and do not enter it; a planted min for max would read the smaller."""
    sizes = built["sizes"]
    plan = FIG.settle_plan(12, FIG.settle_target(sizes))
    m = _settle_measures(plan, err={first: 5e-6, second: -2e-6, "cc": 9e-6}, tail={first: 1e-6, second: 0.5e-6})
    f = FIG.settle_figures(m, sizes)
    assert f["dac_settle"] == pytest.approx(6e-6) and f["settle_at"] == first
    assert min(x["bound"] for n, x in f["settle_segments"].items() if n in (first, second)) == pytest.approx(2.5e-6)
    assert f["dac_settle_carry"] == pytest.approx(9e-6) and f["dac_settle_lsb"] == 0.0


def test_the_settled_end_check_passes_at_its_bound_and_fails_just_past(built):
    sizes = built["sizes"]
    plan = FIG.settle_plan(12, FIG.settle_target(sizes))
    bound = FIG.SETTLED_SHARE * sizes["comparator_resolution"] / 4
    for tail, bad in ((bound, False), (-bound, False), (bound * (1 + 1e-6), True), (-bound * (1 + 1e-6), True)):
        m = dict(_settle_measures(plan), b7_e=0.0, b7_a=0.0, b7_q=tail)     # the tail exactly (no rounding)
        assert bool(FIG.check_figures(FIG.settle_figures(m, sizes))) == bad, tail
    lacking = FIG.settle_figures({k: v for k, v in _settle_measures(plan).items() if k != "b0_a"}, sizes)
    assert "dac_settle" not in lacking and any("lacks b0_a" in p for p in FIG.check_figures(lacking))


def test_the_step_row_reads_a_code_not_taken(built):
    """dac_step_error: a segment whose V_x did not move (its code not taken) errs by its whole code step, and the
    next one by the same the other way; the largest of either sign is the row."""
    sizes = built["sizes"]
    plan = FIG.settle_plan(12, FIG.settle_target(sizes))
    lsb, delta = 1e-3, 0.1
    m = {"q_refp": 1e-10, "i_refp": 1e-5, "x_reset": 0.0}
    for n, c in plan:
        m[f"{n}_e"] = m[f"{n}_a"] = m[f"{n}_q"] = (c - 2048) * lsb * delta
    base = {"lsb_v": lsb, "delta": delta}
    good = FIG.step_figures(dict(base, **FIG.settle_figures(m, sizes)), sizes)
    assert good["dac_step_error"] == pytest.approx(0, abs=1e-9)
    stuck = dict(m, b10_e=m["b11_e"])                       # bit 10's trial not taken: V_x stays
    bad = FIG.step_figures(dict(base, **FIG.settle_figures(stuck, sizes)), sizes)
    assert bad["dac_step_error"] == pytest.approx(1024)
    assert bad["step_errors"]["b10"] == pytest.approx(-1024) and bad["step_errors"]["b9"] == pytest.approx(1024)
    half = dict(m, b10_e=m["b10_e"] - 0.5 * 1024 * lsb * delta)    # a smaller miss of the same sign elsewhere
    assert FIG.step_figures(dict(base, **FIG.settle_figures(half, sizes)), sizes)["dac_step_error"] == pytest.approx(512)


# ------------------------------------------------------------------------------------------ the Monte Carlo

def _sample(k, **kw):
    base = {"sample": k, "dac_dnl": 0.01, "dac_window": 0.2, "dac_inl": 0.3, "dac_gain_error": 1e-4,
            "dac_monotonic": 1.0, "c_cc": 2e-13 * (1 + k * 1e-3), "plate_error_mid_lsb": 0.0, "dnl_at": 2048,
            "dnl_signed": 0.01, "window_at": [2000, 2100], "window_codes": 205, "inl_at": 1900, "inl_signed": 0.3,
            "smallest_step": 0.99, "slope": 1.0001}
    return dict(base, **kw)


@pytest.mark.parametrize("order", [0, 1])
def test_the_monte_carlo_rows_take_the_worst_sample_either_order(order):
    """Worst DNL, window and INL are the largest over the samples; the gain error the one farthest from zero, with
    its sign; monotonic only when every sample is. In both orders of unequal samples."""
    a = _sample(0, dac_dnl=0.3, dac_window=0.1, dac_inl=0.9, dac_gain_error=-3e-3, dac_monotonic=1.0)
    b = _sample(1, dac_dnl=0.1, dac_window=0.7, dac_inl=0.2, dac_gain_error=2e-3, dac_monotonic=0.0)
    samples = [a, b] if order == 0 else [b, a]
    v, d, problems = FIG.monte_carlo(samples, None)
    assert not problems
    assert v["dac_dnl_mc"] == 0.3 and v["dac_window_mc"] == 0.7 and v["dac_inl_mc"] == 0.9
    assert v["dac_gain_error_mc"] == -3e-3 and v["dac_monotonic_mc"] == 0.0
    assert d["dnl_least"] == 0.1 and d["window_least"] == 0.1


def test_a_monte_carlo_without_a_draw_or_a_figure_is_a_problem():
    same = [_sample(0, c_cc=2e-13), _sample(1, c_cc=2e-13)]
    assert any("not drawn" in p for p in FIG.monte_carlo(same, None)[2])
    lacking = [_sample(0), {k: v for k, v in _sample(1).items() if k != "dac_window"}]
    assert any("lack" in p for p in FIG.monte_carlo(lacking, None)[2])


def test_the_long_form_routes_every_code():
    assert FIG.code_set(8, 20, every=True) == list(range(256))
    short = FIG.code_set(12, 205)
    assert 2048 - 205 in short and 2048 + 205 in short and 2048 - 206 not in short and 255 in short and 256 in short
