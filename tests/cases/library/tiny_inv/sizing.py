"""tiny_inv's sizing: fixed sizes, the kit's minimums (a test cell: nothing to size for)."""
TCL_PREFIX = "tinv_"


def size(budget, sized, facts):
    """Both devices at the kit's minimum width and their kind's minimum length, one finger each."""
    w = facts["hv_w_min"]
    devices = {"mn": {"w": w, "l": facts["hv_nmos_l_min"], "ng": 1},
               "mp": {"w": w, "l": facts["hv_pmos_l_min"], "ng": 1}}
    return {"devices": devices, "figures": {"w_min": w}, "feedback": {}}


def sized_figures(result, budget):
    w = result["figures"]["w_min"]
    return {"w_min": {"value": w, "unit": "m", "set_by": "kit", "margin": None,
                      "reason": "the kit's minimum hv MOS width: a test cell with nothing to drive"}}


def hand_analysis(result, budget):
    d = result["devices"]
    return ["## tiny_inv (test cell)", "",
            f"Fixed sizes: nmos {d['mn']['w'] * 1e6:g}/{d['mn']['l'] * 1e6:g} um, "
            f"pmos {d['mp']['w'] * 1e6:g}/{d['mp']['l'] * 1e6:g} um (the kit's minimums)."]
