"""What every deck of the sign-off ran under, read back from the deck itself (racer.deckread), against
the definitions: the corner's tokens in cells/library.yaml, the sizing's inputs, the spec's own
expressions and conditions. A record's `used` is the tool's copy of the spec: here it is held against
the deck it names, never taken as proof.

Every deck of the sign-off build is read: both cells, every bench folder of every corner and view that
ran (racer sim and racer bench), the Monte Carlo samples among them; the folders are the ones the
records name, and no deck lies in the build that no record names. A deck edited to a wrong corner, or
rendered with one, fails the check."""
import json
from pathlib import Path

import pytest

from racer import benches as B
from racer import cells, deckread, expr, runs
from racer import spec as specmod
from racer.errors import RacerInputError

CELLS = cells.names()
STEPS = ("sim", "bench")                 # the run folders of racer sim and racer bench in a cell's build
VIEWS = runs.VIEWS                       # schematic, extracted


# ------------------------------------------------------------------------------- the definitions

def library():
    return cells.library()


def definition(lib, spec, sizes, corner, sample=None):
    """What a deck of `spec`'s cell at `corner` (Monte Carlo sample `sample`) must run under, from the
    library's tokens, the sizing's inputs and the spec's own expressions for V_cm and V_ref."""
    tok, c = lib["tokens"], lib["corners"][corner]
    vdd = float(tok["vdd"][c["vdd"]])
    cond = spec["conditions"]
    env = {"vdd": vdd, "v_ref": sizes["inputs"]["v_ref"], "supply_v": spec["process"]["supply_v"]}
    v_cm = expr.evaluate(cond["v_cm"], env, "v_cm")
    v_ref = expr.evaluate(cond["v_ref"], env, "v_ref")
    mc = cond.get("monte_carlo")
    want = {"mos": tok["process"][c["process"]], "cap": tok["cap"][c["cap"]], "res": tok["res"][c["res"]],
            "temp": float(tok["temp"][c["temp"]]), "vdd": vdd, "v_cm": v_cm, "v_refp": v_cm + v_ref,
            "v_refn": v_cm - v_ref, "v_ref": v_ref, "v_ref_n": v_ref, "c_p": sizes["inputs"]["c_p"],
            "reltol": float(cond["reltol"]), "mc": None, "libs_other": [], "altered": []}
    if sample is not None:
        # the Monte Carlo's sections (each the corner's own with its mismatch; the res section the corner's
        # where the spec names none) and sample k's seed
        mos = [s for s in mc["sections"] if s.startswith(want["mos"])]
        cap = [s for s in mc["sections"] if s.startswith(want["cap"])]
        res = [s for s in mc["sections"] if s.startswith(want["res"])]
        assert len(mos) == len(cap) == 1 and len(res) <= 1 and len(mc["sections"]) == 2 + len(res), \
            (mc["sections"], corner)
        want.update(mos=mos[0], cap=cap[0], res=(res or [want["res"]])[0], mc=int(mc["seed"]) + sample)
    return want


def bands(cell, spec):
    """{analysis: {sweep: (fstart, fstop)}} every noise and ac line of a cell's decks must run over (None:
    not held): the spec's band conditions where the spec has them."""
    cond = {k: specmod.form_value(v, "short") for k, v in spec["conditions"].items()}
    if "noise_fmin" in cond:               # the comparator: .noise over the spec's band, the spot at f_white
        return {"noise": {"dec": (cond["noise_fmin"], cond["noise_fmax"]),
                          "lin": (cond["noise_f_white"], cond["noise_f_white"])},
                "ac": {"dec": (None, cond["noise_fmax"])}}
    if not cells.get(cell).has("equations"):   # racer_dac: the AC of its caps at ac_freq, no .noise
        return {"noise": {}, "ac": {"lin": (cond["ac_freq"], cond["ac_freq"])}}
    eq = cells.get(cell).equations         # racer_core: its eq10 band is the bench module's (no spec condition)
    return {"noise": {"dec": (eq.NOISE["fmin"], eq.NOISE["fmax"])},
            "ac": {"lin": (cond["ac_freq"], cond["ac_freq"])}}


