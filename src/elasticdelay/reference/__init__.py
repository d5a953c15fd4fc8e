"""An independent simulation of every cell of the library, to check what the main flow
measures and writes.

Nothing of the main flow's measuring path is used here: not its cell netlists (each
cell's transistors, pins and function are the reference's own table,
reference.cells), not its deck templates, not its session runner, not its .meas lines
and not its driver-waveform bench.  Each point is its own small deck (reference.measure)
with the cell's transistors inline, the related pin driven by a PWL source, the other
inputs tied to the rails their state gives, and the load on the output; ngspice runs
it through spicelib (one process per point, no time-out: every deck stops after a
count of time points, the product's count limit of its tstop and largest step, and a
deck that reaches it fails naming itself; reference.spice), writes a binary raw file,
and the delays, transitions and input charge are measured in Python on the waveforms
(RawRead; crossings interpolated linearly).  The transient's largest time step is a
fixed figure given to the call, not derived from the point.  The sensitising states
of each input, and the sense of each state, come from the reference's own function of
the cell; a cell of several stages (MUX2 X1: input inverters, transmission gates, an
output inverter) is checked against its function stage by stage
(reference.cell_model.switch_level).

The input waveform is one of: the reference's own measurement of the driver edge the
product's tables are made with (reference.driver: an INV_X1 driving an INV_X1 at the
point's supply and temperature, in a deck of its own), a waveform the caller gives
(levels, rise, fall: e.g. the normalized_driver_waveform a written Liberty declares),
or a linear ramp.

Conventions (library units of the kit header: ns, pF):
- a shaped input is stretched so that its slew-threshold time is slew_index *
  slew_derate; a linear ramp's lower-to-upper slew time is the same figure (the
  Liberty reading of slew_derate_from_library);
- delay: input crossing its input threshold to output crossing its output threshold;
  named by the output edge (cell_rise: the output rising, whichever input edge made
  it: the input's rise in a positive-unate state, its fall in a negative-unate one);
- output transition: time between the slew thresholds divided by the derate;
- input capacitance of an edge: |charge delivered by the input source while the
  input moves between its slew thresholds| / ((upper - lower) * Vdd), the output
  switching into the point's load.
Thresholds come in as arguments (Thresholds.from_header on the kit's Liberty header);
none is written here.
"""
from __future__ import annotations

from . import cells as _cells
from . import cells_5v0 as _cells_5v0
from .cells import (FLAVOURS, CellDescriptionError, RefCell, Transistor, check_cell, get_cell,
                    reference_cells, sense_of, sensitising_states, switch_level, when_of)
from .driver import measure_driver
from .inputs import DriverEdge, input_pwl
from .measure import (CellMeasurement, RefPoint, edge_measure, input_capacitance, measure_cell,
                      measure_every_state)
from .thresholds import Thresholds
from .waves import (NoCrossing, ReferenceFailure, crossing, crossings, integrate,
                    transition, transition_around, value_at)

# the g5v0d10v5 inverter and its flavour (reference.cells_5v0, its own description,
# which imports reference.cells): added to the reference's tables here, by the package
# every module of the reference is loaded through, so that no import goes both ways
_cells_5v0.register(_cells.CELLS, _cells.FLAVOURS)

__all__ = [
    "Thresholds", "input_pwl", "ReferenceFailure", "NoCrossing", "crossing", "crossings",
    "transition", "transition_around", "integrate", "value_at", "edge_measure",
    "input_capacitance", "RefPoint", "CellMeasurement", "measure_cell", "measure_every_state",
    "sensitising_states", "reference_cells", "measure_driver", "DriverEdge", "FLAVOURS",
    "RefCell", "Transistor", "CellDescriptionError", "check_cell", "get_cell", "sense_of",
    "switch_level", "when_of",
]

