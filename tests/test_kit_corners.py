"""racer/kit_corners.json, the kit's device facts at every corner of the library: re-measured with ngspice
(every corner, about 10 s of CPU) it holds (1 %, thresholds 2 mV); the figures agree with methods that do
not share their code (a swapped sense, a factor 2 or a swapped corner shows): among them the rppd's sheet,
heads and capacitance against the kit's own model values, and the transmission gate's capacitance against
a measurement made outside racer.corners, each check passing at its tolerance and failing just past it;
racer.kit.corner_facts refuses a missing, foreign or stale table (its MOS, cap or res section, temperature)
in one line."""
import json
import math

import pytest

from racer import corners, kit
from racer.errors import RacerInputError

VOLTS = ("vth_n", "vth_p", "vt_sat_n", "vt_sat_p", "vgs_gm")
EXACT = ("mos", "cap", "res", "temp_c", "vdd", "v_cm")


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    return corners.measure(kit.DEFAULT_KIT, folder=tmp_path_factory.mktemp("kit_corners"))


@pytest.fixture(scope="module")
def table():
    return json.loads(kit.CORNER_TABLE.read_text())


def test_table_holds_every_library_corner_and_figure(table):
    names = [c["name"] for c in corners.library_corners()]
    assert list(table["corners"]) == names
    for t in table["corners"].values():
        assert set(corners.FIGURES) <= set(t)
    assert set(table["header"]["figures"]) == set(corners.FIGURES)


def test_remeasured_figures_match_the_table(fresh, table):
    assert fresh["header"]["gm_w"] == pytest.approx(table["header"]["gm_w"], rel=0.01)
    bad = []
    for name, t in table["corners"].items():
        got = fresh["corners"][name]
        for k, v in t.items():
            if k in EXACT:
                ok = got[k] == v
            elif k in VOLTS:
                ok = abs(got[k] - v) <= 2e-3
            else:
                ok = got[k] == pytest.approx(v, rel=0.01)
            if not ok:
                bad.append(f"{name} {k}: table {v}, measured {got[k]}")
    assert not bad, "; ".join(bad)


def test_transmission_gate_is_its_two_devices(fresh):
    for name, t in fresh["corners"].items():
        parts = t["g_n_per_w"] + corners.TG_WP_OVER_WN * t["g_p_per_w"]
        assert t["g_tg_per_wn"] == pytest.approx(parts, rel=0.02), name


def test_the_pmos_at_three_quarters_conducts_more_than_at_v_cm(fresh):
    """g_p_hi_per_w: the same pmos with its terminals at three quarters of VDD has more overdrive than at V_cm (a
    swapped sense or bias would read below it), and follows the p corner: fast p (sf) above tt above slow p (fs)."""
    c = fresh["corners"]
    for name, t in c.items():
        assert 1.5 < t["g_p_hi_per_w"] / t["g_p_per_w"] < 6, name
    assert c["sf"]["g_p_hi_per_w"] > c["tt"]["g_p_hi_per_w"] > c["fs"]["g_p_hi_per_w"]


def test_s3_on_resistance_at_ss_hot_is_the_toolchain_notes(fresh):
    # toolchain.md: S3 (n 0.85 um, p 1.7 um) measured 6.03 kOhm at ss_hot, about 2x its tt value
    g = fresh["corners"]
    r = 1 / (0.85e-6 * g["ss_hot"]["g_tg_per_wn"])
    assert r == pytest.approx(6.03e3, rel=0.02)
    assert g["tt"]["g_tg_per_wn"] / g["ss_hot"]["g_tg_per_wn"] == pytest.approx(2, rel=0.1)


def test_slowest_and_fastest_corners(fresh):
    g = {n: t["g_tg_per_wn"] for n, t in fresh["corners"].items()}
    assert min(g, key=g.get) == "ss_hot" and max(g, key=g.get) == "ff_cold"
    c = fresh["corners"]
    # sf is slow n, fast p: each device alone tells which side is which
    assert c["sf"]["g_n_per_w"] < c["tt"]["g_n_per_w"] < c["fs"]["g_n_per_w"]
    assert c["sf"]["g_p_per_w"] > c["tt"]["g_p_per_w"] > c["fs"]["g_p_per_w"]
    assert c["ss_cold"]["vth_n"] > c["ff_cold"]["vth_n"] and c["ss_hot"]["vth_p"] > c["ff_hot"]["vth_p"]


