"""racer spec: a cell's spec file, its corners and conditions, verdicts, the table and the unmet list.

A cell's spec (cells/<cell>/spec.yaml) has its pins, rows and conditions; the corner tokens and
corners are the library's (cells/library.yaml), merged in by `load()`. A row has an id, a kind
(binding: the brief's, gates the release; check: gates CI now; stretch: printed only), limits
(min and/or max, inclusive), a unit, the views and corners it is measured at, and where the brief
has one, the brief's figure. Records come from build/<cell>/results/*.json (docs/design.md); only
records of this cell count, and of a layout step only those of the cell's own layout. A binding
row that no bench measures, or that misses, stands in the unmet list.
"""
import math
import re
from pathlib import Path

import yaml

from . import cells, paths
from .errors import RacerInputError
from .units import fmt_si

KINDS = ("binding", "check", "stretch")
VIEWS = ("schematic", "extracted", "layout")
SI_UNITS = ("F", "V", "s", "A", "Hz", "Ohm")
LIBRARY_KEYS = ("tokens", "corners", "released")
CORNER_KEYS = ("process", "cap", "temp", "vdd", "rc")


class Loader(yaml.SafeLoader):
    """YAML 1.1 reads 100e-15 (no dot) as a string; engineers write it so: read it as a number."""


Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$|^[-+]?\.(?:inf|Inf|INF)$|^\.(?:nan|NaN|NAN)$"),
    list("-+0123456789."))


def read_yaml(path):
    p = Path(path)
    if p.is_dir():
        raise RacerInputError(f"'{p}' is a folder, not a YAML file")
    try:
        return yaml.load(p.read_text(), Loader=Loader)
    except FileNotFoundError:
        raise RacerInputError(f"'{p}' does not exist") from None
    except UnicodeDecodeError:
        raise RacerInputError(f"'{p}' is not a text file") from None
    except yaml.YAMLError as e:
        first = str(e).replace("\n", " ")[:160]
        raise RacerInputError(f"'{p}' is not valid YAML: {first}") from None
    except OSError as e:
        raise RacerInputError(f"'{p}' cannot be read ({e.strerror})") from None


def load(cell=None, path=None):
    """The spec of `cell` (default the top cell), or of the file `path`, with the library's corners."""
    p = Path(path) if path else cells.spec_path(cells.check(cell))
    spec = read_yaml(p)
    if not isinstance(spec, dict):
        raise RacerInputError(f"spec '{p}': not a mapping of keys (cell, rows, ...)")
    for k in LIBRARY_KEYS:
        if k in spec:
            raise RacerInputError(f"spec '{p}': '{k}' is the library's (cells/library.yaml), not a cell's")
    lib = cells.library()
    spec = dict(spec, tokens=lib.get("tokens"), corners=lib.get("corners"), released=bool(lib.get("released")))
    try:
        validate(spec)
    except RacerInputError as e:
        raise RacerInputError(f"spec '{p}': {str(e).removeprefix('spec: ')}") from None
    return spec


