tran {tstep} {tstop}
show c : capacitance > fingerprint.txt
* V_x - V_cm at the end of each phase: reset, S3 open, hold, DAC step
let vxd = v(vx) - v(vcm)
meas tran v0 find vxd at={t1}
meas tran v1 find vxd at={t2}
meas tran v2 find vxd at={t3}
meas tran v3 find vxd at={t4}
print v0 v1 v2 v3 > meas.txt
* the null by linear solve (the readout's arithmetic, in DAC volts), then a run with the DAC there
let delta = (v3 - v2) / {dac_step}
let vnull = -(v2 - v0) / delta
print vnull >> meas.txt
let gnull = {dac_sign} * vnull
alter @edac[gain] = gnull
tran {tstep} {tstop}
let vxd = v(vx) - v(vcm)
meas tran w0 find vxd at={t1}
meas tran w3 find vxd at={t4}
print w0 w3 >> meas.txt
