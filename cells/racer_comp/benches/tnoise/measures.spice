* the preamp's input-referred density at f_white (S3 open): the transient source's density
op
show c : capacitance > fingerprint.txt
noise v(vfb) vnin lin 1 {f_white} {f_white}
setplot noise1
let s_in = inoise_spectrum
print s_in > meas.txt
* white sources of one-sided density S from trrandom steps of ts: sigma = sqrt(S / (2 ts))
let g_in = s_in / sqrt(2 * {ts})
let g_s3 = {g_s3}
print g_in g_s3 >> meas.txt
alter vgnin dc = g_in
alter vgs3 dc = g_s3
setseed {noise_seed}
option reltol={noise_reltol}
tran {ts} {t_stop_n}
let ex = v(vx) - v(vcm)
{sample_meas}
{sample_print}
