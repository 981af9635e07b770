{header}

* Measurement cycle (Kung, Lee, Howe II, steps 1 and 2) with the sizing's switching sequence (Table IV,
* sizes.json sequence; the paper's ground is V_cm): S3 closed on VFB = V_cm, the plates at their step-1
* levels (PR by S1P/S1M/S1N on VREFP/VCM/VREFN, PS by S2x), DAC at V_cm; S3 opens at the end of phase 0;
* at the end of phase 1 the plates go to their step-2 levels, break before make; the DAC steps at the
* end of phase 2. Phases of t_phase: 0 reset, 1 S3 open, 2 plates, 3 DAC step. Sequence {sequence}.
VFB vfb 0 {v_cm}
VS3 s3 0 pwl(0 {vdd} {t1} {vdd} {t1e} 0)
VS1P s1p 0 pwl(0 {s1p_1} {t2} {s1p_1} {t2e} {s1p_m} {t2ee} {s1p_2})
VS1M s1m 0 pwl(0 {s1m_1} {t2} {s1m_1} {t2e} {s1m_m} {t2ee} {s1m_2})
VS1N s1n 0 pwl(0 {s1n_1} {t2} {s1n_1} {t2e} {s1n_m} {t2ee} {s1n_2})
VS2P s2p 0 pwl(0 {s2p_1} {t2} {s2p_1} {t2e} {s2p_m} {t2ee} {s2p_2})
VS2M s2m 0 pwl(0 {s2m_1} {t2} {s2m_1} {t2e} {s2m_m} {t2ee} {s2m_2})
VS2N s2n 0 pwl(0 {s2n_1} {t2} {s2n_1} {t2e} {s2n_m} {t2ee} {s2n_2})
* the DAC: V_cm + gain x a unit step (gain = DAC sign x dac_step; the null run alters it)
VUSTEP ustep 0 pwl(0 0 {t3} 0 {t3e} 1)
EDAC vdac vcm ustep 0 {dac_gain}

.control
set numdgt=12
{mc}
{measures}
.endc
.end
