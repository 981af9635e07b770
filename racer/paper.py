"""The paper's Tables I to IV as numbers, parsed from its text in docs/refs.

`python -m racer.paper [--ref FILE] [--out FILE]` reads the paper's text (default the copy in
docs/refs) and writes the three tables as one JSON object; `make paper-tables` writes
tests/cases/paper_tables.json with it. Nothing here is typed in from the paper: every number
comes from the table rows as the text holds them (tab-separated cells, LaTeX in `$...$`), and a row
or cell this parser does not understand is bad input (one line, exit 2), not a guess.

What the JSON holds:
- table_i: the test capacitors' areas (um^2) and capacitance ranges (F), by name (C_R_large, C_C2, ...).
- table_ii: the measurement data, one column per circuit and capacitor pair (CKT1/3/5 x
  C_large/C_small), one row per line of the table with the paper's unit and the printed text of each
  cell (the text keeps the rounding: tests take half a unit in the last printed digit as its bound),
  the footnotes, the number of averages (footnote 1) and C_P per circuit in farads (footnote 2).
- table_iii: the measurement system's parameters, each with its printed text, its value in SI units
  (bits as a count, the temperature in degC) and its relation ("=", "~" for approximately, "<=").
- table_iv: the switching sequences, each (V_R1, V_S1, V_R2, V_S2) in units of V_ref.
"""
import argparse
import hashlib
import json
import re
import sys

from . import paths
from .errors import EXIT_BAD_INPUT, RacerInputError

REF = paths.ROOT / "docs" / "refs" / "kung-lee-howe-digital-readout-capacitive-sensors.txt"
TABLES_JSON = paths.ROOT / "tests" / "cases" / "paper_tables.json"   # the project writes it: a case, not a fixture

_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")


# ------------------------------------------------------------------------------------------ text

def plain(cell):
    """A table cell without its LaTeX: '$V_{DAC+meas}$ (V)' -> 'V_DAC+meas (V)'."""
    s = cell.strip()
    s = re.sub(r"\\frac\{\\Delta C\}\{C\}", "dC/C", s)
    s = re.sub(r"\\text\{([^}]*)\}", r"\1", s)
    s = s.replace("^\\circ", "°").replace("\\approx", "~").replace("\\leq", "<=").replace("\\mu", "u")
    while re.search(r"_\{[^{}]*\}", s):                # C_{R_{large}} -> C_{R_large} -> C_R_large
        s = re.sub(r"_\{([^{}]*)\}", r"_\1", s)
    s = s.replace("$", "")
    return " ".join(s.split())


def _table_block(lines, name):
    """(title, rows, notes) of 'TABLE <name>': rows are the tab-separated lines after the title up to
    the first blank line; notes are the numbered lines right after that."""
    starts = [i for i, line in enumerate(lines) if line.strip() == f"TABLE {name}"]
    if len(starts) != 1:
        raise RacerInputError(f"the paper's text holds {len(starts)} 'TABLE {name}' headings, expected 1")
    i = starts[0] + 1
    while i < len(lines) and not lines[i].strip():
        i += 1
    title = lines[i].strip() if i < len(lines) else ""
    i += 1
    while i < len(lines) and not lines[i].strip():
        i += 1
    rows = []
    while i < len(lines) and lines[i].strip():
        rows.append(lines[i].rstrip("\n"))
        i += 1
    while i < len(lines) and not lines[i].strip():
        i += 1
    notes = []
    while i < len(lines) and re.match(r"^\d+\.\s", lines[i]):
        notes.append(lines[i].strip())
        i += 1
    if not rows or not all("\t" in r for r in rows):
        raise RacerInputError(f"Table {name}: its rows are not tab-separated cells")
    return title, rows, notes


def _number(text, where):
    t = text.strip()
    if not _NUMBER.match(t):
        raise RacerInputError(f"{where}: cell '{text}' is not a number")
    return float(t)


# --------------------------------------------------------------------------------------- Table I

