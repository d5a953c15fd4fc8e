#!/usr/bin/env bash
# The tests (all of them: the pure ones and those that run ngspice, sta, yosys, magic),
# in pytest-xdist's worker processes: one per core up to four (ELASTICDELAY_TEST_WORKERS
# sets another count), each test file in one worker (--dist loadfile: a file's fixtures,
# the main job's run on CI's sample among them, are made once).  Each worker has its own
# work folder and all share one point cache (tests/conftest.py, worker_work).  Each
# worker runs the cores / workers ngspice processes at a time (ELASTICDELAY_JOBS, when
# not set already), so that no more ngspice run than there are cores: with four workers
# of eight ngspice each on this 8-core machine, CI used 114 minutes of CPU (2026-12-20).
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
cores=$(nproc 2>/dev/null || echo 2)
workers=${ELASTICDELAY_TEST_WORKERS:-$(( cores < 4 ? cores : 4 ))}
jobs=$(( cores / workers ))
export ELASTICDELAY_JOBS=${ELASTICDELAY_JOBS:-$(( jobs < 1 ? 1 : jobs ))}
exec .venv/bin/python -m pytest -q -rfE -n "$workers" --dist loadfile "$@"
