"""racer pex: klayout-pex (kpex) 2.5D parasitic extraction of a GDS, and a load check in ngspice.

kpex lives in its own Python 3.12 venv ($RACER_PEX_VENV, default <repo>/.venv-pex; made by
scripts/setup-pex.sh). It runs its own copy of the kit's LVS (the layout against the LVS netlist),
then the 2.5D engine, with `--blackbox true` so that each cmim stays a `cap_cmim` model instance and
only the wiring's capacitances are added (`Cext_*`, and `Rext_*` in RC mode).

kpex names the subckt's ports after the layout's labels, in an order that changes from run to run
(not the schematic's), and adds a port `sub!` for the substrate when no substrate tie joins it to a
labelled net. The stable netlist `<out>/<gds-stem>_pex.spice` is kpex's in a canonical form
(`canonical_netlist`): the `.SUBCKT <top>` header's ports in the LVS netlist's order (the contract's
order of docs/design.md; by name without an LVS netlist), then any extra layout port by name, `sub!`
last (tie it to VSS); internal nets and instances renamed from the circuit's structure and the lines
sorted, the devices' parameters and the parasitics' values as kpex wrote them. Two extractions of the
same layout give the same file byte for byte (no date or run time in it: the run's info has them).

A cell that places other cells (GDS cell instances) is extracted flat: kpex 0.6.12 computes its
capacitances on the flattened shapes but writes them into the top subckt beside the LVS netlist's
hierarchy, so that a child's internal net is a dangling node in the top subckt (ngspice: singular
matrix), a child's cmim counts again as a parasitic plate capacitance and its MOS overlaps as
wiring capacitance, and every net under a child's pin shape becomes an extra port. `flat_copy`
gives kpex the top cell flattened, with the child cells' labels and pin shapes left out (the top
cell's own name its nets); kpex's LVS then flattens the reference's child .subckt to match.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import cells
from . import gds as gds_mod
from . import kit as kitmod
from . import paths
from .errors import EXIT_FAIL, EXIT_PASS, RacerInputError

DEFAULT_VENV = paths.ROOT / ".venv-pex"
SUBSTRATE_PORT = "sub!"
KPEX_TIMEOUT_S = 3600
NGSPICE_TIMEOUT_S = 600
# pins the load check biases (others sit at 0 V through 1 kOhm)
LOAD_BIAS = {"VDD": 3.3}


class PexError(Exception):
    """kpex ran but gave no usable netlist (exit 1)."""


def pex_venv():
    return Path(os.environ.get("RACER_PEX_VENV") or DEFAULT_VENV)


def kpex_exe():
    """The kpex command of the pex venv; RacerInputError (exit 2) when it is not installed."""
    exe = pex_venv() / "bin" / "kpex"
    if not (exe.is_file() and os.access(exe, os.X_OK)):
        raise RacerInputError(f"klayout-pex is not installed in {pex_venv()}: run scripts/setup-pex.sh")
    return exe


def kpex_version():
    try:
        p = subprocess.run([str(kpex_exe()), "--version"], capture_output=True, text=True, timeout=60,
                           stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return p.stdout.strip().split()[-1] if p.returncode == 0 and p.stdout.strip() else None


# ---------------------------------------------------------------------------------------------
# input checks

def check_gds(gds, topcell=None):
    """The GDS path and the cell to extract; RacerInputError for a missing GDS or an unknown cell."""
    return Path(gds), gds_mod.top_cell(gds, topcell)[1]


def _spice_lines(text):
    """Logical SPICE lines: continuations (+) joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt_pins(netlist, name=None):
    """{subckt name: [pins]} of a SPICE netlist (names as written), or the pins of one (None if absent)."""
    text = Path(netlist).read_text(errors="replace")
    found = {}
    for s in _spice_lines(text):
        tok = s.split()
        if tok[0].lower() == ".subckt" and len(tok) >= 2:
            found[tok[1]] = [t for t in tok[2:] if "=" not in t]
    if name is None:
        return found
    for k, v in found.items():
        if k.lower() == name.lower():
            return v
    return None


def top_subckt(netlist):
    """The last .subckt of a netlist that no other one instantiates."""
    names, used = [], set()
    for s in _spice_lines(Path(netlist).read_text(errors="replace")):
        tok = s.split()
        if tok[0].lower() == ".subckt" and len(tok) >= 2:
            names.append(tok[1])
        elif tok[0][0].lower() == "x":
            plain = [t for t in tok[1:] if "=" not in t]
            if plain:
                used.add(plain[-1].lower())
    tops = [n for n in names if n.lower() not in used]
    return (tops or names or [None])[-1]


