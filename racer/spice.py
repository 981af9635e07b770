"""racer.spice: RACER's one SPICE reader and editor.

Every netlist RACER reads goes through here: xschem's simulation and LVS netlists, kpex's extracted
ones, a user's --netlist.

- `logical_lines`: '+' continuations joined, '*' comment lines and blank lines dropped. (No inline
  comments: the netlists RACER reads have none, and kpex's net names hold '$', as in `\\$5`.)
- `number`: a SPICE number with its scale factor (t g meg k m u n p f a, any case, so 'M' is milli
  as in SPICE and '1F' is one femto), trailing unit letters ignored ('100fF'), quotes stripped.
- `parse`/`read`: a `Netlist` of `Subckt`s in file order (name, pins, params, body lines); a nested
  .subckt stays inside its parent's body (as lines) and is parsed into the parent's `children`.
- `Instance`: one element line as tokens (name, nodes, model, ordered params), edited in place and
  written back by `text()`.
- `device_block`: from a cell's subckt down through one-instance wrappers to the subckt that holds
  the cell's devices, with the net of each of its pins there.
- `canonical_netlist`: the canonical form of an extracted netlist (kpex numbers nets and lines
  differently on every run).

Bad netlist text is a RacerInputError of one line that names the file (or `source`).
"""
import re
from dataclasses import dataclass, field

from . import paths
from .errors import RacerInputError
from .kit import CMIM, MOS, RPPD

DEVICE_MODELS = (CMIM,) + MOS + (RPPD,)   # the kit's device models a cell's subckt instantiates

# SPICE scale factors (SPICE reads them in any case: 'M' is milli, 'MEG' mega, 'F' femto)
PREFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", re.I)

# nodes of an element by its letter; X and the others: the plain tokens before the model
_N_NODES = {"C": 2, "R": 2, "L": 2, "D": 2, "V": 2, "I": 2, "B": 2, "F": 2, "H": 2, "J": 3, "M": 4,
            "E": 4, "G": 4}
_MODEL_FIRST = {"M", "D", "J"}         # the token after the nodes is the model
_MODEL_OR_VALUE = {"C", "R", "L"}      # after the nodes: a value, or a model (and then parameters)


def number(text):
    """The value of a SPICE number ('1.5u', '2e-15', '10MEG', "'4.03u'", '100fF'), or None when
    `text` is not one (an expression, a name)."""
    m = _NUMBER.fullmatch(str(text).strip().strip("'\""))
    if not m:
        return None
    return float(m.group(1)) * PREFIX[m.group(2).lower()]


