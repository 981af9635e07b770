"""racer size: first sizing of the readout."""
import json

from . import kit as kitmod
from . import paths, sequences, sizing
from .errors import RacerInputError
from .units import parse_si


def add_arguments(p):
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
    p.add_argument("--out", help="folder to write sizes.json, sizes.tcl and hand_analysis.md into "
                                 "(the other commands read build/sizing/)")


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


def sizes_from_args(args):
    if args.pdk != sizing.NO_KIT:
        kitmod.check_kit(args.pdk)
    opts = parse_options(args)
    if args.example:
        from . import spec as specmod
        ex = specmod.load()["example"]                   # the top cell's spec
        for opt, key in _INPUTS:
            if getattr(args, opt) is None:
                setattr(args, opt, str(ex[key]))
        if ex.get("sequence") is not None and getattr(args, "opt_sequence", None) is None:
            args.opt_sequence = str(ex["sequence"])
    missing = [f"--{opt}" for opt, _ in _INPUTS if getattr(args, opt) is None]
    if missing:
        raise RacerInputError(f"missing {', '.join(missing)} (or give --example)")
    return sizing.size(parse_si(args.cs, "--cs", "F"), parse_si(args.cr, "--cr", "F"),
                       parse_si(args.cp, "--cp", "F"), parse_si(args.vref, "--vref", "V"),
                       parse_bits(args.bits), kit=args.pdk, **opts)


OUT_FILES = ("sizes.json", "sizes.tcl", "hand_analysis.md")


def check_out(out):
    """The --out folder and each file it will hold (a folder named sizes.tcl is bad input too)."""
    out = paths.out_dir(out, "--out folder")
    for name in OUT_FILES:
        paths.out_file(out / name, "--out file")
    return out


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
    if args.out:
        check_out(args.out)                              # before any work: a bad folder is bad input
    s = sizes_from_args(args)
    if args.out:
        write_outputs(s, args.out)
    if args.json:
        print(json.dumps(sizing.summary(s), sort_keys=True))
    else:
        print(sizing.text_report(s), end="")
    return 0
