"""racer spec: a cell's spec file, its corners, forms and conditions, its limits over the sizing, verdicts,
the table and the unmet list.

A cell's spec (cells/<cell>/spec.yaml) has its pins, rows and conditions; the corner tokens, corners and
forms (short: what CI runs; long: make signoff-full) are the library's (cells/library.yaml), merged in
by `load()`. A row has an id, a kind (binding: the brief's, gates the release; check: gates CI now;
stretch: printed only), limits (min and/or max, inclusive; below and/or above, strict), a unit, the
views and corners it is measured at, the benches that measure it (`bench:`), and where the brief has
one, the brief's figure. A strict limit is `below:` (the value must be less than it) or `above:`
(greater than it), in place of max or min: for a new row only (a limit as first written never changes). A limit or a bench condition that follows
the sensor, the options or a sized figure is an expression over the sizing (racer.expr: `0.9 * delta`,
`cell.ugf_min`, `clk_high * t_bit - edge`), evaluated once per sizing by `load(cell, sizes)`; the table
prints its value, `limits()` its value and its expression. A limit never changes: a `revised:` entry is
refused. A check row the design does not meet yet is marked `unmet:` with why: its misses stand in the
unmet list, with its best figure, instead of failing CI (until the release, after which every miss
fails). Records come from build/<cell>/results/*.json (docs/design.md); only records of this cell and of
its sizing count, and of a layout step only those of the cell's own layout. A binding row that no bench
measures, or that misses, stands in the unmet list; so does every item of the brief the library has not
built yet (the library's coverage table, racer.coverage), with what it waits for, when the list covers
the whole library.
"""
import hashlib
import math
import re
from pathlib import Path

import yaml

from . import cells, expr, paths
from .errors import RacerInputError
from .units import fmt_si

KINDS = ("binding", "check", "stretch")
VIEWS = ("schematic", "extracted", "layout")
SI_UNITS = ("F", "V", "s", "A", "Hz", "Ohm")
LIBRARY_KEYS = ("tokens", "corners", "released", "forms")
CORNER_KEYS = ("process", "cap", "res", "temp", "vdd", "rc")
FORMS = ("short", "long")      # every library has these two; conditions given per form name these
# A form may also name the corners of a view (views: {extracted: [tt]}), and leave the Monte Carlo to the
# long form (monte_carlo: false); a condition given per form takes the short form's value in any other form.
FORM_KEYS = {"corners", "views", "monte_carlo"}
FAULT_STEPS = ("layout", "sim", "bench")
# The rows a planted fault of the benches drives past a limit (its `fails:`), by the tool that measures them,
# and the Monte Carlo its run takes: the form's samples (short), or the fewest `racer sim --mc` takes (least):
# a fault that moves every die alike fails a mean or a worst-of over the samples at any count.
FAULT_MEASURED_BY = ("racer sim", "racer sim --mc", "racer bench")
FAULT_MC = ("short", "least")
# A row's limit keys: min and max inclusive, above and below strict (the value must lie beyond them), typ
# printed only. A side has one of its two keys: min or above below the value, max or below above it.
LIMIT_KEYS = ("min", "above", "typ", "max", "below")
LOWER, UPPER = ("min", "above"), ("max", "below")
K_BOLTZMANN = 1.380649e-23
ROW_KEYS = {"id", "kind", "name", "limit", "unit", "views", "corners", "measured_by", "bench", "reason", "brief",
            "conditions", "unmet"}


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


def load(cell=None, path=None, sizes=None):
    """The spec of `cell` (default the top cell), or of the file `path`, with the library's corners and
    forms. Its limits that are expressions are evaluated over `sizes` (a sizes.json dict, or a path to
    one); with no `sizes`, over the build folder's sizing if there is one (else they stay expressions,
    and `spec["sizing"]` is None: such a spec can be read, not judged)."""
    name = cells.check(cell) if path is None else None
    p = Path(path) if path else cells.spec_path(name)
    spec = read_yaml(p)
    if not isinstance(spec, dict):
        raise RacerInputError(f"spec '{p}': not a mapping of keys (cell, rows, ...)")
    for k in LIBRARY_KEYS:
        if k in spec:
            raise RacerInputError(f"spec '{p}': '{k}' is the library's (cells/library.yaml), not a cell's")
    lib = cells.library()
    spec = dict(spec, tokens=lib.get("tokens"), corners=lib.get("corners"), released=bool(lib.get("released")),
                forms=lib.get("forms"))
    try:
        validate(spec)
        if name is not None and spec["cell"] != name:
            raise RacerInputError(f"spec: cell {spec['cell']!r} in the room of cell {name}")
        evaluate_limits(spec, sizes)
        _sensor_unmet(spec)
    except RacerInputError as e:
        raise RacerInputError(f"spec '{p}': {str(e).removeprefix('spec: ')}") from None
    return spec


