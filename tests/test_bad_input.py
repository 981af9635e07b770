"""Bad input, as a new user types it: every `racer` subcommand answers with one line on stderr
(`racer <cmd>: error: ...`), exit 2, no traceback, and loses nothing.

Each case runs against a copy of the sign-off's build folder (RACER_BUILD; its run folders too, but
the Monte Carlo's), beside a folder of odd files (text that claims to be a GDS, a GDS of another
cell, binary files, folders where files are wanted, builds whose results folder is a file, ...).
Before and after each case every file of both folders is hashed: a bad input must leave each byte
where it was, and add no file. The one exception is a sizing that the sizing itself refuses (the
inputs pass their checks, no C_C fits; MOVES): `racer size --out DIR` then moves the earlier sizing in
DIR, each byte of it, to DIR/previous/, so that no step takes it for this one. Every case must fail at its input check: none starts DRC, LVS, kpex
or an ngspice run. The cases run two at a time, each of the two workers in its own copy.

Unwritable places are paths under an existing file, /proc/... and /dev/null/...: tests may run as
root, where a read-only folder does not stop a write.
"""
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT
from racer import cli

CELL = "racer_core"
MC_RUN = r"_\d{3}(_|$)"                      # Monte Carlo run folders of the sign-off: not copied
SIZE = ["--cs", "100f", "--cr", "103f", "--cp", "1p", "--vref", "1.65", "--bits", "12"]
RESULTS = {}                                  # case id -> passed
WORKERS = 2                                   # cases run side by side, each in its own build folder


