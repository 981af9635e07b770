{header}

* Measurement cycle (Kung, Lee, Howe II, steps 1 and 2): as the calibration cycle, S3 closed on
* VFB = V_cm, S1 on VREFP, S2 on VCM, DAC at V_cm; S3 opens at the end of phase 0; at the end of
* phase 1 C_R's plate (PR, S1) goes VREFP -> VCM and C_S's plate (PS, S2) VCM -> VREFP, break before
* make; the DAC steps at the end of phase 2. Phases of t_phase: 0 reset, 1 S3 open, 2 plates, 3 DAC.
VFB vfb 0 {v_cm}
VS3 s3 0 pwl(0 {vdd} {t1} {vdd} {t1e} 0)
VS1P s1p 0 pwl(0 {vdd} {t2} {vdd} {t2e} 0)
VS1M s1m 0 pwl(0 0 {t2e} 0 {t2ee} {vdd})
VS1N s1n 0 0
VS2P s2p 0 pwl(0 0 {t2e} 0 {t2ee} {vdd})
VS2M s2m 0 pwl(0 {vdd} {t2} {vdd} {t2e} 0)
VS2N s2n 0 0
* the DAC: V_cm + gain x a unit step (gain = DAC sign x dac_step; the null run alters it)
VUSTEP ustep 0 pwl(0 0 {t3} 0 {t3e} 1)
EDAC vdac vcm ustep 0 {dac_gain}

.control
set numdgt=12
{mc}
{measures}
.endc
.end
