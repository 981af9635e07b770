# Every figure the spec tables print, held by a second measurement (issue 17 section 3): for each printed row of
# each cell (check and stretch: every row a tool measures; the brief's binding rows, which nothing measures yet,
# are out), the second method, at the same corner and view as the record, and the comparison that must hold at
# every corner and view the sign-off ran. tests/test_second.py holds this table against the specs (a printed row
# with no entry, or with two, fails), checks every comparison on the records of the build ($RACER_BUILD), and
# plants a factor of 2, a swapped sign and a best-for-worst into a copy of the records, each of which must fail.
#
# kind: record (another bench's record, or another analysis in the same records, of the same corner and view),
#       deck (a deck tests/test_second.py runs itself, at the same corner and view), hand (a hand figure from
#       the same corner's model values: the sizing's per-corner figures, sizes.json corners and
#       cells.<cell>.corners, the kit's files), waits (nothing independent yet: `waits:` says what would
#       measure it).
# figure: the second figure in the row's unit, an expression (racer.expr) over
#       value, detail       the row's record: its value is never readable here (the test takes it out, and the
#                           detail's copy of it, before it evaluates `figure`: no row is compared with itself)
#       core.<row>, comp.<row>   the cells' records of the same corner and view: .value, .detail
#       sizes, at           sizes.json and its budget at the corner (sizes.json corners.<corner>)
#       core_at, comp_at, core_fig, comp_fig   sizes.json cells.<cell>.corners.<corner> and .figures
#       wire                kpex's capacitance of racer_core's V_x to each net (pex record; 0 on the schematic),
#                           wire.total all of it
#       kit.cmim_mm         the kit's cmim mismatch per unit over sqrt(area in um^2) (capacitors_mod_mismatch.lib)
#       pi                  and the names below (`names:`), and the deck and helper figures test_second.py
#                           computes: s3.*, mc.*, loop2.*, decide.*, lvs.*, pexsim.*, own2.*, drc2.*, ktc2.*, dec2.*, thr2.*, tnm.*,
#                           glatch.* (its docstrings say how)
# compare: ratio: [lo, hi] (lo <= value / figure <= hi; with floor: f, or |value - figure| <= f, for a figure that
#       passes through 0 at some corner), diff: tol (|value - figure| <= tol, in the row's unit, a number or an
#       expression), equal: true (pass rows).
# scale: for a row that is an error of a figure (value = figure - reference): the figure itself, on which a factor
#       of 2 (value + scale, value - scale / 2) and a swapped sign (value - 2 scale) are planted; without it they
#       are planted on the value (2 value, value / 2, -value).
# plants: a planted value other than those (an expression over value and the names above).
# worst_of: {side: max|min, of: [expressions]}: the row is the worst of these; it is checked to be that worst, and
#       a best-for-worst (min for max) is planted.
# catches: the plants that must fail; misses: why a plant (factor_2, sign, min_for_max for a worst-of row) is not
#       among them. why: one line, why the tolerance catches them.

# Hand figures used below, evaluated in this order at each corner and view (the corner's model values: the cmim
# factor the kit's models give at the corner, racer/kit_corners.json through sizes.json; the sensor's C_P fixed;
# on the extracted view kpex's capacitances of V_x to each net).
names:
  k: at.cmim_factor
  cs_h: k * sizes.c_s_drawn + wire.PS
  cr_h: k * sizes.c_r_drawn + wire.PR
  cc_h: k * sizes.c_c + wire.VDAC
  ctot_h: sizes.inputs.c_p + k * (sizes.c_total - sizes.inputs.c_p) + wire.total
  eq1_h: sizes.sequence.gain * at.v_ref * (cr_h - cs_h) / cc_h
  delta_h: cc_h / ctot_h
  asked: sizes.inputs.c_r - sizes.inputs.c_s
  # the sigma of the drawn pair's (C_R - C_S) / C_S from the kit's cmim matching: each cap's units in power, the wiring fixed
  miss_sig: (cr_h / cs_h) * kit.cmim_mm * sqrt(sizes.units.n_per_cap) * sqrt((sizes.units.cs.c / cs_h) ** 2 / (sizes.units.cs.w * sizes.units.cs.l * 1e12) + (sizes.units.cr.c / cr_h) ** 2 / (sizes.units.cr.w * sizes.units.cr.l * 1e12))
  s3_floor: 5e-6        # V: S3 alone and the cell agree within it where the step is a few uV (ss_cold, where the
                        # schematic's injection changes sign): below it a factor 2 is not told from the plates' share

