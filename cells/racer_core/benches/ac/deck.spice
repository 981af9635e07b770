{header}

* AC measurement of each cap, independent of the transients: all switches open (controls low),
* VX held at V_cm by an ideal source, every plate on an ideal source at V_cm; the measures drive
* PS, then PR, then VDAC with 1 V AC and read C from the current into VXH, then drive VX for C_total.
VXH vx 0 dc {v_cm} ac 0
VPS ps 0 dc {v_cm} ac 1
VPR pr 0 dc {v_cm} ac 0
VDAC vdac 0 dc {v_cm} ac 0
VFB vfb 0 {v_cm}
VS3 s3 0 0
VS1P s1p 0 0
VS1M s1m 0 0
VS1N s1n 0 0
VS2P s2p 0 0
VS2M s2m 0 0
VS2N s2n 0 0

.control
set numdgt=12
{mc}
{measures}
.endc
.end
