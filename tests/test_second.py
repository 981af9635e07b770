"""Every printed figure held by a second measurement at its own corners and views (issue 17 section 3).

The table, tests/cases/second_measurements.yaml, gives each row the spec tables print (check and stretch: every
row a tool measures) one entry: its second method (another bench's record, a deck run here, or a hand figure from
the same corner's model values), the comparison and its tolerance, or `waits:` with what would measure it. Here:
the table holds every printed row once (a new row without an entry fails); every comparison holds on the records of
the sign-off's build ($RACER_BUILD) at every corner and view they were measured; the second never reads the row's
own value (it is taken out of the records before the figure is evaluated: no row is compared with itself); and a
factor of 2, a swapped sign and a best-for-worst planted into a copy of the records each make the comparison fail.

The decks this file runs itself, each at the corners and views of its row (Build's methods say how): S3 alone (the
second of s3_injection, s3_injection_c, eq5_cal_ratio and eq5_vos_gain; a fraction of a second each), the charge
S3 freezes sampled in time (eq10_frozen_noise), the offset deck's finer bisection (threshold_offset, and the worst
sample of threshold_offset_mc), the decision deck on ideal parts (decision_time, kickback_peak), the tnoise deck
with the model's preamp source (noise_frozen_model; about 20 s of one core each), an AC analysis of the gain to the
latch (threshold_offset_sigma), the kit's DRC in flat mode (drc_kit), the DAC's operating points at three codes (the
racer_dac transfer rows), its settle deck's segments again at fine numerics (the settle rows; 1 to 2 min of one core a
corner) and the Monte Carlo's worst samples again with operating points (dac_window_mc, dac_dnl_mc, dac_inl_mc; about a
minute each)."""
import collections
import concurrent.futures
import copy
import functools
import os
import math
import re
import shutil
import statistics
import subprocess
from collections.abc import Mapping
from pathlib import Path

import pytest

from conftest import ROOT, example_sizes
from racer import benches as B
from racer import cells, coverage, expr, paths, spice
from racer import kit as kitmod
from racer import spec as specmod
from racer.errors import RacerInputError

TABLE = ROOT / "tests" / "cases" / "second_measurements.yaml"
KINDS = ("record", "deck", "hand", "waits")
FINE_STEPS = 12          # threshold_offset's second: bisection steps (the bench's 7: a 32 times finer bracket)
FROZEN_SAMPLES = 200     # eq10_frozen_noise's second: q's samples (its sigma within 1 / sqrt(2 n): 5 %)
FROZEN_SEED = 4243       # their trrandom seed (setseed: the sources repeat)
FROZEN_TS = 0.5e-9       # s, the noise source's step: white to 1 GHz, 25 times S3's corner at ff_cold (R_on C_total
                         # 2.8 ns): the held steps lose 1.5 % of q's variance
SETTLE_FINE = {"reltol": 1e-5, "trtol": 7, "tstep": 2e-9}   # the DAC settle rows' second: its transient's
                         # numerics (the sign-off's settle bench runs at reltol 1e-4, trtol 7 and a 5 ns largest step;
                         # the trapezoidal rule's ringing on the plates' decay shrinks with the step)
MC_OPS = {"dac_window_mc": "dac_window", "dac_dnl_mc": "dac_dnl", "dac_inl_mc": "dac_inl"}   # the DAC's Monte
                         # Carlo rows whose worst sample runs again with operating points (mc_ops): the sample's
                         # figure each reads
PLANTS = ("factor_2", "sign", "min_for_max", "flip")
COMPARES = ("ratio", "diff", "equal")
ENTRY_KEYS = {"row", "kind", "second", "figure", "compare", "scale", "plants", "worst_of", "catches", "misses", "why",
              "waits"}
WORST_WORDS = ("worst", "worse", "largest", "slowest", "smallest")   # a row named so is a worst-of figure
COVERAGE_ITEM = "ci/independent_check"
CORE, COMP, DAC = "racer_core", "racer_comp", "racer_dac"   # the cells whose records the names reach (core., ...)
GROUPS = {CORE: "core", COMP: "comp", DAC: "dac"}
SIM_TOOLS = ("racer sim", "racer sim --mc")


# ------------------------------------------------------------------------------------------------ the table

def load_table(path=TABLE):
    t = specmod.read_yaml(path)
    if not isinstance(t, dict) or not isinstance(t.get("rows"), list) or not isinstance(t.get("names"), dict):
        raise RacerInputError(f"{path}: a mapping of names: and rows: (a list of entries)")
    for e in t["rows"]:
        if not isinstance(e, dict) or not isinstance(e.get("row"), str) or "/" not in e["row"]:
            raise RacerInputError(f"{path}: an entry without its row (cell/row): {e!r}"[:160])
    return t


def printed_rows(specs):
    """{cell/row: spec row} of every row the spec tables print with a value: each row a tool measures (check
    and stretch); the brief's binding rows, which nothing measures yet, are out."""
    return {f"{cell}/{r['id']}": r for cell, spec in specs.items() for r in spec["rows"] if r.get("measured_by")}


def held(table, printed):
    """(printed rows with no entry, entries of no printed row, rows with more than one entry)."""
    count = collections.Counter(e["row"] for e in table["rows"])
    return (sorted(set(printed) - set(count)), sorted(set(count) - set(printed)),
            sorted(r for r, n in count.items() if n > 1))


@pytest.fixture(scope="module")
def table():
    return load_table()


ENTRIES = load_table()["rows"]
MEASURED = [e for e in ENTRIES if e["kind"] != "waits"]


@pytest.fixture(scope="module")
def specs():
    sizes = example_sizes()
    return {c: specmod.load(c, sizes=sizes) for c in cells.names()}


def test_every_printed_row_has_exactly_one_entry(table, specs):
    missing, extra, twice = held(table, printed_rows(specs))
    assert missing == [], f"printed rows with no second measurement in {TABLE.name}: {missing}"
    assert extra == [], f"entries of no printed row: {extra}"
    assert twice == [], f"rows with more than one entry: {twice}"


def test_a_new_row_without_an_entry_fails(table, specs):
    """A row added to a spec with no line in the table, a line twice, a line of a row the tables do not print
    (a binding row nothing measures): each is named."""
    printed = printed_rows(specs)
    grown = dict(printed, **{"racer_comp/made_up_row": {"id": "made_up_row", "measured_by": "racer sim"}})
    assert held(table, grown) == (["racer_comp/made_up_row"], [], [])
    t = copy.deepcopy(table)
    t["rows"].append(dict(t["rows"][0]))
    assert held(t, printed) == ([], [], [t["rows"][0]["row"]])
    t = copy.deepcopy(table)
    t["rows"].append({"row": "racer_core/resolution", "kind": "waits", "waits": "the converter"})
    assert held(t, printed) == ([], ["racer_core/resolution"], [])


def test_each_entry_says_its_method_tolerance_and_what_it_catches(table, specs):
    printed = printed_rows(specs)
    for e in table["rows"]:
        rid = e["row"]
        assert set(e) <= ENTRY_KEYS, (rid, set(e) - ENTRY_KEYS)
        assert e.get("kind") in KINDS, rid
        r = printed[rid]
        worst = any(w in r.get("name", "").lower() for w in WORST_WORDS)
        if e["kind"] == "waits":
            assert len(e.get("waits", "")) > 60 and set(e) == {"row", "kind", "waits"}, rid
            continue
        for k in ("second", "figure", "compare", "why"):
            assert e.get(k), (rid, k)
        kinds = set(e["compare"]) - {"floor"}
        assert len(kinds) == 1 and kinds <= set(COMPARES) and ("floor" not in e["compare"] or kinds == {"ratio"}), rid
        if "ratio" in e["compare"]:
            lo, hi = e["compare"]["ratio"]
            assert 0.5 < lo <= 1 <= hi < 2, (rid, "a ratio window that lets a factor of 2 through")
        catches, misses = e.get("catches", []), e.get("misses") or {}
        assert set(catches) <= set(PLANTS) and set(misses) <= set(PLANTS) and not set(catches) & set(misses), rid
        if "flip" not in catches:                    # a figure: a factor 2 and a sign, caught or said why not
            assert {"factor_2", "sign"} <= set(catches) | set(misses), rid
        if worst:                                    # a worst-of figure is checked as the worst
            assert "worst_of" in e and "min_for_max" in catches, (rid, "a worst-of row")
        if "worst_of" in e:
            assert e["worst_of"]["side"] in ("max", "min") and len(e["worst_of"]["of"]) >= 2, rid
        if r.get("unit") == "pass":
            assert e["compare"] == {"equal": True} and catches == ["flip"], rid


def test_the_coverage_item_names_every_row_that_waits(table):
    """ci/independent_check waits naming each waiting row; when none waits, it is proven by this file, or waits for
    another issue only (the Liberty's), its note naming this file's tests."""
    item = coverage.load()["items"][COVERAGE_ITEM]
    waiting = [e["row"] for e in table["rows"] if e["kind"] == "waits"]
    if waiting:
        assert "waits" in item, COVERAGE_ITEM
        for rid in waiting:
            assert rid in item["waits"], (COVERAGE_ITEM, rid)
        named = set(re.findall(r"\b(?:%s)/\w+" % "|".join(cells.names()), item["waits"]))
        assert named == set(waiting), (COVERAGE_ITEM, "names rows that do not wait", named - set(waiting))
    elif "waits" in item:                            # no row waits: what it still waits for is another issue's
        assert "issue 17" not in item["waits"] and not re.search(r"\b(?:%s)/\w+" % "|".join(cells.names()),
                                                                 item["waits"]), (COVERAGE_ITEM, item["waits"])
        assert "tests/test_second.py::" in item.get("note", ""), COVERAGE_ITEM
    else:
        assert any(p.startswith("tests/test_second.py::") for p in item.get("proven", [])), COVERAGE_ITEM


