"""racer.spice, the one SPICE reader and editor: logical lines, numbers, netlists of several and nested
subckts, instances and their edits, the wrapper-following of the fault edits, and one-line errors. The
numbers are checked against ngspice's own reading of the same literals; the rest is text."""
import math
import re
import subprocess

import pytest

from racer import benches, lvs, schematic, spice
from racer.errors import RacerInputError

from conftest import ROOT


def one_line(excinfo):
    text = str(excinfo.value)
    assert text and "\n" not in text, text
    return text


# ------------------------------------------------------------------------------------ lines

def test_logical_lines_join_continuations_and_drop_comments():
    text = ("* a comment\n\n.subckt a\n+ p q   \n  + r\n   * indented comment\n"
            "X1 p q\n+\n+ r sub w=1u\n.ends\n")
    assert spice.logical_lines(text) == [".subckt a p q r", "X1 p q r sub w=1u", ".ends"]


def test_logical_lines_keep_dollar_names():
    """kpex's nets are \\$5 and its instances X$1: '$' is no comment."""
    assert spice.logical_lines("X$1 \\$5 IN cap_cmim\nCext_1 \\$5 0 1f\n") == ["X$1 \\$5 IN cap_cmim",
                                                                             "Cext_1 \\$5 0 1f"]


def test_continuation_without_a_line_is_one_line_error():
    with pytest.raises(RacerInputError) as e:
        spice.logical_lines("* head\n+ p q\nX1 a b c\n", "n.spice")
    assert one_line(e) == "n.spice: line 2 continues ('+') a line that is not there"


# ------------------------------------------------------------------------------------ numbers

@pytest.mark.parametrize("text, value", [
    ("1", 1.0), ("-2.5", -2.5), ("1.5u", 1.5e-6), ("2e-15", 2e-15), ("2E-15", 2e-15), (".5n", 0.5e-9),
    ("1meg", 1e6), ("1MEG", 1e6), ("1Meg", 1e6), ("1m", 1e-3), ("1M", 1e-3),      # M is milli, as in SPICE
    ("100f", 1e-13), ("100fF", 1e-13), ("1F", 1e-15), ("1fF", 1e-15),              # F is femto, fF a unit
    ("4.03u", 4.03e-6), ("'4.03u'", 4.03e-6), ('"2p"', 2e-12), ("1.65V", 1.65), ("10kOhm", 1e4),
    ("3t", 3e12), ("2g", 2e9), ("7a", 7e-18), ("1e3k", 1e6), ("1megohm", 1e6), ("1mV", 1e-3),
])
def test_numbers(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "w", "abc", "{w*2}", "'w*2'", "1..2", "--1", "1 u", "0x10",
                                  "sg13_hv_nmos"])
def test_not_numbers(text):
    assert spice.number(text) is None


def test_numbers_as_ngspice_reads_them(tmp_path):
    """Each literal as a resistor on 1 V: ngspice's current is 1/R; number() must read the same R."""
    lits = ["1MEG", "1M", "1m", "2.2k", "1.5u", "2e-15", "100fF", "1F", "10kOhm", "3g", "1Meg"]
    deck = ["* racer.spice numbers", "V1 in 0 1"]
    deck += [f"R{i} in 0 {v}" for i, v in enumerate(lits)]
    deck += [".control", "op"] + [f"print @R{i}[i]" for i in range(len(lits))] + [".endc", ".end"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "n.sp").write_text("\n".join(deck) + "\n")
    p = subprocess.run(["ngspice", "-b", "n.sp"], cwd=tmp_path, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    got = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"@r(\d+)\[i\]\s*=\s*(\S+)", p.stdout, re.I)}
    assert sorted(got) == list(range(len(lits))), p.stdout + p.stderr
    for i, v in enumerate(lits):
        assert 1 / got[i] == pytest.approx(spice.number(v), rel=1e-5), v


# ----------------------------------------------------------------------------------- netlists

HIER = """* a top cell over two cells, one of them with a nested helper
.subckt inv in out vdd vss
XMN out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP out in vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends inv
.subckt buf a y vdd vss params: gain=2
.subckt half i o v g
X1 i o v g inv
.ends half
X1 a m vdd vss half
X2 m y vdd vss inv
.param big=1
.ends
.SUBCKT top IN OUT
+ VDD VSS
XB IN OUT VDD VSS buf
C1 OUT VSS 1f
.ENDS top
"""


