"""racer netlist: the schematic holds no size; the netlists follow sizes.tcl and the contract.

The default example's netlists are the sign-off's (its `racer netlist` of each cell, in the session's
build folder, on the default paths): xschem runs here only on what the sign-off does not netlist
(another sizing, a drawing to SVG, bad input)."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from racer import cells, schematic, sizing
from racer.errors import RacerInputError

from conftest import ROOT, racer

CELL = "racer_core"
CONTRACT = ".subckt racer_core VX VDAC VFB PR PS VREFP VCM VREFN S1P S1M S1N S2P S2M S2N S3 VDD VSS"
SCH = ROOT / "cells" / "racer_core" / "schematic" / "racer_core.sch"
core = cells.module(CELL, "layout")          # the array's grid rule (dummy count): cells/racer_core/layout.py


@pytest.fixture(scope="module")
def sized(signoff):
    """The sign-off's sizing folder (the default example): sizes.json, sizes.tcl."""
    d = signoff["sizing"]
    assert (d / "sizes.tcl").is_file(), "the sign-off did not size:\n" + signoff["out"][-2000:]
    return d


@pytest.fixture(scope="module")
def netlists(signoff):
    """The sign-off's netlist folder of each cell."""
    return {name: signoff["build"] / name / "netlist" for name in cells.names()}


def si(text):
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", text)
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}[m.group(2).lower()]
    return float(m.group(1)) * scale


def parse(path):
    """[(name, nets, model, {param: value})] of the .subckt; the header line."""
    head, devs = None, []
    for line in Path(path).read_text().splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt":
            head = " ".join(f)
            continue
        if f[0].startswith("."):
            continue
        params = dict(x.split("=", 1) for x in f if "=" in x)
        pos = [x for x in f[1:] if "=" not in x]
        devs.append((f[0], pos[:-1], pos[-1], {k: si(v) for k, v in params.items()}))
    return head, devs


def expected_devices(sizes):
    """What the netlist must hold, from sizes.json and the array's dummy rule alone."""
    d = sizes["cells"][CELL]["devices"]
    n = core.dummy_count(d["unit_cs"]["n"], d["unit_cr"]["n"], d["unit_cc"]["n"])
    caps = {("PS", "VX"): d["unit_cs"], ("PR", "VX"): d["unit_cr"], ("VDAC", "VX"): d["unit_cc"],
            ("VCM", "VSS"): dict(d["unit_dummy"], n=n)}
    return caps


def check_netlist(path, sizes, prefix_c, prefix_m):
    head, devs = parse(path)
    assert head == CONTRACT
    caps = expected_devices(sizes)
    d = sizes["cells"][CELL]["devices"]
    seen = {}
    for name, nets, model, par in devs:
        if model == "cap_cmim":
            assert name[0].upper() == prefix_c, name
            key = tuple(nets)
            assert key in caps, f"{name}: cmim on {key}"
            assert par["w"] == pytest.approx(caps[key]["w"], rel=1e-9)
            assert par["l"] == pytest.approx(caps[key]["l"], rel=1e-9)
            assert par["m"] == 1
            seen[key] = seen.get(key, 0) + 1
        else:
            assert model in ("sg13_hv_nmos", "sg13_hv_pmos"), name
            assert name[0].upper() == prefix_m, name
            pol = "n" if model.endswith("nmos") else "p"
            dev = "inv" if "I_" in name else ("s3" if name.endswith("_S3") else "s12")
            assert par["w"] == pytest.approx(d[dev]["w" + pol], rel=1e-9), name
            assert par["l"] == pytest.approx(d[dev]["l" + pol], rel=1e-9), name
            assert par["m"] == 1 and par["ng"] == 1
            seen[model] = seen.get(model, 0) + 1
    assert {k: seen.get(k) for k in caps} == {k: v["n"] for k, v in caps.items()}
    assert seen["sg13_hv_nmos"] == 14 and seen["sg13_hv_pmos"] == 14   # 7 gates + 7 inverters
    return devs


def test_schematic_holds_no_size():
    text = SCH.read_text()
    insts = [l for l in text.splitlines() if l.startswith("C {sg13g2_pr/")]
    assert len(insts) == 4 + 28
    for line in insts:
        attrs = dict(re.findall(r"(\w+)=([^\s}]+)", line.split("{", 2)[2]))
        for k in ("w", "l"):
            assert re.fullmatch(r"tcleval\(\$::racer\(\w+\)\)", attrs[k]), line
        assert attrs.get("m", "1") == "1"
        if "cap_cmim" in line:
            assert re.fullmatch(r"unit_\w+_n", attrs["units"]), line
    assert "ptap1" not in text       # a plain p+ ring extracts no ptap1 (see the LVS notes)


