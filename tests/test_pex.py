"""racer pex: klayout-pex on a one-cmim cell drawn here, checked by an independent AC measurement in
ngspice against the kit's area/perimeter formula; bad input. kpex must be installed (CI runs
scripts/setup-pex.sh): a missing pex venv fails these tests, it does not skip them."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from racer import kit as kitmod
from racer import pex, spice

RACER = [sys.executable, "-m", "racer.cli"]
ROOT = Path(__file__).resolve().parent.parent
W, L = 12e-6, 8e-6            # drawn cmim (MIM layer), metres
CELL = "tinycap"


def draw_cmim(path, w_um, l_um, cell=CELL, plus="PS", minus="VX"):
    """One cap_cmim: MIM 36/0 over Metal5 67/0 (enclosure 0.6) under TopMetal1 126/0, joined by
    TopVia1 125/0 (0.42 squares, 0.36 inside MIM); labels on /25, pins on /2."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)

    def um(v):
        return int(round(v * 1000))

    def box(layer, x1, y1, x2, y2):
        top.shapes(ly.layer(*layer)).insert(kdb.Box(um(x1), um(y1), um(x2), um(y2)))

    box((36, 0), 0, 0, w_um, l_um)
    box((67, 0), -0.6, -0.6, w_um + 0.6, l_um + 0.6)
    box((126, 0), 0.2, 0.2, w_um - 0.2, l_um - 0.2)
    x = 0.36
    while x + 0.78 <= w_um + 1e-9:
        y = 0.36
        while y + 0.78 <= l_um + 1e-9:
            box((125, 0), x, y, x + 0.42, y + 0.42)
            y += 1.26
        x += 1.26
    box((126, 2), w_um / 2 - 0.5, l_um / 2 - 0.5, w_um / 2 + 0.5, l_um / 2 + 0.5)
    box((67, 2), -0.6, -0.6, -0.1, -0.1)
    top.shapes(ly.layer(126, 25)).insert(kdb.Text(plus, kdb.Trans(um(w_um / 2), um(l_um / 2))))
    top.shapes(ly.layer(67, 25)).insert(kdb.Text(minus, kdb.Trans(um(-0.35), um(-0.35))))
    ly.write(str(path))
    return path


def racer(*argv, env=None):
    return subprocess.run(RACER + list(argv), capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=env, cwd=ROOT)


def cmim_formula(w, l):
    f = kitmod.FACTS["ihp-sg13g2"]
    return f["cmim_ca"] * w * l + f["cmim_cp"] * 2 * (w + l)


def require_kpex():
    exe = pex.pex_venv() / "bin" / "kpex"
    if not exe.is_file():
        pytest.fail(f"klayout-pex is not installed in {pex.pex_venv()}: run scripts/setup-pex.sh")


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    d = tmp_path_factory.mktemp("pex_tiny")
    gds = draw_cmim(d / f"{CELL}.gds", W * 1e6, L * 1e6)
    lvs = d / f"{CELL}_lvs.spice"
    lvs.write_text(f".subckt {CELL} PS VX\nC1 PS VX cap_cmim w={W:.4g} l={L:.4g} m=1\n.ends {CELL}\n")
    return d, gds, lvs