def test_several_and_nested_subckts_in_file_order():
    net = spice.parse(HIER, "hier.spice")
    assert [s.name for s in net.subckts] == ["inv", "buf", "top"]
    inv, buf, top = net.subckts
    assert inv.pins == ["in", "out", "vdd", "vss"] and inv.params == {}
    assert buf.pins == ["a", "y", "vdd", "vss"] and buf.params == {"gain": "2"}
    assert top.pins == ["IN", "OUT", "VDD", "VSS"]
    # the nested helper stays in its parent's body, as lines, and is parsed as its child
    assert [c.name for c in buf.children] == ["half"]
    assert buf.body[0] == ".subckt half i o v g" and buf.body[2] == ".ends half"
    assert buf.elements == ["X1 a m vdd vss half", "X2 m y vdd vss inv"]
    assert buf.dots == [".param big=1"] and buf.children[0].elements == ["X1 i o v g inv"]
    assert [s.name for s in net.all_subckts()] == ["inv", "buf", "half", "top"]
    assert net.find("HALF") is buf.children[0] and net.find("nope") is None
    assert net.pins("Top") == ["IN", "OUT", "VDD", "VSS"] and net.pins("nope") is None
    # blocks: the top-level subckts as the lines a DUT file copies
    assert net.blocks()[2] == [".SUBCKT top IN OUT VDD VSS", "XB IN OUT VDD VSS buf", "C1 OUT VSS 1f", ".ENDS top"]
    again = spice.Netlist.from_blocks(net.blocks())
    assert [s.lines() for s in again.subckts] == net.blocks()


def test_top_is_the_last_subckt_nobody_instantiates():
    assert spice.parse(HIER).top().name == "top"
    # the top first in the file: still the one nobody instantiates
    first = ".subckt t a\nX1 a c\n.ends\n.subckt c p\nR1 p 0 1k\n.ends\n"
    assert spice.parse(first).top().name == "t"
    # two uninstantiated: the last; a deck's own instance line counts as a use
    two = ".subckt a p\n.ends\n.subckt b p\n.ends\n"
    assert spice.parse(two).top().name == "b"
    assert spice.parse(two + "Xdut n b\n").top().name == "a"
    assert spice.parse("R1 a 0 1k\n").top() is None


def test_header_pins_and_params():
    assert spice.header(".subckt amp a b c params: w=1u l = 2u") == ("amp", ["a", "b", "c"], {"w": "1u", "l": "2u"})
    assert spice.header(".SUBCKT x p q w=1") == ("x", ["p", "q"], {"w": "1"})
    with pytest.raises(RacerInputError) as e:
        spice.header(".subckt", "f.spice")
    assert one_line(e).startswith("f.spice: not a .subckt line")


@pytest.mark.parametrize("text, msg", [
    (".subckt a p\nR1 p 0 1k\n", "f.sp: .subckt a has no .ends"),
    ("R1 p 0 1k\n.ends\n", "f.sp: '.ends' without a .subckt"),
    (".subckt a p\n.ends\n.subckt A q\n.ends\n", "f.sp: .subckt A is defined twice"),
    (".subckt\n.ends\n", "f.sp: not a .subckt line with a name"),
])
def test_bad_netlists_are_one_line_errors(text, msg):
    with pytest.raises(RacerInputError) as e:
        spice.parse(text, "f.sp")
    assert one_line(e).startswith(msg)


def test_missing_subckt_names_the_ones_there(tmp_path):
    f = tmp_path / "h.spice"
    f.write_text(HIER)
    net = spice.read(f)
    assert net.subckt("buf") is net.subckts[1]
    with pytest.raises(RacerInputError) as e:
        net.subckt("amp")
    assert one_line(e) == f"{f}: no .subckt amp (subckts: inv, buf, half, top)"


def test_read_errors(tmp_path):
    with pytest.raises(RacerInputError) as e:
        spice.read(tmp_path / "none.spice", "LVS netlist")
    assert "LVS netlist" in one_line(e) and "does not exist" in str(e.value)
    (tmp_path / "bin.gds").write_bytes(b"\x00\x06\x00\x02\xff\xfe\x80")
    with pytest.raises(RacerInputError) as e:
        spice.read(tmp_path / "bin.gds")
    assert "is not a text file" in one_line(e)
    with pytest.raises(RacerInputError) as e:
        spice.read(tmp_path)
    assert "is a folder" in one_line(e)


# ---------------------------------------------------------------------------------- instances