def test_default_netlists(sized, netlists, tmp_path):
    """The sign-off's netlists of the default example hold its sizes; the drawing's SVG (which the
    sign-off does not write) names them too, and the netlists written with it are the sign-off's."""
    nl = netlists[CELL]
    sizes = json.loads((sized / "sizes.json").read_text())
    lvs = check_netlist(nl / "racer_core_lvs.spice", sizes, "C", "M")
    sim = check_netlist(nl / "racer_core.spice", sizes, "X", "X")
    assert len(lvs) == len(sim)
    out = tmp_path / "netlist"
    p = racer("netlist", "--sizes-tcl", sized / "sizes.tcl", "--out", out, "--svg")
    assert p.returncode == 0, p.stdout + p.stderr
    assert (out / "racer_core.svg").read_text().lstrip().startswith("<svg")
    assert "C_S: 4 units of 4.03u x 4.03u" in (out / "racer_core.svg").read_text()
    for name in ("racer_core_lvs.spice", "racer_core.spice"):
        assert parse(out / name) == parse(nl / name), name


def test_netlist_follows_sizes_tcl(sized, tmp_path):
    """Other sizes in a copy of sizes.tcl: the netlist carries them, and nothing else."""
    s = sizing.size(150e-15, 160e-15, 2e-12, 1.2, 12, averages_max=32)     # another sizing: other caps, C_C count, switches
    s["cells"][CELL]["devices"]["s3"]["wn"] = 2.35e-6      # and a hand edit of one switch
    s["cells"][CELL]["devices"]["inv"]["lp"] = 0.55e-6
    tcl = tmp_path / "sizes.tcl"
    tcl.write_text(sizing.to_tcl(s))
    out = tmp_path / "nl"
    lvs, sim = schematic.netlist("racer_core", tcl, out)
    sizes = json.loads(sizing.to_json(s))
    check_netlist(lvs, sizes, "C", "M")
    check_netlist(sim, sizes, "X", "X")
    assert "w=2.35u" in lvs.read_text() and "l=0.55u" in sim.read_text()


