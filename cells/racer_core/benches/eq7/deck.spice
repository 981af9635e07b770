{header}

* eq. (7): the measurement after the calibration, in the closed loop (the preamp, an ideal VCVS until
* racer_comp, with a planted input offset V_os, drives VFB; S3 closes the loop). A SAR of {bits} bits on
* the ideal DAC (code c: V_cm + (c - {sar_half}) lsb_v), one tran per trial, the comparator deciding on
* V_x - V_th at the end of the trial (V_th = V_cm + V_os), finds V_DAC_cal (calibration cycle: the plates
* hold their step-1 levels); its negative is preset on C_C in the measurement cycle (sequence {sequence}
* of Table IV, g = {g}: C_R's plate {lr1} -> {lr2}, C_S's plate {ls1} -> {ls2}), whose SAR reads V_DAC_meas,
* against g V_ref (C_R - C_S) / C_C +- 4 dV. Phases of t_phase: 0 reset (S3 closed), 1 S3 open, 2 the
* plates switch (measurement cycle), 3 the DAC at the trial code.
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
