"""Hygiene of the tests and the sources themselves (issue 17, section 5).

- An unknown kit is a made-up name (`nokit`), never a real kit of this machine (a kit under $PDK_ROOT,
  or the machine's $PDK): a real one could start to pass, or do something, the day RACER learns it.
"""
import ast
import os
from pathlib import Path

from conftest import ROOT
from racer import kit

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
