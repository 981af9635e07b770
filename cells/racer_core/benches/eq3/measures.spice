* figures kept across runs live in the const plot (every tran makes a plot of its own)
setplot const
let s_v0 = 0
let s_v2 = 0
let s_v3 = 0
let s_w0 = 0
let s_w3 = 0
let p_v0 = 0
let p_v3 = 0
let n_v0 = 0
let n_v3 = 0
{plates_move}
* the null by linear solve: V_x - V_cm at the end of reset, of phase 2 and of the DAC step
alter @estep[gain] = {dac_step}
tran {tstep} {tstop}
let vxd = v(vx) - v(vcm)
meas tran x0 find vxd at={t1}
meas tran x2 find vxd at={t3}
meas tran x3 find vxd at={t4}
let s_v0 = x0
let s_v2 = x2
let s_v3 = x3
destroy all
let s_delta = (s_v3 - s_v2) / {dac_step}
let s_null = -(s_v2 - s_v0) / s_delta
* the run at the null
alter @estep[gain] = s_null
tran {tstep} {tstop}
let vxd = v(vx) - v(vcm)
meas tran x0 find vxd at={t1}
meas tran x3 find vxd at={t4}
let s_w0 = x0
let s_w3 = x3
destroy all
* the DAC half an LSB above the null
alter @estep[gain] = s_null + {half_lsb}
tran {tstep} {tstop}
let vxd = v(vx) - v(vcm)
meas tran x0 find vxd at={t1}
meas tran x3 find vxd at={t4}
let p_v0 = x0
let p_v3 = x3
destroy all
* the DAC half an LSB below the null
alter @estep[gain] = s_null - {half_lsb}
tran {tstep} {tstop}
let vxd = v(vx) - v(vcm)
meas tran x0 find vxd at={t1}
meas tran x3 find vxd at={t4}
let n_v0 = x0
let n_v3 = x3
destroy all
* the V_x error of +-1/2 LSB (half the difference of the two) against delta lsb_v / 2
let eq3_vx_ratio = ((p_v3 - p_v0) - (n_v3 - n_v0)) / 2 / {hand_eq3}
print s_v0 s_v2 s_v3 s_w0 s_w3 p_v0 p_v3 n_v0 n_v3 > meas.txt
print s_null eq3_vx_ratio >> meas.txt
