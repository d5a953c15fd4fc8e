#!/usr/bin/env bash
# The main job on the default sample: every cell of every flavour's library (INV X1,
# INV X4, NAND2 X1, NOR2 X1, AOI21 X1 and MUX2 X1 in the std, lvt and hvt flavours,
# and the g5v0d10v5 inverter) characterised with ngspice, the models fitted, one
# Liberty per flavour written at its corner, every gate run, and a short report
# written to results/report.md.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
exec .venv/bin/elasticdelay run --out results "$@"
