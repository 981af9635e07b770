* run 1: the small disturbance (the start switch released at once, the DAC kicks at t_kick)
alter vstart dc={v_cm}
tran {step_tstep} {t_stop_s}
show c : capacitance > fingerprint.txt
let ex = v(vx) - v(vcm)
meas tran e_before find ex at={t_kick}
meas tran e_peak max ex from={t_kick} to={t_kick_end}
let dev = (ex - e_before) / (e_peak - e_before)
meas tran t_a when dev={tau_from} fall=1 td={t_kick}
meas tran t_b when dev={tau_to} fall=1 td={t_kick}
meas tran under min dev from={t_kick} to={t_stop_m}
let tau_step = t_b - t_a
let overshoot = -under
print tau_step overshoot e_peak e_before > meas.txt
* runs 2, 3: from V_cm - V_ref and from V_cm + V_ref
alter @ekick[gain]=0
alter vstart dc={v_refn}
tran {tran_step} {t_stop_s}
let ex = v(vx) - v(vcm)
meas tran e_final find ex at={t_stop_m}
let err = abs(ex - e_final)
meas tran t_lo when err={settle_band} cross=LAST
let settle_lo = t_lo - {t_close}
print settle_lo e_final >> meas.txt
* the settling's linear tail, from tail_bands settling bands down to one: tail_bands' log of the closed
* loop's time constants (the loop's time constant a second way: loop_tau_ratio's second measurement)
meas tran t_lo_tail when err={tail_band} cross=LAST
let tail_lo = t_lo - t_lo_tail
print tail_lo >> meas.txt
alter vstart dc={v_refp}
tran {tran_step} {t_stop_s}
let ex = v(vx) - v(vcm)
meas tran e_final2 find ex at={t_stop_m}
let err = abs(ex - e_final2)
meas tran t_hi when err={settle_band} cross=LAST
let settle_hi = t_hi - {t_close}
print settle_hi e_final2 >> meas.txt
