* figures kept across runs live in the const plot (every tran makes a plot of its own)
setplot const
let a_v0 = 0
let a_v1 = 0
let a_v2 = 0
let a_v3 = 0
let a_w3 = 0
let a_q1 = 0
let a_q2 = 0
let b_v0 = 0
let b_v1 = 0
let b_v2 = 0
let b_v3 = 0
let b_w3 = 0
let b_q1 = 0
let b_q2 = 0
{plates_hold}
* --- V_os = 0: V_x - V_th at the end of reset, of S3 open, of the hold and of the DAC step
alter @estep[gain] = {dac_step}
tran {tstep} {tstop}
let vxd = v(vx) - v(vth)
meas tran x0 find vxd at={t1}
meas tran x1 find vxd at={t2}
meas tran x2 find vxd at={t3}
meas tran x3 find vxd at={t4}
* Q_S3: the charge through S3's V_x terminals (the ammeter's integrator), from its opening to the end of
* phase 1 and to the DAC step
let qs3 = v({q_s3_node}) * {q_s3_c}
meas tran q0 find qs3 at={t1}
meas tran qe1 find qs3 at={t2}
meas tran qe2 find qs3 at={t3}
let q1 = qe1 - q0
let q2 = qe2 - q0
let a_v0 = x0
let a_v1 = x1
let a_v2 = x2
let a_v3 = x3
let a_q1 = q1
let a_q2 = q2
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
meas tran x1 find vxd at={t2}
meas tran x2 find vxd at={t3}
meas tran x3 find vxd at={t4}
let qs3 = v({q_s3_node}) * {q_s3_c}
meas tran q0 find qs3 at={t1}
meas tran qe1 find qs3 at={t2}
meas tran qe2 find qs3 at={t3}
let q1 = qe1 - q0
let q2 = qe2 - q0
let b_v0 = x0
let b_v1 = x1
let b_v2 = x2
let b_v3 = x3
let b_q1 = q1
let b_q2 = q2
destroy all
let b_delta = (b_v3 - b_v2) / {dac_step}
let b_cal = -b_v2 / b_delta
alter @estep[gain] = b_cal
tran {tstep} {tstop}
let vxd = v(vx) - v(vth)
meas tran x3 find vxd at={t4}
let b_w3 = x3
destroy all
* V_DAC_cal against -Q_S3 / C_C (Q_S3 by the ammeter, C_C the sizing's), and its change per V_os
let eq5_cal_ratio = b_cal / (-b_q2 / {c_c})
let eq5_vos_gain = (b_cal - a_cal) / {vos}
print a_v0 a_v1 a_v2 a_v3 a_w3 b_v0 b_v1 b_v2 b_v3 b_w3 > meas.txt
print a_q1 a_q2 b_q1 b_q2 >> meas.txt
print a_cal b_cal eq5_cal_ratio eq5_vos_gain >> meas.txt
