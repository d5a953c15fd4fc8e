"""The g5v0d10v5 family: one inverter, INV_X1_5V0, on the kit's 5 V gate-oxide
devices, at its own supply.  Every number it is characterised with, each chosen from
a measurement (studies/g5_ranges.py; docs/g5.md gives the runs and their output).

The figures below are those of the study's run on 2026-12-18 between 08:36 and 08:41
UTC with ELASTICDELAY_WORK=/tmp/g5work4 ELASTICDELAY_JOBS=3, ngspice-45, the kit's tt
models (combined/sky130.lib.spice), at commit 681df84, on the cell with its drain and
source diffusion (SD_LENGTH; the numbers were first chosen on the cell without it,
and re-chosen by the same rules: docs/g5.md).  "edges" below is
`python studies/g5_ranges.py edges`: the cell driven by a copy of itself (driven by a
0.1 ns linear ramp), loaded by 1, 2, 4, 8 or 16 copies or by a capacitor, at 2.5, 3.0,
3.5, 4.0, 4.5, 5.0 V x -30, 25, 120 C and at the default corner; its input capacitance is the charge its input draws while crossing its
20-80% window, over that step (the pin-capacitance bench's convention).

This module is pure: it holds numbers and renders the netlist's text; it runs nothing.
"""
from __future__ import annotations

from pathlib import Path
from string import Template

# ------------------------------------------------------------------ the cell
#: the flavour's name and its devices (sky130_fd_pr)
FLAVOUR = "g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
#: Liberty and .subckt name; netlist file in elasticdelay/cells
CELL_NAME = "INV_X1_5V0"
NETLIST = "inv_x1_5v0.spice"

#: device length (um): the shortest the kit's model bins allow.  Every bin of both
#: devices in combined/continuous/models_fet.spice starts at lmin = 5e-07 m or longer
#: (the kit's library sets .option scale=1.0u, so l=0.5 is 0.5 um).
L = 0.5
#: nfet width (um): inside the nfet's bin 0.75-1.0 um (at L 0.5-0.6 um), off its edges
WN = 0.8
#: pfet width (um): the width whose rising delay equals the falling one into four
#: copies of the cell at the sizing condition (`python studies/g5_ranges.py size`:
#: rise / fall 1.263 at 1.4, 1.112 at 1.6, 0.986 at 1.8, 0.878 at 2.0 um); inside the
#: pfet's bin 1-3 um
WP = 1.8
#: source and drain diffusion length (um) beside the gate: the kit's DRC deck
#: (libs.tech/klayout/drc/sky130A.lydrc) line 383, licon.11 "min. licon spacing to
#: gate : 0.055um", line 361, licon.1 "width of licon : 0.17um", and line 369,
#: licon.5 "min. diff enclosure of licon : 0.04um": 0.055 + 0.17 + 0.04.  Each device
#: is given the drain and source diffusion that length makes (ad = as = W x SD_LENGTH,
#: pd = ps = 2 (W + SD_LENGTH); the models set permod = 1, the perimeter with the gate
#: edge).  Why: with ad = as = pd = ps = 0 (the kit subcircuits' defaults) ngspice-45
#: crept at about 1e-14 s a step, with no error, where the input starts to fall from
#: the supply, on two of this cell's benches; with this diffusion both ran.  The
#: stall followed the nfet (with the 1.8 V pfet in its place it stalled, with the
#: 1.8 V nfet it ran) and went away in a study copy of the nfet's models with
#: rbodymod = 0 (the kit's models of every device used here set rbodymod = 1, body
#: resistors of 50 ohm; without diffusion only the gate-edge junction capacitance,
#: cjswgs, loads their body nodes, and the nfet_g5v0d10v5's is the smallest of them):
#: docs/g5.md, "The characterisation stalled".  The 1.8 V cells give no diffusion,
#: as the kit's hd cell netlists give none, and ran every point without it.
SD_LENGTH = 0.265


def diffusion_text(w: float) -> str:
    """The ad/as/pd/ps parameters (model units) of a device of width `w` (um)."""
    a = round(w * SD_LENGTH, 4)
    p = round(2 * (w + SD_LENGTH), 4)
    return f"ad={a:g} as={a:g} pd={p:g} ps={p:g}"


#: the sizing condition: the nominal supply, 25 C (as the 1.8 V cells: 1.8 V, 25 C)
SIZE_VDD = 5.0
SIZE_TEMP = 25.0

