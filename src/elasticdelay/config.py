"""Limits, corners, grids and seeds: one place for every number a gate or a run uses.

The limits are the specification's (the paragraph opening "CI must run this check
on every landing"); tests/test_spec_values.py compares each of them with the
specification's text.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, replace
from pathlib import Path

# ---------------------------------------------------------------- limits
#: median |relative error| against the kit's shipped tables, plain netlists
KIT_MEDIAN_PLAIN = 0.25
#: median |relative error| against the kit's shipped tables, extracted netlists
KIT_MEDIAN_EXTRACTED = 0.10
#: a wider bound, for one class of arcs: the rising-output tables (cell_rise,
#: rise_transition) of extracted netlists.  Measured reason (docs/correlation.md,
#: "Rising-output arcs of the extracted netlist"): on the extracted inv_2 the slope of
#: cell_rise over load is 1.17-1.20 times the shipped table's at every input
#: transition, while cell_fall's is 0.997-1.007 times; one pfet_01v8_hvt threshold
#: shift (about -0.09 V) or a 1.2x pfet width brings both rising tables to a 1.3-3.4 %
#: median.  The figure is that measured pull-up drive ratio (up to 1.20); it is twice
#: KIT_MEDIAN_EXTRACTED, the most the specification allows.
KIT_MEDIAN_EXTRACTED_RISING_OUTPUT = 0.20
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

#: the (V, T) sample the shipped model is fitted on: seven supplies from the kit's
#: nominal 1.8 V down to half of it, closer together where the delay bends most (low
#: supply; and 1.6-1.8 V, where slow inputs into small loads bend the fall delay),
#: chosen by the study in docs/model.md ("Cost per arc"), and the paper's seven
#: temperatures (its Table I: -30, -5, 20, 45, 70, 95, 120 C), as the specification
#: asks ("over the paper's temperatures").  No level is the supply or temperature of
#: DEFAULT_CORNER or of a ring corner of any flavour.
FIT_VDD = (0.90, 0.95, 1.05, 1.175, 1.40, 1.60, 1.80)
#: the paper's temperatures (its Table I)
PAPER_TEMPS = (-30.0, -5.0, 20.0, 45.0, 70.0, 95.0, 120.0)
FIT_TEMP = PAPER_TEMPS

#: the slew/load index of the written tables: 21 x 21, log-spaced over 0.01-1.5 ns and
#: 0.0005-0.1725 pF (4 significant digits).  Its entries between the simulated nodes
#: come from the model's spline; the bilinear look-up of a 13 x 13 table alone used
#: 0.54 of the unseen-point bound, a 21 x 21 one 0.14 (docs/model.md).
SLEW_INDEX = (0.01, 0.01285, 0.0165, 0.0212, 0.02724, 0.035, 0.04496,
              0.05776, 0.07421, 0.09533, 0.1225, 0.1573, 0.2021, 0.2597,
              0.3336, 0.4286, 0.5506, 0.7074, 0.9088, 1.168, 1.5)
LOAD_INDEX = (0.0005, 0.0006697, 0.0008969, 0.001201, 0.001609, 0.002155, 0.002886,
              0.003866, 0.005177, 0.006934, 0.009287, 0.01244, 0.01666, 0.02231,
              0.02988, 0.04003, 0.05361, 0.0718, 0.09616, 0.1288, 0.1725)

#: the slew/load nodes each (V, T) of the sample simulates: 9 input slews x 7 loads,
#: log-spaced over the same ranges (docs/model.md: slews need the finer steps)
SIM_SLEWS = (0.01, 0.018707, 0.034996, 0.065469, 0.122474,
             0.229117, 0.428616, 0.801825, 1.5)
SIM_LOADS = (0.0005, 0.001324, 0.003507, 0.009288, 0.0246, 0.06514, 0.1725)

#: the supply axis of the shipped model runs in u = -1 / (Vdd - SPLINE_V0) (fit.axes)
SPLINE_V0 = 0.5

#: conditions of the pin-capacitance bench: input slew (ns) and output load (pF)
PIN_CAP_SLEW = 0.05
PIN_CAP_LOAD = 0.005

#: the cells of each 1.8 V flavour's library: the main job characterises each (every
#: arc and every sensitising state of its side inputs) and writes them into one library
LIBRARY_CELLS = ("INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1", "MUX2_X1")
#: the std cells CI characterises afresh at the full (V, T) sample (every arc of each);
#: the rest of the committed std library is checked against the independent reference,
#: and NAND2 X1's two arcs and states go through the product's steps on a small sample
#: (tests/test_cell_states_flow.py, tests/test_faults.py).  NAND2 X1 left CI's full
#: sample on 2026-12-20: with it and lvt INV X1 beside std and hvt INV X1, CI's last run
#: on record (commit bc41dbf) took 4,398 s of wall time, past the 35 minutes the issue
#: allows, its main-job fixture alone 1,669 s
CI_CELLS = ("INV_X1",)

#: the default corner of the main job: inside the range, in neither sample list
DEFAULT_CORNER = (1.20, 55.0)

#: fixed seeds
SEED_UNSEEN = 20261217
N_UNSEEN = 24

# ------------------------------------------------------------- run control
#: the most points a ngspice session loops over (the model library is loaded once a
#: session: 5.0-5.3 s of ngspice's "Netlist loading time", against about 0.017 s of
#: analysis an INV X1 point and 0.11 s a MUX2 X1 point on the decks of 2026-12-20,
#: runner/cost.py).  It was 160 on the decks before, whose points took about eight
#: times as long; runner.schedule cuts a step's benches into sessions of about equal
#: estimated cost within it
POINTS_PER_SESSION = 2000
#: the fewest points a session is cut to where a batch has that many (runner.schedule),
#: set on the decks before 2026-12-20: loading the kit's combined model library costs a session about
#: 4.8 s of CPU, a point about 0.12 s (fitted over the 333 sessions of one CI run at
#: 3 workers, 2026-12-18), so a 24-point batch cut into 8 sessions of 3 for 8 workers
#: spent 38 s loading models for 3 s of points.  With sessions of at least 32 points
#: a load is at most 56% of a session's CPU
MIN_POINTS_PER_SESSION = 32
#: ... except in a retry round: a retried point runs a doubled window or a finer step
#: (the slowest points there are), so its round is cut into sessions of at least this
#: many, over more workers.  The MUX2 fault test's 16 points, every one retried four
#: times, ran in one session a round: 159-189 s of CI's wall time (2026-12-18)
MIN_RETRY_POINTS_PER_SESSION = 4
#: retries of a point whose time step or window proved too coarse (by count, the two
#: kinds together).  An hvt point at 0.9 V, -30 C (a pull-up edge of hundreds of ns
#: beside a pull-down edge of tens of ps) ran out of 2: its window doubled twice, then
#: its step had to be made finer
POINT_RETRIES = 4
#: every deck's transient stops after a count of time points (ngspice's `stop after`):
#: COUNT_FACTOR times the count the point is expected to take (decks.expected_steps:
#: tstop / tmax at the largest step, and STEPS_PER_VERTEX for each vertex of its input
#: waveform), and at least COUNT_MIN (decks.count_limit).  A point that reaches it has
#: crept (its step collapsed, as the g5v0d10v5 inverter's did before its diffusion:
#: docs/g5.md) and is a named failed point.  Measured on the decks of 2026-12-20
#: (studies/time_step.py, 2,128 points of every cell kind and flavour, 2,157 runs
#: with the retries): a point took 0.58 to 1.50 times its expected count (median 0.95;
#: the most, 19,566 time points, after a retry with a finer step); COUNT_FACTOR = 5 is
#: 3.3 times that largest ratio.  (On the decks before, with a largest step est / 200
#: everywhere, a transient took at most 1.042 times tstop / tmax, and the limit was 5
#: times that, at least 10,000.)
COUNT_FACTOR = 5.0
COUNT_MIN = 2000
#: ngspice's truncation-error tolerance (trtol; its default is 7) of every deck the
#: runner renders: inside an edge the step is ngspice's own, held fine by this
#: tolerance, and between edges it grows to the largest step (decks.STEPS_PER_EST).
#: docs/model.md, "Time step", has the study it was chosen on
TRTOL = 0.003
#: time points expected for each vertex of a deck's input waveform (a breakpoint,
#: where ngspice cuts its step), with the output edges that follow counted in them
#: (decks.expected_steps): the median over the study's points was 11.3 (87 vertices a
#: point, the driver-shaped input), the 90th percentile 14.1
STEPS_PER_VERTEX = 12.0
#: the fewest time points a point's faster output edge holds between its slew
#: thresholds (the driver bench: each edge of its output); fewer is a step too coarse
#: for that edge, and the point is run again with a finer one
MIN_POINTS_PER_EDGE = 20
#: threshold shift (V) of a flavour in the rough edge estimate that places a deck's
#: first step and window (decks.estimate_edge_ns); only a start: every point's window
#: and step are checked against its measured edges.  std 0 (its estimate was set on
#: std runs); hvt's pfet and lvt's devices have a higher / lower threshold
FLAVOUR_VT_SHIFT = {"std": 0.0, "lvt": -0.08, "hvt": 0.12, "g5v0d10v5": 0.0}


class SettingError(ValueError):
    """A setting from the environment that can't be used; the message names it."""


