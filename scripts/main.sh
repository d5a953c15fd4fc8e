#!/usr/bin/env bash
# The main job on the default sample: INV X1 (std flavour) characterised with ngspice,
# its model fitted, a Liberty written at the default corner, every gate run, and a
# short report written to results/report.md.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
exec .venv/bin/elasticdelay run --out results "$@"