def test_kp_and_thresholds_predict_the_gm(fresh):
    t = fresh["corners"]["tt"]
    w, l, i = fresh["header"]["gm_w"], corners.GM_L, corners.GM_ID
    assert t["gm_n_at_gmid5"] / i == pytest.approx(corners.GM_GMID, rel=0.01)
    assert math.sqrt(2 * t["kp_n"] * w / l * i) == pytest.approx(t["gm_n_at_gmid5"], rel=0.2)
    assert 2 * i / (t["vgs_gm"] - t["vt_sat_n"]) == pytest.approx(t["gm_n_at_gmid5"], rel=0.2)
    for n, c in fresh["corners"].items():
        assert 0.3 < c["vt_sat_n"] < c["vth_n"] < 1.2 and 0.3 < c["vt_sat_p"] < c["vth_p"] < 1.2, n
        assert 2 < c["kp_n"] / c["kp_p"] < 8, n               # electrons are the faster carriers
        assert 10e6 < c["ro_p_va_per_l"] < 200e6, n


def test_cmim_factor_is_the_cap_sections_area_scale(fresh):
    f = kit.FACTS[kit.DEFAULT_KIT]
    w, l = corners.CAP_W, corners.CAP_L
    tt = fresh["corners"]["tt"]
    assert tt["c_cmim"] == pytest.approx(f["cmim_ca"] * w * l + f["cmim_cp"] * 2 * (w + l), rel=0.01)
    scale = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}       # cornerCAP.lib: bcs the lower
    for n, c in fresh["corners"].items():
        assert c["cmim_factor"] == pytest.approx(scale[c["cap"]], abs=0.005), n


# ------------------------------------------------------------------------------ rppd and tg capacitance

# The kit's rppd model values as its files hold them, typed here (a hand figure, no code shared with racer.corners):
# cornerRES.lib's rsh_rppd per res section; resistors_mod.lib's res_rppd model (r3_cmc) tc1 and tc2 about
# ngspice's nominal 27 C, and its rppd subckt: rzspec (Ohm m, each contact head), lhead, and cax (F/um2)
# and cpx (F/um) on each of its two ends, of area (l + lhead) w / 2 and perimeter l + lhead + w (um).
RSH_RPPD = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
TC1, TC2, TNOM = 170e-6, 0.4e-6, 27.0
RZSPEC, LHEAD_UM, CAX, CPX = 35e-6, 0.86, 90e-18, 25e-18
REL_KIT = 0.01
# Measured at tt outside racer.corners (the figures given with the request for these figures): the transmission
# gate of nmos 1 um and pmos 2 um, one terminal's capacitance on and off.
TG_HAND = {"c_tg_on": 3.42e-15, "c_tg_off": 1.45e-15}


def rppd_by_hand(c):
    """What the kit's model values give at corner `c` (a table row): the sheet at its res section and
    temperature, the heads (at 27 C only: their temperature law is the simulator's), each unit's capacitance."""
    dt = c["temp_c"] - TNOM
    out = {"r_rppd_sq": RSH_RPPD[c["res"]] * (1 + TC1 * dt + TC2 * dt * dt)}
    if dt == 0:
        out["r_rppd_head"] = 2 * RZSPEC
    for k, (w, l) in enumerate(corners.RPPD_C_UNITS):
        w_um, l_um = w * 1e6, l * 1e6
        out[f"c_unit_{k}"] = 2 * (CAX * (l_um + LHEAD_UM) * w_um / 2 + CPX * (l_um + LHEAD_UM + w_um))
    return out


def rppd_figures(c):
    """The table row's rppd figures as rppd_by_hand gives them: each capacitance unit's from the two coefficients."""
    out = {k: c[k] for k in ("r_rppd_sq", "r_rppd_head")}
    for k, (w, l) in enumerate(corners.RPPD_C_UNITS):
        out[f"c_unit_{k}"] = c["c_rppd_area"] * w * l + c["c_rppd_perim"] * 2 * (w + l)
    return out


def apart(got, want, rel):
    """['key: got, want'] for every key of `want` whose `got` lies farther than rel from it (the edge inclusive,
    to a part in 1e9: its rounding)."""
    return [f"{k}: {got[k]:.6g}, expected {w:.6g}" for k, w in want.items()
            if not abs(got[k] - w) <= rel * abs(w) * (1 + 1e-9)]


def tg_off_above_on(table):
    """[corner] where the gate's capacitance off is not below its capacitance on (the channel adds to it)."""
    return [n for n, c in table.items() if not c["c_tg_off_per_w"] < c["c_tg_on_per_w"]]