def jobs() -> int:
    """Number of ngspice workers (one thread each): ELASTICDELAY_JOBS, else the cores."""
    env = os.environ.get("ELASTICDELAY_JOBS")
    if env is not None and env.strip() != "":
        try:
            n = int(env.strip())
        except ValueError:
            raise SettingError(f"ELASTICDELAY_JOBS={env!r}: expected a whole number of ngspice "
                               f"workers, 1 or more") from None
        if n < 1:
            raise SettingError(f"ELASTICDELAY_JOBS={env!r}: expected a whole number of ngspice "
                               f"workers, 1 or more")
        return n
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

# ------------------------------------------------------- chain, ring, reference
#: the 5-stage chain (the ring opened): input slew (ns) and load on the last output
#: (pF); the SDC given to OpenSTA and the ngspice chain bench both take these
CHAIN_STAGES = 5
CHAIN_SLEW = 0.1
CHAIN_LOAD = 0.005
RING_STAGES = 5
#: corners of the closed ring (V, C): none is a level of the (V, T) sample.  The
#: first three were run while the input waveform and the pin-capacitance window were
#: chosen (docs/model.md), so they are not blind; the last two were added after those
#: choices and had never been run when they were (2026-12-17).
RING_CORNERS = ((1.20, 55.0), (0.96, 0.0), (1.65, 105.0), (1.02, -20.0), (1.45, 85.0))
#: calculator against OpenSTA on the same Liberty and netlist, per pin (ns).  Both
#: read the same tables and look them up bilinearly; the Liberty is written with
#: shortest-exact numbers and OpenSTA's report is read at 6 decimals (+-5e-7 ns), so
#: a difference above 1e-5 ns (20 x that rounding) is a real disagreement.
CALC_STA_ABS_NS = 1e-5
#: (slew, load) points of the Liberty-vs-independent-simulation check at the written
#: corner: off the grid in both axes, the last one in the last interval of each
REFERENCE_SLEW_LOAD = ((0.07, 0.004), (0.6, 0.026), (1.2, 0.14))