@pytest.fixture(scope="module", params=["C", "RC"])
def extracted(request, tiny):
    require_kpex()
    d, gds, lvs = tiny
    mode = request.param
    env = dict(os.environ, RACER_BUILD=str(d / f"build_{mode}"))
    out = d / f"pex_{mode}"
    p = racer("pex", str(gds), "--schematic", str(lvs), "--topcell", CELL, "--out", str(out),
              "--mode", mode, env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    res = json.loads((d / f"build_{mode}" / "racer_core" / "results" / f"pex_{CELL}.json").read_text())
    return mode, out / f"{CELL}_pex.spice", res


def ac_capacitance(netlist, tmp, f=1e6):
    """C between PS and VX of the extracted subckt (PS driven, VX and sub! at AC ground), by ngspice."""
    K = kitmod.kit_dir()
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"setcs sourcepath = ( $sourcepath {K}/libs.tech/ngspice/models )\n")
    (tmp / "ac.sp").write_text(f"""* C(PS, VX) of the extracted cell
.lib cornerCAP.lib cap_typ
.include {netlist}
X1 ps vx sb {CELL}
VPS ps 0 dc 0 ac 1
VVX vx 0 0
VSB sb 0 0
.control
ac lin 1 {f} {f}
let cmeas = abs(imag(i(VVX)))/(2*pi*{f})
print cmeas
.endc
.end
""")
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp, capture_output=True, text=True, env=env,
                       stdin=subprocess.DEVNULL)
    m = re.search(r"^\s*cmeas\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)
    assert m, p.stdout + p.stderr
    return float(m.group(1))


def test_extracts_and_loads(extracted):
    mode, net, res = extracted
    assert net.is_file()
    rec = res[0]
    assert (rec["row"], rec["view"], rec["value"]) == ("pex", "extracted", 1)
    assert rec["detail"]["loads_in_ngspice"] is True
    assert rec["detail"]["lvs_match"] is True
    assert rec["detail"]["n_caps"] >= 1
    assert (rec["detail"]["n_res"] > 0) == (mode == "RC")
    assert pex.loads_in_ngspice(net) is True


def test_pins_and_blackboxed_cmim(extracted):
    mode, net, res = extracted
    text = net.read_text()
    # kpex writes the pins in an order of its own (seen both VX PS and PS VX from one layout, run to
    # run); racer pex puts the LVS netlist's order, sub! last, whatever kpex gave
    assert sorted(spice.read(res[0]["detail"]["raw_netlist"]).pins(CELL)) == sorted(["VX", "PS", "sub!"])
    assert spice.read(net).pins(CELL) == ["PS", "VX", "sub!"]
    assert [sub.name for sub in spice.read(net).subckts] == [CELL]
    # --blackbox true: the cmim stays a model instance with the drawn size
    inst = [ln for ln in text.splitlines() if re.search(r"\bcap_cmim\b", ln) and ln.upper().startswith("X")]
    assert len(inst) == 1, text
    w = float(re.search(r"\bw=([0-9.eE+-]+)", inst[0]).group(1))
    l = float(re.search(r"\bl=([0-9.eE+-]+)", inst[0]).group(1))
    assert (w, l) == (pytest.approx(W, rel=1e-6), pytest.approx(L, rel=1e-6))


def test_cmim_value_by_ac(extracted, tmp_path):
    mode, net, res = extracted
    c = ac_capacitance(net, tmp_path / "ac")
    c0 = cmim_formula(W, L)
    # the model's C plus a little wiring fringe; a factor 2 (or a lost cmim) is far outside
    assert c == pytest.approx(c0, rel=0.03), (c, c0)
    assert c >= c0 * 0.999
    # the results' VX coupling is the parasitic part only: small against the cmim, and PS is in it
    detail = res[0]["detail"]
    assert 0 < detail["net_coupling_f"]["PS"] < 0.03 * c0
    assert c - c0 == pytest.approx(detail["net_coupling_f"]["PS"], rel=0.2, abs=0.05e-15)


def test_missing_gds_exits_2(tmp_path):
    p = racer("pex", str(tmp_path / "nope.gds"), "--out", str(tmp_path / "o"),
              env=dict(os.environ, RACER_BUILD=str(tmp_path)))
    assert p.returncode == 2
    assert p.stderr.count("\n") == 1 and "nope.gds" in p.stderr and "Traceback" not in p.stderr


def test_unknown_topcell_exits_2(tiny, tmp_path):
    d, gds, lvs = tiny
    p = racer("pex", str(gds), "--topcell", "nosuch", "--out", str(tmp_path / "o"),
              env=dict(os.environ, RACER_BUILD=str(tmp_path)))
    assert p.returncode == 2
    assert "nosuch" in p.stderr and p.stderr.count("\n") == 1


def test_missing_pex_venv_exits_2_with_hint(tiny, tmp_path):
    d, gds, lvs = tiny
    env = dict(os.environ, RACER_BUILD=str(tmp_path), RACER_PEX_VENV=str(tmp_path / "no-venv"))
    p = racer("pex", str(gds), "--schematic", str(lvs), "--topcell", CELL, "--out", str(tmp_path / "o"), env=env)
    assert p.returncode == 2
    assert "run scripts/setup-pex.sh" in p.stderr and p.stderr.count("\n") == 1


def test_kpex_that_never_ends_fails_by_its_cpu_seconds(tiny, tmp_path, monkeypatch):
    """kpex has no wall-clock limit: one that spins is stopped by its CPU-seconds guard (racer.guard) and
    the extraction fails with one line saying so (a stand-in kpex in a venv of its own)."""
    d, gds, lvs = tiny
    venv = tmp_path / "venv"
    (venv / "bin").mkdir(parents=True)
    (venv / "bin" / "kpex").write_text("#!/bin/sh\nwhile :; do :; done\n")
    (venv / "bin" / "kpex").chmod(0o755)
    monkeypatch.setenv("RACER_PEX_VENV", str(venv))
    monkeypatch.setattr(pex, "KPEX_CPU_S", 1)
    with pytest.raises(pex.PexError) as e:
        pex.extract(gds, lvs, tmp_path / "out", CELL)
    assert str(e.value).startswith("kpex used its 1 CPU seconds (a hang guard: it did not end) (log ")
    assert "\n" not in str(e.value)


def test_parasitics_parser(tmp_path):
    f = tmp_path / "n.spice"
    f.write_text(".SUBCKT t VX PS sub!\nX$1 PS VX cap_cmim w=1e-05 l=1e-05 m=1\n"
                 "Cext_1 PS sub! 1.5f\nCext_2 PS VX.P0.Metal5 0.5f\nCext_3 sub! VX 2f\n"
                 "Cext_4 VX.a VX.b 9f\nRext_1 VX VX.P0.Metal5 0.04\n.ENDS t\n")
    s = pex.parasitics(f, "VX")
    assert (s["n_caps"], s["n_res"]) == (4, 1)
    assert s["net_coupling_f"] == {"PS": pytest.approx(0.5e-15), "sub!": pytest.approx(2e-15)}
    assert s["net_total_f"] == pytest.approx(2.5e-15)


def test_ports_put_in_the_schematic_order(tmp_path):
    """kpex's port order is the layout's, and not even the same from run to run: racer pex rewrites
    the header by name, keeps extra layout ports after the schematic's and kpex's sub! last."""
    raw = tmp_path / "raw.spice"
    raw.write_text("* kpex\n.SUBCKT top B sub! A\n+ X\nX$1 A B cap_cmim w=1e-05 l=1e-05 m=1\n"
                   "Cext_1 A sub! 1f\n.ENDS top\n")
    out = tmp_path / "top_pex.spice"
    order, missing, extra = pex._write_stable(raw, out, "top", spice.read(raw).pins("top"),
                                              ["A", "B", "C"], ["kpex", "extract"], 1.0)
    assert order == ["A", "B", "C", "X", "sub!"]
    assert (missing, extra) == (["C"], ["X"])
    assert spice.read(out).pins("top") == order
    body = [ln for ln in out.read_text().splitlines() if ln and not ln.startswith("*")]
    assert body[1:] == ["X$1 A B cap_cmim w=1e-05 l=1e-05 m=1", "Cext_1 A sub! 1f", ".ENDS top"]
    assert spice.read(out).top().name == "top"
