"""The reference's own measurement of the input edge the product's tables are made with.

The product's convention (its characterisation, in its own words): the input
waveform of every table of a flavour's library is the output edge of that flavour's
INV_X1 driving an INV_X1 of the same flavour, measured at the table's own supply and
temperature, normalised (levels as fractions of the swing, times in units of the
edge's slew-threshold time counted from its lower slew-threshold crossing) and
stretched so that its slew-threshold time is the table's input transition times the
slew derate.

Here that edge is simulated and measured again with nothing of the product's: a deck
written below with four INV_X1 stages of the flavour asked for, their devices and
sizes inline from the reference's own tables (reference.cells: the cell table and the
flavour's devices and pfet sizes), in a chain in -> n1 -> out -> n3 -> n4; the first stage
is driven by a linear ramp of RAMP_SLEW_NS (slew-threshold time RAMP_SLEW_NS times the
derate), node out is the edge (a gate driven by a gate and loaded by a gate); the
input rises, then falls, in one transient.  ngspice runs it through spicelib
(reference.spice.run_deck); the crossings are measured in Python on the waveform
(RawRead).  Each level's crossing is the last one in its direction within the edge's
half of the run (a fast input's kick through the gates' overlap capacitance can move
out the wrong way by a few percent before its real transition).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import config
from ..kit import Kit, get_kit
from .cells import devices, flavour_cell
from .decks import n, pwl_text, transistor_lines
from .inputs import DriverEdge, input_pwl
from .models import model_lines
from .spice import need, run_deck
from .thresholds import Thresholds
from .waves import ReferenceFailure, crossings, value_at

#: the levels (fractions of the swing) at which the reference samples its driver edge:
#: every 0.025 between 0.075 and 0.925 and seven more in the tails (43); its input is
#: straight segments between them, so they must be close enough that the slope of the
#: edge changes little from one to the next
LEVELS = (0.01, 0.02, 0.03, 0.05) + tuple(round(0.075 + 0.025 * k, 3) for k in range(35)) + (
    0.95, 0.97, 0.98, 0.99)
#: the linear ramp's input transition (ns) at the chain's first stage
RAMP_SLEW_NS = 0.03
#: the chain's cell (in the flavour of the library whose edge is measured), and the
#: stages: the output of the second is the edge
DRIVER_CELL = "INV_X1"
#: a flavour whose chain is another cell: the g5v0d10v5 library's tables are made with
#: the edge of its own inverter, INV_X1_5V0, driving a copy of itself
DRIVER_CELLS = {"g5v0d10v5": "INV_X1_5V0"}


def driver_cell(flavour: str) -> str:
    """The cell of a flavour's driver chain."""
    return DRIVER_CELLS.get(flavour, DRIVER_CELL)
STAGES = ("n1", "out", "n3", "n4")
#: a rough offset (V) of each flavour's pfet threshold from std's, used only in the
#: first settle window's guess (the window is checked and doubled after every run).
#: hvt: its INV X1 rises 11.5 times slower than std's at 0.9 V, -30 C into 10 fF
#: (18.5 vs 1.61 ns) and 1.29 times at 1.8 V, 25 C (cells/inv_x1.spice gives the
#: runs); 0.25 V gives the guess that spread.  lvt: none (its edges are no slower
#: than std's at either corner).
#: g5v0d10v5: its 5 V devices have a higher threshold; 0.3 V is a rough start.
SETTLE_VT_OFFSET = {"std": 0.0, "lvt": 0.0, "hvt": 0.25, "g5v0d10v5": 0.3}


def settle_vt(temp: float, flavour: str) -> float:
    """The rough threshold (V) the settle-window guesses use at `temp` (C)."""
    return 0.5 + 0.0015 * (25.0 - temp) + SETTLE_VT_OFFSET[flavour]


def driver_deck(vdd: float, temp: float, th: Thresholds, model_lib, process: str,
                max_step: float, settle: float, flavour: str = "std") -> tuple[str, dict]:
    cell = flavour_cell(driver_cell(flavour), flavour)
    nfet, pfet = devices(flavour)
    t0 = max(20e-12, 40 * max_step)
    pwl, t1, tstop, _fr, _ff = input_pwl(vdd, RAMP_SLEW_NS, th, t0, settle, None)
    lines = [
        f"* elasticdelay reference: the driver edge; four {driver_cell(flavour)} ({flavour}: {nfet}, "
        f"{pfet}) stages",
        "* with their transistors inline (the reference's own tables), in -> n1 -> out -> n3",
        f"* -> n4; node out is the edge.  V={vdd:g} T={temp:g}",
        model_lines(model_lib, process),
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-8",
        f".temp {n(temp)}",
        f"VDD vdd 0 {n(vdd)}",
        f"VIN in 0 pwl({pwl_text(pwl)})",
    ]
    prev = "in"
    for k, node in enumerate(STAGES, start=1):
        lines += transistor_lines(cell, flavour, {"A": prev, "Y": node}, suffix=f"_{k}",
                                  prefix=f"i{k}_")
        prev = node
    lines += [".save v(in) v(out)", f".tran {n(max_step)} {n(tstop)} 0 {n(max_step)}", ".end", ""]
    return "\n".join(lines), dict(t0=t0, t1=t1, tstop=tstop)


