"""Shared fixtures. The sign-off build runs once per session, in $RACER_BUILD (CI) or a tmp folder.

Tests that would run a tool (ngspice, DRC, LVS, PEX) on the default example's own cells read the
sign-off's build folder instead (the `signoff` fixture): it ran each of them once already."""
import functools
import json
import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def _shared():
    """The shared folder beside the project (the brief, the paper); from a git worktree of the project,
    the one beside its main checkout."""
    here = ROOT.parent / "shared"
    if here.is_dir():
        return here
    q = subprocess.run(["git", "rev-parse", "--path-format=absolute", "--git-common-dir"], cwd=ROOT,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    main = Path(q.stdout.strip()).parent if q.returncode == 0 and q.stdout.strip() else ROOT
    return main.parent / "shared"


SHARED = _shared()


def racer(*argv, build=None, env=None):
    """`racer argv` in a subprocess (`env`: variables added to this process's). No timeout: no wall-clock time
    is a test's verdict (a tool that could spin forever runs under racer.guard's CPU-seconds limit; CI's budget
    is .ci/run's)."""
    env = dict(os.environ, **(env or {}))
    if build is not None:
        env["RACER_BUILD"] = str(build)
    return subprocess.run([sys.executable, "-m", "racer.cli", *map(str, argv)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env, cwd=ROOT)


@functools.lru_cache(maxsize=None)
def _example_json():
    p = racer("size", "--example", "--json")
    assert p.returncode == 0, p.stderr
    return p.stdout


def example_sizes():
    """The default example's sizing (`racer size --example`, sizes.json's content), computed once; a
    fresh copy each call. Module level too: parametrized tests read limits over it at collection."""
    return json.loads(_example_json())["sizes"]


def pytest_collection_modifyitems(session, config, items):
    """The tests that read the sensors' sign-off run last: it runs in the background (`signoff` starts it) while the
    others run, most of them on one core."""
    late = [i for i in items if "sensors_signoff" in getattr(i, "fixturenames", ())]
    items[:] = [i for i in items if i not in late] + late


_SENSORS = {}    # the sensors' sign-off started in the background: its process and its output file


@pytest.fixture(scope="session")
def signoff(tmp_path_factory):
    """Run `racer signoff` once; tests read its build folder (build/<cell>/ inside RACER_BUILD). Then start the
    sensors' sign-off (`sensors_signoff`) in the background on one job: the test suite runs mostly on one core, so
    the other signs the sensors off meanwhile. At the session's end a sensors' run that no test waited for is
    ended (its process group)."""
    base = Path(os.environ.get("RACER_BUILD") or tmp_path_factory.mktemp("build"))
    cell = base / "racer_core"
    found = {"build": base, "cell": cell, "sizing": base / "sizing", "report": base / "signoff.md"}
    if os.environ.get("RACER_REUSE_BUILD") == "1" and (base / "signoff.md").is_file():
        yield dict(found, rc=0, out="(reused)")
        return
    p = racer("signoff", build=base)
    print(p.stdout[-4000:], p.stderr[-2000:])
    if p.returncode == 0 or (base / "signoff.md").is_file():
        out = tmp_path_factory.getbasetemp() / "sensors_signoff.out"
        fh = open(out, "w")
        _SENSORS["proc"] = subprocess.Popen(
            [sys.executable, "-m", "racer.cli", "signoff", "--sensor", "all", "--form", "sensor", "--jobs", "1"],
            stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=ROOT, start_new_session=True,
            env=dict(os.environ, RACER_BUILD=str(base)))
        _SENSORS.update(out=out, fh=fh)
    yield dict(found, rc=p.returncode, out=p.stdout + p.stderr)
    proc = _SENSORS.get("proc")
    if proc is not None and proc.poll() is None:       # no test waited for it: end it, its tools with it
        os.killpg(proc.pid, signal.SIGTERM)
        proc.wait()


@pytest.fixture(scope="session")
def sensors_signoff(signoff):
    """`racer signoff --sensor all --form sensor`, once: each sensor of cells/sensors.yaml in its own folder,
    <build>/sensors/<name>/. `signoff` started it in the background; this waits for it to end."""
    base = signoff["build"]
    found = {"build": base, "root": base / "sensors", "report": base / "sensors" / "signoff.md"}
    if os.environ.get("RACER_REUSE_BUILD") == "1" and found["report"].is_file():
        return dict(found, rc=0, out="(reused)")
    proc = _SENSORS.get("proc")
    if proc is None:              # the example's sign-off wrote no report: the sensors' runs as they stand
        p = racer("signoff", "--sensor", "all", "--form", "sensor", build=base)
        return dict(found, rc=p.returncode, out=p.stdout + p.stderr)
    rc = proc.wait()
    _SENSORS["fh"].close()
    out = _SENSORS["out"].read_text()
    print(out[-4000:])
    return dict(found, rc=rc, out=out)


@pytest.fixture(scope="session")
def planted(signoff, tmp_path_factory):
    """Each planted fault of the benches run once a session, at tt on the schematic, its rows' benches only
    (tests/plant.py): the table's test and the cells' own fault tests read the same runs. At the session's end
    the CPU seconds of their ngspice runs go to <basetemp>/planted_cpu.json (a record, never a verdict)."""
    from plant import Planted
    p = Planted(signoff, tmp_path_factory, racer)
    yield p
    cpu = {f"{c}/{f}": dict(v["cpu"]) for (c, f), v in p.done.items()}
    if cpu:
        out = tmp_path_factory.getbasetemp() / "planted_cpu.json"
        total = sum(sum(x.values()) for x in cpu.values())
        out.write_text(json.dumps({"faults": cpu, "total": total}, indent=1) + "\n")
        print(f"\nplanted faults: {len(cpu)} run, {total:.1f} CPU s of ngspice ({out})")
