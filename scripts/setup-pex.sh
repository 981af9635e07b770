#!/usr/bin/env bash
# klayout-pex (kpex) in its own Python 3.12 venv, for `racer pex`.
# Idempotent: does nothing when the venv already holds the pinned kpex. Exits non-zero on failure.
#   venv:   $RACER_PEX_VENV, default <repo>/.venv-pex (ignored by git)
#   python: $PEX_PYTHON, else pyenv's 3.12, else python3.12 on PATH, else Debian's python3.12 if apt offers it
set -euo pipefail
cd "$(dirname "$0")/.."
KPEX_VERSION=0.6.12
VENV=${RACER_PEX_VENV:-$PWD/.venv-pex}
CONSTRAINTS=$PWD/scripts/constraints-pex.txt
say() { echo "setup-pex: $*" >&2; }

is_py312() { [ -n "$1" ] && "$1" -c 'import sys, venv; sys.exit(sys.version_info[:2] != (3, 12))' >/dev/null 2>&1; }

find_python() {
  local c
  for c in "${PEX_PYTHON:-}" /root/.pyenv/versions/3.12.1/bin/python \
           "$(ls -d /root/.pyenv/versions/3.12.*/bin/python 2>/dev/null | sort -V | tail -n1)" \
           "$(command -v python3.12 || true)" /usr/bin/python3.12; do
    if is_py312 "$c"; then echo "$c"; return 0; fi
  done
  return 1
}

# already done?
if [ -x "$VENV/bin/kpex" ] && [ "$("$VENV/bin/kpex" --version 2>/dev/null)" = "kpex $KPEX_VERSION" ] \
   && "$VENV/bin/python" -m pip check >/dev/null 2>&1; then
  say "kpex $KPEX_VERSION already in $VENV"
  exit 0
fi

PY=$(find_python) || {
  say "no Python 3.12 (pyenv 3.12, python3.12 on PATH); trying Debian's python3.12"
  SUDO=""; [ "$(id -u)" = 0 ] || SUDO="sudo"
  $SUDO apt-get update -qq || true
  if [ -n "$(apt-cache policy python3.12 2>/dev/null | sed -n 's/^ *Candidate: *//p' | grep -v '(none)')" ]; then
    DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq python3.12 python3.12-venv
    PY=$(find_python) || { say "python3.12 installed from apt but not usable"; exit 1; }
  else
    say "Debian offers no python3.12 here (Debian 13 ships 3.13 only); klayout-pex needs 3.12:"
    say "install one (e.g. pyenv install 3.12) and rerun with PEX_PYTHON=/path/to/python3.12"
    exit 1
  fi
}
say "using $PY ($("$PY" --version 2>&1)) for $VENV"

# a venv from another Python, or a broken one, is made anew
if [ -e "$VENV" ] && ! is_py312 "$VENV/bin/python"; then
  say "removing unusable $VENV"
  rm -rf "$VENV"
fi
[ -x "$VENV/bin/python" ] || "$PY" -m venv "$VENV"

start=$(date +%s)
"$VENV/bin/python" -m pip install -q --disable-pip-version-check -c "$CONSTRAINTS" "klayout-pex==$KPEX_VERSION"
"$VENV/bin/python" -m pip check
got=$("$VENV/bin/kpex" --version)
[ "$got" = "kpex $KPEX_VERSION" ] || { say "expected kpex $KPEX_VERSION, got '$got'"; exit 1; }
say "$got installed in $VENV in $(( $(date +%s) - start )) s"
