# RACER's cells and the road they travel

This page is the contract between RACER's parts: the sizing output, the schematics, the layout
generators, the checks and the benches. Change it only with a written reason here.

## A library of cells

RACER is a library of cells; each is a room, `cells/<name>/`, with everything of the cell side by side:

| file | what it is |
|---|---|
| `cells/<name>/spec.yaml` | the cell's pins (in their .subckt order), rows and limits with their reasons (numbers, or expressions over the sizing), the benches of each row, bench conditions, Monte Carlo, own layout rules, the net `racer pex` reports, planted faults |
| `cells/<name>/sizing.py` | the cell's devices and figures from the system's budget (`racer.sizing`), its sized figures with their reasons, its section of the hand analysis |
| `cells/<name>/schematic/` | `<name>.sch`, `<name>.sym` (xschem) and the script that drew them |
| `cells/<name>/layout.py` | the cell's layout generator on the shared primitives (`racer/layout/primitives.py`); it may place other cells' layouts |
| `cells/<name>/benches/` | one folder per ngspice bench (`deck.spice`, `measures.spice`), `header.spice`, `figures.py` (the `racer sim` benches' measures to rows) and, for racer_core, `equations.py` (`racer bench`: one bench per equation of the paper against the sizing's hand figure) |

`racer.cells` is the one cell interface: `cells.get(name)` gives a `Cell` (its room, spec, pins,
schematic, planted faults, steps) whose modules are held to a fixed interface (`cells.INTERFACE`): a
name a room lacks is a one-line error naming it, never a default. sizing.py: `TCL_PREFIX`,
`size(budget, sized, facts)` (devices, figures, and feedback to the budget: the charge its switches
inject on V_x, `q_vx`, which the range bound leaves room for), `sized_figures`, `hand_analysis`.
layout.py: `FAULTS`, `NETLIST_PARAMS`, `netlist_params`, `build(cell, sizes, fault)`. figures.py:
`EXPECT`, `FAULTS`, `AROUND`, `AROUND_NODE`, `BENCH_NODE`, `MC_SAMPLE_KEYS`, `check_sizes`, `values`,
`cond_values`, `apply_fault`, `figures`, `mc_figures`, `check_figures`, `one_line`, `monte_carlo`.
The package keeps the system budget, the steps and the shared primitives; no cell's name or net is
typed under `racer/` (a test holds it). A new cell is a new room and one line in `library.yaml`
(a test copies racer_comp's room under a new name into a temporary library and takes it through
netlist, layout, DRC, LVS and a bench with no file under `racer/` changed).

The spec says which rows each bench measures (`bench:`), at which views and corners; `racer sim` and
`racer bench` run, at each corner and view, the benches of the rows planned there (one run skeleton,
`racer.runs`). A spec's `benches:` marks long benches (`long: true`: started first, left out of a
planted fault's run unless its `--bench` names them). `racer sim` puts the cells a cell's benches need around it (figures.py
`AROUND`: racer_comp's benches take racer_core's netlist of the same view from the build folder).

Planted faults have one name everywhere: the spec's `planted_faults` key, with the row that must fail
(`check`), the steps that plant it (`steps: [layout, sim, bench]`) and its test; the generators' and
benches' `FAULTS` are keyed by the same names. A fault of the benches also lists every row it drives past a
limit and on which side (`fails: {row: min | max | above | below}`, at tt on the schematic), and the samples
of its Monte Carlo run (`monte_carlo: short | least`); with the spec's `unreachable` (a side of a row no
fault can drive past, and why) it is the table of just-past cases: every side of every gated row of a
bench has a fault or a reason (`tests/test_plant.py` holds the table and runs every fault). A fault edits a
copy of the netlist or the bench's wiring (a bench variant), never the cell.

Hierarchy: a layout generator places another cell's layout (`cells.get(child).build_layout(sizes)`,
`CellLayout.place`): the GDS holds the child as a cell of its own, the as-drawn netlist its .subckt
once and an X line per instance. A schematic places another cell's symbol; `racer netlist` finds its
room beside this one and writes both .subckt. LVS compares each placed cell as a circuit of its own
(a placed cell compared flattened fails); kpex extracts a flattened copy (it mishandles placed
cells); `racer sim` reads netlists of several .subckt. The test library `tests/cases/library`
(tiny_buf placing tiny_inv twice) takes it through every step.

