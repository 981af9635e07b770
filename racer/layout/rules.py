"""Design rules of IHP SG13G2 that RACER's layout generator draws to, keyed by the kit's rule names.

Values in um (areas in um2), read off the kit's DRC documentation and rule values under
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc (docs/main_rules.md, docs/extra_rules.md,
rule_decks/sg13g2_tech_default.json). Only facts are taken from there, never code. `kit_mismatches()`
holds this table against the installed kit's JSON so a kit update that moves a value is caught.

Every cell of racer.layout asks this table by name (`R("M1.b")`); no rule number is typed in a cell.
"""
import json
from pathlib import Path

GRID = 0.005          # manufacturing grid, um

RULES = {
    # 5.1 NWell
    "NW.a": 0.62,      # min NWell width
    "NW.b": 0.62,      # min NWell space (same net)
    "NW.c1": 0.62,     # NWell enclosure of P+Activ inside ThickGateOx
    "NW.d1": 0.62,     # NWell space to external N+Activ inside ThickGateOx
    "NW.e1": 0.62,     # NWell enclosure of NWell tie (N+Activ) inside ThickGateOx
    "NW.f": 0.24,      # NWell space to substrate tie in P+Activ not inside ThickGateOx
    "NW.f1": 0.62,     # NWell space to substrate tie in P+Activ inside ThickGateOx
    # 5.5 Activ
    "Act.a": 0.15,     # min Activ width
    "Act.b": 0.21,     # min Activ space
    "Act.d": 0.122,    # min Activ area (um2)
    # 5.7 ThickGateOx
    "TGO.a": 0.27,     # ThickGateOx extension over Activ
    "TGO.b": 0.27,     # ThickGateOx space to Activ outside it
    "TGO.c": 0.34,     # ThickGateOx extension over GatPoly over Activ
    "TGO.e": 0.86,     # min ThickGateOx space
    "TGO.f": 0.86,     # min ThickGateOx width
    # 5.8 GatPoly
    "Gat.a": 0.13,
    "Gat.a3": 0.45,    # min channel length of a 3.3 V nFET
    "Gat.a4": 0.40,    # min channel length of a 3.3 V pFET
    "Gat.b": 0.18,     # min GatPoly space
    "Gat.b1": 0.25,    # min space between unrelated 3.3 V gates over Activ
    "Gat.c": 0.18,     # GatPoly end cap over Activ
    "Gat.d": 0.07,     # GatPoly space to Activ
    "Gat.e": 0.09,     # min GatPoly area (um2)
    # 5.10 pSD
    "pSD.a": 0.31,     # min pSD width
    "pSD.b": 0.31,     # min pSD space
    "pSD.c": 0.18,     # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,    # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,     # pSD space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,    # pSD space to N+Activ in NWell
    "pSD.i1": 0.40,    # pSD enclosure of a PFET gate inside ThickGateOx
    "pSD.j1": 0.40,    # pSD space to an NFET gate inside ThickGateOx
    "pSD.k": 0.25,     # min pSD area (um2)
    "pSD.n": 0.18,     # pSD enclosure of p-type poly resistors
    # EXTBlock and SalBlock (docs/extra_rules.md calls the EXTBlock rules EXT.a-c; the deck and the JSON EXTB)
    "EXTB.a": 0.31,    # min EXTBlock width
    "EXTB.b": 0.31,    # min EXTBlock space or notch
    "EXTB.c": 0.31,    # min EXTBlock space to pSD
    "Sal.a": 0.42,     # min SalBlock width
    "Sal.b": 0.42,     # min SalBlock space or notch
    "Sal.c": 0.20,     # SalBlock extension over Activ or GatPoly
    "Sal.d": 0.20,     # min SalBlock space to unrelated Activ or GatPoly
    "Sal.e": 0.20,     # min SalBlock space to Cont
    # 5.14 Cont
    "Cnt.a": 0.16,     # Cont width (min and max)
    "Cnt.b": 0.18,     # min Cont space
    "Cnt.c": 0.07,     # Activ enclosure of Cont
    "Cnt.d": 0.07,     # GatPoly enclosure of Cont
    "Cnt.e": 0.14,     # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,     # Cont on Activ space to GatPoly
    "Cnt.g1": 0.09,    # pSD space to Cont on nSD-Activ
    "Cnt.g2": 0.09,    # pSD overlap of Cont on pSD-Activ
    # 5.16/5.17 Metal1..Metal5
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.d": 0.09, "M1.e": 0.22,
    "M2.a": 0.20, "M2.b": 0.21, "M2.c1": 0.05, "M2.d": 0.144, "M2.e": 0.24,
    "M3.a": 0.20, "M3.b": 0.21, "M3.c1": 0.05, "M3.d": 0.144, "M3.e": 0.24,
    "M4.a": 0.20, "M4.b": 0.21, "M4.c1": 0.05, "M4.d": 0.144, "M4.e": 0.24,
    "M5.a": 0.20, "M5.b": 0.21, "M5.c1": 0.05, "M5.d": 0.144, "M5.e": 0.24,
    # 5.19/5.20 Via1..Via4
    "V1.a": 0.19, "V1.b": 0.22, "V1.c1": 0.05,
    "V2.a": 0.19, "V2.b": 0.22, "V2.c1": 0.05,
    "V3.a": 0.19, "V3.b": 0.22, "V3.c1": 0.05,
    "V4.a": 0.19, "V4.b": 0.22, "V4.c1": 0.05,
    # 5.21 TopVia1, 5.22 TopMetal1
    "TV1.a": 0.42,     # TopVia1 width (min and max)
    "TV1.b": 0.42,     # min TopVia1 space
    "TV1.c": 0.10,     # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,     # TopMetal1 enclosure of TopVia1
    "TM1.a": 1.64,     # min TopMetal1 width
    "TM1.b": 1.64,     # min TopMetal1 space
    # 5.24 TopVia2, 5.25 TopMetal2
    "TV2.a": 0.90, "TV2.b": 1.06, "TV2.c": 0.50, "TV2.d": 0.50,
    "TM2.a": 2.00, "TM2.b": 2.00,
    # 6.11 MIM
    "MIM.a": 1.14,     # min MIM width
    "MIM.b": 0.60,     # min MIM space
    "MIM.c": 0.60,     # Metal5 enclosure of MIM
    "MIM.d": 0.36,     # MIM enclosure of TopVia1
    "MIM.e": 0.60,     # TopMetal1 space to MIM
    "MIM.f": 1.30,     # min MIM area per device (um2)
    "MIM.g": 5625.0,   # max MIM area per device (um2)
    # rppd, the p+ poly resistor (docs/extra_rules.md; Rppd.d is in the deck and the JSON, not the doc)
    "Rppd.a": 0.50,    # min GatPoly width (the resistor's w)
    "Rppd.b": 0.18,    # pSD enclosure of GatPoly
    "Rppd.c": 0.20,    # SalBlock space to Cont, min and max (the head's contacts sit exactly there)
    "Rppd.d": 0.18,    # EXTBlock enclosure of GatPoly
    "Rppd.e": 0.50,    # min SalBlock length (the resistor's l)
    # 7.2 latch-up
    "LU.a": 20.0,      # max distance of P+Activ in NWell to an NWell tie
    "LU.b": 20.0,      # max distance of N+Activ in PWell to a substrate tie
    "LU.d1": 6.0,      # max extension of a substrate tie's Activ beyond Cont
    # 7.3 slits
    "Slt.c.M5": 30.0,  # max Metal5 width without a slit (MIM area excluded)
}

