"""scripts/setup-pex.sh finds (or installs) Python 3.12 the way a fresh machine can: python3.12 on PATH, uv,
pyenv wherever its root is, else uv's or the distribution's install, else one line naming what to install.

Each case runs the script's functions (the script, sourced, only defines them) in a bash whose PATH is a
folder made here: a few system tools, and stand-ins for python3.12, uv, pyenv, apt-cache and apt-get that
answer as those would. A stand-in Python passes the script's check when it exits 0. Nothing is installed,
and the project's .venv-pex is not touched."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "setup-pex.sh"
TOOLS = ("bash", "sh", "env", "sed", "grep", "ls", "sort", "readlink", "dirname", "cat", "mkdir", "chmod", "true")
GOOD = "#!/bin/sh\nexit 0\n"                    # a Python 3.12 with venv, as the script asks it
BAD = "#!/bin/sh\nexit 1\n"                     # a pyenv shim without its version, or another Python


def put(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    path.chmod(0o755)
    return path


@pytest.fixture
def machine(tmp_path):
    """(bin folder, run(call) -> CompletedProcess): `call` runs after sourcing the script, with PATH the
    bin folder only, HOME an empty folder and no PYENV_ROOT, PEX_PYTHON or VIRTUAL_ENV."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in TOOLS:
        os.symlink(shutil.which(t), bin_ / t)
    put(bin_ / "id", "#!/bin/sh\necho 0\n")     # root: apt-get without sudo
    home = tmp_path / "home"
    home.mkdir()

    def run(call, **env):
        e = {"PATH": str(bin_), "HOME": str(home), **env}
        return subprocess.run([shutil.which("bash"), "-c", f'. "{SCRIPT}"; {call}'], env=e, cwd=tmp_path,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return bin_, run


def test_sourcing_only_defines(machine, tmp_path):
    bin_, run = machine
    p = run("type find_python install_python >/dev/null && echo defined", RACER_PEX_VENV=str(tmp_path / "v"))
    assert (p.returncode, p.stdout, p.stderr) == (0, "defined\n", "")
    assert not (tmp_path / "v").exists()


def test_no_fixed_machine_path():
    text = SCRIPT.read_text()
    assert "/root/" not in text and "/usr/bin/python3.12" not in text and "3.12.1" not in text


def test_python312_on_path(machine):
    bin_, run = machine
    py = put(bin_ / "python3.12", GOOD)
    assert run("find_python").stdout == f"{py}\n"


def test_uv_when_python312_on_path_is_a_broken_shim(machine, tmp_path):
    """uv is asked from / outside any venv (a project's .venv is no interpreter to build on)."""
    bin_, run = machine
    put(bin_ / "python3.12", BAD)
    py = put(tmp_path / "uvpy" / "bin" / "python3.12", GOOD)
    log = tmp_path / "uv.log"
    put(bin_ / "uv", f'#!/bin/sh\necho "$* in $PWD venv=$VIRTUAL_ENV" >> {log}\n'
                     f'[ "$1 $2 $3" = "python find 3.12" ] && echo {py}\n')
    p = run("find_python", VIRTUAL_ENV=str(tmp_path / ".venv"))
    assert p.stdout == f"{py}\n", p.stderr
    assert log.read_text() == "python find 3.12 in / venv=\n"


def test_pyenv_root_newest_312(machine, tmp_path):
    bin_, run = machine
    root = tmp_path / "pyenv"
    for v in ("3.12.1", "3.12.10", "3.11.7"):
        put(root / "versions" / v / "bin" / "python3.12", GOOD)
    assert run("find_python", PYENV_ROOT=str(root)).stdout == f"{root}/versions/3.12.10/bin/python3.12\n"


def test_pyenv_found_through_its_shim_with_an_empty_home(machine, tmp_path):
    """No PYENV_ROOT, an empty HOME (CI's): the shim on PATH says where pyenv's root is."""
    bin_, run = machine
    root = tmp_path / "somewhere" / ".pyenv"
    put(root / "shims" / "python3.12", BAD)
    py = put(root / "versions" / "3.12.4" / "bin" / "python3.12", GOOD)
    # PATH names pyenv's shims folder, as pyenv's set-up does
    p = subprocess.run([shutil.which("bash"), "-c", f'. "{SCRIPT}"; find_python'], capture_output=True, text=True,
                       env={"PATH": f"{root / 'shims'}:{bin_}", "HOME": str(tmp_path / "home")}, cwd=tmp_path)
    assert p.stdout == f"{py}\n", p.stderr


def test_pyenv_found_through_its_command(machine, tmp_path):
    bin_, run = machine
    root = tmp_path / "elsewhere"
    put(root / "bin" / "pyenv", "#!/bin/sh\nexit 1\n")          # `pyenv root` fails: the command's folder tells
    os.symlink(root / "bin" / "pyenv", bin_ / "pyenv")
    py = put(root / "versions" / "3.12.2" / "bin" / "python3.12", GOOD)
    assert run("find_python").stdout == f"{py}\n"


def test_pex_python_is_the_one_asked_for(machine, tmp_path):
    bin_, run = machine
    put(bin_ / "python3.12", GOOD)
    bad = put(tmp_path / "mine" / "python", BAD)
    p = run("find_python", PEX_PYTHON=str(bad))
    assert p.returncode == 1 and p.stdout == ""
    p = run("install_python", PEX_PYTHON=str(bad))
    assert p.returncode == 1 and p.stderr == f"setup-pex: PEX_PYTHON={bad} is not a Python 3.12 with venv " \
                                             "(klayout-pex needs 3.12)\n"
    good = put(tmp_path / "mine" / "python3", GOOD)
    assert run("find_python", PEX_PYTHON=str(good)).stdout == f"{good}\n"


def test_uv_installs_one(machine, tmp_path):
    bin_, run = machine
    py = tmp_path / "uvpy" / "python3.12"
    put(bin_ / "uv", f'#!/bin/sh\ncase "$*" in\n'
                     f'  "python install 3.12") mkdir -p {py.parent}; printf "#!/bin/sh\\nexit 0\\n" > {py}; '
                     f'chmod 755 {py} ;;\n'
                     f'  "python find 3.12") [ -x {py} ] && echo {py} ;;\nesac\n')
    assert run("find_python").returncode == 1
    p = run("install_python")
    assert (p.returncode, p.stdout) == (0, f"{py}\n"), p.stderr
    assert "uv python install 3.12" in p.stderr


def test_apt_installs_the_distributions_one(machine, tmp_path):
    bin_, run = machine
    log = tmp_path / "apt.log"
    put(bin_ / "apt-cache", "#!/bin/sh\necho 'python3.12:'\necho '  Installed: (none)'\necho '  Candidate: 3.12.3-1'\n")
    put(bin_ / "apt-get", f'#!/bin/sh\necho "$*" >> {log}\ncase "$*" in *install*) '
                          f'printf "#!/bin/sh\\nexit 0\\n" > {bin_}/python3.12; chmod 755 {bin_}/python3.12 ;; esac\n')
    p = run("install_python")
    assert (p.returncode, p.stdout) == (0, f"{bin_}/python3.12\n"), p.stderr
    assert log.read_text().splitlines()[-1] == "install -y -qq python3.12 python3.12-venv"


def test_none_to_find_or_install_is_one_line(machine, tmp_path):
    """Debian 13: apt offers no python3.12, no uv, no pyenv: one line naming what to install, exit 1."""
    bin_, run = machine
    log = tmp_path / "apt.log"
    put(bin_ / "apt-cache", "#!/bin/sh\necho 'python3.12:'\necho '  Candidate: (none)'\n")
    put(bin_ / "apt-get", f'#!/bin/sh\necho "$*" >> {log}\n')
    put(bin_ / "python3", GOOD)                     # another Python is no answer
    p = run("install_python")
    assert p.returncode == 1 and p.stdout == "" and len(p.stderr.splitlines()) == 1, p.stderr
    assert p.stderr.startswith("setup-pex: no Python 3.12 for klayout-pex")
    assert "uv python install 3.12" in p.stderr and "python3.12-venv" in p.stderr and "PEX_PYTHON" in p.stderr
    assert "install" not in log.read_text()
    q = subprocess.run([shutil.which("bash"), str(SCRIPT), "--find-python"], capture_output=True, text=True,
                       env={"PATH": str(bin_), "HOME": str(tmp_path / "home")}, stdin=subprocess.DEVNULL)
    assert q.returncode == 1 and q.stdout == "" and q.stderr == p.stderr


def test_this_machine_has_one():
    """Here (the CI's machine kind) the script finds a real Python 3.12 with venv."""
    p = subprocess.run(["bash", str(SCRIPT), "--find-python"], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr
    v = subprocess.run([p.stdout.strip(), "-c", "import sys, venv; print(sys.version_info[:2])"],
                       capture_output=True, text=True)
    assert v.stdout.strip() == "(3, 12)"
