"""The cap array's unit grid: where each unit sits and how many dummy units ring it.

One place for the count rule that both the schematic (the dummy cap's unit count) and the layout
(the dummy ring it draws) must agree on. It depends on the unit counts only, never on a size.

docs/design.md, "Layout conventions": C_S and C_R are 2x2 units each, interleaved in two rows
(S R R S / R S S R); C_C's units sit in rows above and below, half each; a ring of dummy units
closes the array. Grid positions a C_C row leaves empty are filled with dummies too, so the array
is a full rectangle (every active unit sees the same neighbours' edges); the layout generator puts
the short row outermost, next to the dummy ring.
"""
import math

from .errors import RacerInputError


def grid(n_cs, n_cr, n_cc):
    """Unit grid of the array, dummy ring included: a dict with `cols`, `rows` (the whole grid),
    `active_cols`, `active_rows`, `cc_rows_each_side`, `n_active`, `n_dummy`."""
    for name, n in (("unit_cs.n", n_cs), ("unit_cr.n", n_cr), ("unit_cc.n", n_cc)):
        if not (isinstance(n, int) and n >= 0):
            raise RacerInputError(f"{name} must be a whole count, got {n!r}")
    if n_cs != n_cr or n_cs % 2 or n_cs < 2:
        raise RacerInputError(f"C_S and C_R interleave in two rows: they need the same even unit count "
                              f"(got {n_cs} and {n_cr})")
    if n_cc % 2:
        raise RacerInputError(f"C_C's units sit half above, half below: an even count is needed, got {n_cc}")
    cols = n_cs                                   # two rows of n_cs/2 + n_cr/2 units each
    cc_rows = math.ceil(n_cc // 2 / cols)         # each side
    active_rows = 2 + 2 * cc_rows
    rows, all_cols = active_rows + 2, cols + 2    # one dummy unit all around
    n_active = n_cs + n_cr + n_cc
    return {"cols": all_cols, "rows": rows, "active_cols": cols, "active_rows": active_rows,
            "cc_rows_each_side": cc_rows, "n_active": n_active, "n_dummy": all_cols * rows - n_active}


def dummy_count(n_cs, n_cr, n_cc):
    """Number of dummy cmim units (unit_dummy size, PLUS = VCM, MINUS = VSS)."""
    return grid(n_cs, n_cr, n_cc)["n_dummy"]


def dummy_count_from_sizes(sizes):
    """dummy_count() of a sizes dict (racer.sizing.size() or sizes.json)."""
    d = sizes["devices"]
    return dummy_count(d["unit_cs"]["n"], d["unit_cr"]["n"], d["unit_cc"]["n"])
