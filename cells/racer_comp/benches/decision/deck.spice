{header}

* Decisions after the reset. AZ falls t_az_lead before S3 opens (the stored threshold is V_x's reset
* level); S3 opens at t_open and V_x rests one bit time (the plates' step in the readout); then five bits of t_bit, the DAC stepping at each bit's start and CLK
* high for the bit's last part. The DAC: V_cm + VPRE (a preset that puts V_x back on its level at
* AZ's fall from bit 1 on, as the calibration's preset does) + ESTEP x the bit levels (DAC volts at the sizing's delta:
* -big, +res, -res, +res/2, -res/2 at V_x), and a sixth bit without a DAC step whose CLK rise ends the run
* (V_x just before it is what bit 5's latch events leave). Run 1 measures delta with a small probe (EPRE
* alone); run 2 sets the preset and scales ESTEP by delta_sized / delta_measured; run 3 repeats run 2
* with CLK held low: V_x without the latch events, the reference of what they leave.
* the comparator's VCM pin (vcmd) on the bench's V_cm
VNIN vcmd vcm dc 0
VZ vfbc {vz_to} dc 0
VS3 s3 0 pwl(0 {vdd} {t_open} {vdd} {t_open_e} 0)
VAZ az 0 pwl(0 {vdd} {t_az} {vdd} {t_az_e} 0)
VCLK clk 0 {clk_pulse}
EPRE vdac vd1 upre 0 0
VUP upre 0 pwl(0 0 {t_b1} 0 {t_b1e} 1)
ESTEP vd1 vcm ustep 0 1
VU ustep 0 pwl(0 0 {t_b1} 0 {t_b1e} {u1} {t_b2} {u1} {t_b2e} {u2} {t_b3} {u2} {t_b3e} {u3}
+ {t_b4} {u3} {t_b4e} {u4} {t_b5} {u4} {t_b5e} {u5})

.control
set numdgt=10
{mc}
{measures}
.endc
.end
