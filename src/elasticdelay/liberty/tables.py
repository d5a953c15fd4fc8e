"""What a written library holds: NLDM tables of each arc and pin capacitances, at one
corner.  The model (fit) produces these; the Liberty writer and the calculator read
them.  Units are the library's (the kit header's): time in time_unit, capacitance in
capacitive_load_unit.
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
    sense: str                      # negative_unate | positive_unate
    index_1: np.ndarray             # input_net_transition (time unit)
    index_2: np.ndarray             # total_output_net_capacitance (cap unit)
    tables: dict                    # name in TABLES -> array (len(index_1), len(index_2))
    timing_type: str = "combinational"

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}"


@dataclass
class PinCap:
    rise: float
    fall: float

    @property
    def capacitance(self) -> float:
        """The pin's `capacitance`: the larger of its rise and fall capacitances."""
        return max(self.rise, self.fall)


@dataclass
class CellTables:
    name: str
    functions: dict                 # output pin -> Liberty function, e.g. {"Y": "(!A)"}
    input_caps: dict                # input pin -> PinCap
    arcs: list                      # ArcTables
    pg_pins: tuple = ("VPWR", "VGND", "VPB", "VNB")
    max_capacitance: dict = field(default_factory=dict)  # output pin -> cap (last load index)


@dataclass
class LibraryTables:
    name: str
    corner: Corner
    header: KitHeader
    cells: list                     # CellTables
    notes: list = field(default_factory=list)  # lines for the file's comment header