# ---------------------------------------------------------------------------------------------
# extraction

def _kpex_cmd(gds, lvs_netlist, topcell, rundir, mode, pdk, raw):
    cmd = [str(kpex_exe()), "extract", "--pdk", pdk, "--gds", str(gds)]
    if lvs_netlist is not None:
        cmd += ["--schematic", str(lvs_netlist)]
    cmd += ["--cell", topcell, "--2.5D", "--blackbox", "true", "--mode", mode,
            "--out-dir", str(rundir), "--out-netlist", str(raw)]
    return cmd


def split_fingers(netlist, out):
    """kpex runs the kit's LVS without simplify, so parallel devices are not combined: a cell that
    draws a MOS of ng fingers as ng parallel devices would not match its reference (one device of
    total W, ng fingers). Writes `out`, the reference with each such device as ng devices of W/ng
    (the same circuit), and returns it; returns `netlist` itself when no device has fingers."""
    lines, split = [], False
    for s in _spice_lines(Path(netlist).read_text(errors="replace")):
        tok = s.split()
        par = {t.split("=", 1)[0].lower(): t.split("=", 1)[1] for t in tok if "=" in t}
        try:
            ng = int(float(par.get("ng", "1"))) if tok[0][0].upper() == "M" else 1
            w = _value(par["w"]) / ng if ng > 1 else None
        except (KeyError, ValueError):
            ng = 1
        if ng <= 1:
            lines.append(s)
            continue
        split = True
        for k in range(ng):
            lines.append(" ".join([f"{tok[0]}_f{k}"] + [f"w={w * 1e6:.6g}u" if t.lower().startswith("w=") else
                                                        "ng=1" if t.lower().startswith("ng=") else t
                                                        for t in tok[1:]]))
    if not split:
        return netlist
    paths.write_text(out, "\n".join(lines) + "\n")
    return Path(out)


def flat_copy(gds, topcell, out):
    """Write `out`: `topcell` of `gds` flattened, the label texts (<layer>/25) and pin shapes
    (<layer>/2) of the cells below it left out, the top cell's own kept; returns `out`, or None (and
    writes nothing) when the top cell places no other cell."""
    import klayout.db as kdb
    from .layout.primitives import LABEL_DATATYPE, PIN_DATATYPE
    ly = gds_mod.read(gds)
    top = ly.cell(topcell)
    below = list(top.called_cells())
    if not below:
        return None
    marks = [li for li in ly.layer_indexes() if ly.get_info(li).datatype in (LABEL_DATATYPE, PIN_DATATYPE)]
    for ci in below:
        for li in marks:
            ly.cell(ci).shapes(li).clear()
    top.flatten(-1, True)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(str(out), opt)
    return Path(out)


def _lvs_verdict(log_text):
    if "Congratulations! Netlists match" in re.sub(r"\s+", " ", log_text):
        return True
    if "Netlists don't match" in re.sub(r"\s+", " ", log_text):
        return False
    return None