# ------------------------------------------------------------------------------------------ the build's records

class Lazy(Mapping):
    """A group of the figures' names computed on first use (a deck runs only where a figure asks for it)."""

    def __init__(self, **fns):
        self._fns, self._got = fns, {}

    def __getitem__(self, k):
        if k not in self._fns:
            raise KeyError(k)
        if k not in self._got:
            self._got[k] = self._fns[k]()
        return self._got[k]

    def __iter__(self):
        return iter(self._fns)

    def __len__(self):
        return len(self._fns)


def _kit_cmim_mismatch():
    """The kit's cmim mismatch per unit: agauss(1, sigma, ..) scaled by 1 / sqrt(area in um^2)."""
    text = (kitmod.ngspice_models() / "capacitors_mod_mismatch.lib").read_text()
    m = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)", text)
    assert m, "the kit's cmim mismatch (capacitors_mod_mismatch.lib: cap_carea_mm) is not where it was"
    return float(m.group(1))


def _elements(path, cell):
    """(model, nodes, instance, port) of each device line of a cell's netlist, lower case: an xschem netlist's X
    lines, a kpex netlist's, and the kit LVS's extracted netlist (M lines; R lines name rppd after the body); port(n)
    is n for a subcircuit pin, '*' for an internal net."""
    s = spice.read(path).subckt(cell)
    ports = {p.lower() for p in s.pins}

    def port(n):
        return n if n in ports else "*"
    for ln in s.elements:
        i = spice.Instance.parse(ln)
        toks = [t.lower() for t in i.tokens]
        if "rppd" in toks:
            yield kitmod.RPPD, toks[1:4], i, port
            continue
        m = (i.model or "").lower()
        if m in spice.DEVICE_MODELS:
            yield m, [x.lower() for x in i.nodes], i, port


def _devices(path, cell):
    """The devices of a cell's netlist, counted by model, finger width and length (nm) and the ports on their
    terminals (gate, drain and source as a pair, bulk; an internal net is '*'; a cmim by its two plates; an rppd
    by its two heads and its body)."""
    out = collections.Counter()
    for m, n, i, port in _elements(path, cell):
        if m == kitmod.CMIM:
            out[(m, round(i.get("w") * 1e9), round(i.get("l") * 1e9), tuple(sorted(map(port, n))))] += int(i.get("m", 1))
        elif m == kitmod.RPPD:            # its two heads as a pair, its body
            out[(m, round(i.get("w") * 1e9), round(i.get("l") * 1e9), tuple(sorted(map(port, n[:2]))),
                 port(n[2]))] += int(i.get("m", 1))
        else:
            ng = int(i.get("ng", 1))
            d, g, s_, b = n
            out[(m, round(i.get("w") / ng * 1e9), round(i.get("l") * 1e9), port(g), tuple(sorted((port(d), port(s_)))),
                 port(b))] += ng * int(i.get("m", 1))
    return out


def _widths(path, cell):
    """The devices of a cell's netlist as the kit's LVS compares them, parallel fingers merged: the total width (nm)
    of the MOS of each model, length and ports (gate, drain and source as a pair, bulk), and the count of the rppd
    of each size and ports (heads as a pair, body)."""
    out = collections.Counter()
    for m, n, i, port in _elements(path, cell):
        if m == kitmod.RPPD:
            out[(m, round(i.get("w") * 1e9), round(i.get("l") * 1e9), tuple(sorted(map(port, n[:2]))),
                 port(n[2]))] += int(i.get("m", 1))
        elif m in kitmod.MOS:
            d, g, s_, b = n
            out[(m, round(i.get("l") * 1e9), port(g), tuple(sorted((port(d), port(s_)))), port(b))] += \
                round(i.get("w") * 1e9) * int(i.get("m", 1))
    return out


def _two_pole_overshoot(pm_deg):
    """The step overshoot of a unity-feedback loop of two poles with this phase margin (0 when overdamped)."""
    def pm(z):
        return math.degrees(math.atan(2 * z / math.sqrt(math.sqrt(1 + 4 * z ** 4) - 2 * z ** 2)))
    if pm_deg >= pm(1.0):
        return 0.0
    lo, hi = 1e-6, 1.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if pm(mid) < pm_deg else (lo, mid)
    z = (lo + hi) / 2
    return math.exp(-math.pi * z / math.sqrt(1 - z * z))


def _once(method):
    """A Build method's result kept per arguments (its decks run once; a failure is not kept, and runs anew when a
    test reads it)."""
    @functools.wraps(method)
    def once(self, *args):
        key = (method.__name__, *args)
        if key not in self._once:
            self._once[key] = method(self, *args)
        return self._once[key]
    return once