# ------------------------------------------------------------- driver waveform
#: the input waveform of the characterisation benches is the measured shape of an
#: INV_X1 output driving an INV_X1 (decks/driver.spice), taken at each bench point's
#: own supply and temperature.  With a linear ramp instead, the tables under-predicted
#: a real gate-driven stage by 19% in delay and 29% in transition (INV_X1 at 1.2 V,
#: 55 C, docs/model.md), and the ring missed by up to 14%.
#: The ramp that drives the shape's own chain (ns), and the load that only places
#: its first step and window (pF).
DRIVER_RAMP_SLEW = 0.03
DRIVER_EST_LOAD = 0.004


# ------------------------------------------------------------ supply families
@dataclass(frozen=True)
class Family:
    """A supply family: the devices' own supply range, the (V, T) sample and slew/load
    grid its cells are characterised on, and the conditions of its benches.  The 1.8 V
    family (the std, lvt and hvt flavours) is the module's constants above."""

    name: str
    v_range: tuple
    t_range: tuple
    fit_vdd: tuple
    fit_temp: tuple
    sim_slews: tuple
    sim_loads: tuple
    slew_index: tuple
    load_index: tuple
    spline_v0: float
    pin_cap_slew: float
    pin_cap_load: float
    driver_ramp_slew: float
    driver_est_load: float
    default_corner: tuple
    #: (slew, load) of the Liberty-vs-reference check: off the grid, the last in the
    #: last interval of each axis
    reference_slew_load: tuple
    #: the cell whose own output edge (driving itself, in the library's flavour) is the
    #: input waveform of every table
    driver_cell: str
    #: the cells of a flavour's library in this family
    cells: tuple
    #: a time grid (s) the benches' input vertices are written on; 0: as computed.
    #: The 5 V family's 10 fs grid was set while ngspice-45 stalled on INV_X1_5V0 (time
    #: steps near 1e-14 s, no error, where the input starts to fall from the supply):
    #: it ran one stalled point, and the driver bench then stalled elsewhere.  Both
    #: stalled decks ran once the devices had drain/source diffusion
    #: (family_5v0.SD_LENGTH; docs/g5.md); the grid stays, moving no vertex by more
    #: than 5 fs
    pwl_time_grid: float = 0.0


