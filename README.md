# RACER

RACER sizes and signs off the charge-redistribution readout that digitises C_R - C_S
(J. T. Kung, H.-S. Lee, R. T. Howe, "A Digital Readout Technique for Capacitive Sensor
Applications"; the paper is in [docs/refs/](docs/refs/INDEX.md)). From C_S, C_R, C_P, V_ref and
the bit count it sizes the rest (C_C, delta = C_C / C_total, the comparator resolution, the S3
width, the averaging count), writes the hand analysis of eq. (1), (3)-(9) and kT/C, and proves
the result on a real cell on IHP SG13G2 (sg13_hv MOS at 3.3 V, cap_cmim): xschem schematic,
klayout.db layout of our own primitives, the kit's DRC and LVS, klayout-pex extraction, and
ngspice benches at corners and Monte Carlo, all held against one spec file.

This release carries the central cell, `racer_core`: C_S and C_R in a common-centroid cmim
array with dummies inside a p+ guard ring, C_C, the bottom-plate switches S1 and S2
(V_ref+, V_cm, V_ref- each), and S3. The comparator, SAR, DAC and the calibration cycle come
in later issues; until then their binding rows stand in the unmet list that CI prints.

## Set-up (a fresh Debian machine with the kit under `$PDK_ROOT`, default /opt/pdk)

```sh
bash scripts/setup.sh            # system packages, .venv with racer, .venv-pex with klayout-pex
source .venv/bin/activate
```

## Sign off the default example (the paper's 3 % case: C_S 100 fF, C_R 103 fF, C_P 1 pF)

```sh
make signoff                     # = racer signoff; report in build/racer_core/signoff.md
```

## Tests

<!-- test-command -->
```sh
make test
```

`make help` lists every step (`make size`, `netlist`, `layout`, `drc`, `lvs`, `pex`,
`sim-schematic`, `sim-extracted`, `sim-mc`, `spec`).

## The tool

| command | what it does |
|---|---|
| `racer size --cs 100f --cr 103f --cp 1p --vref 1.65 --bits 12 [--json] [--out DIR]` | first sizing and hand analysis; `--example` takes the spec's example |
| `racer netlist` | xschem batch netlists: LVS reference and simulation subckt |
| `racer layout [--fault NAME]` | the cell's GDS from our klayout.db primitives |
| `racer drc GDS` | kit's full DRC deck (extra rules, no density) and RACER's layout rules |
| `racer lvs GDS NETLIST` | kit's LVS, judged from the lvsdb (every circuit matches, no port error) |
| `racer pex GDS` | klayout-pex 2.5D extraction, checked to simulate |
| `racer sim` | ngspice benches: eq. (1), delta (eq. 4), S3 injection, at corners and Monte Carlo |
| `racer spec` | the spec table (row, corner, view, value, limit, verdict) and the unmet list |
| `racer signoff` | the whole road on the default example |

Every command exits 0 on pass, 1 when a check fails, 2 on bad input (one line, no traceback).

## Where things are

- `spec/racer_core.yaml`: the one spec: limits with their reasons, corners, bench conditions, the
  brief's binding rows and planted faults. `tests/test_spec.py` holds it against
  `../shared/brief/racer_brief.yaml`.
- `racer/`: the Python package. `design/`: xschem schematic and symbol. `benches/`: ngspice decks.
- `docs/design.md`: the cell's pins and devices, the contract between sizing, schematic, layout
  and benches. `docs/refs/`: the paper.
- `build/` (ignored): everything generated: GDS, netlists, run folders, results, reports.
