* {cell} bench {bench}, corner {corner}, view {view}{sample_note}
* written by {tool} from cells/{cell}/benches/{bench}/deck.spice; do not edit
.lib cornerMOShv.lib {mos_section}
.lib cornerCAP.lib {cap_section}
.lib cornerRES.lib {res_section}
.include dut.spice
.temp {temp}
.options reltol={reltol}

* supply, references and bias: ideal sources of the bench; VSS is node 0
VDD vdd 0 {vdd}
VCM vcm 0 {v_cm}
VREFP vrefp 0 {v_refp}
VREFN vrefn 0 {v_refn}
IBIAS vdd ibias {ibias}

* C_P: the sensor's parasitic, a fixed bench capacitor (sizes.json inputs.c_p)
CP vx 0 {c_p}
* the comparator under test ({netlist}): VX VCM VFB AZ CLK DOUT IBIAS VDD VSS
XDUT {dut_nodes} {cell}
* its output stage, an SR latch that holds the last decision while CLK is low, starts in one of its two
* states, DOUT high: the operating point, found by gmin stepping, can sit on the SR latch's balance point
* (both sides half on, 0.4 mA through them), which a transient leaves when its own numerical noise says.
* The threshold moves with the state held, by as much either way (its loads on the first stage differ):
* +-0.8 uV at tt, +-1.7 uV at ss_hot for sensor small_on_5p
.ic v({latch_state_net})={vdd}
* racer_core around it, the same view ({racer_core_source}); its VFB is node vfbc, joined to the
* comparator's VFB by the bench's 0 V source VZ (the loop bench injects there)
XCORE {racer_core_nodes} racer_core
RDANGLE vfb_open 0 {r_dangle}
* the plates at the step-1 levels of the sizing's switching sequence {sequence} (Table IV)
VS1P s1p 0 {s1p_1}
VS1M s1m 0 {s1m_1}
VS1N s1n 0 {s1n_1}
VS2P s2p 0 {s2p_1}
VS2M s2m 0 {s2m_1}
VS2N s2n 0 {s2n_1}
