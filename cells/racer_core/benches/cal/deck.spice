{header}

* Calibration cycle (Kung, Lee, Howe III-B): S3 closed on VFB = V_cm (the ideal preamp), the plates at
* the step-1 levels of the sizing's switching sequence (Table IV; sequence {sequence}), DAC at V_cm; S3
* opens at the end of phase 0; no plate moves; the DAC steps at the end of phase 2. Phases of t_phase:
* 0 reset, 1 S3 open, 2 hold, 3 DAC step.
VFB vfb 0 {v_cm}
VS3 s3 0 pwl(0 {vdd} {t1} {vdd} {t1e} 0)
VS1P s1p 0 {s1p_1}
VS1M s1m 0 {s1m_1}
VS1N s1n 0 {s1n_1}
VS2P s2p 0 {s2p_1}
VS2M s2m 0 {s2m_1}
VS2N s2n 0 {s2n_1}
* the DAC: V_cm + gain x a unit step (gain = DAC sign x dac_step; the null run alters it)
VUSTEP ustep 0 pwl(0 0 {t3} 0 {t3e} 1)
EDAC vdac vcm ustep 0 {dac_gain}

.control
set numdgt=12
{mc}
{measures}
.endc
.end
