"""SI value parsing and printing for the command line and the reports."""
import math
import re

from .errors import RacerInputError
from .spice import PREFIX

_PREFIX = {**PREFIX, "µ": 1e-6}          # SPICE's scale factors, and µ; the pattern below admits no 't'
_RX = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[afpnuµmkg]?)([a-zA-Z]*)$")


def parse_si(text, name="value", unit=""):
    """'100f', '1p', '1.65', '2.2e-13', '100fF', '1.65V' -> float. Raises RacerInputError."""
    if isinstance(text, (int, float)):
        value = float(text)
    else:
        if re.search(r"\s", str(text).strip()):
            raise RacerInputError(f"{name}: '{text}' has a space in it: write the number and its prefix "
                                  "together (100f, 100fF, 1.65)")
        text = str(text).strip()
        m = _RX.match(str(text).lower() if str(text)[-3:].lower() == "meg" else str(text))
        if not m:
            raise RacerInputError(f"{name}: cannot parse '{text}' as a number (examples: 100f, 1.65, 2e-13)")
        num, prefix, suffix = m.groups()
        if prefix.lower() == "meg":
            prefix = "meg"
        elif prefix == "M":
            prefix = "m"
        if suffix and suffix.upper() != unit.upper():
            raise RacerInputError(f"{name}: unexpected unit '{suffix}' in '{text}' (expected {unit or 'none'})")
        value = float(num) * _PREFIX[prefix.lower() if prefix != "µ" else "µ"]
    if not math.isfinite(value):
        raise RacerInputError(f"{name}: '{text}' is not a finite number")
    return value


def fmt_si(value, unit="", digits=4):
    """1.03e-13 -> '103 fF'."""
    if value is None:
        return "-"
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}".strip()
    exp = int(math.floor(math.log10(abs(value)) / 3) * 3)
    exp = max(-18, min(9, exp))
    names = {-18: "a", -15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}
    return f"{value / 10 ** exp:.{digits}g} {names[exp]}{unit}".strip()
