* figures kept across runs live in the const plot (every tran makes a plot of its own)
setplot const
let c_v0 = 0
let c_v2 = 0
let c_v3 = 0
let c_w0 = 0
let c_w3 = 0
let m_v0 = 0
let m_v2 = 0
let m_v3 = 0
let m_w0 = 0
let m_w3 = 0
* --- calibration cycle: no plate moves; V_x - V_cm at the end of reset, of phase 2 and of the DAC step
{plates_hold}
alter @estep[gain] = {dac_step}
tran {tstep} {tstop}
let vxd = v(vx) - v(vcm)
meas tran x0 find vxd at={t1}
meas tran x2 find vxd at={t3}
meas tran x3 find vxd at={t4}
let c_v0 = x0
let c_v2 = x2
let c_v3 = x3
destroy all
let c_delta = (c_v3 - c_v2) / {dac_step}
let c_null = -(c_v2 - c_v0) / c_delta
* the run at the calibration null
alter @estep[gain] = c_null
tran {tstep} {tstop}
let vxd = v(vx) - v(vcm)
meas tran x0 find vxd at={t1}
meas tran x3 find vxd at={t4}
let c_w0 = x0
let c_w3 = x3
destroy all
* --- measurement cycle: the plates switch at the end of phase 1
{plates_move}
alter @estep[gain] = {dac_step}
tran {tstep} {tstop}
let vxd = v(vx) - v(vcm)
meas tran x0 find vxd at={t1}
meas tran x2 find vxd at={t3}
meas tran x3 find vxd at={t4}
let m_v0 = x0
let m_v2 = x2
let m_v3 = x3
destroy all
let m_delta = (m_v3 - m_v2) / {dac_step}
let m_null = -(m_v2 - m_v0) / m_delta
* the run at the measurement null
alter @estep[gain] = m_null
tran {tstep} {tstop}
let vxd = v(vx) - v(vcm)
meas tran x0 find vxd at={t1}
meas tran x3 find vxd at={t4}
let m_w0 = x0
let m_w3 = x3
destroy all
* the reading (the calibration's null subtracted unless a fault turns it off) against the hand figure
let reading = m_null - {cal_on} * c_null
let eq1_null_ratio = reading / {hand_eq1}
print c_v0 c_v2 c_v3 c_w0 c_w3 m_v0 m_v2 m_v3 m_w0 m_w3 > meas.txt
print c_null m_null reading eq1_null_ratio >> meas.txt
