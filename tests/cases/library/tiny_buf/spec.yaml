# tiny_buf: a test cell (tests/cases/library): two tiny_inv instances in series and a cmim load on Y.
cell: tiny_buf
brief: racer-1
process:
  kit: ihp-sg13g2
  mos: [sg13_hv_nmos, sg13_hv_pmos]
  capacitor: cap_cmim
  supply_v: 3.3

# Pins, in this order in every .subckt of the cell.
pins:
  - {name: A,   dir: i,  role: "input"}
  - {name: Y,   dir: o,  role: "output, A through two inverters, loaded by a cmim to VSS"}
  - {name: VDD, dir: io, role: "3.3 V supply (both inverters)"}
  - {name: VSS, dir: io, role: "ground and substrate (both inverters; the cmim bottom plate)"}

layout_rules: {}       # no guard ring: a plain substrate tie strip

rows:
  - id: drc_kit
    kind: check
    name: kit DRC violations (full deck, extra rules, no density)
    limit: {max: 0}
    unit: count
    views: [layout]
    measured_by: racer drc
    reason: "the kit's full deck: zero errors."
  - id: drc_own
    kind: check
    name: RACER layout-rule violations (none for this cell)
    limit: {max: 0}
    unit: count
    views: [layout]
    measured_by: racer drc
    reason: "RACER's own layout rules: zero violations."
  - id: lvs
    kind: check
    name: LVS against the xschem netlist (all circuits match, no port error)
    limit: {min: 1, max: 1}
    unit: pass
    views: [layout]
    measured_by: racer lvs
    reason: "match with pins and device sizes, each inverter as a circuit of its own (hierarchy)."
  - id: pex
    kind: check
    name: extracted netlist loads and simulates in ngspice
    limit: {min: 1, max: 1}
    unit: pass
    views: [extracted]
    measured_by: racer pex
    reason: "the extracted netlist must simulate."

planted_faults:
  open_between_inverters: {check: lvs, test: tests/test_hierarchy.py::test_open_between_inverters_fails_lvs}
