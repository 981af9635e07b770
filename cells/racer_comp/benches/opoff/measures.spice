op
show c : capacitance > fingerprint.txt
let v_az = v(vx) - v(vcm)
print v_az > meas.txt
