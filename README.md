# RACER

RACER sizes and signs off the charge-redistribution readout that digitises C_R - C_S
(J. T. Kung, H.-S. Lee, R. T. Howe, "A Digital Readout Technique for Capacitive Sensor
Applications"; the paper is in [docs/refs/](docs/refs/INDEX.md)). From C_S, C_R, C_P, V_ref and
the bit count it sizes the rest (C_C, delta = C_C / C_total, the comparator resolution, the S3
width, the averaging count), writes the hand analysis of eq. (1), (3)-(9) and kT/C, and proves
the result on a real cell on IHP SG13G2 (sg13_hv MOS at 3.3 V, cap_cmim): xschem schematic,
klayout.db layout of our own primitives, the kit's DRC and LVS, klayout-pex extraction, and
ngspice benches at corners and Monte Carlo, all held against one spec file.

RACER is a library of cells, each a room of its own under `cells/<name>/` (its spec, schematic,
layout generator and benches side by side; `make cells` lists them). Today it holds three cells:
`racer_core`, C_S and C_R in a common-centroid cmim array with dummies inside a p+ guard ring,
C_C, the bottom-plate switches S1 and S2 (V_ref+, V_cm, V_ref- each), and S3; and `racer_comp`,
the comparator with its preamplifier, which racer_core's S3 closes in unity feedback (the paper's
closed loop), with two auto-zeroed gain stages and a StrongARM latch, signed off with racer_core
and the sensor's C_P around it; and `racer_dac`, the DAC that drives C_C (a 256-unit rppd string, two
switch trees and 16 unit outputs, one per unit of C_C), signed off on its schematic (its transfer at the
form's corners and over Monte Carlo, its settling in one conversion) and laid out (kit DRC, RACER's own
layout rules and LVS), not yet on its extracted view. That is not yet the readout: the DAC's extracted
view, the SAR and sequencer, the
calibration cycle and switching sequences 1, 6 and 9 at transistor level, the readout laid out whole,
its LEF, Verilog-A model and datasheet, the brief's four binding rows, and the brief's planted faults
caught on the real readout all wait for later issues (racer_core's equation benches drive an ideal
DAC, preamp and comparator, and prove none of them). `cells/coverage.yaml` maps every item of the
brief to the spec row or test that proves it, or to the issue it waits for; CI prints the one unmet
list (`racer spec --cell all`): every row not met, with its best figure, and every item of the brief
not built, with what it waits for.

## Set-up (a fresh Debian machine with the kit under `$PDK_ROOT`, default /opt/pdk)

```sh
bash scripts/setup.sh            # system packages, .venv with racer, .venv-pex with klayout-pex
source .venv/bin/activate
```

`.venv` is made from `python3` (3.11 or newer; `$PYTHON` names another). klayout-pex installs only on
Python 3.12: `scripts/setup-pex.sh` takes `$PEX_PYTHON`, else `python3.12` on PATH, else uv's
(`uv python find 3.12`), else pyenv's 3.12.x; with none it installs one with `uv python install 3.12` where
uv is, or the distribution's `python3.12` and `python3.12-venv` where apt has them (Debian 13 has not), or
ends with one line naming what to install (`bash scripts/setup-pex.sh --find-python` shows its choice).
The kit's DRC and LVS (`run_drc.py`, `run_lvs.py`) run under `.venv`'s Python, RACER's own, both of them,
whatever `$PYTHON_EXE` or `python3` on PATH is.

## Sign off the default example (the paper's 3 % case: C_S 100 fF, C_R 103 fF, C_P 1 pF)

```sh
make signoff                     # = racer signoff: every cell, the short form CI runs; report in build/signoff.md
```

