* figures kept across runs live in the const plot (every tran makes a plot of its own)
setplot const
let a_v0 = 0
let a_v2 = 0
let a_v3 = 0
let a_w3 = 0
let b_v0 = 0
let b_v2 = 0
let b_v3 = 0
let b_w3 = 0
{plates_hold}
* --- V_os = 0: V_x - V_th at the end of reset, of the hold and of the DAC step
alter @estep[gain] = {dac_step}
tran {tstep} {tstop}
let vxd = v(vx) - v(vth)
meas tran x0 find vxd at={t1}
meas tran x2 find vxd at={t3}
meas tran x3 find vxd at={t4}
let a_v0 = x0
let a_v2 = x2
let a_v3 = x3
destroy all
let a_delta = (a_v3 - a_v2) / {dac_step}
let a_cal = -a_v2 / a_delta
alter @estep[gain] = a_cal
tran {tstep} {tstop}
let vxd = v(vx) - v(vth)
meas tran x3 find vxd at={t4}
let a_w3 = x3
destroy all
* --- the planted V_os
alter vos dc = {vos}
alter @estep[gain] = {dac_step}
tran {tstep} {tstop}
let vxd = v(vx) - v(vth)
meas tran x0 find vxd at={t1}
meas tran x2 find vxd at={t3}
meas tran x3 find vxd at={t4}
let b_v0 = x0
let b_v2 = x2
let b_v3 = x3
destroy all
let b_delta = (b_v3 - b_v2) / {dac_step}
let b_cal = -b_v2 / b_delta
alter @estep[gain] = b_cal
tran {tstep} {tstop}
let vxd = v(vx) - v(vth)
meas tran x3 find vxd at={t4}
let b_w3 = x3
destroy all
* the calibration's change per volt of V_os against C_total / C_C
let eq6_vos_ratio = (b_cal - a_cal) / {vos} / {ctot_over_cc}
print a_v0 a_v2 a_v3 a_w3 b_v0 b_v2 b_v3 b_w3 > meas.txt
print a_cal b_cal eq6_vos_ratio >> meas.txt
