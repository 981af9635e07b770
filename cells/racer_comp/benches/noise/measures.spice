op
show c : capacitance > fingerprint.txt
noise v(vx) vnin dec {noise_ppd} {noise_fmin} {noise_fmax}
setplot noise2
let frozen = onoise_total
print frozen > meas.txt
* what a reading sees of it: the difference of two samples one conversion (t_cal) apart, per sample: the
* density weighted by 2 sin^2(pi f t_cal) (0 at DC, 1 on average above 1 / t_cal), integrated over frequency
* (integ: trapezoids on the analysis' own points); above f_cal = 1 / (2 t_cal), where the log-spaced points
* no longer follow the weight's ripple, its mean (1)
setplot noise1
let fr = real(frequency)
let wcal = 2 * sin(pi * fr * {t_cal})^2 * (fr lt {f_cal}) + (fr ge {f_cal})
let scal = integ(onoise_spectrum^2 * wcal)
let frozen_cal = sqrt(scal[length(scal) - 1])
print frozen_cal >> meas.txt
alter vs3 dc=0
noise v(vfb) vnin dec {noise_ppd} {noise_fmin} {noise_fmax}
setplot noise4
let vfb_noise = onoise_total
print vfb_noise >> meas.txt
setplot noise3
let fr = real(frequency)
let wcal = 2 * sin(pi * fr * {t_cal})^2 * (fr lt {f_cal}) + (fr ge {f_cal})
let scal = integ(onoise_spectrum^2 * wcal)
let vfb_noise_cal = sqrt(scal[length(scal) - 1])
print vfb_noise_cal >> meas.txt
