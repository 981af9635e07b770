* figures kept across runs live in the const plot (every tran makes a plot of its own)
setplot const
let u_v2 = 0
let u_v3 = 0
let d_v2 = 0
let d_v3 = 0
{plates_move}
* V_x - V_cm before and after the DAC step up
alter @estep[gain] = {dac_step}
tran {tstep} {tstop}
let vxd = v(vx) - v(vcm)
meas tran x2 find vxd at={t3}
meas tran x3 find vxd at={t4}
let u_v2 = x2
let u_v3 = x3
destroy all
* and down
alter @estep[gain] = {minus_dac_step}
tran {tstep} {tstop}
let vxd = v(vx) - v(vcm)
meas tran x2 find vxd at={t3}
meas tran x3 find vxd at={t4}
let d_v2 = x2
let d_v3 = x3
destroy all
let eq4_delta_ratio = (u_v3 - u_v2) / {dac_step} / {hand_delta}
print u_v2 u_v3 d_v2 d_v3 > meas.txt
print eq4_delta_ratio >> meas.txt
