"""Estimated cost of a point: the count of ngspice time steps its transient takes,
times the weight of one step of its bench's circuit.  Used to cut sessions of roughly
equal cost and to hand the longest ones out first (runner.schedule); an estimate for
ordering only: nothing gates on it, no limit is set from it, and no value depends on
it (a wrong estimate makes a run's workers idle longer, never changes what they
measure).

Calibration, 2026-12-20, ngspice-45, std flavour, the characterisation's driver-shape
input (87 PWL vertices a point), on the decks whose largest step is est / 5 with
ngspice's truncation-error control inside the edges (meta["expected_steps"]): 60
points of the shipped sample drawn with a fixed seed, on INV_X1 A->Y and MUX2_X1
A0->Y [A1=0 S=0] and S->Y [A0=0 A1=1], and 20 pin-capacitance points of each, run
through the runner at two workers, each point's analysis time read from ngspice's
`rusage time` after it:

* ngspice's analysis time for each expected step (a point's analysis time over its
  expected_steps, summed over the first tries): INV_X1 comb_arc 19.5 us, pin_cap
  20.4 us; MUX2_X1 (12 devices) comb_arc 122 us, pin_cap 95 us: 6.2 and 4.7 times
  INV_X1's, against step_weight's 6 (a step's cost in proportion to the devices);
* within one bench the estimate does not follow a point's time (their correlation
  was about 0: the steps inside the edges, which expected_steps does not count,
  change from point to point; MUX2_X1's analysis time a point fell from 0.139 s at
  0.9 V to 0.085-0.11 s at the higher supplies), so a bench's sessions of equal
  estimated cost are about sessions of equal count;
* a session's time outside its points' analyses: ngspice's "Netlist loading time"
  (the kit's combined model library) 5.0-5.3 s for a MUX2_X1 session deck with no
  point (`rusage all`), and 6.2-6.5 s of wall time a session beyond its points'
  analysis time on this shared machine: about 3.0e5 cost units of 19.5 us
  (SESSION_LOAD).

On the decks before (largest step est / 200 everywhere, no expected_steps in the
meta), the fallback of point_cost, tstop / tmax + VERTEX_STEPS a vertex, came within
1% (median) of the time points the points took, and a MUX2_X1 step cost 3.6 times an
INV_X1 one.
"""
from __future__ import annotations

import re

#: steps a vertex of the input waveform adds, where a deck's meta gives no
#: expected_steps (ngspice lands on every PWL vertex and starts again from a short
#: step there; 3.0-4.6, median 3.35, on the decks with a largest step of est / 200)
VERTEX_STEPS = 3.4
#: the devices of the bench step_weight is 1 for (INV_X1: one nfet, one pfet)
REFERENCE_DEVICES = 2
#: a session's load (the model library, once a session) in cost units
SESSION_LOAD = 3.0e5

_PWL_VECTOR = re.compile(r"pwl\s*=\s*\[([^\]]*)\]", re.I)
_PWL_SOURCE = re.compile(r"pwl\s*\(([^)]*)\)", re.I)


def point_cost(meta: dict, vertices: int = 0) -> float:
    """Estimated ngspice time steps of one point: the deck's own expectation
    (meta["expected_steps"], decks.expected_steps: tstop / tmax at the largest step
    between the edges, and a count for each vertex of the input waveform) where the
    meta carries it; else the window over the largest step (meta["tstop"] /
    meta["tmax"]) plus VERTEX_STEPS for each of `vertices` (pwl_vertices of the
    point's block).

    An estimate for ordering only (sessions of roughly equal cost, the longest handed
    out first): nothing gates on it.  The one place the runner's estimate is made: a
    change to the decks' time-step settings changes this function (or the decks'
    expected_steps) and the calibration in the module's docstring, nothing else.
    """
    steps = meta.get("expected_steps")
    if steps is not None and float(steps) > 0:
        return float(steps)
    tstop, tmax = float(meta["tstop"]), float(meta["tmax"])
    if not (tstop > 0 and tmax > 0):
        raise ValueError(f"point_cost: tstop {tstop!r} and tmax {tmax!r} must be above zero")
    return tstop / tmax + VERTEX_STEPS * max(0, int(vertices))


def pwl_vertices(text: str) -> int:
    """Vertices of the input waveform written in a point's deck text: the pairs of the
    block's `alter ... pwl = [ ... ]`, else of the head's `pwl(...)`; 0 when neither
    is found (the cost is then the steps term alone)."""
    m = _PWL_VECTOR.search(text) or _PWL_SOURCE.search(text)
    return len(m.group(1).split()) // 2 if m else 0


def _circuit(text: str) -> list[str]:
    return [ln.strip() for ln in text.splitlines()
            if ln.strip() and not ln.lstrip().startswith("*")]


def bench_devices(head: str, netlist_text: str, subckt: str) -> int:
    """Devices a bench's circuit solves: the device lines (X or M) of the cell's
    subcircuit `subckt` in the netlist, times the instances of that subcircuit in the
    deck's head (one on the comb_arc and pin_cap benches, four on the driver bench).
    At least 1."""
    devices, inside = 0, False
    for ln in _circuit(netlist_text):
        low = ln.lower()
        if low.startswith(".subckt"):
            parts = ln.split()
            inside = len(parts) > 1 and parts[1].lower() == subckt.lower()
        elif low.startswith(".ends"):
            inside = False
        elif inside and low[:1] in ("x", "m"):
            devices += 1
    instances = sum(1 for ln in _circuit(head)
                    if ln[:1] in ("x", "X") and ln.split()[-1].lower() == subckt.lower())
    return max(1, devices * max(1, instances))


def step_weight(devices: int) -> float:
    """The cost of one expected time step of a circuit of `devices` devices, relative
    to one of INV_X1's comb_arc bench: devices / 2 (the module's docstring has the
    measured ratios).  An estimate for ordering only."""
    return max(1, int(devices)) / REFERENCE_DEVICES