def tg_caps(c):
    """The table row's gate capacitances of the TG devices (nmos 1 um, pmos 2 um), on and off."""
    w = (1 + corners.TG_WP_OVER_WN) * corners.TG_WN
    return {"c_tg_on": c["c_tg_on_per_w"] * w, "c_tg_off": c["c_tg_off_per_w"] * w}


def test_rppd_figures_are_the_kits_model_values(fresh):
    """The sheet follows the corner's res section and temperature (a swapped res section is 10 % off, a swapped
    temperature 3 %), the heads are the subckt's two rzspec at 27 C, and the two coefficients give each unit
    the capacitance the subckt's expressions give (a factor 2 on the perimeter shows): within 1 %."""
    bad = [f"{n} {m}" for n, c in fresh["corners"].items() for m in apart(rppd_figures(c), rppd_by_hand(c), REL_KIT)]
    assert not bad, "; ".join(bad)
    assert {c["res"] for c in fresh["corners"].values()} == set(RSH_RPPD)


def test_tg_capacitance_is_the_outside_measurement_and_on_above_off(fresh):
    assert apart(tg_caps(fresh["corners"]["tt"]), TG_HAND, REL_KIT) == []
    assert tg_off_above_on(fresh["corners"]) == []


def test_each_new_check_passes_at_its_tolerance_and_fails_just_past(table):
    """rppd_figures against rppd_by_hand, and the gate's capacitance at tt against TG_HAND: a
    figure planted at the tolerance on either side passes, a part in a million past it fails, alone; the gate
    off planted equal to on fails."""
    cases = [(n, rppd_by_hand(c)) for n, c in table["corners"].items()] + [("tt", TG_HAND)]
    for n, want in cases:
        for k, w in want.items():
            for side in (1, -1):
                edge = {**want, k: w * (1 + side * REL_KIT)}
                past = {**want, k: w * (1 + side * REL_KIT * (1 + 1e-6))}
                assert apart(edge, want, REL_KIT) == [], (n, k, side)
                assert [m.split(":")[0] for m in apart(past, want, REL_KIT)] == [k], (n, k, side)
    for n in table["corners"]:
        equal = {m: dict(c, c_tg_off_per_w=c["c_tg_on_per_w"]) if m == n else c for m, c in table["corners"].items()}
        assert tg_off_above_on(equal) == [n]


# ------------------------------------------------------------------------------------ corner_facts

def test_corner_facts_reads_every_library_corner():
    facts = kit.corner_facts(kit.DEFAULT_KIT)
    assert list(facts) == [c["name"] for c in corners.library_corners()]
    assert set(facts["ss_hot"]) == set(corners.FIGURES)


def _one_line(path, match):
    with pytest.raises(RacerInputError, match=match) as e:
        kit.corner_facts(kit.DEFAULT_KIT, path=path)
    assert "\n" not in str(e.value) and "make kit-corners" in str(e.value)


def test_corner_facts_refuses_a_missing_foreign_short_or_stale_table(tmp_path, table):
    p = tmp_path / "kit_corners.json"
    _one_line(p, "cannot be read")
    p.write_text(json.dumps(dict(table, header=dict(table["header"], kit="other"))))
    _one_line(p, "other's")
    short = dict(table, corners={k: v for k, v in table["corners"].items() if k != "ff_hot"})
    p.write_text(json.dumps(short))
    _one_line(p, "lacks the library's corner ff_hot")
    stale = json.loads(json.dumps(table))
    stale["corners"]["ss_hot"]["temp_c"] = 100.0
    p.write_text(json.dumps(stale))
    _one_line(p, "stale at ss_hot")
    stale["corners"]["ss_hot"]["temp_c"] = 125.0
    stale["corners"]["ss_hot"]["res"] = "res_typ"               # measured at another res section
    p.write_text(json.dumps(stale))
    _one_line(p, "stale at ss_hot")
    stale["corners"]["ss_hot"]["res"] = "res_wcs"
    p.write_text(json.dumps(stale))
    assert kit.corner_facts(kit.DEFAULT_KIT, path=p)["ss_hot"]["r_rppd_sq"] == table["corners"]["ss_hot"]["r_rppd_sq"]
    del stale["corners"]["ss_hot"]["kp_n"]
    p.write_text(json.dumps(stale))
    _one_line(p, "lacks kp_n at ss_hot")
