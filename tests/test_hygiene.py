"""Hygiene of the tests and the sources themselves (issue 17, section 5).

- An unknown kit is a made-up name (`nokit`), never a real kit of this machine (a kit under $PDK_ROOT,
  or the machine's $PDK): a real one could start to pass, or do something, the day RACER learns it.
- No wall-clock time is a verdict: no tool run has a timeout in seconds, no test asserts on elapsed
  time; a tool that could spin forever runs under racer.guard's limit of CPU seconds (a count of its
  own work). The guard's own tests spend a CPU second or two each, by count.
- The kit's DRC and LVS run under one Python, RACER's own.
"""
import ast
import os
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT
from racer import guard, kit

UNKNOWN_KIT = "nokit"
SOURCES = sorted([*(ROOT / "tests").glob("*.py"), *(ROOT / "racer").rglob("*.py"), *(ROOT / "cells").rglob("*.py"),
                  *(ROOT / "tests" / "cases").rglob("*.py")])


def _strings(path):
    """[(line, text)] of every string constant of a Python file."""
    tree = ast.parse(path.read_text(), str(path))
    return [(n.lineno, n.value) for n in ast.walk(tree) if isinstance(n, ast.Constant) and isinstance(n.value, str)]


def _pdk_values(path):
    """[(line, value)] of each string literal that follows "--pdk" in a list, tuple or call of a file."""
    out = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        seq = node.elts if isinstance(node, (ast.List, ast.Tuple)) else node.args if isinstance(node, ast.Call) else []
        for a, b in zip(seq, seq[1:]):
            if (isinstance(a, ast.Constant) and a.value == "--pdk" and isinstance(b, ast.Constant)
                    and not str(b.value).startswith("-")):                # a list of flags, not an argv
                out.append((b.lineno, b.value))
    return out


def real_kits():
    """The kits on this machine other than RACER's own: folders under $PDK_ROOT, and $PDK."""
    root = kit.pdk_root()
    names = {p.name for p in root.iterdir() if p.is_dir()} if root.is_dir() else set()
    names |= {os.environ["PDK"]} if os.environ.get("PDK") else set()
    return names - set(kit.KNOWN_KITS)


def test_the_unknown_kit_is_made_up():
    assert UNKNOWN_KIT not in kit.KNOWN_KITS
    assert not (kit.pdk_root() / UNKNOWN_KIT).exists()
    assert UNKNOWN_KIT not in real_kits()


def test_no_test_passes_a_real_kit_as_the_unknown_one():
    """Every --pdk a test or source passes is RACER's kit, `none` (the pure hand analysis) or `nokit`."""
    bad = [f"{p.relative_to(ROOT)}:{line}: --pdk {v}" for p in SOURCES for line, v in _pdk_values(p)
           if v not in (*kit.KNOWN_KITS, "none", UNKNOWN_KIT)]
    assert bad == []


def test_no_source_names_another_kit_as_a_value():
    """No string of a test or source is the name of another kit of this machine (a value handed to a
    step: an unknown kit must not be a real one). A sentence that names one is no such value."""
    others = real_kits()
    bad = [f"{p.relative_to(ROOT)}:{line}: {v!r}" for p in SOURCES for line, v in _strings(p) if v in others]
    assert bad == []


# ------------------------------------------------------------------- no wall-clock time is a verdict

WALL_CALLS = {("time", "monotonic"), ("time", "time"), ("time", "perf_counter"), ("signal", "alarm"),
              ("signal", "setitimer")}
TIME_WORDS = ("seconds", "elapsed", "wall", "duration")


def _dotted(node):
    return (node.value.id, node.attr) if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) else None


def test_no_tool_run_has_a_wall_clock_limit():
    """No subprocess (nor anything else) of RACER or its tests gets a timeout= in seconds, and nothing waits
    for TimeoutExpired or an alarm: a step's pass or fail never hangs on the clock. A tool that could spin
    forever runs under racer.guard's limit of CPU seconds instead."""
    bad = []
    for p in SOURCES:
        tree = ast.parse(p.read_text(), str(p))
        for n in ast.walk(tree):
            where = f"{p.relative_to(ROOT)}:{getattr(n, 'lineno', '?')}"
            if isinstance(n, ast.Call):
                bad += [f"{where}: timeout=" for k in n.keywords if k.arg == "timeout"]
                if _dotted(n.func) in {("signal", "alarm"), ("signal", "setitimer")}:
                    bad.append(f"{where}: {'.'.join(_dotted(n.func))}")
            if isinstance(n, ast.Attribute) and n.attr == "TimeoutExpired":
                bad.append(f"{where}: TimeoutExpired")
            if isinstance(n, ast.arg) and n.arg == "timeout":
                bad.append(f"{where}: a timeout parameter")
    assert bad == []