def tokens(line):
    """The tokens of a line: split at white space outside quotes and braces; 'k = v' joined to 'k=v'."""
    if not any(c in line for c in "'\"{") and not re.search(r"\s=|=\s", line):
        return line.split()
    out, cur, quote, depth = [], "", None, 0
    for ch in line:
        if quote:
            cur += ch
            quote = None if ch == quote else quote
            continue
        if ch in "'\"":
            quote = ch
        elif ch == "{":
            depth += 1
        elif ch == "}" and depth:
            depth -= 1
        if ch.isspace() and not depth:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    joined = []
    for t in out:
        if joined and (t.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += t
        else:
            joined.append(t)
    return joined


def logical_lines(text, source="netlist"):
    """The lines of netlist text with '+' continuations joined and comment and blank lines dropped,
    each stripped. A '+' line with no line before it is a RacerInputError."""
    out = []
    for n, raw in enumerate(str(text).splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise RacerInputError(f"{source}: line {n} continues ('+') a line that is not there")
            rest = s[1:].strip()
            if rest:
                out[-1] += " " + rest
        else:
            out.append(s)
    return out


# ------------------------------------------------------------------------------------ instances

class Instance:
    """One element line as its tokens, which `set` edits in place (the list it was given)."""

    def __init__(self, toks):
        self.tokens = toks

    @classmethod
    def parse(cls, line):
        return cls(tokens(line))

    @property
    def name(self):
        return self.tokens[0]

    @property
    def kind(self):
        """The element letter, upper case (X, M, C, R, ...)."""
        return self.tokens[0][0].upper()

    def _plain_end(self):
        """Index of the first parameter token (k=v or params:), or len(tokens)."""
        for i, t in enumerate(self.tokens[1:], 1):
            if "=" in t or t.lower() == "params:":
                return i
        return len(self.tokens)

    @property
    def model_index(self):
        """The index of the model token, or None (a value, or a source without a model)."""
        end, kind = self._plain_end(), self.kind
        if kind in _N_NODES:
            k = 1 + _N_NODES[kind]
            if kind in _MODEL_FIRST:
                return k if k < end else None
            if kind in _MODEL_OR_VALUE:
                return next((i for i in range(k, end) if number(self.tokens[i]) is None), None)
            return None
        return end - 1 if end >= 2 else None

    @property
    def nodes(self):
        kind = self.kind
        if kind in _N_NODES:
            return self.tokens[1:1 + _N_NODES[kind]]
        k = self.model_index
        return self.tokens[1:k] if k is not None else []

    @property
    def model(self):
        k = self.model_index
        if k is None and self.kind == "R":      # the kit's LVS form: R<name> a b <value> $SUB=<bulk> $[<model>] ...
            tagged = [t[2:-1] for t in self.tokens[3:] if t.startswith("$[") and t.endswith("]") and len(t) > 3]
            return tagged[0] if len(tagged) == 1 else None
        return None if k is None else self.tokens[k]

    @property
    def params(self):
        """{key: value text} of the k=v tokens, in order, keys as written."""
        return dict(t.split("=", 1) for t in self.tokens[self._plain_end():] if "=" in t)

    def _param_index(self, key):
        key = key.lower()
        return next((i for i in range(self._plain_end(), len(self.tokens))
                     if self.tokens[i].split("=", 1)[0].lower() == key and "=" in self.tokens[i]), None)

    def get(self, key, default=None):
        """The number of parameter `key` (any case), `default` when absent; RacerInputError when it is
        not a number (an expression)."""
        i = self._param_index(key)
        if i is None:
            return default
        v = number(self.tokens[i].split("=", 1)[1])
        if v is None:
            raise RacerInputError(f"cannot read {key} in '{self.text()}' (an expression?)")
        return v

    def set(self, key, value, add=False):
        """Set parameter `key` (a number is written %.6g, a text as it is); True if it was there. A
        missing one is appended when `add`, else left out (False)."""
        text = value if isinstance(value, str) else f"{value:.6g}"
        i = self._param_index(key)
        if i is None:
            if add:
                self.tokens.append(f"{key}={text}")
            return False
        self.tokens[i] = f"{self.tokens[i].split('=', 1)[0]}={text}"
        return True

    def text(self):
        return " ".join(self.tokens)


def split_instance(line, models):
    """(tokens, index of the model token) of an element line whose model is one of `models` (lower
    case), else (tokens, None): the token form cells/*/figures.py edit with get_param/set_param."""
    inst = Instance.parse(line)
    k = inst.model_index if inst.tokens else None
    return inst.tokens, (k if k is not None and inst.tokens[k].lower() in models else None)


def get_param(toks, key, default=None):
    """Instance(toks).get: the number of parameter `key` of a token list."""
    return Instance(toks).get(key, default)


def set_param(toks, key, value):
    """Instance(toks).set: set parameter `key` in a token list in place; False when it has none."""
    return Instance(toks).set(key, value)


# ------------------------------------------------------------------------------------- netlists

def header(line, source="netlist"):
    """(name, pins, {param: value}) of a .subckt line."""
    toks = tokens(line)
    if len(toks) < 2 or toks[0].lower() != ".subckt":
        raise RacerInputError(f"{source}: not a .subckt line with a name: '{line[:80]}'")
    pins, params = [], {}
    for t in toks[2:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k] = v
        elif t.lower() != "params:" and not params:
            pins.append(t)
    return toks[1], pins, params


@dataclass
class Subckt:
    name: str
    pins: list
    params: dict
    header: str                                   # the .subckt line as read
    body: list = field(default_factory=list)      # every line up to its .ends (nested subckts' too)
    end: str = ".ends"
    children: list = field(default_factory=list)  # nested .subckt definitions
    elements: list = field(default_factory=list)  # its own element lines (not nested ones')
    dots: list = field(default_factory=list)      # its own dot lines (.param, ...; not .subckt/.ends)

    def lines(self):
        """The block as lines: header, body, .ends (what a DUT file copies)."""
        return [self.header, *self.body, self.end]

    def instances(self):
        return [Instance.parse(ln) for ln in self.elements]


def _flat(subs):
    for s in subs:
        yield s
        yield from _flat(s.children)


@dataclass
class Netlist:
    source: str
    lines: list                                   # every logical line
    subckts: list                                 # the top-level subckts, in file order
    outside: list                                 # the lines outside every subckt

    @classmethod
    def from_blocks(cls, blocks, source="netlist"):
        """The netlist of subckt blocks given as line lists (header, body, .ends)."""
        return parse("\n".join(ln for b in blocks for ln in b), source)

    def all_subckts(self):
        """Every subckt, nested ones after their parent, in file order."""
        return list(_flat(self.subckts))

    def find(self, name):
        """The subckt `name` (any case; a top-level one before a nested one), or None."""
        return next((s for s in self.subckts + self.all_subckts() if s.name.lower() == name.lower()), None)

    def subckt(self, name):
        """The subckt `name`; RacerInputError when the netlist has none."""
        s = self.find(name)
        if s is None:
            have = ", ".join(s.name for s in self.all_subckts()) or "none"
            raise RacerInputError(f"{self.source}: no .subckt {name} (subckts: {have})")
        return s

    def pins(self, name):
        """The pins of subckt `name`, or None when there is none."""
        s = self.find(name)
        return None if s is None else list(s.pins)

    def top(self):
        """The last top-level subckt no subckt instantiates (the last one if all are), or None."""
        used = {i.model.lower() for s in self.all_subckts() for i in s.instances() if i.kind == "X" and i.model}
        used |= {i.model.lower() for i in (Instance.parse(ln) for ln in self.outside if not ln.startswith("."))
                 if i.kind == "X" and i.model}
        tops = [s for s in self.subckts if s.name.lower() not in used]
        return (tops or self.subckts or [None])[-1]

    def blocks(self):
        """The top-level subckts as line lists (header, body, .ends)."""
        return [s.lines() for s in self.subckts]


def parse(text, source="netlist"):
    """The Netlist of SPICE text; RacerInputError (one line, naming `source`) on a .subckt without a
    name or an .ends, an .ends without a .subckt, or a top-level subckt defined twice."""
    lines = logical_lines(text, source)
    subckts, outside, stack = [], [], []
    for ln in lines:
        word = ln.split()[0].lower()
        if word == ".subckt":
            name, pins, params = header(ln, source)
            s = Subckt(name, pins, params, ln)
            for up in stack:
                up.body.append(ln)
            if stack:
                stack[-1].children.append(s)
            stack.append(s)
        elif word.startswith(".ends"):
            if not stack:
                raise RacerInputError(f"{source}: '{ln[:60]}' without a .subckt")
            s = stack.pop()
            s.end = ln
            for up in stack:
                up.body.append(ln)
            if not stack:
                if any(t.name.lower() == s.name.lower() for t in subckts):
                    raise RacerInputError(f"{source}: .subckt {s.name} is defined twice")
                subckts.append(s)
        elif stack:
            for up in stack:
                up.body.append(ln)
            (stack[-1].dots if ln.startswith(".") else stack[-1].elements).append(ln)
        else:
            outside.append(ln)
    if stack:
        raise RacerInputError(f"{source}: .subckt {stack[-1].name} has no .ends")
    return Netlist(str(source), lines, subckts, outside)


def read(path, what="netlist"):
    """The Netlist of a file; RacerInputError when it is missing, not text or not readable SPICE."""
    p = paths.need_file(path, what)
    try:
        text = p.read_text()
    except UnicodeDecodeError:
        raise RacerInputError(f"{what} '{p}' is not a text file: no .subckt in it") from None
    return parse(text, str(p))


def device_block(netlist, pins, cell, models=DEVICE_MODELS):
    """(index of the top-level subckt that holds the cell's devices, {pin: its net there}, both lower
    case) of `netlist` (a Netlist, or subckt blocks as line lists).

    The schematic netlist has the devices in the cell's own subckt; a netlist may wrap them in a
    `.subckt <cell>` of the contract's pin order: follow such a one-instance wrapper down."""
    if not isinstance(netlist, Netlist):
        netlist = Netlist.from_blocks(netlist)
    defs = {s.name.lower(): i for i, s in enumerate(netlist.subckts)}
    if cell.lower() not in defs:
        netlist.subckt(cell)                      # the one-line error naming the subckts there
    idx = defs[cell.lower()]
    models = {m.lower() for m in models}
    nets = {p.lower(): p.lower() for p in pins}   # contract pin -> net in the current subckt
    for _ in netlist.subckts:
        inst = netlist.subckts[idx].instances()
        devices = [i for i in inst if (i.model or "").lower() in models]
        subs = [i for i in inst if i.kind == "X" and i not in devices]
        if devices or len(subs) != 1 or (subs[0].model or "").lower() not in defs:
            break
        inner = netlist.subckts[defs[subs[0].model.lower()]]
        conn = dict(zip((n.lower() for n in subs[0].nodes), (q.lower() for q in inner.pins)))
        nets = {pin: conn.get(net, net) for pin, net in nets.items()}
        idx = defs[subs[0].model.lower()]
    return idx, nets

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

_UNORDERED = {"C", "R"}          # two terminals that may be swapped
_GROUP = {"X": 0, "C": 2, "R": 3}
_GROUND = {"0", "gnd"}
_SEARCH_BUDGET = 400            # refinements spent on trying tied nets; past it the first is taken


def natural_key(s):
    """Sort key: digit runs compared as numbers ('n2' before 'n10'), then the text itself."""
    parts = re.split(r"(\d+)", s.lower())
    return tuple(int(p) if i % 2 else p for i, p in enumerate(parts)), s


def _num(tok):
    v = number(tok)
    return float("inf") if v is None else v


def _parse_element(line):
    """(name, letter, nodes, rest tokens, name prefix) of an element line."""
    inst = Instance.parse(line)
    tok, kind = inst.tokens, inst.kind
    if kind in _N_NODES:
        if len(tok) < _N_NODES[kind] + 1:
            raise ValueError(f"too few nodes in '{line[:80]}'")
    elif inst.model_index is None or inst.model_index < 2:
        raise ValueError(f"no nodes or no model in '{line[:80]}'")
    nodes = inst.nodes
    prefix = re.match(r"[A-Za-z_]+\$?", inst.name)
    return inst.name, kind, nodes, tok[1 + len(nodes):], prefix.group(0) if prefix else kind


def node_net(node):
    """The net of a node: kpex's RC mode splits a net NET into nodes NET.<piece>.<layer>."""
    return node.split(".", 1)[0]


def _net_key(node):
    return node_net(node).lower()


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
    try:
        lines = logical_lines(text, "netlist text")
    except RacerInputError as e:
        raise ValueError(str(e)) from None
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
                new.sort(key=natural_key)
            model = rest[0].lower() if rest and kind not in _UNORDERED else ""
            key = (_GROUP.get(kind, 1), kind, prefix.lower(), model, tuple(natural_key(n) for n in new),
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