def extract(gds, lvs_netlist, outdir, topcell="racer_core", mode="C", pdk=kitmod.DEFAULT_KIT, info=None):
    """Run kpex 2.5D on `topcell` of `gds` (LVS against `lvs_netlist`, or kpex's dummy schematic when
    None) into `outdir/<gds-stem>/` and write `outdir/<gds-stem>_pex.spice` (see the module doc).
    Returns that path. `info`, a dict if given, gets the run's facts (seconds, pins, LVS verdict).
    RacerInputError for bad input or no kpex; PexError when kpex gives no netlist."""
    kitmod.check_kit(pdk)
    mode = {"C": "CC", "CC": "CC", "RC": "RC"}.get(str(mode).upper())
    if mode is None:
        raise RacerInputError("--mode must be C or RC")
    gds, topcell = check_gds(gds, topcell)
    schematic_pins = None
    if lvs_netlist is not None:
        lvs_netlist = paths.need_file(lvs_netlist, "LVS netlist").resolve()
        schematic_pins = subckt_pins(lvs_netlist, topcell)
        if schematic_pins is None:
            raise RacerInputError(f"LVS netlist '{lvs_netlist}' has no .subckt {topcell}")
    kpex_exe()
    gds = Path(gds).resolve()
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    rundir = outdir / gds.stem
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    raw = rundir / f"{topcell}_kpex_raw.spice"
    kpex_ref = None if lvs_netlist is None else split_fingers(lvs_netlist, rundir / f"{lvs_netlist.stem}_fingers.spice")
    flat = flat_copy(gds, topcell, rundir / f"{topcell}_flat.gds")       # kpex takes a flat cell only
    cmd = _kpex_cmd(flat or gds, kpex_ref, topcell, rundir, mode, pdk, raw)
    env = kitmod.tool_env(pdk)
    env.setdefault("COLUMNS", "160")
    log = rundir / "kpex_stdout.log"
    started = time.strftime("%Y-%m-%d %H:%M:%S")
    t0 = time.monotonic()
    try:
        with open(log, "w") as fh:
            p = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=rundir,
                               stdin=subprocess.DEVNULL, timeout=KPEX_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PexError(f"kpex took over {KPEX_TIMEOUT_S} s (log {log})") from None
    seconds = time.monotonic() - t0
    log_text = log.read_text(errors="replace")
    log_text += "".join(q.read_text(errors="replace") for q in rundir.rglob("*_lvs.log"))
    if p.returncode != 0:
        tail = [ln.strip() for ln in log_text.splitlines() if ln.strip()][-1:] or ["(no output)"]
        raise PexError(f"kpex exited {p.returncode}: {tail[0][:200]} (log {log})")
    if not raw.is_file():  # older kpex: find the engine's netlist in the run folder
        found = sorted(q for q in rundir.rglob("*_k25d_pex_netlist.spice") if "reduced" not in q.name)
        if not found:
            raise PexError(f"kpex wrote no *_k25d_pex_netlist.spice under {rundir} (log {log})")
        shutil.copyfile(found[0], raw)
    kpex_pins = subckt_pins(raw, topcell)
    if kpex_pins is None:
        raise PexError(f"kpex netlist {raw} has no .SUBCKT {topcell}")
    stable = outdir / f"{gds.stem}_pex.spice"
    ports, missing, extra = _write_stable(raw, stable, topcell, kpex_pins, schematic_pins, cmd, seconds)
    if info is not None:
        info.update(seconds=round(seconds, 2), started=started, kpex_pins=kpex_pins, pins=ports,
                    missing_pins=missing, extra_pins=extra, lvs_match=_lvs_verdict(log_text),
                    raw_netlist=str(raw), run_dir=str(rundir), command=cmd, mode=mode,
                    flattened=str(flat) if flat else None)
    return stable


def _write_stable(raw, stable, topcell, kpex_pins, schematic_pins, cmd, seconds=None):
    """kpex's netlist in the canonical form of `canonical_netlist`, the .SUBCKT header's ports in the
    LVS netlist's order (by name when there is none), then the layout's extra ports by name (kpex's
    substrate port `sub!` last). The header comments carry no date, run time or folder (the run's info
    keeps them; `seconds` is not written), so that two extractions of the same layout give the same
    file. Returns (ports, missing pins, extra ports)."""
    text = raw.read_text(errors="replace")
    kp = {p.lower() for p in kpex_pins}
    if schematic_pins is None:                  # kpex's own order changes from run to run
        order = sorted((p for p in kpex_pins if p != SUBSTRATE_PORT), key=_natural)
    else:
        order = list(schematic_pins)
    names = {p.lower() for p in order}
    missing = [p for p in order if p.lower() not in kp]
    extra = sorted((p for p in kpex_pins if p.lower() not in names and p != SUBSTRATE_PORT), key=_natural)
    order += extra
    if SUBSTRATE_PORT in kpex_pins and SUBSTRATE_PORT not in order:
        order.append(SUBSTRATE_PORT)
    head = re.compile(r"^[ \t]*\.subckt[ \t]+" + re.escape(topcell) + r"\b[^\n]*(\n\+[^\n]*)*", re.I | re.M)
    m = head.search(text)
    if not m:
        raise PexError(f"kpex netlist {raw} has no .SUBCKT {topcell}")
    banner = _kpex_banner(text[:m.start()])
    body = text[:m.start()] + f".SUBCKT {topcell} {' '.join(order)}" + text[m.end():]
    try:
        body = canonical_netlist(body, topcell)
    except ValueError as e:
        raise PexError(f"kpex netlist {raw}: {e}") from None
    hdr = [
        f"* {topcell}: parasitic extraction by racer pex, in racer's canonical form",
        "* " + " ".join(Path(c).name if i == 0 or os.sep in c else c for i, c in enumerate(cmd)),
    ]
    if banner:
        hdr.append(f"* {banner}")
    hdr += [
        ("* ports: by name (no LVS netlist)" if schematic_pins is None else "* ports: the LVS netlist's order"
         + (", then the layout's extra ports by name" if extra else ""))
        + (f"; {SUBSTRATE_PORT} is the substrate: tie it to VSS" if SUBSTRATE_PORT in order else ""),
        "* internal nets renamed n<k> from the circuit's structure, elements renumbered and sorted "
        "(values as kpex wrote them)",
    ]
    if missing:
        hdr.append(f"* WARNING: the layout has no pin for {' '.join(missing)} (unconnected ports)")
    paths.write_text(stable, "\n".join(hdr) + "\n" + body)
    return order, missing, extra


