"""racer layout: draw racer_core's GDS from sizes.json with RACER's own klayout.db primitives.

    racer layout [--sizes PATH] [--out GDS] [--fault NAME]

Defaults: sizes from racer.paths.sizes_path(); out build/racer_core/layout/racer_core.gds, or
racer_core_<fault>.gds for a planted fault (spacing_cut, top_plate_short, net_open, s3_wide).
Beside the GDS it writes <stem>_drawn.spice: the devices as drawn, with the nets they were
drawn for (a cross-check for LVS; it does not see a planted short or open).
"""
from pathlib import Path

from .. import paths
from ..errors import RacerInputError
from . import core


def add_arguments(p):
    p.add_argument("--sizes", help="sizes.json (default: build/racer_core/sizes.json)")
    p.add_argument("--out", help="GDS to write (default build/racer_core/layout/racer_core[_<fault>].gds)")
    p.add_argument("--fault", choices=None, metavar="NAME",
                   help=f"planted fault: {', '.join(core.FAULTS)}")


def default_out(fault=None):
    stem = paths.CELL if not fault else f"{paths.CELL}_{fault}"
    return paths.build_dir() / "layout" / f"{stem}.gds"


def run(args):
    if args.fault is not None and args.fault not in core.FAULTS:
        raise RacerInputError(f"unknown fault '{args.fault}' (known: {', '.join(core.FAULTS)})")
    sizes = paths.load_sizes(args.sizes)
    if not isinstance(sizes, dict):
        raise RacerInputError(f"{args.sizes or paths.sizes_path()}: not a sizes JSON object")
    out = Path(args.out) if args.out else default_out(args.fault)
    if out.suffix.lower() not in (".gds", ".gds2", ".gdsii"):
        raise RacerInputError(f"--out '{out}' must name a .gds file")
    try:
        lay = core.build(sizes, args.fault)
    except ValueError as e:          # a size the primitives cannot draw (off the grid, below a rule)
        raise RacerInputError(f"cannot draw these sizes: {e}") from None
    out.parent.mkdir(parents=True, exist_ok=True)
    lay.write(out)
    out.with_name(out.stem + "_drawn.spice").write_text(lay.spice())
    x1, y1, x2, y2 = lay.info["bbox_um"]
    print(f"racer layout: {out} ({x2 - x1:.2f} x {y2 - y1:.2f} um, unit pitch {lay.info['pitch_um']:.2f} um"
          f"{', fault ' + args.fault if args.fault else ''})")
    return 0
