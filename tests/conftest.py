"""Shared fixtures. The sign-off build runs once per session, in $RACER_BUILD (CI) or a tmp folder."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def racer(*argv, build=None, timeout=None):
    env = dict(os.environ)
    if build is not None:
        env["RACER_BUILD"] = str(build)
    return subprocess.run([sys.executable, "-m", "racer.cli", *map(str, argv)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env, cwd=ROOT, timeout=timeout)


@pytest.fixture(scope="session")
def signoff(tmp_path_factory):
    """Run `racer signoff` once; tests read its build folder (build/<cell>/ inside RACER_BUILD)."""
    base = Path(os.environ.get("RACER_BUILD") or tmp_path_factory.mktemp("build"))
    cell = base / "racer_core"
    found = {"build": base, "cell": cell, "sizing": base / "sizing", "report": base / "signoff.md"}
    if os.environ.get("RACER_REUSE_BUILD") == "1" and (base / "signoff.md").is_file():
        return dict(found, rc=0, out="(reused)")
    p = racer("signoff", build=base)
    print(p.stdout[-4000:], p.stderr[-2000:])
    return dict(found, rc=p.returncode, out=p.stdout + p.stderr)
