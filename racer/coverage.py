"""The brief's coverage: every item of the user's brief and where the library proves it.

The library names its coverage table in library.yaml (`coverage: coverage.yaml`, a file beside it). The table
maps each item of the brief to where it is proven, or to what it waits for:

    items:
      readout/topology: {proven: [<cell>/<row>, tests/<file>.py::<test>]}
      readout/parts/sar: {waits: "issue 21: the SAR and sequencer in the loop"}
      binding_rows/dac_sign: {row: <cell>/dac_sign, waits: "issue 22: ..."}

`proven:` lists spec rows (`cell/row`, a row the library's cell has, measured by a tool and not marked unmet)
and tests (`tests/<file>.py::<test>`, a test that exists); `waits:` says what the item waits for, starting
with the issue that builds it ("issue N"), and `row:` names the binding row that will hold it, if the spec
has one already (the unmet list then prints the two as one line). `note:` says what exists today that does
not count. An item is named by its place in the brief (`brief_items`): a section's key, and for a list its
element (a binding row by its id), joined by '/'; `outside:` names the brief's sections that hold no item
to build (each with why). `racer spec --cell all` prints every item not built in the one unmet list, beside
the unmet rows; tests/test_coverage.py holds the table against the brief.
"""
import re

from . import cells, paths
from .errors import RacerInputError

ENTRY_KEYS = {"proven", "waits", "row", "note"}
TEST_REF = re.compile(r"^(tests/[\w/]+\.py)::(test_\w+)$")
ROW_REF = re.compile(r"^(\w+)/(\w+)$")
WAITS = re.compile(r"^issue \d+\b")


def brief_items(brief):
    """Every item of a brief (its dict), in the brief's order: 'section' for a top-level value that is no
    mapping or list, 'section/key' for a mapping's value, 'section/key/element' for a list in a mapping,
    'section/element' for a list (a binding row by its id)."""
    if not isinstance(brief, dict):
        raise RacerInputError("brief: not a mapping of sections")
    out = []
    for sec, v in brief.items():
        if isinstance(v, dict):
            for k, x in v.items():
                out += [f"{sec}/{k}/{_name(e, f'{sec}/{k}')}" for e in x] if isinstance(x, list) else [f"{sec}/{k}"]
        elif isinstance(v, list):
            out += [f"{sec}/{_name(e, sec)}" for e in v]
        else:
            out.append(str(sec))
    return out


def _name(e, where):
    if isinstance(e, dict):
        if not isinstance(e.get("id"), str):
            raise RacerInputError(f"brief: an element of {where} is a mapping without an id")
        return e["id"]
    return str(e)


def sections(brief):
    return [str(s) for s in brief]


def against_brief(table, brief):
    """(items of the brief without a line, lines of no brief item, brief sections neither itemised nor
    named outside): each must be empty."""
    items = brief_items(brief)
    outside = set(table.get("outside") or {})
    mine = [i for i in items if i.split("/", 1)[0] not in outside]
    lines = table.get("items") or {}
    missing = [i for i in mine if i not in lines]
    extra = [i for i in lines if i not in mine]
    stray = [s for s in outside if s not in sections(brief)]
    return missing, extra, stray


def table_file():
    """The library's coverage table (library.yaml `coverage:`), or None when the library names none."""
    lib = cells.library()
    name = lib.get("coverage")
    if name is None:
        return None
    if not isinstance(name, str) or "/" in name or not name.endswith(".yaml"):
        raise RacerInputError(f"cell library: coverage {name!r} must name a .yaml file beside library.yaml")
    return cells.library_dir() / name


def load():
    """The coverage table of the library in use, checked (check()); None when the library names none."""
    f = table_file()
    if f is None:
        return None
    from .spec import read_yaml
    table = read_yaml(f)
    try:
        check(table)
    except RacerInputError as e:
        raise RacerInputError(f"coverage '{f}': {e}") from None
    return table


