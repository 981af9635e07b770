{header}

* The preamp's offset without auto-zero, a DC figure: the operating point with S3 closed (the loop puts
* V_x on the preamp's own threshold), AZ high (the storages' far plates on V_cm), CLK low (the latch in
* reset) and the DAC at V_cm: V_x - V_cm.
* the comparator's VCM pin (vcmd) on the bench's V_cm
VNIN vcmd vcm dc 0
VZ vfbc {vz_to} dc 0
VS3 s3 0 {vdd}
VAZ az 0 {vdd}
VCLK clk 0 0
VDACS vdac vcm dc 0

.control
set numdgt=10
{mc}
{measures}
.endc
.end