def _kpex_banner(text):
    """kpex's comment banner in one line, without its date."""
    keep = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s.startswith("*"):
            continue
        s = s.lstrip("*").strip()
        if (not re.search(r"[A-Za-z0-9]", s) or re.search(r"\b(date|time)\b", s, re.I)
                or re.search(r"\d{4}-\d\d-\d\d|\d\d:\d\d", s)):
            continue
        keep.append(s)
    return "; ".join(keep)


# ---------------------------------------------------------------------------------------------
# canonical form of an extracted netlist
#
# kpex numbers the internal nets (\$5) and the instances (X$1, Cext_7) in an order that changes from
# run to run, and writes the lines in that order: the same layout gives netlists that ngspice
# assembles differently, so its figures move in their last digits. canonical_netlist() rewrites the
# top subckt so that the text depends on the circuit only:
# - nets: the ports, ground (0, gnd) and .global names keep their names; every other net is named
#   n<k> (another prefix if a kept name looks like one) in the order of a colour that is refined from
#   the elements around the net (element kind, name prefix, model or value, terminal) and the colours
#   of the nets on their other terminals, until no class splits any more (Weisfeiler-Lehman). Nets
#   left in one class (the smallest such class first) are split by trying each as the first
#   (individualisation, then refinement again) and keeping the labelling whose sorted element lines
#   on internal nets come first; past _SEARCH_BUDGET refinements the first net in kpex's order is
#   taken (reached only when many nets are interchangeable, where any choice gives the same text).
# - RC mode nodes NET.<piece>.<layer> keep their suffix; only NET is renamed.
# - elements: sorted by group (X, other devices, C, R), name prefix, model, nodes (C and R with their
#   two nodes in order), numeric value, then the text; renamed <prefix><k> with kpex's prefix
#   (X$, C$, Cext_, Rext_) numbered from 1 per prefix. Values and parameters stay kpex's tokens;
#   parallel caps stay separate lines.
# - comments and kpex's banner are dropped; lines outside the top subckt are kept in their order.

_N_NODES = {"C": 2, "R": 2, "L": 2, "D": 2, "V": 2, "I": 2, "B": 2, "F": 2, "H": 2, "J": 3, "M": 4,
            "E": 4, "G": 4}       # nodes of an element by its letter; X and others: plain tokens before the model
_UNORDERED = {"C", "R"}          # two terminals that may be swapped
_GROUP = {"X": 0, "C": 2, "R": 3}
_GROUND = {"0", "gnd"}
_SEARCH_BUDGET = 400            # refinements spent on trying tied nets; past it the first is taken


def _natural(s):
    """Sort key: digit runs compared as numbers ('n2' before 'n10'), then the text itself."""
    parts = re.split(r"(\d+)", s.lower())
    return tuple(int(p) if i % 2 else p for i, p in enumerate(parts)), s


def _num(tok):
    try:
        return _value(tok)
    except ValueError:
        return float("inf")


def _parse_element(line):
    """(name, letter, nodes, rest tokens, name prefix) of an element line."""
    tok = line.split()
    name = tok[0]
    kind = name[0].upper()
    if kind in _N_NODES:
        n = _N_NODES[kind]
        if len(tok) < n + 1:
            raise ValueError(f"too few nodes in '{line[:80]}'")
        nodes, rest = tok[1:n + 1], tok[n + 1:]
    else:
        k = 1
        while k < len(tok) and "=" not in tok[k]:
            k += 1
        if k < 3:
            raise ValueError(f"no nodes or no model in '{line[:80]}'")
        nodes, rest = tok[1:k - 1], tok[k - 1:]
    prefix = re.match(r"[A-Za-z_]+\$?", name)
    return name, kind, nodes, rest, prefix.group(0) if prefix else kind


