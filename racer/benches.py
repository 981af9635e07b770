"""The ngspice benches of any cell: spec conditions and corners, the DUT netlist, deck rendering, runs.

A cell's templates live in `cells/<cell>/benches/<bench>/` (deck.spice, measures.spice) beside its
`header.spice`; the cell's `benches/figures.py` names its benches, their measures, its planted
faults and how the measures become rows. This module fills the templates with numbers from the
cell's spec and `sizes.json` only, writes one run folder per run and runs ngspice there with one thread.
"""
import ast
import math
import operator
import os
import re
import subprocess
import time
from pathlib import Path

from . import cells
from . import kit as kitmod
from . import paths
from . import spec as specmod
from .errors import RacerInputError

SUBSTRATE_PORTS = ("sub!", "sub", "substrate", "gnd!")   # tied to VSS
GROUND = "0"                                               # the benches' VSS
RES_SECTION = "res_typ"                                    # ptap1 needs cornerRES (no resistor in the cells)
CMIM = "cap_cmim"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")

# Messages in an ngspice log that mean the run cannot be trusted.
_LOG_FAIL = re.compile(r"timestep too small|singular matrix|no convergence|convergence problem|"
                       r"gmin stepping failed|source stepping failed|redefinition of|"
                       r"could not find|unknown subckt|unable to find definition|error on line|"
                       r"fatal error", re.I)


# ----------------------------------------------------------------------------------------- spec

_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.USub: operator.neg, ast.UAdd: operator.pos}


def eval_expr(expr, names):
    """A number, or a spec expression like 'vdd/2' over `names` (+ - * / and parentheses only)."""
    if isinstance(expr, (int, float)) and not isinstance(expr, bool):
        return float(expr)

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.Name) and n.id in names:
            return float(names[n.id])
        if isinstance(n, ast.BinOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.left), ev(n.right))
        if isinstance(n, ast.UnaryOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.operand))
        raise RacerInputError(f"spec expression '{expr}': only numbers, {sorted(names)} and + - * / are allowed")
    try:
        return ev(ast.parse(str(expr), mode="eval"))
    except SyntaxError:
        raise RacerInputError(f"spec expression '{expr}' does not parse") from None


def corner_names(spec):
    return list(spec["corners"])


def corner(spec, name, sizes=None):
    return specmod.corner(spec, name, sizes)


def conditions(spec, corner_info, sizes):
    """Every scalar bench condition of the spec at one corner as a number (expressions over the sizing
    and the corner's vdd and temp; V_cm and V_ref follow the supply), and the Monte Carlo's."""
    env = specmod.names(spec, sizes, corner_info)
    c = spec.get("conditions") or {}
    out = {"v_cm": env["v_cm"], "v_ref": env["v_ref"], "vdd": corner_info["vdd"], "temp": corner_info["temp"]}
    out.update({k: env[k] for k, v in c.items() if not isinstance(v, (dict, list)) and k not in out})
    if out["v_cm"] + out["v_ref"] > out["vdd"] + 1e-9 or out["v_cm"] - out["v_ref"] < -1e-9:
        raise RacerInputError(f"spec conditions: V_cm +- V_ref = {out['v_cm']:g} +- {out['v_ref']:g} V "
                              f"leaves the {out['vdd']:g} V supply at this corner")
    return out


def monte_carlo(spec):
    mc = (spec.get("conditions") or {}).get("monte_carlo")
    if not isinstance(mc, dict):
        raise RacerInputError("spec conditions lack monte_carlo")
    mc = dict(mc)
    for k in ("samples", "samples_long", "seed", "corner", "sections"):
        if k not in mc:
            raise RacerInputError(f"spec conditions.monte_carlo lacks '{k}'")
    return mc


def mc_sections(mc):
    """(mos section, cap section) of the Monte Carlo: one of each, both loaded together."""
    mos = [s for s in mc["sections"] if s.startswith("mos_")]
    cap = [s for s in mc["sections"] if s.startswith("cap_")]
    if len(mos) != 1 or len(cap) != 1 or len(mc["sections"]) != 2:
        raise RacerInputError(f"spec monte_carlo.sections must name one mos_ and one cap_ section, "
                              f"got {mc['sections']}")
    return mos[0], cap[0]


