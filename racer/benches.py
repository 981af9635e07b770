"""The ngspice benches of any cell: spec conditions and corners, the DUT netlist, deck rendering, runs.

A cell's templates live in `cells/<cell>/benches/<bench>/` (deck.spice, measures.spice) beside its
`header.spice`; the cell's `benches/figures.py` names its benches, their measures, its planted
faults and how the measures become rows. This module fills the templates with numbers from the
cell's spec and `sizes.json` only, writes one run folder per run and runs ngspice there with one thread.
"""
import math
import os
import re
import subprocess
import time
from pathlib import Path

from . import cells
from . import kit as kitmod
from . import spec as specmod
from . import spice
from .errors import RacerInputError

SUBSTRATE_PORTS = ("sub!", "sub", "substrate", "gnd!")   # tied to VSS
GROUND = "0"                                               # the benches' VSS
CORNER_LIBS = ("cornerMOShv.lib", "cornerCAP.lib", "cornerRES.lib")   # the kit's corner libraries (hv MOS, cap, res)
SECTION_KINDS = ("mos", "cap", "res")                                  # their sections' kinds, in that order


def lib_lines(mos, cap, res):
    """A deck's .lib lines of one corner: the kit's MOS, cap and res corner libraries at these sections
    (the cells' header.spice spell the same three lines; rppd and ptap1 need cornerRES)."""
    return "\n".join(f".lib {f} {s}" for f, s in zip(CORNER_LIBS, (mos, cap, res)))


# Messages in an ngspice log that mean the run cannot be trusted.
_LOG_FAIL = re.compile(r"timestep too small|singular matrix|no convergence|convergence problem|"
                       r"gmin stepping failed|source stepping failed|redefinition of|"
                       r"could not find|unknown subckt|unable to find definition|error on line|"
                       r"fatal error", re.I)


# ----------------------------------------------------------------------------------------- spec

def corner_names(spec):
    return list(spec["corners"])


def corner(spec, name, sizes=None):
    return specmod.corner(spec, name, sizes)


def conditions(spec, corner_info, sizes, form="short"):
    """Every scalar bench condition of the spec at one corner as a number (expressions over the sizing
    and the corner's vdd and temp; V_cm and V_ref follow the supply; a condition given per form at
    `form`)."""
    env = specmod.names(spec, sizes, corner_info, form)
    c = {k: specmod.form_value(v, form) for k, v in (spec.get("conditions") or {}).items()}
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


def mc_sections(mc, corner_info):
    """(mos, cap, res) sections of the Monte Carlo, loaded together: the spec's one mos_ and one cap_
    section, and its one res_ section where it names one, else the res section of the Monte Carlo's
    corner `corner_info` (racer.spec.corner's dict of monte_carlo.corner)."""
    got = mc["sections"]
    if not isinstance(got, list) or not all(isinstance(s, str) for s in got):
        raise RacerInputError(f"spec monte_carlo.sections must be a list of the kit's section names, got {got!r}")
    by = {k: [s for s in got if s.startswith(f"{k}_")] for k in SECTION_KINDS}
    if (len(by["mos"]) != 1 or len(by["cap"]) != 1 or len(by["res"]) > 1
            or len(got) != sum(map(len, by.values()))):
        raise RacerInputError(f"spec monte_carlo.sections must name one mos_ and one cap_ section (and at most one "
                              f"res_ section), got {got}")
    return by["mos"][0], by["cap"][0], (by["res"] or [corner_info["res"]])[0]


def read_dut(path, cell):
    """The DUT netlist of a bench: (its subckts as line lists, the ports of the cell's subckt). An LVS
    netlist (the kit's devices on M/C lines, which ngspice cannot run) is bad input."""
    net = spice.read(path, "netlist")
    ports = net.subckt(cell).pins
    lvs = [i for s in net.all_subckts() for i in s.instances()
           if i.kind in "MC" and (i.model or "").lower() in spice.DEVICE_MODELS]
    if lvs:
        raise RacerInputError(f"{net.source}: an LVS netlist ({lvs[0].name} is the kit's {lvs[0].model} as an "
                              f"{lvs[0].kind} element, not an X instance); simulate the simulation netlist "
                              "(racer netlist's <cell>.spice)")
    return net.blocks(), ports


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