def _net_key(node):
    return node.split(".", 1)[0].lower()


def _refine(colors, incidence):
    """Colour refinement to a stable partition. colors: {net: int}; incidence: {internal net:
    [(label, role, ((role, net), ...)), ...]}. Colours are ranks of sorted signatures, so they do not
    depend on the nets' names."""
    n_classes = len(set(colors.values()))
    while True:
        sig = {}
        for v, c in colors.items():
            inc = incidence.get(v)
            if inc is None:
                sig[v] = (c, ())
            else:
                sig[v] = (c, tuple(sorted((lab, role, tuple(sorted((r, colors[u]) for r, u in others)))
                                          for lab, role, others in inc)))
        ranks = {s: i for i, s in enumerate(sorted(set(sig.values())))}
        if len(ranks) == n_classes:
            return colors
        colors = {v: ranks[s] for v, s in sig.items()}
        n_classes = len(ranks)


def canonical_netlist(text, topcell):
    """The netlist `text` with its .SUBCKT `topcell` in canonical form (see above): ports in the
    header's order, internal nets and instances renamed from the circuit's structure, element lines
    sorted, values untouched. ValueError when there is no such subckt or a line cannot be read."""
    lines = _spice_lines(text)
    start = next((i for i, s in enumerate(lines) if s.split()[0].lower() == ".subckt"
                  and len(s.split()) > 1 and s.split()[1].lower() == topcell.lower()), None)
    if start is None:
        raise ValueError(f"no .SUBCKT {topcell}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[0].lower() == ".ends"), None)
    if end is None:
        raise ValueError(f"no .ENDS for {topcell}")
    header = " ".join(lines[start].split())
    ports = [t for t in lines[start].split()[2:] if "=" not in t]
    anchors = {p.lower() for p in ports} | _GROUND
    for s in lines:
        if s.split()[0].lower() == ".global":
            anchors |= {t.lower() for t in s.split()[1:]}
    dots, elems = [], []
    for s in lines[start + 1:end]:
        if s.startswith("."):
            if s.split()[0].lower() == ".subckt":
                raise ValueError(f"nested .SUBCKT in {topcell}")
            dots.append(" ".join(s.split()))
        else:
            elems.append(_parse_element(s))

    first_seen = {}                                   # internal net -> its position in kpex's text
    labels = sorted({(kind, prefix.lower(), " ".join(rest)) for _, kind, _, rest, prefix in elems})
    label_id = {lab: i for i, lab in enumerate(labels)}
    incidence = {}
    for _, kind, nodes, rest, prefix in elems:
        lab = label_id[(kind, prefix.lower(), " ".join(rest))]
        terms = [(0 if kind in _UNORDERED else i, _net_key(n)) for i, n in enumerate(nodes)]
        for i, (role, v) in enumerate(terms):
            if v in anchors:
                continue
            first_seen.setdefault(v, len(first_seen))
            others = tuple(t for j, t in enumerate(terms) if j != i)
            incidence.setdefault(v, []).append((lab, role, others))
    nets = anchors | {_net_key(n) for _, _, nodes, _, _ in elems for n in nodes}
    internal = sorted(incidence, key=first_seen.get)
    start_sig = {v: (1, "") if v in incidence else (0, v) for v in nets}
    ranks = {s: i for i, s in enumerate(sorted(set(start_sig.values())))}
    colors = {v: ranks[s] for v, s in start_sig.items()}

    pfx = "n"
    while any(re.fullmatch(re.escape(pfx) + r"\d+", a) for a in anchors):
        pfx += "_"

    touches = [any(_net_key(n) in incidence for n in e[2]) for e in elems]

    def rows(colors, only_internal=False):
        name = {v: f"{pfx}{k + 1}" for k, v in enumerate(sorted(internal, key=colors.get))}
        out = []
        for (_, kind, nodes, rest, prefix), touch in zip(elems, touches):
            if only_internal and not touch:
                continue
            new = []
            for n in nodes:
                net, dot, suffix = n.partition(".")
                new.append(name[net.lower()] + dot + suffix if net.lower() in name else n)
            if kind in _UNORDERED:
                new.sort(key=_natural)
            model = rest[0].lower() if rest and kind not in _UNORDERED else ""
            key = (_GROUP.get(kind, 1), kind, prefix.lower(), model, tuple(_natural(n) for n in new),
                   _num(rest[0]) if rest else 0.0, tuple(rest))
            out.append((key, prefix, new, rest))
        out.sort(key=lambda r: r[0])
        return out

    spent = [0]

    def first(colors, v):
        """`colors` with net v put first in its class, as a class of its own."""
        split = {u: (c, 0 if u == v else 1) for u, c in colors.items()}
        ranks = {s: i for i, s in enumerate(sorted(set(split.values())))}
        return {u: ranks[s] for u, s in split.items()}

    def search(colors):
        """(certificate, colours) of the smallest labelling below `colors`; the certificate is the
        sorted element lines on internal nets (the others read the same in every labelling)."""
        while True:
            colors = _refine(colors, incidence)
            spent[0] += 1
            cells = {}
            for v in internal:
                cells.setdefault(colors[v], []).append(v)
            tied = [c for c in cells if len(cells[c]) > 1]
            if not tied:
                return tuple(r[0] for r in rows(colors, only_internal=True)), colors
            cell = cells[min(tied, key=lambda c: (len(cells[c]), c))]   # in kpex's order
            if spent[0] < _SEARCH_BUDGET:
                break
            colors = first(colors, cell[0])            # past the budget: the first, without search
        best = None
        for k, v in enumerate(cell):
            if k and spent[0] >= _SEARCH_BUDGET:
                break
            got = search(first(colors, v))
            if best is None or got[0] < best[0]:
                best = got
        return best

    count = {}
    body = []
    for _, prefix, new, rest in rows(search(colors)[1]):
        count[prefix] = count.get(prefix, 0) + 1
        body.append(" ".join([f"{prefix}{count[prefix]}"] + new + rest))
    out = [" ".join(s.split()) for s in lines[:start]]
    out += [header] + dots + body + [" ".join(lines[end].split())]
    out += [" ".join(s.split()) for s in lines[end + 1:]]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------------------------
# statistics of the extracted netlist

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "a": 1e-18}