def band_differences(got, want):
    out = []
    for kind, lines in (("noise", got["noise"]), ("ac", got["ac"])):
        for sweep, _, f0, f1 in lines:
            w = want[kind].get(sweep)
            if w is None:
                out.append(f"{kind} {sweep} sweep: the spec defines no such band")
                continue
            for k, g, x in (("fstart", f0, w[0]), ("fstop", f1, w[1])):
                if x is not None and deckread.differences({k: g}, {k: x}):
                    out.append(f"{kind} {sweep} {k}: the deck ran {g:g} Hz, the spec says {x:g} Hz")
    return out


# ------------------------------------------------------------------------------- the sign-off's decks

def _folder(build, cell, path):
    """A record's run folder inside this build (records hold absolute paths of the build they ran in)."""
    p = Path(path)
    return build / cell / p.parent.name / p.name


@pytest.fixture(scope="module")
def signed(signoff):
    """Per cell: its spec over the sign-off's sizing, its records and {run folder: (corner, view, sample,
    [records])} of every folder its records name."""
    build = signoff["build"]
    sizes = json.loads((build / "sizing" / "sizes.json").read_text())
    out = {}
    for cell in CELLS:
        spec = specmod.load(cell, sizes=sizes)
        recs = specmod.load_records(build / cell / "results")
        folders = {}

        def add(folder, rec, sample=None):
            f = _folder(build, cell, folder)
            key = (rec["corner"], rec["view"], sample)
            got = folders.setdefault(f, (key, []))
            assert got[0] == key, f"{f}: named by records of {got[0]} and of {key}"
            got[1].append(rec)
        for r in recs:
            if r.get("view") not in VIEWS or r["row"] == "pex":
                continue
            d = r.get("detail") or {}
            for f in (d.get("folders") or {}).values():
                add(f, r)
            if d.get("folder"):
                add(d["folder"], r)
            for s in d.get("samples") or []:
                for f in (s.get("folders") or {}).values():
                    add(f, r, s["sample"])
        out[cell] = {"spec": spec, "records": recs, "runs": folders}
    return {"build": build, "sizes": sizes, "cells": out}


@pytest.fixture(scope="module")
def read_back(signed):
    """{(cell, folder): what its deck ran under}, every deck of the build."""
    return {(cell, f): deckread.ran_under(deckread.read(f))
            for cell, c in signed["cells"].items() for f in c["runs"]}


def test_every_deck_of_the_build_is_named_by_a_record(signed):
    """Every run folder with a deck in the build is one the records name, and each record's folders hold
    a deck: the decks read below are the ones the table's figures came from, all of them."""
    build = signed["build"]
    for cell, c in signed["cells"].items():
        on_disk = {p.parent for s in STEPS for p in (build / cell / s).glob("*/deck.spice")}
        assert on_disk, cell
        assert on_disk == set(c["runs"]), (cell, sorted(p.name for p in on_disk ^ set(c["runs"])))
        spec = c["spec"]
        mc = spec["conditions"].get("monte_carlo")
        # the short form's corners and the views its rows name ran, and the Monte Carlo's samples (each a deck
        # per bench) where it has Monte Carlo rows
        views = {v for r in spec["rows"] if r.get("measured_by") in ("racer sim", "racer bench") for v in r["views"]}
        mc_views = {v for r in spec["rows"] if r.get("measured_by") == "racer sim --mc" for v in r["views"]}
        keys = {k for k, _ in c["runs"].values()}
        assert {(cn, v) for cn, v, s in keys if s is None} == {
            (cn, v) for v in views for cn in specmod.form_corners(spec, "short")}, cell
        samples = {(v, s) for cn, v, s in keys if s is not None}
        assert samples == {(v, k) for v in mc_views for k in range(mc["samples"] if mc_views else 0)}, cell