def racer(*argv, build=None, env=None):
    """`racer argv` in a subprocess; env holds overrides of os.environ (None removes a variable)."""
    e = dict(os.environ)
    if build is not None:
        e["RACER_BUILD"] = str(build)
    for k, v in (env or {}).items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = str(v)
    return subprocess.run([sys.executable, "-m", "racer.cli", *map(str, argv)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=e, cwd=ROOT)


def size(**over):
    """`racer size` with the example's inputs, some replaced (as --opt=value, so '-1' stays a value),
    writing into the good build's sizing/: a bad value accepted silently would change its files."""
    argv = list(SIZE)
    for k, v in over.items():
        i = argv.index(f"--{k}")
        argv[i:i + 2] = [f"--{k}={v}"]
    return ["size", *argv, "--out", "{B}/sizing"]


# (id, argv, env overrides); {B} is the good build, {C} its cell folder, {J} the folder of odd files.
NOKIT = {"PDK_ROOT": "{J}/nokit"}
EMPTYKIT = {"PDK_ROOT": "{J}/emptykit"}            # the kit's folder there, its files not
# Cases whose inputs pass their checks but the sizing refuses them: the earlier sizing in the --out
# folder moves to <folder>/previous/, each byte kept (racer size; test_size.py holds it further).
MOVES = {"size-resolution-unreachable": "{B}/sizing", "size-comp-floor-above-lsb": "{B}/sizing"}
CASES = [
    # ---------------------------------------------------------------------------------------- size
    ("size-cs-word", size(cs="abc"), {}),
    ("size-cs-space-unit", size(cs="100 fF"), {}),
    ("size-cs-space-inside", size(cs="10 0f"), {}),
    ("size-cs-comma", size(cs="100,5f"), {}),
    ("size-cs-empty", size(cs=""), {}),
    ("size-cs-hex", size(cs="0x10"), {}),
    ("size-cs-zero", size(cs="0"), {}),
    ("size-cs-negative", size(cs="-100f"), {}),
    ("size-cs-nan", size(cs="nan"), {}),
    ("size-cs-inf", size(cs="inf"), {}),
    ("size-cs-overflow", size(cs="1e400"), {}),
    ("size-cs-wrong-unit", size(cs="100fV"), {}),
    ("size-cs-tiny", size(cs="1a"), {}),
    ("size-cs-huge", size(cs="1"), {}),
    ("size-cr-negative", size(cr="-103f"), {}),
    ("size-cp-huge", size(cp="1e300"), {}),
    ("size-cp-above-max", size(cp="1n"), {}),
    ("size-cp-negative", size(cp="-1p"), {}),
    ("size-vref-tiny", size(vref="1n"), {}),
    ("size-vref-zero", size(vref="0"), {}),
    ("size-vref-too-big", size(vref="2"), {}),
    ("size-vref-farad", size(vref="1.65F"), {}),
    ("size-bits-zero", size(bits="0"), {}),
    ("size-bits-fraction", size(bits="12.5"), {}),
    ("size-bits-huge", size(bits="99999999999999999999"), {}),
    ("size-bits-negative", size(bits="-3"), {}),
    ("size-bits-exponent", size(bits="1e1"), {}),
    ("size-missing-inputs", ["size", "--cs", "100f", "--out", "{B}/sizing"], {}),
    ("size-pdk-unknown", ["size", *SIZE, "--pdk", "nokit", "--out", "{B}/sizing"], {}),
    ("size-out-is-file", ["size", "--example", "--out", "{B}/sizing/sizes.json"], {}),
    ("size-out-under-file", ["size", "--example", "--out", "{B}/sizing/sizes.json/sub"], {}),
    ("size-out-proc", ["size", "--example", "--out", "/proc/racer_sizing"], {}),
    ("size-out-dev-null", ["size", "--example", "--out", "/dev/null/sizing"], {}),
    ("size-out-tcl-is-folder", ["size", "--example", "--out", "{J}/size_out"], {}),
    ("size-sequence-not-1-6-9", ["size", *SIZE, "--sequence", "5", "--out", "{B}/sizing"], {}),
    ("size-sequence-word", ["size", *SIZE, "--sequence", "nine", "--out", "{B}/sizing"], {}),
    ("size-range-below-difference", ["size", *SIZE, "--range", "1f", "--out", "{B}/sizing"], {}),
    ("size-resolution-negative", ["size", *SIZE, "--resolution=-50a", "--out", "{B}/sizing"], {}),
    ("size-resolution-unreachable", ["size", *SIZE, "--resolution", "1a", "--out", "{B}/sizing"], {}),
    ("size-averages-fraction", ["size", *SIZE, "--averages-max", "2.5", "--out", "{B}/sizing"], {}),
    ("size-t-bit-volts", ["size", *SIZE, "--t-bit", "250nV", "--out", "{B}/sizing"], {}),
    ("size-t-reset-zero", ["size", *SIZE, "--t-reset", "0", "--out", "{B}/sizing"], {}),
    ("size-temp-below-zero-kelvin", ["size", *SIZE, "--temp=-300", "--out", "{B}/sizing"], {}),
    ("size-comp-floor-above-lsb", ["size", *SIZE, "--comp-res-min", "1m", "--out", "{B}/sizing"], {}),
    ("size-pdk-none-then-layout", ["layout", "--sizes", "{J}/nokit_sizes.json", "--out", "{J}/x.gds"], {}),
    # ---------------------------------------------------------------------------------------- read
    ("read-no-reading", ["read", "--vref", "5", "--ratio", "0.4"], {}),
    ("read-both-readings", ["read", "--vdac", "0.1", "--code", "5", "--vref", "5", "--ratio", "0.4"], {}),
    ("read-code-beyond", ["read", "--code", "4096", "--vref", "5", "--ratio", "0.4"], {}),
    ("read-vdac-beyond-span", ["read", "--vdac", "6", "--vref", "5", "--ratio", "0.4"], {}),
    ("read-ratio-zero", ["read", "--vdac", "0.1", "--vref", "5", "--ratio", "0"], {}),
    ("read-sequence-11", ["read", "--vdac", "0.1", "--vref", "5", "--ratio", "0.4", "--sequence", "11"], {}),
    ("read-no-sequence", ["read", "--vdac", "0.1", "--vref", "5", "--ratio", "0.4"], {}),
    ("read-sizes-folder", ["read", "--sizes", "{J}/folder", "--code", "1"], {}),
    ("read-sizes-garbage", ["read", "--sizes", "{J}/garbage.tcl", "--code", "1"], {}),
    ("read-sizes-not-a-sizing", ["read", "--sizes", "{C}/results/sim_schematic_tt.json", "--code", "1"], {}),
    # --------------------------------------------------------------------------------------- bench
    ("bench-eq-nosuch", ["bench", "--eq", "eq2"], {}),
    ("bench-corner-nosuch", ["bench", "--corner", "tt,nosuch"], {}),
    ("bench-jobs-zero", ["bench", "--jobs", "0"], {}),
    ("bench-fault-nosuch", ["bench", "--fault", "nosuch"], {}),
    ("bench-fault-old-name", ["bench", "--fault", "dac_sign"], {}),
    ("bench-fault-of-layout", ["bench", "--fault", "spacing_cut"], {}),
    ("bench-sizes-lacks-keys", ["bench", "--sizes", "{J}/object.json"], {}),
    ("bench-sizes-no-kit", ["bench", "--sizes", "{J}/nokit_sizes.json"], {}),
    ("bench-netlist-lvs-flavour", ["bench", "--netlist", "{C}/netlist/racer_core_lvs.spice"], {}),
    ("bench-no-kit", ["bench"], NOKIT),
    ("bench-build-is-file", ["bench"], {"RACER_BUILD": "{J}/afile"}),
    ("bench-results-is-file", ["bench", "--eq", "eq4"], {"RACER_BUILD": "{J}/b_results_file"}),
    # ------------------------------------------------------------------------------------- netlist
    ("netlist-cell-nosuch", ["netlist", "--cell", "nosuch"], {}),
    ("netlist-cell-empty", ["netlist", "--cell", ""], {}),
    ("netlist-sizes-missing", ["netlist", "--sizes-tcl", "{J}/nope.tcl"], {}),
    ("netlist-sizes-folder", ["netlist", "--sizes-tcl", "{J}/folder"], {}),
    ("netlist-sizes-binary", ["netlist", "--sizes-tcl", "{J}/binary.bin"], {}),
    ("netlist-sizes-empty", ["netlist", "--sizes-tcl", "{J}/empty"], {}),
    ("netlist-sizes-garbage", ["netlist", "--sizes-tcl", "{J}/garbage.tcl"], {}),
    ("netlist-sizes-lacks-key", ["netlist", "--sizes-tcl", "{J}/lacks.tcl"], {}),
    ("netlist-sizes-negative", ["netlist", "--sizes-tcl", "{J}/negative.tcl"], {}),
    ("netlist-sizes-count-fraction", ["netlist", "--sizes-tcl", "{J}/fraction.tcl"], {}),
    ("netlist-sizes-json-given", ["netlist", "--sizes-tcl", "{B}/sizing/sizes.json"], {}),
    ("netlist-schematic-missing", ["netlist", "--schematic", "{J}/nope.sch"], {}),
    ("netlist-out-is-file", ["netlist", "--out", "{B}/sizing/sizes.json"], {}),
    ("netlist-out-under-file", ["netlist", "--out", "{J}/afile/sub"], {}),
    ("netlist-out-proc", ["netlist", "--out", "/proc/racer_netlist"], {}),
    ("netlist-no-kit", ["netlist"], NOKIT),
    ("netlist-kit-empty", ["netlist"], EMPTYKIT),
    ("netlist-out-brace", ["netlist", "--out", "{J}/brace{{x}}"], {}),
    ("netlist-no-xschem", ["netlist"], {"PATH": "/usr/bin:/bin"}),
    ("netlist-build-is-file", ["netlist"], {"RACER_BUILD": "{J}/afile"}),
    ("netlist-build-under-file", ["netlist"], {"RACER_BUILD": "{J}/afile/build"}),
    ("netlist-netlist-folder-is-file", ["netlist"], {"RACER_BUILD": "{J}/b_netlist_file"}),
    ("netlist-out-spice-is-folder", ["netlist", "--out", "{J}/net_out"], {}),
    # -------------------------------------------------------------------------------------- layout
    ("layout-cell-nosuch", ["layout", "--cell", "nosuch"], {}),
    ("layout-fault-nosuch", ["layout", "--fault", "nosuch"], {}),
    ("layout-fault-empty", ["layout", "--fault", ""], {}),
    ("layout-fault-old-name", ["layout", "--fault", "top_plate_short"], {}),
    ("layout-fault-of-sim", ["layout", "--fault", "c_c_halved"], {}),
    ("layout-sizes-missing", ["layout", "--sizes", "{J}/nope.json"], {}),
    ("layout-sizes-folder", ["layout", "--sizes", "{J}/folder"], {}),
    ("layout-sizes-binary", ["layout", "--sizes", "{J}/binary.bin"], {}),
    ("layout-sizes-empty", ["layout", "--sizes", "{J}/empty"], {}),
    ("layout-sizes-list", ["layout", "--sizes", "{J}/list.json"], {}),
    ("layout-sizes-string", ["layout", "--sizes", "{J}/string.json"], {}),
    ("layout-sizes-lacks-keys", ["layout", "--sizes", "{J}/object.json"], {}),
    ("layout-sizes-negative", ["layout", "--sizes", "{J}/negative.json"], {}),
    ("layout-sizes-one-metre", ["layout", "--sizes", "{J}/metre.json"], {}),
    ("layout-sizes-nan", ["layout", "--sizes", "{J}/nan.json"], {}),
    ("layout-sizes-tcl-given", ["layout", "--sizes", "{B}/sizing/sizes.tcl"], {}),
    ("layout-out-folder", ["layout", "--out", "{C}/layout"], {}),
    ("layout-out-folder-gds", ["layout", "--out", "{J}/folder.gds"], {}),
    ("layout-drawn-is-folder", ["layout", "--out", "{J}/lay_out/x.gds"], {}),
    ("layout-out-trailing-slash", ["layout", "--out", "{J}/new/"], {}),
    ("layout-out-under-file", ["layout", "--out", "{J}/afile/x.gds"], {}),
    ("layout-out-proc", ["layout", "--out", "/proc/racer.gds"], {}),
    ("layout-out-suffix", ["layout", "--out", "{J}/x.txt"], {}),
    ("layout-build-is-file", ["layout"], {"RACER_BUILD": "{J}/afile"}),
    # ----------------------------------------------------------------------------------------- drc
    ("drc-cell-nosuch", ["drc", "--cell", "nosuch"], {}),
    ("drc-gds-missing", ["drc", "{J}/nope.gds"], {}),
    ("drc-gds-folder", ["drc", "{J}/folder"], {}),
    ("drc-gds-text", ["drc", "{J}/text.gds"], {}),
    ("drc-gds-empty", ["drc", "{J}/empty.gds"], {}),
    ("drc-gds-truncated", ["drc", "{J}/truncated.gds"], {}),
    ("drc-gds-other-top", ["drc", "{J}/other.gds"], {}),
    ("drc-gds-cell-not-top", ["drc", "{J}/wrapper.gds"], {}),
    ("drc-topcell-nosuch", ["drc", "--topcell", "nosuch"], {}),
    ("drc-run-dir-file", ["drc", "--run-dir", "{J}/afile"], {}),
    ("drc-run-dir-under-file", ["drc", "--run-dir", "{J}/afile/run"], {}),
    ("drc-run-dir-proc", ["drc", "--run-dir", "/proc/racer_drc"], {}),
    ("drc-run-dir-results", ["drc", "--run-dir", "{C}/results"], {}),
    ("drc-run-dir-cell-build", ["drc", "--run-dir", "{C}"], {}),
    ("drc-no-kit", ["drc"], NOKIT),
    ("drc-kit-empty", ["drc"], EMPTYKIT),
    ("drc-build-is-file", ["drc"], {"RACER_BUILD": "{J}/afile"}),
    ("drc-results-is-file", ["drc"], {"RACER_BUILD": "{J}/b_results_file"}),
    ("drc-own-gds-is-folder", ["drc"], {"RACER_BUILD": "{J}/b_views_folders"}),
    # ----------------------------------------------------------------------------------------- lvs
    ("lvs-cell-nosuch", ["lvs", "--cell", "nosuch"], {}),
    ("lvs-gds-missing", ["lvs", "{J}/nope.gds", "{C}/netlist/racer_core_lvs.spice"], {}),
    ("lvs-gds-text", ["lvs", "{J}/text.gds", "{C}/netlist/racer_core_lvs.spice"], {}),
    ("lvs-gds-other-top", ["lvs", "{J}/other.gds", "{C}/netlist/racer_core_lvs.spice"], {}),
    ("lvs-netlist-missing", ["lvs", "{C}/layout/racer_core.gds", "{J}/nope.spice"], {}),
    ("lvs-netlist-folder", ["lvs", "{C}/layout/racer_core.gds", "{J}/folder"], {}),
    ("lvs-netlist-binary", ["lvs", "{C}/layout/racer_core.gds", "{J}/binary.bin"], {}),
    ("lvs-netlist-empty", ["lvs", "{C}/layout/racer_core.gds", "{J}/empty"], {}),
    ("lvs-netlist-other-subckt", ["lvs", "{C}/layout/racer_core.gds", "{J}/other.spice"], {}),
    ("lvs-topcell-nosuch", ["lvs", "--topcell", "nosuch"], {}),
    ("lvs-run-dir-file", ["lvs", "--run-dir", "{J}/afile"], {}),
    ("lvs-run-dir-under-file", ["lvs", "--run-dir", "{J}/afile/run"], {}),
    ("lvs-run-dir-foreign", ["lvs", "--run-dir", "{C}/netlist"], {}),
    ("lvs-no-kit", ["lvs"], NOKIT),
    ("lvs-kit-empty", ["lvs"], EMPTYKIT),
    ("lvs-netlist-sim-flavour", ["lvs", "{C}/layout/racer_core.gds", "{C}/netlist/racer_core.spice"], {}),
    ("lvs-build-is-file", ["lvs"], {"RACER_BUILD": "{J}/afile"}),
    ("lvs-results-is-file", ["lvs"], {"RACER_BUILD": "{J}/b_results_file"}),
    ("lvs-own-netlist-is-folder", ["lvs"], {"RACER_BUILD": "{J}/b_views_folders_net"}),
    # ----------------------------------------------------------------------------------------- pex
    ("pex-cell-nosuch", ["pex", "--cell", "nosuch"], {}),
    ("pex-net-nosuch", ["pex", "--net", "NOSUCH"], {}),
    ("pex-net-empty", ["pex", "--net", ""], {}),
    ("pex-net-on-unlabelled", ["pex", "{J}/other.gds", "--topcell", "other", "--net", "NOSUCH"], {}),
    ("pex-gds-missing", ["pex", "{J}/nope.gds"], {}),
    ("pex-gds-folder", ["pex", "{J}/folder"], {}),
    ("pex-gds-text", ["pex", "{J}/text.gds"], {}),
    ("pex-gds-other-top", ["pex", "{J}/other.gds"], {}),
    ("pex-topcell-nosuch", ["pex", "--topcell", "nosuch"], {}),
    ("pex-schematic-missing", ["pex", "--schematic", "{J}/nope.spice"], {}),
    ("pex-schematic-folder", ["pex", "--schematic", "{J}/folder"], {}),
    ("pex-schematic-other-subckt", ["pex", "--schematic", "{J}/other.spice"], {}),
    ("pex-schematic-binary", ["pex", "--schematic", "{J}/binary.bin"], {}),
    ("pex-out-is-file", ["pex", "--out", "{J}/afile"], {}),
    ("pex-out-under-file", ["pex", "--out", "{J}/afile/pex"], {}),
    ("pex-out-proc", ["pex", "--out", "/proc/racer_pex"], {}),
    ("pex-out-build-folder", ["pex", "--out", "{B}"], {}),
    ("pex-pdk-unknown", ["pex", "--pdk", "nokit"], {}),
    ("pex-mode-unknown", ["pex", "--mode", "X"], {}),
    ("pex-no-kpex", ["pex"], {"RACER_PEX_VENV": "{J}/no-venv"}),
    ("pex-no-kit", ["pex"], NOKIT),
    ("pex-kit-empty", ["pex"], EMPTYKIT),
    ("pex-schematic-sim-flavour", ["pex", "--schematic", "{C}/netlist/racer_core.spice"], {}),
    ("pex-build-is-file", ["pex"], {"RACER_BUILD": "{J}/afile"}),
    ("pex-results-is-file", ["pex"], {"RACER_BUILD": "{J}/b_results_file"}),
    # ----------------------------------------------------------------------------------------- sim
    ("sim-cell-nosuch", ["sim", "--cell", "nosuch"], {}),
    ("sim-corner-nosuch", ["sim", "--corner", "nosuch"], {}),
    ("sim-corner-empty", ["sim", "--corner", ""], {}),
    ("sim-fault-nosuch", ["sim", "--fault", "nosuch"], {}),
    ("sim-fault-old-name", ["sim", "--fault", "s3_wide_nocal"], {}),
    ("sim-bench-nosuch", ["sim", "--bench", "nosuch"], {}),
    ("sim-view-unknown", ["sim", "--view", "layout"], {}),
    ("sim-mc-one", ["sim", "--mc", "1"], {}),
    ("sim-mc-zero", ["sim", "--mc", "0"], {}),
    ("sim-mc-negative", ["sim", "--mc=-5"], {}),
    ("sim-mc-word", ["sim", "--mc", "many"], {}),
    ("sim-seed-negative", ["sim", "--mc", "2", "--seed=-1"], {}),
    ("sim-seed-without-mc", ["sim", "--seed", "5"], {}),
    ("sim-jobs-zero", ["sim", "--corner", "tt", "--jobs", "0"], {}),
    ("sim-jobs-negative", ["sim", "--corner", "tt", "--jobs=-1"], {}),
    ("sim-jobs-word", ["sim", "--jobs", "all"], {}),
    ("sim-netlist-lvs-flavour", ["sim", "--netlist", "{C}/netlist/racer_core_lvs.spice"], {}),
    ("sim-netlist-missing", ["sim", "--netlist", "{J}/nope.spice"], {}),
    ("sim-netlist-folder", ["sim", "--netlist", "{J}/folder"], {}),
    ("sim-netlist-binary", ["sim", "--netlist", "{J}/binary.bin"], {}),
    ("sim-netlist-empty", ["sim", "--netlist", "{J}/empty"], {}),
    ("sim-netlist-other-subckt", ["sim", "--netlist", "{J}/other.spice"], {}),
    ("sim-sizes-missing", ["sim", "--sizes", "{J}/nope.json"], {}),
    ("sim-sizes-list", ["sim", "--sizes", "{J}/list.json"], {}),
    ("sim-sizes-lacks-keys", ["sim", "--sizes", "{J}/object.json"], {}),
    ("sim-sizes-binary", ["sim", "--sizes", "{J}/binary.bin"], {}),
    ("sim-no-kit", ["sim", "--corner", "tt"], NOKIT),
    ("sim-kit-empty", ["sim", "--corner", "tt"], EMPTYKIT),
    ("sim-build-is-file", ["sim"], {"RACER_BUILD": "{J}/afile"}),
    ("sim-results-is-file", ["sim", "--corner", "tt"], {"RACER_BUILD": "{J}/b_results_file"}),
    ("sim-own-netlist-is-folder", ["sim"], {"RACER_BUILD": "{J}/b_views_folders_net"}),
    ("sim-run-folder-is-file", ["sim", "--corner", "tt"], {"RACER_BUILD": "{J}/b_sim_file"}),
    # ---------------------------------------------------------------------------------------- spec
    ("spec-cell-nosuch", ["spec", "--cell", "nosuch"], {}),
    ("spec-spec-missing", ["spec", "--spec", "{J}/nope.yaml"], {}),
    ("spec-spec-folder", ["spec", "--spec", "{J}/folder"], {}),
    ("spec-spec-list", ["spec", "--spec", "{J}/list.yaml"], {}),
    ("spec-spec-rows-null", ["spec", "--spec", "{J}/rows_null.yaml"], {}),
    ("spec-spec-limit-word", ["spec", "--spec", "{J}/limit_word.yaml"], {}),
    ("spec-spec-binary", ["spec", "--spec", "{J}/binary.bin"], {}),
    ("spec-spec-empty", ["spec", "--spec", "{J}/empty"], {}),
    ("spec-spec-not-yaml", ["spec", "--spec", "{J}/broken.yaml"], {}),
    ("spec-spec-with-all-cells", ["spec", "--cell", "all", "--spec", "{J}/rows_null.yaml"], {}),
    ("spec-results-is-file", ["spec", "--results", "{J}/afile"], {}),
    ("spec-results-missing", ["spec", "--results", "{J}/nope"], {}),
    ("spec-results-value-word", ["spec", "--results", "{J}/res_word"], {}),
    ("spec-results-binary", ["spec", "--results", "{J}/res_binary"], {}),
    ("spec-results-not-json", ["spec", "--results", "{J}/res_broken"], {}),
    ("spec-results-not-records", ["spec", "--results", "{J}/res_list"], {}),
    ("spec-results-json-folder", ["spec", "--results", "{J}/res_folder"], {}),
    ("spec-results-corner-list", ["spec", "--results", "{J}/res_corner"], {}),
    ("spec-spec-other-cell", ["spec", "--spec", "{J}/other_cell.yaml"], {}),
    ("spec-spec-revised", ["spec", "--spec", "{J}/revised.yaml"], {}),
    ("spec-sizes-missing", ["spec", "--sizes", "{J}/nope.json"], {}),
    ("spec-build-is-file", ["spec"], {"RACER_BUILD": "{J}/afile"}),
    ("spec-own-results-is-file", ["spec"], {"RACER_BUILD": "{J}/b_results_file"}),
    # ------------------------------------------------------------------------------------- signoff
    ("signoff-cell-nosuch", ["signoff", "--cell", "nosuch"], {}),
    ("signoff-jobs-zero", ["signoff", "--jobs", "0"], {}),
    ("signoff-jobs-negative", ["signoff", "--jobs=-1"], {}),
    ("signoff-jobs-word", ["signoff", "--jobs", "all"], {}),
    ("signoff-no-kit", ["signoff"], NOKIT),
    ("signoff-kit-empty", ["signoff"], EMPTYKIT),
    ("signoff-no-tools", ["signoff"], {"PATH": "/usr/bin:/bin"}),
    ("signoff-no-kpex", ["signoff"], {"RACER_PEX_VENV": "{J}/no-venv"}),
    ("signoff-report-folder", ["signoff", "--report", "{J}/folder"], {}),
    ("signoff-report-trailing-slash", ["signoff", "--report", "{J}/new/"], {}),
    ("signoff-report-under-file", ["signoff", "--report", "{J}/afile/signoff.md"], {}),
    ("signoff-report-suffix", ["signoff", "--report", "{J}/signoff.txt"], {}),
    ("signoff-report-proc", ["signoff", "--report", "/proc/racer_signoff.md"], {}),
    ("signoff-build-is-file", ["signoff"], {"RACER_BUILD": "{J}/afile"}),
    ("signoff-build-under-file", ["signoff"], {"RACER_BUILD": "{J}/afile/build"}),
    ("signoff-results-is-file", ["signoff"], {"RACER_BUILD": "{J}/b_results_file"}),
    ("signoff-results-prev-is-file", ["signoff"], {"RACER_BUILD": "{J}/b_prev_file"}),
    ("signoff-keep-bad-results", ["signoff", "--keep"], {"RACER_BUILD": "{J}/b_bad_results"}),
    ("signoff-logs-is-file", ["signoff"], {"RACER_BUILD": "{J}/b_logs_file"}),
]


# -------------------------------------------------------------------------------------- the folders

def _skip_runs(cell_dir):
    """copytree's ignore: the Monte Carlo run folders (sim/<bench>_<corner>_<view>_<sample>/, many)."""
    def ignore(folder, names):
        if Path(folder) == cell_dir / "sim":
            return [n for n in names if re.search(MC_RUN, n)]
        return []
    return ignore


def _write_gds(path, top, child=None):
    import klayout.db as kdb
    ly = kdb.Layout()
    if child is not None:
        ly.read(str(child))
        inner = ly.top_cells()[0]
        c = ly.create_cell(top)
        c.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans()))
    else:
        c = ly.create_cell(top)
        c.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    ly.write(str(path))