def _value(tok):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumkg])?[a-z]*", tok.strip().lower())
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def _net(node):
    """The net of a node: RC mode splits nets into NET.<piece>.<layer> nodes."""
    return node.split(".", 1)[0] if "." in node else node


def parasitics(netlist, net="VX"):
    """Counts of the parasitic C and R elements kpex added, their total C, and the capacitance
    between `net` and every other net (F), from the `Cext`/`Rext` lines of a kpex netlist."""
    n_c = n_r = 0
    total = 0.0
    coupling = {}
    for s in _spice_lines(Path(netlist).read_text(errors="replace")):
        tok = s.split()
        if len(tok) < 4:
            continue
        kind = tok[0][0].upper()
        if kind == "C" and not tok[0].lower().startswith("c$"):  # C$ would be a device (non-blackbox MIM)
            try:
                c = _value(tok[3])
            except ValueError:
                continue
            n_c += 1
            total += c
            a, b = _net(tok[1]), _net(tok[2])
            if a.lower() == net.lower() and b.lower() != net.lower():
                coupling[b] = coupling.get(b, 0.0) + c
            elif b.lower() == net.lower() and a.lower() != net.lower():
                coupling[a] = coupling.get(a, 0.0) + c
        elif kind == "R" and tok[0].lower().startswith("rext"):
            n_r += 1
    return {"n_caps": n_c, "n_res": n_r, "c_total_f": total,
            "net": net, "net_total_f": sum(coupling.values()), "net_coupling_f": coupling}


# ---------------------------------------------------------------------------------------------
# ngspice load check

spiceinit_text = kitmod.spiceinit_text


def _node(pin):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", pin)


_FATAL = re.compile(r"(^|\s)(error|fatal)\b|unknown subckt|could not find|no such vector|"
                    r"singular matrix|timestep too small|simulation\(s\) aborted|too few parameters",
                    re.I)