class Build:
    """The sign-off's build: its sizing, specs, records (those that count for the tables), and the decks and
    helper figures the table's entries name."""

    def __init__(self, base, tmp):
        self.base, self.tmp = base, tmp
        self.sizes = paths.load_sizes(base / "sizing" / "sizes.json")
        self.specs = {c: specmod.load(c, sizes=self.sizes) for c in cells.names()}
        self.records = {}
        for c, spec in self.specs.items():
            for rec in specmod.load_records(base / c / "results"):
                if specmod._counts(spec, rec):
                    self.records[(c, rec["row"], rec.get("corner", "-"), rec.get("view", "-"))] = rec
        self.kit = {"cmim_mm": _kit_cmim_mismatch()}
        self._s3 = {}
        self._once = {}

    def points(self, rid):
        cell, row = rid.split("/")
        return sorted((c, v) for (ce, r, c, v) in self.records if (ce, r) == (cell, row))

    def prefetch(self):
        """The decks of their own that the table's figures name, run side by side (one ngspice or klayout a
        worker, as many workers as this process may use cores) before the tests read them one by one; each
        caches its result, a failure shows when a test reads it."""
        jobs = [(self.drc_flat, (c,)) for c in cells.names()]
        jobs += [(self.frozen_tran, p) for p in self.points(f"{CORE}/eq10_frozen_noise")]
        jobs += [(self.fine_threshold, p) for p in self.points(f"{COMP}/threshold_offset")]
        jobs += [(self.fine_worst, (v,)) for c, v in self.points(f"{COMP}/threshold_offset_mc")]
        jobs += [(self.ideal_core_decisions, p) for p in self.points(f"{COMP}/decision_time")]
        jobs += [(self.model_tran, p) for p in self.points(f"{COMP}/noise_frozen_model")]
        jobs += [(self.latch_gain, (v,)) for c, v in self.points(f"{COMP}/threshold_offset_sigma")]
        jobs += [(self.decision_fit, p) for p in self.points(f"{COMP}/noise_decision_model")]
        jobs += [(self.dac_ops, p) for p in self.points(f"{DAC}/dac_dnl")]
        jobs += [(self.settle_fine, p) for p in self.points(f"{DAC}/dac_settle")]
        jobs += [(self.mc_ops, (row, *p)) for row in MC_OPS for p in self.points(f"{DAC}/{row}")]
        cells.get(DAC).figures        # the DAC's figures.py loaded here, once, not by two workers at a time
        workers = max(1, len(os.sched_getaffinity(0)))
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            for fut in [pool.submit(fn, *args) for fn, args in jobs]:
                try:
                    fut.result()
                except Exception:      # the test that reads the figure calls it again and fails with its message
                    pass

    # --- the names of an entry's figure at a corner and view
    def env(self, rid, corner, view, records=None, names=()):
        """The figure's names at (corner, view) over `records` (default the build's): the row's own value is
        left out, and every copy of it in the records' details, so that a figure reading it fails."""
        records = self.records if records is None else records
        cell, row = rid.split("/")

        def group(c):
            out = {}
            for (ce, r, co, vi), rec in records.items():
                if ce == c and co == corner and vi == view:
                    d = {k: v for k, v in (rec.get("detail") or {}).items() if not (ce == cell and k == row)}
                    out[r] = {"value": None if (ce, r) == (cell, row) else rec.get("value"), "detail": d}
            return out
        env = {GROUPS[c]: group(c) for c in GROUPS}
        own = env[GROUPS[cell]].get(row, {"value": None, "detail": {}})
        env.update(detail=own["detail"], sizes=self.sizes, pi=math.pi, kit=self.kit,
                   core_fig=self.sizes["cells"][CORE]["figures"], comp_fig=self.sizes["cells"][COMP]["figures"])
        if corner in self.sizes["corners"]:
            env.update(at=self.sizes["corners"][corner], core_at=self.sizes["cells"][CORE]["corners"][corner],
                       comp_at=self.sizes["cells"][COMP]["corners"][corner])
        pex = records.get((CORE, "pex", "-", "extracted"), {}).get("detail") or {}
        cpl = dict(pex.get("net_coupling_f") or {}, total=pex.get("net_total_f", 0.0))
        env["wire"] = cpl if view == "extracted" else {k: 0.0 for k in cpl}
        if "at" in env:
            for k, ex in names:
                env[k] = expr.evaluate(ex, env, f"{TABLE.name}: names: {k}")
        env["s3"] = Lazy(step=lambda: self.s3_step(corner, view, env, 0.0),
                         step_vos=lambda: self.s3_step(corner, view, env, self.sizes["options"]["vos"]))
        env["mc"] = Lazy(ac_error_mean=lambda: self.mc(env, "ac_error_mean"),
                         reading_lsb=lambda: self.mc(env, "reading_lsb"),
                         tran_mean=lambda: self.mc(env, "tran_mean"), tran_sigma=lambda: self.mc(env, "tran_sigma"))
        env["loop2"] = Lazy(overshoot=lambda: _two_pole_overshoot(env["comp"]["phase_margin"]["value"]))
        env["decide"] = Lazy(right=lambda: self.decide(env))
        env["lvs"] = Lazy(match=lambda: self.lvs_match(cell))
        env["lvs2"] = Lazy(match=lambda: self.lvs_widths(cell))
        env["pexsim"] = Lazy(ok=lambda: self.pex_simulates(cell, records))
        env["own2"] = Lazy(count=lambda: self.own_rules2(cell))
        env["drc2"] = Lazy(count=lambda: self.drc_flat(cell))
        env["dec2"] = Lazy(slowest=lambda: max(self.ideal_core_decisions(corner, view)["delays"]),
                           peak=lambda: max(self.ideal_core_decisions(corner, view)["peaks"]),
                           **{f"d{k}": (lambda k=k: env["detail"]["delays"][k]) for k in range(4)},
                           **{f"p{k}": (lambda k=k: env["detail"]["kick_peaks"][k]) for k in range(5)})
        env["thr2"] = Lazy(threshold=lambda: self.fine_threshold(corner, view)["threshold"],
                           bracket=lambda: self.fine_threshold(corner, view)["bracket"],
                           worst=lambda: abs(self.fine_worst(view)["threshold"]),
                           worst_bracket=lambda: self.fine_worst(view)["bracket"])
        env["glatch"] = Lazy(gain=lambda: self.latch_gain(view))
        env["tnm"] = Lazy(sigma=lambda: self.model_tran(corner, view))
        env["nzd"] = Lazy(fit=lambda: self.decision_fit(corner, view))
        env["dtl"] = Lazy(**{k: (lambda k=k: self.dac_ops(corner, view)[k])
                             for k in ("dnl", "dnl_abs", "gain", "inl", "inl_abs", "window", "monotonic")})
        env["stl2"] = Lazy(worst=lambda: (lambda s: s["segments"][s["worst"]]["bound"])(self.settle_fine(corner, view)),
                           carry=lambda: self.settle_fine(corner, view)["segments"]["cc"]["bound"],
                           lsb=lambda: self.settle_fine(corner, view)["segments"]["cl"]["bound"])
        env["rstep"] = Lazy(worst=lambda: max(abs(x) for x in self.routed_steps(env).values()))
        env["mcop"] = Lazy(**{k[4:]: (lambda r=r: self.mc_ops(r, corner, view)["figure"]) for r, k in MC_OPS.items()})
        env["mch"] = Lazy(gain=lambda: self.mc_hand(env, "gain"), monotonic=lambda: self.mc_hand(env, "monotonic"))
        env["mcs"] = {f"s{x['sample']}": x for x in own["detail"].get("samples") or []
                      if isinstance(x, dict) and "sample" in x}
        env["ktc2"] = Lazy(sigma=lambda: self.frozen_tran(corner, view)["sigma"],
                           r_on=lambda: self.frozen_tran(corner, view)["r_on"])
        return env

    # --- the helper figures
    def s3_step(self, corner, view, env, offset):
        """V_x's step when S3 alone opens: its transmission gate and inverter (sizes.json), the corner's models,
        temperature and supply, VFB an ideal source at V_cm + offset, on the hand's C_total (ctot_h) of the
        corner and view; on the extracted view with kpex's capacitance of S3's two gate nets to V_x."""
        key = (corner, view, offset)
        if key in self._s3:
            return self._s3[key]
        spec = self.specs[CORE]
        ci = B.corner(spec, corner, self.sizes)
        cond = B.conditions(spec, ci, self.sizes)
        t = B.timing(cond)
        d = self.sizes["cells"][CORE]["devices"]
        s3, inv = d["s3"], d["inv"]
        extra = []
        if view == "extracted":
            net = spice.read(self.base / CORE / "pex" / f"{CORE}_pex.spice").subckt(CORE)
            cpl = {k.lower(): v for k, v in env["wire"].items()}
            for ln in net.elements:
                i = spice.Instance.parse(ln)
                if (i.model or "").lower() in kitmod.MOS and {i.nodes[0].lower(), i.nodes[2].lower()} == {"vx", "vfb"}:
                    node = "s3" if "nmos" in i.model.lower() else "s3b"
                    extra.append(f"CG{len(extra)} vx {node} {B.fmt(cpl[i.nodes[1].lower()])}")
            assert len(extra) == 2, f"S3's two devices between VX and VFB in the extracted netlist: {extra}"
        f = B.fmt
        deck = "\n".join([
            f"* S3 alone: racer_core's S3 at corner {corner}, view {view}, VFB at V_cm + {f(offset)}",
            f".lib cornerMOShv.lib {ci['mos']}", f".temp {f(ci['temp'])}", f".options reltol={f(cond['reltol'])}",
            f"VDD vdd 0 {f(ci['vdd'])}", f"VFB vfb 0 {f(cond['v_cm'] + offset)}",
            f"VS3 s3 0 pwl(0 {f(ci['vdd'])} {f(t['t1'])} {f(ci['vdd'])} {f(t['t1e'])} 0)",
            f"XMN vx s3 vfb 0 sg13_hv_nmos w={f(s3['wn'])} l={f(s3['ln'])}",
            f"XMP vfb s3b vx vdd sg13_hv_pmos w={f(s3['wp'])} l={f(s3['lp'])}",
            f"XIN s3b s3 0 0 sg13_hv_nmos w={f(inv['wn'])} l={f(inv['ln'])}",
            f"XIP s3b s3 vdd vdd sg13_hv_pmos w={f(inv['wp'])} l={f(inv['lp'])}",
            f"CX vx 0 {f(env['ctot_h'])}", *extra,
            ".control", f"tran {f(t['tstep'])} {f(t['t2'] + t['tstep'])}", "let d = v(vx) - v(vfb)",
            f"meas tran a find d at={f(t['t1'])}", f"meas tran b find d at={f(t['t2'])}", "let step = b - a",
            "print step > out.txt", ".endc", ".end", ""])
        run = self.tmp / f"s3_{corner}_{view}_{len(self._s3)}"
        m = re.search(r"step\s*=\s*(\S+)", self._ngspice(run, deck))
        assert m, f"S3 alone did not run at {corner} {view}: {run}"
        self._s3[key] = float(m.group(1))
        return self._s3[key]

    def mc(self, env, what):
        """racer_core: each sample's reading error with eq. (1) over its AC caps in place of its transient
        reading (mean), and the mean reading in LSB; racer_comp: the mean and sigma of each sample's transient
        preamp offset."""
        if what in ("ac_error_mean", "reading_lsb"):
            s = env["core"]["mc_error_mean"]["detail"]["samples"] if "mc_error_mean" in env["core"] else \
                env["core"]["mc_error_sigma"]["detail"]["samples"]
            ratio = self.sizes["c_c"] / self.sizes["c_s_drawn"]
            if what == "reading_lsb":
                return statistics.fmean(x["reading_dc"] / x["lsb_c"] for x in s)
            return statistics.fmean((x["true_dc"] * ratio * x["c_s"] / x["c_c"] - x["true_dc"]) / x["lsb_c"] for x in s)
        s = next(r["detail"]["samples"] for r in env["comp"].values() if "samples" in r["detail"])
        tr = [x["preamp_offset_transient"] for x in s]
        return statistics.fmean(tr) if what == "tran_mean" else statistics.stdev(tr)

    def decide(self, env):
        """1 when the offset bench's threshold puts each of the decision bench's four small steps (V_x before
        CLK rises, against its level at AZ's fall) on the side its expected bit says, else 0."""
        d, thr = env["detail"], env["comp"]["threshold_offset"]["value"]
        return float(all((x - thr > 0) == bool(bit) for x, bit in zip(d["vx_steps"], d["expected_dout"][1:])))

    @_once
    def lvs_match(self, cell):
        a = _devices(self.base / cell / "netlist" / f"{cell}.spice", cell)
        b = _devices(self.base / cell / "pex" / f"{cell}_pex.spice", cell)
        return float(a == b and sum(a.values()) > 0)

    def lvs_widths(self, cell):
        """1 when the devices the kit's LVS extracted from the layout (its run folder's *_extracted.cir) equal the
        schematic's, counted by RACER (_widths: total MOS width and rppd count per model, size and ports)."""
        a = _widths(self.base / cell / "netlist" / f"{cell}.spice", cell)
        b = _widths(self.base / cell / "lvs" / cell / f"{cell}_extracted.cir", cell)
        return float(a == b and sum(a.values()) > 0)

    @_once
    def own_rules2(self, cell):
        """RACER's layout rules counted a second way (tests/layout_rules2.py) on the sign-off's GDS and its lvsdb."""
        import layout_rules2
        gds = self.base / cell / "layout" / f"{cell}.gds"
        lvsdb = self.base / cell / "lvs" / cell / f"{cell}.lvsdb"
        return float(layout_rules2.count(gds, cell, lvsdb, self.specs[cell]["layout_rules"]))

    def _ngspice(self, run, deck, dut=None):
        """Run `deck` in a new folder `run` (beside a copy of the netlist `dut`, as dut.spice, if given); the
        text of the out.txt it writes."""
        if run.exists():                       # a run that failed in prefetch() runs again, anew
            shutil.rmtree(run)
        run.mkdir(parents=True)
        if dut is not None:
            (run / "dut.spice").write_text(dut.read_text())
        (run / "deck.spice").write_text(deck)
        (run / ".spiceinit").write_text(kitmod.spiceinit_text())
        p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run, capture_output=True, text=True,
                           env=kitmod.tool_env(), stdin=subprocess.DEVNULL)
        (run / "ngspice.log").write_text(p.stdout + p.stderr)
        out = run / "out.txt"
        assert out.is_file(), f"ngspice wrote no out.txt in {run} (exit {p.returncode})"
        return out.read_text()

    @_once
    def frozen_tran(self, corner, view):
        """The charge S3 freezes on V_x, sampled in the time domain (eq10_frozen_noise's second): racer_core's eq10
        deck of the sign-off at the corner (its netlist, corner, plates and charge probe q), S3 closed, with S3's
        channel noise as a white current source across it (trrandom, fixed seed) of 4kT / R_on, R_on measured in
        the same netlist by a DC operating point (V_x held, VFB 1 mV apart); q sampled FROZEN_SAMPLES times, four
        time constants R_on C_total apart (the hand's C_total at the corner), after five to settle. The bench's
        .noise integrates q's spectrum with S3 closed: the same variance, read in the frequency domain. The plate
        switches' noise reaches q through S3 only, (C_R / C_total)^2 R_12 / R_3 of kT C_total: left out (0.2 %).
        Returns {sigma: q's rms over the samples, V at V_x; r_on: Ohm}."""
        src = self.base / CORE / "bench" / f"eq10_{corner}_{view}"
        text = (src / "deck.spice").read_text()
        head = text[: text.index(".control")]
        vfb = re.search(r"^VFB vfb 0 dc (\S+) ac 1$", head, re.M)
        assert vfb, f"{src}: no 'VFB vfb 0 dc V ac 1' line"
        v = float(vfb.group(1))
        temp = float(re.search(r"^\.temp (\S+)$", head, re.M).group(1))
        c_total = self.env(f"{CORE}/eq10_frozen_noise", corner, view, names=self.names)["ctot_h"]
        f = B.fmt
        base = self.tmp / f"ktc2_{corner}_{view}"
        # R_on: V_x held at VFB's level, then VFB 1 mV above it: S3's current
        op = head.replace(vfb.group(0), f"VFB vfb 0 dc {f(v)}\nVXD vx 0 dc {f(v)}")
        op += "\n".join([".control", "op", "print i(vfb) > out.txt", f"alter vfb dc = {f(v + 1e-3)}", "op",
                          "print i(vfb) >> out.txt", ".endc", ".end", ""])
        got = [float(x) for x in re.findall(r"i\(vfb\)\s*=\s*(\S+)", self._ngspice(base / "op", op, src / "dut.spice"))]
        assert len(got) == 2 and got[1] != got[0], f"S3's R_on at {corner}: {got}"
        r_on = 1e-3 / abs(got[1] - got[0])
        ts, n = FROZEN_TS, FROZEN_SAMPLES
        g = math.sqrt(4 * 1.380649e-23 * (temp + 273.15) / r_on / (2 * ts))
        tau = r_on * c_total
        at = [5 * tau + k * 4 * tau for k in range(n)]      # 4 tau apart: successive samples correlate by e^-4, 2 %
        deck = head + "\n".join([
            "* S3's channel noise, 4kT/R_on one-sided, from trrandom steps of ts: sigma = sqrt(S / (2 ts))",
            f"BNS vx vfb i = v(nu) * {f(g)}", f"VNU nu 0 dc 0 trrandom(2 {f(ts)} {f(ts / 2.1)} 1 0)",
            ".control", f"setseed {FROZEN_SEED}", "option reltol=1e-4", f"tran {f(ts)} {f(at[-1] + ts)}",
            *[f"meas tran q{k:03d} find v(q) at={f(t)}" for k, t in enumerate(at)],
            *["print " + " ".join(f"q{k:03d}" for k in range(i, min(i + 10, n))) + " >> out.txt" for i in range(0, n, 10)],
            ".endc", ".end", ""])
        qs = [float(x) for x in re.findall(r"q\d{3}\s*=\s*(\S+)", self._ngspice(base / "tran", deck, src / "dut.spice"))]
        assert len(qs) == n, f"the frozen-charge transient gave {len(qs)} of {n} samples at {corner}: {base / 'tran'}"
        return {"sigma": statistics.stdev(qs), "r_on": r_on}

    @_once
    def ideal_core_decisions(self, corner, view):
        """The four small decisions timed again with racer_core replaced by ideal parts (decision_time's second):
        the sign-off's decision deck at the corner and view (the comparator's netlist of that view, its clock, AZ,
        preset and DAC steps), its racer_core instance taken out and V_x made of the hand's capacitors at the
        corner and view (C_C from the DAC node, the rest of C_total to ground beside C_P) and S3 an ideal switch
        of the sizing's on-resistance there. Returns {delays: the four CLK-to-DOUT delays, s; peaks: the five bits'
        peak kicks at V_x, V, as the bench measures them (|V_x - x_k| from CLK's rise through its fall)}."""
        src = self.base / COMP / "sim" / f"decision_{corner}_{view}"
        text = (src / "deck.spice").read_text()
        core = re.findall(r"^XCORE (vx vdac (\w+) .*) racer_core$", text, re.M)
        assert len(core) == 1, f"{src}: the racer_core instance (XCORE vx vdac VFB ...) not found once"
        env = self.env(f"{COMP}/decision_time", corner, view, names=self.names)
        f = B.fmt
        r_on = env["core_at"]["s3_r_on"]
        vdd = float(re.search(r"^VDD vdd 0 (\S+)$", text, re.M).group(1))
        ideal = "\n".join([
            "* racer_core taken out (a deck of test_second.py): V_x on the hand's capacitors, S3 an ideal switch",
            f"CCC vx vdac {f(env['cc_h'])}", f"CREST vx 0 {f(env['ctot_h'] - self.sizes['inputs']['c_p'] - env['cc_h'])}",
            f"SW3 vx {core[0][1]} s3 0 sw3", f".model sw3 sw vt={f(vdd / 2)} vh=0.1 ron={f(r_on)} roff=1e12"])
        deck = re.sub(r"^XCORE .* racer_core$", lambda m: ideal, text, flags=re.M)
        for line in ("print td2 td3 td4 td5", "print p1 p2 p3 p4 p5 tail5"):
            assert deck.count(f"\n{line} >> meas.txt\n") == 1, f"{src}: '{line}' not found once"
            deck = deck.replace(f"\n{line} >> meas.txt\n", f"\n{line} >> out.txt\n")
        out = self._ngspice(self.tmp / f"dec2_{corner}_{view}", deck, src / "dut.spice")
        got = dict((k, float(v)) for k, v in re.findall(r"^(td[2-5]|p[1-5])\s*=\s*(\S+)", out, re.M))
        want = [f"td{k}" for k in range(2, 6)] + [f"p{k}" for k in range(1, 6)]
        assert sorted(got) == sorted(want), f"the ideal-core decisions at {corner} {view}: {out[:300]}"
        return {"delays": [got[f"td{k}"] for k in range(2, 6)], "peaks": [got[f"p{k}"] for k in range(1, 6)]}

    @_once
    def latch_gain(self, view):
        """The gain from V_x to the latch's inputs as the comparator decides (threshold_offset_sigma's second): the
        sign-off's noise deck at tt on `view` (its netlists; V_x held at the preamp's threshold at DC by its
        inductor from VFB, open above a few Hz) with S3 open, AZ low and CLK low, the four offset-storage nodes
        held at VCM at DC by 1 TOhm each (their AZ switches are off: open at any frequency that matters), an AC
        analysis at 100 kHz from the comparator's VCM input (the deck's VNIN, ac 1). The storage nodes are the
        terminals of the AZ-gated switches that are not VCM; the latch's inputs are the two of them that gate the
        pair standing on the CLK-gated tail, at either of its terminals (an extracted device may name its drain
        first). They are found from the netlist's devices, so the extracted view's numbered nets are found as the
        schematic's named ones. Returns |v(K1) - v(K2)| per volt at the input."""
        src = self.base / COMP / "sim" / f"noise_tt_{view}"
        text = (src / "deck.spice").read_text()
        head = text[: text.index(".control")]
        for old in ("VS3 s3 0 dc ", "VAZ az 0 "):
            assert len(re.findall(rf"^{old}\S+$", head, re.M)) == 1, f"{src}: '{old}...' not found once"
            head = re.sub(rf"^{old}\S+$", old + "0", head, flags=re.M)
        assert re.search(r"^VNIN vcmd vcm dc 0 ac 1$", head, re.M), f"{src}: no 'VNIN vcmd vcm dc 0 ac 1'"
        assert re.search(r"^VCLK clk 0 0$", head, re.M), f"{src}: CLK is not held low"
        dut = (src / "dut.spice").read_text()
        nmos = [[n.upper() for n in i.nodes] for i in spice.read(src / "dut.spice").subckt(COMP).instances()
                if (i.model or "").lower() == "sg13_hv_nmos"]
        m = re.search(r"^\.subckt racer_comp .*?^\.ends", dut, re.M | re.S | re.I)
        assert m, f"{src}/dut.spice: no .subckt racer_comp"
        store = sorted({(s_ if d == "VCM" else d) for d, g, s_, b in nmos if g == "AZ"})
        assert len(store) == 4, f"{src}: the AZ switches' storage nodes are {store}, not four"
        tails = {(d if s_ == "VSS" else s_) for d, g, s_, b in nmos if g == "CLK" and "VSS" in (d, s_)}
        latch = sorted({g for d, g, s_, b in nmos if tails & {d, s_} and g in store})   # drain or source on the tail
        assert len(tails) == 1 and len(latch) == 2, f"{src}: the latch's inputs are {latch} (tails {tails})"
        hold = "".join(f"RHOLD{i} {n} VCM 1e12\n" for i, n in enumerate(store))
        held = self.tmp / f"glatch_{view}_dut.spice"
        held.write_text(dut[: m.end() - len(".ends")] + hold + dut[m.end() - len(".ends"):])
        k1, k2 = (f"xdut.{n.lower()}" for n in latch)
        deck = head + "\n".join([".control", "op", "ac lin 1 1e5 1e5", f"let gk = vm({k1}, {k2})", "print gk > out.txt",
                                  ".endc", ".end", ""])
        out = self._ngspice(self.tmp / f"glatch_{view}", deck, held)
        got = re.findall(r"^gk\s*=\s*(\S+)", out, re.M)
        assert len(got) == 1, f"the latch gain at tt {view}: {out[:200]}"
        return float(got[0].rstrip(","))

    @_once
    def model_tran(self, corner, view):
        """The noise frozen on V_x sampled in the time domain with the preamp's source taken from the sizing's noise
        model (noise_frozen_model's second): the sign-off's tnoise deck at the corner and view (its netlists, S3
        pulses, S3's 4kT/R_on source, seed and samples) run anew with the preamp's input-referred white density
        set to the model's at the corner (sizes.json cells.racer_comp.corners.<corner>.noise_in_psd: 2 x 4kT gamma
        (1 + gm_load / gm) / gm with the kit's gm there) in place of the one its own .noise reads. Returns the
        samples' sigma, V at V_x."""
        src = self.base / COMP / "sim" / f"tnoise_{corner}_{view}"
        text = (src / "deck.spice").read_text()
        m = re.findall(r"^let g_in = s_in / sqrt\(2 \* (\S+)\)$", text, re.M)
        assert len(m) == 1, f"{src}: the preamp source's 'let g_in = s_in / sqrt(2 * ts)' not found once"
        s_model = self.sizes["cells"][COMP]["corners"][corner]["noise_in_psd"]
        deck = re.sub(r"^let g_in = s_in / sqrt\(2 \* \S+\)$",
                      f"let g_in = {B.fmt(math.sqrt(s_model))} / sqrt(2 * {m[0]})", text, flags=re.M)
        deck = re.sub(r"^print s_in > meas.txt$", "print s_in > out.txt", deck, flags=re.M)
        deck = re.sub(r">> meas.txt$", ">> out.txt", deck, flags=re.M)
        assert "meas.txt" not in deck, f"{src}: a print to meas.txt left in the copy"
        out = self._ngspice(self.tmp / f"tnm_{corner}_{view}", deck, src / "dut.spice")
        got = [float(v) for v in re.findall(r"^n\d{3}\s*=\s*(\S+)", out, re.M)]
        n = len(re.findall(r"^meas tran n\d{3} ", text, re.M))
        assert n >= 10 and len(got) == n, \
            f"the model-sourced transient at {corner} {view} gave {len(got)} of {n} samples"
        return statistics.stdev(got)

    @_once
    def dac_ops(self, corner, view):
        """The DAC's transfer at three codes by transistor-level operating points (the racer_dac rows' second):
        the sign-off's transfer deck at the corner, MID low and the code pins set, one op a code (each from the
        .nodeset start the DAC's Router gives that code, _code_start): mid - 1 and mid (the mid-scale carry) and mid + W (the sizing's
        range, window_codes); V at a code is the units' plate levels weighted by the record's AC capacitances
        (the same deck's). The row's transfer routes each unit to a tap read off the netlist switch-level and
        takes the taps of one op at mid-scale; here every plate is the circuit's own. Returns, in LSB of the
        reading: the carry's DNL, the gain over mid .. mid + W, the INL at mid + W against mid, and whether the
        carry's step is positive."""
        src = self.base / DAC / "sim" / f"transfer_{corner}_{view}"
        text = (src / "deck.spice").read_text()
        head = text[: text.index(".control")]
        rec = self.records[(DAC, "dac_dnl", corner, view)]
        d = rec["detail"]
        bits = int(self.sizes["inputs"]["bits"])
        per, mid, win = 2 ** (12 - bits), 2 ** (bits - 1), int(d["window_codes"])
        codes = [mid - 1, mid, mid + win]
        assert re.search(r"^VMID mid 0 \S+$", head, re.M) and all(
            re.search(rf"^VD{n} d{n} 0 0$", head, re.M) for n in range(12)), f"{src}: the code sources not as written"
        head = re.sub(r"^VMID mid 0 \S+$", "VMID mid 0 0", head, flags=re.M)
        vdd = float(re.search(r"^VDD vdd 0 (\S+)$", head, re.M).group(1))
        vals = []
        for c in codes:                         # one deck a code: its own .nodeset start
            deck = self._code_start(head, c * per, corner) + "\n".join(
                [".control", "set numdgt=12", *[f"alter vd{n} dc = {vdd if (c * per >> n) & 1 else 0}" for n in range(12)],
                 "op", "print " + " ".join(f"v(u{j})" for j in range(16)) + " > out.txt", ".endc", ".end", ""])
            out = self._ngspice(self.tmp / f"dtl_{corner}_{view}_{c}", deck, src / "dut.spice")
            vals += [float(x) for x in re.findall(r"^v\(u\d+\)\s*=\s*(\S+)$", out, re.M)]
        assert len(vals) == 16 * len(codes), f"the DAC's ops at {corner} gave {len(vals)} plate levels: {out[:300]!r}"
        caps = d["caps"]
        v = {c: sum(cj * x for cj, x in zip(caps, vals[16 * i:16 * i + 16])) / sum(caps) for i, c in enumerate(codes)}
        lsb = d["lsb_v"]
        step = (v[mid] - v[mid - 1]) / lsb
        inl = (v[mid + win] - v[mid]) / lsb - win
        return {"dnl": step - 1, "dnl_abs": abs(step - 1), "gain": (v[mid + win] - v[mid]) / lsb / win - 1,
                "inl": inl, "inl_abs": abs(inl), "window": abs(inl), "monotonic": 1.0 if step > 0 else 0.0}

    @_once
    def settle_fine(self, corner, view):
        """The DAC's settling at fine numerics (the second of dac_settle, dac_settle_carry and dac_settle_lsb): a deck
        of its own from the sign-off's settle deck at the corner (its header, DUT, .nodeset start and V_x's resistor to
        V_cm kept; its code waveforms and control replaced) that plays only the reset (MID high), the segment before
        the conversion's worst (the record's settle_at; its predecessor in figures.settle_plan, none when the worst is
        the plate step), the worst, then mid - 1, mid and mid + 1 (the carry and one LSB), a bit time each (the spec's
        t_reset, t_bit, t_settle and edge at the corner), at SETTLE_FINE's numerics in place of the bench's. V_x read as
        the bench reads it: at t_settle into each segment, at three quarters of it and at its end (a bit time less an
        edge); KLU solves it, as the DAC's bench header loads it. Returns {segments: {name: {code, error, tail, end, bound}} of the segments it
        played (V at V_x; error and tail against the end, bound = |error| + |tail|, the bench's), worst: the name of
        the record's worst segment}."""
        src = self.base / DAC / "sim" / f"settle_{corner}_{view}"
        text = (src / "deck.spice").read_text()
        head = text[: text.index(".control")]
        fig = cells.get(DAC).figures
        spec = self.specs[DAC]
        cond = B.conditions(spec, B.corner(spec, corner, self.sizes), self.sizes)
        t0, tb, ts, e, vdd = (cond[k] for k in ("t_reset", "t_bit", "t_settle", "edge", "vdd"))
        f = B.fmt
        mid_line = f"VMID mid 0 pwl(0 {f(vdd)} {f(t0)} {f(vdd)} {f(t0 + e)} 0)"
        assert head.count(f"\n{mid_line}\n") == 1, f"{src}: the reset ('{mid_line}') is not the spec's at {corner}"
        bits = int(self.sizes["inputs"]["bits"])
        per, mid = 2 ** (fig.BITS - bits), 2 ** (bits - 1)
        plan = fig.settle_plan(bits, mid + int(self.sizes["cells"][DAC]["figures"]["reading_codes"]))
        worst = self.records[(DAC, "dac_settle", corner, view)]["detail"]["settle_at"]
        names = [n for n, _ in plan]
        i = names.index(worst)
        assert i <= bits, f"{src}: the record's worst segment {worst} is no conversion segment"
        play = plan[max(0, i - 1): i + 1] + plan[-3:]
        starts = [t0 + k * tb for k in range(len(play))]
        codes = [c * per for _, c in play]
        waves = []
        for n in range(fig.BITS):
            pts, lv = [(0.0, 0)], 0
            for t, c in zip(starts, codes):
                b = (c >> n) & 1
                if b != lv:
                    pts += [(t, lv), (t + e, b)]
                    lv = b
            waves.append(f"VD{n} d{n} 0 pwl(" + " ".join(f"{f(t)} {f(vdd * v)}" for t, v in pts) + ")")
        for n in range(fig.BITS):
            assert len(re.findall(rf"^VD{n} d{n} 0 pwl\(.*\)$", head, re.M)) == 1, f"{src}: VD{n}'s pwl not found once"
        head = re.sub(r"^VD(\d+) d\1 0 pwl\(.*\)$", lambda m: waves[int(m.group(1))], head, flags=re.M)
        reads = [(f"s{k}_{part}", t + dt) for k, t in enumerate(starts)
                 for part, dt in zip(fig.SEG_PARTS, (ts, 0.75 * tb, tb - e))]
        deck = head + "\n".join([
            ".control", "set numdgt=12",
            f"option reltol={f(SETTLE_FINE['reltol'])} trtol={f(SETTLE_FINE['trtol'])}",
            f"tran {f(SETTLE_FINE['tstep'])} {f(starts[-1] + tb)}", "let ex = v(vx) - v(vcm)",
            *[f"meas tran {n} find ex at={f(t)}" for n, t in reads],
            *["print " + " ".join(n for n, _ in reads[k:k + 9]) + (" > out.txt" if k == 0 else " >> out.txt")
              for k in range(0, len(reads), 9)],
            ".endc", ".end", ""])
        out = self._ngspice(self.tmp / f"stl2_{corner}_{view}", deck, src / "dut.spice")
        got = {k: float(v) for k, v in re.findall(r"^(s\d+_[a-z])\s*=\s*(\S+)$", out, re.M)}
        assert set(got) == {n for n, _ in reads}, f"the fine settle run at {corner} {view}: {out[:300]!r}"
        segs = {}
        for k, (name, code) in enumerate(play):
            end = got[f"s{k}_e"]
            err, tail = got[f"s{k}_a"] - end, got[f"s{k}_q"] - end
            segs[name] = {"code": code, "error": err, "tail": tail, "end": end, "bound": abs(err) + abs(tail)}
        return {"segments": segs, "worst": worst}

    def _code_start(self, head, code, corner):
        """A deck's text before .control with its .nodeset lines in place of the mid-scale ones the bench wrote: the
        levels the DAC's own Router gives at `code` (MID low; figures._nodesets), a start for the operating point
        only. The op converges to the circuit's own solution from any start; from the mid-scale start a code far
        from it stepped gmin for 25 to 35 s of one core an op."""
        fig = cells.get(DAC).figures
        spec = self.specs[DAC]
        cond = B.conditions(spec, B.corner(spec, corner, self.sizes), self.sizes)
        lines = head.split("\n")
        at = [i for i, ln in enumerate(lines) if ln.startswith(".nodeset ")]
        assert at and at == list(range(at[0], at[-1] + 1)), "the deck's .nodeset lines are not one block"
        return "\n".join(lines[:at[0]] + [fig._nodesets(self.dac_router(), cond, code)] + lines[at[-1] + 1:])

    @_once
    def dac_router(self):
        """The DAC's own Router (figures.Router, switch-level) on the sign-off's netlist."""
        blocks, ports = B.read_dut(self.base / DAC / "netlist" / f"{DAC}.spice", DAC)
        return cells.get(DAC).figures.Router(blocks, ports, DAC)

    def routed_steps(self, env):
        """Each settle segment's step at V_x against the ROUTED transfer's step in place of the ideal code step
        (dac_step_error's second): the record's segment ends (the step from the previous segment's end, the first from
        the reset's level) over one LSB at V_x (lsb_v times the transfer's C_C / C_total, delta), less the step of the
        transfer's taps and unit caps at the same corner (the dac_dnl record's detail) between the two codes as the
        DAC's own Router routes them off the sign-off's netlist (the reset with MID high), in LSB. Returns {segment:
        measured - routed}."""
        d, t = env["detail"], env["dac"]["dac_dnl"]["detail"]
        fig = cells.get(DAC).figures
        router = self.dac_router()
        bits = int(self.sizes["inputs"]["bits"])
        per, mid = 2 ** (fig.BITS - bits), 2 ** (bits - 1)
        taps, caps = t["taps"], t["caps"]

        def volts(code, at_mid=False):
            return sum(c * taps[k] for c, k in zip(caps, router.route(code * per, mid=at_mid))) / sum(caps)
        scale = t["lsb_v"] * t["delta"]
        plan = fig.settle_plan(bits, mid + int(self.sizes["cells"][DAC]["figures"]["reading_codes"]))
        seg = d["settle_segments"]
        prev_v, prev_end = volts(mid, at_mid=True), d["settle_x_reset"]
        out = {}
        for name, code in plan:
            v = volts(code)
            out[name] = (seg[name]["end"] - prev_end) / scale - (v - prev_v) / t["lsb_v"]
            prev_v, prev_end = v, seg[name]["end"]
        return out

    @_once
    def mc_ops(self, row, corner, view):
        """A DAC Monte Carlo row's worst sample again, by transistor-level operating points (the second of
        dac_window_mc, dac_dnl_mc and dac_inl_mc): the sample whose figure (MC_OPS) is the largest of the record's
        samples, its own run folder's deck (its draw: setseed and mc_source, its AC and its op at mid-scale as it ran)
        run again with operating points added at the codes that define the figure (window: the two codes of its
        window_at; DNL: dnl_at and the code above; INL: inl_at and mid-scale), MID low and the code pins set, a deck
        a code, each op from the .nodeset start the DAC's Router gives its code (_code_start, as dac_ops; KLU solves them, as the bench header loads it); V at a code is the units' plates
        weighted by the same run's AC caps, which must equal the sample's (the same draw). Returns, in LSB of the
        reading (lsb_v = 2 V_ref / 2^bits at the corner): the figure (|INL(c2) - INL(c1)|, |step - 1| or |INL(inl_at)|
        against mid-scale), the sample and the codes."""
        key = MC_OPS[row]
        samples = self.records[(DAC, row, corner, view)]["detail"]["samples"]
        x = max(samples, key=lambda s: s[key])
        bits = int(self.sizes["inputs"]["bits"])
        fig = cells.get(DAC).figures
        per, mid = 2 ** (fig.BITS - bits), 2 ** (bits - 1)
        codes = {"dac_window": [int(c) for c in x["window_at"]], "dac_dnl": [x["dnl_at"], x["dnl_at"] + 1],
                 "dac_inl": [x["inl_at"], mid]}[key]
        src = Path(x["folders"]["transfer"])
        text = (src / "deck.spice").read_text()
        head = text[: text.index(".control")]
        vdd = float(re.search(r"^VDD vdd 0 (\S+)$", head, re.M).group(1))
        assert re.search(rf"^VMID mid 0 {re.escape(B.fmt(vdd))}$", head, re.M) and all(
            re.search(rf"^VD{n} d{n} 0 0$", head, re.M) for n in range(fig.BITS)), \
            f"{src}: the code sources not as written"
        assert text.count("\n.endc\n") == 1 and re.search(r"^setseed \d+\nmc_source$", text, re.M), \
            f"{src}: not a Monte Carlo sample's deck (setseed, mc_source, one .endc)"
        was = [float(v) for v in re.findall(r"^c\d\d\s*=\s*(\S+)$", (src / "meas.txt").read_text(), re.M)]
        vals = []
        for c in codes:                         # one deck a code: its own .nodeset start, the sample's own draw
            lines = ["alter vmid dc = 0", *[f"alter vd{n} dc = {B.fmt(vdd) if (c * per >> n) & 1 else 0}"
                                            for n in range(fig.BITS)],
                     "op", "print " + " ".join(f"v(u{j})" for j in range(16)) + " >> out.txt"]
            ctl = text[text.index(".control"):]
            deck = self._code_start(head, c * per, corner) + ctl.replace(">> meas.txt", ">> out.txt").replace(
                "\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")
            out = self._ngspice(self.tmp / f"mcop_{key}_{src.name}_{c}", deck, src / "dut.spice")
            caps = [float(v) for v in re.findall(r"^c\d\d\s*=\s*(\S+)$", out, re.M)]
            assert len(caps) == 16 and len(was) == 16 and all(math.isclose(a, b, rel_tol=1e-9)
                                                              for a, b in zip(caps, was)), \
                f"the run again of {src.name} drew other caps than the sample's: {caps[:2]} against {was[:2]}"
            vals += [float(v) for v in re.findall(r"^v\(u\d+\)\s*=\s*(\S+)$", out, re.M)]
        caps = was
        assert len(vals) == 16 * len(codes), f"the ops of {src.name} gave {len(vals)} plate levels: {out[-300:]!r}"
        v = {c: sum(cj * p for cj, p in zip(caps, vals[16 * i:16 * i + 16])) / sum(caps) for i, c in enumerate(codes)}
        spec = self.specs[DAC]
        lsb = 2 * B.conditions(spec, B.corner(spec, corner, self.sizes), self.sizes)["v_ref"] / 2 ** bits
        c1, c2 = codes
        if key == "dac_dnl":
            got = abs((v[c2] - v[c1]) / lsb - 1)
        else:                     # the window's two codes, or inl_at against mid-scale: INL(c1) - INL(c2)
            got = abs((v[c1] - v[c2]) / lsb - (c1 - c2))
        return {"figure": got, "sample": x["sample"], "codes": codes}

    def mc_hand(self, env, what):
        """The DAC's Monte Carlo transfer by hand from each sample's taps (its run folder's meas.txt, t000 .. t256) with
        the units taken equal: V at code 16 k + f = tap k + f / 16 (tap k+1 - tap k), in LSB of the reading (2 V_ref /
        2^bits, the corner's V_ref), over the transfer's code set (figures.code_set with the record's window_codes).
        `gain`: the least-squares slope less 1 of the sample whose gain error (the record's) is farthest from zero;
        `monotonic`: 1 when every sample's smallest step between consecutive codes of the set is positive."""
        fig = cells.get(DAC).figures
        bits = int(self.sizes["inputs"]["bits"])
        per, mid = 2 ** (fig.BITS - bits), 2 ** (bits - 1)
        lsb = 2 * env["at"]["v_ref"] / 2 ** bits
        samples = env["detail"]["samples"]

        def transfer(x):
            meas = (Path(x["folders"]["transfer"]) / "meas.txt").read_text()
            taps = [float(v) for v in re.findall(r"^t\d{3}\s*=\s*(\S+)$", meas, re.M)]
            assert len(taps) == fig.COARSE + 1, f"{x['folders']['transfer']}: {len(taps)} taps"
            codes = fig.code_set(bits, int(x["window_codes"]))

            def volts(c):
                k, f = divmod(c * per, fig.UNITS)
                return taps[k] + f / fig.UNITS * (taps[k + 1] - taps[k]) if f else taps[k]
            return {c: (volts(c) - volts(mid)) / lsb for c in codes}
        if what == "gain":
            t = transfer(max(samples, key=lambda x: abs(x["dac_gain_error"])))
            n = len(t)
            mc, mx = sum(t) / n, sum(t.values()) / n
            return sum((c - mc) * (t[c] - mx) for c in t) / sum((c - mc) ** 2 for c in t) - 1
        least = math.inf
        for x in samples:
            t = transfer(x)
            least = min([least] + [t[c + 1] - t[c] for c in t if c + 1 in t])
        return 1.0 if least > 0 else 0.0

    @_once
    def decision_fit(self, corner, view):
        """The decision noise a reading sees, by another analysis than the row's (noise_decision_model's second):
        the sign-off's noise deck at the corner and view (its netlists and bias), the preamp open as its second
        analysis has it (S3 open, AZ high). The row integrates .noise's output spectrum at VFB with the
        calibration's weight and refers it to the input by the loop bench's DC gain; here the input-referred
        density is fitted from three spot values of .noise's inoise spectrum (its white floor, the least value
        over the band, and the excess over it at the band's first frequency and a decade above: S_w + S_a (f_a /
        f)^alpha), the transfer comes from an .ac analysis (|H(f)|^2 / |H(f_a)|^2), and their product with the
        same weight is integrated over the same band. Returns the rms, V at the input."""
        src = self.base / COMP / "sim" / f"noise_{corner}_{view}"
        text = (src / "deck.spice").read_text()
        head = text[: text.index(".control")]
        band = re.findall(r"^noise v\(vfb\) vnin dec (\S+) (\S+) (\S+)$", text, re.M)
        tcal = re.findall(r"^let wcal = 2 \* sin\(pi \* fr \* (\S+)\)\^2 \* \(fr lt (\S+)\) \+ \(fr ge \S+\)$", text, re.M)
        assert len(band) == 1 and len(set(tcal)) == 1 and "alter vs3 dc=0" in text, \
            f"{src}: the open preamp's 'noise v(vfb) vnin dec ..' and the calibration's weight not found as written"
        (ppd, f0, f1), (t_cal, f_cal) = band[0], tcal[0]
        deck = head + "\n".join([
            ".control", "set numdgt=10", "alter vs3 dc=0", "op",
            f"noise v(vfb) vnin dec {ppd} {f0} {f1}", "setplot noise1",
            "let s2 = inoise_spectrum^2", "let sw = vecmin(s2)",
            f"let sa = s2[0] - sw", f"let sb = s2[{ppd}] - sw",      # the band's first point and a decade above
            f"ac dec {ppd} {f0} {f1}", "let fr = real(frequency)", "let h2 = mag(v(vfb))^2",
            f"let wcal = 2 * sin(pi * fr * {t_cal})^2 * (fr lt {f_cal}) + (fr ge {f_cal})",
            "let alpha = ln(noise1.sa / noise1.sb) / ln(10)",
            f"let sfit = noise1.sw + noise1.sa * ({f0} / fr)^alpha",
            "let tot = integ(sfit * h2 / h2[0] * wcal)", "let v2 = tot[length(tot) - 1]",
            "print alpha v2 > out.txt", ".endc", ".end", ""])
        out = self._ngspice(self.tmp / f"nzd_{corner}_{view}", deck, src / "dut.spice")
        got = dict(re.findall(r"^(alpha|v2)\s*=\s*(\S+)$", out, re.M))
        assert set(got) == {"alpha", "v2"} and float(got["v2"]) > 0, f"the density fit at {corner} {view}: {out!r}"
        return math.sqrt(float(got["v2"]))

    @_once
    def fine_threshold(self, corner, view, folder=None):
        """The decision threshold after auto-zero bisected again, finely (threshold_offset's second, and
        threshold_offset_mc's on its worst sample): the sign-off's offset deck at the corner and view (its netlists,
        preset and DAC probe), or a Monte Carlo sample's (its run folder `folder`, its draw and seed), run anew with
        FINE_STEPS bisection steps over the same span in place of its 7, so that the bracket is 2^(FINE_STEPS - 7)
        times finer. Returns {threshold, bracket} in V at V_x, relative to V_x at AZ's fall, as the bench reports
        them."""
        src = self.base / COMP / "sim" / f"offset_{corner}_{view}" if folder is None else Path(folder)
        text = (src / "deck.spice").read_text()
        assert text.count("\nrepeat 7\n") == 1, f"{src}: the offset deck's bisection ('repeat 7') not found once"
        deck = text.replace("\nrepeat 7\n", f"\nrepeat {FINE_STEPS}\n")
        deck = re.sub(r"^print threshold bracket >> meas.txt$", "print threshold bracket > out.txt", deck, flags=re.M)
        assert "> out.txt" in deck, f"{src}: the offset deck prints no 'threshold bracket'"
        out = self._ngspice(self.tmp / f"thr2_{corner}_{view}{'' if folder is None else '_' + src.name}", deck,
                            src / "dut.spice")
        got = dict((k, float(v)) for k, v in re.findall(r"^(threshold|bracket)\s*=\s*(\S+)", out, re.M))
        assert set(got) == {"threshold", "bracket"}, f"the fine bisection at {corner} {view}: {out[:200]}"
        return got

    def worst_sample(self, view):
        """The Monte Carlo sample (its record in threshold_offset_mc's detail) whose |threshold| is the largest, at
        tt on `view`: the sample the row reports."""
        rec = self.records.get((COMP, "threshold_offset_mc", "tt", view))
        assert rec is not None, f"no threshold_offset_mc record at tt {view}"
        samples = [x for x in rec["detail"]["samples"] if "threshold_offset" in x]
        assert samples, f"threshold_offset_mc at tt {view}: no sample has a threshold"
        return max(samples, key=lambda x: abs(x["threshold_offset"]))

    def fine_worst(self, view):
        """The worst Monte Carlo sample's threshold bisected again, finely (fine_threshold in its own folder)."""
        return self.fine_threshold("tt", view, self.worst_sample(view)["folders"]["offset"])

    @_once
    def drc_flat(self, cell):
        """The kit's full deck run again on the sign-off's GDS in flat mode, its report's markers counted from the
        XML (tests/drc_flat.py)."""
        import drc_flat
        gds = self.base / cell / "layout" / f"{cell}.gds"
        run = self.tmp / f"drc_flat_{cell}"
        if run.exists():                       # a run that failed in prefetch() runs again, anew
            shutil.rmtree(run)
        return float(drc_flat.count(gds, cell, run))

    def pex_simulates(self, cell, records):
        """1 when every row racer sim measures on the extracted view has a finite value at each corner the
        sign-off ran it."""
        spec = self.specs[cell]
        got = 0
        for r in spec["rows"]:
            if r.get("measured_by") not in SIM_TOOLS or "extracted" not in (r.get("views") or []):
                continue
            for c in specmod.row_corners(spec, r, "short", "extracted"):
                rec = records.get((cell, r["id"], c, "extracted"))
                v = None if rec is None else rec.get("value")
                if not isinstance(v, (int, float)) or not math.isfinite(v):
                    return 0.0
                got += 1
        return float(got > 0)