# ------------------------------------------------------------------ supply
#: the kit's statement of these devices' supply: the xschem device table
#: libs.tech/xschem/sky130_fd_pr/README.md, lines 43 and 49 ("| `nfet_g5v0d10v5.sym`
#: |10.5V Vds, 5V Vgs N-type Fet|", the same for the pfet), and the model file's
#: headings in libs.tech/combined/continuous/models_fet.spice: line KIT_NFET_LINE
#: ("*  Nmos HV 5V Model", three lines above .subckt sky130_fd_pr__nfet_g5v0d10v5; its
#: change note, line 15372, "New scalable ... 5V (HV) model") and line KIT_PFET_LINE
#: ("*  Pmos 5V (HV) Model", above the pfet; line 36906 likewise).  Nothing else
#: found in the kit's libs.tech/combined, libs.tech/ngspice or xschem device files
#: states a supply for them.
KIT_NFET_LINE = 15379
KIT_PFET_LINE = 36914
V_NOMINAL = 5.0
#: the fitted range: the nominal down to half of it
V_RANGE = (2.5, 5.0)

#: the (V, T) sample.  Supplies: seven levels, closer together at low supply, where
#: the delay bends most (`levels`: the second difference of the four tables over
#: 0.05 V steps, relative, is largest in 2.50-2.75 V in all twelve series -- six
#: (slew, load) nodes at -30 and 120 C -- and falls with the supply but for one band
#: in each of two series).  9 level sets x 5 values of V0 were judged by the error of
#: the cubic spline in u through the levels at the 44 dense supplies off them (every
#: 0.05 V, 12 series, 4 tables), as a fraction of the unseen-point bound.  This set
#: ("low-bunched p=1.5") has the lowest worst error of all sets at V0 = 0.6 V (0.030;
#: 95th percentile 0.010); uniform levels: 0.138 worst, 0.010.  No level is the
#: supply of DEFAULT_CORNER or a RING_CORNERS entry.  (`python studies/g5_ranges.py
#: vsweep`, then `levels`, on the cell with its diffusion, docs/g5.md.)
FIT_VDD = (2.5, 2.65, 3.0, 3.4, 3.85, 4.4, 5.0)
#: temperatures: the 1.8 V family's (config.FIT_TEMP), the paper's seven over -30..120 C
FIT_TEMP = (-30.0, -5.0, 20.0, 45.0, 70.0, 95.0, 120.0)

#: the supply axis runs in u = -1 / (Vdd - SPLINE_V0).  0.6 V: the lowest threshold
#: of the cell's two devices over -30..120 C, rounded down to 0.05 V (`vth`: constant
#: current 0.1 uA x W/L at |Vds| 0.1 V; nfet 0.852 / 0.775 / 0.639 V at -30 / 25 /
#: 120 C, pfet 1.032 / 0.931 / 0.762 V), as the 1.8 V family's 0.5 V sits at the
#: lowest threshold of nfet_01v8 / pfet_01v8 at INV_X1's sizes by the same
#: measurement (pfet_01v8 at 120 C, 0.502 V).  1.9 V below the lowest supply.  On `levels` the
#: chosen set's worst error with V0 = 0, 0.3, 0.6, 0.9, 1.2 V was 0.033, 0.032, 0.030,
#: 0.028, 0.035 of the bound: the choice of V0 moves it little.
SPLINE_V0 = 0.6
#: the values of V0 `levels` compares
V0_CANDIDATES = (0.0, 0.3, 0.6, 0.9, 1.2)

#: the default corner: inside the range, in neither sample list (between the levels
#: 3.0 and 3.4 V, and 45 and 70 C)
DEFAULT_CORNER = (3.3, 55.0)
#: supplies the candidate level sets of `levels` keep off
AVOID_VDD = (3.3,)
#: ring corners: each in the middle of a supply interval of the sample (3.0-3.4 and
#: 4.4-5.0 V), at temperatures inside intervals of FIT_TEMP, one low and cold, one
#: high and hot.  Chosen after the sample; nothing had been run at them when they were
#: set (2026-12-18).
RING_CORNERS = ((3.2, 0.0), (4.7, 100.0))

