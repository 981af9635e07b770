{header}

* Dice of the drawn pair: {dice_count} copies of C_S and C_R as the view's netlist draws them (the DUT's
* elements between PS and VX and between PR and VX: its cmim units and, extracted, their wiring), each
* copy's V_x (dK) held by its own source VDK; with the Monte Carlo sections every cmim unit draws its
* own mismatch. The DUT of the header (the corner, supplies and C_P every bench shares) is held as in
* the ac bench and not measured: no fingerprint, the dice are not the sample's die.
{pair_source}
{dice_instances}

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