def row_limits(spec):
    return {r["id"]: (r.get("limit") or {}) for r in spec["rows"]}


# -------------------------------------------------------------------------------------- netlist

_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*$", re.I)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    m = _NUM.match(text.strip().strip("'\""))
    if not m:
        return None
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def _logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        s = line.lstrip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


def _ports(header_tokens):
    ports = []
    for t in header_tokens[2:]:
        if "=" in t or t.lower() == "params:":
            break
        ports.append(t)
    return ports


def read_netlist(path, cell):
    """The subckt blocks of a netlist file: (blocks as text lines, the cell's port list)."""
    p = paths.need_file(path, "netlist")
    try:
        text = p.read_text()
    except UnicodeDecodeError:
        raise RacerInputError(f"netlist '{p}' is not a text file") from None
    lines = _logical_lines(text)
    blocks, cur, depth = [], None, 0
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            depth += 1
            if depth == 1:
                cur = []
        if cur is not None:
            cur.append(ln)
        if low.startswith(".ends"):
            depth -= 1
            if depth == 0 and cur is not None:
                blocks.append(cur)
                cur = None
    cells = {b[0].split()[1].lower(): b for b in blocks if len(b[0].split()) > 1}
    if cell.lower() not in cells:
        raise RacerInputError(f"{p}: no .subckt {cell} (subckts: {', '.join(cells) or 'none'})")
    body = cells[cell.lower()][1:-1]
    if any(ln[:1].upper() in "MC" and ln[:1].upper() != "X" for ln in body) and not any(
            ln[:1].upper() == "X" for ln in body):
        raise RacerInputError(f"{p}: .subckt {cell} is an LVS netlist (M/C devices without the kit's X "
                              "instances); simulate the simulation netlist (racer netlist's <cell>.spice)")
    ports = _ports(cells[cell.lower()][0].split())
    return blocks, ports


def dut_nodes(ports, pins, cell, bench_node=lambda pin: pin.lower()):
    """Bench nodes in the order of the netlist's own .subckt header, mapped by pin name (VSS and a
    substrate port on the bench's ground)."""
    want = {p.lower(): p for p in pins}
    seen, nodes = set(), []
    for port in ports:
        key = port.lower()
        if key in want:
            seen.add(key)
            nodes.append(GROUND if want[key] == "VSS" else bench_node(want[key]))
        elif key in SUBSTRATE_PORTS:
            nodes.append(GROUND)
        else:
            raise RacerInputError(f"the {cell} subckt has a port '{port}' outside the cell's pins "
                                  f"(cells/{cell}/spec.yaml, plus sub!)")
    missing = [want[k] for k in want if k not in seen]
    if missing:
        raise RacerInputError(f"the {cell} subckt lacks pin(s) {', '.join(missing)}")
    return nodes


def _split_instance(line, models):
    """(tokens, index of the model token) of an instance line whose model is one of `models`."""
    toks = line.split()
    if not toks or toks[0][0].lower() not in "xcm":
        return toks, None
    for i, t in enumerate(toks[1:], 1):
        if "=" in t:
            break
        if t.lower() in models:
            return toks, i
    return toks, None


def _set_param(toks, key, value):
    for i, t in enumerate(toks):
        if "=" in t and t.split("=", 1)[0].lower() == key:
            toks[i] = f"{t.split('=', 1)[0]}={value:.6g}"
            return True
    return False


def _get_param(toks, key, default=None):
    for t in toks:
        if "=" in t and t.split("=", 1)[0].lower() == key:
            v = spice_number(t.split("=", 1)[1])
            if v is None:
                raise RacerInputError(f"cannot read {key} in '{' '.join(toks)}' (an expression?)")
            return v
    return default


