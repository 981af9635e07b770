* figures kept across runs live in the const plot (every tran makes a plot of its own)
setplot const
let c_code = 0
let m_code = 0
let code = 0
let bit = 0
let trial = 0
let preset = 0
* --- calibration cycle: no plate moves, the DAC at V_cm in step 1; the SAR keeps a bit while V_x
* stays below the comparator's threshold
{plates_hold}
alter vpreset dc = preset
let code = 0
let bit = {bits} - 1
while bit >= 0
  let trial = code + 2^bit
  alter @estep[gain] = (trial - {sar_half}) * {lsb} - preset
  tran {tstep} {tstop} 0 {sar_tmax}
  let vxd = v(vx) - v(vth)
  meas tran x3 find vxd at={t4}
  echo sar cal trial $&trial vx-vth $&x3
  if x3 < 0
    let code = trial
  end
  let bit = bit - 1
  destroy all
end
let c_code = code
let v_cal = (c_code - {sar_half}) * {lsb}
* --- measurement cycle: the DAC at V_cm in step 1, the plates switch, the SAR reads V_DAC
{plates_move}
let code = 0
let bit = {bits} - 1
while bit >= 0
  let trial = code + 2^bit
  alter @estep[gain] = (trial - {sar_half}) * {lsb} - preset
  tran {tstep} {tstop} 0 {sar_tmax}
  let vxd = v(vx) - v(vth)
  meas tran x3 find vxd at={t4}
  echo sar meas trial $&trial vx-vth $&x3
  if x3 < 0
    let code = trial
  end
  let bit = bit - 1
  destroy all
end
let m_code = code
let v_meas = (m_code - {sar_half}) * {lsb}
* the calibration subtracted digitally (unless a fault turns it off); eq. (8) with the sizing's C_C/C_S
let reading = v_meas - {cal_on} * v_cal
let ratio_read = reading / {g_vref} * {cc_over_cs}
let eq8_ratio = ratio_read / {hand_eq8}
let eq9_error_bar = (ratio_read - {hand_eq8}) / {eq9_bar}
print c_code m_code > meas.txt
print v_cal v_meas reading ratio_read eq8_ratio eq9_error_bar >> meas.txt
