"""tiny_buf's sizing: its one device, the cmim load, at the smallest square that RACER's cmim unit
draws (the kit's MIM minimums, and a TopVia1 pad at least TopMetal1's width). The inverters are
tiny_inv's (sized before it)."""
import math

from racer.layout.rules import R

TCL_PREFIX = "tbuf_"
GRID2 = 10e-9           # m: a cmim side is an even number of 5 nm grid steps (the unit stays centred)


def size(budget, sized, facts):
    side = max(facts["cmim_w_min"], math.sqrt(facts["cmim_area_min"]), R("TM1.a") * 1e-6)
    side = math.ceil(round(side / GRID2, 6)) * GRID2
    c = facts["cmim_ca"] * side * side + facts["cmim_cp"] * 2 * (side + side)
    devices = {"cl": {"w": side, "l": side, "c": c, "n": 1}}
    figures = {"c_load": c, "inverters": 2 if "tiny_inv" in sized else 0}
    return {"devices": devices, "figures": figures, "feedback": {}}


def sized_figures(result, budget):
    c = result["figures"]["c_load"]
    return {"c_load": {"value": c, "unit": "F", "set_by": "kit", "margin": None,
                       "reason": "the smallest square cmim RACER's unit draws"}}


def hand_analysis(result, budget):
    d = result["devices"]["cl"]
    return ["## tiny_buf (test cell)", "",
            f"Load: one cmim {d['w'] * 1e6:g} x {d['l'] * 1e6:g} um, {d['c'] * 1e15:.2f} fF by the kit's "
            "area and perimeter figures; two tiny_inv in series drive it."]
