#!/usr/bin/env bash
# klayout-pex (kpex) in its own Python 3.12 venv, for `racer pex`.
# Idempotent: does nothing when the venv already holds the pinned kpex. Exits non-zero on failure.
#   venv:   $RACER_PEX_VENV, default <repo>/.venv-pex (ignored by git)
#   python: klayout-pex installs only on Python 3.12. Found as a fresh machine has it, the first of:
#           $PEX_PYTHON; python3.12 on PATH; `uv python find 3.12` (uv on PATH); pyenv's 3.12.x
#           (`pyenv root`, $PYENV_ROOT or ~/.pyenv). None: `uv python install 3.12` where uv is, else the
#           distribution's python3.12 (apt-get) where it has one (Debian 13 has not), else one line naming
#           what to install. No path of one machine is assumed.
#   `setup-pex.sh --find-python` prints the Python 3.12 it would use (installing none) and exits 0, or
#   exits 1 with that line. Sourced (`. setup-pex.sh`), it only defines its functions (tests call them).
# The kit's DRC and LVS (run_drc.py, run_lvs.py) do not run here: racer runs them under its own Python,
# .venv's (scripts/setup.sh), whatever this one is.
KPEX_VERSION=0.6.12
say() { echo "setup-pex: $*" >&2; }

# $1 is a Python 3.12 that can make a venv (a pyenv shim without its version answers no)
is_py312() { [ -n "${1:-}" ] && "$1" -c 'import sys, venv, ensurepip; sys.exit(sys.version_info[:2] != (3, 12))' >/dev/null 2>&1; }

# pyenv's roots, one a line: what pyenv says, $PYENV_ROOT, ~/.pyenv, and the root that its own command or
# a shim of it on PATH lies in (an empty HOME or an unset PYENV_ROOT, as in CI, hides the first ones)
pyenv_roots() {
  local p
  if command -v pyenv >/dev/null 2>&1; then
    pyenv root 2>/dev/null || true
    p=$(command -v pyenv); p=$(readlink -f "$p" 2>/dev/null || echo "$p")
    case "$p" in */bin/pyenv|*/libexec/pyenv) dirname "$(dirname "$p")" ;; esac
  fi
  [ -n "${PYENV_ROOT:-}" ] && echo "$PYENV_ROOT"
  [ -n "${HOME:-}" ] && [ -d "$HOME/.pyenv" ] && echo "$HOME/.pyenv"
  p=$(command -v python3.12 2>/dev/null) || true
  case "$p" in */shims/python3.12) dirname "$(dirname "$p")" ;; esac
  return 0
}

# the candidates, in order, one a line (some may not exist or not be 3.12)
candidates() {
  if [ -n "${PEX_PYTHON:-}" ]; then echo "$PEX_PYTHON"; return 0; fi   # asked for: that one or none
  command -v python3.12 2>/dev/null || true
  # uv: from / and outside any venv, so that it answers with an interpreter, not a project's venv
  if command -v uv >/dev/null 2>&1; then (cd / && env -u VIRTUAL_ENV uv python find 3.12 2>/dev/null) || true; fi
  local root
  while IFS= read -r root; do
    [ -n "$root" ] && { ls -d "$root"/versions/3.12*/bin/python3.12 2>/dev/null | sort -V -r || true; }
  done < <(pyenv_roots)
}

# prints the first usable Python 3.12; exit 1 when there is none (installs nothing)
find_python() {
  local c
  while IFS= read -r c; do
    if is_py312 "$c"; then echo "$c"; return 0; fi
  done < <(candidates)
  return 1
}

apt_has_python312() {
  command -v apt-cache >/dev/null 2>&1 || return 1
  apt-cache policy python3.12 2>/dev/null | sed -n 's/^ *Candidate: *//p' | grep -qv '(none)'
}

no_python_line() {
  if [ -n "${PEX_PYTHON:-}" ]; then
    echo "PEX_PYTHON=$PEX_PYTHON is not a Python 3.12 with venv (klayout-pex needs 3.12)"
  else
    echo "no Python 3.12 for klayout-pex (none as python3.12 on PATH, from uv or pyenv, and none to install from uv or apt): install one (uv python install 3.12, pyenv install 3.12, or the distribution's python3.12 and python3.12-venv) or set PEX_PYTHON=/path/to/python3.12"
  fi
}

# installs a Python 3.12 the way this machine can, then prints it; exit 1 with one line when it cannot
install_python() {
  local py sudo=""
  [ -n "${PEX_PYTHON:-}" ] && { say "$(no_python_line)"; return 1; }
  if command -v uv >/dev/null 2>&1; then
    say "no Python 3.12 found: uv python install 3.12"
    uv python install 3.12 >&2 && py=$(find_python) && { echo "$py"; return 0; }
  fi
  [ "$(id -u)" = 0 ] || { command -v sudo >/dev/null 2>&1 && sudo="sudo"; }
  if [ "$(id -u)" = 0 ] || [ -n "$sudo" ]; then
    $sudo apt-get update -qq >&2 2>/dev/null || true
    if apt_has_python312; then
      say "no Python 3.12 found: apt-get install python3.12 python3.12-venv"
      DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq python3.12 python3.12-venv >&2 \
        && py=$(find_python) && { echo "$py"; return 0; }
    fi
  fi
  say "$(no_python_line)"
  return 1
}

main() {
  cd "$(dirname "${BASH_SOURCE[0]}")/.."
  local VENV=${RACER_PEX_VENV:-$PWD/.venv-pex} CONSTRAINTS=$PWD/scripts/constraints-pex.txt PY
  if [ "${1:-}" = "--find-python" ]; then
    find_python || { say "$(no_python_line)"; return 1; }
    return 0
  fi

  # already done?
  if [ -x "$VENV/bin/kpex" ] && [ "$("$VENV/bin/kpex" --version 2>/dev/null)" = "kpex $KPEX_VERSION" ] \
     && "$VENV/bin/python" -m pip check >/dev/null 2>&1; then
    say "kpex $KPEX_VERSION already in $VENV"
    return 0
  fi

  PY=$(find_python) || PY=$(install_python) || return 1
  say "using $PY ($("$PY" --version 2>&1)) for $VENV"

  # a venv from another Python, or a broken one, is made anew
  if [ -e "$VENV" ] && ! is_py312 "$VENV/bin/python"; then
    say "removing unusable $VENV"
    rm -rf "$VENV"
  fi
  [ -x "$VENV/bin/python" ] || "$PY" -m venv "$VENV"

  local start got
  start=$(date +%s)
  "$VENV/bin/python" -m pip install -q --disable-pip-version-check -c "$CONSTRAINTS" "klayout-pex==$KPEX_VERSION"
  "$VENV/bin/python" -m pip check
  got=$("$VENV/bin/kpex" --version)
  [ "$got" = "kpex $KPEX_VERSION" ] || { say "expected kpex $KPEX_VERSION, got '$got'"; return 1; }
  say "$got installed in $VENV in $(( $(date +%s) - start )) s"
}

# sourced: the functions only
if [ "${BASH_SOURCE[0]}" != "$0" ]; then
  return 0
fi
set -euo pipefail
main "$@"
