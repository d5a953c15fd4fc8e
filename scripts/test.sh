#!/usr/bin/env bash
# The tests (all of them: the pure ones and those that run ngspice, sta, yosys, magic),
# in pytest-xdist's worker processes: one per core up to four (ELASTICDELAY_TEST_WORKERS
# sets another count), each test file in one worker (--dist loadfile: a file's fixtures,
# the main job's run on CI's sample among them, are made once).  Each worker has its own
# work folder and all share one point cache (tests/conftest.py, worker_work).
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
cores=$(nproc 2>/dev/null || echo 2)
workers=${ELASTICDELAY_TEST_WORKERS:-$(( cores < 4 ? cores : 4 ))}
exec .venv/bin/python -m pytest -q -rfE -n "$workers" --dist loadfile "$@"