def judge(build, e, corner, view, records=None, value=None):
    """(verdict, value, second, why) of an entry at a corner and view over `records` (default the build's),
    its value `value` when given (a planted one), else the record's."""
    records = build.records if records is None else records
    cell, row = e["row"].split("/")
    rec = records[(cell, row, corner, view)]
    v = rec.get("value") if value is None else value
    env = build.env(e["row"], corner, view, records, build.names)
    second = expr.evaluate(e["figure"], env, f"{e['row']}: figure")
    envv = dict(env, value=v)
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
        return False, v, second, "no value"
    cmp = e["compare"]
    if "ratio" in cmp:
        lo, hi = cmp["ratio"]
        ok = second != 0 and lo <= v / second <= hi
        why = f"value / second = {v / second if second else math.inf:.4g}, window {lo}..{hi}"
        if not ok and "floor" in cmp:                # a figure near 0 (a sign change): within the floor
            floor = expr.evaluate(cmp["floor"], envv, f"{e['row']}: floor")
            ok = abs(v - second) <= floor
            why += f", or |value - second| = {abs(v - second):.4g} within the floor {floor:.4g}"
    elif "diff" in cmp:
        tol = expr.evaluate(cmp["diff"], envv, f"{e['row']}: tolerance")
        ok = abs(v - second) <= tol
        why = f"|value - second| = {abs(v - second):.4g}, tolerance {tol:.4g}"
    else:
        ok = v == second
        why = f"value {v:g}, second {second:g}"
    if ok and "worst_of" in e:
        w = e["worst_of"]
        parts = [expr.evaluate(x, envv, f"{e['row']}: worst_of") for x in w["of"]]
        worst = max(parts) if w["side"] == "max" else min(parts)
        at = expr.evaluate(w["value"], envv, f"{e['row']}: worst_of value") if "value" in w else v
        ok = math.isclose(at, worst, rel_tol=1e-9, abs_tol=0.0)
        why += f"; the {w['side']} of {[f'{p:.6g}' for p in parts]} is {worst:.6g}" + (
            f", the row as the check reads it ({w['value']}) {at:.6g}" if "value" in w else "")
    return ok, v, second, why


