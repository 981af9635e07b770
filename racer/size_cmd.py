"""racer size: first sizing of the readout.

Bad input (a flag, an option out of its range, a bad --out folder) changes nothing: it is checked
before anything is written. When the inputs pass their checks but the sizing refuses them (no C_C
fits, a cell that cannot be sized), an earlier sizing in --out DIR must not stay behind for the next
step to take as this one: its files move to DIR/previous/ (replacing an older one there), and the
error says so; `racer netlist` and the other steps then stop at their "no sizes" error.
"""
import json
import os
import shutil
import tempfile
from pathlib import Path

from . import kit as kitmod
from . import paths, sequences, sizing
from .errors import RacerInputError
from .units import parse_si


def add_arguments(p):
    p.epilog = (f"The envelope RACER signs off with a kit: {sizing.envelope_text()}. Inside it the sized design "
                "passes every row of every cell at every corner of the short form, or the row stands in the unmet "
                "list with its best figure; outside it, or where a bound cannot be met, racer size ends with exit 2 "
                "and one line naming the bound, by how much it misses and the options that would fit. Each figure "
                "is sized at the library's corner where it is worst. Sign a sensor off with racer signoff --cs ... "
                "--bits ... [options].").replace("%", "%%")
    p.add_argument("--cs", help="sense capacitor C_S, e.g. 100f")
    p.add_argument("--cr", help="reference capacitor C_R, e.g. 103f")
    p.add_argument("--cp", help="parasitic capacitance at V_x, e.g. 1p")
    p.add_argument("--vref", help="reference voltage V_ref (the DAC spans V_cm +- V_ref)")
    p.add_argument("--bits", help="DAC and SAR bits, 1..20")
    p.add_argument("--example", action="store_true",
                   help="take the five inputs from the top cell's default example (cells/<top>/spec.yaml)")
    p.add_argument("--pdk", default=kitmod.DEFAULT_KIT,
                   help=f"process kit (default {kitmod.DEFAULT_KIT}); 'none' for pure hand analysis (the paper's "
                        "case: no unit caps, no switches, no supply)")
    for name, opt in sizing.OPTIONS.items():
        p.add_argument(opt.flag, dest=f"opt_{name}", metavar=opt.unit or "N",
                       help=f"{opt.help} (default {opt.default_text()})".replace("%", "%%"))
    p.add_argument("--json", action="store_true", help="print one JSON object in SI units")
    p.add_argument("--out", metavar="DIR", help="folder to write sizes.json, sizes.tcl and hand_analysis.md into "
                                                "(the other commands read build/sizing/); when the sizing refuses the "
                                                "inputs, an earlier sizing there moves to DIR/previous/")


def parse_options(args):
    """The sizing options given on the command line, parsed (SI with the option's unit)."""
    out = {}
    for name, opt in sizing.OPTIONS.items():
        text = getattr(args, f"opt_{name}", None)
        if text is None:
            continue
        if name == "sequence":
            out[name] = sequences.check_supported(text)
        elif name == "averages_max":
            try:
                out[name] = int(str(text), 10)
            except ValueError:
                raise RacerInputError(f"{opt.flag} must be a whole count, got '{text}'") from None
        else:
            out[name] = parse_si(text, opt.flag, opt.unit)
    return out


def parse_bits(text):
    try:
        return int(str(text), 10)
    except ValueError:
        raise RacerInputError(f"--bits must be an integer in 1..20, got '{text}'") from None


_INPUTS = (("cs", "c_s"), ("cr", "c_r"), ("cp", "c_p"), ("vref", "v_ref"), ("bits", "bits"))