`make signoff-full` is the long form (every corner of the library, the long Monte Carlo); `make cost`
prints what the last sign-off cost (each bench's ngspice runs, CPU and wall seconds, the tools' times,
both forms' totals projected to 2 cores, and what the signed-off sensors add; it runs none).

## Sign off your own sensor (one command)

```sh
racer signoff --cs 30f --cr 31f --cp 5p --vref 1.65 --bits 10 [--sequence 1|6|9 --averages-max 64 ...]
make signoff SENSOR="--cs 30f --cr 31f --cp 5p --vref 1.65 --bits 10"      # the same
```

It sizes, draws, checks (DRC, LVS, extraction) and simulates every cell for that sensor in a build folder
of its own, `build/sensors/<name>/` (its `signoff.md` names the sensor); `--sensor FILE.yaml` takes a sensor
file (`inputs: {cs: 30f, cr: 31f, cp: 5p, vref: 1.65, bits: 10}`, `options: {sequence: 1}`), `--form sensor`
the quicker form CI uses, `--long` every corner and the Monte Carlo. The example is the default; nothing
overwrites a sizing it was not asked to make.

**The envelope RACER signs off:** C_S and C_R 20 to 200 fF, C_P 0.5 to 5 pF, 8 to 12 bits, switching
sequences 1, 6 and 9 (the paper's capacitors and parasitics lie inside it). Each sized figure is sized at the
library's corner where it is worst (the kit's devices measured at every corner: `racer/kit_corners.json`,
`make kit-corners`), and the hand analysis prints its margin at tt and there. Inside the envelope the sized
design passes every row of every cell at every corner and view of the short form, or the row stands in the
unmet list with its best figure; outside it, or where a bound cannot be met, `racer size` ends with exit 2
and one line naming the bound, by how much it misses and each option that alone would fit. The resolution
the kT/C floor allows: the 0.05 fF target takes up to 8 averages on C_P up to 1 pF and up to 64 on 2 to
5 pF (`--averages-max 64`); a larger C_P also lengthens the reset (the comparator keeps its 160 uA tail:
380 ns for 30/31 fF on 5 pF) and the comparator's decision noise there misses its row (the unmet list).
`cells/sensors.yaml` lists the three sensors at the envelope's edges that CI signs off besides the example
(`make signoff-sensors`; `make signoff-sensors-full` for the long form).

## Tests

<!-- test-command -->
```sh
make test
```

`make help` lists every step (`make size`, `netlist`, `layout`, `drc`, `lvs`, `pex`,
`sim-schematic`, `sim-extracted`, `sim-mc`, `mc-long`, `bench`, `spec`, `signoff`, `signoff-full`,
`cost`); each takes `CELL=<name>` (default the top cell). The steps use the sizing in `build/sizing/`,
whatever options made it; only when there is none do they size the default example. Only `make size`
and the sign-offs (`make signoff`, `signoff-full`: the default example's whole road) (re)write it. After a refused `racer size --out build/sizing` (which moves the sizing before it
to `build/sizing/previous/`) they stop and say so. `make
paper-tables` rewrites `tests/cases/paper_tables.json` (Tables I-IV) from the paper's text in
`docs/refs/`; a test holds the committed file to it. `make kit-corners` re-measures the kit's device
facts at every corner of the library (its MOS, cap and res sections) with ngspice (transmission-gate
conductance and capacitance on and off, the pmos alone at three quarters of VDD, thresholds, kp, gm, the
pmos Early voltage, the cmim factor, the rppd's sheet, contact heads and capacitance) into `racer/kit_corners.json`, which `racer.kit.corner_facts`
reads and `tests/test_kit_corners.py` re-measures.

## The tool

Every step but `size` takes `--cell NAME` (default the library's top cell, `cells/library.yaml`).

| command | what it does |
|---|---|
| `racer size --cs 100f --cr 103f --cp 1p --vref 1.65 --bits 12 [options] [--json] [--out DIR]` | the sizing and its hand analysis (eq. 1, 3-10, kT/C): C_C chosen between its range, delta, LSB and noise bounds, each sized figure with the bound that set it, its margin and its reason; options with defaults and units (`--sequence 1/6/9`, `--range`, `--resolution`, `--averages-max`, `--t-bit`, `--t-reset`, `--temp`, `--vos`, ...: `racer size --help`); `--pdk none` is the paper's pure hand analysis; `--example` takes the top cell's example; the steps read `build/sizing/`; when the sizing refuses the inputs (no C_C fits, ...) an earlier sizing in `--out DIR` moves to `DIR/previous/`, so that no step takes it for this one |
| `racer read (--vdac V \| --code N) (--sizes FILE \| --vref V --ratio C_C/C [--bits B] (--sequence N \| --meas plus/minus))` | a DAC reading to dC/C by eq. (2)/(8), with the eq. (9) error bar and C_R - C_S over the sequence's g; the sequence is the sizing's: from `--sizes` (with V_ref, bits, C_C and C_S), else `--sequence N` (1, 6 or 9 as `racer size` sizes them; any of Table IV's 1..10) or `--meas plus/minus` (the paper's 5 and 1); with none of them it asks for one (exit 2) |
| `racer bench [--eq LIST] [--corner C]` | one ngspice bench per equation (1, 3, 4, 5, 6, 7, 8/9, 10) for the sized design, written into its own folder (deck, measures, limits) that runs by hand, each simulated figure against its hand figure |
| `racer netlist` | xschem batch netlists: LVS reference and simulation subckt |
| `racer layout [--fault NAME]` | the cell's GDS from its generator on our klayout.db primitives |
| `racer drc [GDS]` | kit's full DRC deck (extra rules, no density) and RACER's layout rules |
| `racer lvs [GDS NETLIST]` | kit's LVS, judged from the lvsdb (every circuit matches, no port error) |
| `racer pex [GDS]` | klayout-pex 2.5D extraction, canonicalised, checked to simulate |
| `racer sim [--view V] [--corner C] [--bench LIST] [--mc [N]] [--long]` | the cell's ngspice benches at the form's corners (or `--corner`) and in Monte Carlo, one thread a run, every core |
| `racer spec [--cell all] [--long]` | the spec table (row, corner, view, value, limit, verdict), the limits that follow the sizing (expression and value), and the unmet list (with `--cell all`, every item of the brief not built too) |
| `racer signoff [--long \| --form sensor] [--cs .. --cr .. --cp .. --vref .. --bits .. [options] \| --sensor NAME\|FILE\|all]` | the whole road for every cell, for the example (build/, report `build/signoff.md`) or a sensor (its own `build/sensors/<name>/`, the report naming it); `--sensor all` each sensor of `cells/sensors.yaml`, with `build/sensors/signoff.md` over them |

Every command exits 0 on pass, 1 when a check fails, 2 on bad input (one line, no traceback); it
checks its inputs and output folders before it deletes or writes anything. No step passes or fails on
the clock: xschem, kpex, the kit's DRC and LVS run under a hang guard that counts the CPU seconds each
uses (`racer/guard.py`), far above what they need, and the times the reports print are records.

## Where things are

- `cells/library.yaml`: the cells, the top cell, corner tokens and corners (defined once), the
  forms (short: CI's corners; long: every corner), and the coverage table. `$RACER_CELLS` names
  another library folder.
- `cells/coverage.yaml`: every item of the brief and where it is proven (a spec row, a test) or the
  issue it waits for; `tests/test_coverage.py` holds it against the brief.
- `tests/cases/second_measurements.yaml`: every row the spec tables print, with its second
  measurement (another bench's record, a deck of its own, or a hand figure from the same corner's
  model values), its tolerance and what it catches, or what it waits for; `tests/test_second.py`
  holds every printed row to one entry, checks each comparison at every corner and view of the
  build, and plants a factor of 2, a swapped sign and a best-for-worst into a copy of the records.
- `cells/<cell>/`: a room with everything of the cell: `spec.yaml` (the one spec of the cell: pins,
  limits with their reasons, numbers or expressions over the sizing, bench conditions, the benches
  of each row, the brief's binding rows and planted faults: each fault of the benches with every row it
  drives past a limit and the side, `tests/test_plant.py` runs them all), `sizing.py` (its devices from the
  system's budget), `schematic/`, `layout.py`, `benches/`. A limit's min and max are inclusive,
  below and above strict (for new rows; a limit as first written keeps its keys). A new cell is a new room and one
  line in `library.yaml`; `racer.cells` holds each room to its interface. `tests/test_spec.py` holds the
  specs against `../shared/brief/racer_brief.yaml`.
- `racer/`: the Python package (the system budget, the steps, the shared layout primitives and
  rules, one SPICE reader, one expression evaluator); no cell's name or net is typed there.
  `racer.deckread` reads back from a rendered deck what it ran under (corner sections, .temp, supply,
  V_cm, V_ref, C_P, reltol, .noise and .ac bands, Monte Carlo seed); `tests/test_decks.py` holds every
  deck of the sign-off against the library's corners, the sizing and the spec's conditions: a record's
  `used` is the tool's copy of the spec, not proof of what ran.
- `docs/design.md`: the contract between sizing, schematic, layout and benches. `docs/refs/`: the paper.
- `build/` (ignored): everything generated: `sizing/`, `<cell>/` (GDS, netlists, run folders,
  results), `signoff.md`.
