"""The process kits RACER knows, where their files lie, and the few device facts the hand analysis uses.

Device facts are the kit's documented figures (cmim) or first-order estimates of the hv MOS that
the benches then measure; each is named here once.
"""
import json
import os
import sys
from pathlib import Path

from .errors import RacerInputError

KNOWN_KITS = ("ihp-sg13g2",)
DEFAULT_KIT = "ihp-sg13g2"

# The kit's device models as the netlists name them (subckts of the kit: X instances in simulation,
# M and C lines in the LVS reference).
CMIM = "cap_cmim"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
RPPD = "rppd"          # the p+ poly resistor (the DAC's string): X in simulation, an R line with $[rppd] in LVS

# Facts per kit. Lengths in metres, capacitances in farads.
FACTS = {
    "ihp-sg13g2": {
        "supply_v": 3.3,
        "grid": 5e-9,
        # cap_cmim: C = ca * W * L + cp * 2 (W + L); kit limits on W and area.
        "cmim_ca": 1.5e-3,            # F/m^2  (1.5 fF/um^2)
        "cmim_cp": 4e-11,             # F/m    (0.04 fF/um)
        "cmim_w_min": 1.14e-6,
        "cmim_area_min": 1.3e-12,
        "cmim_area_max": 5625e-12,
        "cmim_spread": 0.10,          # cap_bcs / cap_wcs: the density's spec spread, 1.35-1.65 fF/um2
        # sg13_hv MOS (thick oxide, 3.3 V): kit's size limits and first-order estimates for hand analysis.
        "hv_nmos_l_min": 0.45e-6,
        "hv_pmos_l_min": 0.40e-6,
        "hv_w_min": 0.30e-6,
        "hv_w_max": 10e-6,
        "hv_cox": 4.6e-3,             # F/m^2, estimate for ~7.5 nm gate oxide
        "hv_nmos_kp": 110e-6,         # A/V^2 (mu_n Cox), estimate
        "hv_pmos_kp": 40e-6,          # A/V^2 (mu_p Cox), estimate
        "hv_vth_n": 0.75,             # V, estimate incl. body effect at mid-supply
        "hv_vth_p": 0.75,
        "hv_cov_per_w": 0.35e-9,      # F/m gate-drain overlap+fringe, estimate
    },
}


def check_kit(name):
    if name not in KNOWN_KITS:
        raise RacerInputError(f"unknown kit '{name}' (known: {', '.join(KNOWN_KITS)})")
    return FACTS[name]


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir(name=DEFAULT_KIT):
    check_kit(name)
    d = pdk_root() / name
    if not d.is_dir():
        raise RacerInputError(f"kit '{name}' not found under PDK_ROOT={pdk_root()}")
    return d


def klayout_tech(name=DEFAULT_KIT):
    return kit_dir(name) / "libs.tech" / "klayout" / "tech"


def ngspice_models(name=DEFAULT_KIT):
    return kit_dir(name) / "libs.tech" / "ngspice" / "models"


def ngspice_osdi(name=DEFAULT_KIT):
    return kit_dir(name) / "libs.tech" / "ngspice" / "osdi"


def xschemrc(name=DEFAULT_KIT):
    return kit_dir(name) / "libs.tech" / "xschem" / "xschemrc"


# The kit's files a step may need: name -> (what it is, its path in a kit); klayout_tech is a folder.
KIT_FILES = {
    "xschemrc": ("xschemrc", xschemrc),
    "run_drc": ("DRC runner", lambda kit: klayout_tech(kit) / "drc" / "run_drc.py"),
    "run_lvs": ("LVS runner", lambda kit: klayout_tech(kit) / "lvs" / "run_lvs.py"),
    "models": ("ngspice model library", lambda kit: ngspice_models(kit) / "cornerMOShv.lib"),
    "osdi": ("ngspice OSDI model", lambda kit: ngspice_osdi(kit) / "psp103.osdi"),
    "klayout_tech": ("KLayout technology folder", klayout_tech),
}


