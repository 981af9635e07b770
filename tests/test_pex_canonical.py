"""The extracted netlist in canonical form (racer.spice.canonical_netlist): kpex numbers internal nets and
instances and orders lines differently on every run; racer pex writes a text that depends on the
circuit only. Unit tests on hand-written netlists scrambled the way kpex scrambles them, then two real
extractions of racer_core (generated here, with internal nets) that must give the same file byte for
byte. kpex must be installed (scripts/setup-pex.sh): without it the real extractions fail."""
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from racer import pex, spice

ROOT = Path(__file__).resolve().parent.parent
RACER = [sys.executable, "-m", "racer.cli"]

# an inverter chain fragment with two internal nets, a blackboxed cmim, parallel caps, a continuation
NET = r"""*********************************************************
*** NGSPICE file created by KLayout-PEX 0.6.12
***     Date: 2026-12-16 19:22:52
*********************************************************

.SUBCKT top IN OUT VDD VSS
+ sub!
X$1 \$5 IN VSS VSS sg13_hv_nmos w=3e-07 l=4.5e-07 as=1.02e-13 ad=1.02e-13
+ ps=1.28e-06 pd=1.28e-06
X$2 \$5 IN VDD VDD sg13_hv_pmos w=6e-07 l=4e-07 as=2.04e-13 ad=2.04e-13
+ ps=1.88e-06 pd=1.88e-06
X$3 OUT \$5 \$7 VSS sg13_hv_nmos w=8.5e-07 l=4.5e-07 as=2.89e-13 ad=2.89e-13
+ ps=2.38e-06 pd=2.38e-06
X$4 \$7 VSS cap_cmim w=4.03e-06 l=4.03e-06 m=1
X$5 \$7 VSS cap_cmim w=4.03e-06 l=4.03e-06 m=1
Cext_1 \$5 \$7 0.0191731f
Cext_2 \$5 IN 0.212511f
Cext_3 \$5 VDD 0.366276f
Cext_4 \$5 VSS 0.0143969f
Cext_5 \$5 VSS 0.0854228f
Cext_6 \$7 OUT 0.25f
Cext_7 \$7 VSS 15.5796f
Cext_8 IN sub! 0.1f
Cext_9 OUT VDD 0.00120492f
.ENDS top
"""

# RC mode: nets split into NET.<piece>.<layer> nodes, resistors between them
NET_RC = r"""* kpex RC
.SUBCKT top VX S3 VDD VSS
X$1 VX.P0.nSD S3.P0.GatPoly \$16.P0.nSD VSS sg13_hv_nmos w=8.5e-07 l=4.5e-07
X$2 \$16 S3.P1.GatPoly VDD.P0.pSD VDD sg13_hv_pmos w=1.7e-06 l=4e-07
X$3 \$16.P1.nSD \$9.P0.GatPoly VSS.P0.nSD VSS sg13_hv_nmos w=3e-07 l=4.5e-07
X$4 \$9 S3.P2.GatPoly VSS.P1.nSD VSS sg13_hv_nmos w=3e-07 l=4.5e-07
Cext_1 \$16.$0.GatPoly VX.$2.Metal1 0.0162806f
Cext_2 \$16.$1.Metal1 S3.$10.Metal3 0.00197796f
Cext_3 \$16.$1.Metal1 VSS 0.012973f
Cext_4 \$9.$0.GatPoly VDD.$4.Metal1 0.00171415f
Cext_5 \$9.P0.GatPoly \$16.$1.Metal1 0.00706215f
Cext_6 VX.$2.Metal1 VSS 66.6067f
Rext_1 \$16 \$16.$1.Metal1 17
Rext_2 \$16.$1.Metal1 \$16.P0.nSD 0.891789361491
Rext_3 \$16.$0.GatPoly \$16.P1.nSD 19.425
Rext_4 \$9 \$9.P0.GatPoly 18.6945574253
Rext_5 \$9.$0.GatPoly \$9.P0.GatPoly 1.1
Rext_6 VX VX.P0.nSD 9
Rext_7 VX VX.$2.Metal1 0.00132399299475
Rext_8 S3 S3.P0.GatPoly 20.5
Rext_9 S3 S3.P1.GatPoly 20.5
Rext_10 S3.P2.GatPoly S3.$10.Metal3 18
Rext_11 S3 S3.$10.Metal3 1.06652723711
Rext_12 VDD VDD.P0.pSD 17
Rext_13 VDD.$4.Metal1 VDD.P0.pSD 0.650319044732
Rext_14 VSS VSS.P0.nSD 17
Rext_15 VSS VSS.P1.nSD 17
.ENDS top
"""


