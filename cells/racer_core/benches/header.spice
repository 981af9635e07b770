* {cell} bench {bench}, corner {corner}, view {view}{sample_note}
* written by racer sim from cells/{cell}/benches/{bench}/deck.spice; do not edit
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

* C_P: a cmim of the family (sizes.json bench.c_p) between VX and VSS
XCP vx 0 cap_cmim w={cp_w} l={cp_l}
* the device under test ({netlist})
XDUT {dut_nodes} {cell}