# Kit JSON key of a rule name: "M2.b" -> "Mn_b", "V3.c" -> "Vn_c", "MIM.c" -> "Mim_c", others "X.y" -> "X_y".
_KIT_PREFIX = {"M2": "Mn", "M3": "Mn", "M4": "Mn", "M5": "Mn", "V2": "Vn", "V3": "Vn", "V4": "Vn", "MIM": "Mim"}


def R(name):
    """Value of rule `name` in um (or um2). KeyError names the missing rule."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"rule '{name}' is not in racer.layout.rules.RULES") from None


def kit_key(name):
    head, _, tail = name.partition(".")
    return f"{_KIT_PREFIX.get(head, head)}_{tail.replace('.', '_')}"


def kit_mismatches(kit_json=None):
    """Rules whose value differs from the installed kit's rule_decks/sg13g2_tech_default.json.

    Returns a list of (rule, ours, kit); rules the JSON does not carry are skipped."""
    if kit_json is None:
        from .. import kit as kitmod
        kit_json = kitmod.klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    values = json.loads(Path(kit_json).read_text())["drc_rules"]
    out = []
    for name, ours in RULES.items():
        key = kit_key(name)
        if key not in values:
            continue
        try:
            theirs = float(values[key])
        except (TypeError, ValueError):
            continue
        if abs(theirs - ours) > 1e-9:
            out.append((name, ours, theirs))
    return out
