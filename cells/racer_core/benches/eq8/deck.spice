{header}

* eq. (8), (9): the ratio dC/C_S the readout reports. Closed loop as eq7 (the preamp, an ideal VCVS until
* racer_comp, with a planted V_os, drives VFB). A SAR of {bits} bits on the ideal DAC (code c: V_cm +
* (c - {sar_half}) lsb_v), one tran per trial, reads the calibration cycle (plates hold) and the
* measurement cycle (sequence {sequence} of Table IV, g = {g}: C_R's plate {lr1} -> {lr2}, C_S's plate
* {ls1} -> {ls2}), the DAC at V_cm in step 1 of both; the calibration is subtracted digitally and
* dC/C_S = V_DAC / (g V_ref) x (C_C/C_S)_sizing (eq. 8), against the drawn (C_R - C_S)/C_S, inside the
* eq. (9) bar +- 4 dV / (|g| V_ref) x C_C/C_S. Phases of t_phase: 0 reset (S3 closed), 1 S3 open,
* 2 the plates switch (measurement cycle), 3 the DAC at the trial code.
VOS vth vcm dc {vos}
* the preamp: gain, one pole (R, C), output clamped to V_cm +- swing; S3 closes the loop onto VX
EPRE pa vcm vth vx {pre_gain}
RPRE pa pint {pre_r}
CPRE pint vcm {pre_c}
BPRE vfb 0 v = v(vcm) + {pre_swing} * tanh((v(pint) - v(vcm)) / {pre_swing})
VS3 s3 0 pwl(0 {vdd} {t1} {vdd} {t1e} 0)
VS1P s1p 0 {s1p_hold}
VS1M s1m 0 {s1m_hold}
VS1N s1n 0 {s1n_hold}
VS2P s2p 0 {s2p_hold}
VS2M s2m 0 {s2m_hold}
VS2N s2n 0 {s2n_hold}
* the DAC, an ideal source until the DAC issue: the readout's code voltage dcode = preset + step x ustep
* (ustep rises at the end of phase 2: the SAR's trial code), and the DAC's output V_cm + sign x dcode
VUSTEP ustep 0 pwl(0 0 {t3} 0 {t3e} 1)
VPRESET dpre 0 dc 0
ESTEP dcode dpre ustep 0 0
EDAC vdac vcm dcode 0 {dac_sign}

.control
set numdgt=12
{mc}
{measures}
{verdict}
.endc
.end
