"""What a written library holds: NLDM tables of each arc and pin capacitances, at one
corner, and optionally the input waveform the tables were made with.  The model (fit)
produces these; the Liberty writer and the calculator read them.  Units are the
library's (the kit header's): time in time_unit, capacitance in capacitive_load_unit.

Arc-states: an ArcTables with a ``when`` is the arc of its related pin in one state of
the side inputs (Liberty ``when``, SDF ``sdf_cond``), with its own timing_sense: the
sense in which the output follows the related pin in that state (MUX2's S is
positive unate with A0 = 0, A1 = 1 and negative unate with A0 = 1, A1 = 0).  For a
related pin with states, the library also holds one arc with no condition: entry by
entry the largest value over that pin's states (``unconditional_arc``), the arc a
timer without the side inputs' values uses.  Its timing_sense is the states' common
sense, or non_unate when they differ.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..config import Corner
from .header import KitHeader

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class ArcTables:
    related_pin: str
    pin: str
    sense: str                      # negative_unate | positive_unate | non_unate
    index_1: np.ndarray             # input_net_transition (time unit)
    index_2: np.ndarray             # total_output_net_capacitance (cap unit)
    tables: dict                    # name in TABLES -> array (len(index_1), len(index_2))
    timing_type: str = "combinational"
    #: the state of the side inputs: a Liberty boolean expression over the cell's
    #: input pins (e.g. "B", "!A1 & A2"); None for an arc with no condition
    when: str | None = None
    #: the same condition in SDF syntax (e.g. "B == 1'b1",
    #: "(A1 == 1'b0) && (A2 == 1'b1)"); given with `when`, None without
    sdf_cond: str | None = None

    @property
    def name(self) -> str:
        base = f"{self.related_pin}->{self.pin}"
        return base if self.when is None else f"{base} when {self.when}"

    @property
    def is_state(self) -> bool:
        """True for an arc in one state of the side inputs (it has a `when`)."""
        return self.when is not None


class ArcStateError(ValueError):
    """States of one related pin that can't be joined into one unconditional arc."""


def unconditional_arc(states) -> ArcTables:
    """The arc with no condition of one related pin: each of the four tables, entry by
    entry, the largest value over `states` (the pin's arcs with a `when`).

    Its timing_sense is the states' common sense when they all agree, else
    non_unate: states that differ in sense (MUX2's S, positive unate in one state and
    negative in the other) make an output edge follow either edge of the related pin,
    and each of the four tables is one output edge, so the largest value of e.g.
    cell_rise is taken over the states whatever input edge gave it in each.

    All states must be of the same related pin and output pin, with the same
    timing_type and the same index_1 and index_2; anything else raises ArcStateError
    naming the first difference.  Pure: the states are not changed, and the result
    owns new arrays.
    """
    states = list(states)
    if not states:
        raise ArcStateError("no states to join")
    a0 = states[0]
    for a in states:
        if a.when is None:
            raise ArcStateError(f"arc {a.name} has no condition: only states are joined")
        for what in ("related_pin", "pin", "timing_type"):
            if getattr(a, what) != getattr(a0, what):
                raise ArcStateError(f"states {a0.name} and {a.name} differ in {what}: "
                                    f"{getattr(a0, what)!r} != {getattr(a, what)!r}")
        for what in ("index_1", "index_2"):
            x, y = np.asarray(getattr(a0, what), float), np.asarray(getattr(a, what), float)
            if x.shape != y.shape or not np.array_equal(x, y):
                raise ArcStateError(f"states {a0.name} and {a.name} have different {what}: "
                                    f"{x.tolist()} != {y.tolist()}")
    tables = {}
    for t in TABLES:
        missing = [a.name for a in states if t not in a.tables]
        if missing:
            raise ArcStateError(f"states {missing} lack {t}")
        vals = [np.asarray(a.tables[t], float) for a in states]
        shapes = {v.shape for v in vals}
        if len(shapes) != 1:
            raise ArcStateError(f"{t} of the states of {a0.related_pin}->{a0.pin} has shapes {sorted(shapes)}")
        tables[t] = np.maximum.reduce(vals) if len(vals) > 1 else vals[0].copy()
    senses = {a.sense for a in states}
    sense = a0.sense if len(senses) == 1 else "non_unate"
    return ArcTables(a0.related_pin, a0.pin, sense,
                     np.array(a0.index_1, float), np.array(a0.index_2, float), tables,
                     timing_type=a0.timing_type)


