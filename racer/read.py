"""racer read: a DAC reading turned into dC/C, its eq. (9) error bar and (C_R - C_S)/C.

The reading is V_DAC about the paper's ground (RACER's V_cm): `--vdac` in volts, or `--code N` of a
`--bits` DAC that spans -V_ref..+V_ref, V_DAC = V_ref (2 N / 2^bits - 1), N in 0..2^bits-1 (so
1 LSB = 2 V_ref / 2^bits: 2.44 mV for the paper's 12 bits and 5 V, Table III).

    dC/C = (V_DAC / V_ref)(C_C / C)                    eq. (2), (8): as the paper tabulates it, sign as read
    error bar = +-(4 dV / V_ref)(C_C / C)              eq. (9), dV = half an LSB = V_ref / 2^bits
    (C_R - C_S)/C = eq. (8) / g                        g of the switching sequence (racer.sequences.gain)

The sequence is that of the sizing the reading comes from: `--sizes FILE` takes it from that
sizes.json (with V_ref, bits, C_C and C_S), unless `--sequence N` or `--meas` is given as well.
`--sequence N` is one of Table IV's 1..10 (racer size sizes 1, 6 or 9, its default 9, g = 2);
`--meas plus` is 5 (the paper's text and Table II's +meas, g = 1), `--meas minus` is 1 (Table II's
-meas, g = -1). There is no default: C_R - C_S is the reading over g, so a guessed sequence would be
off by a factor of 2 (or of sign); without `--sizes`, `--sequence` or `--meas` the command asks for
one (bad input). C_C/C is `--ratio`, or `--cc` and `--c`; with `--c` as a capacitance C_R - C_S is
given in farads too.
"""
import json
import math
import re

from . import sequences
from .errors import RacerInputError
from .units import fmt_si, parse_si

MEAS = {"plus": 5, "minus": 1}                         # Table II's +meas / -meas (footnotes 3 and 4)
NOTE = {5: "the paper's text, Table II +meas", 1: "Table II -meas", 9: "racer size's default"}
BITS_DEFAULT = 12                                      # Table III


def add_arguments(p):
    # a negative reading in E notation (--vdac -2.44E-3) is a value, not an option: argparse only
    # knows -0.418 and -3 as numbers by itself
    p._negative_number_matcher = re.compile(r"^-(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[a-zA-Zµ]*$")
    p.add_argument("--vdac", help="the DAC's reading V_DAC in volts about ground, e.g. 0.258 or -2.44E-3")
    p.add_argument("--code", help="the DAC's code N instead (0..2^bits-1; V_DAC = V_ref (2 N / 2^bits - 1))")
    p.add_argument("--bits", help=f"DAC bits, 1..20 (default {BITS_DEFAULT}, Table III); sets the LSB of eq. (9)")
    p.add_argument("--vref", help="reference voltage V_ref, e.g. 5 (Table III)")
    p.add_argument("--ratio", help="C_C / C, e.g. 0.4")
    p.add_argument("--cc", help="coupling capacitor C_C (with --c instead of --ratio), e.g. 34f")
    p.add_argument("--c", help="normalising capacitance C (C_R or C_S), e.g. 85f; gives C_R - C_S in farads")
    p.add_argument("--sequence", help="the switching sequence of the sizing, Table IV's 1..10 (racer size sizes 1, 6 "
                                      "or 9, default 9); no default here: give it, --meas or --sizes")
    p.add_argument("--meas", choices=sorted(MEAS), help="Table II's +meas (sequence 5) or -meas (sequence 1)")
    p.add_argument("--sizes", help="take V_ref, bits, C_C, C = C_S (as drawn) and the sequence from a sizes.json "
                                   "of racer size (a flag given as well wins)")
    p.add_argument("--json", action="store_true", help="print one JSON object in SI units and ratios")


def _from_sizes(args):
    """Fill the flags not given from a sizes.json: the sized design's own V_ref, bits, C_C, C_S, sequence."""
    from . import paths
    p = paths.need_file(args.sizes, "--sizes")
    s = paths.read_json(p, "a sizes JSON")
    try:
        fill = {"vref": s["inputs"]["v_ref"], "bits": s["inputs"]["bits"], "cc": s["c_c"], "c": s["c_s_drawn"],
                "sequence": s["sequence"]["number"]}
    except (KeyError, TypeError):
        raise RacerInputError(f"--sizes {p}: not a sizes.json of racer size (rewrite it with `racer size`)") from None
    if args.ratio is not None:
        fill.pop("cc")                                  # --ratio given: C_C/C is the user's
    if args.meas is not None:
        fill.pop("sequence")
    for k, v in fill.items():
        if getattr(args, k) is None:
            setattr(args, k, repr(v) if isinstance(v, float) else str(v))


