#!/usr/bin/env bash
# RACER set-up on a fresh machine: system packages, the tool's venv (.venv), klayout-pex's venv (.venv-pex).
# Idempotent; needs root (or sudo) for apt-get. Uses PDK_ROOT (default /opt/pdk) for the kit.
set -euo pipefail
cd "$(dirname "$0")/.."
export DEBIAN_FRONTEND=noninteractive
SUDO=""; [ "$(id -u)" = 0 ] || SUDO="sudo"

need_apt=()
command -v make >/dev/null || need_apt+=(make)
command -v git >/dev/null || need_apt+=(git)
# The EDA tools come with the machine (kind `chip`); Debian's packages stand in if one is missing.
command -v ngspice >/dev/null || need_apt+=(ngspice)
command -v xschem >/dev/null || need_apt+=(xschem)
command -v klayout >/dev/null || need_apt+=(klayout)
if [ ${#need_apt[@]} -gt 0 ]; then
  $SUDO apt-get update -qq
  $SUDO apt-get install -y -qq "${need_apt[@]}"
fi

PY=${PYTHON:-python3}
"$PY" -c 'import sys; assert sys.version_info >= (3, 11), sys.version' \
  || { echo "setup: need Python >= 3.11 as \$PYTHON or python3" >&2; exit 1; }
if ! "$PY" -m venv --help >/dev/null 2>&1; then
  $SUDO apt-get update -qq && $SUDO apt-get install -y -qq python3-venv
fi
[ -x .venv/bin/python ] || "$PY" -m venv .venv
.venv/bin/python -m pip install -q --upgrade pip
.venv/bin/python -m pip install -q -c scripts/constraints.txt -e '.[test]'

bash scripts/setup-pex.sh

[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: kit ihp-sg13g2 not under PDK_ROOT=${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
for t in ngspice xschem klayout; do command -v $t >/dev/null || { echo "setup: $t missing" >&2; exit 1; }; done
echo "setup: done (.venv: $(.venv/bin/racer --version); activate with: source .venv/bin/activate)"
