#!/usr/bin/env bash
# Set-up on a fresh machine: the Debian packages the project uses, then a virtual
# environment (.venv, ignored by git) with the project and its Python packages.
# The simulators and the kit (ngspice, sta, yosys, magic, $PDK_ROOT/sky130A) come with
# the machine; this script checks that they are there and stops with a clear message
# if one is missing.
set -euo pipefail
cd "$(dirname "$0")/.."

missing=()
for tool in ngspice sta yosys magic; do
  command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "${PDK_ROOT}/sky130A" ]; then
  missing+=("the sky130A kit (\$PDK_ROOT/sky130A; PDK_ROOT='${PDK_ROOT:-}')")
fi
if [ ${#missing[@]} -gt 0 ]; then
  echo "elasticdelay set-up: missing: ${missing[*]}" >&2
  echo "elasticdelay needs ngspice, OpenSTA (sta), yosys, magic and the sky130A kit under \$PDK_ROOT." >&2
  exit 2
fi

if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null 2>&1; then
  if [ -z "${ELASTICDELAY_SKIP_APT:-}" ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq --no-install-recommends git ca-certificates >/dev/null
  fi
fi

PY=${PYTHON:-python3}
if ! "$PY" -c 'import sys; sys.exit(0 if sys.version_info >= (3, 11) else 1)'; then
  echo "elasticdelay set-up: $PY is older than Python 3.11" >&2
  exit 2
fi
if [ ! -x .venv/bin/python ]; then
  "$PY" -m venv .venv
fi
.venv/bin/python -m pip install -q --upgrade pip
.venv/bin/python -m pip install -q -e '.[test]'