def test_every_deck_ran_under_its_corner_as_the_library_defines_it(signed, read_back):
    """Each deck's .lib sections, .temp, VDD, V_cm, V_ref (VREFP - V_cm and V_cm - VREFN), C_P, reltol
    and Monte Carlo seed against the library's tokens of the corner its records name, the sizing's
    inputs (V_ref scaled to the corner's supply as the spec's v_ref condition says) and the spec's
    conditions; nothing in the control script alters the supply, the references or C_P."""
    lib, sizes = library(), signed["sizes"]
    seen = 0
    for cell, c in signed["cells"].items():
        for f, ((corner, view, sample), recs) in c["runs"].items():
            got = read_back[(cell, f)]
            want = definition(lib, c["spec"], sizes, corner, sample)
            bad = deckread.differences(got, want)
            assert not bad, f"{f}: " + "; ".join(bad)
            seen += 1
    assert seen == len(read_back)


def test_every_noise_and_ac_analysis_runs_over_the_spec_band(signed, read_back):
    """Every .noise and .ac line of every deck over the spec's band conditions (racer_comp: noise_fmin to
    noise_fmax, the transient source's spot at noise_f_white, the loop's AC up to noise_fmax; racer_core:
    ac_freq, and eq10's band of its bench module); and the benches whose templates run a .noise did run
    one in every deck of theirs."""
    for cell, c in signed["cells"].items():
        want = bands(cell, c["spec"])
        noisy = {p.parent.name for p in cells.bench_dir(cell).glob("*/measures.spice")
                 if any(ln.split()[:1] == ["noise"] for ln in p.read_text().splitlines())}
        assert bool(noisy) == bool(want["noise"]), cell           # a cell with a band runs a .noise
        for f in c["runs"]:
            got = read_back[(cell, f)]
            bad = band_differences(got, want)
            assert not bad, f"{f}: " + "; ".join(bad)
            bench = f.name.split("_")[0]
            assert bool(got["noise"]) == (bench in noisy), f


def test_the_comparators_bias_and_noise_run_as_the_sizing_and_spec_say(signed, read_back):
    """racer_comp's decks: the bench's IBIAS source is the sizing's unit current (spec: cell.ibias); the
    transient-noise deck runs its transient at noise_reltol and seeds its sources with noise_seed; no other
    deck seeds anything but its Monte Carlo draw."""
    cell = "racer_comp"
    c = signed["cells"][cell]
    cond = {k: specmod.form_value(v, "short") for k, v in c["spec"]["conditions"].items()}
    ibias = signed["sizes"]["cells"][cell]["figures"]["ibias"]
    decks = {f: deckread.read(f) for f in c["runs"]}
    for f, d in decks.items():
        got = read_back[(cell, f)]
        assert not deckread.differences({"ibias": d.sources.get("ibias")}, {"ibias": ibias}), f
        seeds = [s for s in got["seeds"] if s != got["mc"]]
        if got["reltol_control"] is not None:
            assert got["reltol_control"] == pytest.approx(float(cond["noise_reltol"]), rel=deckread.REL), f
            assert seeds == [int(cond["noise_seed"])], f
        else:
            assert seeds == [], f
    assert any(read_back[(cell, f)]["reltol_control"] is not None for f in decks)


