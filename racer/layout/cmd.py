"""racer layout: draw a cell's GDS from sizes.json with its generator (cells/<cell>/layout.py).

    racer layout [--cell NAME] [--sizes PATH] [--out GDS] [--fault NAME]

Defaults: sizes from build/sizing/sizes.json; out build/<cell>/layout/<cell>.gds, or
<cell>_<fault>.gds for a planted fault (the generator's FAULTS). Beside the GDS it writes
<stem>_drawn.spice: the devices as drawn, with the nets they were drawn for (a cross-check for
LVS; it does not see a planted short or open). The GDS is written to a temporary file and renamed.
"""
import math
import os
import tempfile
from pathlib import Path

from .. import cells, paths
from ..errors import RacerInputError


def add_arguments(p):
    cells.add_argument(p)
    p.add_argument("--sizes", help="sizes.json (default: build/sizing/sizes.json)")
    p.add_argument("--out", help="GDS to write (default build/<cell>/layout/<cell>[_<fault>].gds)")
    p.add_argument("--fault", metavar="NAME", help="a planted fault of the cell's generator (its FAULTS)")


def default_out(cell, fault=None):
    stem = cell if not fault else f"{cell}_{fault}"
    return paths.build_dir(cell) / "layout" / f"{stem}.gds"


MAX_SIZE_M = 1e-3      # no device side reaches a millimetre: beyond it a number is a typo (and the drawing hangs)


def check_device_sizes(sizes, where):
    """Every device length of sizes.json (w, l, wn, wp, ln, lp) a finite number in (0, 1 mm]."""
    devices = sizes.get("devices")
    for dev, d in (devices.items() if isinstance(devices, dict) else ()):
        for k, v in (d.items() if isinstance(d, dict) else ()):
            if k in ("w", "l", "wn", "wp", "ln", "lp") and isinstance(v, (int, float)) and not isinstance(v, bool):
                if not (math.isfinite(v) and 0 < v <= MAX_SIZE_M):
                    raise RacerInputError(f"{where}: devices.{dev}.{k} = {v!r} m is not a device size "
                                          f"(0 < size <= {MAX_SIZE_M * 1e3:g} mm)")


def run(args):
    cell = cells.of(args)
    gen = cells.module(cell, "layout")
    if args.fault is not None and args.fault not in gen.FAULTS:
        raise RacerInputError(f"unknown fault '{args.fault}' of {cell}'s layout (known: {', '.join(gen.FAULTS)})")
    sizes = paths.load_sizes(args.sizes)
    check_device_sizes(sizes, args.sizes or paths.sizes_path())
    out = Path(args.out) if args.out else default_out(cell, args.fault)
    paths.out_file(args.out or out, "--out", suffixes=(".gds", ".gds2", ".gdsii"))   # as typed: 'x/' is a folder
    drawn = paths.out_file(out.with_name(out.stem + "_drawn.spice"), "drawn netlist beside --out")
    try:
        lay = gen.build(sizes, args.fault)
        spice = lay.spice()                             # both files made before either is written
    except (ValueError, KeyError, TypeError) as e:     # a size the primitives cannot draw
        raise RacerInputError(f"cannot draw these sizes: {e}") from None
    fd, tmp = tempfile.mkstemp(prefix=f".{out.stem}.", suffix=".tmp.gds", dir=out.parent)
    os.close(fd)
    tmp = Path(tmp)
    try:
        lay.write(tmp)
        os.replace(tmp, out)
    finally:
        tmp.unlink(missing_ok=True)
    paths.write_text(drawn, spice)
    x1, y1, x2, y2 = lay.info["bbox_um"]
    print(f"racer layout: {out} ({x2 - x1:.2f} x {y2 - y1:.2f} um, unit pitch {lay.info['pitch_um']:.2f} um"
          f"{', fault ' + args.fault if args.fault else ''})")
    return 0
