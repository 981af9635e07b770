"""racer layout: draw a cell's GDS from sizes.json with its generator (cells/<cell>/layout.py).

    racer layout [--cell NAME] [--sizes PATH] [--out GDS] [--fault NAME]

Defaults: sizes from build/sizing/sizes.json; out build/<cell>/layout/<cell>.gds, or
<cell>_<fault>.gds for a planted fault (the generator's FAULTS). Beside the GDS it writes
<stem>_drawn.spice: the devices as drawn, with the nets they were drawn for (a cross-check for
LVS; it does not see a planted short or open). The GDS is written to a temporary file and renamed.
A planted fault is one of the spec's planted_faults that the cell's generator draws (its FAULTS).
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
    p.add_argument("--fault", metavar="NAME", help="a planted fault of the cell's layout (its spec's planted_faults "
                                                   "with step layout)")


def default_out(cell, fault=None):
    stem = cell if not fault else f"{cell}_{fault}"
    return paths.build_dir(cell) / "layout" / f"{stem}.gds"


MAX_SIZE_M = 1e-3      # no device side reaches a millimetre: beyond it a number is a typo (and the drawing hangs)


def check_device_sizes(sizes, where):
    """Every device length of sizes.json (w, l, wn, wp, ln, lp) a finite number in (0, 1 mm]."""
    from ..sizing import LENGTHS
    cells_ = sizes.get("cells")
    for cell, c in (cells_.items() if isinstance(cells_, dict) else ()):
        devices = c.get("devices") if isinstance(c, dict) else None
        for dev, d in (devices.items() if isinstance(devices, dict) else ()):
            for k, v in (d.items() if isinstance(d, dict) else ()):
                if k in LENGTHS and isinstance(v, (int, float)) and not isinstance(v, bool):
                    if not (math.isfinite(v) and 0 < v <= MAX_SIZE_M):
                        raise RacerInputError(f"{where}: cells.{cell}.devices.{dev}.{k} = {v!r} m is not a device "
                                              f"size (0 < size <= {MAX_SIZE_M * 1e3:g} mm)")


def run(args):
    cell = cells.get(cells.of(args))
    gen = cell.layout
    cell.check_fault("layout", args.fault, "layout")
    sizes = paths.load_sizes(args.sizes, cell.name)
    check_device_sizes(sizes, args.sizes or paths.sizes_path())
    out = Path(args.out) if args.out else default_out(cell.name, args.fault)
    paths.out_file(args.out or out, "--out", suffixes=(".gds", ".gds2", ".gdsii"))   # as typed: 'x/' is a folder
    drawn = paths.out_file(out.with_name(out.stem + "_drawn.spice"), "drawn netlist beside --out")
    try:
        lay = gen.build(cell, sizes, args.fault) if args.fault else gen.build(cell, sizes)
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
