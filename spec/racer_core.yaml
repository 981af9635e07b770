# racer_core: the one source of truth for limits, corners and bench conditions.
# The datasheet, the CI's unmet list and every bench read this file; tests/test_spec.py holds it
# against ../shared/brief/racer_brief.yaml.
cell: racer_core
brief: racer-1
released: false       # from the first release on, an unmet binding row fails CI
process:
  kit: ihp-sg13g2
  mos: [sg13_hv_nmos, sg13_hv_pmos]
  capacitor: cap_cmim
  supply_v: 3.3
ci_minutes_max: 60

# The default example: the paper's 3 % case (Table II, C_large).
example: {c_s: 100e-15, c_r: 103e-15, c_p: 1e-12, v_ref: 1.65, bits: 12}

# Corner tokens, defined once and combined into corners below.
tokens:
  process: {tt: mos_tt, ss: mos_ss, ff: mos_ff}
  cap: {typ: cap_typ, wcs: cap_wcs, bcs: cap_bcs}
  temp: {room: 27, hot: 125, cold: -40}
  vdd: {nom: 3.3, low: 3.0, high: 3.6}
  rc: {typ: typical}          # klayout-pex's 2.5D engine has one (typical) interconnect corner

corners:
  tt:      {process: tt, cap: typ, temp: room, vdd: nom,  rc: typ}
  ss_hot:  {process: ss, cap: wcs, temp: hot,  vdd: low,  rc: typ}
  ff_cold: {process: ff, cap: bcs, temp: cold, vdd: high, rc: typ}

# Conditions every bench runs under. V_cm and V_ref follow the supply (ratiometric single supply).
conditions:
  v_cm: vdd/2
  v_ref: vdd/2
  edge: 5e-9            # s, rise and fall of every control
  t_phase: 400e-9       # s, each step of the bench (reset, S3 open, plates switch, DAC step)
  dac_step: 0.1         # V, the DAC step that measures delta (eq. 4)
  ac_freq: 1e6          # Hz, the AC measurement of each cap (independent of the transients)
  reltol: 1e-6
  monte_carlo: {samples: 20, seed: 1234, corner: tt, sections: [mos_tt_mismatch, cap_typ_mismatch]}

