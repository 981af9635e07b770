* {cell} bench {bench}, corner {corner}, view {view}{sample_note}
* written by {tool} from the test library's {cell}/benches/{bench}/deck.spice; do not edit
.lib cornerMOShv.lib {mos_section}
.lib cornerCAP.lib {cap_section}
.lib cornerRES.lib {res_section}
.include dut.spice
.temp {temp}
.options reltol={reltol}

* supply: an ideal source of the bench; VSS is node 0
VDD vdd 0 {vdd}
* the device under test ({netlist})
XDUT {dut_nodes} {cell}