def _last_crossing(t, v, level: float, edge: str, a: float, b: float, what: str) -> float:
    c = crossings(t, v, level, edge)
    c = c[(c >= a) & (c <= b)]
    if c.size == 0:
        raise ReferenceFailure(f"{what}: no {edge} crossing of {level:.6g} V in [{a:.6g}, {b:.6g}] s")
    return float(c[-1])


def normalise_edge(t, v, vdd: float, th: Thresholds, edge: str, a: float, b: float,
                   levels=LEVELS, what: str = "driver edge") -> tuple[list, float]:
    """(tau at each level, slew-threshold time in s) of the `edge` of waveform v that
    lies in [a, b]: each level's last crossing in that direction, less the lower
    slew-threshold crossing, over the slew-threshold time."""
    def volts(frac):                       # a fraction of the swing -> volts
        return frac * vdd if edge == "rise" else (1.0 - frac) * vdd
    lo, hi = th.swing_slew(edge)
    t_lo = _last_crossing(t, v, volts(lo), edge, a, b, f"{what}: lower slew threshold")
    t_hi = _last_crossing(t, v, volts(hi), edge, a, b, f"{what}: upper slew threshold")
    st = t_hi - t_lo
    if not st > 0:
        raise ReferenceFailure(f"{what}: slew thresholds crossed out of order")
    ts = [_last_crossing(t, v, volts(lv), edge, a, b, f"{what}: level {lv:g}") for lv in levels]
    if any(y <= x for x, y in zip(ts, ts[1:])):
        raise ReferenceFailure(f"{what}: the {edge} edge is not monotonic at the sampled levels")
    return [(x - t_lo) / st for x in ts], st


def measure_driver(vdd: float, temp: float, thresholds: Thresholds, *, flavour: str = "std",
                   kit: Kit | None = None, work: Path | None = None,
                   process: str = config.PROCESS_CORNER, max_step_ps: float = 0.25,
                   settle_tries: int = 3, min_steps_per_edge: int = 20) -> DriverEdge:
    """The normalised driver edge of `flavour`'s library at (vdd V, temp C): the
    flavour's own INV_X1 driving an INV_X1 of the same flavour, measured by the
    reference's own deck.  A run or measurement that fails raises ReferenceFailure;
    the settle window after each input edge is doubled, at most `settle_tries` times,
    until node out ends within 1% of its rail."""
    kit = kit or get_kit()
    th = thresholds
    folder = (Path(work) if work else config.work_root()) / "reference" / "driver"
    max_step = max_step_ps * 1e-12
    devices(flavour)
    what = f"reference driver edge ({flavour}) at V={vdd:.4g} T={temp:.4g}"
    vt = settle_vt(temp, flavour)
    settle = 6.0 * 9e3 * ((1.8 - vt) / max(vdd - vt, 0.08)) ** 1.7 * 6e-15 + 20e-12
    for attempt in range(settle_tries + 1):
        text, tm = driver_deck(vdd, temp, th, kit.combined_lib, process, max_step, settle,
                               flavour)
        w = run_deck(text, folder, "driver", tm["tstop"], what)
        t = w["time"]
        tend = float(t[-1])
        out = need(w, "v(out)", what)
        if (abs(value_at(t, out, tm["t1"]) - vdd) <= 0.01 * vdd
                and abs(value_at(t, out, tend)) <= 0.01 * vdd):
            break
        if attempt == settle_tries:
            raise ReferenceFailure(f"{what}: node out not settled within 1% of the rail after "
                                   f"{settle_tries} doublings of the window ({settle:.4g} s)")
        settle *= 2.0
    rise, st_r = normalise_edge(t, out, vdd, th, "rise", tm["t0"], tm["t1"], what=f"{what}, rise")
    fall, st_f = normalise_edge(t, out, vdd, th, "fall", tm["t1"], tend, what=f"{what}, fall")
    for e, st in (("rise", st_r), ("fall", st_f)):
        if st < min_steps_per_edge * max_step:
            raise ReferenceFailure(f"{what}: the {e} edge ({st:.4g} s between the slew "
                                   f"thresholds) spans fewer than {min_steps_per_edge} of the "
                                   f"fixed steps ({max_step:.3g} s); call with a finer max step")
    d = driver_cell(flavour)
    src = (f"{d}/{flavour} driven by {d}, loaded by {d}, "
           f"at {vdd:g} V, {temp:g} C (the reference's own deck, transistors inline); its "
           f"slews: rise {st_r / th.slew_derate / 1e-9:.6g}, fall {st_f / th.slew_derate / 1e-9:.6g}")
    return DriverEdge(tuple(LEVELS), tuple(float(x) for x in rise),
                      tuple(float(x) for x in fall), source=src)


def tau_at(shape, edge: str, levels) -> np.ndarray:
    """A shape's tau at other levels (linear between its samples, within its levels)."""
    lv = np.asarray(shape.levels, float)
    tau = np.asarray(getattr(shape, edge), float)
    x = np.asarray(levels, float)
    if np.any(x < lv[0]) or np.any(x > lv[-1]):
        raise ValueError(f"levels {x.tolist()} reach outside the shape's {lv[0]}..{lv[-1]}")
    return np.interp(x, lv, tau)