FAMILY_1V8 = Family(
    name="1v8", v_range=V_RANGE, t_range=T_RANGE, fit_vdd=FIT_VDD, fit_temp=FIT_TEMP,
    sim_slews=SIM_SLEWS, sim_loads=SIM_LOADS, slew_index=SLEW_INDEX, load_index=LOAD_INDEX,
    spline_v0=SPLINE_V0, pin_cap_slew=PIN_CAP_SLEW, pin_cap_load=PIN_CAP_LOAD,
    driver_ramp_slew=DRIVER_RAMP_SLEW, driver_est_load=DRIVER_EST_LOAD,
    default_corner=DEFAULT_CORNER, reference_slew_load=REFERENCE_SLEW_LOAD,
    driver_cell="INV_X1", cells=LIBRARY_CELLS)

from . import family_5v0 as _g5  # noqa: E402  (the 5 V family's numbers, each with its measurement)

#: the g5v0d10v5 inverter's family: its own supply (the kit's 5 V nominal down to half),
#: the 1.8 V family's temperatures, its own slews, loads and bench conditions, chosen
#: from measurement (elasticdelay.family_5v0; docs/g5.md)
FAMILY_5V0 = Family(
    name="5v0", v_range=_g5.V_RANGE, t_range=T_RANGE, fit_vdd=_g5.FIT_VDD,
    fit_temp=_g5.FIT_TEMP, sim_slews=_g5.SIM_SLEWS, sim_loads=_g5.SIM_LOADS,
    slew_index=_g5.SLEW_INDEX, load_index=_g5.LOAD_INDEX, spline_v0=_g5.SPLINE_V0,
    pin_cap_slew=_g5.PIN_CAP_SLEW, pin_cap_load=_g5.PIN_CAP_LOAD,
    driver_ramp_slew=_g5.DRIVER_RAMP_SLEW, driver_est_load=_g5.DRIVER_EST_LOAD,
    default_corner=_g5.DEFAULT_CORNER, reference_slew_load=_g5.REFERENCE_SLEW_LOAD,
    driver_cell=_g5.CELL_NAME, cells=(_g5.CELL_NAME,), pwl_time_grid=1e-14)

FAMILIES = {FAMILY_1V8.name: FAMILY_1V8, FAMILY_5V0.name: FAMILY_5V0}