def logical(text):
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        elif s and not s.startswith("*"):
            out.append(s)
    return out


def scramble(text, seed):
    """What kpex does between two runs: other numbers for the internal nets (\\$N) and the instances,
    the two nets of a C or R in either order, the lines in another order, other line breaks."""
    rnd = random.Random(seed)
    lines = logical(text)
    start = next(i for i, s in enumerate(lines) if s.lower().startswith(".subckt"))
    end = next(i for i, s in enumerate(lines) if s.lower().startswith(".ends"))
    nets = sorted(set(re.findall(r"\\\$\d+", "\n".join(lines[start + 1:end]))))
    new = rnd.sample(range(2, 10 * len(nets) + 20), len(nets))
    rename = {n: f"\\${k}" for n, k in zip(nets, new)}
    body = []
    for s in lines[start + 1:end]:
        tok = s.split()
        tok[1:] = [re.sub(r"^\\\$\d+", lambda m: rename[m.group(0)], t) for t in tok[1:]]
        if tok[0][0].upper() in "CR" and rnd.random() < 0.5:
            tok[1], tok[2] = tok[2], tok[1]
        tok[0] = re.sub(r"\d+$", lambda m: str(rnd.randrange(1, 10000)), tok[0])
        body.append(tok)
    rnd.shuffle(body)
    seen = set()
    for tok in body:                                   # instance names stay unique
        while tok[0].lower() in seen:
            tok[0] += "0"
        seen.add(tok[0].lower())
    date = f"Date: 2027-0{rnd.randrange(1, 9)}-11 0{rnd.randrange(10)}:1{rnd.randrange(10)}:00"
    raw = text.splitlines()
    banner = raw[:next(i for i, s in enumerate(raw) if s.strip().lower().startswith(".subckt"))]
    out = [re.sub(r"Date: .*", date, s) for s in banner] or [f"* {date}"]
    out += [lines[start]]
    for tok in body:
        cut = rnd.randrange(3, max(4, len(tok) + 1))
        out.append(" ".join(tok[:cut]) + ("\n+ " + " ".join(tok[cut:]) if tok[cut:] else ""))
    return "\n".join(out + lines[end:]) + "\n"


def body_lines(text):
    return [ln for ln in text.splitlines() if ln and not ln.startswith("*")]


# ---------------------------------------------------------------------------------------------
# unit tests

@pytest.mark.parametrize("text", [NET, NET_RC], ids=["C", "RC"])
def test_same_circuit_same_text(text):
    ref = spice.canonical_netlist(text, "top")
    for seed in range(40):
        other = scramble(text, seed)
        assert other != text
        assert spice.canonical_netlist(other, "top") == ref, seed
    assert spice.canonical_netlist(ref, "top") == ref   # a fixed point


def test_hand_scrambled_copy():
    """Written out by hand: other numbers, order, caps turned round, other breaks, no banner."""
    other = r""".SUBCKT top IN OUT VDD VSS sub!
Cext_41 VSS \$12 0.0854228f
Cext_3 OUT \$3 0.25f
X$9 \$3 VSS cap_cmim w=4.03e-06 l=4.03e-06 m=1
X$17 OUT \$12 \$3 VSS sg13_hv_nmos w=8.5e-07
+ l=4.5e-07 as=2.89e-13 ad=2.89e-13 ps=2.38e-06 pd=2.38e-06
Cext_1 IN \$12 0.212511f
Cext_2 \$12 VSS 0.0143969f
Cext_7 \$12 VDD 0.366276f
X$2 \$12 IN VDD VDD sg13_hv_pmos w=6e-07 l=4e-07 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
Cext_11 OUT VDD 0.00120492f
X$1 \$12 IN VSS VSS sg13_hv_nmos w=3e-07 l=4.5e-07 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
Cext_12 sub! IN 0.1f
Cext_9 \$3 \$12 0.0191731f
X$4 \$3 VSS cap_cmim w=4.03e-06 l=4.03e-06 m=1
Cext_6 VSS \$3 15.5796f
.ENDS top
"""
    assert spice.canonical_netlist(other, "top") == spice.canonical_netlist(NET, "top")


