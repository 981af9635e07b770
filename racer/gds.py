"""Reading a layout for the checks: one place for the file and top-cell errors of drc, lvs and pex."""
from pathlib import Path

from . import paths
from .errors import RacerInputError

GDS_MAGIC = b"\x00\x06\x00\x02"          # GDSII: the first record is HEADER (6 bytes, type 0x00, data 0x02)
OASIS_MAGIC = b"%SEMI-OASIS\r\n"


def read(gds):
    """klayout.db.Layout of a GDS (or OASIS) file; RacerInputError if missing, not a layout, unreadable."""
    import klayout.db as kdb
    p = Path(gds)
    if not p.is_file():
        raise RacerInputError(f"layout '{gds}' does not exist")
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
    if paths.CELL in tops:
        return ly, paths.CELL
    raise RacerInputError(f"'{gds}' has top cells {', '.join(tops) or 'none'}: name one with --topcell")
