{header}

* eq. (5): the closed-loop calibration. The preamp (an ideal VCVS until racer_comp, with a planted input
* offset V_os) drives VFB: with S3 closed it holds V_x at its threshold V_th = V_cm + V_os; S3 opens and
* injects Q_S3; no plate moves (the plates hold their step-1 levels of sequence {sequence}: C_R {lr1},
* C_S {ls1}); the DAC code steps. V_DAC_cal (by linear solve, back to V_th, then a run there) against
* -Q_S3 / C_C, Q_S3 the charge through S3's V_x terminals (dut.spice: a 0 V source in series with them)
* from S3's opening to the DAC step, C_C the sizing's; once with V_os = 0 and once with the planted
* V_os: the closed loop cancels it. Phases of t_phase: 0 reset, 1 S3 open, 2 hold, 3 the DAC code steps.
VOS vth vcm dc 0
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
* (ustep rises at the end of phase 2), and the DAC's output V_cm + sign x dcode on C_C's plate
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