def table_i(lines):
    title, rows, _ = _table_block(lines, "I")
    head = [plain(c) for c in rows[0].split("\t")]
    if len(head) != 3 or not head[1].startswith("Area") or not head[2].startswith("Capacitance Range (fF)"):
        raise RacerInputError(f"Table I: header '{rows[0].strip()}' not understood")
    caps = {}
    for r in rows[1:]:
        cells = [c.strip() for c in r.split("\t")]
        name = plain(cells[0]) if cells else ""
        rng = re.match(r"^(\d+(?:\.\d+)?)\s*[\u2013-]\s*(\d+(?:\.\d+)?)$", cells[2]) if len(cells) == 3 else None
        if not (re.match(r"^C_[A-Z]\w*$", name) and rng and _NUMBER.match(cells[1])):
            raise RacerInputError(f"Table I: row '{r.strip()}' not understood")
        caps[name] = {"area_um2": float(cells[1]), "area_text": cells[1],
                      "range": [float(f"{rng.group(1)}e-15"), float(f"{rng.group(2)}e-15")]}
    return {"title": re.sub(r"<sup>.*?</sup>", "", title).strip(), "capacitors": caps}


# -------------------------------------------------------------------------------------- Table II

_ROW_II = [  # plain row label -> (quantity, unit); the V_DAC rows also set which measurement follows
    (re.compile(r"^V_DAC([+-])meas \(V\)$"), "v_dac", "V"),
    (re.compile(r"^Std\. dev\. \(LSB\)$"), "v_dac_std", "LSB"),
    (re.compile(r"^dC/C \(%\)$"), "dc_c", "%"),
    (re.compile(r"^Std\. dev\. \(%\)$"), "dc_c_std", "%"),
]


def table_ii(lines):
    title, rows, notes = _table_block(lines, "II")
    head1 = rows[0].split("\t")
    head2 = rows[1].split("\t")
    circuits, last = [], None
    for cell in head1[1:]:                          # 'CKT1', '', 'CKT3', '': a circuit spans two columns
        last = cell.strip() or last
        circuits.append(last)
    sizes = [plain(c) for c in head2[1:]]
    columns = []
    for ckt, size in zip(circuits, sizes):
        m = re.match(r"^C_(large|small)$", size)
        if not (ckt and re.match(r"^CKT\d+$", ckt) and m):
            raise RacerInputError(f"Table II: column header '{ckt}' / '{size}' not understood")
        columns.append({"circuit": ckt, "capacitors": m.group(1)})
    out_rows, meas = [], None
    for r in rows[2:]:
        cells = r.split("\t")
        label = plain(cells[0])
        for rx, quantity, unit in _ROW_II:
            m = rx.match(label)
            if m:
                break
        else:
            raise RacerInputError(f"Table II: row label '{label}' not understood")
        if quantity == "v_dac":
            meas = {"+": "plus", "-": "minus"}[m.group(1)]
        if meas is None:
            raise RacerInputError(f"Table II: row '{label}' comes before a V_DAC row")
        texts = [c.strip() for c in cells[1:]]
        if len(texts) != len(columns):
            raise RacerInputError(f"Table II: row '{label}' has {len(texts)} cells, the header {len(columns)}")
        out_rows.append({"label": label, "meas": meas, "quantity": quantity, "unit": unit, "texts": texts,
                         "values": [_number(t, f"Table II row '{label}'") for t in texts]})
    c_p, averages, across = {}, None, {}
    for n in notes:
        m = re.search(r"averaged (\d+) times", n)
        if m:
            averages = int(m.group(1))
        for ckt, num, prefix in re.findall(r"(CKT\d+) has\s+\$C_P\s*=\s*([\d.]+)\$\s*([fpn])F", n):
            c_p[ckt] = float(f"{num}e{ {'f': -15, 'p': -12, 'n': -9}[prefix]}")
        m = re.search(r"([+-])meas denotes .* where\s+\$C_([RS])\$\s+has\s+\$V_\{ref\}\$\s+across\s+it\s+in\s+step\s+1", n)
        if m:
            across[{"+": "plus", "-": "minus"}[m.group(1)]] = f"C_{m.group(2)}"
    missing = sorted({c["circuit"] for c in columns} - set(c_p))
    if averages is None or missing or set(across) != {"plus", "minus"}:
        raise RacerInputError(f"Table II: footnotes lack the averages, C_P of {missing or 'none'} "
                              f"or the meaning of +meas/-meas")
    return {"title": title, "columns": columns, "rows": out_rows, "footnotes": notes, "averages": averages,
            "c_p": c_p, "vref_across_in_step_1": across}


def column_data(t2):
    """Table II by column: [{'circuit', 'capacitors', 'c_p', 'plus': {quantity: (value, text)}, 'minus': ...}]."""
    cols = []
    for j, c in enumerate(t2["columns"]):
        d = dict(c, c_p=t2["c_p"][c["circuit"]], plus={}, minus={})
        for r in t2["rows"]:
            d[r["meas"]][r["quantity"]] = (r["values"][j], r["texts"][j])
        cols.append(d)
    return cols