def test_no_assert_reads_elapsed_time():
    """No test asserts on a clock or on a figure of elapsed seconds (a record such as the layout sweep's
    summary.json is written, never judged)."""
    bad = []
    for p in sorted((ROOT / "tests").glob("*.py")):
        for a in (n for n in ast.walk(ast.parse(p.read_text(), str(p))) if isinstance(n, ast.Assert)):
            for n in ast.walk(a.test):
                word = (n.id if isinstance(n, ast.Name) else n.attr if isinstance(n, ast.Attribute)
                        else n.slice.value if isinstance(n, ast.Subscript) and isinstance(n.slice, ast.Constant)
                        and isinstance(n.slice.value, str) else "")
                if (isinstance(n, ast.Call) and _dotted(n.func) in WALL_CALLS) or word.lower().endswith(TIME_WORDS):
                    bad.append(f"{p.relative_to(ROOT)}:{a.lineno}")
                    break
    assert bad == []


# ---------------------------------------------------------------------------------- racer.guard

def _script(path, body):
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return path


def test_guard_passes_the_tool_through(tmp_path):
    """Under the guard a tool is itself: its exit code, output, arguments, environment and folder."""
    tool = _script(tmp_path / "tool", 'echo "$0 $1 $2 $RACER_X $PWD"; echo err >&2; exit 3\n')
    env = dict(os.environ, RACER_X="x")
    p = subprocess.run(guard.argv([tool, "a b", "c"], 60, env), capture_output=True, text=True, env=env,
                       cwd=tmp_path, stdin=subprocess.DEVNULL)
    assert (p.returncode, p.stdout, p.stderr) == (3, f"{tool} a b c x {tmp_path}\n", "err\n")
    assert guard.over(p.returncode, 60, "tool") is None


def test_guard_finds_the_tool_on_the_path_it_is_given(tmp_path):
    _script(tmp_path / "mytool", "exit 0\n")
    assert subprocess.run(guard.argv(["mytool"], 60, {"PATH": str(tmp_path)})).returncode == 0
    with pytest.raises(FileNotFoundError):
        guard.argv(["mytool"], 60, {"PATH": str(tmp_path / "none")})
    with pytest.raises(ValueError):
        guard.argv(["mytool"], 0, {"PATH": str(tmp_path)})


def test_guard_ends_a_spinning_tool_by_its_cpu_seconds(tmp_path):
    """A tool that never ends is stopped when it has used its CPU seconds (a count of its own work), and
    over() says so in one line; tools started from two threads at once each get their own limit."""
    spin = _script(tmp_path / "spin", "while :; do :; done\n")

    def one(_):
        return subprocess.run(guard.argv([spin], 1), capture_output=True, stdin=subprocess.DEVNULL).returncode
    with ThreadPoolExecutor(2) as ex:
        rcs = list(ex.map(one, range(2)))
    assert rcs == [-signal.SIGXCPU] * 2
    why = guard.over(rcs[0], 1, "spin")
    assert why == "spin used its 1 CPU seconds (a hang guard: it did not end)"
    assert not list(tmp_path.glob("core*"))                 # no core file


def test_guard_does_not_count_waiting(tmp_path):
    """Time a tool spends waiting (here asleep) is no CPU: it ends by itself, whatever the clock says."""
    nap = _script(tmp_path / "nap", "sleep 1.5; exit 0\n")
    assert subprocess.run(guard.argv([nap], 1), stdin=subprocess.DEVNULL).returncode == 0


def test_the_kits_drc_and_lvs_run_under_one_python(tmp_path, monkeypatch):
    """run_drc.py and run_lvs.py both run under kit.tool_python(), RACER's own Python (which has the
    klayout module both need), each under its CPU-seconds guard: a stand-in that records its arguments and
    then spins shows both, and each run ends at its limit with one line saying so."""
    import lvs_tiny
    from racer import drc, lvs
    from racer.errors import RacerInputError
    assert kit.tool_python() == sys.executable
    assert subprocess.run([kit.tool_python(), "-c", "import klayout.db"]).returncode == 0
    log = tmp_path / "argv.txt"
    fake = _script(tmp_path / "python", f'echo "$0 $1" >> {log}\nwhile :; do :; done\n')
    monkeypatch.setattr(kit, "tool_python", lambda: str(fake))
    monkeypatch.setattr(lvs, "LVS_CPU_S", 1)
    gds = lvs_tiny.draw(tmp_path / "tiny.gds", "match")
    net = lvs_tiny.reference(tmp_path / "tiny.spice")
    with pytest.raises(RacerInputError) as e:
        drc.run_kit_drc(gds, "tiny", tmp_path / "drc", cpu_s=1)
    assert "the kit's DRC used its 1 CPU seconds" in str(e.value) and "\n" not in str(e.value)
    r = lvs.run_lvs(gds, net, run_dir=tmp_path / "lvs")
    assert not r["ok"] and r["reasons"] == ["the kit's LVS used its 1 CPU seconds (a hang guard: it did not end)"]
    ran = [line.split() for line in log.read_text().splitlines()]
    assert [(Path(a).name, Path(b).name) for a, b in ran] == [("python", "run_drc.py"), ("python", "run_lvs.py")]
