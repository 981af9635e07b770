"""Reading a layout for the checks: one place for the file and top-cell errors of drc, lvs and pex."""
from pathlib import Path

from . import paths
from .errors import RacerInputError

GDS_MAGIC = b"\x00\x06\x00\x02"          # GDSII: the first record is HEADER (6 bytes, type 0x00, data 0x02)
OASIS_MAGIC = b"%SEMI-OASIS\r\n"


def read(gds):
    """klayout.db.Layout of a GDS (or OASIS) file; RacerInputError if missing, not a layout, unreadable."""
    import klayout.db as kdb
    p = paths.need_file(gds, "layout")
    with open(p, "rb") as f:
        head = f.read(16)
    if not (head.startswith(GDS_MAGIC) or head.startswith(OASIS_MAGIC)):
        raise RacerInputError(f"'{gds}' is not a GDS (or OASIS) file")
    ly = kdb.Layout()
    try:
        ly.read(str(p))
    except RuntimeError as e:
        raise RacerInputError(f"'{gds}' is not a readable layout ({str(e).splitlines()[0][:120]})") from None
    return ly


def top_cell(gds, topcell=None):
    """(layout, cell name): the named cell, else the only top cell, else the project's cell among them."""
    ly = read(gds)
    tops = [c.name for c in ly.top_cells()]
    if topcell:
        if not ly.has_cell(topcell):
            raise RacerInputError(f"no cell '{topcell}' in '{gds}' (top cells: {', '.join(tops) or 'none'})")
        return ly, topcell
    if len(tops) == 1:
        return ly, tops[0]
    raise RacerInputError(f"'{gds}' has top cells {', '.join(tops) or 'none'}: name one with --topcell")


def own_layout(cell):
    """build/<cell>/layout/<cell>.gds: the layout whose checks count for the cell's spec table."""
    return paths.build_dir(cell) / "layout" / f"{cell}.gds"


def for_cell(cell, gds=None, topcell=None):
    """(GDS path, top cell, own) for a check of `cell`: the GDS defaults to the cell's own layout and
    must hold `cell` as a top cell. `topcell` names another cell to check (a layout outside the
    library); then, as for any file other than the cell's own layout, `own` is False and the check's
    records go to results/<step>_<gds-stem>.json, which the cell's spec table does not count."""
    p = Path(gds) if gds else own_layout(cell)
    if gds is None and not p.exists():          # a folder there: read() calls it one
        raise RacerInputError(f"no layout at {p}: run `racer layout --cell {cell}` first, or give a GDS")
    ly = read(p)
    tops = [c.name for c in ly.top_cells()]
    want = topcell or cell
    if not ly.has_cell(want):
        raise RacerInputError(f"no cell '{want}' in '{p}' (top cells: {', '.join(tops) or 'none'})")
    if want not in tops:
        raise RacerInputError(f"'{want}' is not a top cell of '{p}' (top cells: {', '.join(tops)})")
    own = topcell in (None, cell) and p.resolve() == own_layout(cell).resolve()
    return p, want, own


def results_name(step, gds, own):
    return step if own else f"{step}_{Path(gds).stem}"
