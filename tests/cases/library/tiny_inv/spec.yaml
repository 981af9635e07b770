# tiny_inv: a test cell (tests/cases/library): one hv inverter, the child that tiny_buf places twice.
cell: tiny_inv
brief: racer-1
process:
  kit: ihp-sg13g2
  mos: [sg13_hv_nmos, sg13_hv_pmos]
  supply_v: 3.3

# Pins, in this order in every .subckt of the cell.
pins:
  - {name: A,   dir: i,  role: "input"}
  - {name: Y,   dir: o,  role: "output, not A"}
  - {name: VDD, dir: io, role: "3.3 V supply (the pmos bulk: an n+ NWell tie)"}
  - {name: VSS, dir: io, role: "ground and substrate (a p+ substrate tie)"}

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
    reason: "match with pins and device sizes."
  - id: pex
    kind: check
    name: extracted netlist loads and simulates in ngspice
    limit: {min: 1, max: 1}
    unit: pass
    views: [extracted]
    measured_by: racer pex
    reason: "the extracted netlist must simulate."