def _int(text, name):
    try:
        return int(str(text).strip(), 10)
    except ValueError:
        raise RacerInputError(f"{name} must be an integer, got '{text}'") from None


def _positive(text, name, unit):
    v = parse_si(text, name, unit)
    if v <= 0:
        raise RacerInputError(f"{name} must be positive, got '{text}'")
    return v


def inputs(args):
    """The checked inputs: (v_dac, v_ref, bits, code, ratio, c, c_c, sequence)."""
    if getattr(args, "sizes", None):
        _from_sizes(args)
    if args.vref is None:
        raise RacerInputError("missing --vref (the paper's is 5)")
    v_ref = _positive(args.vref, "--vref", "V")
    bits = BITS_DEFAULT if args.bits is None else _int(args.bits, "--bits")
    if not 1 <= bits <= 20:
        raise RacerInputError(f"--bits must be in 1..20, got {args.bits}")
    if args.vdac is not None and args.code is not None:
        raise RacerInputError("give the reading once: --vdac or --code, not both")
    if args.vdac is None and args.code is None:
        raise RacerInputError("no reading: give --vdac VOLTS or --code N")
    code = None
    if args.code is not None:
        code = _int(args.code, "--code")
        if not 0 <= code <= 2 ** bits - 1:
            raise RacerInputError(f"--code {code} is outside 0..{2 ** bits - 1} of a {bits}-bit DAC")
        v_dac = v_ref * (2 * code / 2 ** bits - 1)
    else:
        v_dac = parse_si(args.vdac, "--vdac", "V")
        if abs(v_dac) > v_ref:
            raise RacerInputError(f"--vdac {args.vdac} is beyond the DAC's span -V_ref..+V_ref "
                                  f"({fmt_si(-v_ref, 'V')}..{fmt_si(v_ref, 'V')})")
    c = _positive(args.c, "--c", "F") if args.c is not None else None
    c_c = None
    if args.ratio is not None:
        if args.cc is not None:
            raise RacerInputError("give C_C/C once: --ratio, or --cc with --c, not both")
        ratio = _positive(args.ratio, "--ratio", "")
        if c is not None:
            c_c = ratio * c
    elif args.cc is not None:
        c_c = _positive(args.cc, "--cc", "F")
        if c is None:
            raise RacerInputError("--cc needs --c (the capacitance C of C_C/C)")
        ratio = c_c / c
    else:
        raise RacerInputError("missing C_C/C: give --ratio, or --cc and --c")
    if args.sequence is not None and args.meas is not None:
        raise RacerInputError("give the sequence once: --sequence or --meas, not both")
    if args.meas is not None:
        seq = MEAS[args.meas]
    elif args.sequence is not None:
        try:
            seq = int(str(args.sequence).strip(), 10)
        except ValueError:
            seq = args.sequence
        sequences.levels(seq)                          # RacerInputError unless one of Table IV's 1..10
    else:                                              # no default: C_R - C_S is the reading over g
        raise RacerInputError("which switching sequence? give --sequence N (1, 6 or 9 as racer size sizes them, 9 "
                              "its default; any of Table IV's 1..10 reads) or --sizes FILE (the sizing's own); "
                              "--meas plus/minus for the paper's Table II")
    return v_dac, v_ref, bits, code, ratio, c, c_c, seq