def arcs_by_related_pin(arcs, pin: str) -> dict:
    """{related_pin: (states, unconditional arcs)} of output `pin`, in first-seen order."""
    out: dict = {}
    for a in arcs:
        if a.pin != pin:
            continue
        states, plain = out.setdefault(a.related_pin, ([], []))
        (states if a.is_state else plain).append(a)
    return out


@dataclass
class PinCap:
    rise: float
    fall: float
    #: the `capacitance` a library read back states (as written); None: not read from
    #: a file, and the pin's `capacitance` is the larger of rise and fall
    written: float | None = field(default=None, compare=False)

    @property
    def capacitance(self) -> float:
        """The pin's `capacitance`: as written in the file it was read from, else the
        larger of its rise and fall capacitances (what the writer writes)."""
        return max(self.rise, self.fall) if self.written is None else self.written


@dataclass
class CellTables:
    name: str
    functions: dict                 # output pin -> Liberty function, e.g. {"Y": "(!A)"}
    input_caps: dict                # input pin -> PinCap
    arcs: list                      # ArcTables
    pg_pins: tuple = ("VPWR", "VGND", "VPB", "VNB")
    #: output pin -> max_capacitance: the largest load index entry over the pin's arcs
    #: (characterise.cell_tables); a pin left out is derived by the writer
    max_capacitance: dict = field(default_factory=dict)


@dataclass
class DriverWaveform:
    """The input waveform the tables were made with, as the library declares it
    (Liberty normalized_driver_waveform, named by each input pin's
    driver_waveform_rise / driver_waveform_fall).

    levels: fractions of the swing (counted from the level the edge starts at, so
    a falling edge's 0.1 is 90% of the supply), strictly increasing within [0, 1].
    rise, fall: for each level, the time the edge crosses it, in units of the edge's
    slew-threshold time (lower to upper slew threshold of the library) and counted
    from its lower slew-threshold crossing (the earlier one), as
    elasticdelay.decks.DriverShape holds it.
    slews: the input_net_transition values written as index_1 (library time unit);
    empty: the sorted union of every arc's index_1.
    name: the base of the written groups' names (name + "_rise", name + "_fall").
    """

    levels: tuple
    rise: tuple
    fall: tuple
    slews: tuple = ()
    name: str = "ed_driver"
    source: str = ""

    @classmethod
    def from_shape(cls, shape, slews=(), name: str = "ed_driver") -> "DriverWaveform":
        """From an elasticdelay.decks.DriverShape (or anything with levels, rise, fall)."""
        return cls(tuple(float(x) for x in shape.levels), tuple(float(x) for x in shape.rise),
                   tuple(float(x) for x in shape.fall), tuple(float(x) for x in slews), name,
                   getattr(shape, "source", ""))

    def group_name(self, edge: str) -> str:
        return f"{self.name}_{edge}"

    def rail_points(self, edge: str) -> tuple[list, list]:
        """(levels, tau) of one edge from rail to rail: the samples, with the tails
        extended linearly from the two outermost samples to levels 0 and 1 (where a
        sample is not there already), as DriverShape.waveform builds the bench's
        input."""
        lv = [float(x) for x in self.levels]
        tau = [float(x) for x in getattr(self, edge)]
        if len(lv) < 2 or len(tau) != len(lv):
            raise ValueError(f"driver waveform {self.name} {edge}: {len(tau)} times for "
                             f"{len(lv)} levels (at least two needed)")
        out_l, out_t = list(lv), list(tau)
        if lv[0] > 0.0:
            out_l.insert(0, 0.0)
            out_t.insert(0, tau[0] - (tau[1] - tau[0]) * lv[0] / (lv[1] - lv[0]))
        if lv[-1] < 1.0:
            out_l.append(1.0)
            out_t.append(tau[-1] + (tau[-1] - tau[-2]) * (1.0 - lv[-1]) / (lv[-1] - lv[-2]))
        return out_l, out_t

    def without_rails(self) -> "DriverWaveform":
        """The same waveform without its samples at levels 0 and 1 (a waveform read
        back from a file holds the rail points the writer added)."""
        keep = [k for k, x in enumerate(self.levels) if 0.0 < x < 1.0]
        pick = lambda v: tuple(v[k] for k in keep)  # noqa: E731
        return DriverWaveform(pick(self.levels), pick(self.rise), pick(self.fall),
                              self.slews, self.name, self.source)


@dataclass
class LibraryTables:
    name: str
    corner: Corner
    header: KitHeader
    cells: list                     # CellTables
    notes: list = field(default_factory=list)  # lines for the file's comment header
    #: the input waveform of every table (DriverWaveform), declared in the library;
    #: None: none is declared (Liberty then means a linear ramp)
    driver: DriverWaveform | None = None