# Rows. kind: binding (the brief's; gates the release), check (gates CI now), stretch (printed only).
# view: where the row is measured. brief: the brief's figure, printed beside a revised limit.
rows:
  # --- the brief's binding rows (ids as in the brief) ---
  - id: resolution
    kind: binding
    name: resolution after 16 averages
    limit: {max: 0.05e-15}
    unit: F
    conditions: {c_p: 1e-12, c_s: 100e-15, c_r: 100e-15, averages: 16}
    brief: "<= 0.05 fF after 16 averages"
    measured_by: null       # needs the comparator, SAR and DAC of a later issue
  - id: calibrated_residual
    kind: binding
    name: residual after the calibration cycle
    limit: {max: 1.0}
    unit: LSB
    brief: "< 1 LSB"
    measured_by: null       # needs the calibration cycle of a later issue
  - id: mismatch_3pct
    kind: binding
    name: a 3 % mismatch measured within a tenth of its value
    limit: {min: 0.027, max: 0.033}
    unit: ratio
    conditions: {mismatch: 0.03}
    brief: "a 3 % mismatch is measured within one tenth of its value"
    measured_by: null       # needs the whole converter
  - id: dac_sign
    kind: binding
    name: reading the DAC with the wrong sign fails
    limit: {min: 1, max: 1}
    unit: pass
    brief: "reading the DAC with the wrong sign must fail"
    measured_by: null       # needs the SAR and DAC of a later issue

  # --- this issue's checks ---
  - id: eq1_error
    kind: check
    name: DAC null voltage against eq. (1), injection subtracted, in LSB
    limit: {min: -1.0, max: 1.0}
    unit: LSB
    views: [schematic, extracted]
    corners: all
    measured_by: racer sim
    reason: "one LSB is the converter's quantum: a systematic error of one LSB in the cell alone would spend the whole calibrated-residual budget (brief: < 1 LSB)."
  - id: gain_error
    kind: check
    name: conversion gain, (C_C/C_S) true over design, minus 1
    limit: {min: -0.001, max: 0.001}
    unit: ratio
    views: [schematic, extracted]
    corners: all
    measured_by: racer sim
    reason: "the readout converts with the design ratio C_C/C_S (eq. 2); a ratio error is a gain error that grows with the reading: at the largest reading the sizing allows (half the span, 1024 LSB at 12 bits) it must stay within 1 LSB, so |error| <= 1/1024 ~ 0.1 %."
  - id: delta
    kind: check
    name: delta, V_x step per DAC volt (eq. 4)
    limit: {min: 0.128, max: 0.150}
    unit: ratio
    views: [schematic, extracted]
    corners: all
    measured_by: racer sim
    reason: "sizing gives delta = C_C / C_total = 0.1426 without wiring; the layout shields each V_x tile with VSS (Metal5 sheet between tiles, Metal4 collars under the gaps) so that the switched plates see V_x only through their own units: hand estimate of the extra V_x capacitance ~0.05 fF/um of tile edge x 16 tiles x 19 um + S3 junctions ~2 fF, about 5 % of C_total; the comparator resolution (eq. 3) is sized with 10 % margin, so delta may fall 10 % (0.128); nothing can raise it above the ideal but a smaller C_P than stated, 5 % allowed (0.150)."
  - id: delta_error
    kind: check
    name: delta against eq. (4) with the AC-measured caps, relative
    limit: {min: -0.01, max: 0.01}
    unit: ratio
    views: [schematic, extracted]
    corners: all
    measured_by: racer sim
    reason: "eq. (4) is exact for linear caps; the junction caps on V_x (~2 fF of 1400 fF) move by well under 1 % of C_total over the 0.1 V DAC step, so the transient delta and the AC caps agree within 1 %."
  - id: s3_injection
    kind: check
    name: V_x step when S3 opens and no plate moves
    limit: {min: -1.5e-3, max: 1.5e-3}
    unit: V
    views: [schematic, extracted]
    corners: all
    measured_by: racer sim
    reason: "hand analysis (racer size, eq. 5) gives 1.26 mV for S3's nmos alone on C_total; the transmission gate must do no worse than its nmos alone (1.26 mV, limit 1.5 mV), and the calibration range -Q_S3/C_C stays below 11 mV of the DAC's 1.65 V."
  - id: s3_injection_c
    kind: stretch
    name: S3 injection referred to capacitance, V_x step x C_total / V_ref
    unit: F
    views: [schematic, extracted]
    corners: all
    measured_by: racer sim
  - id: mc_error_mean
    kind: check
    name: Monte Carlo mean of reading error (reading - true C_R - C_S)
    limit: {min: -0.5, max: 0.5}
    unit: LSB
    views: [schematic]
    corners: [tt]
    measured_by: racer sim --mc
    reason: "the calibration subtracts S3's injection per die; what is left is systematic and must stay within half the eq. (1) budget (0.5 LSB)."
  - id: mc_error_sigma
    kind: check
    name: Monte Carlo sigma of reading error
    limit: {max: 0.5}
    unit: LSB
    views: [schematic]
    corners: [tt]
    measured_by: racer sim --mc
    reason: "calibration cancels S3's injection per die; what is left per die is the C_C/C_S unit mismatch, a gain error on the 30 LSB reading: sqrt(1/8 + 1/4) x 1 %/4.03 um (cmim matching) x 30 LSB = 0.05 LSB by hand; limit half an LSB, where a one-LSB residual budget (brief) still has room."
  - id: mc_dc_sigma
    kind: stretch
    name: Monte Carlo sigma of the true C_R - C_S (cmim mismatch)
    unit: F
    views: [schematic]
    corners: [tt]
    measured_by: racer sim --mc
  - id: drc_kit
    kind: check
    name: kit DRC violations (full deck, extra rules, no density)
    limit: {max: 0}
    unit: count
    views: [layout]
    measured_by: racer drc
    reason: "the kit's full deck: zero errors (brief ci.drc)."
  - id: drc_own
    kind: check
    name: RACER layout-rule violations (guard ring, centroid, neighbours, Vmim)
    limit: {max: 0}
    unit: count
    views: [layout]
    measured_by: racer drc
    reason: "RACER's own layout rules: zero violations."
  - id: lvs
    kind: check
    name: LVS against the xschem netlist (all circuits match, no port error)
    limit: {min: 1, max: 1}
    unit: pass
    views: [layout]
    measured_by: racer lvs
    reason: "match with pins and device sizes, no property errors (brief ci.lvs)."
  - id: pex
    kind: check
    name: extracted netlist loads and simulates in ngspice
    limit: {min: 1, max: 1}
    unit: pass
    views: [extracted]
    measured_by: racer pex
    reason: "the brief's figures are held after extraction: the extracted netlist must simulate."

# The brief's planted faults (and the issue's): the check that must fail, and the test that plants it.
planted_faults:
  spacing_cut: {check: drc_kit, test: tests/test_faults.py::test_spacing_cut}
  short_between_top_plates_of_c_s_and_c_r: {check: lvs, test: tests/test_faults.py::test_top_plate_short}
  net_shorted_in_layout: {check: lvs, test: tests/test_faults.py::test_top_plate_short}
  net_opened_in_layout: {check: lvs, test: tests/test_faults.py::test_net_open}
  key_device_mis_sized: {check: lvs, test: tests/test_faults.py::test_s3_wide_layout}
  s3_four_times_wider_with_calibration_off: {check: eq1_error, test: tests/test_faults.py::test_s3_wide_nocal}
  c_c_halved: {check: eq1_error, test: tests/test_faults.py::test_c_c_halved}
  dac_read_with_wrong_sign: {check: eq1_error, test: tests/test_faults.py::test_dac_sign}
