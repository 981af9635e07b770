option reltol={settle_reltol} trtol={settle_trtol} abstol={settle_abstol}
tran {settle_tstep} {settle_tstop}
show c : capacitance > fingerprint.txt
let ex = v(vx) - v(vcm)
{settle_meas}
meas tran q_vrefp integ i(vrefp) from=0 to={t_charge}
meas tran i_vrefp_0 find i(vrefp) at={t_quiet}
meas tran x_reset find ex at={t_quiet}
let q_refp = -q_vrefp
let i_refp = -i_vrefp_0
print q_refp i_refp x_reset >> meas.txt