@pytest.mark.parametrize("old,new", [
    ("Cext_6 \\$7 OUT 0.25f", "Cext_6 \\$7 OUT 0.26f"),        # a value
    ("Cext_6 \\$7 OUT 0.25f", "Cext_6 \\$5 OUT 0.25f"),        # a connection
    ("X$4 \\$7 VSS cap_cmim", "X$4 VSS \\$7 cap_cmim"),        # a cmim turned round
    ("Cext_5 \\$5 VSS 0.0854228f\n", ""),                      # a parallel cap less
])
def test_other_circuit_other_text(old, new):
    assert old in NET
    assert spice.canonical_netlist(NET.replace(old, new), "top") != spice.canonical_netlist(NET, "top")


def test_form_of_the_output():
    out = spice.canonical_netlist(NET, "top")
    lines = out.splitlines()
    assert lines[0] == ".SUBCKT top IN OUT VDD VSS sub!"      # the header's port order, continuation joined
    assert lines[-1] == ".ENDS top"
    assert not any(ln.startswith(("*", "+")) for ln in lines)  # no banner, no date, lines joined
    nets = {t for ln in lines[1:-1] for t in ln.split()[1:] if "=" not in t and not re.match(r"[-0-9.]", t)}
    assert {"n1", "n2"} <= nets and not any("$" in n for n in nets)
    # devices, then caps; kpex's name prefixes, numbered from 1 in order
    names = [ln.split()[0] for ln in lines[1:-1]]
    assert names == [f"X${k}" for k in range(1, 6)] + [f"Cext_{k}" for k in range(1, 10)]
    # values and parameters exactly as kpex wrote them, parallel caps kept apart and sorted
    for tok in ("0.0191731f", "0.0854228f", "15.5796f", "0.00120492f", "w=8.5e-07", "pd=2.38e-06"):
        assert tok in out
    par = [ln.split()[1:] for ln in lines if ln.split()[-1] in ("0.0143969f", "0.0854228f")]
    assert len(par) == 2 and par[0][:2] == par[1][:2] and par[0][1] == "VSS", out
    assert [p[2] for p in par] == ["0.0143969f", "0.0854228f"]


def test_ports_keep_their_names_and_order(tmp_path):
    text = NET.replace(".SUBCKT top IN OUT VDD VSS\n+ sub!", ".SUBCKT top VSS sub! OUT IN VDD")
    out = spice.canonical_netlist(text, "top")
    assert out.splitlines()[0] == ".SUBCKT top VSS sub! OUT IN VDD"
    f = tmp_path / "c.spice"
    f.write_text(out)
    assert spice.read(f).pins("top") == ["VSS", "sub!", "OUT", "IN", "VDD"]


def test_rc_suffixes_survive(tmp_path):
    out = spice.canonical_netlist(NET_RC, "top")
    nodes = [t for ln in out.splitlines()[1:-1] for t in ln.split()[1:]
             if "=" not in t and not re.match(r"[-0-9.]", t) and not t.startswith("sg13")]
    internal = [n for n in nodes if re.match(r"n\d", n)]
    # every internal net renamed, its pieces keep their .<piece>.<layer> suffix, the net has no '.'
    assert not any("\\$" in n.split(".")[0] for n in nodes)
    suffix = lambda ns: sorted(n[n.index("."):] for n in ns if "." in n)
    raw_internal = re.findall(r"\\\$\d+[^\s]*", NET_RC)
    assert suffix(internal) == suffix(raw_internal)
    assert {n.split(".")[0] for n in internal} == {"n1", "n2"}
    # port nodes untouched
    assert suffix([n for n in nodes if not re.match(r"n\d", n)]) == suffix(
        re.findall(r"(?<![\\$\w])(?:VX|S3|VDD|VSS)\.[^\s]+", NET_RC))
    # parasitics() reads the same counts, totals and couplings of the port net
    a, b = tmp_path / "raw.spice", tmp_path / "canon.spice"
    a.write_text(NET_RC)
    b.write_text(out)
    sa, sb = pex.parasitics(a, "VX"), pex.parasitics(b, "VX")
    assert (sa["n_caps"], sa["n_res"]) == (sb["n_caps"], sb["n_res"]) == (6, 15)
    assert sa["c_total_f"] == sb["c_total_f"] and sa["net_total_f"] == sb["net_total_f"]
    assert sa["net_coupling_f"]["VSS"] == sb["net_coupling_f"]["VSS"]


