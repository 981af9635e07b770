# Benches of racer_core

`racer sim --cell racer_core` renders each bench into its own run folder
`build/racer_core/sim/<bench>_<corner>_<view>[_<sample>]/` (or under `$RACER_BUILD`) and runs ngspice
there, one thread per run, all runs in parallel. Every number in a deck comes from `../spec.yaml`
(conditions, Monte Carlo), the library's corners (`cells/library.yaml`) or `sizes.json`; the
templates hold none. `figures.py` names the benches and their measures and turns them into rows.

| folder | what it does | measures |
|---|---|---|
| `header.spice` | corner libraries, temperature, reltol, ideal supply and references, C_P (VX to VSS), the DUT; every run's `.spiceinit` (one thread, kit models, OSDI) is racer.kit's | - |
| `cal/` | calibration cycle: S3 closed on VFB = V_cm (ideal preamp), S1 on VREFP, S2 on VCM, DAC at V_cm; S3 opens; no plate moves; the DAC steps by `dac_step`; then a second run with the DAC at the null | V_x at the end of each phase; the S3 injection; delta; the calibration null; the residual at the null |
| `meas/` | measurement cycle (steps 1 and 2): as `cal/`, but after S3 opens C_R's plate goes VREFP to VCM and C_S's plate VCM to VREFP (break before make), then the DAC step; a second run at the null | as `cal/` |
| `ac/` | each cap from an AC current at `ac_freq`, all switches open: VX held by an ideal source; PS, then PR, then VDAC driven with 1 V AC; then VX driven for C_total (S3 open, as while the DAC steps) | C_S, C_R, C_C, C_total |
| `dice/` | Monte Carlo only: 100 copies of the drawn pair (the netlist's elements between PS and VX and between PR and VX: its cmim units, extracted also their wiring; no switches), each copy's V_x held by its own source, each unit its own draw; PS, then PR, driven with 1 V AC; the header's DUT held as in `ac/` and not read | each copy's C_S and C_R |

Each bench folder holds `deck.spice` (the deck template: bench sources and the `.control` script)
and `measures.spice` (the `meas` lines and what is printed to `meas.txt`). Placeholders are
`{name}` (Python `str.format`); the values are filled in by `racer/benches.py` and `figures.py`.

Differences are measured as `v(vx)-v(vcm)` (meas keeps about 7 digits). The DAC is an ideal VCVS
`EDAC` (V_cm + gain x a unit step), so the run at the null only alters its gain. In a Monte Carlo
run every bench of one sample calls `setseed <seed + sample>` then `mc_source` and prints
`fingerprint.txt` (every capacitor's value): `racer sim` checks that the three benches of a sample
drew the same circuit. The `dice` run draws its own copies of the pair, not the sample's die, and prints
no fingerprint (figures.py OWN_DRAW).

`figures.py` turns the measures into the spec rows:

- delta = (V_x(DAC step) - V_x(V_cm)) / dac_step; null = -(V_x(V_cm) - V_x(reset)) / delta (the
  linear solve; V_x is linear in V_DAC, the run at the null confirms it to ~1e-5 LSB at tt);
- reading = null(meas) - null(cal) (eq. 5-7, calibration subtracted digitally);
- eq1_error = (reading - V_ref (C_R - C_S) / C_C) / (2 V_ref / 2^bits), caps from `ac/` (the equation);
- gain_error = (reading / V_ref (C_C/C_S)_sizing) / ((C_R - C_S) / C_S)_ac - 1 (the conversion's gain);
- reading_error = (reading C_C,sizing / V_ref - (C_R - C_S)_asked) / (2 C_C,sizing / 2^bits) (the
  reading against the request); dc_drawn_error = ((C_R - C_S) / C_S)_ac C_S,asked - (C_R - C_S)_asked;
- delta_error = delta / (C_C / C_total) - 1; s3_injection = V_x(S3 open) - V_x(reset) in `cal/`,
  s3_injection_c = s3_injection x C_total / V_ref;
- Monte Carlo: the reading error against each sample's own C_R - C_S, its mean and sigma; the sigma of
  the drawn pair's C_R - C_S; and, counted over the `dice` runs' copies (2000 in the short form), the share
  of dice whose own (C_R - C_S) / C_S misses 3 % +- a tenth (a ratio that is not a number counts as a miss).

C_P is the sensor's parasitic, outside the cell: the benches drive it as a fixed capacitor
(`inputs.c_p` of sizes.json), the only ideal capacitor of a bench; it does not follow the cap corner.

Faults (`--fault`): `c_c_halved` comments out half of the C_C cmim units (or halves `m=`) in the
run's copy of the netlist (`dut.spice`); `dac_sign` drives the DAC with the sign opposite to what
the readout assumes (EDAC gain negated); `s3_wide_nocal` multiplies the W of the MOS between VX and
VFB by 4 and leaves the calibration unsubtracted; `cs_unit_mis_sized` draws one C_S unit 5 % wider.
Run folders then end in `_<fault>`, records go to
`results/sim_<view>_<corner>_<fault>.json` with `used.fault` set (racer spec leaves them out).

## Equation benches (`racer bench`)

`racer bench --cell racer_core [--eq eq1,eq7] [--corner tt|all|a,b] [--view schematic|extracted]
[--write-only] [--jobs N] [--fault NAME]` renders one bench per equation of the paper into
`build/racer_core/bench/<eq>_<corner>_<view>[_<fault>]/` (deck.spice, dut.spice, .spiceinit, and
limits.txt: the rows, their hand figures, limits and reasons), runs them side by side (one thread
each), recomputes every row from `meas.txt`, judges it with the spec and writes
`results/bench_<view>_<corner>.json`. `cd` into a folder and `ngspice -b deck.spice` reruns a bench
by hand; its control script prints the measures to `meas.txt` and a line
`racer bench: <row> = <value> PASS|FAIL, limit ...` per row. Each bench uses the sizing's switching
sequence (sizes.json `sequence`: Table IV levels of C_R's and C_S's plates in step 1 and step 2, g
on eq. 1); by default each runs at the corners its rows name in `../spec.yaml`. `equations.py`
says what each bench measures and how it becomes a row (racer sim's `figures.py` is not used here).

| folder | what it does | rows |
|---|---|---|
| `eq1/` | calibration cycle (no plate moves) and measurement cycle (the plates switch): each null by linear solve from two DAC codes, then a run at the null; reading = difference | `eq1_null_ratio`: reading / g V_ref (C_R - C_S)_drawn / C_C |
| `eq3/` | the null (linear solve), then the DAC at the null +- 1/2 LSB | `eq3_vx_ratio`: the V_x error / (delta lsb_v / 2) |
| `eq4/` | after step 2 the DAC steps by +dac_step (and -dac_step) | `eq4_delta_ratio`: V_x step / DAC step / (C_C / C_total) |
| `eq5/` | closed loop: the preamp (VCVS, one pole, clamped output; a planted input offset V_os) drives VFB; S3 opens, no plate moves; V_DAC_cal by linear solve back to V_th = V_cm + V_os, with V_os = 0 and the sizing's `options.vos` | `eq5_cal_ratio`: V_DAC_cal / (-Q_S3 / C_C), Q_S3 the charge through S3's V_x terminals from its opening to the DAC step (eq5's `dut.spice`: a 0 V source in series with them, its current integrated on a capacitor by a CCCS), C_C the sizing's; `eq5_vos_gain`: dV_DAC_cal / dV_os (hand 0) |
| `eq6/` | open loop: VFB a V_cm source, the comparator's threshold V_cm + V_os; V_DAC_cal with V_os = 0 and `options.vos` | `eq6_vos_ratio`: dV_DAC_cal / dV_os / (C_total / C_C) |
| `eq7/` | closed loop as eq5; a SAR of `bits` bits in the `.control` loop (`alter`, one `tran` per trial; the comparator decides on V_x - V_th) reads V_DAC_cal, its negative is preset on C_C, a second SAR reads V_DAC_meas | `eq7_meas_error`: (V_DAC_meas - g V_ref (C_R - C_S)_drawn / C_C) / lsb_v, limit +-4 dV |
| `eq8/` | as eq7, the DAC at V_cm in step 1 of both cycles, the calibration subtracted digitally; eq. (8) with the sizing's C_C/C_S | `eq8_ratio`: dC/C_S read / drawn; `eq9_error_bar`: its error / the eq. (9) bar |
| `eq10/` | `.noise` with S3 closed (the state before it opens), 1 kHz - 1 THz; V_x, and the frozen charge q_x / C_total through a noiseless probe (BQ) | `eq10_vx_noise`, `eq10_frozen_noise`: rms / sqrt(kT / C_total) |

Stand-ins, printed beside each row: the DAC (an ideal source, `VPRESET` + `ESTEP` x a unit step, then
`EDAC` = V_cm + sign x code, until the DAC issue); VFB (an ideal V_cm source, or in eq5, eq7, eq8 the
preamp: `EPRE` gain, `RPRE`/`CPRE` its pole, `BPRE` the clamp, until racer_comp); the comparator
(the control script's decision on V_x - V_th). Their numbers (gain, bandwidth, noise band, the
default V_os) are named once, with their reasons, in `equations.py`. Plate controls are declared as
`pwl` sources and set per cycle by `alter @vs1p[pwl] = [...]` (hold: step-1 level throughout; move:
step 1 -> step 2 at the end of phase 1, break before make). Figures kept across `tran` runs are
vectors of the `const` plot (made there with `setplot const`; `destroy all` frees each run's plot).
Faults (`--fault`, as racer sim's): `c_c_halved`, `cs_unit_mis_sized` edit the run's netlist copy;
`dac_sign` negates EDAC; `s3_wide_nocal` widens S3 by 4 and applies no calibration (no subtraction in
eq1/eq8, no preset in eq7); records go to `results/bench_<view>_<corner>_<fault>.json`.