# ------------------------------------------------------------------ slews and loads
#: `python studies/g5_ranges.py summary` on the edge sweep (ns, pF).  Input
#: capacitance, driven by a copy and loading one copy: 3.329 fF to 4.270 fF over
#: 2.5-5.0 V, -30..120 C.  Loads: from half the smallest input capacitance, rounded
#: down to 2 digits (0.0016 pF), to 16 times the largest, rounded up (0.069 pF).
#: Slews: from the fastest edge the cell makes, into 0.0016 pF (0.0232 ns, falling, at
#: 5.0 V, -30 C), rounded down (0.023 ns), to three times its slowest edge into 16
#: copies (1.0685 ns rising, at 2.5 V, 120 C), rounded up (3.3 ns).  The simulated
#: nodes: 9 slews and 7 loads log-spaced over those ranges (6 significant digits),
#: as many as the 1.8 V family's.
SIM_SLEWS = (0.023, 0.0427884, 0.0796021, 0.148089, 0.2755, 0.51253, 0.953493, 1.77385, 3.3)
SIM_LOADS = (0.0016, 0.00299623, 0.00561086, 0.0105071, 0.0196761, 0.0368463, 0.069)
#: the written index: 21 x 21, log-spaced over the same ranges, 4 significant digits
SLEW_INDEX = (0.023, 0.02948, 0.03779, 0.04844, 0.0621, 0.0796, 0.102, 0.1308, 0.1677,
              0.2149, 0.2755, 0.3532, 0.4527, 0.5803, 0.7438, 0.9535, 1.222, 1.567, 2.008,
              2.574, 3.3)
LOAD_INDEX = (0.0016, 0.001931, 0.002331, 0.002814, 0.003397, 0.0041, 0.004949, 0.005974,
              0.007211, 0.008705, 0.01051, 0.01268, 0.01531, 0.01848, 0.02231, 0.02693,
              0.0325, 0.03923, 0.04736, 0.05716, 0.069)

#: (slew, load) points of the Liberty-vs-independent-reference check at the written
#: corner, placed as the 1.8 V family's are: off the written index and the simulated
#: nodes in both axes, one low, one in the middle, the last in the last interval of
#: each axis (2.574-3.3 ns, 0.05716-0.069 pF)
REFERENCE_SLEW_LOAD = ((0.14, 0.0045), (1.0, 0.024), (2.8, 0.063))

# ------------------------------------------------------------------ bench figures
#: the pin-capacitance bench's condition: a typical load, four copies' worth (4 x the
#: input capacitance at the default corner, 3.874 fF, rounded: 0.015 pF), and a
#: typical slew, the cell's own output transition into four copies there (rise 0.2074,
#: fall 0.1889 ns; mean rounded to 0.20 ns).  The pin_cap bench there gave
#: 3.439-4.401 fF over the sample (`verify`).
PIN_CAP_SLEW = 0.2
PIN_CAP_LOAD = 0.015
#: the driver bench (decks/driver.spice: the cell driven by a ramp drives a copy,
#: whose edge, loaded by a copy, is the characterisation's input shape): the ramp's
#: slew is the cell's own edge into one copy at the default corner (rise 0.0689, fall
#: 0.0581 ns; mean rounded to 0.064 ns), so the first stage sees an edge of its
#: family; the estimate load is the capacitor that gives the same output transition
#: as one copy there (0.00472 pF, by log-log interpolation over the capacitors of
#: `edges`; rounded to 0.005 pF).
DRIVER_RAMP_SLEW = 0.064
DRIVER_EST_LOAD = 0.005
#: rough drive figures for the Cell object (decks.estimate_edge_ns places each point's
#: first time step, estimate / 200, and its window, 12 x estimate, with them).
#: c_self: intercept / slope of the rising (slower) output transition over the three
#: smallest capacitors at 5.0 V, 25 C (3.2 fF).  r_drive: the characterisation needs
#: a point's faster edge >= estimate / 10 (the step at most 1/20 of it) and its slower
#: edge <= 3 x estimate (the window); over every capacitor and one-copy point of
#: `edges` that allows 8.0-73 kohm; 24 kohm is the geometric middle, rounded.  With
#: them the project's benches ran every point of `vsweep` and `verify` without a
#: retry (measured edge / estimate 0.268-1.272 on the arcs, 0.292-0.827 on the driver
#: bench).  estimate_edge_ns's constants (threshold 0.55 V, 1.8 V reference) are the
#: 1.8 V devices'; these figures are fitted through that formula as it stands.
R_DRIVE_KOHM = 24.0
C_SELF_PF = 0.0032


def netlist_path() -> Path:
    """The cell's netlist template (elasticdelay/cells/inv_x1_5v0.spice)."""
    return Path(__file__).resolve().parent / "cells" / NETLIST


def render_netlist() -> str:
    """The netlist with this family's device names filled in for ${nfet} / ${pfet}."""
    return Template(netlist_path().read_text()).substitute(nfet=NFET, pfet=PFET)