def test_the_records_say_what_their_decks_ran(signed, read_back):
    """A record's `used` (the tool's copy of the corner, its sections, its Monte Carlo seed and count)
    agrees with the decks it names: what the table prints beside a figure is what ngspice was given."""
    for cell, c in signed["cells"].items():
        by_rec = {}
        for f, ((corner, view, sample), recs) in c["runs"].items():
            for r in recs:
                by_rec.setdefault(id(r), (r, []))[1].append((f, sample))
        assert len(by_rec) == len([r for r in c["records"] if r.get("view") in VIEWS and r["row"] != "pex"]), cell
        for r, runs in by_rec.values():
            u = r["used"]
            for f, sample in runs:
                got = read_back[(cell, f)]
                assert [got["mos"], got["cap"], got["res"]] == u["sections"], (cell, r["row"], f)
                claimed = {k: u["corner"][k] for k in ("temp", "vdd", "v_cm", "v_ref")}
                assert not deckread.differences(got, claimed), (cell, r["row"], f)
                if sample is None:
                    assert [got[k] for k in B.SECTION_KINDS] == [u["corner"][k] for k in B.SECTION_KINDS], \
                        (cell, r["row"])
            samples = sorted({s for _, s in runs if s is not None})
            if samples:
                assert u["samples"] == len(samples) and samples == list(range(len(samples))), (cell, r["row"])
                first = next(f for f, s in runs if s == 0)
                assert read_back[(cell, first)]["mc"] == u["seed"], (cell, r["row"])


# --------------------------------------------------------------------------- the failing side

def _edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.fixture(scope="module")
def tt_deck(signed):
    """racer_core's nominal cal deck at tt on the schematic view, from the sign-off: its text, its
    definition, and the ss_hot corner's."""
    c = signed["cells"]["racer_core"]
    f = next(f for f, ((cn, v, s), _) in c["runs"].items() if (cn, v, s) == ("tt", "schematic", None)
             and f.name.startswith("cal_"))
    lib, sizes = library(), signed["sizes"]
    return {"folder": f, "text": (f / "deck.spice").read_text(),
            "want": definition(lib, c["spec"], sizes, "tt"), "other": definition(lib, c["spec"], sizes, "ss_hot")}


def _wrong_copies(d):
    """Copies of the tt deck, each with one condition of another corner (or none at all)."""
    t, w, o = d["text"], d["want"], d["other"]
    f = B.fmt
    return {
        "temp": _edit(t, f".temp {f(w['temp'])}\n", f".temp {f(o['temp'])}\n"),
        "mos": _edit(t, f"cornerMOShv.lib {w['mos']}\n", f"cornerMOShv.lib {o['mos']}\n"),
        "cap": _edit(t, f"cornerCAP.lib {w['cap']}\n", f"cornerCAP.lib {o['cap']}\n"),
        "res": _edit(t, f"cornerRES.lib {w['res']}\n", f"cornerRES.lib {o['res']}\n"),
        "vdd": _edit(t, f"VDD vdd 0 {f(w['vdd'])}\n", f"VDD vdd 0 {f(o['vdd'])}\n"),
        "v_cm": _edit(t, f"VCM vcm 0 {f(w['v_cm'])}\n", f"VCM vcm 0 {f(o['v_cm'])}\n"),
        "v_refp": _edit(t, f"VREFP vrefp 0 {f(w['v_refp'])}\n", f"VREFP vrefp 0 {f(o['v_refp'])}\n"),
        # (the example's V_cm - V_ref is 0 V at every corner: the other corner's V_cm less this one's V_ref)
        "v_refn": _edit(t, f"VREFN vrefn 0 {f(w['v_refn'])}\n", f"VREFN vrefn 0 {f(o['v_cm'] - w['v_ref'])}\n"),
        "c_p": _edit(t, f"CP vx 0 {f(w['c_p'])}\n", f"CP vx 0 {f(2 * w['c_p'])}\n"),
        "reltol": _edit(t, f".options reltol={f(w['reltol'])}\n", f".options reltol={f(10 * w['reltol'])}\n"),
        "no_temp": _edit(t, f".temp {f(w['temp'])}\n", "\n"),
        "mc": _edit(t, "* nominal corner: no Monte Carlo draw\n", "setseed 1\nmc_source\n"),
        "mc_unseeded": _edit(t, "* nominal corner: no Monte Carlo draw\n", "mc_source\n"),
        "altered": _edit(t, ".control\n", ".control\nalter vdd dc=0\n"),
    }