@pytest.mark.parametrize("line, kind, nodes, model, params", [
    ("XM1 d g s b sg13_hv_nmos w=1u l=0.45u ng=2 m=1", "X", ["d", "g", "s", "b"], "sg13_hv_nmos",
     {"w": "1u", "l": "0.45u", "ng": "2", "m": "1"}),
    ("XCS[3] PS VX cap_cmim w=4.03u l=4.03u m=1", "X", ["PS", "VX"], "cap_cmim",
     {"w": "4.03u", "l": "4.03u", "m": "1"}),
    ("MM1 d g s b sg13_hv_pmos W=2u L=0.4u", "M", ["d", "g", "s", "b"], "sg13_hv_pmos", {"W": "2u", "L": "0.4u"}),
    ("CC1 PS VX cap_cmim w=4u l=4u m=1", "C", ["PS", "VX"], "cap_cmim", {"w": "4u", "l": "4u", "m": "1"}),
    ("Cext_1 \\$5 VSS 0.21f", "C", ["\\$5", "VSS"], None, {}),
    ("R1 a b 1k", "R", ["a", "b"], None, {}),
    ("R2 a b rppd w=1u l=2u", "R", ["a", "b"], "rppd", {"w": "1u", "l": "2u"}),
    ("X1 a b sub params: k=2", "X", ["a", "b"], "sub", {"k": "2"}),
    ("V1 in 0 DC 1", "V", ["in", "0"], None, {}),
    ("XU1 sub", "X", [], "sub", {}),
])
def test_instance_parts_and_round_trip(line, kind, nodes, model, params):
    inst = spice.Instance.parse(line)
    assert (inst.kind, inst.nodes, inst.model, inst.params) == (kind, nodes, model, params)
    assert inst.text() == line


def test_instance_tokens_join_spaced_equals_and_keep_quotes():
    inst = spice.Instance.parse("XM1 d g s b sg13_hv_nmos w = 1u l= 'lmin*2' m =2 ad={w * 0.3u}")
    assert inst.tokens[6:] == ["w=1u", "l='lmin*2'", "m=2", "ad={w * 0.3u}"]
    assert inst.model == "sg13_hv_nmos" and inst.get("w") == pytest.approx(1e-6)
    with pytest.raises(RacerInputError) as e:
        inst.get("l")
    assert one_line(e).startswith("cannot read l in 'XM1 d g s b sg13_hv_nmos w=1u l='lmin*2'")


def test_parameter_edits():
    inst = spice.Instance.parse("XCC1 VDAC VX cap_cmim W=4u l=4u")
    assert inst.get("w") == pytest.approx(4e-6) and inst.get("m") is None and inst.get("m", 1.0) == 1.0
    assert inst.set("w", 2 * inst.get("w")) is True
    assert inst.set("m", 4) is False and inst.text() == "XCC1 VDAC VX cap_cmim W=8e-06 l=4u"
    assert inst.set("m", 4, add=True) is False and inst.text() == "XCC1 VDAC VX cap_cmim W=8e-06 l=4u m=4"
    assert inst.set("l", "4.5u") and inst.params == {"W": "8e-06", "l": "4.5u", "m": "4"}


def test_token_list_edits_of_the_fault_code():
    """split_instance/get_param/set_param: the token form cells/*/figures.py edit in place."""
    toks, k = spice.split_instance("XS VFB G VX VSS sg13_hv_nmos w=0.85u l=0.45u", spice.MOS)
    assert k == 5 and toks[1:k] == ["VFB", "G", "VX", "VSS"]
    assert spice.get_param(toks, "w") == pytest.approx(0.85e-6)
    assert spice.set_param(toks, "w", 4 * 0.85e-6) and " ".join(toks).endswith("w=3.4e-06 l=0.45u")
    assert spice.set_param(toks, "m", 2) is False
    assert spice.split_instance("XS VFB G VX VSS sg13_hv_nmos w=1u", (spice.CMIM,))[1] is None
    assert spice.split_instance("CC1 a b cap_cmim w=1u", (spice.CMIM,))[1] == 3
    assert spice.split_instance("R1 a b 1k", (spice.CMIM,))[1] is None
    for cell in ("racer_core", "racer_comp"):          # the cells' planted faults edit through racer.spice
        text = (ROOT / "cells" / cell / "benches" / "figures.py").read_text()
        assert "spice.split_instance(" in text and "B._" not in text


# ------------------------------------------------------------------------------ device blocks

