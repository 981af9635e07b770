# racer_core/schematic/: the racer_core schematic

- `racer_core.sch`, `racer_core.sym`: xschem schematic and symbol of the cell, flat, kit symbols
  only (`sg13g2_pr/sg13_hv_nmos`, `sg13_hv_pmos`, `cap_cmim`; `ipin`/`iopin`). Pins and their
  order are the spec's (`pins:` in ../spec.yaml).
- `draw.py`: wrote both files; re-run it after a change of topology, then commit the
  two files it writes (a test holds the committed files against what it draws).

## No size in the schematic

Every W, L and cmim w/l is an attribute `tcleval($::racer(<device>_<key>))`; `racer netlist` sources
`build/sizing/sizes.tcl` (written by `racer size`) before it loads the schematic. A cap instance
stands for all its units and names their count by key (`units=unit_cs_n`): the batch script renames
`CS` to the vector `CS[n-1:0]` just before netlisting, so xschem writes n unit instances, one cmim
each, as the layout draws them (the kit's LVS combines parallel units on both sides; each unit
draws its own mismatch in Monte Carlo). The dummy count (`unit_dummy_n`) is not a sizing result:
the layout generator's `netlist_params()` gives it (racer.floorplan, the array rule the layout
follows) and `racer netlist` passes it in a units file beside the sizes.

Open the schematic in xschem with the sizes loaded:

    PDK=ihp-sg13g2 xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
        --tcl "source build/sizing/sizes.tcl; source build/racer_core/netlist/racer_core_units.tcl" \
        cells/racer_core/schematic/racer_core.sch

(a netlist written from the GUI has one unit per cap: netlist with `racer netlist`).

## No ptap1

A plain p+ ring (Activ + pSD + Cont + Metal1) ties the substrate by a short in the kit's LVS: it
extracts no ptap1 device and the nmos bulk lands on the ring's net (VSS). The deck extracts a ptap1
only under a `Substrate` (40/0) marker with a `sub!` text (63/0), and then compares its area and
perimeter (layout numbers). The schematic therefore has nmos bulks on VSS and no ptap1.
