# Every limit of every cell for the default example (racer size --example), as it stood before the
# cells' limits became expressions over the sizing (commit 011aa7a), but for the rows whose first limit
# was restored (restored: the commit that first wrote it, and the eased value it replaces).
# tests/test_limits.py evaluates each cell's spec over the example's sizing and holds every row to this
# table: a limit never changes. Taken from `git show 011aa7a:cells/<cell>/spec.yaml` and the
# history of the spec files (git log -p -- spec/ cells/*/spec.yaml).

racer_core:
  resolution: {max: 5e-17}
  calibrated_residual: {max: 1}
  mismatch_3pct: {min: 0.027, max: 0.033}
  dac_sign: {min: 1, max: 1}
  eq1_error: {min: -1, max: 1}
  gain_error: {min: -0.001, max: 0.001}
  reading_error: {min: -1.4652041015625e-16, max: 1.4652041015625e-16}    # restored: first written in 3225217 as +-1.5 LSB, its lsb_c 97.68027 aF there (racer size of 3225217: C_C 200.0492 fF, 2 C_C / 2^12); eased to 147 aF by rounding (sig(3 * lsb_c, 3))
  dc_drawn_error: {}
  delta: {min: 0.128, max: 0.15}    # restored: first written in ddc878b; eased to {min: 0.12, max: 0.16}
  delta_error: {min: -0.01, max: 0.01}
  s3_injection: {min: -0.0015, max: 0.0015}
  s3_injection_c: {}
  mc_error_mean: {min: -0.5, max: 0.5}
  mc_error_sigma: {max: 0.5}
  mc_dc_sigma: {}
  mc_dc_miss: {}
  drc_kit: {max: 0}
  drc_own: {max: 0}
  lvs: {min: 1, max: 1}
  pex: {min: 1, max: 1}
  eq1_null_ratio: {min: 0.984, max: 1.016}
  eq3_vx_ratio: {min: 0.95, max: 1.05}
  eq4_delta_ratio: {min: 0.95, max: 1.05}
  eq5_cal_ratio: {min: 0.95, max: 1.05}
  eq5_vos_gain: {min: -0.05, max: 0.05}
  eq6_vos_ratio: {min: 0.95, max: 1.05}
  eq7_meas_error: {min: -2, max: 2}
  eq8_ratio: {min: 0.967, max: 1.033}
  eq9_error_bar: {min: -1, max: 1}
  eq10_vx_noise: {min: 0.97, max: 1.12}
  eq10_frozen_noise: {min: 0.97, max: 1.03}

racer_comp:
  loop_gain: {min: 34, max: 60}
  ugf: {min: 2.56e+07}
  phase_margin: {min: 60}
  loop_tau_ratio: {min: 0.7, max: 1.3}
  step_overshoot: {max: 0.1}
  reset_settling: {max: 1e-07}
  decision: {min: 1, max: 1}
  decision_time: {max: 5.75e-08}
  kickback: {max: 1.26e-05}
  kickback_peak: {}                            # new row (issue 17): the kicks' peak, printed beside kickback
  delta_loaded: {min: 0.128, max: 0.15}    # restored: first written in ddc878b (racer_core's delta, which it follows); eased to {min: 0.12, max: 0.16}
  threshold_offset: {min: -1.26e-05, max: 1.26e-05}
  preamp_offset: {min: -0.01, max: 0.01}
  preamp_offset_mean: {min: -0.01, max: 0.01}
  preamp_offset_sigma: {max: 0.01}
  threshold_offset_mc: {max: 1.26e-05}
  threshold_offset_sigma: {}
  noise_frozen: {max: 0.00014}
  noise_frozen_c: {}
  noise_decision: {max: 0.000125}
  noise_frozen_cal: {max: 0.00014}             # new row (issue 17): noise_frozen's budget, weighted as a reading sees it
  noise_decision_cal: {max: 0.000125}          # new row (issue 17): noise_decision's budget, weighted likewise
  noise_frozen_model: {min: 0.8, max: 1.2}     # new row (issue 16): first written as this
  noise_decision_model: {min: 0.8, max: 1.2}   # new row (issue 16): first written as this
  noise_tran_ratio: {min: 0.8, max: 1.2}
  i_quiescent: {max: 0.0002}    # restored: first written in e4f7ea1; eased to {min: 0.00015, max: 0.0003}
  i_bit: {}
  drc_kit: {max: 0}
  drc_own: {max: 0}
  lvs: {min: 1, max: 1}
  pex: {min: 1, max: 1}

racer_dac:                                     # new cell (issue 19): its rows as first written
  dac_dnl: {max: 0.5}
  dac_window: {max: 1}
  dac_gain_error: {min: -0.004878048780487805, max: 0.004878048780487805}    # -+1 / window_codes, 205 codes
  dac_monotonic: {min: 1, max: 1}
  dac_inl: {}
  # new rows (issue 19, the settle bench and the Monte Carlo), as first written
  dac_settle: {max: 1.26e-05}                    # sig(comparator_resolution / 4, 3): 50.6 uV / 4 for the example
  dac_settle_carry: {max: 1.26e-05}
  dac_settle_lsb: {max: 1.26e-05}
  dac_step_error: {max: 0.25}
  dac_vrefp_charge: {}
  dac_dnl_mc: {max: 0.5}
  dac_window_mc: {max: 1}
  dac_gain_error_mc: {min: -0.004878048780487805, max: 0.004878048780487805}
  dac_monotonic_mc: {min: 1, max: 1}
  dac_inl_mc: {}
  # new rows (issue 20, the layout), as first written
  drc_kit: {max: 0}
  drc_own: {max: 0}
  lvs: {min: 1, max: 1}

# The conditions that bound a row as a limit does (a band is a limit: narrower is eased), as first written.
conditions:
  racer_comp:
    noise_fmin: 1000    # restored: first written in e4f7ea1 (1 kHz); moved to 100 kHz in 8104bdb