def _sensor_unmet(spec):
    """A sensor's build folder (racer signoff --sensor) names the rows not yet met for that sensor (the
    library's sensors.yaml, `unmet:`): each stands in the unmet list with its best figure, as a row marked
    unmet in the spec does."""
    from . import sensors
    rec = sensors.in_build()
    if not rec:
        return
    ids = {r["id"]: r for r in spec["rows"]}
    for key, why in (rec.get("unmet") or {}).items():
        cell, rid = str(key).split("/", 1)
        if cell != spec["cell"]:
            continue
        if rid not in ids or ids[rid]["kind"] != "check":
            raise RacerInputError(f"sensor {rec.get('name')}: unmet {key} is not a check row of {cell}")
        ids[rid]["unmet"] = f"sensor {rec.get('name')}: {why}"


def sizing_id(sizes):
    """The fingerprint of a sizing (its JSON, keys sorted): records carry it, the table judges only
    records of the sizing it evaluates its limits over."""
    import json
    return hashlib.sha256(json.dumps(sizes, sort_keys=True).encode()).hexdigest()[:16]


def _default_sizes():
    p = paths.sizes_path()
    if not p.is_file():
        return None
    return paths.read_json(p, "a sizes JSON")


def form_value(v, form):
    """A condition given per form ({short: x, long: y}) at `form`; any other value as it is."""
    if isinstance(v, dict) and set(FORMS) <= set(v):
        return v[form] if form in v else v["short"]
    return v


def names(spec, sizes, corner_info=None, form="short"):
    """The names a limit or condition expression may use: the budget's numbers (sizes.json's top level,
    its inputs and options), g (the sequence's), dc (C_R - C_S asked for), `cell.<figure>` (this
    cell's sized figures), `<other cell>.<figure>`, the library's temp_max and temp_min (C), supply_v (the
    nominal supply), k_b; the cell's constant conditions; at a corner vdd and temp too."""
    env = {}
    for k, v in sizes.items():
        if isinstance(v, (int, float)) and not isinstance(v, bool):
            env[k] = v
    for part in ("inputs", "options"):
        for k, v in (sizes.get(part) or {}).items():
            if isinstance(v, (int, float)) and not isinstance(v, bool):
                env.setdefault(k, v)
    env["g"] = sizes["sequence"]["gain"]
    env["dc"] = sizes["inputs"]["c_r"] - sizes["inputs"]["c_s"]
    for name, c in (sizes.get("cells") or {}).items():
        env[name] = dict(c.get("figures") or {})
    if spec["cell"] in env:
        env["cell"] = env[spec["cell"]]
    temps = [float(v) for v in spec["tokens"]["temp"].values()]
    env.update(temp_max=max(temps), temp_min=min(temps), k_b=K_BOLTZMANN,
               supply_v=float(spec["process"]["supply_v"]) if isinstance(spec.get("process"), dict) else 3.3)
    if corner_info is not None:
        env.update(vdd=corner_info["vdd"], temp=corner_info["temp"])
    # the cell's conditions, in order: without a corner only those that need none (a sizing name keeps its
    # meaning there); at a corner all of them (v_ref there is the bench's V_ref at the corner's supply)
    for k, v in (spec.get("conditions") or {}).items():
        v = form_value(v, form) if corner_info is not None else v
        if isinstance(v, (dict, list)):
            continue
        if corner_info is None:
            if k in env:
                continue
            try:
                env[k] = expr.evaluate(v, env, f"spec condition {k}")
            except RacerInputError:
                continue
        else:
            env[k] = expr.evaluate(v, env, f"spec condition {k}")
    return env


STALE = ("the sizing is of an earlier racer size (its lsb_c is the DAC's LSB on C_C, not the reading's): "
         "rewrite it with `racer size`")


def stale_sizing(sizes):
    """True for a sizes.json written before lsb_c meant one LSB of the reading of C_R - C_S (it was the
    DAC's LSB on C_C, now lsb_cc): its limits over lsb_c would come out |g| times too large."""
    return "lsb_c" in sizes and "lsb_cc" not in sizes


def evaluate_limits(spec, sizes=None):
    """Each row's limits as numbers (`limit`) over the sizing, the expressions kept (`limit_expr`)."""
    if isinstance(sizes, (str, Path)):
        sizes = paths.load_sizes(sizes)
    implicit = sizes is None
    if implicit:
        sizes = _default_sizes()
    exprs = any(isinstance(v, str) for r in spec["rows"] for v in (r.get("limit") or {}).values())
    spec["sizing"] = None
    spec["stale_sizing"] = stale = isinstance(sizes, dict) and stale_sizing(sizes)
    if stale and not implicit:
        raise RacerInputError(STALE)
    if sizes is None or stale or not isinstance(sizes.get("cells"), dict) or "sequence" not in sizes:
        for r in spec["rows"]:
            r["limit_expr"] = dict(r.get("limit") or {})
        return spec
    env = names(spec, sizes) if exprs else {}
    for r in spec["rows"]:
        lim = r.get("limit") or {}
        r["limit_expr"] = dict(lim)
        r["limit"] = {k: expr.evaluate(v, env, f"row {r['id']}: limit {k}") for k, v in lim.items()}
        empty = _empty(r["limit"])
        if empty:
            raise RacerInputError(f"row {r['id']}: {empty} over this sizing")
    spec["sizing"] = sizing_id(sizes)
    return spec