def _rows():
    """{cell: {row id: raw row}} of every cell of the library, as the specs write them."""
    from .spec import read_yaml
    out = {}
    for c in cells.names():
        raw = read_yaml(cells.spec_path(c)) or {}
        out[c] = {r.get("id"): r for r in raw.get("rows") or [] if isinstance(r, dict)}
    return out


def _test_exists(ref):
    m = TEST_REF.match(ref)
    f = paths.ROOT / m.group(1)
    return f.is_file() and re.search(rf"^def {m.group(2)}\(", f.read_text(), re.M) is not None


def check(table):
    """RacerInputError (one line) unless every line is one item with proven refs that exist (rows measured
    and not marked unmet; tests defined) or what it waits for."""
    if not isinstance(table, dict) or not isinstance(table.get("items"), dict) or not table["items"]:
        raise RacerInputError("needs 'items', a mapping of each brief item to where it is proven")
    outside = table.get("outside") or {}
    if not isinstance(outside, dict) or any(not isinstance(v, str) or len(v) < 10 for v in outside.values()):
        raise RacerInputError("'outside' maps a section of the brief to why it holds no item to build")
    rows = _rows()

    def row(ref, item):
        m = ROW_REF.match(ref) if isinstance(ref, str) else None
        if not m:
            raise RacerInputError(f"{item}: {ref!r} is neither a row (cell/row) nor a test (tests/file.py::test)")
        if m.group(1) not in rows or m.group(2) not in rows[m.group(1)]:
            raise RacerInputError(f"{item}: row {ref} is not a row of the library's cells")
        return rows[m.group(1)][m.group(2)]

    for item, e in table["items"].items():
        if not isinstance(e, dict) or not e or set(e) - ENTRY_KEYS:
            raise RacerInputError(f"{item}: a mapping of {', '.join(sorted(ENTRY_KEYS))}")
        if ("proven" in e) == ("waits" in e):
            raise RacerInputError(f"{item}: either proven (rows, tests) or waits (what it waits for), one of them")
        if "note" in e and (not isinstance(e["note"], str) or len(e["note"]) < 10):
            raise RacerInputError(f"{item}: note is a sentence")
        if "proven" in e:
            refs = e["proven"]
            if not isinstance(refs, list) or not refs:
                raise RacerInputError(f"{item}: proven lists the rows and tests that prove it")
            if "row" in e:
                raise RacerInputError(f"{item}: row names the row a not-built item waits on; a proven one lists it")
            for ref in refs:
                if isinstance(ref, str) and TEST_REF.match(ref):
                    if not _test_exists(ref):
                        raise RacerInputError(f"{item}: test {ref} does not exist")
                    continue
                r = row(ref, item)
                if r.get("measured_by") is None or r.get("unmet"):
                    why = "measured by nothing" if r.get("measured_by") is None else "marked unmet"
                    raise RacerInputError(f"{item}: row {ref} proves nothing yet ({why})")
        else:
            if not isinstance(e["waits"], str) or not WAITS.match(e["waits"]) or len(e["waits"]) < 20:
                raise RacerInputError(f"{item}: waits names the issue that builds it ('issue N: what')")
            if "row" in e:
                row(e["row"], item)


def unbuilt(table):
    """[(item, entry)] of the items not built yet, in the table's order."""
    if not table:
        return []
    return [(item, e) for item, e in table["items"].items() if "waits" in e]


def counts(table):
    """{'rows': items proven with a spec row among their proofs, 'tests': items proven by tests alone,
    'not built': items that wait}."""
    out = {"rows": 0, "tests": 0, "not built": 0}
    for e in (table or {}).get("items", {}).values():
        if "waits" in e:
            out["not built"] += 1
        elif any(not TEST_REF.match(ref) for ref in e["proven"]):
            out["rows"] += 1
        else:
            out["tests"] += 1
    return out
