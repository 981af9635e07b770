"""racer/kit_corners.json, the kit's device facts at every corner of the library: re-measured with ngspice
(every corner, about 10 s of CPU) it holds (1 %, thresholds 2 mV); the figures agree with methods that do
not share their code (a swapped sense, a factor 2 or a swapped corner shows); racer.kit.corner_facts
refuses a missing, foreign or stale table in one line."""
import json
import math

import pytest

from racer import corners, kit
from racer.errors import RacerInputError

VOLTS = ("vth_n", "vth_p", "vt_sat_n", "vt_sat_p", "vgs_gm")
EXACT = ("mos", "cap", "temp_c", "vdd", "v_cm")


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
    del stale["corners"]["ss_hot"]["kp_n"]
    p.write_text(json.dumps(stale))
    _one_line(p, "lacks kp_n at ss_hot")
