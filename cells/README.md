# RACER's cells

One folder a cell, everything of the cell side by side; `library.yaml` names them, the top cell and
the corners they share. `racer <step> --cell NAME` takes any of them; `racer signoff` signs off all.

| cell | what it is | spec | sizing | schematic | layout | benches |
|---|---|---|---|---|---|---|
| racer_core | C_S, C_R (common centroid, dummies, guard ring), C_C, S1, S2, S3 | [spec.yaml](racer_core/spec.yaml) | [sizing.py](racer_core/sizing.py): unit caps, S3, S1/S2, inverters | [schematic/](racer_core/schematic/) | [layout.py](racer_core/layout.py) | [benches/](racer_core/benches/): ac, cal, meas; eq1..eq10 |
| racer_comp | the comparator: a telescopic preamp closed by racer_core's S3, two auto-zeroed gain stages, a StrongARM latch, a set-reset latch for DOUT | [spec.yaml](racer_comp/spec.yaml) | [sizing.py](racer_comp/sizing.py): the comparator from C_total and the resolution | [schematic/](racer_comp/schematic/) | [layout.py](racer_comp/layout.py) | [benches/](racer_comp/benches/): loop, step, decision, offset, opoff, noise, tnoise (racer_core and C_P around it) |

A room holds all of its cell; `racer.cells` holds each room to one interface (docs/design.md, "A
library of cells"). A new cell is a new room and one line in `library.yaml`. Shared by every cell:
`library.yaml` (forms, corner tokens and corners), the system budget (`racer/sizing.py`), the layout
primitives and rule values (`racer/layout/`), the schematic writer (`racer/xsch.py`), the SPICE reader
(`racer/spice.py`), the bench machinery and run folders (`racer/benches.py`, `racer/runs.py`). A
cell's benches may put other cells around it (its figures.py `AROUND`: racer_comp's benches take
racer_core's netlist of the same view from the build folder), and a cell may place others (its
layout and schematic); the library's order puts those cells first.
