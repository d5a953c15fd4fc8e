"""Cell netlists: one SPICE netlist per cell, and what the decks need to know of each.

A cell netlist is a template: its device names are the parameters ${nfet} and
${pfet}, and each ${pfet} line's length and width are set by the flavour, so that the
three threshold flavours come from one file (`Cell.render(flavour)`).  The pfet lines
are written with the std sizes, and the std flavour renders them unchanged: its
circuit lines are the ones the std library was characterised with.

The package's rooms: ``flavours`` (Flavour, FLAVOURS, size_pfets), ``arcs`` (Arc and
its side-input states), ``cell`` (Cell, kit_cell) and ``catalog`` (every cell of the
project, get_cell).  Every name other modules import from ``elasticdelay.cells`` is
re-exported here.
"""
from __future__ import annotations

from .arcs import SIDE_LEVELS, Arc
from .catalog import (ALL_CELLS, AOI21_X1, CELLS, INV_X1, INV_X1_5V0, INV_X4, MUX2_X1, NAND2_X1,
                      NOR2_X1, get_cell)
from .cell import Cell, kit_cell
from .flavours import (ALL_FLAVOURS, FLAVOUR_5V0, FLAVOURS, STD_PFET_L, Flavour, get_flavour,
                       size_pfets)

__all__ = ["SIDE_LEVELS", "Arc", "ALL_CELLS", "AOI21_X1", "CELLS", "INV_X1", "INV_X1_5V0", "INV_X4",
           "MUX2_X1", "NAND2_X1", "NOR2_X1", "get_cell", "Cell", "kit_cell", "ALL_FLAVOURS",
           "FLAVOUR_5V0", "FLAVOURS", "STD_PFET_L", "Flavour", "get_flavour", "size_pfets"]