def loads_in_ngspice(path, subckt=None, pdk=kitmod.DEFAULT_KIT, bias=None, keep_dir=None):
    """True when ngspice (kit models, one thread) reads `path`, instantiates `subckt` (default the
    file's last .subckt) with every pin tied through 1 kOhm to an ideal source (VDD
    3.3 V, the others 0 V) and solves .op."""
    path = Path(path).resolve()
    if not path.is_file():
        raise RacerInputError(f"netlist '{path}' does not exist")
    found = subckt_pins(path)
    if not found:
        return False
    name = subckt or top_subckt(path)
    pins = subckt_pins(path, name)
    if pins is None:
        return False
    bias = dict(LOAD_BIAS if bias is None else bias)
    deck = ["* racer pex: load check", ".lib cornerMOShv.lib mos_tt", ".lib cornerCAP.lib cap_typ",
            ".lib cornerRES.lib res_typ", f".include {path}",
            f"Xdut {' '.join(_node(p) for p in pins)} {name}"]
    for i, p in enumerate(pins):
        v = next((x for k, x in bias.items() if k.lower() == p.lower()), 0.0)
        deck += [f"Rtie{i} {_node(p)} s{i} 1k", f"Vtie{i} s{i} 0 {v}"]
    deck += [".control", "op", f"print v({_node(pins[0])})", "echo RACER_LOAD_DONE", ".endc", ".end"]
    run_dir = Path(keep_dir) if keep_dir else Path(tempfile.mkdtemp(prefix="racer_pex_load_"))
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        (run_dir / ".spiceinit").write_text(spiceinit_text(pdk))
        (run_dir / "load.sp").write_text("\n".join(deck) + "\n")
        env = kitmod.tool_env(pdk)
        try:
            p = subprocess.run(["ngspice", "-b", "load.sp"], cwd=run_dir, env=env, capture_output=True,
                               text=True, stdin=subprocess.DEVNULL, timeout=NGSPICE_TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired):
            return False
        out = p.stdout + "\n" + p.stderr
        (run_dir / "load.log").write_text(out)
        ok_value = re.search(rf"^\s*v\({re.escape(_node(pins[0]).lower())}\)\s*=\s*[-+0-9.eE]+",
                             out, re.I | re.M)
        return p.returncode == 0 and bool(ok_value) and "RACER_LOAD_DONE" in out and not _FATAL.search(out)
    finally:
        if not keep_dir:
            shutil.rmtree(run_dir, ignore_errors=True)


# ---------------------------------------------------------------------------------------------
# command

def _sig(x, digits=6):
    return float(f"{x:.{digits}g}")


def add_arguments(p):
    cells.add_argument(p)
    p.add_argument("gds", metavar="GDS", nargs="?", help="layout to extract (default build/<cell>/layout/<cell>.gds)")
    p.add_argument("--schematic", metavar="NETLIST",
                   help="LVS reference netlist (default build/<cell>/netlist/<cell>_lvs.spice when "
                        "it exists; else kpex makes a dummy one and the pins are sorted by name)")
    p.add_argument("--topcell", metavar="NAME", help="extract another top cell of the GDS (its results do not "
                                                     "count for the cell)")
    p.add_argument("--out", metavar="DIR", help="output folder (default build/<cell>/pex)")
    p.add_argument("--mode", default="C", type=str.upper, choices=("C", "RC"),
                   help="C: capacitances only (default); RC: resistors too")
    p.add_argument("--net", help="net whose parasitic capacitance the results report (default VX)")
    p.add_argument("--pdk", default=kitmod.DEFAULT_KIT, help=f"process kit (default {kitmod.DEFAULT_KIT})")
    p.add_argument("--no-results", action="store_true",
                   help="do not write build/<cell>/results/pex.json (row pex, view extracted)")


def _layout_nets(gds, topcell):
    """The label texts of the GDS's cell itself (the net names a --net may give; a placed cell's
    labels name its own nets, which the flat extraction does not keep)."""
    from .layout.primitives import LABEL_DATATYPE
    ly = gds_mod.read(gds)
    cell = ly.cell(topcell)
    names = set()
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != LABEL_DATATYPE:
            continue
        for sh in cell.shapes(li).each():
            if sh.is_text():
                names.add(sh.text.string)
    return names