#: the threshold flavours and the family each belongs to (elasticdelay.cells.FLAVOURS
#: holds their devices)
FLAVOUR_FAMILY = {"std": "1v8", "lvt": "1v8", "hvt": "1v8", _g5.FLAVOUR: "5v0"}
#: the flavours the main job builds, each into a library of its own
LIBRARY_FLAVOURS = ("std", "lvt", "hvt", _g5.FLAVOUR)

#: the closed ring's corners of each flavour other than std (std: RING_CORNERS).  The
#: first, the default corner, was looked at while the std input waveform and
#: pin-capacitance window were chosen (docs/model.md).  The second was (1.30 V, 95 C)
#: until the sample took the paper's temperatures, 95 C among them (2026-12-19); it
#: moved to 100 C so that no ring corner is a level of the sample.  Nothing had been
#: run at (1.30 V, 100 C) when it was set, and no choice was made by looking at it.
FLAVOUR_RING_CORNERS = {"lvt": ((1.20, 55.0), (1.30, 100.0)),
                        "hvt": ((1.20, 55.0), (1.30, 100.0)),
                        # the 5 V ring: neither corner had been run when chosen
                        # (elasticdelay.family_5v0)
                        _g5.FLAVOUR: _g5.RING_CORNERS}

#: named samples of the main job: flavour -> the cells characterised afresh.  "full":
#: every cell of every flavour of the library (the main job's default); "ci": CI's
#: fixed sample: std INV X1 (the chain and the std ring are made of it) and hvt INV X1
#: (the flavour whose sample has its own supplies and temperature, and whose lowest
#: supplies missed before: docs/model.md); every committed library, lvt's and the
#: g5v0d10v5 one too, is checked against the independent reference by the same run.  The g5v0d10v5 inverter's full sample does not fit CI's 30 minutes
#: beside the rest, so CI characterises it afresh at a reduced fixed sample
#: (G5_CI_SAMPLE, tests/test_g5_reduced_sample.py) and compares each value with the
#: main job's run at the same points
SAMPLES = {
    "full": {f: FAMILIES[FLAVOUR_FAMILY[f]].cells for f in LIBRARY_FLAVOURS},
    "ci": {"std": CI_CELLS},
}
#: one flavour's whole library a run (the main job's work in parts: the full sample is
#: about 199,000 points without eq. 2, more than one working session of this machine
#: holds: README, "Wall time"): "std", "lvt", "hvt", "g5v0d10v5"; a flavour other than
#: std brings std INV X1 along (the chain and the std ring are made of it; the Yosys
#: mapping then reads the committed std sample)
SAMPLES.update({f: ({"std": FAMILIES["1v8"].cells} if f == "std"
                    else {"std": ("INV_X1",), f: FAMILIES[FLAVOUR_FAMILY[f]].cells})
                for f in LIBRARY_FLAVOURS})
#: the g5v0d10v5 inverter's reduced fixed sample in CI: nodes of its full sample, the
#: two ends and one inner node of each axis (3 supplies x 3 temperatures x 3 slews x
#: 3 loads)
G5_CI_SAMPLE = {
    "v_levels": (_g5.FIT_VDD[0], _g5.FIT_VDD[3], _g5.FIT_VDD[-1]),
    "t_levels": (_g5.FIT_TEMP[0], _g5.FIT_TEMP[3], _g5.FIT_TEMP[-1]),
    "slews": (_g5.SIM_SLEWS[0], _g5.SIM_SLEWS[4], _g5.SIM_SLEWS[-1]),
    "loads": (_g5.SIM_LOADS[0], _g5.SIM_LOADS[3], _g5.SIM_LOADS[-1]),
}
#: the MUX2's reduced fixed sample in CI: nodes of its full sample, the two ends of each
#: axis (2 supplies x 2 temperatures x 2 slews x 2 loads), every arc-state, in the std
#: flavour.  It held one inner node of each axis as well (3 x 3 x 3 x 3) until
#: 2026-12-20, when its re-run took 580 s of CI's wall time at two ngspice workers, and
#: CI (commit 62dff89) used 108.4 minutes of CPU, past the 100 the issue allows (tests/test_mux2_reduced_sample.py compares each value
#: with the main job's at the same point, within the G5_CI_* limits).  The lvt and hvt
#: MUX2s are not re-run in CI: a clean-clone CI run of commit d14e0a7, which re-ran all
#: three, used 100.4 minutes of CPU (2026-12-18), past the 100 the issue allows, and
#: the lvt and hvt re-runs were two of its largest new costs; CI checks their committed
#: libraries against the independent reference instead (tests/test_pipeline.py)
MUX2_CI_SAMPLE = {
    "v_levels": (FIT_VDD[0], FIT_VDD[-1]),
    "t_levels": (FIT_TEMP[0], FIT_TEMP[-1]),
    "slews": (SIM_SLEWS[0], SIM_SLEWS[-1]),
    "loads": (SIM_LOADS[0], SIM_LOADS[-1]),
}
MUX2_CI_FLAVOURS = ("std",)
#: the re-run's limit: the same decks on the same ngspice should give the main job's
#: values to solver noise; each value within max(0.1%, 0.1 ps) of the main job's (pin
#: capacitance: max(0.1%, 1 aF)).  The project's choice, set before the first re-run.
G5_CI_REL = 1e-3
G5_CI_ABS_NS = 1e-4
G5_CI_ABS_PF = 1e-6