def need(*names, kit=DEFAULT_KIT):
    """The paths of the kit's files `names` (keys of KIT_FILES) that a step needs, in that order; one
    RacerInputError naming the first missing one and PDK_ROOT (an unknown kit or none under PDK_ROOT too)."""
    unknown = [n for n in names if n not in KIT_FILES]
    if unknown:
        raise ValueError(f"unknown kit file(s) {', '.join(unknown)} (known: {', '.join(KIT_FILES)})")
    out = []
    for n in names:
        what, where = KIT_FILES[n]
        p = where(kit)
        if not (p.is_dir() if n == "klayout_tech" else p.is_file()):
            raise RacerInputError(f"the kit's {what} {p} is missing (PDK_ROOT={pdk_root()})")
        out.append(p)
    return out


def tool_python():
    """The Python that runs the kit's run_drc.py and run_lvs.py, both: RACER's own, the one this runs in
    (.venv's from scripts/setup.sh, whose klayout module scripts/constraints.txt pins; both scripts need
    only it and the `klayout` binary on PATH). Not $PYTHON_EXE nor `python3` on PATH: they differ from
    machine to machine (Debian 13's python3 has no klayout module), and DRC and LVS would run under two
    Pythons."""
    return sys.executable


def tool_env(name=DEFAULT_KIT):
    """Environment for the kit's tools: PDK must name this kit (the machine sets sky130A)."""
    env = dict(os.environ)
    env["PDK"] = name
    env["PDK_ROOT"] = str(pdk_root())
    env.setdefault("OMP_NUM_THREADS", "1")
    return env


def spiceinit_text(name=DEFAULT_KIT):
    """The .spiceinit every ngspice run of RACER gets: one thread, the kit's model path and OSDI devices."""
    models, osdi = ngspice_models(name), ngspice_osdi(name)
    lines = [f"* written by racer (PDK={name}): one thread, the kit's model path and OSDI devices",
             "set num_threads=1", f"setcs sourcepath = ( $sourcepath {models} )"]
    lines += [f"osdi '{osdi / n}'" for n in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


# The device facts at every corner of the library, measured from the kit's models (racer.corners; make
# kit-corners writes it).
CORNER_TABLE = Path(__file__).with_name("kit_corners.json")


def corner_facts(name=DEFAULT_KIT, path=None):
    """{corner: {figure: value}} of the kit at every corner of the library (racer/kit_corners.json); one-line
    RacerInputError when the table is missing, is another kit's, lacks a corner or a figure, or was measured
    at a corner whose sections (MOS, cap, res), temperature or supply the library has since changed."""
    from .corners import FIGURES, library_corners
    check_kit(name)
    p = Path(path or CORNER_TABLE)
    redo = "run `make kit-corners` (python -m racer.corners --write)"
    try:
        table = json.loads(p.read_text())
        kit, got = table["header"]["kit"], table["corners"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise RacerInputError(f"the kit's corner table {p} cannot be read ({type(e).__name__}): {redo}") from None
    if kit != name:
        raise RacerInputError(f"the kit's corner table {p} is {kit}'s, not {name}'s: {redo}")
    out = {}
    for c in library_corners():
        t = got.get(c["name"])
        if not isinstance(t, dict):
            raise RacerInputError(f"the kit's corner table {p} lacks the library's corner {c['name']}: {redo}")
        was = (t.get("mos"), t.get("cap"), t.get("res"), t.get("temp_c"), t.get("vdd"))
        now = (c["mos"], c["cap"], c["res"], c["temp"], c["vdd"])
        if was != now:
            raise RacerInputError(f"the kit's corner table {p} is stale at {c['name']} (measured at {was}, the "
                                  f"library's is {now}): {redo}")
        missing = [k for k in FIGURES if not isinstance(t.get(k), (int, float))]
        if missing:
            raise RacerInputError(f"the kit's corner table {p} lacks {', '.join(missing)} at {c['name']}: {redo}")
        out[c["name"]] = {k: t[k] for k in FIGURES}
    return out