def reading(v_dac, v_ref, ratio, sequence, bits=BITS_DEFAULT, c=None, code=None, c_c=None):
    """eq. (2)/(8), (9) and (C_R - C_S)/C of one reading with the switching sequence it was taken with
    (no default: see the module's docstring), as a dict in SI units and ratios."""
    g = sequences.gain(sequence)
    lsb = 2 * v_ref / 2 ** bits
    dv = lsb / 2                                        # the DAC's +-1/2 LSB quantisation error
    dc_c = v_dac / v_ref * ratio                        # eq. (2), (8)
    err = 4 * dv / v_ref * ratio                        # eq. (9)
    out = {"v_dac": v_dac, "v_ref": v_ref, "bits": bits, "code": code, "lsb_v": lsb, "delta_v": dv,
           "ratio_cc_c": ratio, "c": c, "c_c": c_c, "sequence": sequence, "gain": g,
           "levels": dict(zip(("v_r1", "v_s1", "v_r2", "v_s2"), sequences.levels(sequence))),
           "dc_c": dc_c, "dc_c_error": err,
           "cr_minus_cs_over_c": dc_c / g, "cr_minus_cs_over_c_error": err / abs(g),
           "cr_minus_cs": None, "cr_minus_cs_error": None}
    if c is not None:
        out["cr_minus_cs"] = dc_c / g * c
        out["cr_minus_cs_error"] = err / abs(g) * c
    return out


def _lvl(x):
    return {0: "0", 1: "+V_ref", -1: "-V_ref"}[x]


def _pct(x, signed=True):
    return f"{x * 100:{'+' if signed else ''}.4g} %"


def text_report(r):
    lv = r["levels"]
    note = NOTE.get(r["sequence"])
    head = [f"racer read: sequence {r['sequence']}{f' ({note})' if note else ''}, g = {r['gain']:+d}",
            f"  step 1: V_R1 = {_lvl(lv['v_r1'])}, V_S1 = {_lvl(lv['v_s1'])}; "
            f"step 2: V_R2 = {_lvl(lv['v_r2'])}, V_S2 = {_lvl(lv['v_s2'])}", ""]
    reading_how = (f"code {r['code']} of {r['bits']} bits: V_ref (2 N / 2^bits - 1)" if r["code"] is not None
                   else "--vdac")
    rows = [
        ("V_DAC", f"{r['v_dac']:+.6g} V", reading_how),
        ("V_ref, bits, 1 LSB", f"{r['v_ref']:g} V, {r['bits']}, {fmt_si(r['lsb_v'], 'V')}", "1 LSB = 2 V_ref / 2^bits"),
        ("C_C/C", f"{r['ratio_cc_c']:.5g}", "--ratio" if r["c_c"] is None or r["c"] is None else
         f"C_C {fmt_si(r['c_c'], 'F')} / C {fmt_si(r['c'], 'F')}"),
        ("dC/C, eq. (2)/(8) as read", _pct(r["dc_c"]), "(V_DAC / V_ref)(C_C / C)"),
        ("error bar, eq. (9)", "+-" + _pct(r["dc_c_error"], False),
         f"(4 dV / V_ref)(C_C / C), dV = 1/2 LSB = {fmt_si(r['delta_v'], 'V')}"),
        ("(C_R - C_S)/C", f"{_pct(r['cr_minus_cs_over_c'])} +- {_pct(r['cr_minus_cs_over_c_error'], False)}",
         f"eq. (8) / g, g = {r['gain']:+d}"),
    ]
    if r["cr_minus_cs"] is not None:
        rows.append(("C_R - C_S", f"{'+' if r['cr_minus_cs'] >= 0 else '-'}{fmt_si(abs(r['cr_minus_cs']), 'F')}"
                     f" +- {fmt_si(r['cr_minus_cs_error'], 'F')}", f"(C_R - C_S)/C x C {fmt_si(r['c'], 'F')}"))
    w0 = max(len(a) for a, _, _ in rows)
    w1 = max(len(b) for _, b, _ in rows)
    body = [f"  {'quantity':<{w0}}  {'value':<{w1}}  how", f"  {'-' * w0}  {'-' * w1}  {'-' * 3}"]
    body += [f"  {a:<{w0}}  {b:<{w1}}  {c}" for a, b, c in rows]
    return "\n".join(head + body) + "\n"


def run(args):
    v_dac, v_ref, bits, code, ratio, c, c_c, seq = inputs(args)
    r = reading(v_dac, v_ref, ratio, seq, bits, c=c, code=code, c_c=c_c)
    if not all(math.isfinite(v) for v in (r["dc_c"], r["dc_c_error"])):
        raise RacerInputError("the inputs give no finite dC/C")
    if args.json:
        print(json.dumps(r, sort_keys=True))
    else:
        print(text_report(r), end="")
    return 0
