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
* --- measurement cycle: the negative of V_DAC_cal preset on C_C in step 1 (unless a fault turns the
* calibration off), the plates switch, the SAR reads V_DAC_meas
{plates_move}
let preset = -{cal_on} * v_cal
alter vpreset dc = preset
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
* V_DAC_meas against g V_ref (C_R - C_S) / C_C, in LSB
let eq7_meas_error = (v_meas - {hand_eq1}) / {lsb}
print c_code m_code > meas.txt
print v_cal v_meas eq7_meas_error >> meas.txt
