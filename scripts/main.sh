#!/usr/bin/env bash
# The main job on the default sample: every cell of the std library (INV X1, INV X4,
# NAND2 X1, NOR2 X1, AOI21 X1) characterised with ngspice, the models fitted, one
# Liberty holding them written at the default corner, every gate run, and a short
# report written to results/report.md.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
exec .venv/bin/elasticdelay run --out results "$@"
