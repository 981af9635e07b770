# RACER's cells

One folder a cell, everything of the cell side by side; `library.yaml` names them, the top cell and
the corners they share. `racer <step> --cell NAME` takes any of them; `racer signoff` signs off all.

| cell | what it is | spec | schematic | layout | benches |
|---|---|---|---|---|---|
| racer_core | C_S, C_R (common centroid, dummies, guard ring), C_C, S1, S2, S3 | [spec.yaml](racer_core/spec.yaml) | [schematic/](racer_core/schematic/) | [layout.py](racer_core/layout.py) | [benches/](racer_core/benches/): ac, cal, meas |

Shared by every cell: `library.yaml` (corner tokens and corners), the layout primitives and rule
values (`racer/layout/`), the bench machinery and run folders (`racer/benches.py`, `racer/sim.py`).