def _small_build(src, dst, views=("sizing", "layout", "netlist")):
    """A build folder with the good one's sizing and views (no run folders, no results)."""
    if "sizing" in views:
        shutil.copytree(src / "sizing", dst / "sizing")
    for v in views:
        if v != "sizing":
            shutil.copytree(src / CELL / v, dst / CELL / v)
    return dst


def _odd_files(j, good):
    """The folder of odd inputs a new user gives."""
    from racer import spec as specmod
    import yaml
    j.mkdir(parents=True)
    c = good / CELL
    (j / "afile").write_text("just a file\n")
    (j / "binary.bin").write_bytes(bytes(range(128, 256)) * 4)
    (j / "empty").write_bytes(b"")
    (j / "empty.gds").write_bytes(b"")
    (j / "folder").mkdir()
    (j / "folder.gds").mkdir()
    (j / "text.gds").write_text("not a layout, a note about one\n")
    (j / "truncated.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    _write_gds(j / "other.gds", "other")
    _write_gds(j / "wrapper.gds", "wrapper", child=c / "layout" / f"{CELL}.gds")
    (j / "other.spice").write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    (j / "list.json").write_text("[1, 2, 3]\n")
    (j / "string.json").write_text('"sizes"\n')
    (j / "object.json").write_text('{"kit": "ihp-sg13g2"}\n')
    (j / "emptykit" / "ihp-sg13g2").mkdir(parents=True)
    sizes = json.loads((good / "sizing" / "sizes.json").read_text())
    d = sizes["cells"][CELL]["devices"]
    d["unit_cs"]["w"] = -abs(d["unit_cs"]["w"])
    (j / "negative.json").write_text(json.dumps(sizes))
    sizes = json.loads((good / "sizing" / "sizes.json").read_text())
    d = sizes["cells"][CELL]["devices"]
    d["s3"]["wn"] = 1.0                                 # a metre: u forgotten
    (j / "metre.json").write_text(json.dumps(sizes))
    d["s3"]["wn"] = float("nan")
    (j / "nan.json").write_text(json.dumps(sizes))
    (j / "nokit_sizes.json").write_text(json.dumps(dict(sizes, kit="none", cells={}, units=None)))   # --pdk none
    tcl = (good / "sizing" / "sizes.tcl").read_text().splitlines()
    (j / "garbage.tcl").write_text("hello, xschem\n")
    (j / "lacks.tcl").write_text("\n".join(ln for ln in tcl if "unit_cs_w)" not in ln) + "\n")
    (j / "negative.tcl").write_text("\n".join(ln.replace(ln.split()[-1], "-" + ln.split()[-1])
                                              if "unit_cs_w)" in ln else ln for ln in tcl) + "\n")
    (j / "fraction.tcl").write_text("\n".join("set ::racer(unit_cs_n) 2.5" if "unit_cs_n)" in ln else ln
                                              for ln in tcl) + "\n")
    spec = specmod.read_yaml(ROOT / "cells" / CELL / "spec.yaml")
    (j / "list.yaml").write_text("- cell: racer_core\n- rows: []\n")
    (j / "rows_null.yaml").write_text(yaml.safe_dump(dict(spec, rows=None)))
    word = dict(spec, rows=[dict(r) for r in spec["rows"]])
    first = next(r for r in word["rows"] if r.get("limit"))
    first["limit"] = {k: "lots" for k in first["limit"]}
    (j / "limit_word.yaml").write_text(yaml.safe_dump(word))
    (j / "broken.yaml").write_text("rows: [\n  - id: x\n")
    for name, text in (("res_word", '[{"row": "drc_kit", "value": "abc"}]'), ("res_broken", "{"),
                       ("res_list", "[1, 2]")):
        (j / name).mkdir()
        (j / name / "drc.json").write_text(text + "\n")
    (j / "res_binary").mkdir()
    (j / "res_binary" / "drc.json").write_bytes(bytes(range(128, 256)))
    (j / "res_folder" / "drc.json").mkdir(parents=True)
    (j / "res_corner").mkdir()
    (j / "res_corner" / "drc.json").write_text('[{"row": "drc_kit", "corner": ["tt"], "value": 0}]\n')
    (j / "other_cell.yaml").write_text(yaml.safe_dump(dict(spec, cell="other")))
    revised = dict(spec, rows=[dict(r) for r in spec["rows"]])   # a limit eased, its first figure quoted
    delta = next(r for r in revised["rows"] if r["id"] == "delta")
    delta["revised"] = {"was": dict(delta["limit"]), "reason": "eased once when the benches fixed C_P " * 3}
    delta["limit"] = {"min": 0.120, "max": 0.160}
    (j / "revised.yaml").write_text(yaml.safe_dump(revised))
    # output folders where one of the files to write is a folder
    for f in ("size_out/sizes.tcl", f"net_out/{CELL}.spice", "lay_out/x_drawn.spice"):
        (j / f).mkdir(parents=True)
    # builds with a file where a folder is wanted, or a folder where a file is wanted
    b = _small_build(good, j / "b_sim_file")
    shutil.copytree(c / "results", b / CELL / "results")
    for bench in ("ac", "cal"):
        shutil.copytree(c / "sim" / f"{bench}_tt_schematic", b / CELL / "sim" / f"{bench}_tt_schematic")
    (b / CELL / "sim" / "meas_tt_schematic").write_text("not a folder\n")
    b = _small_build(good, j / "b_bad_results")
    shutil.copytree(c / "results", b / CELL / "results")
    (b / CELL / "results" / "zz_binary.json").write_bytes(bytes(range(128, 256)))
    b = _small_build(good, j / "b_logs_file")
    shutil.copytree(c / "results", b / CELL / "results")
    (b / "signoff_logs").write_text("not a folder\n")
    b = _small_build(good, j / "b_results_file")
    (b / CELL / "results").write_text("not a folder\n")
    b = _small_build(good, j / "b_prev_file")
    shutil.copytree(c / "results", b / CELL / "results")
    (b / CELL / "results.prev").write_text("not a folder\n")
    b = _small_build(good, j / "b_netlist_file", views=("sizing",))
    (b / CELL).mkdir()
    (b / CELL / "netlist").write_text("not a folder\n")
    b = _small_build(good, j / "b_views_folders", views=("sizing",))
    (b / CELL / "layout" / f"{CELL}.gds").mkdir(parents=True)
    b = _small_build(good, j / "b_views_folders_net", views=("sizing", "layout"))
    (b / CELL / "netlist" / f"{CELL}_lvs.spice").mkdir(parents=True)
    (b / CELL / "netlist" / f"{CELL}.spice").mkdir(parents=True)
    return j


def _world(src, base):
    """(good build, odd files) in `base`: a copy of the sign-off's build folder, the odd inputs beside it,
    and a pristine copy of both to put back what a case that failed changed (no case sees another's)."""
    good = base / "build"
    shutil.copytree(src, good, ignore=_skip_runs(src / CELL))
    odd = _odd_files(base / "odd", good)
    for d in (good, odd):
        shutil.copytree(d, base / "pristine" / d.name)
    return good, odd


def _restore(*folders):
    for d in folders:
        shutil.rmtree(d)
        shutil.copytree(d.parent / "pristine" / d.name, d)


_HASHED = {}                                  # path -> (stat key, sha256)


def snapshot(*roots):
    """{file: sha256} of every file under the roots. A file whose inode, size, mtime and ctime are those
    of its last hashing has not been written since (ctime no program can set back): its hash is reused."""
    out = {}
    for root in roots:
        for folder, _, files in os.walk(root):
            for n in files:
                p = Path(folder) / n
                if not p.is_file():
                    out[str(p)] = "(not a file)"
                    continue
                st = p.stat()
                key = (st.st_ino, st.st_size, st.st_mtime_ns, st.st_ctime_ns)
                seen = _HASHED.get(str(p))
                if seen is None or seen[0] != key:
                    seen = _HASHED[str(p)] = (key, hashlib.sha256(p.read_bytes()).hexdigest())
                out[str(p)] = seen[1]
    return out


def _fill(x, good, odd):
    return str(x).format(B=good, C=good / CELL, J=odd)


# ------------------------------------------------------------------------------------------- tests

def _moved(before, after, folder):
    """The changes of a refused sizing: each sizing file in `folder` moved, its bytes kept, into
    folder/previous/ (replacing what was there). [] if that is all that changed, else what else did."""
    want = {k: v for k, v in before.items() if not k.startswith(f"{folder}/previous/")}
    for name in ("sizes.json", "sizes.tcl", "hand_analysis.md"):
        k = f"{folder}/{name}"
        if k in before:
            want.pop(k)
            want[f"{folder}/previous/{name}"] = before[k]
    return sorted(k for k in want.keys() | after.keys() if want.get(k) != after.get(k))


def _run(case, good, odd):
    """Run one case in its world: (the process, its argv as run, the files it changed, added or lost; for
    a case of MOVES what changed beyond the move of the earlier sizing, and whether that move happened)."""
    cid, argv, env = case
    argv = [_fill(a, good, odd) for a in argv]
    before = snapshot(good, odd)
    p = racer(*argv, build=good, env={k: _fill(v, good, odd) for k, v in env.items()})
    after = snapshot(good, odd)
    changed = sorted(k for k in before.keys() | after.keys() if before.get(k) != after.get(k))
    if cid in MOVES:
        folder = _fill(MOVES[cid], good, odd)
        moved = bool(changed) and f"{folder}/sizes.json" in before and f"{folder}/sizes.json" not in after
        changed = _moved(before, after, folder) if moved else changed + ["(the earlier sizing did not move)"]
    if before != after:
        _restore(good, odd)
    return p, argv, changed


@pytest.fixture(scope="module")
def outcomes(signoff, tmp_path_factory, request):
    """{case id: (process, argv, changed files)} of the selected cases, run WORKERS at a time, each
    worker in a world of its own and its cases one after the other."""
    src = signoff["build"]
    need = [src / "sizing" / "sizes.json", src / "sizing" / "sizes.tcl", src / CELL / "layout" / f"{CELL}.gds",
            src / CELL / "netlist" / f"{CELL}.spice", src / CELL / "netlist" / f"{CELL}_lvs.spice",
            src / CELL / "pex" / f"{CELL}_pex.spice", src / CELL / "results" / "drc.json",
            src / CELL / "sim" / "ac_tt_schematic" / "meas.txt", src / CELL / "sim" / "cal_tt_schematic" / "meas.txt"]
    missing = [str(p) for p in need if not p.is_file()]
    assert not missing, f"the sign-off did not make {missing}:\n" + signoff["out"][-3000:]
    chosen = {item.callspec.params["case"][0] for item in request.session.items   # this file's cases only
              if getattr(item, "originalname", None) == "test_bad_input" and hasattr(item, "callspec")
              and getattr(item, "module", None) is request.module}
    todo = [c for c in CASES if c[0] in chosen]
    n = max(1, min(WORKERS, len(todo)))
    worlds = [_world(src, tmp_path_factory.mktemp("bad_input")) for _ in range(n)]

    def work(k):
        return {c[0]: _run(c, *worlds[k]) for c in todo[k::n]}

    with ThreadPoolExecutor(n) as pool:
        return {cid: got for part in pool.map(work, range(n)) for cid, got in part.items()}


@pytest.mark.parametrize("case", CASES, ids=[c[0] for c in CASES])
def test_bad_input(case, outcomes):
    cid, argv, env = case
    RESULTS[cid] = False
    p, ran, changed = outcomes[cid]
    said = f"racer {' '.join(ran)} (env {env}): exit {p.returncode}\nstdout:\n{p.stdout[-1500:]}\n" \
           f"stderr:\n{p.stderr[-1500:]}"
    assert "Traceback" not in p.stdout + p.stderr, said
    assert p.returncode == 2, said
    lines = p.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"racer {argv[0]}: error: "), said
    if cid in MOVES:
        assert lines[0].endswith(f"(the earlier sizing moved to {ran[ran.index('--out') + 1]}/previous/)"), said
    assert not changed, f"files changed, added or lost: {changed[:10]}\n" + said
    RESULTS[cid] = True


def test_count_of_bad_inputs(capsys):
    per_cmd = {}
    for cid, argv, _ in CASES:
        per_cmd[argv[0]] = per_cmd.get(argv[0], 0) + 1
    ids = [c[0] for c in CASES]
    assert len(set(ids)) == len(ids), "case ids repeat"
    assert len({(tuple(a), tuple(sorted(e.items()))) for _, a, e in CASES}) == len(CASES), "a case repeats"
    tried, passed = len(RESULTS), sum(RESULTS.values())
    with capsys.disabled():
        print(f"\nbad inputs tried: {tried}, passed: {passed}")
    assert len(CASES) >= 70
    assert set(per_cmd) == set(cli.COMMANDS)                       # every command has its bad inputs
    assert min(per_cmd.values()) >= 4, per_cmd