#: supply levels a flavour's sample adds to its family's FIT_VDD, where its own devices
#: bend between the family's levels.  hvt: 0.925 and 1.0 V.  Its pull-up
#: (pfet_01v8_hvt) is near its threshold at the lowest supplies: with a slow input it
#: still fights the pull-down there, and the falling transition rises and falls again
#: between 0.90 and 1.05 V and grows fast with temperature in the cold (docs/model.md,
#: "The box's edge intervals").
FLAVOUR_EXTRA_VDD = {"hvt": (0.925, 1.0)}

#: temperature levels a flavour's sample adds to its family's FIT_TEMP.  hvt: -17.5 C,
#: between the paper's -30 and -5 C, where its transitions grow fastest in the cold.
#: Both chosen by studies/low_supply_sample.py (docs/model.md, "Seven temperatures, and
#: the hvt supplies"): at (V, T) corners between the levels, nodes of slow inputs into
#: small loads, the shipped form's worst of the bound on hvt INV X1, NAND2 B, NOR2 B
#: and AOI21 A2 was 1.86, 2.65, 2.03 and 2.36 on the family's 7 x 7 sample; 0.570,
#: 0.756, 0.579 and 0.618 with these levels (9 x 8: 72 corners, 4,680 points an arc);
#: 0.570, 0.697, 0.559 and 0.602 with 0.975 V as well (80 corners), not needed.
FLAVOUR_EXTRA_TEMP = {"hvt": (-17.5,)}


def _flavour_family(flavour: str) -> Family:
    fam = FAMILIES[FLAVOUR_FAMILY[flavour]]
    extra = FLAVOUR_EXTRA_VDD.get(flavour)
    if extra:
        fam = replace(fam, fit_vdd=tuple(sorted(set(fam.fit_vdd) | set(extra))))
    extra_t = FLAVOUR_EXTRA_TEMP.get(flavour)
    if extra_t:
        fam = replace(fam, fit_temp=tuple(sorted(set(fam.fit_temp) | set(extra_t))))
    return fam


def family_of(flavour: str) -> Family:
    """The supply family of a flavour, with the flavour's own sample (its family's
    levels, and FLAVOUR_EXTRA_VDD's and FLAVOUR_EXTRA_TEMP's where it has any); KeyError
    naming the flavour."""
    try:
        return _FLAVOUR_FAMILIES[flavour]
    except KeyError:
        raise KeyError(f"unknown flavour {flavour!r}; known: {sorted(FLAVOUR_FAMILY)}") from None


def ring_corners(flavour: str) -> tuple:
    """The closed ring's corners of a flavour, (V, C) pairs."""
    return RING_CORNERS if flavour == "std" else FLAVOUR_RING_CORNERS[flavour]


#: each flavour's family, resolved once (family_of)
_FLAVOUR_FAMILIES = {f: _flavour_family(f) for f in FLAVOUR_FAMILY}
