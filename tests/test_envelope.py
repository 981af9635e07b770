"""The envelope RACER promises (racer.sizing.ENVELOPE), held with the sizing alone at its corners: each corner
sizes, or racer size refuses it in one line naming what would fit; a refusal's first named fix sizes; every
sized figure then meets its bound at its worst corner, or the sizing warns of it by name. Outside the envelope
racer size refuses, naming it."""
import itertools
import math
import re

import pytest

from racer import sizing
from racer.errors import RacerInputError

CORNERS = list(itertools.product((20e-15, 200e-15), (0.5e-12, 5e-12), (8, 12), (1, 6, 9), (-1, 1)))


def _fix(text):
    """The first option a refusal names with its value: ('averages_max', '56')."""
    m = re.search(r"it would fit with (--[a-z-]+) ([^ ,()]+)", text)
    if not m:
        return None
    name = next(k for k, o in sizing.OPTIONS.items() if o.flag == m.group(1))
    return name, m.group(2)


def _size(c_s, c_p, bits, seq, sign):
    c_r = c_s * (1 + 0.03 * sign)
    c_r = min(max(c_r, 20e-15), 200e-15)
    if c_r == c_s:
        c_r = c_s * (1 - 0.03 * sign)
    opts = {"sequence": seq}
    for _ in range(3):
        try:
            return sizing.size(c_s, c_r, c_p, 1.65, bits, **opts), opts, None
        except RacerInputError as e:
            fix = _fix(str(e))
            if fix is None:
                return None, opts, str(e)
            from racer.units import parse_si
            k, v = fix
            opts[k] = int(v) if k in ("averages_max", "sequence") else parse_si(v, k, sizing.OPTIONS[k].unit)
    return None, opts, "no fix sized"


@pytest.mark.parametrize("c_s,c_p,bits,seq,sign", CORNERS)
def test_envelope_corner(c_s, c_p, bits, seq, sign):
    s, opts, why = _size(c_s, c_p, bits, seq, sign)
    if s is None:                                   # a refusal with no single fix names its bounds and misses
        assert why and "no C_C fits" in why and ("none of the options alone" in why or "%" in why), why
        return
    warned = " ".join(s["warnings"])
    for cell, c in s["cells"].items():
        for k, x in c["sized"].items():
            floor = x.get("margin_floor", 1)                # S3 may snap down within 3 % (its sizing says why)
            assert x["margin"] is None or x["margin"] >= floor or f"{cell} {k}" in warned, (cell, k, x["margin"])
    lsb_yields = s["cc_bounds"]["lsb_yields"]
    for k, x in s["figures"].items():
        if k == "lsb_c" and lsb_yields:
            continue
        assert x["margin"] is None or x["margin"] >= 1, (k, x["margin"], opts)
    # S3 within its gate-charge bound, the reset long enough for S3 and the comparator, averaging met there
    core = s["cells"]["racer_core"]["figures"]
    assert core["s3_vos_gain"] <= core["vos_gain_max"] * (1 + 1e-9)
    assert core["s3_settle_margin_worst"] >= 0.97 and s["resolution_avg"] <= s["options"]["resolution"] * (1 + 1e-9)
    assert s["options"]["t_reset"] >= s["t_reset_asked"]


@pytest.mark.parametrize("flag,value,side", [("c_s", 19e-15, "below"), ("c_s", 210e-15, "above"),
                                             ("c_r", 19e-15, "below"), ("c_p", 0.4e-12, "below"),
                                             ("c_p", 5.5e-12, "above"), ("bits", 7, "below"), ("bits", 13, "above")])
def test_outside_the_envelope_is_refused(flag, value, side):
    args = dict(c_s=100e-15, c_r=103e-15, c_p=1e-12, v_ref=1.65, bits=12)
    args[flag] = value
    if flag in ("c_s", "c_r"):                    # the other one beside it (inside the range to read)
        args["c_r" if flag == "c_s" else "c_s"] = value * 1.03 if value * 1.03 <= 200e-15 else value * 0.97
    with pytest.raises(RacerInputError, match=f"is {side} .*outside the envelope"):
        sizing.size(**args)
    sizing.size(**args, kit=sizing.NO_KIT)          # by hand it sizes


def test_envelope_edges_inside_size():
    """Just inside each edge sizes (with the fix a refusal names)."""
    for c_s, c_p, bits in ((20e-15, 0.5e-12, 12), (200e-15, 5e-12, 12), (100e-15, 1e-12, 8)):
        s, opts, why = _size(c_s, c_p, bits, 9, 1)
        assert s is not None, why
