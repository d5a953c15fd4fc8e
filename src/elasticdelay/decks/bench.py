"""What a point and a bench are: an operating point, a bench (the kind of deck, the
cell, arc, flavour, kit header and input waveform), the knobs a retry may change, and
the input/output edges of each timing sense.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cells import Arc, Cell
from ..liberty.header import KitHeader
from .shapes import DriverShape, vt_key


@dataclass(frozen=True)
class Point:
    """An operating point: supply (V), temperature (C), input slew (library time
    unit) and output load (library capacitance unit)."""

    vdd: float
    temp: float
    slew: float
    load: float

    def label(self) -> str:
        return f"V={self.vdd:.4g} T={self.temp:.4g} slew={self.slew:.4g} load={self.load:.4g}"



@dataclass(frozen=True)
class Bench:
    """What a session needs to render and read one kind of deck for one arc."""

    kind: str                 # comb_arc | pin_cap | driver
    cell: Cell
    arc: Arc
    flavour: str
    header: KitHeader
    model_lib: str
    process: str
    netlist_file: str         # rendered netlist, outside the repository
    options: str = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"
    #: the input waveform: None for the linear ramp the kit's header names
    #: (driver_waveform "ramp"); a DriverShape for one shape at every point; or a
    #: dict {(vdd, temp): DriverShape}, the shape measured at each point's supply and
    #: temperature (what the characterisation uses)
    driver: object = None

    def driver_at(self, vdd: float, temp: float):
        if self.driver is None or isinstance(self.driver, DriverShape):
            return self.driver
        key = vt_key(vdd, temp)
        if key not in self.driver:
            raise KeyError(f"{self.label}: no driver waveform measured at {vdd:g} V, {temp:g} C")
        return self.driver[key]

    @property
    def label(self) -> str:
        return f"{self.cell.name}/{self.flavour} {self.kind} {getattr(self.arc, 'label', self.arc.name)}"


@dataclass(frozen=True)
class Knobs:
    """Per-point run settings that a retry may change (by count, never by time)."""

    step_scale: float = 1.0    # divides the first estimate of the time step
    window_scale: float = 1.0  # multiplies the settle window


EDGES = {"negative_unate": (("rise", "fall"), ("fall", "rise")),
         "positive_unate": (("rise", "rise"), ("fall", "fall"))}

#: measured names -> Liberty table names, by the output edge they belong to
TABLE_OF_EDGE = {"fall": ("cell_fall", "fall_transition"), "rise": ("cell_rise", "rise_transition")}
