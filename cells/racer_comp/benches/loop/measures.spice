op
show c : capacitance > fingerprint.txt
let vx_op = v(vx) - v(vcm)
print vx_op > meas.txt
* voltage injection: T_v = -v(vfb) / v(vfbc)
alter vz acmag=1
ac dec {ac_ppd} {loop_fdc} {noise_fmax}
let tv = -v(vfb) / v(vfbc)
* current injection: T_i = i(VZ) / (1 - i(VZ)), the current into the comparator's side over the core's
alter vz acmag=0
alter iz acmag=1
ac dec {ac_ppd} {loop_fdc} {noise_fmax}
let ia = i(vz)
let ti = ia / (1 - ia)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = {half_turn} * cph(t) / pi
meas ac a0_db find tdb at={loop_fdc}
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
let pm = {half_turn} + ph_ugf
print a0_db ugf pm >> meas.txt