def _device_block(blocks, ports, cell):
    """(index of the block that holds the cell's devices, its net name of each contract pin).

    The schematic netlist has the devices in the cell's own subckt; a netlist may wrap them in a
    `.subckt <cell>` of the contract's pin order: follow such a one-instance wrapper down."""
    defs = {b[0].split()[1].lower(): i for i, b in enumerate(blocks)}
    idx = defs[cell.lower()]
    nets = {p.lower(): p.lower() for p in ports}          # contract pin -> net in the current block
    for _ in range(4):
        body = blocks[idx][1:-1]
        inst = [ln.split() for ln in body if ln[:1].lower() == "x"]
        devices = [t for t in inst if any(m in (x.lower() for x in t[1:]) for m in (CMIM,) + MOS)]
        subs = [t for t in inst if t not in devices]
        if devices or len(subs) != 1:
            return idx, nets
        toks = subs[0]
        names = [x for x in toks[1:] if "=" not in x]
        model = names[-1].lower()
        if model not in defs:
            return idx, nets
        inner = _ports(blocks[defs[model]][0].split())
        conn = dict(zip((n.lower() for n in names[:-1]), (q.lower() for q in inner)))
        nets = {pin: conn.get(net, net) for pin, net in nets.items()}
        idx = defs[model]
    return idx, nets


def around_cells(fig, view):
    """The cells a cell's benches put around it (its figures.py AROUND, e.g. the core cell around the
    comparator), each at the same view: their netlists (the build folder's), subckt blocks and bench
    nodes (figures.py AROUND_NODE's mapping of their pins)."""
    out = []
    for name in fig.AROUND:
        from . import runs as runsmod
        spec = specmod.load(name)
        p = runsmod.default_netlist(name, view)
        blocks, ports = read_netlist(p, name)
        node = fig.AROUND_NODE.get(name, str.lower)
        out.append({"cell": name, "source": str(Path(p).resolve()), "blocks": blocks,
                    "nodes": dut_nodes(ports, specmod.pin_names(spec), name, node)})
    return out


def dut_text(blocks, source, cell, note=None, tool="racer sim", around=()):
    head = [f"* {cell} DUT for {tool}, subckts copied from {source}"]
    if note:
        head.append(f"* fault: {note}")
    seen = {b[0].split()[1].lower(): b for b in blocks}
    extra = []
    for a in around:
        head.append(f"* around it: {a['cell']}, subckts copied from {a['source']}")
        for b in a["blocks"]:
            name = b[0].split()[1].lower()
            if name in seen:
                if seen[name] != b:
                    raise RacerInputError(f"{a['source']}: subckt {name} differs from the one of {source}")
                continue
            seen[name] = b
            extra.append(b)
    return "\n".join(head + ["\n".join(b) + "\n" for b in list(blocks) + extra]) + "\n"


# ---------------------------------------------------------------------------------------- decks

def fmt(x):
    return f"{x:.12g}"


def _template(cell, *parts):
    p = cells.bench_dir(cell).joinpath(*parts)
    if not p.is_file():
        raise RacerInputError(f"bench template {p} is missing")
    return p.read_text()


def timing(cond):
    """Phase boundaries of the transient benches: four phases of t_phase, edges of `edge`."""
    T, e = cond["t_phase"], cond["edge"]
    if not (0 < 2 * e < T):
        raise RacerInputError(f"spec conditions: edge {e:g} s must be under half of t_phase {T:g} s")
    return {"t1": T, "t1e": T + e, "t2": 2 * T, "t2e": 2 * T + e, "t2ee": 2 * T + 2 * e,
            "t3": 3 * T, "t3e": 3 * T + e, "t4": 4 * T, "tstop": 4 * T + e, "tstep": e}


def check_kit_models():
    """The kit's ngspice files every bench loads; RacerInputError (one line) when the kit lacks them."""
    for f in (kitmod.ngspice_models() / "cornerMOShv.lib", kitmod.ngspice_osdi() / "psp103.osdi"):
        if not f.is_file():                      # a kit without its ngspice files: no run can load a model
            raise RacerInputError(f"the kit's ngspice file {f} is missing (PDK_ROOT={kitmod.pdk_root()})")