def test_symmetric_nets_get_stable_names():
    """Two identical chains IN - a - OUT and IN - b - OUT: a and b cannot be told apart, yet each gets
    its own name and the text is the same whichever kpex numbered first."""
    chain = r""".SUBCKT sym IN OUT
X$1 IN \$4 cap_cmim w=4e-06 l=4e-06 m=1
X$2 OUT \$4 cap_cmim w=4e-06 l=4e-06 m=1
X$3 IN \$6 cap_cmim w=4e-06 l=4e-06 m=1
X$4 OUT \$6 cap_cmim w=4e-06 l=4e-06 m=1
Cext_1 \$4 \$6 0.01f
Cext_2 \$4 IN 0.2f
Cext_3 \$6 IN 0.2f
.ENDS sym
"""
    ref = spice.canonical_netlist(chain, "sym")
    assert "n1" in ref and "n2" in ref
    for seed in range(20):
        assert spice.canonical_netlist(scramble(chain, seed), "sym") == ref
    # broken symmetry: which net carries the odd cap follows the circuit, not the numbering
    a = spice.canonical_netlist(chain.replace("Cext_3 \\$6 IN 0.2f", "Cext_3 \\$6 IN 0.3f"), "sym")
    b = spice.canonical_netlist(chain.replace("Cext_2 \\$4 IN 0.2f", "Cext_2 \\$4 IN 0.3f"), "sym")
    assert a == b != ref


def test_interchangeable_rings():
    """Six internal nets all alike to colour refinement (each on two equal caps), as one ring of six in
    one netlist and as two rings of three in the other: different circuits, different texts; each
    stays the same under renumbering."""
    def ring(groups):
        lines, k = [".SUBCKT ring A"], 0
        for g in groups:
            for i in range(len(g)):
                k += 1
                lines.append(f"Cext_{k} \\${g[i]} \\${g[(i + 1) % len(g)]} 1f")
        k += 1
        lines.append(f"Cext_{k} A \\${groups[0][0]} 2f")
        return "\n".join(lines + [".ENDS ring"]) + "\n"
    six = ring([[3, 4, 5, 6, 7, 8]])
    two = ring([[3, 4, 5], [6, 7, 8]])
    c6, c33 = spice.canonical_netlist(six, "ring"), spice.canonical_netlist(two, "ring")
    assert c6 != c33
    for seed in range(10):
        assert spice.canonical_netlist(scramble(six, seed), "ring") == c6
        assert spice.canonical_netlist(scramble(two, seed), "ring") == c33


def test_name_clash_with_a_port():
    text = NET.replace("IN", "n1")
    out = spice.canonical_netlist(text, "top")
    assert out.splitlines()[0] == ".SUBCKT top n1 OUT VDD VSS sub!"
    internal = {t.split(".")[0] for ln in out.splitlines()[1:-1] for t in ln.split()[1:]
                if re.fullmatch(r"n_+\d+", t)}
    assert internal == {"n_1", "n_2"}
    for seed in range(5):
        assert spice.canonical_netlist(scramble(text, seed), "top") == out


def test_no_such_subckt():
    with pytest.raises(ValueError):
        spice.canonical_netlist(NET, "other")


def test_written_file_has_no_date_time_or_folder(tmp_path):
    """_write_stable: the same kpex netlist at another hour, in another folder, is the same file."""
    outs = []
    for k, (folder, seconds) in enumerate([("/a/run1", 3.2), ("/b/elsewhere", 17.0)]):
        raw = tmp_path / f"raw{k}.spice"
        raw.write_text(scramble(NET, k))
        out = tmp_path / f"top{k}_pex.spice"
        cmd = [f"{folder}/.venv-pex/bin/kpex", "extract", "--gds", f"{folder}/top.gds", "--out-dir",
               f"{folder}/pex/top", "--mode", "CC"]
        pex._write_stable(raw, out, "top", spice.read(raw).pins("top"), ["IN", "OUT", "VDD", "VSS"],
                          cmd, seconds)
        outs.append(out.read_text())
    assert outs[0] == outs[1]
    head = [ln for ln in outs[0].splitlines() if ln.startswith("*")]
    assert "kpex extract --gds top.gds --out-dir top --mode CC" in "\n".join(head)
    assert "KLayout-PEX 0.6.12" in "\n".join(head)
    assert not re.search(r"\d{4}-\d\d-\d\d|\d\d:\d\d|\d\.\d s\b|/a/|/b/", outs[0])


