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

Each bench folder holds `deck.spice` (the deck template: bench sources and the `.control` script)
and `measures.spice` (the `meas` lines and what is printed to `meas.txt`). Placeholders are
`{name}` (Python `str.format`); the values are filled in by `racer/benches.py` and `figures.py`.

Differences are measured as `v(vx)-v(vcm)` (meas keeps about 7 digits). The DAC is an ideal VCVS
`EDAC` (V_cm + gain x a unit step), so the run at the null only alters its gain. In a Monte Carlo
run every bench of one sample calls `setseed <seed + sample>` then `mc_source` and prints
`fingerprint.txt` (every capacitor's value): `racer sim` checks that the three benches of a sample
drew the same circuit.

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
  the drawn pair's C_R - C_S, and the share of dice whose own (C_R - C_S) / C_S misses 3 % +- a tenth.

C_P is the sensor's parasitic, outside the cell: the benches drive it as a fixed capacitor
(`inputs.c_p` of sizes.json), the only ideal capacitor of a bench; it does not follow the cap corner.

Faults (`--fault`): `c_c_halved` comments out half of the C_C cmim units (or halves `m=`) in the
run's copy of the netlist (`dut.spice`); `dac_sign` drives the DAC with the sign opposite to what
the readout assumes (EDAC gain negated); `s3_wide_nocal` multiplies the W of the MOS between VX and
VFB by 4 and leaves the calibration unsubtracted; `cs_unit_mis_sized` draws one C_S unit 5 % wider.
Run folders then end in `_<fault>`, records go to
`results/sim_<view>_<corner>_<fault>.json` with `used.fault` set (racer spec leaves them out).