def run(args):
    kitmod.check_kit(args.pdk)
    for f in (kitmod.klayout_tech(args.pdk), kitmod.ngspice_models(args.pdk)):   # kpex and the load check
        if not f.is_dir():
            raise RacerInputError(f"the kit's folder {f} is missing (PDK_ROOT={kitmod.pdk_root()})")
    cell = cells.of(args)
    gds, topcell, own = gds_mod.for_cell(cell, args.gds, args.topcell)
    schematic = args.schematic
    if schematic is not None:
        schematic = paths.need_file(schematic, "LVS netlist").resolve()
        if subckt_pins(schematic, topcell) is None:
            raise RacerInputError(f"LVS netlist '{args.schematic}' has no .subckt {topcell}")
    else:
        default = paths.build_dir(cell) / "netlist" / f"{topcell}_lvs.spice"
        if default.exists() and not default.is_file():
            raise RacerInputError(f"LVS netlist '{default}' is a folder, not a file")
        schematic = default.resolve() if default.is_file() else None
    if schematic is not None:
        from .lvs import check_reference
        check_reference(schematic, topcell)               # kpex's LVS needs the M/C netlist, not the X one
    nets = _layout_nets(gds, topcell)
    if not nets and args.net is not None:
        raise RacerInputError(f"--net {args.net}: {topcell} in '{gds}' has no net labels")
    args.net = "VX" if args.net is None else args.net
    if nets and args.net.lower() not in {n.lower() for n in nets}:
        raise RacerInputError(f"--net {args.net}: no such net in {topcell} (labels: {', '.join(sorted(nets))})")
    kpex_exe()                                           # exit 2 early when kpex is missing
    outdir = paths.out_dir(Path(args.out) if args.out else paths.build_dir(cell) / "pex", "--out folder")
    stem = Path(gds).stem                                # what extract() and the load check will write
    paths.run_folder(outdir / stem, ("kpex_stdout.log",), "kpex run folder")   # extract() empties it
    paths.out_dir(outdir / f"{stem}_load", "load check folder")
    paths.out_file(outdir / f"{stem}_pex.spice", "extracted netlist")
    if not args.no_results:
        paths.results_dir(cell)
    if schematic is None:
        print(f"racer pex: no --schematic and no LVS netlist of {topcell}: kpex uses a dummy schematic",
              file=sys.stderr)
    info = {}
    used = {"gds": str(Path(gds).resolve()), "schematic": str(schematic) if schematic else None,
            "topcell": topcell, "mode": args.mode, "pdk": args.pdk, "kpex": kpex_version(),
            "engine": "2.5D", "blackbox": True}
    ok_extract, loads, err, stable, stats = False, False, None, None, {}
    try:
        stable = extract(gds, schematic, outdir, topcell=topcell, mode=args.mode, pdk=args.pdk, info=info)
        ok_extract = True
    except PexError as e:
        err = str(e)
    if ok_extract:
        loads = loads_in_ngspice(stable, topcell, pdk=args.pdk, keep_dir=outdir / f"{Path(gds).stem}_load")
        stats = parasitics(stable, args.net)             # the canonical netlist: net names fixed
    passed = ok_extract and loads and not info.get("missing_pins")
    detail = {"extracted": ok_extract, "loads_in_ngspice": loads, "netlist": str(stable) if stable else None,
              "error": err}
    for k in ("seconds", "lvs_match", "kpex_pins", "pins", "missing_pins", "extra_pins", "raw_netlist"):
        if k in info:
            detail[k] = info[k]
    if stats:
        detail.update(n_caps=stats["n_caps"], n_res=stats["n_res"], c_total_f=_sig(stats["c_total_f"]),
                      net=stats["net"], net_total_f=_sig(stats["net_total_f"]),
                      net_coupling_f={k: _sig(v) for k, v in sorted(stats["net_coupling_f"].items())})
    used["own_layout"] = own
    rec = {"row": "pex", "corner": "-", "view": "extracted", "value": 1 if passed else 0, "unit": "pass",
           "used": used, "detail": detail}
    res = "not written" if args.no_results else paths.write_results(gds_mod.results_name("pex", gds, own), [rec], cell)
    if err:
        print(f"racer pex: {err}", file=sys.stderr)
        print(f"racer pex: FAIL (results {res})")
        return EXIT_FAIL
    if info.get("lvs_match") is False:
        print(f"racer pex: warning: kpex's LVS does not match the schematic (log {info['run_dir']})",
              file=sys.stderr)
    if info.get("missing_pins"):
        print(f"racer pex: layout has no pin for {' '.join(info['missing_pins'])}", file=sys.stderr)
    print(f"racer pex: {topcell}: {stats['n_caps']} parasitic C, {stats['n_res']} R in {info['seconds']:.1f} s; "
          f"{stats['net']} to other nets {stats['net_total_f'] * 1e15:.3f} fF "
          f"({', '.join(f'{k} {v * 1e15:.3f} fF' for k, v in sorted(stats['net_coupling_f'].items()))})")
    print(f"racer pex: kpex ports {' '.join(info['kpex_pins'])} -> written as {' '.join(info['pins'])}")
    print(f"racer pex: {stable}: {'loads' if loads else 'does NOT load'} in ngspice")
    print(f"racer pex: {'PASS' if passed else 'FAIL'} (results {res})")
    return EXIT_PASS if passed else EXIT_FAIL
