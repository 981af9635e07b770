{header}

* The settling. V_x floats on its capacitors as in the readout between two resets (a resistor to V_cm, r_vx, only
* sets its DC level). The code pins play one conversion as the SAR plays it: MID high through the
* reset (the operating point: mid-scale), the plate step (MID low, the code pins at mid-scale), then one trial a
* bit, MSB first, towards the reading's code (mid-scale plus the sizing's reading); then three more bits: mid - 1,
* mid (the mid-scale carry) and mid + 1 (one LSB). Each segment lasts one bit time; V_x is read at the sizing's
* settling time into it (t_settle) and at its end.
VMID mid 0 {mid_pwl}
{code_pwl}
RVX vx vcm {r_vx}

* a start for the operating point: the levels the switches decide at mid-scale (figures.py's Router), no more
{nodesets}

.control
set numdgt=12
{mc}
{measures}
.endc
.end
