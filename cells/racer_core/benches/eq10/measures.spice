* figures kept across runs live in the const plot (every analysis makes a plot of its own)
setplot const
let vx_noise = 0
let q_noise = 0
* V_x's noise, integrated over the band (onoise_total, in the analysis' integrated plot)
noise v(vx) vfb dec {noise_ppd} {noise_fmin} {noise_fmax}
let vx_noise = onoise_total
destroy all
* the frozen charge's, referred to V_x
noise v(q) vfb dec {noise_ppd} {noise_fmin} {noise_fmax}
let q_noise = onoise_total
destroy all
let eq10_vx_noise = vx_noise / {hand_ktc}
let eq10_frozen_noise = q_noise / {hand_ktc}
print vx_noise q_noise eq10_vx_noise eq10_frozen_noise > meas.txt
