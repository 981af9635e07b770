{header}

* The loop S3 closes, in the time domain (AZ high, CLK low throughout).
* Run 1: a small disturbance: the DAC steps by step_dac at t_kick; V_x jumps by delta x step_dac and
* the loop pulls it back with its closed-loop time constant (and overshoots by what its margin allows).
* Runs 2, 3: a V_ref-sized start: V_x held at V_cm - V_ref (then V_cm + V_ref) by an ideal bench switch
* until S3 closes at t_close; the loop must settle it within the reset time.
* the comparator's VCM pin (vcmd) on the bench's V_cm
VNIN vcmd vcm dc 0
VZ vfbc {vz_to} dc 0
VS3 s3 0 pwl(0 0 {t_close} 0 {t_close_e} {vdd})
VAZ az 0 {vdd}
VCLK clk 0 0
EKICK vdac vcm kick 0 1
* the kick: a step of step_dac at t_kick (a planted fault, dac_settles_slowly: an exponential)
VK kick 0 {kick_wave}
VSTART vst 0 dc {v_start}
SSTART vx vst sst 0 racer_hold
VSST sst 0 pwl(0 1 {t_close_e} 1 {t_release} 0)
.model racer_hold sw {hold_switch}

.control
set numdgt=10
{mc}
{measures}
.endc
.end