`cells/library.yaml` holds what all cells share: the top cell (the default of every `--cell`), the
sign-off order (a cell after the cells it places or its benches put around it), `released`, the
forms of a sign-off (short: CI's corners, tt and the two extremes; long: every corner), and the
corner tokens and corners, defined once, and `coverage:`, the coverage table beside it
(`cells/coverage.yaml`, `racer.coverage`): every item of the brief mapped to the spec rows
(`cell/row`, measured and not marked unmet) and tests (`tests/file.py::test`) that prove it, or to
`waits:`, the issue that builds it (`row:` the binding row that will hold it). An item counts only
where the parts it names are real: what racer_core proves with ideal stand-ins (its equation
benches' DAC, preamp and comparator) does not prove the readout, and the brief's planted faults wait
until the converter catches them. `$RACER_CELLS` names another library folder of the same shape (a
library may name no coverage table). Every step takes the cell as a parameter:
`racer netlist|layout|drc|lvs|pex|sim|spec --cell NAME`; `racer signoff` signs off every cell (or
`--cell NAME`), with a section per cell in `build/signoff.md`.

## Limits that follow the sizing

A limit or a bench condition that depends on the sensor, the options or a sized figure is an
expression over the sizing (`racer.expr`: numbers, names, + - * / **, sqrt, abs, min, max, log10,
exp, ceil, floor, round(x, n), sig(x, n)), evaluated once per sizing by `racer.spec.load(cell,
sizes)`. Its names: the budget's numbers (sizes.json's top level: c_c, c_total, delta, lsb_v, lsb_c
(one LSB of the reading of C_R - C_S, 2 C_C / (|g| 2^bits)), lsb_cc (one LSB of the DAC on C_C,
lsb_v C_C / V_ref = |g| lsb_c), comparator_resolution, ...), its inputs and options (v_ref, bits,
t_bit, t_reset, vos, comp_noise_ratio, vx_wiring, ...), g and dc, `cell.<figure>` (the cell's own
sizing), `<cell>.<figure>` (another cell's), temp_max, temp_min, supply_v, k_b, and the cell's
constant conditions. For the default example each evaluates to the value first written for its row
(rounded as it was written: `sig`, `round`, `ceil`). A limit never changes: a `revised:` entry is
refused; a row the design misses after its first limit came back is marked `unmet:` with why, and
stands in the unmet list with its figure (its worst measurement against the limit) instead of
failing CI until the release. Limit keys: min and max (inclusive), above and below (strict: the
for a new row: a limit as first written keeps its keys, so calibrated_residual keeps max 1.0 though
the brief writes "< 1 LSB"), typ (printed only); a side has one of its two. A
condition may take a value per form (`{short: 50, long: 100}`). Records carry the sizing's
fingerprint; `racer spec` judges a record of another sizing as stale.

## Sizing at the worst corner, the envelope, and a sensor's sign-off

The kit's devices are measured at every corner of the library (`racer/corners.py` writes
`racer/kit_corners.json`, `make kit-corners`; `tests/test_kit_corners.py` re-measures them): the
transmission gate's conductance per width at V_cm, thresholds, mu Cox, the pair's gm at a fixed W, L and
I_D, the pmos Early voltage, the cmim's corner factor. The budget (`racer.sizing`) hands every cell these
corners with C_total, V_ref (it scales with VDD) and kT at each; a cell sizes each figure at the corner
where it is worst and prints its margin there and at tt: S3 (settling at the worst corner, at most the
gate charge eq5_vos_gain allows over C_C), S1/S2, the comparator's tail (slew and UGF, at most 160 uA),
its gm/I_D (5 to 8, the first whose decision noise fits its row), its noise at every corner (held within
20 % of the benches by the rows noise_frozen_model and noise_decision_model). A cell that cannot meet
its figure within the reset asked for returns `t_reset_min`, and the budget lengthens the reset (the
hand analysis's notes say why); a cell that needs a least C_C returns `c_c_min` (the charge bound). The
averaging count is sized at the worst corner from the comparator's own noise there.

The envelope (`racer.sizing.ENVELOPE`: C_S and C_R 20 to 200 fF, C_P 0.5 to 5 pF, 8 to 12 bits, sequences
1, 6, 9) is what `racer size` sizes with a kit; outside it, or where no C_C fits, the one-line refusal
names each option that alone would fit. A sized figure short of its bound is a warning (sizes.json
`warnings`). `racer signoff --cs ... --bits ...` (or `--sensor NAME|FILE|all`) signs a sensor off in
`build/sensors/<name>/`, whose `sensor.yaml` records what it is, the form, and the rows the library's
`cells/sensors.yaml` records as not met for it (they stand in its unmet list with their figures).

## Switching sequences and the sign of a reading

Table IV's sequences give the plate levels in units of V_ref about the paper's ground, which is
V_cm here (+1 = VREFP, 0 = VCM, -1 = VREFN): step 1 (V_R1, V_S1) with S3 closed, step 2 (V_R2,
V_S2) with S3 open (`racer/sequences.py` holds the table; `tests/test_paper.py` holds it against
the paper's text). Charge conservation on V_x with the DAC nulling it gives
V_DAC C_C = (V_R1 - V_R2) C_R + (V_S1 - V_S2) C_S = g V_ref (C_R - C_S): g = -1 for sequence 1,
+1 for 6, +2 for 9. The paper's text (section II, and Table II's +meas) switches C_R from V_ref to
ground and C_S the other way: that is Table IV's sequence 5 (g = +1); Table IV's sequence 1 is
Table II's -meas (C_S has V_ref across it in step 1) and reads C_S - C_R. RACER's convention:
a reading is reported as the paper tabulates it, dC/C = (V_DAC / V_ref)(C_C / C) (eq. 2 and 8,
sign as read), and C_R - C_S is that divided by g (`racer read` prints both). The sizing takes
sequence 9 by default (twice the signal: C_C twice as large for the same LSB of the reading);
the calibration holds the plates at the sequence's step-1 levels. `racer read` has no default
sequence: it takes the sizing's (`--sizes`), or `--sequence N` / `--meas plus|minus`, and asks for
one otherwise, since a reading divided by the wrong g is off by a factor of 2 or in sign.

## Cell racer_core: pins (this order in every .subckt; `pins:` in its spec.yaml)

| pin | role |
|---|---|
| VX | top node V_x: the Metal5 (MINUS) side of every cmim of C_S, C_R and C_C |
| VDAC | C_C's switched plate (TopMetal1); the bench drives it with the ideal DAC source |
| VFB | the far side of S3: the comparator's preamp output (racer_comp's VFB); racer_core's own benches drive it with an ideal V_cm |
| PR, PS | the switched plates (TopMetal1, PLUS) of C_R and C_S; test pins, left open in the readout |
| VREFP, VCM, VREFN | V_cm + V_ref, V_cm, V_cm - V_ref |
| S1P, S1M, S1N | S1 (C_R's plate, net PR) to VREFP, VCM, VREFN; digital, active high |
| S2P, S2M, S2N | S2 (C_S's plate, net PS) to VREFP, VCM, VREFN; digital, active high |
| S3 | S3 closed (VX to VFB) when high |
| VDD, VSS | 3.3 V supply and ground; VSS is the substrate |

Subckt line: `.subckt racer_core VX VDAC VFB PR PS VREFP VCM VREFN S1P S1M S1N S2P S2M S2N S3 VDD VSS`

## racer_core's devices (only sg13_hv_nmos, sg13_hv_pmos and cap_cmim)

- C_S: `unit_cs.n` cmim units, PLUS = PS, MINUS = VX. C_R: `unit_cr.n` units, PLUS = PR, MINUS = VX.
- C_C: `unit_cc.n` units of the C_S unit, PLUS = VDAC, MINUS = VX.
- Dummies: cmim units of `unit_dummy` size around the active array, PLUS (TopMetal1) = VCM,
  MINUS (Metal5) = VSS: a decoupling cap on V_cm, never on V_x. Their number has one source, the
  array's grid rule in cells/racer_core/layout.py (`grid()`: the ring of units around the active
  array), read by the generator and by `racer netlist` (through its `netlist_params`).
- Six transmission gates (S1, S2 positions) and S3: nmos (`s12` / `s3` wn, ln; gate = control,
  bulk VSS) in parallel with pmos (wp, lp; gate = inverted control, bulk VDD).
- Seven control inverters (`inv`), one per control pin, making the inverted control.
- No ptap1: the kit's LVS extracts a plain p+ ring (Activ + pSD + Cont + Metal1) as a
  connection of the substrate to VSS, not as a device (it makes ptap1 only under its Substrate
  marker); so the nmos bulks are VSS in the schematic too. Changed from the first draft of this
  page, which listed a ptap1, after LVS showed it.

## Cell racer_comp: the comparator with its preamplifier (pins in this order; `pins:` in its spec.yaml)

| pin | role |
|---|---|
| VX | the preamp's inverting input: V_x (racer_core's VX) |
| VCM | its reference input, V_cm; also the level the offset-storage nodes hold while AZ is high |
| VFB | the preamp's output; racer_core's S3 closes it onto V_x (the paper's closed loop: V_x resets to V_cm + V_os) |
| AZ | high during the reset; its falling edge stores the threshold (see below) |
| CLK | the latch decides on the rising edge and resets while low |
| DOUT | after a rising CLK: high when V_x is above its level at AZ's fall (the DAC must step down); held while CLK is low, until the next decision |
| IBIAS | 10 uA sunk by the cell (a diode-connected unit nmos, about 1.05 V): the bench sources it from VDD |
| VDD, VSS | 3.3 V supply and ground; VSS is the substrate |

Subckt line: `.subckt racer_comp VX VCM VFB AZ CLK DOUT IBIAS VDD VSS`

Timing contract (the benches' and the converter's): AZ falls `t_az_lead` (10 ns, spec conditions)
before S3 opens. While AZ is high the loop holds V_x on the preamp's own threshold and two output
offset storages hold their far plates at V_cm; at AZ's fall they store every offset after the preamp.
The threshold is thus V_x's reset level, V_cm + V_os: S3's injection, which comes after, shows as a
V_x step that the calibration cycle measures (the paper's III-B). A readout that drops AZ after S3
opens instead (by at least five of the preamp's output time constants, about 100 ns) stores the
threshold after the injection and after the kT/C frozen on V_x: both cancel (the noise-cancelling
option of the resolution issue). S3 opens, then V_x rests one bit time (the plates' step in the
readout) before the first bit; CLK is high for the last quarter of each bit.

Devices (`cells/racer_comp/sizing.py` sizes them; `sizes.json` `cells.racer_comp.devices`,
`sizes.tcl` `comp_<key>_w|l|ng`): a telescopic preamp (nmos pair `in` in common centroid, nmos cascodes `cas`
on VCN, plain pmos mirror `load`, tail `tail1` of bias units `bias`); the cascode bias VCN from a
diode (`vcn`) standing on the preamp's tail, fed by a pmos mirror (`pbias`), so that it follows
V_cm; a second and a third stage alike (cascoded nmos pair `s2in`/`s2cas`, diode loads `s2load`
with cross-coupled pmos `s2x`, tail `tail2`), each driving a cmim offset storage (`oos`) whose far
plate (TopMetal1) a switch (`sw`) holds at VCM while AZ is high; a StrongARM latch (`lt`, `li`, `ln`,
`lp`, `lr`); a NAND set-reset latch and a buffer (`gn`, `gp`). All nmos bulks on VSS, pmos on VDD.

## The DAC: architecture by hand analysis (issue 19; the cell racer_dac, below, draws it)

What it must do: span V_cm +- V_ref in 2^bits codes on V_x's charge balance through C_C, switching only the bench's
VREFP, VCM and VREFN. A reading is the difference of two codes near mid-scale: 61 codes apart for the example's 3 %
(sequence 9), at most 205 (its range, C_S / 10). Its error budget (reading_error, 3 lsb_c) leaves the DAC about
one code at three sigma over such a window: sigma of the windowed error at most 0.33 LSB at 61 and at 205 codes;
monotonic, no missing code.

Matching measured from the kit's mismatch libraries (`bash docs/dac/run.sh OUT` at 92e5318 and 2b7175f, three seeds, 1024
resistors or 256 capacitors a seed): rppd 2u x 8u 0.40-0.41 %, 4u x 16u 0.19-0.20 % (1/sqrt(area)); cmim
12.5 fF (2.834 um square) 0.33-0.36 %, the kit's 1 % / sqrt(area in um^2). The example's numbers below: 12 bits,
V_ref 1.65 V, C_C 200 fF, LSB 0.806 mV.

1. A binary cmim array in place of C_C, split 6 + 6 with a bridge: units of C_C / 64 = 3.1 fF (sigma 0.71 %); at
   the mid-scale carry 32 units stand against 32, each worth 64 LSB: DNL sigma 3.6 LSB. Out: C_C is set by the
   LSB bound, and its area is too small to split into 12 bits.
2. Unary C_C units for the top bits (8 of 25 fF, sigma 0.25 %) with a 512-tap string on one unit: every unit
   boundary is 512 LSB, sigma 1.8 LSB. Out.
3. One string of 2^bits rppd units with a row/column select: window sigma 0.03 / 0.06 LSB, but 4096 resistors and
   4160 hv switches (about 0.1 mm^2), and one 300 ns transient of it took 57 to 87 s of one core (run.sh step 4,
   4u x 4u units, which had not settled by then: the string's 284 kOhm at mid-scale). The sensors sign the DAC
   off too: out by CI time and area.
4. Two strings in two steps without buffers (64 + 64): the fine string across the selected coarse resistor
   compresses it (DNL 64 R_C / R_F at every coarse boundary) and the two switches that carry its current add
   128 R_sw / R_F. For 0.05 LSB each, R_F >= 2560 R_sw (2.6 MOhm for 1 kOhm switches), whose R_F / 4 settles 300 fF
   with tau 190 ns against a 250 ns bit. Out. With buffers, their offsets (mV) land at every coarse boundary.
5. Chosen: a coarse string of 2^(bits - m) rppd units, and C_C in 2^m equal units that interpolate between two
   adjacent taps: code 2^m k + f puts f units on tap k + 1 and 2^m - f on tap k. Two buses, E (even taps) and O
   (odd taps), each a binary tree of hv switches driven by the code bits; E's first level is shifted by k's last
   bit, so the pair is always (k, k + 1) with no adder; a unit's plate goes to O when (unit < f) XOR (k odd), else
   to E. For 12 bits m = 4: 256 resistors, 16 units of 12.5 fF. Windowed error sigma_R sqrt(W 2^m): 0.13 / 0.23
   LSB at 61 / 205 codes with 0.41 % units (0.06 / 0.11 with 0.20 %); DNL sigma at a coarse boundary 0.09 LSB;
   what the units' own mismatch adds, 0.007 LSB; INL sigma at a quarter of full scale 0.37 LSB with the middle
   tap tied to VCM (0.52 untied); monotonic and without missing codes by construction. m = 3 halves the windowed
   error for twice the resistors and tree; m = 5 reaches 0.33 LSB at 205 codes.
   Run on the prototype (`bash docs/dac/run.sh OUT` at 2b7175f: the string, both
   trees and the 16 units with their switches, about 940 hv devices, with ideal 3.3 V gate lines in place of the
   decoder, V_x on the units and 50 fF only): one operating point 0.1 to 0.2 s of analysis (about 1.6 s with
   parsing), a 1 us transient 13 to 24 s. Settling, 4u x 4u units (by hand from the kit's rppd model: 260 Ohm a square and
   two contact heads of 8.75 Ohm, 277.5 Ohm a unit, 71 kOhm in all: 46.5 uA from VREFP to VREFN; 42 to 51 uA
   over the rppd corners' sheet at 27 C, 286 to 234 Ohm) and 0.5u / 1u switches: the mid-scale carry moves every tree node, and their
   charge bumps the string by tens of mV (E by 25 to 37 mV though its final value does not change). With the
   string's middle free, it recovers with tau 26 to 37 ns; the error left on E 200 ns after the carry is 67 uV at
   tt, 328 uV at ss_hot's devices (mos_ss, res_wcs, cap_wcs, 125 C) and 26 uV at ff_cold's (mos_ff, -40 C). With
   the middle tap tied to VCM (`--tie`), the taps recover in 2 to 5 ns and what is left is the trees' series
   switches charging E (tau 10, 16 and 25 ns at ff, tt and ss): 0.04, 0.07 and 10.7 uV left at 200 ns. The
   readout's V_x sees the plates' error times delta (about 0.14): 1.5 uV at ss_hot tied, against a quarter of the
   comparator resolution (12.6 uV); 46 uV free, which misses. So the middle tap is tied. Wider switches are slower
   (their capacitance), and a string of 1.07 kOhm units settles with tau 70 to 370 ns. The full string of option 3
   took 57 and 87 s of one core for one 300 ns transient in two runs of step 4. Not run yet: the supply corners
   (the prototype's gate lines and VDD stay at 3.3 V), the decoder, the other steps at every corner.

Settling in the cell itself (the settle bench, issue 19): the cell as first sized (every switch of a plate's path
at one size, Wn 1.55 / Wp 3.1 um, 4 x 4 um string units, the hand's load 1.5 C_C) took the conversion's largest step,
the third bit's trial (2048 to 3072: V_ref / 2 at the plates, 117 mV at V_x) with a time constant of 17.7 ns at tt
and 21.4 ns at ss_hot, against the hand's 7.8 and 12.5: V_x was 85 and 359 uV from its end 125 ns after the step
(t_settle), against a quarter of the comparator resolution, 12.6 uV. Read off the run (a copy of the sign-off's deck,
one step, by hand): the charge the references gave was 0.57 pF times the step, not 0.30; the tap itself recovered as
slowly as the plates (at a quarter tap the string's impedance has a time constant of 11 ns by an AC analysis: every
tree node is joined to one tap through the switches that are on, about 20 fF a tap hang on the string, and the
string's own segment from VCM to a reference is a distributed RC line). Tried on copies of the netlist at tt and
ss_hot: the units' 32 switches at the least size (each carries one unit's charge only) 13.6 / 15.7 ns; then the
trees' and swap's switches at 0.5, 0.7 and 1.5 times their width 12.7 / 18.2, 12.3 / 15.6 and 17.9 / 18.9 ns (a
wider switch hangs more on the string than it takes from the path); the string units at half their resistance 8.2
/ 10.8 ns, at a quarter 6.3 / 9.1 ns. So the sizing now models what the runs showed (racer size, The DAC,
`settle_tau`): the string's segment with the trees hung on its taps (its slowest mode, R C / pi^2 of its totals),
the quarter tap's resistance and the nine shared switches (at the least conductance where the largest step lands:
a pmos alone at three quarters of VDD, `g_p_hi_per_w`) on C_C's plates and the switch ends on them, the unit's own
switch on its unit; each switch end the mean of the kit's transmission-gate capacitance on and off, the rppd's
capacitance per area and perimeter (racer/kit_corners.json, measured at every corner). The units' switches are the
least size (`usw`); the trees' width is the one that settles fastest by that model at its worst corner (2.2 um for
the example); the string unit keeps its area (matching) and grows wider than long until the model meets its bound at
every corner: 6.5 x 2.5 um for the example (110.7 Ohm, 28.3 kOhm in all, 116 uA from VREFP, two and a half times the
first string's current). The model then reads 9.27 ns at tt and 11.9 ns at ss_hot; one step run alone at fine
numerics (reltol 1e-5, 1 ns; a copy of the sign-off's settle deck) reads 7.8, 9.8 and 6.6 ns at tt, ss_hot and
ff_cold, 0.0, 0.4 and 0.0 uV left at t_settle: the model is about 20 % slow, the side that keeps the sizing's
margins. The first hand figure of a step's DNL (0.07 LSB sigma) was sixteen times the string unit's share: a code step
moves one C_C unit by one tap step, so its relative error is the string unit's and the C_C unit's, 0.0054 LSB sigma for
the example (the Monte Carlo's worst over 20 samples: 0.019 LSB).

What it asks of racer_core: C_C becomes 2^m units with a plate each, in racer_core's common-centroid array (its own
rows, every unit a tile alike, dummies around): the single VDAC pin becomes 2^m plate pins (or racer_core takes the
code pins and the units' switches). Any C_C then fits (its unit is C_C / 2^m, no longer C_S's unit) as long as
C_C / 2^m is at least the smallest legal cmim, 2.1 fF: C_C >= 34 fF for m = 4. The interface in the issue (code
pins D<bits-1:0> MSB first, MID, VREFP, VCM, VREFN, VDD, VSS) is kept; the outputs are the units' plates.

Across the envelope (8 to 12 bits): one topology for every sensor, a 256-unit string and 16 units (m = 12 - 8 at
12 bits); a sensor of fewer bits drives the top `bits` code pins and holds the others low, so its LSB is 2^(12 -
bits) of the DAC's. Its windowed error in its own LSB is then smaller still, and the cell's schematic and pins do
not change with the sizing (a tree whose depth followed `bits` would need a schematic drawn per sizing). The
sensors' C_C (75 to 200 fF for the three CI signs off) all hold 16 units above the 2.1 fF floor. With C_C's unit
its own, the refusals that come from whole C_S units go: `racer size --cs 200f --cr 200f --cp 0.5p --vref 1.65
--bits 8 --sequence 6` refuses today because C_C must lie between 20 and 39.75 fF and C_S's unit is 50 fF; 16
units of 2.2 to 2.5 fF would fit.

## Cell racer_dac: the DAC at schematic level (pins in this order; `pins:` in its spec.yaml)

| pin | dir | what |
|---|---|---|
| D11 .. D0 | in | the code, MSB first, binary, 3.3 V levels; a sensor of fewer bits drives the top `bits` pins and holds the others low (2^(12 - bits) DAC codes a reading LSB) |
| MID | in | high: mid-scale (D11 high, the rest low) whatever the code |
| VREFP, VCM, VREFN | io | the string's top, middle tap and bottom (the bench's references) |
| U0 .. U15 | out | the plates of C_C's 16 units (C_C / 16 each): unit j on tap k + 1 when f > j, else on tap k, for code 16 k + f |
| VDD, VSS | io | 3.3 V and ground; nmos bulks and the rppd bodies on VSS, pmos bulks on VDD |

Devices (cells/racer_dac/schematic/draw.py, sized by cells/racer_dac/sizing.py, keys `dac_*` in sizes.tcl): 256
rppd units (`runit`, square for matching or wider than long for settling, in metres in sizes.tcl with their
resistance `dac_runit_r`: the kit's rppd symbol computes its LVS value from them); the E and O trees and the swap
(`sw`: a transmission gate, or its nmos alone where the switch passes only taps in the string's bottom third, its
pmos alone in the top third); the units' switches (`usw`, the least size: each carries its unit's charge alone); the
code conditioning (a NAND2 or NOR2 with MID, then two inverters of `drv` size driving each bit line and its
complement, in as many fingers as the kit's widest finger needs: `ngn`, `ngp`) and the thermometer of the low four
bits (NAND2/NOR2 and inverters, `lg`). 1334 MOS and 256 rppd for every sensor.

C_C's units stay in racer_core's array (one array, one centroid); until issue 20 splits racer_core's C_C into
16 units with a plate each, this cell's benches put 16 kit cmim units of C_C / 16 on its outputs, and C_S, C_R
(racer_core's units) and the sensor's C_P on the same V_x node. Every deck loads its corner's rppd section (the
library's res token: res_wcs with the slow corners, res_bcs with the fast).

The transfer bench (`transfer`, every corner of the form and the Monte Carlo, the schematic view): one AC analysis
at 1 kHz with V_x driven gives each unit's capacitance and C_total (first at 1 MHz: there the DAC's output
resistance in series with C_C lowered them by (2 pi f R C_C)^2, up to 1e-3, which the settle bench's steps showed);
its own DC operating point (ngspice's keepopinfo keeps it as a plot) gives every tap and the plates at mid-scale. An
operating point costs about 5 s of one core with a start (the `.nodeset` of the levels the switches decide at
mid-scale) and 15 to 420 s without one (ngspice steps gmin: the string's OSDI resistors stop Newton from a cold
start): a run about 9 s of one core alone. So the other codes are not simulated one by one: the code pins route each
unit's plate to one tap, with no DC current through the switches that are on, and figures.py's `Router` reads that
routing off the netlist (switch-level: every MOS a switch on its gate's level; nets pulled to VDD, VSS or a tap
through the switches that are on; a net joined to two sources is a short; a code that leaves a unit on no tap, or
shorts two, fails the run's rows). V at a code is then the units' taps weighted by their capacitances. What this
leaves out, the trees' junction leakage through the switches that are on, shows at mid-scale, where the operating
point's own plates must sit within 0.05 LSB of the routed taps. The second measurement (tests/test_second.py's
`dac_ops`) runs transistor-level operating points at the mid-scale carry and at the range's end. Codes: every code
within the sizing's range (`window_codes`, 205 for the example) of mid-scale and the coarse carries in the short
form, every code in the long form (`every_code`: 10 ms a code, 41 s for 4096 once a run); rows dac_dnl, dac_window,
dac_gain_error, dac_monotonic (gated) and dac_inl (printed), in LSB of the reading. Their Monte Carlo (`racer sim
--mc`: cmim, rppd and MOS mismatch, sections mos_tt_mismatch, cap_typ_mismatch, res_typ_mismatch, 20 samples, 200
in the long form, seed 1919): dac_dnl_mc, dac_window_mc, dac_gain_error_mc, dac_monotonic_mc (the worst sample of
each, gated), dac_inl_mc (printed), and each nominal row's yield.

The settle bench (`settle`, every corner of the short and long forms; a sensor of cells/sensors.yaml at ss_hot only,
the row's corners per form, and there the plate step and the largest trial alone, then the carry and one LSB:
`settle_conversion`; a whole conversion's run costs one to two minutes of one core): V_x floats on its capacitors (10 TOhm to V_cm
set its DC level) and the code pins play one conversion as the SAR plays it: MID high through the reset, the plate
step (MID low, the pins at mid-scale), one trial a bit MSB first towards mid-scale plus the sizing's reading (a trial
kept when it is at most the target), then mid - 1, mid (the mid-scale carry) and mid + 1 (one LSB); a bit time a
segment, 5 ns edges. V_x is read at t_settle (the share of the bit the sizing gives the plates, half of it), at three
quarters and at the end of each segment; a segment's figure is |V_x at t_settle - its end| plus |at three quarters -
its end| (the tail bounds how far the end lies from the settled value; a tail above a quarter of the limit makes the
run untrusted). Rows: dac_settle (the conversion's largest), dac_settle_carry, dac_settle_lsb (limit a quarter of
the comparator resolution each), dac_step_error (each segment's step at V_x against its code step through the
transfer's C_C / C_total: a code the DAC does not take in time), dac_vrefp_charge (the charge from VREFP over the
conversion, printed). The transient runs at reltol 1e-4, trtol 7 and a 5 ns largest step, with the KLU solver (the
DAC's benches load it: its operating point takes 1.7 s of one core with it, 14.9 s without). A larger step is not
safe here: the charge on C_C's small units stays below ngspice's chgtol, so the truncation error does not hold the
step down, and the trapezoidal rule rings on the plates' decay. With a 20 ns step V_x read up to 13 uV of error 125
ns after the 1024-code step on sensor smallest_seq6 at ss_hot (reltol 1e-5: 7 uV; Gear's rule: 13 uV; chgtol 1e-20:
7 uV), where that step run alone at 1 ns and reltol 1e-5 reads 0.4 uV; trtol 20 also stopped with "timestep too
small" at a string tap on sensor small_on_5p. At 5 ns every segment reads within 0.05 uV of a reltol 1e-5 run, 2285
time points and 76 s of one core for the example at tt. Its current tolerance is 1e-10 A (ngspice's default
1e-12): on sensor small_on_5p at ss_hot Newton took 22 iterations a time point at the default (344 s of one core) and
9 at 1e-10 (90 s), the figures within 0.14 uV.

Planted faults (test patches, tests/faults/racer_dac/, run by tests/test_dac_faults.py at tt and, for the Monte Carlo
rows, with two samples): bits 4 and 5 swapped; VREFP and VREFN exchanged; bit 10's line driver without its pmos
(dac_step_error); unit 0's plate loaded with 11 pF (dac_settle, dac_settle_carry, dac_settle_lsb); one string unit inside the window at a quarter
of its resistance (dac_dnl, dac_window and their Monte Carlo rows); the sixteen top string units at half their
resistance (dac_gain_error and its Monte Carlo row, max). The issue's "MSB segment 5 % small" is a string unit 5 %
small here (the largest weight of one element, 16 LSB, the middle tap holding each half): 0.05 LSB a step and about
0.8 LSB across it, within dac_dnl's and dac_window's limits; the design tolerates it, and the test holds both rows
inside those windows and passing.

### racer_dac's layout (issue 20: cells/racer_dac/layout.py, layout_logic.py)

Drawn with racer.layout's own primitives (the rppd unit, hv MOS, ties, vias; no kit PCell), every device, net and
size key read from draw.py's topology and every size from sizes.json (`racer layout --cell racer_dac`):

- The string: 256 rppd units in one row, neighbours sharing a head (tap t at x = t p, p = l + 0.56 um for the
  example's 6.5 x 2.5 um units: 3.06 um), one dummy at each end drawn as a unit without the PolyRes mark (the kit's
  LVS sees poly of the end tap, no device), so every unit has the same neighbours.
- The trees: a binary tree over a row of taps fixes its nodes' x, so each level is one row of switches at its
  children's x, wired horizontally in Metal2 inside the row and vertically in Metal3 from a child to its parent; the
  O tree above the string (the odd taps go up), the E tree below (the even taps go down), so that no tap's vertical
  crosses the other tree. A row: a substrate tie, the level's B and BB gate tracks, the nmos sub-row, the landing
  gap, the pmos sub-row in its NWell, its tracks, an NWell tie; a switch of the string's bottom third is its nmos
  alone, of the top third its pmos alone. E's level 0 shares one source diffusion for the two switches on each even tap.
- The logic (layout_logic.logic_block: MID's inverter, the code gates, the line drivers in fingers, the
  thermometer, the swap and the 32 unit switches) as standard-cell-like rows east of the trees, placed flat (the
  reference is flat: a placed cell of our own would be compared flattened, which racer lvs refuses); a band of Metal3
  columns, one a net, joins its gate lines and the tree roots to the trees' tracks on Metal4.
- A closed p+ guard ring on VSS round everything. RACER's own rules for the cell (spec `layout_rules`, racer drc's
  drc_own): `ring` around every rppd body and every gate (PolyRes, GatPoly), and `string`: every unit has a body of
  its size one pitch away on both sides and the same metal over it (tests/test_layout_rules_string.py holds both at
  their limits; tests/layout_rules2.py counts them a second way from the kit's lvsdb).

Measured on the example (its sizing at commit 3057fdf, `racer layout`, `racer drc`, `racer lvs`, `racer pex --cell
racer_dac` on one core each): 942.2 x 238.2 um (the string and trees 811.8 x 238.0 um, the logic 124 x 119 um);
layout 4.4 s; the kit's DRC (full deck, no density) 0 violations in 65 s; LVS match (1334 hv MOS, 256 rppd, with
sizes and pins) in 12 s; kpex 2.5D 8819 parasitic capacitors (7.88 pF in all) in 577 s. The sensors' sizings draw
the same cell at their unit sizes (small_on_5p, 10 bits: 2 x 2 um units, 812 x 180 um), which their sign-offs hold
to the same DRC and LVS.

Planted faults in the layout (tests/test_dac_layout_faults.py, deliberate test bugs in copies of the sign-off's GDS):
the top string unit (R255, beside VREFP) 5 % narrower fails LVS by its size (the schematic's DNL tolerates it, as
above); a Metal1 finger from tap 100's head pad one grid step nearer tap 101's than M1.b fails the kit's DRC with
M1.b alone (the same finger exactly at M1.b is clean on a crop); D7's stub cut fails LVS by its pin; a bar joining
D3's and D11's stubs fails LVS by the short.

The extracted view, run once outside the sign-off (kpex 2.5D of the example's layout; a copy of the library whose
racer_dac rows name the extracted view; racer sim at tt, ss_hot, ff_cold): every transfer row passes and reads as the
schematic's to 3 or 4 digits (dac_window 4.345e-4 / 7.206e-3 / 4.650e-4 LSB); dac_settle misses at ss_hot, 38.3 uV
against 12.6 uV (the b10 trial, 2048 to 3072; 2.4 uV at tt, 0.2 uV at ff_cold): the decay's time constant grows from
9.6 to 14.9 ns with the wiring of the tree roots E and O, the buses H and L and the unit outputs (360 fF of the
extraction's 7.88 pF; without them the trial reads 1.3 uV, with them at 0.6 x 12.2 uV). A layout that places the
swap and the unit switches at the tree roots and spaces E and O from the supply and code columns is the next step;
a string of wider units also meets it (2 x: 7.7 uV) at twice its current. The extracted netlist names the string's
taps n<k>: the Router reads a tap by its place on the chain, and lists every net a switch joins whatever the order
of its terminals (kpex writes a driver source first; tests/test_dac.py holds both).

Not built yet (cells/coverage.yaml, readout/parts/dac): the extracted view in the sign-off (kpex's 577 s of one core
on the example, and the sensors' extractions besides, do not fit CI's budget as the sign-off stands), the DAC's rows
after extraction, C_C's 16 units in racer_core's array, and the DAC in the converting loop (issue 21).

## Layout conventions

- Switched plates of C_S, C_R and C_C are cmim top plates (TopMetal1); V_x is the Metal5 side.
- C_S and C_R: 2x2 units each, interleaved in two rows (S R R S / R S S R), C_R units scaled in
  area about the same centres; C_C units in rows above and below, half each (an odd count: one at
  the centre, below); a ring of dummy units around; a p+ substrate guard ring (Activ + pSD + Cont +
  Metal1, VSS) closed around the array. Switches and inverters sit outside the ring.
- C_S's unit is square, the family's unit (C_C's and the dummies'). C_R's unit is a rectangle w x l
  (each side on 10 nm, within 3 % of square, its long side at most 10 nm beyond the array's largest
  square unit) chosen by the sizing so that the drawn C_R - C_S comes closest to the difference asked
  for; the sizing holds what is left against the reading_error limit and warns beyond it. The
  generator draws C_R's unit w across, l up; LVS compares cmim by area and perimeter.
- Any size the sizing gives (C_S 20 to 200 fF). An even C_C count: the array is 4 active columns
  wide; C_C's n_cc / 2 units each side take ceil(n_cc / 8) rows, the rows next to C_S / C_R full, the
  outermost holding the rest centred (an odd rest: columns 2, or 1 to 3 of 4), its empty slots
  dummies (the count the generator's `grid()` gives the schematic). The bottom C_C rows are the top
  rows' mirror image about the middle where every row holds an even count, else their point image:
  C_C's centroid is the array's centre, as C_S's and C_R's are.
- An odd C_C count cannot share that centre on a grid of even rows and columns (every unit centre
  is an odd multiple of half a pitch from it). Its array gets a middle column (dummies) and a centre
  row between the C_S / C_R rows (S R . R S / R S . S R): the centre row holds 1, 3 or 5 C_C units
  centred, bridged on TopMetal2 along y = 0 and out to the left lane of C_C's straps; the rest sit
  in rows above and below as an even count's do (the middle column's slots dummies, PR's and PS's
  middle exits run over them). Under the centre row's dummies V_x's tiles are joined by Metal3
  links below the VSS Metal5, so that C_S's and C_R's halves, which the middle column parts, meet.
  C_C is point-symmetric about the centre and its centroid is the centre.
- The generator draws C_S = C_R = 4 units and C_C of 1 to 48 units; any other count is bad input.
  The unit pitch follows the largest unit outline (plates TM1.b apart) and, on small units, grows so
  that PR's exit in the middle channel passes the C_C units beside it; the default sizes (C_S 100 fF,
  C_C 8 units) keep the geometry whose extracted figures were validated. `tests/test_layout_sweep.py`
  takes C_S 20 to 200 fF (and forced C_C counts, odd ones among them) through size, netlist, layout,
  the kit's DRC, RACER's rules and LVS.
- Labels on `<layer>/25` (KLayout LVS) and pins on `<layer>/2`, one per pin of the table above.


racer_comp (cells/racer_comp/layout.py):

- Eleven rows, each all nmos or all pmos, a routing channel between every two. Each row is drawn
  once as a half (fingers, ties, terminal landings) and placed mirrored on the left and as drawn
  on the right, each device there becoming its partner (M1 and M2, M11 and M12, ...) with the
  partner's nets from the schematic's DEVICES list; which row holds a device is the generator's
  table, and a device missing from it (or one too many) is a one-line error.
- The input pair in common centroid (M1 M2 | M2 M1), the cascodes M3/M4 above it in the same
  pattern, the tail's fingers beside them; VX enters at the bottom edge into a channel that holds
  only the pair's and the tail's gates; CLK and DOUT leave at the right edge beside the latch.
- p+ (VSS) and n+ (VDD) tie strips at the centre and both ends of every row and a closed p+ guard
  ring on VSS around the cell (the `ring` rule of its spec). The storage caps C21/C22 over the
  second stage's loads, C31/C32 over the third's (TopMetal1 on the floating L/K nodes).

Cells that place cells (hierarchy; the test library `tests/cases/library`: tiny_buf places tiny_inv twice):

- Layout: a generator builds the child's `CellLayout` with the child's own `build()` and places it
  with `CellLayout.place(child, name, nets, dx, dy, mirror_x, mirror_y)` (nets: every child pin to
  a parent net). The GDS holds each distinct child once as a cell of its own (its labels and pin
  shapes) and the parent references it; the parent joins a child pin by drawing metal onto its pin
  shape (`Instance.pin(name)`). The as-drawn netlist writes each child's .subckt once, first, and
  an `X<name>` line per instance. `Geo.place` still copies (flattens) a Geo.
- Schematic: the parent places the child's symbol by its bare name (`C {<child>.sym}`, racer.xsch's
  `Sch.cell`); `racer netlist` finds the child's room beside the parent's, appends its schematic
  folder to xschem's library path, and both netlists hold the child's .subckt after the parent's.
- LVS: the kit's LVS compares a hierarchical GDS against a hierarchical reference circuit by circuit
  (the GDS cell and the .subckt share the name); a child without a .subckt of its name is compared
  flattened into its parent (`run_lvs` lists such cells as `flattened`).
- Extraction: `racer pex` gives kpex the top cell flattened (kpex 0.6.12 mis-extracts placed cells:
  see racer/pex.py); the extracted netlist is one flat .subckt.

## Build folder

Everything generated goes under `build/` (ignored; `$RACER_BUILD` moves it): `build/sizing/` (the
one sizing), `build/signoff.md` (the report), `build/signoff_logs/`, and per cell `build/<cell>/`:
`layout/<cell>.gds` and fault variants `layout/<cell>_<fault>.gds`; `netlist/<cell>_lvs.spice` (LVS
reference) and `netlist/<cell>.spice` (simulation subckt); `drc/<gds-stem>/`, `lvs/<gds-stem>/`,
`pex/`, `sim/<bench>_<corner>_<view>[_<sample>][_<fault>]/`, `bench/<eq>_<corner>_<view>[_<fault>]/`
(`racer bench`: each equation's deck, DUT, `.spiceinit` and `limits.txt`, runnable by hand with
`ngspice -b deck.spice`), `results/*.json`. One run folder per
tool run: parallel runs never share one. Tests give each worker and each planted fault its own
build folder (`RACER_BUILD`).

## Results

Each check writes `build/<cell>/results/<name>.json` atomically: a list of records
`{"row": id, "cell": name, "corner": name or "-", "view": "schematic" | "extracted" | "layout",
"value": number, "unit": text, "used": {conditions, corner tokens, limits, the file checked
(`gds`, `netlist`), `topcell`; "fault" for a planted fault}, "detail": {...}}`. `drc.json`,
`lvs.json`, `pex.json` hold the checks of the cell's own layout (`build/<cell>/layout/<cell>.gds`);
a check of any other file writes `<step>_<gds-stem>.json` with `used.own_layout` false. `racer spec`
counts only records of its cell, of its own layout, and of no planted fault; it prints row, corner,
view, value, limit (in the row's unit, SI prefixes), verdict, then the one unmet list: the rows not
met, and (`--cell all`, and the sign-off of every cell) each item of the brief not built with what it
waits for; after the release any of them fails.

## Bad input

Every command checks its inputs and the folders and files it will write before it deletes or
writes anything: a missing or unreadable file, a folder given as a file, an unwritable folder, a
GDS whose top cell is not the cell, a net the layout does not have, a number with a space or
out of its range, a spec that is not one. It then prints one line on stderr and exits 2.

## Exit codes

0 pass, 1 a check failed, 2 bad input (one line on stderr, never a traceback).
