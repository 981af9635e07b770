"""make cost (python -m racer.cost): it prints what the sign-off cost, per bench, and both forms' totals;
it is a benchmark, so nothing here holds a time, only that the counts are the plan's."""
import os
import re
import subprocess
import sys

from conftest import ROOT


def cost(build, *argv):
    env = dict(os.environ, RACER_BUILD=str(build))
    return subprocess.run([sys.executable, "-m", "racer.cost", *argv], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env, cwd=ROOT)


def test_cost_lists_each_bench_and_both_forms(signoff):
    p = cost(signoff["build"])
    assert p.returncode == 0, p.stderr
    out = p.stdout
    for cell in ("racer_core", "racer_comp"):
        assert f"== {cell} ==" in out
    rows = {(m.group(1), m.group(2), m.group(3)): (int(m.group(4)), int(m.group(5)))
            for m in re.finditer(r"^(\w+)\s+(schematic|extracted)\s+(racer sim --mc|racer sim|racer bench)\s+(\d+)"
                                 r"\s+[\d.]+\s+[\d.]+\s+[\d.]+\s+(\d+)", out, re.M)}
    # the short form's counts as run, the long form's as planned: 3 corners -> 7, 20 samples -> 200
    assert rows[("offset", "extracted", "racer sim --mc")] == (20, 200)
    assert rows[("loop", "schematic", "racer sim")] == (3, 7)
    assert rows[("tnoise", "schematic", "racer sim")] == (3, 3)           # its row's three corners in both forms
    assert rows[("eq7", "schematic", "racer bench")] == (3, 7)
    assert re.search(r"^short form: \d+ ngspice runs, \d+ CPU s of ngspice, tools \d+ s; on 2 cores about \d+ s", out, re.M)
    assert re.search(r"^long form: \d+ ngspice runs", out, re.M)
    assert "on 8 cores" in cost(signoff["build"], "--cores", "8").stdout


def test_cost_without_a_signoff_is_one_line(tmp_path):
    p = cost(tmp_path / "nothing")
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and "run `make signoff`" in p.stderr
    p = cost(tmp_path, "--cores", "0")
    assert p.returncode == 2 and "--cores must be at least 1" in p.stderr


def test_cost_counts_each_signed_off_sensor(sensors_signoff):
    """A sensor's sign-off (the sensor form) counts as run in its own folder, with each step's own CPU
    seconds from the report (the tools beside each other do not count twice), and make cost sums the
    sensors; it prints, and holds no time."""
    root = sensors_signoff["root"]
    for folder in sorted(p.parent for p in root.glob("*/sensor.yaml")):
        assert "| step | exit | seconds | CPU s | note |" in (folder / "signoff.md").read_text()
        out = cost(folder).stdout
        m = re.search(r"^sensor form: (\d+) ngspice runs, (\d+) CPU s of ngspice", out, re.M)
        assert m and int(m.group(1)) > 0 and int(m.group(2)) > 0, (folder.name, out[-1500:])
        assert re.search(r"^tools: .*drc [\d.]+ s", out, re.M), folder.name
    out = cost(sensors_signoff["build"]).stdout
    assert re.search(r"^the sensors add about \d+ s \([\d.]+ min\) on 2 cores", out, re.M), out[-1500:]