def plants(build, e, corner, view):
    """{kind: [planted values]} of the entry's catches at (corner, view), from the record's value."""
    cell, row = e["row"].split("/")
    rec = build.records[(cell, row, corner, view)]
    v = rec["value"]
    env = dict(build.env(e["row"], corner, view, names=build.names), value=v)
    given = e.get("plants") or {}
    out = {}
    for kind in e.get("catches", []):
        if kind in given:
            exs = given[kind] if isinstance(given[kind], list) else [given[kind]]
            out[kind] = [expr.evaluate(x, env, f"{e['row']}: plant {kind}") for x in exs]
        elif kind == "factor_2":
            s = expr.evaluate(e["scale"], env, f"{e['row']}: scale") if "scale" in e else None
            out[kind] = [2 * v, v / 2] if s is None else [v + s, v - s / 2]
        elif kind == "sign":
            s = expr.evaluate(e["scale"], env, f"{e['row']}: scale") if "scale" in e else None
            out[kind] = [-v] if s is None else [v - 2 * s]
        elif kind == "flip":
            out[kind] = [1 - v]
        elif kind == "min_for_max":
            w = e["worst_of"]
            parts = [expr.evaluate(x, env, f"{e['row']}: worst_of") for x in w["of"]]
            out[kind] = [min(parts) if w["side"] == "max" else max(parts)]
    return out


