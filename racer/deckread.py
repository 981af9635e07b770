"""racer.deckread: what a rendered ngspice deck of RACER ran under, read back from the deck's own text.

A record's `used` says which corner and conditions its bench was rendered for (a copy the tool made
of the spec); this reads what ngspice was actually given, from `deck.spice` as a run folder holds it
(the kit's corner sections of hv MOS, cap and res, the temperature, the ideal supply and references,
the sensor's C_P, the options, the .noise band, the Monte Carlo seed), so that a test can hold it
against the library's corner definition and the sizing, not against another copy of the spec.

    d = deckread.read("build/<cell>/sim/<bench>_tt_schematic/deck.spice")
    got = deckread.ran_under(d)          # {"mos": "mos_tt", "temp": 27.0, "vdd": 3.3, "v_ref": 1.65, ...}
    bad = deckread.differences(got, want)   # [] when every key of `want` is what the deck ran under

The text goes through racer.spice's reader (continuations, comments, numbers with scale factors).
Netlist cards (outside any .subckt): `.lib FILE SECTION`, `.temp`, `.options`/`.option`, independent
sources (V, I) with their DC value (`V1 a b 3.3`, `V1 a b dc 1.65 ac 1`; a waveform has none),
capacitors with their value. Control lines (between .control and .endc): `setseed N`, `mc_source`,
`option(s) k=v`, `noise OUT SRC TYPE PTS FSTART FSTOP`, `ac TYPE PTS FSTART FSTOP` and the elements
`alter` changes. A deck that says one thing twice (two .temp cards, one corner library loaded at two
sections, an element or an option defined twice) is a RacerInputError of one line naming the deck.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .benches import CORNER_LIBS, SECTION_KINDS
from .errors import RacerInputError

# The corner libraries' kinds, by the kit's file names (the same three every bench header loads: the hv MOS,
# cap and res sections, cornerRES for rppd and ptap1).
LIB_KINDS = dict(zip((f.lower() for f in CORNER_LIBS), SECTION_KINDS))
# The bench headers' ideal supply, references and the sensor's C_P (cells/*/benches/header.spice):
# the elements whose values are the conditions a bench runs under.
SUPPLY, COMMON, REF_P, REF_N, SENSOR_CP = "vdd", "vcm", "vrefp", "vrefn", "cp"
CONDITION_ELEMENTS = (SUPPLY, COMMON, REF_P, REF_N, SENSOR_CP)

UNSEEDED = "a draw with no setseed before it"     # ran_under's mc of a Monte Carlo draw no seed repeats
REL = 1e-9          # decks print numbers to 12 digits (racer.benches.fmt): agreement to 9 is equality
ABS = {"temp": 1e-9, "vdd": 1e-12, "v_cm": 1e-12, "v_refp": 1e-12, "v_refn": 1e-12, "v_ref": 1e-12,
       "v_ref_n": 1e-12}   # absolute floors where the value may be 0 (a reference on ground, 0 C)


@dataclass
class Deck:
    source: str
    libs: list = field(default_factory=list)          # [(file, section)] in deck order
    temps: list = field(default_factory=list)         # every .temp value
    options: dict = field(default_factory=dict)       # .options cards, keys lower case (a flag: True)
    sources: dict = field(default_factory=dict)       # V and I elements: name -> DC value (None: a waveform)
    caps: dict = field(default_factory=dict)          # C elements: name -> value (None: a model or expression)
    control_options: dict = field(default_factory=dict)   # `option k=v` lines of the control script
    noise: list = field(default_factory=list)         # [{output, input, sweep, points, fstart, fstop}]
    ac: list = field(default_factory=list)            # [(sweep, points, fstart, fstop)] of every ac analysis
    seeds: list = field(default_factory=list)         # every `setseed N`, in order
    mc_seed: object = None                            # the seed last set before `mc_source` (or UNSEEDED)
    mc_source: bool = False                           # the control script draws a Monte Carlo sample
    alters: list = field(default_factory=list)        # elements `alter` changes, lower case


def _num(tok, what, source):
    v = spice.number(tok)
    if v is None:
        raise RacerInputError(f"{source}: {what} '{tok}' is not a number")
    return v


def _dc_value(toks):
    """The DC value of a V or I element from its tokens after the nodes (`3.3`, `dc 3.3 ...`; none: 0, as
    ngspice takes it); None for a waveform."""
    rest = toks[3:]
    if rest and rest[0].lower() == "dc":
        rest = rest[1:]
    return spice.number(rest[0]) if rest else 0.0


def _options(toks, into, source, where):
    for t in toks[1:]:
        k, eq, v = t.partition("=")
        k = k.lower()
        val = True if not eq else (v if spice.number(v) is None else spice.number(v))
        if k in into and into[k] != val:
            raise RacerInputError(f"{source}: {where} sets {k} twice ({into[k]}, {val})")
        into[k] = val


def parse(text, source="deck"):
    """The Deck of ngspice deck text; RacerInputError (one line, naming `source`) where it says a
    condition twice or a card cannot be read."""
    d = Deck(source=str(source))
    in_control, depth = False, 0
    for ln in spice.logical_lines(text, source):
        toks = spice.tokens(ln)
        word = toks[0].lower()
        if word == ".subckt":                 # a subckt's own elements are not the bench's
            depth += 1
            continue
        if word.startswith(".ends"):
            depth = max(0, depth - 1)
            continue
        if depth:
            continue
        if word == ".control":
            in_control = True
            continue
        if word == ".endc":
            in_control = False
            continue
        if in_control:
            if word == "setseed":
                if len(toks) != 2 or not re.fullmatch(r"\d+", toks[1]):
                    raise RacerInputError(f"{source}: '{ln}': setseed takes one whole number")
                d.seeds.append(int(toks[1]))
            elif word == "mc_source":
                d.mc_source = True
                d.mc_seed = d.seeds[-1] if d.seeds else UNSEEDED
            elif word in ("option", "options", ".option", ".options"):
                _options(toks, d.control_options, source, "the control script")
            elif word == "noise":
                if len(toks) < 7:
                    raise RacerInputError(f"{source}: '{ln}': a noise line is OUT SRC TYPE PTS FSTART FSTOP")
                d.noise.append({"output": toks[1].lower(), "input": toks[2].lower(), "sweep": toks[3].lower(),
                                "points": _num(toks[4], "noise points", source),
                                "fstart": _num(toks[5], "noise fstart", source),
                                "fstop": _num(toks[6], "noise fstop", source)})
            elif word == "ac":
                if len(toks) != 5:
                    raise RacerInputError(f"{source}: '{ln}': an ac line is ac TYPE PTS FSTART FSTOP")
                d.ac.append((toks[1].lower(), _num(toks[2], "ac points", source),
                             _num(toks[3], "ac fstart", source), _num(toks[4], "ac fstop", source)))
            elif word == "alter" and len(toks) > 1:
                d.alters.append(re.sub(r"^@|\[.*$", "", toks[1]).lower())
            continue
        if word == ".lib":
            if len(toks) != 3:
                raise RacerInputError(f"{source}: '{ln}': a corner .lib line is .lib FILE SECTION")
            d.libs.append((toks[1], toks[2]))
        elif word == ".temp":
            if len(toks) != 2:
                raise RacerInputError(f"{source}: '{ln}': .temp takes one value")
            d.temps.append(_num(toks[1], ".temp", source))
        elif word in (".option", ".options"):
            _options(toks, d.options, source, ".options")
        elif word[0] in "vic" and not word.startswith("."):
            name = word
            if name in d.sources or name in d.caps:
                raise RacerInputError(f"{source}: element {toks[0]} is defined twice")
            if len(toks) < 4 and word[0] == "c":
                raise RacerInputError(f"{source}: '{ln}': a capacitor needs two nodes and a value")
            if word[0] == "c":
                d.caps[name] = spice.number(toks[3])
            else:
                d.sources[name] = _dc_value(toks)
    if in_control:
        raise RacerInputError(f"{source}: a .control without its .endc")
    return d


def read(path):
    """The Deck of a deck file (a run folder's deck.spice, or the folder itself)."""
    p = Path(path)
    if p.is_dir():
        p = p / "deck.spice"
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise RacerInputError(f"no deck at '{p}'") from None
    except (OSError, UnicodeDecodeError) as e:
        raise RacerInputError(f"deck '{p}' cannot be read ({getattr(e, 'strerror', None) or e})") from None
    return parse(text, str(p))


def ran_under(deck):
    """What the deck ran under: {mos, cap, res: the corner libraries' sections (None: not loaded);
    temp (None: no .temp, ngspice's default); vdd, v_cm, v_refp, v_refn (the header's sources' DC
    values); v_ref = v_refp - v_cm and v_ref_n = v_cm - v_refn (equal for symmetric references); c_p
    (the sensor's C_P); reltol (.options); reltol_control (an `option reltol` of the control script,
    else None); noise and ac: [(sweep, points, fstart, fstop)] of every noise and ac analysis; mc: the
    seed of the Monte Carlo draw (None: no draw; UNSEEDED: a draw with no seed); seeds: every setseed;
    libs_other: corner libraries of other files; altered: the condition elements the control script
    alters}. RacerInputError for a deck that loads one corner library twice or sets .temp twice."""
    src = deck.source
    by_kind = {}
    other = []
    for f, s in deck.libs:
        kind = LIB_KINDS.get(Path(f).name.lower())
        if kind is None:
            other.append((f, s))
            continue
        if kind in by_kind:
            raise RacerInputError(f"{src}: loads {f} twice (sections {by_kind[kind]} and {s})")
        by_kind[kind] = s
    if len(deck.temps) > 1:
        raise RacerInputError(f"{src}: .temp is set {len(deck.temps)} times "
                              f"({', '.join(f'{t:g}' for t in deck.temps)})")
    v = deck.sources
    vcm, vp, vn = v.get(COMMON), v.get(REF_P), v.get(REF_N)
    return {
        "mos": by_kind.get("mos"), "cap": by_kind.get("cap"), "res": by_kind.get("res"),
        "temp": deck.temps[0] if deck.temps else None,
        "vdd": v.get(SUPPLY), "v_cm": vcm, "v_refp": vp, "v_refn": vn,
        "v_ref": vp - vcm if None not in (vp, vcm) else None,
        "v_ref_n": vcm - vn if None not in (vn, vcm) else None,
        "c_p": deck.caps.get(SENSOR_CP),
        "reltol": deck.options.get("reltol"), "reltol_control": deck.control_options.get("reltol"),
        "noise": [(n["sweep"], n["points"], n["fstart"], n["fstop"]) for n in deck.noise],
        "ac": list(deck.ac),
        "mc": deck.mc_seed if deck.mc_source else None, "seeds": list(deck.seeds),
        "libs_other": other, "altered": sorted(set(deck.alters) & set(CONDITION_ELEMENTS)),
    }


def _same(key, got, want):
    if isinstance(want, (list, tuple)):
        return (isinstance(got, (list, tuple)) and len(got) == len(want)
                and all(_same(key, g, w) for g, w in zip(got, want)))
    if isinstance(want, bool) or not isinstance(want, (int, float)):
        return got == want
    if isinstance(got, bool) or not isinstance(got, (int, float)):
        return False
    return math.isclose(got, want, rel_tol=REL, abs_tol=ABS.get(key, 0.0))


def differences(got, want):
    """['key: the deck ran X, the definition says Y'] for every key of `want` (a ran_under() dict's keys)
    whose value the deck's differs from (numbers to REL, lists item by item); [] when all agree."""
    out = []
    for k, w in want.items():
        if k not in got:
            raise KeyError(f"deckread.differences: no condition {k!r} (known: {', '.join(got)})")
        if not _same(k, got[k], w):
            out.append(f"{k}: the deck ran {got[k]!r}, the definition says {w!r}")
    return out
