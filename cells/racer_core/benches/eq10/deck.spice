{header}

* eq. (10): kT/C. The state just before S3 opens: S3 closed on VFB = V_cm (an ideal source, the noise
* analysis' input), the plates on their step-1 levels of sequence {sequence} (C_R {lr1}, C_S {ls1}), the
* DAC at V_cm. `.noise` of V_x, integrated over the band, against sqrt(kT / C_total); and of the charge
* that S3 freezes on V_x when it opens, referred to V_x: q_x / C_total = V_x - (C_R V_PR + C_S V_PS) /
* C_total (C_C's plate is on the ideal DAC), read by a noiseless probe (BQ, a bench element).
VFB vfb 0 dc {v_cm} ac 1
VS3 s3 0 {vdd}
VS1P s1p 0 {s1p_hold}
VS1M s1m 0 {s1m_hold}
VS1N s1n 0 {s1n_hold}
VS2P s2p 0 {s2p_hold}
VS2M s2m 0 {s2m_hold}
VS2N s2n 0 {s2n_hold}
* the DAC, an ideal source until the DAC issue, at V_cm
VPRESET dcode 0 dc 0
EDAC vdac vcm dcode 0 {dac_sign}
* the frozen-charge probe, with the sizing's C_R / C_total and C_S / C_total
BQ q 0 v = v(vx) - {k_r} * v(pr) - {k_s} * v(ps)

.control
set numdgt=12
{mc}
{measures}
{verdict}
.endc
.end