def around_cells(fig, view):
    """The cells a cell's benches put around it (its figures.py AROUND, e.g. the core cell around the
    comparator), each at the same view: their netlists (the build folder's), subckt blocks and bench
    nodes (figures.py AROUND_NODE's mapping of their pins)."""
    out = []
    for name in fig.AROUND:
        from . import runs as runsmod
        spec = specmod.load(name)
        p = runsmod.default_netlist(name, view)
        blocks, ports = read_dut(p, name)
        node = fig.AROUND_NODE.get(name, str.lower)
        out.append({"cell": name, "source": str(Path(p).resolve()), "blocks": blocks,
                    "nodes": dut_nodes(ports, specmod.pin_names(spec), name, node)})
    return out


def dut_text(blocks, source, cell, note=None, tool="racer sim", around=()):
    head = [f"* {cell} DUT for {tool}, subckts copied from {source}"]
    if note:
        head.append(f"* fault: {note}")
    seen = {spice.header(b[0])[0].lower(): b for b in blocks}
    extra = []
    for a in around:
        head.append(f"* around it: {a['cell']}, subckts copied from {a['source']}")
        for b in a["blocks"]:
            name = spice.header(b[0])[0].lower()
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
    kitmod.need("models", "osdi")


def render(cell, bench, *, corner_info, cond, values, netlist, view, sample=None, seed=None, sections=None,
           tool="racer sim"):
    """The deck text of one bench run: cells/<cell>/benches/header.spice, then <bench>/deck.spice
    with <bench>/measures.spice, filled from the corner, the conditions and the cell's `values`. The kit's
    corner sections are the corner's, or a Monte Carlo run's `sections` (mos, cap, res: mc_sections)."""
    mos, cap, res = sections if sections else (corner_info["mos"], corner_info["cap"], corner_info["res"])
    vals = {
        "cell": cell, "bench": bench, "corner": corner_info["name"], "view": view, "tool": tool,
        "sample_note": f", Monte Carlo sample {sample} (seed {seed})" if sample is not None else "",
        "mos_section": mos, "cap_section": cap, "res_section": res,
        "temp": fmt(corner_info["temp"]), "reltol": fmt(cond["reltol"]),
        "vdd": fmt(corner_info["vdd"]), "v_cm": fmt(cond["v_cm"]),
        "v_refp": fmt(cond["v_cm"] + cond["v_ref"]), "v_refn": fmt(cond["v_cm"] - cond["v_ref"]),
        "netlist": netlist["source"], "dut_nodes": " ".join(netlist["nodes"]),
        **{k: v for k, v in netlist.items() if k.endswith(("_nodes", "_source", "_net"))},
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
    for stale in ("meas.txt", "fingerprint.txt", "ngspice.log", "ngspice_trap.log", "deck_trap.spice"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.spice").write_text(deck)
    (folder / "dut.spice").write_text(dut)
    (folder / ".spiceinit").write_text(init)
    return folder


# A run whose time step collapses (ngspice: "timestep too small", the trapezoidal rule ringing on a node) is
# run once more with Gear's integration; the folder keeps the first attempt (deck_trap.spice,
# ngspice_trap.log), its deck.spice is the one that gave meas.txt, and the outcome says so (`retried`).
RETRY = ("timestep too small", ".options method=gear")


def run_ngspice(folder, expect, pdk=kitmod.DEFAULT_KIT):
    """Run deck.spice in its folder; return a dict with the values, the time, any problem, and whether the
    run was retried with Gear's integration (RETRY)."""
    folder = Path(folder)
    out = _run_once(folder, expect, pdk)
    if any(RETRY[0] in p for p in out["problems"]):
        deck = folder / "deck.spice"
        text = deck.read_text()
        os.replace(deck, folder / "deck_trap.spice")
        os.replace(folder / "ngspice.log", folder / "ngspice_trap.log")
        lines = text.splitlines()
        at = next((i + 1 for i, ln in enumerate(lines) if ln.lower().startswith(".options")), 1)
        lines[at:at] = ["* racer: retried with Gear's integration, the trapezoidal run's time step collapsed (deck_trap.spice)",
                        RETRY[1]]
        deck.write_text("\n".join(lines) + "\n")
        (folder / "meas.txt").unlink(missing_ok=True)
        again = _run_once(folder, expect, pdk)
        again.update(seconds=out["seconds"] + again["seconds"], cpu=out["cpu"] + again["cpu"],
                     retried=f"{RETRY[1]} (the trapezoidal run: {RETRY[0]})")
        return again
    return out


def _run_once(folder, expect, pdk):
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
            "fingerprint": fp.read_text() if fp.is_file() else None, "retried": None}
