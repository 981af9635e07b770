{header}

* eq. (6): the open-loop calibration. S3 resets V_x to a V_cm source (VFB); the comparator's offset is a
* known source: it decides on V_x against V_th = V_cm + V_os. S3 opens; no plate moves (the plates hold
* their step-1 levels of sequence {sequence}: C_R {lr1}, C_S {ls1}); the DAC code steps. V_DAC_cal (by
* linear solve, V_x to V_th, then a run there) with V_os = 0 and with the planted V_os: their difference
* over V_os against C_total / C_C. Phases of t_phase: 0 reset, 1 S3 open, 2 hold, 3 the DAC code steps.
VFB vfb 0 {v_cm}
VOS vth vcm dc 0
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
