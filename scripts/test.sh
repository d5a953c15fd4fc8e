#!/usr/bin/env bash
# The tests (all of them: the pure ones and those that run ngspice, sta, yosys, magic).
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
exec .venv/bin/python -m pytest -q -rfE "$@"