def judged(spec):
    """RacerInputError unless the spec's limits are numbers (evaluated over a sizing)."""
    if spec.get("sizing") is None and any(isinstance(v, str) for r in spec["rows"]
                                          for v in (r.get("limit") or {}).values()):
        if spec.get("stale_sizing"):
            raise RacerInputError(f"{spec['cell']}: {paths.sizes_path()}: {STALE}")
        raise RacerInputError(f"{spec['cell']}: its limits follow the sizing and there is none at "
                              f"{paths.sizes_path()}: run `racer size` first")
    return spec


def _number(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(float(x)):
        raise RacerInputError(f"{where} must be a finite number, got {x!r}")
    return float(x)


def bounds(lim):
    """((lower, strict), (upper, strict)) of a limit: min or above, max or below (None where it has none)."""
    def side(keys):
        for k, strict in zip(keys, (False, True)):
            if k in lim:
                return lim[k], strict
        return None, False
    return side(LOWER), side(UPPER)


def _empty(lim):
    """Why no value passes a limit of numbers (its lower bound above its upper one, or a strict side on
    the other's value), or None."""
    (lo, lo_strict), (hi, hi_strict) = bounds(lim)
    if lo is None or hi is None:
        return None
    lo_k, hi_k = LOWER[lo_strict], UPPER[hi_strict]
    if float(lo) > float(hi):
        return f"{lo_k} > {hi_k} ({float(lo):g} > {float(hi):g})"
    if float(lo) == float(hi) and (lo_strict or hi_strict):
        return f"{lo_k} = {hi_k} ({float(lo):g}) and one is strict: no value passes"
    return None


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
        if "revised" in r:
            raise RacerInputError(f"spec: row {rid}: a limit never changes: no 'revised:' entry (put the first "
                                  "limit back; a figure not yet met stands in the unmet list, `unmet:` says why)")
        extra = set(r) - ROW_KEYS
        if extra:
            raise RacerInputError(f"spec: row {rid}: unknown key(s) {', '.join(sorted(extra))}")
        lim = r.get("limit", {}) or {}
        if not isinstance(lim, dict):
            raise RacerInputError(f"spec: row {rid}: limit must be a mapping of {', '.join(LIMIT_KEYS)}")
        if set(lim) - set(LIMIT_KEYS):
            raise RacerInputError(f"spec: row {rid}: limit keys are {', '.join(LIMIT_KEYS)} (above and below strict)")
        for a, b in (LOWER, UPPER):
            if a in lim and b in lim:
                raise RacerInputError(f"spec: row {rid}: a limit has {a} or {b} on its side, not both")
        for k, v in lim.items():
            if isinstance(v, str):
                expr.check(v, f"spec: row {rid}: limit {k}")      # it parses; its names: over a sizing
            else:
                _number(v, f"spec: row {rid}: limit {k}")
        if r["kind"] != "stretch" and not (set(LOWER + UPPER) & set(lim)):
            raise RacerInputError(f"spec: row {rid}: a {r['kind']} row needs a min or a max (or above, below)")
        if not any(isinstance(lim[k], str) for k in set(LOWER + UPPER) & set(lim)):
            empty = _empty(lim)
            if empty:
                raise RacerInputError(f"spec: row {rid}: {empty}")
        if r.get("unmet") is not None and (r["kind"] != "check" or not isinstance(r["unmet"], str)
                                           or len(r["unmet"]) < 20):
            raise RacerInputError(f"spec: row {rid}: 'unmet:' marks a check row not met yet, with why (a sentence)")
        bench = r.get("bench")
        if bench is not None and (not isinstance(bench, list) or not all(isinstance(b, str) for b in bench)):
            raise RacerInputError(f"spec: row {rid}: bench must be a list of bench names")
        if r.get("measured_by") in ("racer sim", "racer sim --mc", "racer bench") and not bench:
            raise RacerInputError(f"spec: row {rid}: a row {r['measured_by']} measures names its bench(es)")
        views = r.get("views", [])
        if not isinstance(views, list):
            raise RacerInputError(f"spec: row {rid}: views must be a list")
        for v in views:
            if v not in VIEWS:
                raise RacerInputError(f"spec: row {rid}: unknown view {v}")
        cs = r.get("corners")
        if isinstance(cs, dict):                 # per form: every form of the library named
            forms_ = spec.get("forms") or {}
            if set(cs) != set(forms_):
                raise RacerInputError(f"spec: row {rid}: corners per form must name each form of the library "
                                      f"({', '.join(forms_)}), got {', '.join(map(str, cs))}")
            alts = list(cs.values())
        else:
            alts = [cs]
        for cs in alts:
            if isinstance(cs, list):
                for c in cs:
                    if c not in spec["corners"]:
                        raise RacerInputError(f"spec: row {rid}: unknown corner {c}")
            elif cs not in (None, "all"):
                raise RacerInputError(f"spec: row {rid}: corners must be 'all' or a list of corner names (or "
                                      "one of them per form)")
    for name, c in spec["corners"].items():
        if not isinstance(c, dict):
            raise RacerInputError(f"spec: corner {name}: not a mapping of tokens")
        for kind in CORNER_KEYS:
            if kind not in c:
                raise RacerInputError(f"spec: corner {name}: no {kind} token")
        for kind, tok in c.items():
            if tok not in (tokens.get(kind) or {}):
                raise RacerInputError(f"spec: corner {name}: unknown {kind} token {tok!r}")
    forms = spec.get("forms")
    if not isinstance(forms, dict) or not set(FORMS) <= set(forms):
        raise RacerInputError("spec: the library needs forms short and long")

    def corner_list(cs):
        return cs == "all" or (isinstance(cs, list) and cs and all(c in spec["corners"] for c in cs))
    for f, v in forms.items():
        if not isinstance(v, dict) or set(v) - FORM_KEYS:
            raise RacerInputError(f"spec: form {f}: a mapping of {', '.join(sorted(FORM_KEYS))}")
        if not corner_list(v.get("corners")):
            raise RacerInputError(f"spec: form {f}: corners must be 'all' or a list of the library's corners")
        views = v.get("views", {})
        if not isinstance(views, dict) or any(not corner_list(cs) for cs in views.values()):
            raise RacerInputError(f"spec: form {f}: views maps a view to 'all' or a list of corners")
        if not isinstance(v.get("monte_carlo", True), bool):
            raise RacerInputError(f"spec: form {f}: monte_carlo is true or false")
    for k, v in (spec.get("conditions") or {}).items():
        if isinstance(v, dict) and k != "monte_carlo" and (not set(FORMS) <= set(v) or set(v) - set(forms)):
            raise RacerInputError(f"spec: condition {k}: a mapping gives its value per form (short, long, and any "
                                  f"other form of the library: {', '.join(forms)})")
    for name, b in (spec.get("benches") or {}).items():
        if not isinstance(b, dict) or set(b) - {"long"} or not isinstance(b.get("long", False), bool):
            raise RacerInputError(f"spec: benches: {name}: only 'long: true|false' is known")
    rows = {r["id"]: r for r in spec["rows"]}
    for name, f in (spec.get("planted_faults") or {}).items():
        if not isinstance(f, dict) or not isinstance(f.get("check"), str):
            raise RacerInputError(f"spec: planted fault {name}: needs the row it must fail (check:)")
        if f["check"] not in seen:
            raise RacerInputError(f"spec: planted fault {name}: check {f['check']!r} is not a row")
        steps = f.get("steps")
        if not isinstance(steps, list) or not steps or any(s not in FAULT_STEPS for s in steps):
            raise RacerInputError(f"spec: planted fault {name}: steps must list where it is planted "
                                  f"({', '.join(FAULT_STEPS)})")
        fails = f.get("fails", {})
        if not isinstance(fails, dict):
            raise RacerInputError(f"spec: planted fault {name}: fails maps a row to the side of its limit it "
                                  f"drives the row past ({', '.join(LOWER + UPPER)})")
        for rid, side in fails.items():
            _gated_side(spec, rid, side, f"spec: planted fault {name}: fails {rid}")
        if f["check"] in rows and rows[f["check"]].get("measured_by") in FAULT_MEASURED_BY and fails \
                and f["check"] not in fails:
            raise RacerInputError(f"spec: planted fault {name}: its check {f['check']} is not among the rows it fails")
        if f.get("monte_carlo", "short") not in FAULT_MC:
            raise RacerInputError(f"spec: planted fault {name}: monte_carlo is one of {', '.join(FAULT_MC)}")
    unreachable = spec.get("unreachable", {})
    if not isinstance(unreachable, dict):
        raise RacerInputError("spec: unreachable maps a row to {side: why no fault can drive it past that side}")
    for rid, sides in unreachable.items():
        if not isinstance(sides, dict) or not sides:
            raise RacerInputError(f"spec: unreachable {rid}: a mapping of side to why")
        for side, why in sides.items():
            _gated_side(spec, rid, side, f"spec: unreachable {rid}")
            if not isinstance(why, str) or len(why) < 40:
                raise RacerInputError(f"spec: unreachable {rid}.{side}: say why no fault reaches it (a sentence)")
            if any(rid in (f.get("fails") or {}) and (f.get("fails") or {})[rid] == side
                   for f in (spec.get("planted_faults") or {}).values()):
                raise RacerInputError(f"spec: unreachable {rid}.{side}: a planted fault fails it there")


def _gated_side(spec, rid, side, where):
    """RacerInputError unless row `rid` is a gated row of a bench (check, racer sim or racer bench) with a
    limit on `side` (min, above, max or below)."""
    r = next((x for x in spec["rows"] if x["id"] == rid), None)
    if r is None:
        raise RacerInputError(f"{where}: not a row")
    if r["kind"] != "check" or r.get("measured_by") not in FAULT_MEASURED_BY:
        raise RacerInputError(f"{where}: not a check row of a bench ({', '.join(FAULT_MEASURED_BY)})")
    if side not in LOWER + UPPER or side not in (r.get("limit") or {}):
        raise RacerInputError(f"{where}: side {side!r} is not a side of its limit "
                              f"({', '.join(k for k in r.get('limit') or {} if k in LOWER + UPPER)})")


def gated_sides(spec):
    """[(row id, side)] of every gated row of a bench (kind check, measured by racer sim, racer sim --mc or
    racer bench) and each side of its limit: the sides a planted fault must drive past, or the spec's
    `unreachable` say why none can."""
    return [(r["id"], k) for r in spec["rows"] if r["kind"] == "check" and r.get("measured_by") in FAULT_MEASURED_BY
            for k in LOWER + UPPER if k in (r.get("limit") or {})]


def side_past(r, value):
    """The side of its limit a value lies past (min, above, max or below), or None (inside, or no value)."""
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        return None
    lim = r.get("limit", {}) or {}
    if "min" in lim and value < float(lim["min"]):
        return "min"
    if "above" in lim and not value > float(lim["above"]):
        return "above"
    if "max" in lim and value > float(lim["max"]):
        return "max"
    if "below" in lim and not value < float(lim["below"]):
        return "below"
    return None


def row(spec, rid):
    for r in spec["rows"]:
        if r["id"] == rid:
            return r
    raise KeyError(rid)


def pin_names(spec):
    return [q["name"] for q in spec.get("pins") or []]


def corner(spec, name, sizes=None):
    """A corner with its tokens resolved: mos, cap, res (the kit's corner sections), temp, vdd, rc, v_cm,
    v_ref (the spec's conditions over the sizing at this corner), and its token names."""
    if name not in spec["corners"]:
        raise RacerInputError(f"unknown corner '{name}' (known: {', '.join(spec['corners'])})")
    c = spec["corners"][name]
    t = spec["tokens"]
    out = {"name": name, "mos": t["process"][c["process"]], "cap": t["cap"][c["cap"]], "res": t["res"][c["res"]],
           "temp": float(t["temp"][c["temp"]]), "vdd": float(t["vdd"][c["vdd"]]), "rc": t["rc"][c["rc"]]}
    cond = spec.get("conditions") or {}
    if sizes is not None:
        env = names(spec, sizes, out)            # every condition at this corner, v_cm and v_ref among them
        out["v_cm"], out["v_ref"] = env["v_cm"], env["v_ref"]
    else:                                        # no sizing: the supply's halves (a sizing-free look)
        env = dict(vdd=out["vdd"], temp=out["temp"])
        out["v_cm"] = expr.evaluate(cond.get("v_cm", "vdd/2"), env, "spec condition v_cm")
        out["v_ref"] = out["vdd"] / 2
    out["tokens"] = dict(c)
    return out


def check_form(spec, form):
    if form not in spec["forms"]:
        raise RacerInputError(f"unknown form '{form}' (forms: {', '.join(spec['forms'])})")
    return spec["forms"][form]


def form_corners(spec, form="short", view=None):
    """The corners a form runs (on `view`, where the form names that view's own), in the library's order."""
    f = check_form(spec, form)
    cs = f["corners"]
    out = list(spec["corners"]) if cs == "all" else [c for c in spec["corners"] if c in cs]
    vs = (f.get("views") or {}).get(view)
    if vs is not None and vs != "all":
        out = [c for c in out if c in vs]
    return out


def form_mc(spec, form="short"):
    """Whether a form runs the Monte Carlo (a form may leave it to the long form)."""
    return check_form(spec, form).get("monte_carlo", True)


def corners(spec, sizes=None):
    return [corner(spec, n, sizes) for n in spec["corners"]]


def corner_text(c):
    """'mos_ss, cap_wcs, res_wcs, 125 C, VDD 3.0 V, RC typical'."""
    return f"{c['mos']}, {c['cap']}, {c['res']}, {c['temp']:g} C, VDD {c['vdd']:g} V, RC {c['rc']}"


def own_corners(r, form):
    """A row's own corners in a form: 'all', a list, or None (its `corners`, or its entry for the form where it
    gives them per form)."""
    cs = r.get("corners")
    return cs.get(form) if isinstance(cs, dict) else cs


def row_corners(spec, r, form="long", view=None):
    """The corners a row is measured at in a form (on a view): its own ('all' or a list) among the form's."""
    cs = own_corners(r, form)
    if cs is None:
        return ["-"]
    if r.get("measured_by") == "racer sim --mc" and not form_mc(spec, form):
        return []
    within = form_corners(spec, form, view)
    return [c for c in within if cs == "all" or c in cs]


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
    if "above" in lim and not value > float(lim["above"]):
        return "fail"
    if "below" in lim and not value < float(lim["below"]):
        return "fail"
    return "pass"


def margin(r, value):
    """How far a passing value sits inside its row's limits, as a share: for a window, the distance to the
    nearer edge over half the window; for one side, the distance over the limit's size. None when the row has
    no numeric limits or no value (or an equality row: min = max)."""
    lim = r.get("limit", {}) or {}
    if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
        return None
    (lo, _), (hi, _) = bounds(lim)
    if lo is not None and hi is not None:
        lo, hi = float(lo), float(hi)
        return None if hi == lo else min(value - lo, hi - value) / ((hi - lo) / 2)
    if hi is not None:
        return (float(hi) - value) / abs(float(hi)) if float(hi) else None
    if lo is not None:
        return (value - float(lo)) / abs(float(lo)) if float(lo) else None
    return None


def tightest(spec, lines):
    """The check line with the least margin (see margin): (line, margin), or (None, None)."""
    best = (None, None)
    for ln in lines:
        if ln["kind"] != "check" or ln["verdict"] != "pass":
            continue
        m = margin(row(spec, ln["row"]), ln.get("value"))
        if m is not None and (best[1] is None or m < best[1]):
            best = (ln, m)
    return best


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
    (lo, lo_strict), (hi, hi_strict) = bounds(lim)
    f = (lambda x: fmt_value(float(x), u, 4)) if u in SI_UNITS else (lambda x: f"{float(x):g}")
    tail = "" if u in SI_UNITS or u in ("ratio", "pass", "-", "") else f" {u}"
    if lo is not None and hi is not None:
        if float(lo) == float(hi) and not (lo_strict or hi_strict):
            s = f"= {f(lo)}"
        else:
            s = f"{'> ' if lo_strict else ''}{f(lo)} .. {'< ' if hi_strict else ''}{f(hi)}"
    elif hi is not None:
        s = f"{'<' if hi_strict else '<='} {f(hi)}"
    elif lo is not None:
        s = f"{'>' if lo_strict else '>='} {f(lo)}"
    else:
        return "-"
    return f"{s}{tail}"


def limit_text(r):
    """The row's limit in the row's unit ('-1.5 mV .. 1.5 mV', '-1 .. 1 LSB'); an expression not yet
    evaluated over a sizing as its text."""
    lim = r.get("limit", {}) or {}
    if any(isinstance(v, str) for v in lim.values()):
        return " .. ".join(f"{k} {v}" for k, v in lim.items())
    return _lim_text(lim, r.get("unit", ""))


def follows(r):
    """True when a row's limit is an expression over the sizing."""
    return any(isinstance(v, str) for v in (r.get("limit_expr") or r.get("limit") or {}).values())


def limits(spec):
    """Lines of the limits that follow the sizing: each expression and its value over this sizing."""
    out = []
    for r in spec["rows"]:
        if not follows(r):
            continue
        ex = r["limit_expr"]
        parts = []
        for k in LIMIT_KEYS:
            if k in ex:
                val = r["limit"].get(k)
                shown = "-" if isinstance(val, str) or val is None else fmt_value(float(val), r.get("unit", ""), 5)
                parts.append(f"{k} {ex[k]} = {shown}")
        out.append(f"  {r['id']}: " + "; ".join(parts))
    return out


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


def _other_sizing(spec, rec):
    """A record of a bench run on another sizing than the one the limits are evaluated over."""
    sid = (rec.get("used") or {}).get("sizing")
    return sid is not None and spec.get("sizing") is not None and sid != spec["sizing"]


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
# "unmet": a miss of a check row marked unmet (it stands in the unmet list; after the release it fails)


def evaluate(spec, records, form="short"):
    """Lines of the table (row, kind, corner, view, value, limit, verdict) and the unmet list: the rows
    of `form`'s plan (a record outside the plan, e.g. of the long form, is shown and judged too). A check
    row marked `unmet:` that misses stands in the unmet list (its lines read UNMET) instead of failing."""
    judged(spec)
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
        expected = [(c, v) for v in r.get("views", ["-"]) for c in row_corners(spec, r, form, v)]
        if r.get("views") and not expected and recs == []:
            lines.append(dict(base, corner="-", view="-", value=None, verdict=f"not in the {form} form"))
            continue
        got = {(rec.get("corner", "-"), rec.get("view", "-")): rec for rec in recs}
        def judge(rec):
            # a record written when the row had another unit, or on another sizing, is stale, not a value
            # of this row under these limits
            if "unit" in rec and rec["unit"] != r.get("unit", ""):
                return "stale"
            if _other_sizing(spec, rec):
                return "stale"
            return verdict(r, rec.get("value"))
        for c, v in expected:
            rec = got.pop((c, v), None)
            value = None if rec is None else rec.get("value")
            vd = judge(rec) if rec is not None else ("info" if r["kind"] == "stretch" else "missing")
            unit = rec.get("unit", base["unit"]) if rec is not None else base["unit"]
            lines.append(dict(base, corner=c, view=v, value=value, verdict=vd, unit=unit))
        for (c, v), rec in got.items():   # records outside the row's plan still count
            lines.append(dict(base, corner=c, view=v, value=rec.get("value"), verdict=judge(rec),
                              unit=rec.get("unit", base["unit"])))
        mine = [ln for ln in lines if ln["row"] == r["id"]]
        if r["kind"] == "binding" and any(ln["verdict"] in BAD for ln in mine):
            unmet.append(r["id"])
        elif r.get("unmet") and any(ln["verdict"] in BAD for ln in mine):
            for ln in mine:
                if ln["verdict"] in BAD:
                    ln["verdict"] = "unmet"
            unmet.append(r["id"])
    return lines, unmet


def best_figure(r, lines):
    """(value, corner, view) of the row's figure as the design stands: its worst measurement against the
    limit (the one that decides whether it is met), or None when nothing was measured."""
    got = [ln for ln in lines if ln["row"] == r["id"] and isinstance(ln.get("value"), (int, float))]
    if not got:
        return None
    (lo, _), (hi, _) = bounds(r.get("limit") or {})

    def short(ln):
        v = ln["value"]
        return max(float(lo) - v if lo is not None else -math.inf, v - float(hi) if hi is not None else -math.inf)
    w = max(got, key=short)
    return w["value"], w["corner"], w["view"]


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


def unmet_text(unmet_rows, unbuilt=()):
    """The one unmet list: [(cell, row dict, best figure or None)] of rows not yet met (the brief's
    binding rows, and check rows marked unmet: a restored limit the design misses), and `unbuilt`,
    [(item, entry)] of the brief's items not built yet (racer.coverage.unbuilt), each with what it waits
    for. An item that names a row (`row: cell/row`) standing in the list is said on that row's line."""
    if not unmet_rows and not unbuilt:
        return "UNMET: none\n"
    waits = {e["row"]: (item, e) for item, e in unbuilt if e.get("row")}
    shown = set()
    rows = []
    for cell, r, best in unmet_rows:
        fig = ("not measured yet" if best is None else
               f"its figure {fmt_value(best[0], r.get('unit', ''))} ({best[1]}, {best[2]}: the worst against the limit)")
        why = f"brief: {r.get('brief')}" if r["kind"] == "binding" else r.get("unmet", "")
        line = f"  - {cell}/{r['id']} ({r['kind']}): {r.get('name', '')} [{limit_text(r)}]; {fig}; {why}"
        item = waits.get(f"{cell}/{r['id']}")
        if item:
            line += f"; brief item {item[0]} not built: waits for {item[1]['waits']}"
            shown.add(item[0])
        rows.append(line)
    items = [f"  - brief item {item}: not built; waits for {e['waits']}" for item, e in unbuilt if item not in shown]
    head = [f"{len(unmet_rows)} row(s) not met"]
    if unbuilt:
        head.append(f"{len(unbuilt)} item(s) of the brief not built")
    return "\n".join([f"UNMET ({', '.join(head)}): the release waits for each"] + rows + items) + "\n"


def unmet_rows(spec, unmet, lines=()):
    return [(spec["cell"], row(spec, rid), best_figure(row(spec, rid), lines)) for rid in unmet]


def unbuilt(which):
    """The brief's items the library has not built yet ([(item, entry)], the library's coverage table),
    when `which` is every cell of the library: the unmet list of the whole library holds them; one cell's
    list does not."""
    from . import coverage
    if sorted(which) != sorted(cells.names()):
        return []
    return coverage.unbuilt(coverage.load())


def gate(spec, lines, unmet, items=()):
    """Exit code: 1 when a check row fails or is missing, or (once released) a row is unmet or an item of
    the brief (`items`, as unbuilt() gives them) is not built."""
    if failures(lines):
        return 1
    if spec.get("released") and (unmet or items):
        return 1
    return 0


def add_arguments(p):
    cells.add_argument(p, all_ok=True)
    p.add_argument("--spec", help="spec file (default cells/<cell>/spec.yaml; needs one --cell)")
    p.add_argument("--results", help="results folder (default build/<cell>/results; needs one --cell)")
    p.add_argument("--sizes", help="the sizing the limits follow (default build/sizing/sizes.json)")
    p.add_argument("--long", action="store_true", help="expect the long form's plan (every corner; make "
                                                       "signoff-full), not CI's short form")
    p.add_argument("--form", help="expect this form's plan (cells/library.yaml forms: short, long, sensor)")
    p.add_argument("--markdown", action="store_true", help="print the table as markdown")
    p.add_argument("--unmet-only", action="store_true", help="print only the unmet list")


def wilson(k, n, z=1.96):
    """The 95 % interval (Wilson) of a share k / n."""
    if n <= 0:
        return (0.0, 1.0)
    p = k / n
    den = 1 + z * z / n
    mid = (p + z * z / (2 * n)) / den
    half = z * math.sqrt(p * (1 - p) / n + z * z / (4 * n * n)) / den
    return (max(0.0, mid - half), min(1.0, mid + half))


def mc_yields(spec, records):
    """[(view, figure, row, limit text, samples, inside, (low, high))]: each Monte Carlo sample's figure that
    conditions.monte_carlo.yields names, against its nominal row's limit, per view the records hold."""
    mc = (spec.get("conditions") or {}).get("monte_carlo") or {}
    out = []
    for key, rid in (mc.get("yields") or {}).items():
        r = row(spec, rid)
        seen = set()
        for rec in records:
            d = rec.get("detail") or {}
            if (rec.get("used") or {}).get("fault") or not isinstance(d, dict) or "samples" not in d:
                continue
            if rec["view"] in seen:
                continue
            vals = [s.get(key) for s in d["samples"]]
            vals = [v for v in vals if isinstance(v, (int, float)) and math.isfinite(v)]
            if not vals:
                continue
            seen.add(rec["view"])
            k = sum(1 for v in vals if verdict(r, v) == "pass")
            out.append((rec["view"], key, rid, limit_text(r), len(vals), k, wilson(k, len(vals))))
    return sorted(out)


def yields_text(spec, records):
    ys = mc_yields(spec, records)
    if not ys:
        return ""
    lines = [f"Monte Carlo yields of {spec['cell']} (each sample against its nominal row's limit; 95 % interval from "
             "the sample count, Wilson):"]
    for view, key, rid, lim, n, k, (lo, hi) in ys:
        lines.append(f"  {key:<18} {view:<10} inside {rid} [{lim}]: {k} of {n} ({k / n:.0%}), "
                     f"95 % interval {lo:.0%} .. {hi:.0%}")
    return "\n".join(lines) + "\n"


def run(args):
    which = cells.names() if args.cell == "all" else [cells.check(args.cell)]
    if (args.spec or args.results) and len(which) > 1:
        raise RacerInputError("--spec and --results name one cell's files: give --cell NAME")
    if args.results:
        paths.need_dir(args.results, "results folder")
    sizes = paths.load_sizes(args.sizes) if args.sizes else None
    from .runs import form_of
    work, recs_of = [], {}
    for name in which:
        spec = load(name, args.spec, sizes=sizes)
        form = form_of(args, spec)
        if spec["cell"] != name:
            raise RacerInputError(f"spec '{args.spec}' is the spec of cell {spec['cell']!r}, not of {name} "
                                  f"(give --cell {spec['cell']} if the library has it)")
        recs = load_records(args.results or paths.build_dir(name) / "results")
        recs_of[name] = recs
        work.append((spec, *evaluate(spec, recs, form)))
    rc, all_unmet = 0, []
    items = unbuilt(which)
    for spec, lines, unmet in work:
        if not args.unmet_only:
            print(f"== {spec['cell']} ({form} form) ==")
            print(table(lines, args.markdown), end="")
            lim = limits(spec)
            if lim:
                print("limits that follow the sizing (expression = value):")
                print("\n".join(lim))
            print(yields_text(spec, recs_of[spec["cell"]]), end="")
            print()
        bad = failures(lines)
        if bad:
            print(f"{spec['cell']}: {len(bad)} check row(s) fail or are missing: "
                  + ", ".join(sorted({b['row'] for b in bad})))
        all_unmet += unmet_rows(spec, unmet, lines)
        rc = max(rc, gate(spec, lines, unmet, items))
    print(unmet_text(all_unmet, items), end="")
    return rc