@pytest.mark.parametrize("what", ["temp", "mos", "cap", "res", "vdd", "v_cm", "v_refp", "v_refn", "c_p", "reltol",
                                  "no_temp", "mc", "mc_unseeded", "altered"])
def test_a_deck_edited_to_a_wrong_condition_fails(tt_deck, tmp_path, what):
    """The sign-off's deck reads back clean; a copy with one condition of another corner (or a doubled
    C_P, a tenfold reltol, no .temp, a Monte Carlo draw seeded or not, the supply altered in the control
    script) fails the check on that condition."""
    assert deckread.differences(deckread.ran_under(deckread.read(tt_deck["folder"])), tt_deck["want"]) == []
    p = tmp_path / "deck.spice"
    p.write_text(_wrong_copies(tt_deck)[what])
    bad = deckread.differences(deckread.ran_under(deckread.read(p)), tt_deck["want"])
    assert bad, what
    key = {"v_refp": "v_ref", "v_refn": "v_ref_n", "no_temp": "temp", "mc_unseeded": "mc"}.get(what, what)
    assert any(b.startswith(f"{key}:") for b in bad), (what, bad)


def test_a_wrong_noise_band_fails(signed, read_back, tmp_path):
    """racer_comp's noise deck with its band's start a decade off fails the band check."""
    c = signed["cells"]["racer_comp"]
    f = next(f for f, ((cn, v, s), _) in c["runs"].items() if (cn, v, s) == ("tt", "schematic", None)
             and f.name.startswith("noise_"))
    want = bands("racer_comp", c["spec"])
    assert band_differences(read_back[("racer_comp", f)], want) == []
    fmin, fmax = want["noise"]["dec"]
    text = (f / "deck.spice").read_text()
    old = f" {B.fmt(fmin)} {B.fmt(fmax)}\n"
    assert text.count(old) == 2
    p = tmp_path / "deck.spice"
    p.write_text(text.replace(old, f" {B.fmt(fmin / 10)} {B.fmt(fmax)}\n", 1))
    bad = band_differences(deckread.ran_under(deckread.read(p)), want)
    assert len(bad) == 1 and bad[0].startswith("noise dec fstart"), bad


def test_a_deck_rendered_at_a_swapped_corner_fails(signed, tmp_path):
    """render() given ss_hot's corner under tt's name (the swap a wrong lookup would make): its deck reads
    back ss_hot's sections, temperature, supply and references, which tt's definition refuses; a Monte
    Carlo sample rendered with the next sample's seed fails on its seed alone."""
    cell = "racer_core"
    c = signed["cells"][cell]
    spec, sizes = c["spec"], dict(signed["sizes"], cell=signed["sizes"]["cells"][cell])
    fig = cells.get(cell).figures
    lib = library()
    build = signed["build"]
    netlist = {"source": str(build / cell / "netlist" / f"{cell}.spice"), "nodes": ["n"] * len(cells.get(cell).pins)}
    bench = cells.get(cell).benches("racer sim")[0]

    def deck(ci, **kw):
        cond = B.conditions(spec, ci, sizes)
        vals = dict(fig.values(sizes), **fig.cond_values(cond, None, sizes))
        p = tmp_path / f"{ci['name']}_{kw.get('sample')}.spice"
        p.write_text(B.render(cell, bench, corner_info=ci, cond=cond, values=vals, netlist=netlist,
                              view="schematic", **kw))
        return deckread.ran_under(deckread.read(p))

    tt = B.corner(spec, "tt", sizes)
    swapped = dict(B.corner(spec, "ss_hot", sizes), name="tt")
    assert deckread.differences(deck(tt), definition(lib, spec, signed["sizes"], "tt")) == []
    bad = deckread.differences(deck(swapped), definition(lib, spec, signed["sizes"], "tt"))
    assert {b.split(":")[0] for b in bad} >= {"mos", "cap", "res", "temp", "vdd", "v_cm", "v_ref"}, bad
    mc = spec["conditions"]["monte_carlo"]
    sections = B.mc_sections(B.monte_carlo(spec), B.corner(spec, mc["corner"], sizes))
    k = mc["samples"] - 1                                   # the last sample of the short form's
    want = definition(lib, spec, signed["sizes"], mc["corner"], k)
    ok = deck(B.corner(spec, mc["corner"], sizes), sample=k, seed=mc["seed"] + k, sections=sections)
    assert deckread.differences(ok, want) == []
    off = deck(B.corner(spec, mc["corner"], sizes), sample=k, seed=mc["seed"] + k + 1, sections=sections)
    assert [b.split(":")[0] for b in deckread.differences(off, want)] == ["mc"]
    # a Monte Carlo sample rendered with another res section than its sections' fails on that alone
    other = next(s for s in lib["tokens"]["res"].values() if s != sections[2])
    off = deck(B.corner(spec, mc["corner"], sizes), sample=k, seed=mc["seed"] + k, sections=(*sections[:2], other))
    assert [b.split(":")[0] for b in deckread.differences(off, want)] == ["res"]


