"""`racer` command line. Every subcommand exits 0 on pass, 1 when a check fails, 2 on bad input."""
import argparse
import importlib
import sys

from . import __version__
from .errors import EXIT_BAD_INPUT, EXIT_PASS, RacerInputError

# subcommand -> module that defines add_arguments(parser) and run(args) -> exit code
COMMANDS = {
    "size": ("racer.size_cmd", "the sizing: C_C between its bounds, every figure with its reason; hand analysis "
                               "(eq. 1, 3-10, kT/C)"),
    "read": ("racer.read", "a DAC reading as dC/C (eq. 2/8), its eq. (9) error bar and (C_R - C_S)/C"),
    "netlist": ("racer.schematic", "xschem batch netlists of the cell (LVS reference and simulation subckt)"),
    "layout": ("racer.layout.cmd", "klayout.db generator: write the cell's GDS"),
    "drc": ("racer.drc", "kit's full DRC deck plus RACER's own layout rules on a GDS"),
    "lvs": ("racer.lvs", "kit's LVS of a GDS against a netlist, decided from the lvsdb"),
    "pex": ("racer.pex", "klayout-pex 2.5D extraction of a GDS"),
    "sim": ("racer.sim", "ngspice benches at the spec's corners and Monte Carlo"),
    "bench": ("racer.bench", "one ngspice bench per equation (1, 3-10), written by the tool, against the hand figure"),
    "spec": ("racer.spec", "the spec table with verdicts and the unmet list"),
    "signoff": ("racer.signoff", "the whole road on the default example, with a markdown report"),
}


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        # one line, named after the subcommand ("racer sim: error: ..."), as every other bad input
        self.exit(EXIT_BAD_INPUT, f"{self.prog}: error: {' '.join(str(message).split())}\n")


def build_parser():
    p = _Parser(prog="racer", description=__doc__)
    p.add_argument("--version", action="version", version=f"racer {__version__}")
    sub = p.add_subparsers(dest="command", metavar="COMMAND", parser_class=_Parser)
    for name, (mod, helptext) in COMMANDS.items():
        sp = sub.add_parser(name, help=helptext, description=helptext)
        sp.set_defaults(_module=mod)
        importlib.import_module(mod).add_arguments(sp)
    return p


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    if not getattr(args, "command", None):
        print("racer: error: give a command (racer --help lists them)", file=sys.stderr)
        return EXIT_BAD_INPUT
    try:
        return int(importlib.import_module(args._module).run(args) or EXIT_PASS)
    except RacerInputError as e:
        print(f"racer {args.command}: error: {' '.join(str(e).splitlines())}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except (OSError, UnicodeDecodeError) as e:
        # last line of defence: a file or folder no input check foresaw is still bad input, in one line
        if isinstance(e, OSError) and e.filename is not None:
            what = f"'{e.filename}': {e.strerror or e}"
        else:
            what = str(e) or type(e).__name__
        print(f"racer {args.command}: error: {' '.join(what.splitlines())}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except KeyboardInterrupt:
        return 130


if __name__ == "__main__":
    sys.exit(main())
