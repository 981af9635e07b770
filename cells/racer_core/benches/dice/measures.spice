* each copy's C_S, then its C_R: C = Im(I(VDk)) / (2 pi f), the current a 1 V AC plate pushes into
* the copy's held V_x (printed before the next analysis replaces the plot)
ac lin 1 {ac_freq} {ac_freq}
{dice_s}
alter vps acmag=0
alter vpr acmag=1
ac lin 1 {ac_freq} {ac_freq}
{dice_r}