@pytest.fixture(scope="module")
def build(signoff, tmp_path_factory, table):
    b = Build(signoff["build"], tmp_path_factory.mktemp("second"))
    b.names = list(table["names"].items())
    b.prefetch()
    return b


def _plan(build, rid):
    """The (corner, view) points the short form measures a row at."""
    cell, row = rid.split("/")
    spec = build.specs[cell]
    r = specmod.row(spec, row)
    return {(c, v) for v in r.get("views", ["-"]) for c in specmod.row_corners(spec, r, "short", v)}


@pytest.mark.parametrize("e", MEASURED, ids=[e["row"] for e in MEASURED])
def test_the_second_measurement_agrees_at_every_corner_and_view(build, e):
    """At every corner and view the build measured the row (the short form's at least), the comparison holds."""
    pts = build.points(e["row"])
    assert _plan(build, e["row"]) <= set(pts), (e["row"], sorted(_plan(build, e["row"]) - set(pts)))
    bad = []
    for c, v in pts:
        ok, val, second, why = judge(build, e, c, v)
        print(f"{e['row']:34s} {c:8s} {v:10s} value {val:.6g}  second {second:.6g}  {why}")
        if not ok:
            bad.append(f"{c} {v}: value {val:.6g}, second {second:.6g}: {why}")
    assert not bad, f"{e['row']}: " + "; ".join(bad)