def half_unit(text):
    """Half a unit in the last printed digit of a table cell: '3.66E-3' -> 5e-6, '0.415' -> 5e-4."""
    t = text.strip().lstrip("+-")
    mant, _, exp = t.lower().partition("e")
    decimals = len(mant.split(".")[1]) if "." in mant else 0
    return 0.5 * 10.0 ** (-decimals + (int(exp) if exp else 0))


# ------------------------------------------------------------------------------------- Table III

# printed unit -> (power of ten, SI unit); the value is made from the printed digits and that power
_UNITS_III = {"kHz": (3, "Hz"), "mV": (-3, "V"), "V": (0, "V"), "usec": (-6, "s"),
              "fF": (-15, "F"), "°C": (0, "degC"), "-bit": (0, "bit")}


def _slug(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def table_iii(lines):
    title, rows, _ = _table_block(lines, "III")
    params = {}
    for r in rows:
        cells = r.split("\t")
        if len(cells) != 2:
            raise RacerInputError(f"Table III: row '{r.strip()}' is not a parameter and its value")
        name, text = plain(cells[0]), cells[1].strip()
        m = re.match(r"^(<=|~)?\s*([+-]?\d+(?:\.\d+)?)\s*(.+)$", plain(text))
        printed_unit = re.sub(r"\s+", "", m.group(3)) if m else None      # '120 $\mu$ sec': 'usec'
        if printed_unit not in _UNITS_III:
            raise RacerInputError(f"Table III: value '{text}' of '{name}' not understood")
        power, unit = _UNITS_III[printed_unit]
        value = float(f"{m.group(2)}e{power}")
        params[_slug(name)] = {"parameter": name, "text": text, "relation": m.group(1) or "=",
                               "value": int(value) if unit == "bit" else value, "unit": unit}
    return {"title": title, "parameters": params}


# -------------------------------------------------------------------------------------- Table IV

_LEVEL = {"0": 0, "V_ref": 1, "-V_ref": -1}


def table_iv(lines):
    title, rows, _ = _table_block(lines, "IV")
    head = [plain(c) for c in rows[0].split("\t")]
    if head[0] != "Sequence number" or len(head) != 5:
        raise RacerInputError(f"Table IV: header '{rows[0].strip()}' not understood")
    sequences = {}
    for r in rows[1:]:
        cells = [plain(c) for c in r.split("\t")]
        if len(cells) != 5 or not cells[0].isdigit() or any(c not in _LEVEL for c in cells[1:]):
            raise RacerInputError(f"Table IV: row '{r.strip()}' not understood")
        sequences[cells[0]] = [_LEVEL[c] for c in cells[1:]]
    text = "\n".join(lines)
    note = re.search(r"Sequences [^.]*multiplied by two\.", text)
    return {"title": title, "columns": head[1:], "unit": "V_ref", "sequences": sequences,
            "note": " ".join(note.group(0).split()) if note else None}


# ------------------------------------------------------------------------------------------- all

def parse(path=REF):
    p = paths.need_file(path, "paper text")
    try:
        raw = p.read_bytes()
        lines = raw.decode("utf-8").splitlines()
    except UnicodeDecodeError:
        raise RacerInputError(f"paper text '{path}' is not UTF-8 text") from None
    try:
        source = str(p.resolve().relative_to(paths.ROOT))
    except ValueError:
        source = str(p)
    return {"source": source, "sha256": hashlib.sha256(raw).hexdigest(),
            "table_i": table_i(lines), "table_ii": table_ii(lines), "table_iii": table_iii(lines), "table_iv": table_iv(lines)}


def to_json(tables):
    return json.dumps(tables, indent=1, ensure_ascii=False) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m racer.paper", description=__doc__.splitlines()[0])
    ap.add_argument("--ref", default=str(REF), help="the paper's text (default docs/refs/...)")
    ap.add_argument("--out", help="JSON file to write (default: print it)")
    args = ap.parse_args(argv)
    try:
        if args.out:
            paths.out_file(args.out, "--out file", suffixes=(".json",))
        text = to_json(parse(args.ref))
        if args.out:
            paths.write_text(args.out, text)
            print(f"wrote {args.out}")
        else:
            print(text, end="")
    except (RacerInputError, OSError) as e:
        print(f"racer.paper: error: {' '.join(str(e).splitlines())}", file=sys.stderr)
        return EXIT_BAD_INPUT
    return 0


if __name__ == "__main__":
    sys.exit(main())
