{header}

* The transfer. One operating point with MID high (mid-scale; the code pins low) gives every tap of the
* string and the units' plates; the code pins of every other code route each unit to a tap, which
* figures.py reads off the netlist (switch-level: every MOS a switch on its gate's level); V_x at a code is
* the charge balance of the units' plate levels through their capacitances (each by an AC current, V_x
* driven, the plates held by the DAC) over C_total (the same AC, all else on an AC ground).
VMID mid 0 {vdd}
{code_low}
VXH vx 0 dc {v_cm} ac 0

* a start for the operating point: the levels the switches decide at mid-scale (figures.py's Router), no more
{nodesets}

.control
set numdgt=12
{mc}
{measures}
.endc
.end
