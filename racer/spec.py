"""racer spec: the one spec file, its corners and conditions, verdicts, the table and the unmet list.

A row has an id, a kind (binding: the brief's, gates the release; check: gates CI now; stretch:
printed only), limits (min and/or max, inclusive), a unit, the views and corners it is measured
at, and where the brief has one, the brief's figure. Records come from build/<cell>/results/*.json
(docs/design.md). A binding row that no bench measures, or that misses, stands in the unmet list.
"""
import json
import math
import re
from pathlib import Path

import yaml

from . import paths
from .errors import RacerInputError

KINDS = ("binding", "check", "stretch")


class Loader(yaml.SafeLoader):
    """YAML 1.1 reads 100e-15 (no dot) as a string; engineers write it so: read it as a number."""


Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$|^[-+]?\.(?:inf|Inf|INF)$|^\.(?:nan|NaN|NAN)$"),
    list("-+0123456789."))


def read_yaml(path):
    return yaml.load(Path(path).read_text(), Loader=Loader)
VIEWS = ("schematic", "extracted", "layout")


def load(path=None):
    p = Path(path) if path else paths.SPEC
    try:
        spec = read_yaml(p)
    except FileNotFoundError:
        raise RacerInputError(f"spec file '{p}' does not exist") from None
    except yaml.YAMLError as e:
        raise RacerInputError(f"spec file '{p}' is not valid YAML: {e}") from None
    validate(spec)
    return spec


def validate(spec):
    if not isinstance(spec, dict) or "rows" not in spec or "corners" not in spec:
        raise RacerInputError("spec: needs 'rows' and 'corners'")
    seen = set()
    for r in spec["rows"]:
        rid = r.get("id")
        if not rid or rid in seen:
            raise RacerInputError(f"spec: row id missing or repeated: {rid!r}")
        seen.add(rid)
        if r.get("kind") not in KINDS:
            raise RacerInputError(f"spec: row {rid}: kind must be one of {KINDS}")
        lim = r.get("limit", {}) or {}
        if set(lim) - {"min", "typ", "max"}:
            raise RacerInputError(f"spec: row {rid}: limit keys are min, typ, max")
        if r["kind"] != "stretch" and not ({"min", "max"} & set(lim)):
            raise RacerInputError(f"spec: row {rid}: a {r['kind']} row needs a min or a max")
        if "min" in lim and "max" in lim and float(lim["min"]) > float(lim["max"]):
            raise RacerInputError(f"spec: row {rid}: min > max")
        for v in r.get("views", []):
            if v not in VIEWS:
                raise RacerInputError(f"spec: row {rid}: unknown view {v}")
        cs = r.get("corners")
        if isinstance(cs, list):
            for c in cs:
                if c not in spec["corners"]:
                    raise RacerInputError(f"spec: row {rid}: unknown corner {c}")
    tokens = spec.get("tokens", {})
    for name, c in spec["corners"].items():
        for kind, tok in c.items():
            if tok not in tokens.get(kind, {}):
                raise RacerInputError(f"spec: corner {name}: unknown {kind} token {tok!r}")


def row(spec, rid):
    for r in spec["rows"]:
        if r["id"] == rid:
            return r
    raise KeyError(rid)


def _eval(expr, env):
    """Conditions like 'vdd/2': numbers, names of the corner and + - * /, nothing else."""
    if isinstance(expr, (int, float)):
        return float(expr)
    code = compile(str(expr), "<spec>", "eval")
    for name in code.co_names:
        if name not in env:
            raise RacerInputError(f"spec: unknown name {name!r} in {expr!r}")
    return float(eval(code, {"__builtins__": {}}, dict(env)))  # noqa: S307 - names checked above


def corner(spec, name):
    """A corner with its tokens resolved: mos, cap, temp, vdd, rc, v_cm, v_ref."""
    if name not in spec["corners"]:
        raise RacerInputError(f"unknown corner '{name}' (known: {', '.join(spec['corners'])})")
    c = spec["corners"][name]
    t = spec["tokens"]
    out = {"name": name, "mos": t["process"][c["process"]], "cap": t["cap"][c["cap"]],
           "temp": float(t["temp"][c["temp"]]), "vdd": float(t["vdd"][c["vdd"]]), "rc": t["rc"][c["rc"]]}
    cond = spec.get("conditions", {})
    out["v_cm"] = _eval(cond.get("v_cm", "vdd/2"), out)
    out["v_ref"] = _eval(cond.get("v_ref", "vdd/2"), out)
    return out


def corners(spec):
    return [corner(spec, n) for n in spec["corners"]]


def row_corners(spec, r):
    cs = r.get("corners")
    if cs == "all":
        return list(spec["corners"])
    return list(cs or ["-"])


def verdict(r, value):
    """'pass', 'fail' or 'info' (stretch rows and rows without limits gate nothing)."""
    if r["kind"] == "stretch":
        return "info"
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "fail"
    lim = r.get("limit", {}) or {}
    if "min" in lim and value < float(lim["min"]):
        return "fail"
    if "max" in lim and value > float(lim["max"]):
        return "fail"
    return "pass"


def limit_text(r):
    lim = r.get("limit", {}) or {}
    u = r.get("unit", "")
    lo, hi = lim.get("min"), lim.get("max")
    if lo is not None and hi is not None:
        s = f"{lo:g} .. {hi:g}" if lo != hi else f"= {lo:g}"
    elif hi is not None:
        s = f"<= {hi:g}"
    elif lo is not None:
        s = f">= {lo:g}"
    else:
        return "-"
    return f"{s} {u}".strip()


