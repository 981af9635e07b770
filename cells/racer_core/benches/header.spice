* {cell} bench {bench}, corner {corner}, view {view}{sample_note}
* written by {tool} from cells/{cell}/benches/{bench}/deck.spice; do not edit
.lib cornerMOShv.lib {mos_section}
.lib cornerCAP.lib {cap_section}
.lib cornerRES.lib {res_section}
.include dut.spice
.temp {temp}
.options reltol={reltol}

* supply and references: ideal sources; VSS is node 0
VDD vdd 0 {vdd}
VCM vcm 0 {v_cm}
VREFP vrefp 0 {v_refp}
VREFN vrefn 0 {v_refn}

* C_P: the sensor's parasitic, outside the block: a fixed capacitor (sizes.json inputs.c_p), which
* does not follow the cap corner; the only ideal capacitor of the benches, and not part of the cell
CP vx 0 {c_p}
* the device under test ({netlist})
XDUT {dut_nodes} {cell}
