{header}

* eq. (1): the DAC voltage that brings V_x back after step 2 (the null), against g V_ref (C_R - C_S) / C_C.
* Switching sequence {sequence} of Table IV (g = {g}): C_R's plate {lr1} -> {lr2}, C_S's plate {ls1} -> {ls2}.
* Phases of t_phase: 0 reset (S3 closed on VFB = V_cm), 1 S3 open, 2 the plates switch (measurement
* cycle; the calibration cycle holds them), 3 the DAC code steps. Each null by linear solve from the
* DAC at V_cm and at V_cm + dac_step, then a run with the DAC at the null; the calibration cycle's
* null (S3's injection) is subtracted from the measurement cycle's (eq. 5-7, digital subtraction).
VFB vfb 0 {v_cm}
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
