"""Limits, corners, grids and seeds: one place for every number a gate or a run uses.

The limits are the specification's (the paragraph opening "CI must run this check
on every landing"); tests/test_spec_values.py compares each of them with the
specification's text.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

# ---------------------------------------------------------------- limits
#: median |relative error| against the kit's shipped tables, plain netlists
KIT_MEDIAN_PLAIN = 0.25
#: median |relative error| against the kit's shipped tables, extracted netlists
KIT_MEDIAN_EXTRACTED = 0.10
#: worst error at points the fit never saw: relative part ...
UNSEEN_REL = 0.05
#: ... or absolute part, whichever is larger (ns)
UNSEEN_ABS_NS = 0.002
#: whole timed paths and ring periods against ngspice transients
PATH_REL = 0.10
#: a wider bound, where allowed, is at most this many times the specification's own
WIDER_BOUND_MAX_FACTOR = 2.0

# ------------------------------------------------------------ kit & corners
KIT_NAME = "sky130A"
KIT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
PROCESS_CORNER = "tt"
#: the operating range of the fit (the specification: nominal to about half of it;
#: the paper's temperatures -30..120 C)
V_RANGE = (0.90, 1.80)
T_RANGE = (-30.0, 120.0)

#: the sparse (V, T) sample the shipped model is fitted on (see docs/grid.md for the
#: measurement that chose it)
FIT_VDD = (0.90, 1.05, 1.20, 1.35, 1.50, 1.65, 1.80)
FIT_TEMP = (-30.0, 20.0, 70.0, 120.0)

#: the default corner of the main job: inside the range, in neither sample list
DEFAULT_CORNER = (1.25, 55.0)

#: fixed seeds
SEED_UNSEEN = 20261217
N_UNSEEN = 24

# ------------------------------------------------------------- run control
#: points a ngspice session loops over (the model library is loaded once a session)
POINTS_PER_SESSION = 48
#: retries of a point whose time step or window proved too coarse (by count)
POINT_RETRIES = 2
#: the largest time step is at most this fraction of the measured output edge
STEP_PER_EDGE = 1.0 / 20.0


def jobs() -> int:
    """Number of ngspice workers (one thread each)."""
    env = os.environ.get("ELASTICDELAY_JOBS")
    if env:
        return max(1, int(env))
    return max(1, os.cpu_count() or 1)


def work_root() -> Path:
    """Folder for run folders, the run cache and bulk results, outside the repository."""
    env = os.environ.get("ELASTICDELAY_WORK")
    if env:
        return Path(env)
    xdg = os.environ.get("XDG_CACHE_HOME")
    base = Path(xdg) if xdg else Path.home() / ".cache"
    return base / "elasticdelay"


@dataclass(frozen=True)
class Corner:
    """An operating corner: process corner name, supply (V), temperature (C)."""

    vdd: float
    temp: float
    process: str = PROCESS_CORNER

    @property
    def name(self) -> str:
        """Kit-style corner name, e.g. tt_055C_1v25 or tt_n30C_0v90."""
        t = round(self.temp)
        ts = f"n{abs(t):02d}C" if t < 0 else f"{t:03d}C"
        v = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{ts}_{v}"