def _number(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(float(x)):
        raise RacerInputError(f"{where} must be a finite number, got {x!r}")
    return float(x)


def validate(spec):
    if not isinstance(spec, dict):
        raise RacerInputError("spec: not a mapping")
    if not isinstance(spec.get("cell"), str):
        raise RacerInputError("spec: needs 'cell', the cell's name")
    if not isinstance(spec.get("rows"), list) or not spec["rows"]:
        raise RacerInputError("spec: 'rows' must be a list of rows")
    if not isinstance(spec.get("corners"), dict) or not spec["corners"]:
        raise RacerInputError("spec: needs 'corners'")
    tokens = spec.get("tokens")
    if not isinstance(tokens, dict):
        raise RacerInputError("spec: needs corner 'tokens'")
    pins = spec.get("pins")
    if pins is not None:
        if not isinstance(pins, list) or not all(isinstance(q, dict) and isinstance(q.get("name"), str) for q in pins):
            raise RacerInputError("spec: 'pins' must be a list of {name, dir, role}")
        names = [q["name"] for q in pins]
        if len(set(n.lower() for n in names)) != len(names):
            raise RacerInputError("spec: a pin name is repeated")
    seen = set()
    for r in spec["rows"]:
        if not isinstance(r, dict):
            raise RacerInputError(f"spec: a row is not a mapping: {r!r}"[:120])
        rid = r.get("id")
        if not rid or not isinstance(rid, str) or rid in seen:
            raise RacerInputError(f"spec: row id missing or repeated: {rid!r}")
        seen.add(rid)
        if r.get("kind") not in KINDS:
            raise RacerInputError(f"spec: row {rid}: kind must be one of {KINDS}")
        lim = r.get("limit", {}) or {}
        if not isinstance(lim, dict):
            raise RacerInputError(f"spec: row {rid}: limit must be a mapping of min, typ, max")
        if set(lim) - {"min", "typ", "max"}:
            raise RacerInputError(f"spec: row {rid}: limit keys are min, typ, max")
        for k, v in lim.items():
            _number(v, f"spec: row {rid}: limit {k}")
        if r["kind"] != "stretch" and not ({"min", "max"} & set(lim)):
            raise RacerInputError(f"spec: row {rid}: a {r['kind']} row needs a min or a max")
        if "min" in lim and "max" in lim and float(lim["min"]) > float(lim["max"]):
            raise RacerInputError(f"spec: row {rid}: min > max")
        views = r.get("views", [])
        if not isinstance(views, list):
            raise RacerInputError(f"spec: row {rid}: views must be a list")
        for v in views:
            if v not in VIEWS:
                raise RacerInputError(f"spec: row {rid}: unknown view {v}")
        cs = r.get("corners")
        if isinstance(cs, list):
            for c in cs:
                if c not in spec["corners"]:
                    raise RacerInputError(f"spec: row {rid}: unknown corner {c}")
        elif cs not in (None, "all"):
            raise RacerInputError(f"spec: row {rid}: corners must be 'all' or a list of corner names")
        rev = r.get("revised")
        if rev is not None:
            if not isinstance(rev, dict) or not rev.get("reason"):
                raise RacerInputError(f"spec: row {rid}: a revision needs its written reason")
            was = rev.get("brief", rev.get("was"))
            if not isinstance(was, dict):
                raise RacerInputError(f"spec: row {rid}: a revision quotes the limit it replaces (brief: or was:)")
            for k, v in was.items():
                if k in ("min", "max"):
                    _number(v, f"spec: row {rid}: revised limit {k}")
    for name, c in spec["corners"].items():
        if not isinstance(c, dict):
            raise RacerInputError(f"spec: corner {name}: not a mapping of tokens")
        for kind in CORNER_KEYS:
            if kind not in c:
                raise RacerInputError(f"spec: corner {name}: no {kind} token")
        for kind, tok in c.items():
            if tok not in (tokens.get(kind) or {}):
                raise RacerInputError(f"spec: corner {name}: unknown {kind} token {tok!r}")


def row(spec, rid):
    for r in spec["rows"]:
        if r["id"] == rid:
            return r
    raise KeyError(rid)


def pin_names(spec):
    return [q["name"] for q in spec.get("pins") or []]


def _eval(expr, env):
    """Conditions like 'vdd/2': numbers, names of the corner and + - * /, nothing else."""
    if isinstance(expr, (int, float)) and not isinstance(expr, bool):
        return float(expr)
    try:
        code = compile(str(expr), "<spec>", "eval")
    except SyntaxError:
        raise RacerInputError(f"spec: expression {expr!r} does not parse") from None
    for name in code.co_names:
        if name not in env:
            raise RacerInputError(f"spec: unknown name {name!r} in {expr!r}")
    try:
        return float(eval(code, {"__builtins__": {}}, dict(env)))  # noqa: S307 - names checked above
    except (TypeError, ValueError, ZeroDivisionError, ArithmeticError) as e:
        raise RacerInputError(f"spec: expression {expr!r}: {e}") from None


def corner(spec, name):
    """A corner with its tokens resolved: mos, cap, temp, vdd, rc, v_cm, v_ref, and its token names."""
    if name not in spec["corners"]:
        raise RacerInputError(f"unknown corner '{name}' (known: {', '.join(spec['corners'])})")
    c = spec["corners"][name]
    t = spec["tokens"]
    out = {"name": name, "mos": t["process"][c["process"]], "cap": t["cap"][c["cap"]],
           "temp": float(t["temp"][c["temp"]]), "vdd": float(t["vdd"][c["vdd"]]), "rc": t["rc"][c["rc"]]}
    cond = spec.get("conditions") or {}
    out["v_cm"] = _eval(cond.get("v_cm", "vdd/2"), out)
    out["v_ref"] = _eval(cond.get("v_ref", "vdd/2"), out)
    out["tokens"] = dict(c)
    return out


def corners(spec):
    return [corner(spec, n) for n in spec["corners"]]


def corner_text(c):
    """'mos_ss, cap_wcs, 125 C, VDD 3.0 V, RC typical'."""
    return f"{c['mos']}, {c['cap']}, {c['temp']:g} C, VDD {c['vdd']:g} V, RC {c['rc']}"


def row_corners(spec, r):
    cs = r.get("corners")
    if cs == "all":
        return list(spec["corners"])
    return list(cs or ["-"])


def verdict(r, value):
    """'pass', 'fail' or 'info' (stretch rows and rows without limits gate nothing)."""
    if r["kind"] == "stretch":
        return "info"
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        return "fail"
    lim = r.get("limit", {}) or {}
    if "min" in lim and value < float(lim["min"]):
        return "fail"
    if "max" in lim and value > float(lim["max"]):
        return "fail"
    return "pass"


def fmt_value(v, unit, digits=5):
    """A value in its row's unit: SI prefix for physical units ('533.77 uV'), plain otherwise."""
    if v is None:
        return "-"
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        return str(v)
    if unit in SI_UNITS:
        return fmt_si(v, unit, digits)
    s = f"{int(v)}" if unit in ("count", "pass") and float(v).is_integer() else f"{v:.{digits}g}"
    return s if unit in ("ratio", "pass", "-", "") else f"{s} {unit}"


def _lim_text(lim, u):
    lo, hi = lim.get("min"), lim.get("max")
    f = (lambda x: fmt_value(float(x), u, 4)) if u in SI_UNITS else (lambda x: f"{float(x):g}")
    tail = "" if u in SI_UNITS or u in ("ratio", "pass", "-", "") else f" {u}"
    if lo is not None and hi is not None:
        s = f"{f(lo)} .. {f(hi)}" if float(lo) != float(hi) else f"= {f(lo)}"
    elif hi is not None:
        s = f"<= {f(hi)}"
    elif lo is not None:
        s = f">= {f(lo)}"
    else:
        return "-"
    return f"{s}{tail}"


def limit_text(r):
    """The row's limit in the row's unit ('-1.5 mV .. 1.5 mV', '-1 .. 1 LSB'), and a revision's old one."""
    u = r.get("unit", "")
    s = _lim_text(r.get("limit", {}) or {}, u)
    rev = r.get("revised")
    if rev and isinstance(rev.get("was"), dict):
        s += f" (was {_lim_text(rev['was'], u)})"
    return s


def load_records(results):
    """Every record of a results folder; RacerInputError (exit 2) for a file that is not results."""
    d = Path(results)
    recs = []
    if d.exists() and not d.is_dir():
        raise RacerInputError(f"results folder '{d}' is a file, not a folder")
    if not d.is_dir():
        return recs
    for p in sorted(d.glob("*.json")):
        if p.is_dir():
            raise RacerInputError(f"results file '{p}' is a folder, not a file")
        data = paths.read_json(p)
        for rec in data if isinstance(data, list) else [data]:
            if not isinstance(rec, dict) or not isinstance(rec.get("row"), str):
                raise RacerInputError(f"{p}: a record is not a mapping with a 'row'")
            for k in ("cell", "corner", "view"):
                if k in rec and not isinstance(rec[k], str):
                    raise RacerInputError(f"{p}: row {rec['row']}: {k} {rec[k]!r} is not a name")
            if rec.get("used") is not None and not isinstance(rec["used"], dict):
                raise RacerInputError(f"{p}: row {rec['row']}: 'used' is not a mapping")
            v = rec.get("value")
            if v is not None and (isinstance(v, bool) or not isinstance(v, (int, float))):
                raise RacerInputError(f"{p}: row {rec['row']}: value {v!r} is not a number")
            rec.setdefault("source", p.name)
            recs.append(rec)
    return recs


def _counts(spec, rec):
    """A record counts for the sign-off table when it is this cell's, of no planted fault, and (for a
    layout step) of the cell's own layout, not of another file."""
    used = rec.get("used") or {}
    if used.get("fault"):
        return False
    if rec.get("cell", spec["cell"]) != spec["cell"]:
        return False
    if rec.get("view") in ("layout", "extracted") and "topcell" in used and used["topcell"] != spec["cell"]:
        return False
    return True


BAD = ("fail", "missing", "stale")     # verdicts that fail a check row (and keep a binding row unmet)


def evaluate(spec, records):
    """Lines of the table (row, kind, corner, view, value, limit, verdict) and the unmet list."""
    by_row = {}
    for rec in records:
        if _counts(spec, rec):
            by_row.setdefault(rec["row"], []).append(rec)
    lines, unmet = [], []
    for r in spec["rows"]:
        recs = by_row.get(r["id"], [])
        base = dict(row=r["id"], kind=r["kind"], unit=r.get("unit", ""), limit=limit_text(r), brief=r.get("brief"),
                    cell=spec["cell"])
        if r.get("measured_by") is None:
            lines.append(dict(base, corner="-", view="-", value=None, verdict="unmet"))
            if r["kind"] == "binding":
                unmet.append(r["id"])
            continue
        expected = [(c, v) for v in r.get("views", ["-"]) for c in row_corners(spec, r)]
        got = {(rec.get("corner", "-"), rec.get("view", "-")): rec for rec in recs}
        def judged(rec):
            # a record written when the row had another unit is stale, not a value of this row
            if "unit" in rec and rec["unit"] != r.get("unit", ""):
                return "stale"
            return verdict(r, rec.get("value"))
        for c, v in expected:
            rec = got.pop((c, v), None)
            value = None if rec is None else rec.get("value")
            vd = judged(rec) if rec is not None else ("info" if r["kind"] == "stretch" else "missing")
            unit = rec.get("unit", base["unit"]) if rec is not None else base["unit"]
            lines.append(dict(base, corner=c, view=v, value=value, verdict=vd, unit=unit))
        for (c, v), rec in got.items():   # records outside the row's plan still count
            lines.append(dict(base, corner=c, view=v, value=rec.get("value"), verdict=judged(rec),
                              unit=rec.get("unit", base["unit"])))
        if r["kind"] == "binding" and any(ln["verdict"] in BAD for ln in lines if ln["row"] == r["id"]):
            unmet.append(r["id"])
    return lines, unmet


def failures(lines):
    return [ln for ln in lines if ln["kind"] == "check" and ln["verdict"] in BAD]


def table(lines, markdown=False):
    head = ["row", "kind", "corner", "view", "value", "limit", "verdict"]
    rows = [[ln["row"], ln["kind"], ln["corner"], ln["view"], fmt_value(ln["value"], ln["unit"]),
             ln["limit"] + (f"  (brief: {ln['brief']})" if ln.get("brief") and ln["kind"] == "binding" else ""),
             ln["verdict"].upper() if ln["verdict"] in BAD else ln["verdict"]] for ln in lines]
    if markdown:
        out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
        return "\n".join(out) + "\n"
    w = [max(len(str(x)) for x in col) for col in zip(head, *rows)]
    fmt = "  ".join(f"{{:<{n}}}" for n in w)
    out = [fmt.format(*head), fmt.format(*["-" * n for n in w])] + [fmt.format(*map(str, r)) for r in rows]
    return "\n".join(out) + "\n"


def unmet_text(unmet_rows):
    """The one unmet list: [(cell, row dict)] of binding rows not yet met."""
    if not unmet_rows:
        return "UNMET binding rows: none\n"
    out = [f"UNMET binding rows ({len(unmet_rows)}): the release waits for each"]
    for cell, r in unmet_rows:
        out.append(f"  - {cell}/{r['id']}: {r.get('name', '')} [{limit_text(r)}] (brief: {r.get('brief', '-')})")
    return "\n".join(out) + "\n"


def unmet_rows(spec, unmet):
    return [(spec["cell"], row(spec, rid)) for rid in unmet]


def gate(spec, lines, unmet):
    """Exit code: 1 when a check row fails or is missing, or (once released) a binding row is unmet."""
    if failures(lines):
        return 1
    if spec.get("released") and unmet:
        return 1
    return 0


def add_arguments(p):
    cells.add_argument(p, all_ok=True)
    p.add_argument("--spec", help="spec file (default cells/<cell>/spec.yaml; needs one --cell)")
    p.add_argument("--results", help="results folder (default build/<cell>/results; needs one --cell)")
    p.add_argument("--markdown", action="store_true", help="print the table as markdown")
    p.add_argument("--unmet-only", action="store_true", help="print only the unmet list")


def run(args):
    names = cells.names() if args.cell == "all" else [cells.check(args.cell)]
    if (args.spec or args.results) and len(names) > 1:
        raise RacerInputError("--spec and --results name one cell's files: give --cell NAME")
    if args.results:
        paths.need_dir(args.results, "results folder")
    work = []
    for name in names:
        spec = load(name, args.spec)
        if spec["cell"] != name:
            raise RacerInputError(f"spec '{args.spec}' is the spec of cell {spec['cell']!r}, not of {name} "
                                  f"(give --cell {spec['cell']} if the library has it)")
        recs = load_records(args.results or paths.build_dir(name) / "results")
        work.append((spec, *evaluate(spec, recs)))
    rc, all_unmet = 0, []
    for spec, lines, unmet in work:
        if not args.unmet_only:
            print(f"== {spec['cell']} ==")
            print(table(lines, args.markdown), end="")
            print()
        bad = failures(lines)
        if bad:
            print(f"{spec['cell']}: {len(bad)} check row(s) fail or are missing: "
                  + ", ".join(sorted({b['row'] for b in bad})))
        all_unmet += unmet_rows(spec, unmet)
        rc = max(rc, gate(spec, lines, unmet))
    print(unmet_text(all_unmet), end="")
    return rc