rows:
  # ------------------------------------------------------------------------------------------ racer_core, racer sim
  - row: racer_core/eq1_error
    kind: hand
    second: "eq. (1) with the hand's caps (the corner's cmim factor, kpex's wiring) in place of the transient's reading, against the same AC caps: (eq1_hand - eq1_AC) / lsb_v; the AC caps themselves are held by dc_drawn_error's and gain_error's entries"
    figure: (eq1_h - detail.eq1_v) / detail.lsb_v
    compare: {diff: 0.25}
    scale: detail.reading_v / detail.lsb_v
    catches: [factor_2, sign]
    why: "the hand's caps give the reading within 0.09 LSB at every corner and view (the cmim factor is one unit's); a reading doubled or halved is 30-61 LSB off, a swapped sign 121"
  - row: racer_core/gain_error
    kind: hand
    second: "the ratio read over the hand's (C_R - C_S) / C_S (the corner's cmim factor, kpex's wiring) in place of the AC's"
    figure: detail.reading_ratio / ((cr_h - cs_h) / cs_h) - 1
    compare: {diff: 0.003}
    scale: 1 + value
    catches: [factor_2, sign]
    why: "the hand's ratio follows the AC's within 0.14 % at the cap corners (one unit's cmim factor for all four; area and perimeter scale apart), 0 at tt; a ratio read doubled or halved is 0.5-1 off, a swapped sign 2"
  - row: racer_core/reading_error
    kind: hand
    second: "the reading of the hand's caps converted as the readout converts it ((C_R - C_S)_hand x C_C,sizing / C_C,hand) in place of the transient's, against the C_R - C_S asked for"
    figure: (cr_h - cs_h) * sizes.c_c / cc_h - asked
    compare: {diff: 0.25 * sizes.lsb_c}
    scale: value + asked
    catches: [factor_2, sign]
    why: "the hand's reading is within 0.09 LSB of the reading's 61 at every corner and view; a reading doubled or halved is 30-61 LSB off, a swapped sign 121"
  - row: racer_core/dc_drawn_error
    kind: hand
    second: "the hand's drawn pair ((C_R - C_S) / C_S of the sizing's units at the corner's cmim factor, kpex's wiring) referred to C_S as asked, in place of the AC's"
    figure: (cr_h - cs_h) / cs_h * sizes.inputs.c_s - asked
    compare: {diff: 0.25 * sizes.lsb_c}
    scale: value + asked
    catches: [factor_2, sign]
    why: "the AC's caps follow the kit's cmim formula to 0.09 LSB of the 3 fF (61 LSB) pair; a pair doubled or halved is 30-61 LSB off, a swapped sign 121"
  - row: racer_core/delta
    kind: hand
    second: "eq. (4) by hand at the corner: C_C / C_total of the sizing's units at the corner's cmim factor, C_P fixed, kpex's wiring on V_x"
    figure: delta_h
    compare: {ratio: [0.99, 1.01]}
    catches: [factor_2, sign]
    why: "the hand leaves out the switches' junctions on V_x (about 1.2 fF of 1400) and takes one unit's cmim factor: within 0.2 % at every corner and view; a delta doubled, halved or of the wrong sign is far outside 1 %"
  - row: racer_core/delta_error
    kind: hand
    second: "the transient's delta over the hand's eq. (4) (C_C / C_total at the corner's cmim factor, C_P fixed, kpex's wiring) in place of the AC's, minus 1"
    figure: detail.delta / delta_h - 1
    compare: {diff: 0.005}
    scale: 1 + value
    catches: [factor_2, sign]
    why: "hand and AC caps agree on delta within 0.2 %; half the row's 1 % window; a delta doubled or halved is 0.5-1 off, a swapped sign 2"
  - row: racer_core/s3_injection
    kind: deck
    second: "S3 alone (its transmission gate and control inverter from sizes.json, the corner's models, temperature and supply, VFB an ideal V_cm) opening on the hand's C_total of the corner and view, with kpex's capacitance of S3's two gate nets to V_x on the extracted view: the V_x step"
    figure: s3.step
    compare: {ratio: [0.9, 1.1], floor: s3_floor}
    catches: [factor_2, sign]
    why: "S3 alone gives the cell's step within 4 % at every corner and view (it leaves out the plate switches' junctions), the extracted view's 2.7-7x the schematic's included (its gate nets' coupling to V_x); a factor 2 or a swapped sign is far outside 10 % (where the step is a few uV, a difference within s3_floor passes: a factor 2 of a step under it is not caught)"
  - row: racer_core/s3_injection_c
    kind: deck
    second: "S3 alone's step (s3_injection's second) times the hand's C_total over the corner's V_ref"
    figure: s3.step * ctot_h / at.v_ref
    compare: {ratio: [0.9, 1.1], floor: s3_floor * ctot_h / at.v_ref}
    catches: [factor_2, sign]
    why: "as s3_injection's (within 4 %, or s3_floor where the step is a few uV), with C_total by hand (within 0.2 %)"
  - row: racer_core/mc_error_mean
    kind: record
    second: "each sample's reading error with its transient reading replaced by eq. (1) over the same sample's AC caps (another analysis of the same draw), averaged: mean of true_dc (C_C/C_S,sizing x C_S / C_C - 1) / lsb_c"
    figure: mc.ac_error_mean
    compare: {diff: 0.05}
    scale: mc.reading_lsb
    catches: [factor_2, sign]
    why: "eq. (1) holds per die within 1e-4 LSB (the calibration subtracts S3's injection): 0.05 LSB is a tenth of the row's limit; a reading doubled or halved moves the mean by 30-60 LSB, a swapped sign by 120"
  - row: racer_core/mc_error_sigma
    kind: hand
    second: "the kit's cmim matching by hand: sigma of C_C / C_S (n_cc and four units of agauss 1 % / sqrt(area in um2) each, capacitors_mod_mismatch.lib) times the drawn reading in LSB of the reading (the spec's 0.09 LSB)"
    figure: sqrt(1 / sizes.n_cc + 1 / sizes.units.n_per_cap) * kit.cmim_mm / sqrt(sizes.units.cs.w * sizes.units.cs.l * 1e12) * sizes.dc_drawn / sizes.lsb_c
    compare: {ratio: [0.65, 1.35]}
    catches: [factor_2, sign]
    why: "the sigma of 20 samples scatters by 1 / sqrt(2 x 19) = 16 %: +-35 % is 2.2 of it; a sigma doubled or halved (1.9-2.3, 0.47-0.57 of the hand here) is outside"
  - row: racer_core/mc_dc_sigma
    kind: hand
    second: "the kit's cmim matching by hand: sqrt(n) x C_unit x 1 % / sqrt(unit area in um2) for C_S and for C_R (capacitors_mod_mismatch.lib), added in power"
    figure: kit.cmim_mm * sqrt(sizes.units.n_per_cap) * sqrt(sizes.units.cs.c ** 2 / (sizes.units.cs.w * sizes.units.cs.l * 1e12) + sizes.units.cr.c ** 2 / (sizes.units.cr.w * sizes.units.cr.l * 1e12))
    compare: {ratio: [0.65, 1.35]}
    catches: [factor_2, sign]
    why: "as mc_error_sigma's: 20 samples scatter a sigma by 16 %; the hand reads 0.18 fF, the samples 0.16"
  - row: racer_core/mc_dc_miss
    kind: hand
    second: "the normal law by hand in place of the count: the mean (C_R - C_S) / C_S of the hand's caps (kpex's wiring on the extracted view) and its sigma from the kit's cmim matching (four units a cap, agauss 1 % / sqrt(unit area in um2) each, capacitors_mod_mismatch.lib; the wiring does not vary), its two tails outside the 3 % row's edges (the record's detail names them)"
    figure: 0.5 * erfc((cr_h / cs_h - 1 - detail.ratio_lo) / (miss_sig * sqrt(2))) + 0.5 * erfc((detail.ratio_hi - cr_h / cs_h + 1) / (miss_sig * sqrt(2)))
    compare: {ratio: [0.75, 1.33]}
    catches: [factor_2, sign]
    why: "2000 dice count a share near 0.11 within 7 % (one sigma of a binomial count); the hand's law is the kit's own agauss, so it follows the count within that; a share doubled or halved (0.5 or 2 of the hand) is outside 0.75..1.33, a negated one below 0"
  - row: racer_core/drc_kit
    kind: deck
    second: "the kit's full deck (extra rules, no density) run again in KLayout's flat mode (the sign-off runs it deep), a run of its own, its report's markers counted from the report's XML, not through klayout.rdb (tests/drc_flat.py); not a second rule set: magic's sg13g2 deck, the other engine here, reports 220 markers on racer_core's cmim units (its MIM.i, Via4 under a MIM's bottom plate, which its own comment says the rule document does not define, and its MIM.e on TopMetal1 it takes as unrelated) where its MIM rules differ from the kit's KLayout deck, and reconciling the two decks is still to do"
    figure: drc2.count
    compare: {equal: true}
    catches: [flip]
    why: "both count 0 on the sign-off's GDS; a count of 1 fails; tests/test_drc_flat.py draws a Metal1 sliver under M1.a into a copy and the flat run counts it"
  - row: racer_core/drc_own
    kind: deck
    second: "RACER's layout rules counted a second way (tests/layout_rules2.py): the units and their nets from the kit's LVS (every cap_cmim unit the lvsdb holds, each by its own transformation), the ring by the complement (what the p+ leaves free, from the cell's edge, touches no unit; the ring's Metal1 the same) and its net by probing every layer of the lvsdb, the pitch as the commonest row step, Vmim against MIM shrunk by MIM.d; racer/layout/checks.py uses its own connectivity and labels, the ring polygon's holes and a median pitch"
    figure: own2.count
    compare: {equal: true}
    catches: [flip]
    why: "both count 0 on the sign-off's GDS; a count of 1 (a violation that one of them alone sees) fails; tests/test_layout_rules2.py cuts the ring and its Metal1, moves a unit, drops one and names another net in copies, and the second count sees each"
  - row: racer_core/lvs
    kind: record
    second: "RACER's own comparison of the devices kpex extracted from the layout (pex netlist) with the schematic's: for each device its model, finger width, length and the ports on its gate, drain/source and bulk, counted; kpex's devices come from the same KLayout device extraction as the kit's LVS, the comparison is not KLayout's"
    figure: lvs.match
    compare: {equal: true}
    catches: [flip]
    why: "a device mis-sized, missing, extra or moved to another port differs in the counts"
  - row: racer_core/pex
    kind: record
    second: "the extracted view's benches: every row racer sim measures on the extracted view has a finite value at every corner the sign-off ran (the extracted netlist simulated)"
    figure: pexsim.ok
    compare: {equal: true}
    catches: [flip]
    why: "an extracted netlist that does not simulate leaves those rows without a value"

  # ---------------------------------------------------------------------------------------- racer_core, racer bench
  - row: racer_core/eq1_null_ratio
    kind: record
    second: "eq. (1) with racer sim's AC caps of the same corner (another analysis) in place of the bench's null, over the bench's hand figure"
    figure: core.eq1_error.detail.eq1_v / detail.hand_figure
    compare: {diff: sizes.lsb_v / abs(sizes.v_dac_eq1_drawn) / 4}
    catches: [factor_2, sign]
    why: "charge conservation: the null and the AC's eq. (1) agree within 1e-4 LSB; a quarter LSB of the 48.9 mV reading (0.4 %); a factor 2 reads 2 or 0.5, a swapped sign -1"
  - row: racer_core/eq3_vx_ratio
    kind: record
    second: "racer sim's AC delta (C_C / C_total of the same corner's AC caps) over the bench's hand delta: the V_x error of half an LSB, delta lsb_v / 2, by another analysis"
    figure: core.eq1_error.detail.delta_eq4_ac / detail.hand.delta
    compare: {ratio: [0.99, 1.01]}
    catches: [factor_2, sign]
    why: "linear caps: the transient's step and the AC's delta agree within 1e-4; a factor 2 or a swapped sign is far outside 1 %"
  - row: racer_core/eq4_delta_ratio
    kind: record
    second: "racer sim's AC delta (C_C / C_total of the same corner's AC caps) over the bench's hand delta"
    figure: core.eq1_error.detail.delta_eq4_ac / detail.hand_figure
    compare: {ratio: [0.99, 1.01]}
    catches: [factor_2, sign]
    why: "as eq3_vx_ratio's"
  - row: racer_core/eq5_cal_ratio
    kind: deck
    second: "eq. (5) against Q_S3 measured another way: the closed loop's V_DAC_cal over -Q_S3 / C_C with Q_S3 = C_total x S3 alone's step at V_x = V_cm + V_os (the deck of s3_injection's second, the hand's C_total and C_C), not the same run's step"
    figure: detail.v_dac_cal_vos / (-s3.step_vos * ctot_h / cc_h)
    compare: {ratio: [0.9, 1.1]}
    catches: [factor_2, sign]
    why: "S3 alone's step is within 4 % of the closed loop's (the stand-in preamp's output resistance shares the charge a little differently): 10 %; a factor 2 or a swapped sign is far outside"
  - row: racer_core/eq5_vos_gain
    kind: deck
    second: "S3 alone at V_x = V_cm and V_cm + V_os (the deck of s3_injection's second): the change of its step per volt, times -C_total / C_C (the hand's): how much of the gate charge follows V_x, by another deck"
    figure: -(s3.step_vos - s3.step) * ctot_h / cc_h / sizes.options.vos
    compare: {ratio: [0.9, 1.1]}
    catches: [factor_2, sign]
    why: "S3 alone's two steps give the closed loop's sensitivity within 2 % at every corner; a factor 2 or a swapped sign (the open loop's +7 would be both) is far outside"
  - row: racer_core/eq6_vos_ratio
    kind: record
    second: "C_total / C_C from racer sim's AC caps of the same corner (1 / delta_AC) over the bench's hand C_total / C_C"
    figure: 1 / core.eq1_error.detail.delta_eq4_ac / detail.hand_figure
    compare: {ratio: [0.99, 1.01]}
    catches: [factor_2, sign]
    why: "the open loop's offset gain is 1 / delta: bench and AC agree within 1e-4; a factor 2 or a swapped sign is far outside 1 %"
  - row: racer_core/eq7_meas_error
    kind: record
    second: "racer sim's reading of the same corner (the null by linear solve from two DAC codes, another method than the SAR's binary search) in place of the SAR's V_DAC_meas, against the bench's hand figure, in LSB"
    figure: (core.eq1_error.detail.reading_v - detail.hand_figure) / detail.hand.lsb
    compare: {diff: 2.0}
    scale: detail.simulated / detail.hand.lsb
    catches: [factor_2, sign]
    why: "the SAR's two quantizations (calibration, measurement) put it within 2 LSB of the linear solve (eq. 7's 4 dV); a reading doubled or halved is 30-61 LSB off, a swapped sign 121"
  - row: racer_core/eq8_ratio
    kind: record
    second: "racer sim's ratio read (the linear solve's reading, eq. 8 with the sizing's C_C/C_S) over the bench's drawn ratio"
    figure: core.eq1_error.detail.reading_ratio / detail.hand_figure
    compare: {diff: sizes.eq9_ratio_error / abs(sizes.dc_drawn / sizes.c_s_drawn)}
    catches: [factor_2, sign]
    why: "the SAR reading lies within one eq. (9) bar of the linear solve's (3.3 % of the ratio); a factor 2 reads 2 or 0.5, a swapped sign -1"
  - row: racer_core/eq9_error_bar
    kind: record
    second: "racer sim's ratio read (the linear solve's) against the bench's drawn ratio, in bars"
    figure: (core.eq1_error.detail.reading_ratio - detail.ratio_drawn) / detail.eq9_bar
    compare: {diff: 1.0}
    scale: detail.ratio_read / detail.eq9_bar
    catches: [factor_2, sign]
    why: "one bar is the SAR's quantization against the linear solve; a ratio read doubled or halved is 15-30 bars off, a swapped sign 61"
  - row: racer_core/eq10_vx_noise
    kind: hand
    second: "by hand at the corner: V_x's variance is kT times the V_x entry of the inverse node-capacitance matrix, sqrt(C_total / (C_total - C_R - C_S)) of kT/C_total (the plates hang on their switches), with the hand's caps at the corner"
    figure: sqrt(ctot_h / (ctot_h - cs_h - cr_h))
    compare: {ratio: [0.97, 1.03]}
    catches: [factor_2, sign]
    why: "within 0.5 % at every corner (the MOS channel's noise a little above 4kT/R); a factor 2 or a swapped sign is far outside 3 %"
  - row: racer_core/eq10_frozen_noise
    kind: deck
    second: "the charge probe q sampled in the time domain (test_second.py's frozen_tran): the sign-off's eq10 deck at the corner, S3 closed, S3's channel noise as a white trrandom current of 4kT / R_on across it (R_on from a DC operating point of the same netlist), q sampled 200 times four R_on C_total apart; its rms over the same hand sqrt(kT / C_total) the bench divides by. The bench integrates q's .noise spectrum (the devices' own noise): the same variance, read in the frequency domain"
    figure: ktc2.sigma / detail.hand_figure
    compare: {ratio: [0.75, 1.33]}
    catches: [factor_2, sign]
    why: "200 samples put the sampled sigma within 5 % (1 / sqrt(2 n)); the held steps of 0.5 ns take 1 to 3 % off it (S3 at ff_cold: R_on C_total 2.4 ns); a factor 2 (2 or 0.5) or a swapped sign is far outside 0.75 .. 1.33"

  # ------------------------------------------------------------------------------------------------------ racer_comp
  - row: racer_comp/loop_gain
    kind: hand
    second: "the sizing's loop gain at the corner: gm x r_o of the pmos mirror with the kit's gm and Early voltage there (sizes.json cells.racer_comp.corners.<corner>.a1_db)"
    figure: comp_at.a1_db
    compare: {diff: 3.0}
    plants: {factor_2: [value + 20 * log10(2), value - 20 * log10(2)]}
    catches: [factor_2, sign]
    why: "within 0.7 dB at every corner and view; 6 dB is a factor 2 of the gain, a swapped sign reads -38 to -44 dB"
  - row: racer_comp/ugf
    kind: hand
    second: "the sizing's UGF at the corner: the pair's gm there (the kit's, same W, L, I_D) over 2 pi C_total there (sizes.json cells.racer_comp.corners.<corner>.ugf)"
    figure: comp_at.ugf
    compare: {ratio: [0.6, 1.2]}
    catches: [factor_2, sign]
    why: "the loop reads 0.77-0.87 of the model (the drawn pair's gm/I_D under its design value, the V_x wiring); doubled 1.5-1.7, halved 0.38-0.44: outside"
  - row: racer_comp/phase_margin
    kind: hand
    second: "the sizing's phase margin at the corner: the S3 pole (R_on there with the output node) and the mirror's doublet against the UGF there (sizes.json cells.racer_comp.corners.<corner>.pm)"
    figure: comp_at.pm
    compare: {diff: 10.0}
    catches: [factor_2, sign]
    why: "within 3 deg at every corner and view; a factor 2 either way (43 or 174 deg) or a swapped sign is far outside 10 deg"
  - row: racer_comp/loop_tau_ratio
    kind: record
    second: "the loop's time constant a second way: the linear tail of the step bench's big-step run (from V_cm - V_ref: from 64 settling bands down to one, over ln 64), times 2 pi UGF (the loop bench's), in place of the small kick's"
    figure: detail.tau_tail * 2 * pi * comp.ugf.value
    compare: {ratio: [0.85, 1.25]}
    catches: [factor_2, sign]
    why: "the tail's tau is 0.93-1.13 of the kick's at every corner and view (the kick's exponential sees the second pole less); a UGF or tau read wrong by a factor 2 is far outside"
  - row: racer_comp/step_overshoot
    kind: hand
    second: "the overshoot of a two-pole loop with the loop bench's phase margin (the AC's): exp(-pi zeta / sqrt(1 - zeta^2)) for zeta < 1, none above (76 deg)"
    figure: loop2.overshoot
    compare: {diff: 0.01}
    catches: []
    misses:
      factor_2: "the loop is overdamped at 85-87 deg (the hand's overshoot is 0) and the figure is numerical, under 1e-6: a factor 2 of it is no error and no tolerance could see it; an overshoot of a percent where the AC's margin says none fails"
      sign: "the figure is clamped at 0 (an undershoot is no overshoot): a swapped sign reads 0, as the hand"
    why: "1 % is a tenth of the row's limit: an overshoot the AC's margin does not predict (a pole the probe missed, a margin read wrong) shows"
  - row: racer_comp/reset_settling
    kind: hand
    second: "by hand with the loop's measured UGF: slewing C_total (the hand's at the corner and view) by V_ref at the preamp's tail current, then the sizing's n_tau time constants of 1 / (2 pi UGF) (the loop bench's)"
    figure: ctot_h * at.v_ref / comp_fig.i_tail + comp_fig.n_tau / (2 * pi * comp.ugf.value)
    compare: {ratio: [0.8, 1.25]}
    worst_of: {side: max, of: [detail.settle_lo, detail.settle_hi]}
    catches: [factor_2, sign, min_for_max]
    why: "the hand reads 0.93-1.08 of the bench at every corner and view; a time doubled or halved is outside; the row is the worse of the two starts, checked to be their max (they differ by about a nanosecond)"
  - row: racer_comp/decision
    kind: record
    second: "the offset bench's bisected threshold (another deck) predicts each of the four small decisions from V_x's level before CLK rises (the decision bench's x2..x5 against its level at AZ's fall): right when each lies on the side its expected bit says"
    figure: decide.right
    compare: {equal: true}
    catches: [flip]
    why: "a decision bench that read DOUT with its sense swapped, or a threshold on the wrong side, disagrees"
  - row: racer_comp/decision_time
    kind: deck
    second: "the four small decisions timed again in a deck of their own (test_second.py's ideal_core_decisions): the sign-off's decision deck at the corner and view with racer_core taken out, V_x made of the hand's capacitors there (C_C from the DAC node, the rest of C_total to ground) and S3 an ideal switch of the sizing's on-resistance at the corner; the slowest of its four CLK-to-DOUT delays"
    figure: dec2.slowest
    compare: {ratio: [0.8, 1.25]}
    worst_of: {side: max, of: [dec2.d0, dec2.d1, dec2.d2, dec2.d3]}
    catches: [factor_2, sign, min_for_max]
    why: "the comparator decides as fast on ideal parts as on racer_core (the same steps at V_x, the latch the same): a delay doubled or halved, or of the other sign, is far outside 0.8..1.25; the row is checked to be the slowest of the bench's four, and the fastest planted in its place fails"
  - row: racer_comp/kickback
    kind: record
    second: "from the clocked run alone (run 2 of the decision deck, not the reference run with CLK held low): the largest over bits 2 to 5 of x_(k+1) - x_k less the DAC step asked at V_x and the quiet stretch's drift over the bit (the record's kick_arith_largest, from the x's and the asked levels; the row takes the x's against the reference run's r's)"
    figure: detail.kick_arith_largest
    compare: {diff: 1e-6}
    worst_of: {side: max, of: [abs(detail.kick_left_1), abs(detail.kick_left_2), abs(detail.kick_left_3), abs(detail.kick_left_4), abs(detail.kick_left_5)]}
    catches: [min_for_max]
    misses:
      factor_2: "the row reads 0 to 29 nV, below what either measurement resolves: ngspice's meas keeps 7 digits (1 nV on V_x's 2 mV, 12 nV on bit 1's -116 mV) and the transient's tolerance on the 1.65 V node is reltol x 1.65 V = 1.65 uV; the second, from run 2 alone, reads up to 0.57 uV (ss_hot: the drift run 1's probe of delta holds) where the row reads 4 nV. Within 1 uV both say the kick left is below a twelfth of the 12.6 uV limit; a doubled or halved row (58 or 15 nV) is within it too. The worst-of check below would fail a doubled row, but that holds the record against its own parts, not against a second measurement"
      sign: "as factor_2: a negated row (-29 nV) is within 1 uV of the second; the worst-of check fails it (the row is the largest magnitude), which again holds the record against its own parts"
    why: "both measurements put what a bit's latch events leave at the next decision below 1 uV at every corner and view (the second up to 0.57 uV); the row is checked to be the largest of the five bits' magnitudes, and the smallest planted in its place fails that check"
  - row: racer_comp/kickback_peak
    kind: deck
    second: "the kicks' peaks in decision_time's deck of its own (racer_core taken out, V_x on the hand's capacitors at the corner and view, S3 an ideal switch): the largest of its five bits' peaks of |V_x - x_k| from CLK's rise through its fall; the kick is the latch's charge shared onto C_total, which the ideal parts hold as racer_core does"
    figure: dec2.peak
    compare: {ratio: [0.8, 1.25]}
    worst_of: {side: max, of: [dec2.p0, dec2.p1, dec2.p2, dec2.p3, dec2.p4]}
    catches: [factor_2, sign, min_for_max]
    why: "the kick divides onto the same C_total either way: a peak doubled or halved, or of the other sign, is outside 0.8..1.25; the row is checked to be the largest of the bench's five peaks: the smallest planted in its place fails that check (0.6 to 0.9 of the largest)"
  - row: racer_comp/delta_loaded
    kind: record
    second: "racer_core's AC delta of the same corner and view (C_C / C_total of its AC caps) with the comparator's input gate added by hand (the sizing's gate_cap_vx) on C_total"
    figure: core.eq1_error.detail.delta_eq4_ac * core.eq1_error.detail.c_total / (core.eq1_error.detail.c_total + comp_fig.gate_cap_vx)
    compare: {ratio: [0.9, 1.05]}
    catches: [factor_2, sign]
    why: "0.97-0.99 at every corner and view (what is left is S3's VFB-to-V_x coupling times the loop gain, on the extracted view); the comparator only adds capacitance, so 1.05 above; a factor 2 or a swapped sign is far outside"
  - row: racer_comp/threshold_offset
    kind: deck
    second: "the sign-off's offset deck at the corner and view (its netlists, preset and DAC probe) run anew with 12 bisection steps in place of its 7 over the same span, a bracket 32 times finer (test_second.py fine_threshold): the middle of its bracket"
    figure: thr2.threshold
    compare: {ratio: [0.7, 1.4], floor: "detail.threshold_bracket / 2 + thr2.bracket / 2"}
    catches: [factor_2, sign]
    why: "the bench reports the middle of its bracket, so the two lie within half of each bracket (the floor, 0.13 uV for the example, whose bracket is 0.25 uV since the span became 1.25 times the limit); above a few tenths of a uV that is inside the ratio window, and a doubled, halved or negated figure lies outside both. A plant within the floor of the figure (a threshold under 0.13 uV) is not planted: its double is not told from it"
  - row: racer_comp/preamp_offset
    kind: record
    second: "the loop bench's operating point (a DC analysis, S3 closed): V_x - V_cm there, in place of the offset bench's transient before AZ falls"
    figure: detail.vx_op
    compare: {ratio: [0.95, 1.05]}
    catches: [factor_2, sign]
    why: "the DC analysis and the transient agree within 1e-6 at every corner and view; a factor 2 or a swapped sign is far outside 5 %"
  - row: racer_comp/preamp_offset_mean
    kind: record
    second: "each sample's own transient (the offset bench's V_x - V_cm before AZ falls, the same draw), averaged, in place of the operating point's"
    figure: mc.tran_mean
    compare: {ratio: [0.95, 1.05]}
    catches: [factor_2, sign]
    why: "the transient and the operating point agree within a microvolt on every sample; a factor 2 or a swapped sign is far outside 5 %"
  - row: racer_comp/preamp_offset_sigma
    kind: record
    second: "the sigma of each sample's own transient offset (the offset bench's V_x - V_cm before AZ falls)"
    figure: mc.tran_sigma
    compare: {ratio: [0.95, 1.05]}
    catches: [factor_2, sign]
    why: "as preamp_offset_mean's"
  - row: racer_comp/threshold_offset_mc
    kind: deck
    second: "the worst sample (the largest |threshold| among the Monte Carlo's, as the row's detail lists them) bisected again in its own run folder, its draw and seed, with 12 steps in place of 7 (fine_threshold): |the middle of its bracket|"
    figure: thr2.worst
    compare: {ratio: [0.7, 1.4], floor: "comp.threshold_offset.detail.threshold_bracket / 2 + thr2.worst_bracket / 2"}
    worst_of: {side: max, of: ["abs(detail.threshold_max)", "abs(detail.threshold_min)"]}
    catches: [factor_2, sign, min_for_max]
    why: "the same sample's threshold, 32 times finer: within half of each bracket (the nominal run's bracket: every sample's span is the same); the row is the largest |threshold| of the samples (the larger of |max| and |min|), and the smaller of the two planted in its place fails the worst-of check"
  - row: racer_comp/threshold_offset_sigma
    kind: deck
    second: "the latch's own offset (the sizing's: sqrt(2) A_vt / sqrt(W L) of its input pair, A_vt 10 mV um, 7.07 mV for the example) over the gain from V_x to the latch's inputs measured by an AC analysis of the same view (test_second.py latch_gain: the noise deck at tt with S3 open, AZ and CLK low, the storage nodes held at DC by 1 TOhm, 100 kHz): what the latch's pair alone leaves after auto-zero"
    figure: comp_fig.latch_sigma / glatch.gain
    compare: {ratio: [0.7, 1.6]}
    catches: [factor_2, sign]
    why: "the samples' sigma holds the latch pair's share and what the storage switches' injection and the latch's other devices add, so a little above the second: run on the example (the sign-off, racer signoff, at c0fd975, whose bisection brackets are 0.25 uV), 0.99 uV against 0.89 uV on the schematic (a measured gain of 7940, where the sizing's hand reckons 2540: its sigma_after, 2.8 uV, is three times too large) and 1.14 against 1.04 uV extracted (gain 6780), ratios 1.11 and 1.10; 20 samples scatter a sigma by 16 %. A doubled figure reads 2.2, a halved one 0.55, a negated one below 0: outside"
  - row: racer_comp/noise_frozen
    kind: hand
    second: "the sizing's noise model at the corner (kT/C_total there with the preamp's channel noise frozen by S3: sizes.json cells.racer_comp.corners.<corner>.v_frozen)"
    figure: comp_at.v_frozen
    compare: {ratio: [0.7, 1.4]}
    catches: [factor_2, sign]
    why: "1.05-1.16 of the model at every corner and view (the row holds the flicker noise below 100 kHz that the model leaves to the _cal figure); doubled 2.1-2.3, halved 0.52-0.58: outside"
  - row: racer_comp/noise_frozen_c
    kind: hand
    second: "the sizing's frozen noise at the corner (noise_frozen's second) referred to capacitance as the row is: times the sizing's C_total over its V_ref"
    figure: comp_at.v_frozen * sizes.c_total / sizes.inputs.v_ref
    compare: {ratio: [0.7, 1.4]}
    catches: [factor_2, sign]
    why: "as noise_frozen's"
  - row: racer_comp/noise_decision
    kind: hand
    second: "the sizing's decision noise at the corner (the output pole's white noise times the measured excess: sizes.json cells.racer_comp.corners.<corner>.v_decision)"
    figure: comp_at.v_decision
    compare: {ratio: [0.7, 1.4]}
    catches: [factor_2, sign]
    why: "0.96-1.28 of the model at every corner and view; doubled 1.9-2.6, halved 0.48-0.64: outside"
  - row: racer_comp/noise_frozen_cal
    kind: hand
    second: "the sizing's frozen noise at the corner (sizes.json cells.racer_comp.corners.<corner>.v_frozen; its excess and floor were fitted at tt to this figure of the example and three sensors: a prediction at the other corners and on the extracted view)"
    figure: comp_at.v_frozen
    compare: {ratio: [0.7, 1.4]}
    catches: [factor_2, sign]
    why: "0.97-1.04 of the model; doubled or halved is outside"
  - row: racer_comp/noise_decision_cal
    kind: hand
    second: "the sizing's decision noise at the corner (sizes.json cells.racer_comp.corners.<corner>.v_decision; its excess fitted at tt, schematic)"
    figure: comp_at.v_decision
    compare: {ratio: [0.65, 1.4]}
    catches: [factor_2, sign]
    why: "0.78-1.09 of the model at every corner and view (the extracted output node is slower: less of its noise); doubled 1.6-2.2, halved 0.39-0.55: outside"
  - row: racer_comp/noise_frozen_model
    kind: deck
    second: "the frozen noise sampled in the time domain with the preamp's source from the sizing's model, not from .noise: the sign-off's tnoise deck at the corner (its netlists, S3 pulses, S3's 4kT/R_on source, seed and 50 samples) run anew with the preamp's white density set to the model's there (2 x 4kT gamma (1 + gm_load / gm) / gm, the kit's gm at the corner: sizes.json cells.racer_comp.corners.<corner>.noise_in_psd); its samples' sigma over the model's frozen noise at the corner"
    figure: tnm.sigma / comp_at.v_frozen
    compare: {ratio: [0.8, 1.9]}
    catches: [factor_2, sign]
    why: "run on the example (its tnoise decks of the sign-off at 622d0ac, ngspice -b): the model-sourced transient reads 0.708, 0.727 and 0.685 of the model at tt, ss_hot and ff_cold, and the row (.noise over the model) 1.01 to 1.04, so value / second is 1.40 to 1.48, not 1: the model's density is 0.74 of what .noise reads at 30 MHz (8.6 against 11.6 nV/rtHz at tt), and its frozen figure (the density over a gm / 4 C_total band, times 1.09, with a floor) comes out 1.4 times what the circuit freezes from that density; the held 2 ns steps lose about 8 % more. A doubled row reads 2.8 to 3.0, a halved one 0.70 to 0.74, a negated one below 0: outside; the 50 samples scatter a sigma by 10 %, inside"
  - row: racer_comp/noise_decision_model
    kind: deck
    second: "the decision noise by another analysis (test_second.py's decision_fit), over the same model: the sign-off's noise deck at the corner with the preamp open as the row has it, the input-referred density fitted from three spot values of .noise's inoise spectrum (the white floor, and the excess at the band's first frequency and a decade above: S_w + S_a (f_a / f)^alpha), times |H(f)|^2 from an .ac analysis over its value at the band's first frequency, weighted as the row (2 sin^2(pi f t_cal) below f_cal) and integrated over the same band; the row integrates .noise's output spectrum and refers it by the loop bench's DC gain. The same device noise (the kit's models through .noise): not a second noise model"
    figure: nzd.fit / comp_at.v_decision
    compare: {ratio: [0.8, 1.25]}
    catches: [factor_2, sign]
    why: "run on the example at 698e23f's sign-off (its noise decks, ngspice -b): the row over the fit reads 0.996, 1.046 and 0.995 at tt, ss_hot and ff_cold (schematic), 0.97-1.04 on the extracted decks; the white floor alone would read 1.26-1.55 (the flicker excess, alpha 1.13, carries the rest); a doubled or halved row (about 2 or 0.5), or a negated one, is outside"
  - row: racer_comp/noise_tran_ratio
    kind: hand
    second: "the sizing's frozen noise at the corner (its model, sizes.json) in place of the transient's sigma, over the same .noise figure: value / figure is the transient's sigma over the hand's model, which takes nothing from .noise (the transient's preamp source does: .noise is no second measurement of it)"
    figure: comp_at.v_frozen / detail.noise_frozen_cal
    compare: {ratio: [0.8, 1.25]}
    catches: [factor_2, sign]
    why: "the transient reads 0.92-0.94 of the model at every corner; 50 samples scatter it by 10 %; a factor 2 is far outside"
  - row: racer_comp/i_quiescent
    kind: hand
    second: "the sizing's static current: its bias units (preamp tail, the bias branches, the second and third stages) times IBIAS (sizes.json cells.racer_comp.figures.i_total); every current is mirrored from IBIAS at every corner. (The operating point's supply current sits on the SR latch's balance point, 0.3-0.6 mA, and a transient from the latch's .ic gives the decision bench's number again: neither is a second measurement)"
    figure: comp_fig.i_total
    compare: {ratio: [0.85, 1.15]}
    catches: [factor_2, sign]
    why: "0.93-0.99 of the count at every corner and view (the mirrors' output resistance); a factor 2 or a current of the wrong sign is far outside"
  - row: racer_comp/i_bit
    kind: hand
    second: "the sizing's static current (as i_quiescent's); the latch draws little beside it"
    figure: comp_fig.i_total
    compare: {ratio: [0.85, 1.15]}
    catches: [factor_2, sign]
    why: "0.93-1.0 of the count at every corner and view; a factor 2 or a wrong sign is far outside"
  - row: racer_comp/drc_kit
    kind: deck
    second: "as racer_core's drc_kit: the kit's full deck in flat mode, its markers counted from the report's XML (magic's deck flags 16 markers here, MIM.i and MIM.e at the auto-zero caps, the decks' MIM differences)"
    figure: drc2.count
    compare: {equal: true}
    catches: [flip]
    why: "both count 0; a count of 1 fails"
  - row: racer_comp/drc_own
    kind: deck
    second: "the guard-ring rule counted a second way (tests/layout_rules2.py, as racer_core's drc_own): the units from the kit's lvsdb, the ring by the complement, its net by probing the lvsdb's layers"
    figure: own2.count
    compare: {equal: true}
    catches: [flip]
    why: "both count 0; a count of 1 fails"
  - row: racer_comp/lvs
    kind: record
    second: "RACER's own comparison of the devices kpex extracted from the layout with the schematic's (as racer_core's lvs)"
    figure: lvs.match
    compare: {equal: true}
    catches: [flip]
    why: "a device mis-sized, missing, extra or moved to another port differs in the counts"
  - row: racer_comp/pex
    kind: record
    second: "the extracted view's benches: every row racer sim measures on the extracted view has a finite value at every corner the sign-off ran"
    figure: pexsim.ok
    compare: {equal: true}
    catches: [flip]
    why: "an extracted netlist that does not simulate leaves those rows without a value"
  # ------------------------------------------------------------------------------------------ racer_dac, racer sim
  # The DAC's rows at a corner read the transfer of an ideal-matching string: zero to within what the transfer
  # resolves (1e-6 LSB at 27 C; the trees' leakage, 0.02-0.03 LSB at ss_hot). Its second (test_second.py's
  # dac_ops) runs transistor-level operating points at the mid-scale carry and at the range's end; a factor of
  # 2 or a sign of a figure that small is not told from the figure, so those plants are misses, written here.
  - row: racer_dac/dac_dnl
    kind: deck
    second: "the mid-scale carry's DNL from two transistor-level operating points of the whole DAC (codes mid - 1 and mid: every plate the circuit's own level, not a routed tap), weighted by the record's unit capacitances"
    figure: dtl.dnl_abs
    compare: {diff: 0.05}
    worst_of: {side: max, of: [abs(detail.dnl_lo), abs(detail.dnl_hi)]}
    catches: [min_for_max]
    misses:
      factor_2: "at a corner the row reads 2e-6 to 7e-5 LSB (an ideal-matching string; the largest at ss_hot, the trees' leakage): doubled or halved it stays within the 0.05 LSB the routed transfer may leave out (the leakage at mid-scale, check_figures' bound); the Monte Carlo rows (issue 19, not built) carry the figures a factor 2 would show in"
      sign: "as factor_2: the row is a magnitude, a negated one below 0 is within 0.05 LSB of the second; the worst-of check fails it (the row is the largest magnitude), which holds the record against its own parts"
    why: "the routed transfer and the circuit's own plates agree at the carry within the leakage the routing leaves out (0.05 LSB); the row is checked to be the larger of the largest DNL of either sign, and the smaller planted in its place fails"
  - row: racer_dac/dac_window
    kind: deck
    second: "the INL at the range's end against mid-scale (codes mid and mid + W, W the sizing's window_codes) from transistor-level operating points of the whole DAC, the record's unit capacitances: one of the windows the row's maximum runs over"
    figure: dtl.window
    compare: {diff: 0.05}
    worst_of: {side: max, of: [detail.window_up, detail.window_down]}
    catches: [min_for_max]
    misses:
      factor_2: "at a corner the row reads 5e-4 to 0.012 LSB: doubled or halved it stays within the 0.05 LSB the routed transfer may leave out; the Monte Carlo rows (not built) will carry figures a factor 2 shows in"
      sign: "the row is a magnitude: a negated one lies within 0.05 LSB of the second; the worst-of check fails it"
    why: "the circuit's own plates at the window's ends agree with the routed transfer within 0.05 LSB; the row is checked to be the larger of the largest window error of either sign, and the smaller planted in its place fails"
  - row: racer_dac/dac_inl
    kind: deck
    second: "the INL at the range's end against mid-scale from transistor-level operating points of the whole DAC (codes mid and mid + W), the record's unit capacitances"
    figure: dtl.inl_abs
    compare: {diff: 0.05}
    worst_of: {side: max, of: [abs(detail.inl_lo), abs(detail.inl_hi)]}
    catches: [min_for_max]
    misses:
      factor_2: "at a corner the row reads 1e-3 to 0.03 LSB: doubled or halved it stays within the 0.05 LSB the routed transfer may leave out"
      sign: "the row is a magnitude: a negated one lies within 0.05 LSB of the second; the worst-of check fails it"
    why: "as dac_window's; the row is checked to be the larger of the largest INL of either sign, and the smaller planted in its place fails"
  - row: racer_dac/dac_gain_error
    kind: deck
    second: "the slope between mid-scale and the range's end (W codes) from transistor-level operating points of the whole DAC, less 1"
    figure: dtl.gain
    compare: {diff: 0.05 / detail.window_codes}
    misses:
      factor_2: "at a corner the row reads 1e-10 to 4e-6 (the string's taps are ratiometric): doubled or halved it stays within the 0.05 LSB over W codes the routed transfer may leave out (2.4e-4 for the example)"
      sign: "as factor_2: a negated row stays within the same 2.4e-4; the planted fault refs_exchanged (tests/test_dac_faults.py) drives the row to -2, far past the limit, in both measurements"
    why: "the circuit's own plates give the same slope within 0.05 LSB over the range"
  - row: racer_dac/dac_monotonic
    kind: deck
    second: "the mid-scale carry's step from two transistor-level operating points of the whole DAC: positive"
    figure: dtl.monotonic
    compare: {equal: true}
    catches: [flip]
    why: "a DAC whose carry step went the wrong way, or a bench reading it with the sense swapped, disagrees"

