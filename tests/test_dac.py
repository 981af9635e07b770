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
    return {"base": base, "net": net, "blocks": blocks, "ports": ports,
            "sizes": json.loads((base / "sizing" / "sizes.json").read_text())}


@pytest.fixture(scope="module")
def router(built):
    return FIG.Router(built["blocks"], built["ports"], CELL)


def test_netlist_follows_the_sizing(built):
    dev = built["sizes"]["cells"][CELL]["devices"]
    text = built["net"].read_text().splitlines()
    res = [ln.split() for ln in text if ln.startswith("XR")]
    assert len(res) == dev["runit"]["n"] == 256
    assert all(f"w={dev['runit']['w']:.4g}" in r and f"l={dev['runit']['l']:.4g}" in r for r in res)
    sw = [ln for ln in text if ln.startswith(("XMNE", "XMNO", "XMNU"))]
    assert sw and all(f"w={dev['sw']['wn'] * 1e6:.4g}u" in ln for ln in sw)


def test_each_code_routes_its_units_to_taps_k_and_k_plus_1(router):
    for code in (0, 15, 16, 17, 2047, 2048, 2049, 2063, 2064, 4080, 4095, 1234, 3333):
        k, f = code >> 4, code & 15
        assert router.route(code) == [k + 1 if j < f else k for j in range(16)], code
    assert router.route(1234, mid=True) == [128] * 16           # MID holds mid-scale whatever the code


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
    with pytest.raises(RacerInputError, match="neither an hv MOS nor an rppd"):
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


def test_a_cell_without_a_layout_travels_its_netlist_only():
    """racer_dac has no layout.py yet (issue 20): its sign-off steps are its netlist and its benches."""
    cell = cells.get(CELL)
    assert not cell.has("layout") and cell.steps() == ["netlist"]
    assert cells.get("racer_core").steps()[:2] == ["netlist", "layout"]


def test_the_routed_transfer_check_passes_at_its_bound_and_fails_just_past():
    """check_figures: the op's plates at mid-scale within PLATE_TOL_LSB of the routed taps pass, a part in a
    million past fails, and a figure that is missing (the check cannot run) fails."""
    import math
    tol = FIG.PLATE_TOL_LSB
    assert FIG.check_figures({"plate_error_mid_lsb": tol}) == []
    assert FIG.check_figures({"plate_error_mid_lsb": tol * (1 + 1e-6)})
    assert FIG.check_figures({"plate_error_mid_lsb": math.nan})
    assert FIG.check_figures({})