def load_records(results=None):
    d = Path(results) if results else paths.results_dir()
    recs = []
    if not d.is_dir():
        return recs
    for p in sorted(d.glob("*.json")):
        try:
            data = json.loads(p.read_text())
        except json.JSONDecodeError as e:
            raise RacerInputError(f"{p}: not JSON ({e.msg})") from None
        for rec in data if isinstance(data, list) else [data]:
            rec.setdefault("source", p.name)
            recs.append(rec)
    return recs


def evaluate(spec, records):
    """Lines of the table (row, kind, corner, view, value, limit, verdict) and the unmet list."""
    by_row = {}
    for rec in records:
        if (rec.get("used") or {}).get("fault"):
            continue        # a planted fault's record belongs to its test, never to the sign-off table
        by_row.setdefault(rec["row"], []).append(rec)
    lines, unmet = [], []
    for r in spec["rows"]:
        recs = by_row.get(r["id"], [])
        if r.get("measured_by") is None:
            lines.append(dict(row=r["id"], kind=r["kind"], corner="-", view="-", value=None,
                              unit=r.get("unit", ""), limit=limit_text(r), verdict="unmet", brief=r.get("brief")))
            if r["kind"] == "binding":
                unmet.append(r["id"])
            continue
        expected = [(c, v) for v in r.get("views", ["-"]) for c in row_corners(spec, r)]
        got = {(rec.get("corner", "-"), rec.get("view", "-")): rec for rec in recs}
        for c, v in expected:
            rec = got.pop((c, v), None)
            value = None if rec is None else rec.get("value")
            vd = verdict(r, value) if rec is not None else ("info" if r["kind"] == "stretch" else "missing")
            lines.append(dict(row=r["id"], kind=r["kind"], corner=c, view=v, value=value,
                              unit=r.get("unit", ""), limit=limit_text(r), verdict=vd, brief=r.get("brief")))
        for (c, v), rec in got.items():   # records outside the row's plan still count
            lines.append(dict(row=r["id"], kind=r["kind"], corner=c, view=v, value=rec.get("value"),
                              unit=r.get("unit", ""), limit=limit_text(r), verdict=verdict(r, rec.get("value")),
                              brief=r.get("brief")))
        if r["kind"] == "binding" and any(ln["verdict"] in ("fail", "missing") for ln in lines if ln["row"] == r["id"]):
            unmet.append(r["id"])
    return lines, unmet


def failures(lines):
    return [ln for ln in lines if ln["kind"] == "check" and ln["verdict"] in ("fail", "missing")]


def _fmt_value(v, unit):
    if v is None:
        return "-"
    if unit in ("F", "V", "s") and v != 0:
        from .units import fmt_si
        return fmt_si(v, unit, 5)
    if isinstance(v, float):
        return f"{v:.5g}"
    return str(v)


def table(lines, markdown=False):
    head = ["row", "kind", "corner", "view", "value", "limit", "verdict"]
    rows = [[ln["row"], ln["kind"], ln["corner"], ln["view"], _fmt_value(ln["value"], ln["unit"]),
             ln["limit"] + (f"  (brief: {ln['brief']})" if ln.get("brief") and ln["kind"] == "binding" else ""),
             ln["verdict"].upper() if ln["verdict"] in ("fail", "missing") else ln["verdict"]] for ln in lines]
    if markdown:
        out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
        return "\n".join(out) + "\n"
    w = [max(len(str(x)) for x in col) for col in zip(head, *rows)]
    fmt = "  ".join(f"{{:<{n}}}" for n in w)
    out = [fmt.format(*head), fmt.format(*["-" * n for n in w])] + [fmt.format(*map(str, r)) for r in rows]
    return "\n".join(out) + "\n"


def unmet_text(spec, unmet):
    if not unmet:
        return "UNMET binding rows: none\n"
    out = [f"UNMET binding rows ({len(unmet)}): the release waits for each"]
    for rid in unmet:
        r = row(spec, rid)
        out.append(f"  - {rid}: {r.get('name', '')} [{limit_text(r)}] (brief: {r.get('brief', '-')})")
    return "\n".join(out) + "\n"


def gate(spec, lines, unmet):
    """Exit code: 1 when a check row fails or is missing, or (once released) a binding row is unmet."""
    if failures(lines):
        return 1
    if spec.get("released") and unmet:
        return 1
    return 0


def add_arguments(p):
    p.add_argument("--spec", help="spec file (default spec/racer_core.yaml)")
    p.add_argument("--results", help="results folder (default build/racer_core/results)")
    p.add_argument("--markdown", action="store_true", help="print the table as markdown")
    p.add_argument("--unmet-only", action="store_true", help="print only the unmet list")


def run(args):
    spec = load(args.spec)
    if args.results and not Path(args.results).is_dir():
        raise RacerInputError(f"results folder '{args.results}' does not exist")
    lines, unmet = evaluate(spec, load_records(args.results))
    if not args.unmet_only:
        print(table(lines, args.markdown), end="")
        print()
    print(unmet_text(spec, unmet), end="")
    bad = failures(lines)
    if bad:
        print(f"{len(bad)} check row(s) fail or are missing: " + ", ".join(sorted({b['row'] for b in bad})))
    return gate(spec, lines, unmet)