def inputs_from_args(args):
    """The sizing's inputs from the command line, each checked (sizing.check): (positional, keywords)
    for sizing.size. RacerInputError here is bad input: nothing has been written."""
    if args.pdk != sizing.NO_KIT:
        kitmod.check_kit(args.pdk)
    if args.example:
        from . import spec as specmod
        ex = specmod.load(sizes={})["example"]           # the top cell's spec (not over an earlier sizing)
        for opt, key in _INPUTS:
            if getattr(args, opt) is None:
                setattr(args, opt, str(ex[key]))
        if ex.get("sequence") is not None and getattr(args, "opt_sequence", None) is None:
            args.opt_sequence = str(ex["sequence"])
    opts = parse_options(args)                           # after --example: its sequence counts too
    missing = [f"--{opt}" for opt, _ in _INPUTS if getattr(args, opt) is None]
    if missing:
        raise RacerInputError(f"missing {', '.join(missing)} (or give --example)")
    pos = (parse_si(args.cs, "--cs", "F"), parse_si(args.cr, "--cr", "F"), parse_si(args.cp, "--cp", "F"),
           parse_si(args.vref, "--vref", "V"), parse_bits(args.bits))
    kw = dict(opts, kit=args.pdk)
    sizing.check(*pos, **kw)
    return pos, kw


OUT_FILES = ("sizes.json", "sizes.tcl", "hand_analysis.md")
PREVIOUS = "previous"                                   # DIR/previous/: the sizing a refused one leaves


def check_out(out):
    """The --out folder and each file it will hold (a folder named sizes.tcl is bad input too), and
    DIR/previous/, which a refused sizing replaces: absent, or a folder of an earlier sizing's files
    only (never someone's other files)."""
    out = paths.out_dir(out, "--out folder")
    for name in OUT_FILES:
        paths.out_file(out / name, "--out file")
    prev = out / PREVIOUS
    if prev.is_symlink() or (prev.exists() and not prev.is_dir()):
        raise RacerInputError(f"--out folder '{out}': '{prev}' is not a folder (a refused sizing moves the earlier "
                              "one there): move it away or give another --out")
    if prev.is_dir():
        other = sorted(q.name for q in prev.iterdir() if q.name not in OUT_FILES or q.is_symlink() or not q.is_file())
        if other:
            raise RacerInputError(f"--out folder '{out}': '{prev}' holds more than an earlier sizing "
                                  f"({', '.join(other[:3])}): move it away or give another --out")
    return out


def retire(out):
    """Move the sizing files in `out` to out/previous/ (replacing an older previous/; a temporary folder
    beside it first, so a crash loses neither); the names moved (none: nothing was there to move)."""
    out = Path(out)
    there = [n for n in OUT_FILES if (out / n).is_file()]
    if not there:
        return []
    tmp = Path(tempfile.mkdtemp(prefix=f".{PREVIOUS}.", dir=out))
    mask = os.umask(0)
    os.umask(mask)
    tmp.chmod(0o777 & ~mask)                             # a folder as any other the command makes
    for n in there:
        os.replace(out / n, tmp / n)
    prev = out / PREVIOUS
    old = None
    if prev.is_dir():
        old = Path(tempfile.mkdtemp(prefix=f".{PREVIOUS}.old.", dir=out))
        os.replace(prev, old / PREVIOUS)
    os.replace(tmp, prev)
    if old is not None:
        shutil.rmtree(old)
    return there


def write_outputs(s, out):
    out = check_out(out)
    texts = {"sizes.json": sizing.to_json(s) + "\n", "hand_analysis.md": sizing.hand_analysis(s)}
    if s["cells"]:                                       # --pdk none: nothing to draw, no sizes.tcl
        texts["sizes.tcl"] = sizing.to_tcl(s)
    else:
        (out / "sizes.tcl").unlink(missing_ok=True)      # a kit's earlier sizes must not outlive this sizing
    for name, text in texts.items():                    # all three made before the first is written
        paths.write_text(out / name, text)
    return out


def run(args):
    pos, kw = inputs_from_args(args)                     # bad flags: nothing written, nothing moved
    if args.out:
        check_out(args.out)                              # before any work: a bad folder is bad input
    try:
        s = sizing.size(*pos, **kw)
    except RacerInputError as e:                         # the sizing refuses: leave no earlier sizing behind
        if args.out and retire(args.out):
            shown = str(Path(args.out) / PREVIOUS)
            raise RacerInputError(f"{e} (the earlier sizing moved to {shown}/)") from None
        raise
    if args.out:
        write_outputs(s, args.out)
    if args.json:
        print(json.dumps(sizing.summary(s), sort_keys=True))
    else:
        print(sizing.text_report(s), end="")
    return 0