@pytest.mark.parametrize("e", [e for e in MEASURED if e.get("catches")],
                         ids=[e["row"] for e in MEASURED if e.get("catches")])
def test_a_planted_fault_in_a_copy_of_the_records_fails(build, e):
    """A factor of 2 either way, a swapped sign, a best-for-worst (each as the entry's `catches` say), planted into
    one record of a copy of the records at a time: the comparison fails at that corner and view."""
    cell, row = e["row"].split("/")
    tried = collections.Counter()
    for c, v in build.points(e["row"]):
        for kind, values in plants(build, e, c, v).items():
            value = build.records[(cell, row, c, v)]["value"]
            floor = e["compare"].get("floor")
            if floor is not None:
                floor = expr.evaluate(floor, dict(build.env(e["row"], c, v, names=build.names), value=value), "floor")
            for planted in values:
                if planted == value or (floor is not None and abs(planted - value) <= floor):
                    continue                           # nothing to plant (both starts settle alike), or a change
                                                       # within the floor the table allows a figure near 0
                recs = dict(build.records)
                recs[(cell, row, c, v)] = dict(copy.deepcopy(recs[(cell, row, c, v)]), value=planted)
                ok, _, second, why = judge(build, e, c, v, recs)
                assert not ok, f"{e['row']} {c} {v}: planted {kind} ({planted:.6g}) passes: {why}"
                tried[kind] += 1
    assert set(tried) == set(e["catches"]), (e["row"], "planted nowhere", set(e["catches"]) - set(tried))


