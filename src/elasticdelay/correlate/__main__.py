"""python -m elasticdelay.correlate OUT_DIR [plain|extracted ...]

Runs the kit correlation of sky130_fd_sc_hd__inv_2 (ngspice; Magic for the extracted
netlist), writes the report into OUT_DIR, prints the summary and exits 1 unless the
gate passes.
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import VARIANTS, judge, markdown_summary, run_correlation, write_report


def main(argv: list[str]) -> int:
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[0])
    variants = tuple(argv[1:]) or VARIANTS
    results = run_correlation(variants)
    write_report(results, out)
    v = judge(results)
    print(markdown_summary(results, v))
    return 0 if v.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
