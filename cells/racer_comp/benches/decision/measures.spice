* run 1: V_x at AZ's fall, after S3 opens, and its step on a small probe of the DAC at bit 1 before CLK rises (the
* levels off): delta as the comparator sees it near its threshold, and the preset
alter @epre[gain]={probe}
alter @estep[gain]=0
tran {tran_step} {t_stop1}
show c : capacitance > fingerprint.txt
let ex = v(vx) - v(vcm)
meas tran v_az find ex at={t_az}
meas tran v_open find ex at={t_b1}
meas tran v_probe find ex at={t_r1m}
let delta_loaded = (v_probe - v_open) / {probe}
let pre = -(v_open - v_az) / delta_loaded
let gain2 = {delta_sized} / delta_loaded
print v_az v_open v_probe delta_loaded pre > meas.txt
meas tran i_q avg i(vdd) from={t_iq0} to={t_iq1}
print i_q >> meas.txt
* run 2: the preset and the levels at the measured delta; a sixth bit without a DAC step closes bit 5
alter @epre[gain]=pre
alter @estep[gain]=gain2
tran {tran_step} {t_stop}
let ex = v(vx) - v(vcm)
meas tran d1 find v(dout) at={t_e1}
meas tran d2 find v(dout) at={t_e2}
meas tran d3 find v(dout) at={t_e3}
meas tran d4 find v(dout) at={t_e4}
meas tran d5 find v(dout) at={t_e5}
print d1 d2 d3 d4 d5 >> meas.txt
* V_x just before CLK rises in each bit (x6: bit 6, no DAC step), and its drift over the quiet stretch
* (the second half of the bit V_x rests after S3 opens: no clock, no DAC step; S3's junction leakage)
meas tran x1 find ex at={t_r1m}
meas tran x2 find ex at={t_r2m}
meas tran x3 find ex at={t_r3m}
meas tran x4 find ex at={t_r4m}
meas tran x5 find ex at={t_r5m}
meas tran x6 find ex at={t_r6m}
meas tran q0 find ex at={t_q0}
meas tran q1 find ex at={t_q1}
let drift = (q1 - q0) / {t_quiet}
print x1 x2 x3 x4 x5 x6 q0 q1 drift >> meas.txt
* each bit's latch events: the peak of |V_x - x_k| (drift removed) from CLK's rise to the end of its fall,
* where the next bit's DAC step starts; and after bit 5's fall, where no DAC step follows, the kick's tail
let w = abs(ex - x1 - drift * (time - {t_r1m}))
meas tran p1 max w from={t_rise1} to={t_b2}
let w = abs(ex - x2 - drift * (time - {t_r2m}))
meas tran p2 max w from={t_rise2} to={t_b3}
let w = abs(ex - x3 - drift * (time - {t_r3m}))
meas tran p3 max w from={t_rise3} to={t_b4}
let w = abs(ex - x4 - drift * (time - {t_r4m}))
meas tran p4 max w from={t_rise4} to={t_b5}
let w = abs(ex - x5 - drift * (time - {t_r5m}))
meas tran p5 max w from={t_rise5} to={t_b6}
meas tran tail5 max w from={t_b6} to={t_r6m}
print p1 p2 p3 p4 p5 tail5 >> meas.txt
meas tran c2 when v(dout)={v_half} td={t_rise2} cross=1
meas tran c3 when v(dout)={v_half} td={t_rise3} cross=1
meas tran c4 when v(dout)={v_half} td={t_rise4} cross=1
meas tran c5 when v(dout)={v_half} td={t_rise5} cross=1
let td2 = c2 - {t_rise2}
let td3 = c3 - {t_rise3}
let td4 = c4 - {t_rise4}
let td5 = c5 - {t_rise5}
print td2 td3 td4 td5 >> meas.txt
meas tran i_bit avg i(vdd) from={t_b2} to={t_b3}
print i_bit >> meas.txt
* run 3: run 2 without the latch events (CLK held low; the same DAC steps and leakage): V_x just before
* each of run 2's CLK rises, what V_x would be there without them
alter @vclk[pulse] = {clk_held_low}
tran {tran_step} {t_stop}
let ex = v(vx) - v(vcm)
meas tran r1 find ex at={t_r1m}
meas tran r2 find ex at={t_r2m}
meas tran r3 find ex at={t_r3m}
meas tran r4 find ex at={t_r4m}
meas tran r5 find ex at={t_r5m}
meas tran r6 find ex at={t_r6m}
print r1 r2 r3 r4 r5 r6 >> meas.txt