def test_sim_netlist_loads_in_ngspice(netlists, tmp_path):
    """The simulation subckt (the sign-off's) runs an operating point with the kit's models (S3 closed)."""
    assert shutil.which("ngspice"), "ngspice not on PATH: run scripts/setup.sh"
    from racer import kit
    sim = netlists[CELL] / "racer_core.spice"
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"setcs sourcepath = ( $sourcepath {kit.ngspice_models()} )\n"
        f"osdi '{kit.ngspice_osdi()}/psp103.osdi'\n")
    pins = CONTRACT.split()[2:]
    volt = dict(VDD=3.3, VSS=0, VCM=1.65, VREFP=3.3, VREFN=0, VDAC=1.65, VFB=1.2, S3=3.3, S1M=3.3, S2M=3.3)
    src = "\n".join(f"V{p} {p} 0 {volt.get(p, 0)}" for p in pins if p not in ("VX", "PR", "PS"))
    (tmp_path / "op.sp").write_text(
        f"* op\n.lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.include {sim}\n"
        f"X1 {' '.join(pins)} racer_core\n{src}\n"
        ".control\nop\nprint v(vx) v(pr) v(ps)\n.endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, env=kit.tool_env())
    got = dict(re.findall(r"v\((\w+)\) = ([-0-9.e+]+)", p.stdout))
    assert got, p.stdout[-2000:] + p.stderr[-2000:]
    assert float(got["vx"]) == pytest.approx(1.2, abs=1e-3)     # S3 closed: V_x follows VFB
    assert float(got["pr"]) == pytest.approx(1.65, abs=1e-3)    # S1M closed: PR at V_cm
    assert float(got["ps"]) == pytest.approx(1.65, abs=1e-3)


@pytest.mark.parametrize("edit, msg", [
    (lambda t: "", "missing"),
    (lambda t: t.replace("set ::racer(s3_wn)", "set ::racer(s3_wnx)"), "s3_wn"),
    (lambda t: t + "puts hello\n", "not a `set"),
    (lambda t: re.sub(r"(unit_cc_n\)) \d+", r"\1 2.5", t), "whole count"),
])
def test_bad_sizes_tcl(sized, tmp_path, edit, msg):
    tcl = tmp_path / "sizes.tcl"
    tcl.write_text(edit((sized / "sizes.tcl").read_text()))
    with pytest.raises(RacerInputError, match=msg):
        schematic.netlist("racer_core", tcl, tmp_path / "nl")
    p = racer("netlist", "--sizes-tcl", tcl, "--out", tmp_path / "nl")
    assert p.returncode == 2 and p.stderr.startswith("racer netlist: error:") and len(p.stderr.splitlines()) == 1


def test_a_plain_capacitor_fails_the_netlist_check(sized, tmp_path):
    """A schematic with a plain capacitor (xschem's devices/capa.sym, "C99 VX VSS 10f") beside the kit's
    cmim units: `racer netlist` fails (exit 1) with one line naming it, and writes no netlist. LVS
    compares the kit's devices: a plain C in the reference is no device the layout can match."""
    sch = tmp_path / "racer_core.sch"
    sch.write_text(SCH.read_text().rstrip("\n") + "\n"
                   "C {capa.sym} 4000 4000 0 0 {name=C99 m=1 value=10f footprint=1206 device=\"ceramic capacitor\"}\n"
                   "C {lab_pin.sym} 4000 3970 0 0 {name=l_c99p sig_type=std_logic lab=VX}\n"
                   "C {lab_pin.sym} 4000 4030 0 0 {name=l_c99m sig_type=std_logic lab=VSS}\n")
    out = tmp_path / "nl"
    p = racer("netlist", "--schematic", sch, "--sizes-tcl", sized / "sizes.tcl", "--out", out)
    assert p.returncode == 1, p.stdout + p.stderr
    lines = p.stdout.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in p.stderr, p.stdout + p.stderr
    assert "C99 is a plain capacitor (no model), not the kit's cap_cmim" in lines[0], lines[0]
    assert not list(out.glob("*.spice"))


def test_xschem_that_never_ends_fails_by_its_cpu_seconds(tmp_path, monkeypatch):
    """xschem has no wall-clock limit (a loaded machine's slow run is no failure): one that spins is
    stopped by its CPU-seconds guard (racer.guard), and the netlist step fails with one line saying so."""
    fake = tmp_path / "xschem"
    fake.write_text("#!/bin/sh\nwhile :; do :; done\n")
    fake.chmod(0o755)
    monkeypatch.setattr(schematic, "XSCHEM_CPU_S", 1)
    with pytest.raises(schematic.NetlistError) as e:
        schematic._run_xschem(str(fake), ["-x", "-q"], cwd=tmp_path)
    assert str(e.value) == "xschem used its 1 CPU seconds (a hang guard: it did not end)"


def test_missing_sizes_tcl(tmp_path):
    p = racer("netlist", "--sizes-tcl", tmp_path / "none.tcl", "--out", tmp_path / "nl")
    assert p.returncode == 2 and "sizes.tcl" in p.stderr and "does not exist" in p.stderr


def test_default_paths_follow_racer_build(signoff, netlists):
    """The sign-off ran `racer netlist --cell <cell>` with no --sizes-tcl and no --out, under its
    RACER_BUILD: each cell's netlists lie in <RACER_BUILD>/<cell>/netlist/, read from its sizing/."""
    for name, nl in netlists.items():
        argv = (signoff["build"] / "signoff_logs" / f"{name}_netlist.txt").read_text().splitlines()[0].split()
        assert argv[-3:] == ["netlist", "--cell", name], argv
        assert (nl / f"{name}_lvs.spice").is_file() and (nl / f"{name}.spice").is_file()


def test_array_grid_rule():
    g = core.grid(4, 4, 8)
    assert (g["cols"], g["rows"], g["n_dummy"]) == (6, 6, 20)     # 4x4 active units in a 6x6 grid
    assert core.dummy_count(4, 4, 2) == 6 * 6 - 10                 # short C_C rows are filled with dummies
    assert core.dummy_count(4, 4, 12) == 6 * 8 - 20
    with pytest.raises(RacerInputError):
        core.dummy_count(4, 2, 8)


@pytest.mark.parametrize("cell", ["racer_core", "racer_comp", "racer_dac"])
def test_committed_drawing_is_what_the_script_draws(tmp_path, cell):
    """cells/<cell>/schematic/<cell>.sch and .sym are the output of its draw.py, unchanged."""
    import importlib.util
    folder = ROOT / "cells" / cell / "schematic"
    spec = importlib.util.spec_from_file_location(f"draw_{cell}", folder / "draw.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    mod.draw_sch(tmp_path)
    mod.draw_sym(tmp_path)
    for name in (f"{cell}.sch", f"{cell}.sym"):
        assert (tmp_path / name).read_text() == (folder / name).read_text(), name


def test_comparator_netlist_follows_the_sizing(sized, netlists):
    """racer_comp's netlists (the sign-off's): the contract's pins, every device of the drawing, sizes
    from sizes.json."""
    head, devs = parse(netlists["racer_comp"] / "racer_comp_lvs.spice")
    assert head.split()[1:] == ["racer_comp", "VX", "VCM", "VFB", "AZ", "CLK", "DOUT", "IBIAS", "VDD", "VSS"]
    assert head.split()[2:] == cells.get("racer_comp").pins
    comp = json.loads((sized / "sizes.json").read_text())["cells"]["racer_comp"]["devices"]
    by = {name.upper(): (nets, model, prm) for name, nets, model, prm in devs}
    assert by["MM2"][0][1] == "VX" and by["MM1"][0][1] == "VCM"             # the pair's gates
    assert by["MM2"][2]["w"] == pytest.approx(comp["in"]["w"]) and by["MM2"][2]["l"] == pytest.approx(comp["in"]["l"])
    assert by["MM9"][2]["w"] == pytest.approx(comp["tail1"]["w"])
    caps = [d for d in devs if d[2] == "cap_cmim"]
    assert len(caps) == 4 and all(c[3]["w"] == pytest.approx(comp["oos"]["w"]) for c in caps)
    assert len([d for d in devs if d[2].startswith("sg13_hv_")]) == 59