WRAPPED = """.subckt inner A B VX2 VSS
XC A VX2 cap_cmim w=4u l=4u m=8
XM B A VX2 VSS sg13_hv_nmos w=1u l=0.45u
.ends
.subckt mid P Q R S
XI P Q R S inner
.ends
.subckt cell VSS VX VDAC VFB
XW VDAC VFB VX VSS mid
.ends
"""


def test_device_block_follows_wrappers_down():
    net = spice.parse(WRAPPED)
    idx, nets = spice.device_block(net, ["VSS", "VX", "VDAC", "VFB"], "cell")
    assert net.subckts[idx].name == "inner"
    assert nets == {"vss": "vss", "vx": "vx2", "vdac": "a", "vfb": "b"}
    # the line-list form the cells hand in gives the same
    assert spice.device_block(net.blocks(), ["VSS", "VX", "VDAC", "VFB"], "cell") == (idx, nets)


def test_device_block_stops_where_the_devices_are():
    net = spice.parse(WRAPPED)
    assert spice.device_block(net, ["A", "B", "VX2", "VSS"], "inner") == (0, {"a": "a", "b": "b", "vx2": "vx2",
                                                                            "vss": "vss"})
    # two sub-instances: not a wrapper, the cell's own subckt
    two = WRAPPED.replace("XW VDAC VFB VX VSS mid", "XW VDAC VFB VX VSS mid\nXW2 VDAC VFB VX VSS mid")
    assert spice.device_block(spice.parse(two), ["VX"], "cell") == (2, {"vx": "vx"})
    with pytest.raises(RacerInputError) as e:
        spice.device_block(net, ["VX"], "nope")
    assert "no .subckt nope" in one_line(e)


# ------------------------------------------------------------------- callers with hierarchy

def test_schematic_check_reads_every_subckt(tmp_path):
    f = tmp_path / "top_lvs.spice"
    good = (".subckt inv in out vdd vss\nMN out in vss vss sg13_hv_nmos w=1u l=0.45u\n.ends\n"
            ".subckt top IN OUT VDD VSS\nXI IN OUT VDD VSS inv\nC1 OUT VSS cap_cmim w=4u l=4u\n.ends\n")
    f.write_text(good)
    net = schematic.check_netlist(f, schematic.LVS_DEVICES, ["IN", "OUT", "VDD", "VSS"], "top")
    assert [s.name for s in net.subckts] == ["inv", "top"]
    f.write_text(good.replace("MN out in vss vss sg13_hv_nmos w=1u l=0.45u",
                              "RN out in 277.1 $SUB=vss $[rppd] w=4e-06 l=4e-06 b=0 m=1"))
    schematic.check_netlist(f, schematic.LVS_DEVICES, ["IN", "OUT", "VDD", "VSS"], "top")   # the kit's rppd passes
    for text, msg in [(good, "pins IN OUT VDD VSS are not the spec's"),
                      (good.replace("w=1u", "w=@w"), "unresolved attribute"),
                      (good.replace("MN out", "LN out"), "unexpected element: LN"),
                      (good.replace("MN out in vss vss sg13_hv_nmos", "RN out in 1k"), "RN is an R element (no model), not the kit's rppd"),
                      (good.replace("MN out in vss vss sg13_hv_nmos", "RN out in 1k $SUB=vss $[rhigh]"),
                       "RN is an R element (model rhigh), not the kit's rppd"),
                      (good.replace("inv\nC1", "amp\nC1"), "unexpected element: XI"),
                      (good.replace("top", "other"), "no .subckt top")]:
        f.write_text(text)
        pins = ["IN", "OUT", "VSS", "VDD"] if "pins" in msg else ["IN", "OUT", "VDD", "VSS"]
        with pytest.raises(schematic.NetlistError) as e:
            schematic.check_netlist(f, schematic.LVS_DEVICES, pins, "top")
        assert msg in one_line(e), msg