def _window(build, e, c, v):
    """The values the entry's comparison passes at (c, v), as an interval [low, high] around its second figure: the
    ratio window's (lo and hi times the second), widened by the floor where there is one, or the second +- the
    diff's tolerance, or the second alone (equal). Its tolerances are read at the record's value."""
    cell, row = e["row"].split("/")
    value = build.records[(cell, row, c, v)]["value"]
    env = build.env(e["row"], c, v, names=build.names)
    second = expr.evaluate(e["figure"], env, f"{e['row']}: figure")
    envv = dict(env, value=value)
    cmp = e["compare"]
    if "ratio" in cmp:
        ends = [second * x for x in cmp["ratio"]]
        low, high = min(ends), max(ends)
        if "floor" in cmp:
            f = expr.evaluate(cmp["floor"], envv, "floor")
            low, high = min(low, second - f), max(high, second + f)
    elif "diff" in cmp:
        tol = expr.evaluate(cmp["diff"], envv, "tolerance")
        low, high = second - tol, second + tol
    else:
        low = high = second
    return low, high


@pytest.mark.parametrize("e", MEASURED, ids=[e["row"] for e in MEASURED])
def test_each_comparison_passes_at_its_edges_and_fails_just_past_them(build, e):
    """Each entry's window, at every corner and view: a value planted just inside either edge passes (a millionth of
    the window's width inside, or the second itself for equal), one a millionth of its width past either edge (a
    part in a million of the second for equal) fails, in a copy of the records. The worst-of check is left out here
    (the min_for_max plants hold it): a value planted anywhere but the worst would fail it at once."""
    cell, row = e["row"].split("/")
    plain = {k: x for k, x in e.items() if k != "worst_of"}
    for c, v in build.points(e["row"]):
        low, high = _window(build, e, c, v)
        step = (high - low) * 1e-6 or abs(low) * 1e-6 or 1e-12
        inside = [low + step, high - step] if high > low else [low]
        past = [low - step, high + step]
        for value, want in [(x, True) for x in inside] + [(x, False) for x in past]:
            recs = dict(build.records)
            recs[(cell, row, c, v)] = dict(copy.deepcopy(recs[(cell, row, c, v)]), value=value)
            ok, _, second, why = judge(build, plain, c, v, recs)
            assert ok == want, \
                f"{e['row']} {c} {v}: {value!r} in [{low!r}, {high!r}] {'fails' if want else 'passes'}: {why}"


def _outside_bracket(build, c, v, value=None):
    """Why the bench's threshold at (c, v) (or `value` in its place) lies farther from the fine run's than half the
    bench's bracket and half the fine one, or None."""
    rec = build.records[(COMP, "threshold_offset", c, v)]
    value = rec["value"] if value is None else value
    fine = build.fine_threshold(c, v)
    tol = rec["detail"]["threshold_bracket"] / 2 + fine["bracket"] / 2
    gap = abs(value - fine["threshold"])
    print(f"{COMP}/threshold_offset {c} {v}: bench {value:.4g} V, fine {fine['threshold']:.4g} V, apart {gap:.3g} "
          f"(<= {tol:.3g})")
    return None if gap <= tol * (1 + 1e-9) else f"{c} {v}: {gap:.3g} V apart, more than {tol:.3g}"


def test_the_threshold_lies_in_its_bracket(build):
    """threshold_offset against a run of its own with a bracket 32 times finer (fine_threshold): the bench reports
    the middle of its bracket, so the two lie within half the bench's bracket and half the fine one of each other
    at every corner and view. This holds the bisection (its bracket, its middle, its sign); the table's entry holds
    the figure against the same run within a ratio window, or within this tolerance where the figure is that small."""
    bad = [w for c, v in build.points(f"{COMP}/threshold_offset") if (w := _outside_bracket(build, c, v))]
    assert not bad, "; ".join(bad)


def test_a_threshold_just_past_its_bracket_fails(build):
    """The same check with the bench's figure planted a part in a million past the tolerance on either side of the
    fine run's, at one point at a time (the others as measured): that point alone fails."""
    pts = build.points(f"{COMP}/threshold_offset")
    for c, v in pts:
        rec = build.records[(COMP, "threshold_offset", c, v)]
        fine = build.fine_threshold(c, v)
        tol = rec["detail"]["threshold_bracket"] / 2 + fine["bracket"] / 2
        for side in (1, -1):
            assert _outside_bracket(build, c, v, fine["threshold"] + side * tol) is None, (c, v, side)
            assert _outside_bracket(build, c, v, fine["threshold"] + side * tol * (1 + 1e-6)), (c, v, side)
        assert all(_outside_bracket(build, c2, v2) is None for c2, v2 in pts if (c2, v2) != (c, v))


def test_no_second_reads_the_row_itself(build):
    """The row's value and the detail's copy of it are out of the names a second is evaluated over: an entry
    comparing a row with itself fails to evaluate."""
    for rid, c, v, fig in (("racer_comp/ugf", "tt", "schematic", "detail.ugf"),
                           ("racer_comp/ugf", "tt", "schematic", "comp.ugf.value"),
                           ("racer_core/delta", "tt", "extracted", "detail.delta"),
                           ("racer_comp/loop_tau_ratio", "ss_hot", "schematic", "comp.ugf.detail.loop_tau_ratio")):
        e = {"row": rid, "figure": fig, "compare": {"ratio": [0.9, 1.1]}}
        with pytest.raises(RacerInputError):
            judge(build, e, c, v)
