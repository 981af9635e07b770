{header}

* The noise frozen on V_x, sampled in the time domain: S3 closes for t_reset (at most noise_reset) and opens for t_hold, over
* and over; V_x is sampled at the end of each open phase. ngspice's transient has no device noise, so
* the bench adds two sources (fixed seed, trrandom): S3's channel noise (a current 4kT/R_on across S3,
* gated by its control; R_on the sizing's) and the preamp's input-referred noise (a voltage in series
* with its VCM input, its density from the .noise run of this deck at the same corner).
VNIN vcmd vn1 dc 0 ac 1
* (plus a planted fault's ripple, tnoise_vcm_ripple: 0 otherwise)
BNIN vn1 vcm v = v(nu2) * v(gnin) + {vcm_ripple}
VGNIN gnin 0 dc 0
VNU2 nu2 0 dc 0 trrandom(2 {ts} {ts_delay} 1 0)
BS3N vx vfbc i = v(nu1) * v(gs3) * v(s3) / {vdd}
VGS3 gs3 0 dc 0
VNU1 nu1 0 dc 0 trrandom(2 {ts} {ts_delay} 1 0)
VZ vfbc {vz_to} dc 0
* S3 open at DC (the .noise run: the preamp open, V_x held at DC by RDC, 1 GOhm: open above 200 Hz, its noise under 1 nV/rtHz at V_x)
RDC vfbc vx {r_dc}
VS3 s3 0 pulse(0 {vdd} {t_hold} {edge} {edge} {t_on} {t_cycle})
VAZ az 0 {vdd}
VCLK clk 0 0
VDAC vdac 0 {v_cm}

.control
set numdgt=10
{mc}
{measures}
.endc
.end