@pytest.mark.parametrize("line, msg", [
    ("C1 OUT VSS 10f", "C1 is a plain capacitor (no model), not the kit's cap_cmim"),
    ("C1 OUT VSS 10f m=1", "C1 is a plain capacitor (no model), not the kit's cap_cmim"),
    ("C1 OUT VSS c=10f", "C1 is a plain capacitor (no model), not the kit's cap_cmim"),
    ("CM1 OUT VSS 1p", "CM1 is a plain capacitor (no model)"),             # "CM" is a C, not a cmim
    ("C1 OUT VSS mycap w=4u l=4u", "C1 is a plain capacitor (model mycap), not the kit's cap_cmim"),
    ("MN2 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u", "MN2 is an M element (model sg13_lv_nmos), not the kit's "
                                                     "sg13_hv_nmos or sg13_hv_pmos"),
    ("XC1 OUT VSS cap_cmim w=4u l=4u", "unexpected element: XC1"),         # the simulation flavour's line
], ids=["value", "value-m", "c-param", "cm-prefix", "other-model", "lv-mos", "x-line"])
def test_lvs_reference_holds_only_the_kits_devices(tmp_path, line, msg):
    """The LVS reference's C lines are the kit's cap_cmim and its M lines the kit's hv MOS, by model: a
    plain capacitor (a value, or a model that is not cap_cmim) is refused with one line naming it."""
    f = tmp_path / "top_lvs.spice"
    head = ".subckt top IN OUT VDD VSS\nC0 OUT VSS cap_cmim w=4u l=4u\nMN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
    f.write_text(head + ".ends\n")
    schematic.check_netlist(f, schematic.LVS_DEVICES, ["IN", "OUT", "VDD", "VSS"], "top")
    f.write_text(head + line + "\n.ends\n")
    with pytest.raises(schematic.NetlistError) as e:
        schematic.check_netlist(f, schematic.LVS_DEVICES, ["IN", "OUT", "VDD", "VSS"], "top")
    assert msg in one_line(e) and len(str(e.value).splitlines()) == 1, str(e.value)


def test_sim_netlist_calls_only_the_kits_devices(tmp_path):
    """The simulation flavour: X lines of the kit's device subckts or of a subckt the netlist defines."""
    f = tmp_path / "top.spice"
    good = (".subckt inv in out vss\nXMN out in vss vss sg13_hv_nmos w=1u l=0.45u\n.ends\n"
            ".subckt top IN OUT VSS\nXI IN OUT VSS inv\nXC1 OUT VSS cap_cmim w=4u l=4u\n.ends\n")
    f.write_text(good)
    schematic.check_netlist(f, schematic.SIM_DEVICES, ["IN", "OUT", "VSS"], "top")
    for bad, msg in [("XC1 OUT VSS cap_cmim", "C1 OUT VSS 10f"), ("XC1 OUT VSS cap_cmim", "XC1 OUT VSS mycap")]:
        f.write_text(good.replace(bad, msg))
        with pytest.raises(schematic.NetlistError) as e:
            schematic.check_netlist(f, schematic.SIM_DEVICES, ["IN", "OUT", "VSS"], "top")
        assert msg.split()[0] in one_line(e), str(e.value)


def test_lvs_reference_follows_the_hierarchy(tmp_path):
    f = tmp_path / "ref.spice"
    f.write_text(".subckt inv a y v g\nMN y a g g sg13_hv_nmos w=1u l=0.45u\n.ends\n"
                 ".subckt top A Y V G\nXI A Y V G inv\n.ends\n")
    assert lvs.read_reference(f, "top").top().name == "top"
    f.write_text(".subckt inv a y v g\nXMN y a g g sg13_hv_nmos w=1u l=0.45u\n.ends\n"
                 ".subckt top A Y V G\nXI A Y V G inv\n.ends\n")
    with pytest.raises(RacerInputError) as e:               # the simulation netlist, one level down
        lvs.read_reference(f, "top")
    assert "instantiates sg13_hv_nmos (X lines) without defining it" in one_line(e)


def test_bench_dut_refuses_an_lvs_netlist_at_any_level(tmp_path):
    f = tmp_path / "d.spice"
    f.write_text(".subckt inv a y v g\nMN y a g g sg13_hv_nmos w=1u l=0.45u\n.ends\n"
                 ".subckt top A Y V G\nXI A Y V G inv\n.ends\n")
    with pytest.raises(RacerInputError) as e:
        benches.read_dut(f, "top")
    assert "an LVS netlist (MN is the kit's sg13_hv_nmos" in one_line(e)
    f.write_text(f.read_text().replace("MN y", "XMN y"))
    blocks, ports = benches.read_dut(f, "top")
    assert ports == ["A", "Y", "V", "G"] and [b[0] for b in blocks] == [".subckt inv a y v g", ".subckt top A Y V G"]
    assert math.isclose(spice.Instance.parse(blocks[0][1]).get("w"), 1e-6)
