"""The paper's tables as the project reads them: tests/cases/paper_tables.json is what
`python -m racer.paper` (make paper-tables) parses out of docs/refs, byte for byte, and
racer.sequences keeps Table IV as the paper prints it. The project writes that file itself, so it is a
case (tests/cases/), not a fixture (tests/fixtures/ holds only files taken from elsewhere)."""
import hashlib
import json
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from racer import paper, read, sequences

CASE = ROOT / "tests" / "cases" / "paper_tables.json"


@pytest.fixture(scope="module")
def tables():
    return json.loads(CASE.read_text())


def parse_cmd(*argv):
    return subprocess.run([sys.executable, "-m", "racer.paper", *map(str, argv)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, cwd=ROOT)


def test_case_is_the_parse_of_the_paper(tmp_path):
    out = tmp_path / "paper_tables.json"
    p = parse_cmd("--out", out)
    assert p.returncode == 0, p.stderr
    assert out.read_bytes() == CASE.read_bytes(), "run `make paper-tables` and commit tests/cases/paper_tables.json"


def test_make_target_writes_the_case():
    text = (ROOT / "Makefile").read_text()
    m = re.search(r"^paper-tables:.*## .+\n\t(.+)$", text, re.M)
    assert m, "Makefile has no paper-tables target with a ## help comment"
    assert m.group(1).split()[1:] == ["-m", "racer.paper", "--out", "tests/cases/paper_tables.json"]
    assert paper.TABLES_JSON == CASE


def test_nothing_the_project_writes_is_a_fixture():
    """tests/fixtures/ holds only files taken from elsewhere: no make target or racer module names it as a
    place to write (what the project writes itself, as the paper's tables, lives in tests/cases/)."""
    places = [ROOT / "Makefile", *(ROOT / "racer").rglob("*.py")]
    named = [str(p.relative_to(ROOT)) for p in places if "tests/fixtures" in p.read_text()]
    assert named == []
    assert not (ROOT / "tests" / "fixtures" / "paper_tables.json").exists()


def test_case_names_its_source(tables):
    src = ROOT / tables["source"]
    assert src == paper.REF
    assert hashlib.sha256(src.read_bytes()).hexdigest() == tables["sha256"]


def test_table_iv_is_racer_sequences(tables):
    t4 = tables["table_iv"]
    assert t4["columns"] == ["V_R1", "V_S1", "V_R2", "V_S2"] and t4["unit"] == "V_ref"
    parsed = {int(n): tuple(lv) for n, lv in t4["sequences"].items()}
    assert parsed == sequences.TABLE_IV


def test_table_iv_gains_and_the_papers_note(tables):
    """Every sequence measures C_R - C_S (the plates' steps cancel the common part); the note's
    'x and y yield (7) multiplied by two' are the sequences with |g| = 2, the others have |g| = 1."""
    t4 = tables["table_iv"]
    twice = re.search(r"while (\d+) and (\d+) yield \(7\) multiplied by two", t4["note"])
    assert twice, t4["note"]
    doubled = {int(twice.group(1)), int(twice.group(2))}
    for n in map(int, t4["sequences"]):
        assert abs(sequences.gain(n)) == (2 if n in doubled else 1), n


def test_footnotes_name_the_text_sequences(tables):
    """Footnotes 3 and 4: +meas has V_ref across C_R in step 1 (only C_R), -meas across C_S; those are
    sequences 5 and 1 of Table IV, which racer read's --meas plus/minus and racer.sequences use."""
    across = tables["table_ii"]["vref_across_in_step_1"]
    t4 = {int(n): lv for n, lv in tables["table_iv"]["sequences"].items()}
    for meas, cap in across.items():
        other = {"C_R": "C_S", "C_S": "C_R"}[cap]
        idx = {"C_R": 0, "C_S": 1}
        found = [n for n, lv in t4.items() if lv[idx[cap]] == 1 and lv[idx[other]] == 0]
        assert found == [read.MEAS[meas]], (meas, found)
    assert read.MEAS["plus"] == sequences.TEXT_SEQUENCE


def test_table_ii_shape(tables):
    t2 = tables["table_ii"]
    cols = [(c["circuit"], c["capacitors"]) for c in t2["columns"]]
    assert cols == [(k, s) for k in ("CKT1", "CKT3", "CKT5") for s in ("large", "small")]
    rows = [(r["meas"], r["quantity"], r["unit"]) for r in t2["rows"]]
    assert rows == [(m, q, u) for m in ("plus", "minus")
                    for q, u in (("v_dac", "V"), ("v_dac_std", "LSB"), ("dc_c", "%"), ("dc_c_std", "%"))]
    for r in t2["rows"]:
        assert [float(t) for t in r["texts"]] == r["values"]
    assert set(t2["c_p"]) == {"CKT1", "CKT3", "CKT5"} and all(v > 0 for v in t2["c_p"].values())
    assert t2["averages"] > 1
    assert len(paper.column_data(t2)) == 6


def test_table_iii_units(tables):
    t3 = tables["table_iii"]["parameters"]
    units = {k: v["unit"] for k, v in t3.items()}
    assert units["successive_approximation_register"] == units["digital_to_analog_converter"] == "bit"
    assert units["1_lsb"] == units["reference_voltage_v_ref"] == "V"
    assert units["conversion_speed"] == "s" and units["resolution"] == "F" and units["switching_speed"] == "Hz"
    assert t3["resolution"]["relation"] == "<=" and t3["temperature"]["relation"] == "~"


def test_table_i_names(tables):
    caps = tables["table_i"]["capacitors"]
    assert {"C_R_large", "C_S_large", "C_R_small", "C_S_small", "C_C1", "C_C2", "C_C3"} <= set(caps)
    for c in caps.values():
        assert c["area_um2"] > 0 and 0 < c["range"][0] < c["range"][1]


@pytest.mark.parametrize("edit", [
    ("TABLE II  \n", "TABLE 2\n"),                  # the heading gone
    ("\t0.415\t", "\tO.415\t"),                     # a cell that is no number
    ("Std. dev. (LSB)\t3.63", "Sdev (LSB)\t3.63"),  # a row label not known
    ("\t$V_{ref}$\t0\n", "\t$V_{ref}$\tx\n"),       # Table IV: a level not 0 or +-V_ref
    ("1 LSB\t2.44 mV", "1 LSB\t2.44 parsecs"),       # Table III: a unit not known
], ids=["no-table-ii", "cell", "label", "level", "unit"])
def test_a_paper_it_cannot_read_is_bad_input(tmp_path, edit):
    text = paper.REF.read_text()
    assert edit[0] in text, edit
    bad = tmp_path / "paper.txt"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    out = tmp_path / "out.json"
    p = parse_cmd("--ref", bad, "--out", out)
    assert p.returncode == 2 and len(p.stderr.splitlines()) == 1 and "Traceback" not in p.stderr, p.stderr
    assert not out.exists()


def test_missing_paper_is_bad_input(tmp_path):
    p = parse_cmd("--ref", tmp_path / "none.txt")
    assert p.returncode == 2 and len(p.stderr.splitlines()) == 1, p.stderr
