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

# Conditions of its one bench (benches/step): an input step, the output must follow through both inverters.
conditions:
  v_cm: vdd/2
  v_ref: vdd/2
  edge: 1e-9            # s, the input's edges
  t_half: 20e-9         # s, A low, then A high, this long each
  reltol: 1e-4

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
  - id: follows
    kind: check
    name: Y follows A through both inverters (low after A low, high after A high)
    limit: {min: 1, max: 1}
    unit: pass
    views: [schematic, extracted]
    corners: all
    bench: [step]
    measured_by: racer sim
    reason: "a buffer: the second inverter undoes the first; the step bench reads Y at the end of each half."
  - id: y_delay
    kind: stretch
    name: A's rise to Y's rise at mid-supply, the load on Y
    unit: s
    views: [schematic, extracted]
    corners: all
    bench: [step]
    measured_by: racer sim
  - id: pex
    kind: check
    name: extracted netlist loads and simulates in ngspice
    limit: {min: 1, max: 1}
    unit: pass
    views: [extracted]
    measured_by: racer pex
    reason: "the extracted netlist must simulate."

planted_faults:
  open_between_inverters: {check: lvs, steps: [layout], test: tests/test_hierarchy.py::test_open_between_inverters_fails_lvs}