def test_monte_carlo_sections_take_an_optional_res_section():
    """mc_sections: the spec's mos_ and cap_ sections, and its res_ section where it names one, else the Monte
    Carlo corner's own res section; any other list is one line."""
    lib = library()
    ci = specmod.corner(dict(lib, conditions={}), "ss_hot")
    two = {"sections": ["mos_ss_mismatch", "cap_wcs_mismatch"]}
    assert B.mc_sections(two, ci) == ("mos_ss_mismatch", "cap_wcs_mismatch", "res_wcs")
    three = {"sections": ["res_wcs_mismatch", "mos_ss_mismatch", "cap_wcs_mismatch"]}
    assert B.mc_sections(three, ci) == ("mos_ss_mismatch", "cap_wcs_mismatch", "res_wcs_mismatch")
    for bad in (["mos_tt_mismatch"], ["mos_tt_mismatch", "cap_typ_mismatch", "res_typ_mismatch", "res_typ"],
                ["mos_tt_mismatch", "cap_typ_mismatch", "dio_typ"], ["mos_tt", "mos_tt_mismatch", "cap_typ"],
                "mos_tt_mismatch"):
        with pytest.raises(RacerInputError) as e:
            B.mc_sections({"sections": bad}, ci)
        assert "monte_carlo.sections" in str(e.value) and "\n" not in str(e.value), bad


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace(".temp ", ".temp 0\n.temp ", 1), ".temp is set 2 times"),
    (lambda t: t.replace(".lib cornerCAP.lib ", ".lib cornerCAP.lib cap_wcs\n.lib cornerCAP.lib ", 1),
     "loads cornerCAP.lib twice"),
    (lambda t: t.replace("VDD vdd 0 ", "VDD vdd 0 0\nVDD vdd 0 ", 1), "element VDD is defined twice"),
    (lambda t: t.replace(".endc", "", 1), "a .control without its .endc"),
])
def test_a_deck_that_says_a_condition_twice_is_one_line(tt_deck, tmp_path, edit, words):
    p = tmp_path / "deck.spice"
    p.write_text(edit(tt_deck["text"]))
    with pytest.raises(RacerInputError) as e:
        deckread.ran_under(deckread.read(p))
    assert words in str(e.value) and "\n" not in str(e.value) and str(p) in str(e.value)


def test_a_missing_deck_is_one_line(tmp_path):
    with pytest.raises(RacerInputError) as e:
        deckread.read(tmp_path)
    assert str(e.value) == f"no deck at '{tmp_path / 'deck.spice'}'"
