* each unit's capacitance and C_total: V_x driven with 1 V AC, the plates held by the DAC (an AC analysis computes
* its own operating point; keepopinfo keeps that operating point as a plot of its own, read below: one operating
* point a run)
option keepopinfo
alter vxh acmag=1
ac lin 1 {ac_freq} {ac_freq}
{cap_prints}
let c_total = -imag(i(vxh)) / (2 * pi * {ac_freq})
print c_total >> meas.txt
setplot op1
show c : capacitance > fingerprint.txt
* the string's taps (T1..T255; VREFN, VCM and VREFP are the pins) and the units' plates at mid-scale
{tap_prints}
{plate_prints}
* the string's current at mid-scale (the charge per conversion's second: racer_dac/dac_vrefp_charge)
let i_refp_op = -i(vrefp)
print i_refp_op >> meas.txt