def test_canonical_form_loads_in_ngspice(tmp_path):
    for k, text in enumerate((NET, NET_RC)):
        f = tmp_path / f"c{k}.spice"
        f.write_text(spice.canonical_netlist(text, "top"))
        assert pex.loads_in_ngspice(f, "top") is True, f.read_text()


# ---------------------------------------------------------------------------------------------
# two real extractions of racer_core (nine internal nets: the switch drivers' outputs), about 50 s

CELL = "racer_core"


def racer(*argv, build):
    env = dict(os.environ, RACER_BUILD=str(build))
    p = subprocess.run(RACER + [str(a) for a in argv], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, env=env, cwd=ROOT)
    assert p.returncode == 0, " ".join(map(str, argv)) + "\n" + p.stdout + p.stderr
    return p


@pytest.fixture(scope="module")
def twice(signoff, tmp_path_factory):
    """The sign-off's extraction of racer_core, and a second one of the same GDS into a folder of its own."""
    exe = pex.pex_venv() / "bin" / "kpex"
    if not exe.is_file():
        pytest.fail(f"klayout-pex is not installed in {pex.pex_venv()}: run scripts/setup-pex.sh")
    cell = signoff["cell"]
    first = (cell / "pex" / f"{CELL}_pex.spice", cell / "pex" / CELL / f"{CELL}_kpex_raw.spice")
    assert first[0].is_file(), "the sign-off did not extract:\n" + signoff["out"][-2000:]
    d = tmp_path_factory.mktemp("pex_canon")
    out = d / "pex2"
    racer("pex", cell / "layout" / f"{CELL}.gds", "--schematic", cell / "netlist" / f"{CELL}_lvs.spice",
          "--out", out, "--no-results", build=d / "build")
    return cell, [first, (out / f"{CELL}_pex.spice", out / CELL / f"{CELL}_kpex_raw.spice")]


def test_two_extractions_are_byte_identical(twice):
    d, ((a, raw_a), (b, raw_b)) = twice
    assert a.read_bytes() == b.read_bytes()
    text = a.read_text()
    assert spice.read(a).pins(CELL) == spice.read(d / "netlist" / f"{CELL}_lvs.spice").pins(CELL)
    internal = set(re.findall(r"(?<!\S)(n\d+)(?!\S)", text))
    assert len(internal) >= 2 and "\\$" not in text
    assert pex.loads_in_ngspice(a, CELL) is True
    # the same devices and caps as kpex's own netlist
    sa, sb = pex.parasitics(raw_a, "VX"), pex.parasitics(a, "VX")
    assert (sa["n_caps"], sa["c_total_f"], sa["net_total_f"]) == (sb["n_caps"], sb["c_total_f"], sb["net_total_f"])
    assert sorted(ln.split(None, 1)[1] for ln in body_lines(text) if ln.startswith("X") and "cap_cmim" in ln) \
        == sorted(ln.split(None, 1)[1] for ln in logical(raw_a.read_text()) if ln.startswith("X") and "cap_cmim" in ln)


def test_real_netlist_renumbered_gives_the_same_file(twice, tmp_path):
    """kpex's own netlist of the run, renumbered and reordered the way another run could write it."""
    d, ((a, raw_a), _) = twice
    ref = body_lines(a.read_text())
    pins = spice.read(d / "netlist" / f"{CELL}_lvs.spice").pins(CELL)
    for seed in range(5):
        raw = tmp_path / f"raw{seed}.spice"
        raw.write_text(scramble(raw_a.read_text(), seed))
        out = tmp_path / f"out{seed}.spice"
        pex._write_stable(raw, out, CELL, spice.read(raw).pins(CELL), pins, ["kpex"], 1.0)
        assert body_lines(out.read_text()) == ref, seed
