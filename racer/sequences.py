"""The paper's switching sequences (Kung, Lee, Howe, Table IV) and what each makes of eq. (1).

Each sequence gives the bottom-plate levels of C_R and C_S in step 1 (S3 closed) and step 2 (S3
open), in units of V_ref about the paper's ground, which RACER's single supply maps to V_cm:
+1 is VREFP = V_cm + V_ref, 0 is VCM, -1 is VREFN = V_cm - V_ref.

Charge on V_x is conserved from step 1 to step 2 with the DAC nulling V_x back to its step-1
value, so V_DAC C_C = (V_R1 - V_R2) C_R + (V_S1 - V_S2) C_S. A sequence measures C_R - C_S when
V_R1 - V_R2 = -(V_S1 - V_S2) = g V_ref; then V_DAC = g V_ref (C_R - C_S) / C_C, eq. (1) times g:
g = -1 for sequence 1, +1 for 6, +2 for 9 (the paper: 9 and 10 give (7) multiplied by two).

The paper's text (section II, and Table II's +meas: C_R has V_ref across it in step 1) switches C_R
from V_ref to ground and C_S from ground to V_ref: that is Table IV's sequence 5 (g = +1); Table
II's -meas (C_S has V_ref across it in step 1) is sequence 1 (g = -1). docs/design.md states the
convention RACER keeps: readings are reported as the paper tabulates them, eq. (8) on V_DAC as
read, and C_R - C_S is that divided by g.
"""
from .errors import RacerInputError

# number: (V_R1, V_S1, V_R2, V_S2) in units of V_ref, as Table IV lists them
TABLE_IV = {
    1: (0, 1, 1, 0),
    2: (0, 0, 1, -1),
    3: (0, 0, -1, 1),
    4: (0, -1, -1, 0),
    5: (1, 0, 0, 1),
    6: (1, -1, 0, 0),
    7: (-1, 1, 0, 0),
    8: (-1, 0, 0, -1),
    9: (1, -1, -1, 1),
    10: (-1, 1, 1, -1),
}
SUPPORTED = (1, 6, 9)          # the brief's sequences: the ones RACER sizes, benches and converts
DEFAULT = 9                    # the sizing's default: twice the signal of 1 and 6 (see racer.sizing)
TEXT_SEQUENCE = 5              # the paper's section II and Table II's +meas


def levels(number):
    """(V_R1, V_S1, V_R2, V_S2) of a Table IV sequence, in units of V_ref."""
    if number not in TABLE_IV:
        raise RacerInputError(f"switching sequence {number!r} is not in Table IV (1..10)")
    return TABLE_IV[number]


def gain(number):
    """g of V_DAC = g V_ref (C_R - C_S) / C_C for a sequence (the factor on eq. 1)."""
    vr1, vs1, vr2, vs2 = levels(number)
    g = vr1 - vr2
    if vs1 - vs2 != -g:
        raise RacerInputError(f"sequence {number}: the plates' steps do not cancel the common part")
    return g


def check_supported(number, what="--sequence"):
    try:
        n = int(str(number), 10)
    except ValueError:
        n = None
    if n not in SUPPORTED:
        raise RacerInputError(f"{what} must be one of {', '.join(map(str, SUPPORTED))} (Table IV), got '{number}'")
    return n
