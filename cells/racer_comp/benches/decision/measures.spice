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
* run 2: the preset and the levels at the measured delta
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
meas tran x2 find ex at={t_r2m}
meas tran x3 find ex at={t_r3m}
meas tran x4 find ex at={t_r4m}
meas tran x5 find ex at={t_r5m}
meas tran y2 find ex at={t_e2}
meas tran y3 find ex at={t_e3}
meas tran y4 find ex at={t_e4}
meas tran y5 find ex at={t_e5}
print x2 x3 x4 x5 y2 y3 y4 y5 >> meas.txt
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
