* C = Im(I(VXH)) / (2 pi f): the current a 1 V AC plate pushes into the held VX
ac lin 1 {ac_freq} {ac_freq}
show c : capacitance > fingerprint.txt
let c_s = imag(i(vxh)) / (2 * pi * {ac_freq})
print c_s > meas.txt
alter vps acmag=0
alter vpr acmag=1
ac lin 1 {ac_freq} {ac_freq}
let c_r = imag(i(vxh)) / (2 * pi * {ac_freq})
print c_r >> meas.txt
alter vpr acmag=0
alter vdac acmag=1
ac lin 1 {ac_freq} {ac_freq}
let c_c = imag(i(vxh)) / (2 * pi * {ac_freq})
print c_c >> meas.txt
* C_total: VX driven, every other node on an AC ground (the state while the DAC steps, S3 open)
alter vdac acmag=0
alter vxh acmag=1
ac lin 1 {ac_freq} {ac_freq}
let c_total = -imag(i(vxh)) / (2 * pi * {ac_freq})
print c_total >> meas.txt