def render(cell, bench, *, corner_info, cond, values, netlist, view, sample=None, seed=None, sections=None,
           tool="racer sim"):
    """The deck text of one bench run: cells/<cell>/benches/header.spice, then <bench>/deck.spice
    with <bench>/measures.spice, filled from the corner, the conditions and the cell's `values`."""
    mos, cap = sections if sections else (corner_info["mos"], corner_info["cap"])
    vals = {
        "cell": cell, "bench": bench, "corner": corner_info["name"], "view": view, "tool": tool,
        "sample_note": f", Monte Carlo sample {sample} (seed {seed})" if sample is not None else "",
        "mos_section": mos, "cap_section": cap, "res_section": RES_SECTION,
        "temp": fmt(corner_info["temp"]), "reltol": fmt(cond["reltol"]),
        "vdd": fmt(corner_info["vdd"]), "v_cm": fmt(cond["v_cm"]),
        "v_refp": fmt(cond["v_cm"] + cond["v_ref"]), "v_refn": fmt(cond["v_cm"] - cond["v_ref"]),
        "netlist": netlist["source"], "dut_nodes": " ".join(netlist["nodes"]),
        **{k: v for k, v in netlist.items() if k.endswith(("_nodes", "_source"))},
    }
    vals.update(values)
    mc = f"setseed {seed}\nmc_source" if seed is not None else "* nominal corner: no Monte Carlo draw"
    try:
        header = _template(cell, "header.spice").format(**vals)
        common = dict(vals, **({k: fmt(v) for k, v in timing(cond).items()} if "t_phase" in cond else {}))
        measures = _template(cell, bench, "measures.spice").format(**common).rstrip()
        return _template(cell, bench, "deck.spice").format(**common, header=header.rstrip(), mc=mc,
                                                             measures=measures)
    except KeyError as e:
        raise RacerInputError(f"bench {cell}/{bench}: the template names {e}, which nothing fills") from None


# ------------------------------------------------------------------------------------------ runs

_RESULT = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.I)


def parse_meas(path):
    out = {}
    if path.is_file():
        for ln in path.read_text(errors="replace").splitlines():
            m = _RESULT.match(ln)
            if m:
                out[m.group(1).lower()] = float(m.group(2))
    return out


def write_run(folder, deck, dut, init):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("meas.txt", "fingerprint.txt", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.spice").write_text(deck)
    (folder / "dut.spice").write_text(dut)
    (folder / ".spiceinit").write_text(init)
    return folder


def run_ngspice(folder, expect, pdk=kitmod.DEFAULT_KIT):
    """Run deck.spice in its folder; return a dict with the values, the time and any problem."""
    folder = Path(folder)
    t0 = time.monotonic()
    env = kitmod.tool_env(pdk)
    try:
        with open(folder / "ngspice.log", "w") as log:
            proc = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=folder, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            try:
                _, status, usage = os.wait4(proc.pid, 0)     # this run's own CPU time, whatever runs beside it
            except BaseException:
                proc.kill()
                proc.wait()
                raise
            proc.returncode = os.waitstatus_to_exitcode(status)
            rc = proc.returncode
    except FileNotFoundError:
        raise RacerInputError("ngspice is not on PATH") from None
    seconds = time.monotonic() - t0
    cpu = usage.ru_utime + usage.ru_stime
    values = parse_meas(folder / "meas.txt")
    log = (folder / "ngspice.log").read_text(errors="replace")
    problems = []
    if rc != 0:
        problems.append(f"ngspice exit {rc}")
    bad = sorted({m.group(0).lower() for m in _LOG_FAIL.finditer(log)})
    if bad:
        problems.append("log: " + ", ".join(bad))
    missing = [k for k in expect if k not in values or not math.isfinite(values[k])]
    if missing:
        problems.append("missing measure(s): " + ", ".join(missing))
    fp = folder / "fingerprint.txt"
    return {"folder": str(folder), "values": values, "seconds": seconds, "cpu": cpu, "problems": problems,
            "fingerprint": fp.read_text() if fp.is_file() else None}
