"""The Makefile's targets never overwrite a sizing they were not asked to make: only `make size`
(re)sizes build/sizing; every other target uses the sizing there is and sizes the default example
only when there is none (an order-only prerequisite: an old sizes.json is not out of date). Each target
is dry-run (`make -n`): nothing is built, no tool runs."""
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

RACER = "RACER_STUB"                      # the racer command as make prints it

pytestmark = pytest.mark.skipif(shutil.which("make") is None, reason="no make")


def targets():
    """Every target `make help` lists (the `## ` comment)."""
    text = (ROOT / "Makefile").read_text()
    return re.findall(r"^([a-z0-9-]+):.*## ", text, re.M)


def dry(target, build):
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    p = subprocess.run(["make", "-n", "-C", str(ROOT), target, f"RACER_BUILD={build}", f"RACER={RACER}"],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, env=env)
    assert p.returncode == 0, (target, p.stderr)
    return p.stdout


def sizes_runs(out):
    return [ln for ln in out.splitlines() if re.search(rf"{RACER}\s+size\b", ln)]


def test_only_size_sizes_over_a_sizing(tmp_path):
    sizing = tmp_path / "sizing"
    sizing.mkdir()
    (sizing / "sizes.json").write_text("{}\n")
    os.utime(sizing / "sizes.json", (0, 0))          # older than every source: still the sizing asked for
    names = targets()
    assert {"size", "netlist", "layout", "drc", "lvs", "pex", "sim-schematic", "sim-extracted", "sim-mc",
            "mc-long", "bench", "spec", "cost"} <= set(names), names
    for t in names:
        runs = sizes_runs(dry(t, tmp_path))
        if t == "size":
            assert runs == [f"{RACER} size --example --out {tmp_path}/sizing"], runs
        else:                                 # (signoff and signoff-full run `racer signoff`, the example's road)
            assert runs == [], (t, runs)


def test_the_steps_size_the_example_only_when_there_is_none(tmp_path):
    for t in ("netlist", "layout", "drc", "lvs", "pex", "bench", "sim-mc"):
        runs = sizes_runs(dry(t, tmp_path))
        assert runs == [f"{RACER} size --example --out {tmp_path}/sizing"], (t, runs)


def test_after_a_refused_sizing_the_steps_stop(tmp_path):
    """racer size moved the earlier sizing to previous/ when it refused: the steps do not size the
    example in its place, they stop (exit 2) and say why."""
    (tmp_path / "sizing" / "previous").mkdir(parents=True)
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    p = subprocess.run(["make", "-C", str(ROOT), "netlist", f"RACER_BUILD={tmp_path}", "RACER=false"],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, env=env)
    assert p.returncode == 2 and "refused" in p.stderr and "previous" in p.stderr, p.stderr
    assert sorted(q.name for q in tmp_path.rglob("*")) == ["previous", "sizing"]
