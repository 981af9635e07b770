* {cell} bench {bench}, corner {corner}, view {view}{sample_note}
* written by {tool} from cells/{cell}/benches/{bench}/deck.spice; do not edit
.lib cornerMOShv.lib {mos_section}
.lib cornerCAP.lib {cap_section}
.lib cornerRES.lib {res_section}
.include dut.spice
.temp {temp}
.options reltol={reltol}
* KLU: the DAC's 1600 devices solve an operating point in 1.7 s of one core with it, 14.9 s with ngspice's default
* sparse solver (the same figures within 2 nV and 1e-9 of the caps); a settle transient about 20 % faster
.options klu

* supply and references: ideal sources of the bench; VSS is node 0
VDD vdd 0 {vdd}
VCM vcm 0 {v_cm}
VREFP vrefp 0 {v_refp}
VREFN vrefn 0 {v_refn}

* the DAC under test ({netlist}): D11..D0 MID VREFP VCM VREFN U0..U15 VDD VSS
XDUT {dut_nodes} {cell}

* V_x as the readout has it: C_C's 16 units (cmim of the sizing's unit, C_C / 16: racer_core's array will hold
* them, issue 20; here kit devices of the bench), each fed from its DAC output through a 0 V source that reads
* its AC current; C_S and C_R as racer_core's units on plates held at V_cm; C_P, the sensor's fixed capacitor
{cc_units}
{cs_cr_units}
CP vx 0 {c_p}
VPS ps 0 {v_cm}
VPR pr 0 {v_cm}
