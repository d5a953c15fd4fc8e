"""The project's cells: each cell's netlist file, ports, function, arcs with their
side-input states, and drive figures; the two catalogues (CELLS: the 1.8 V cells;
ALL_CELLS: with the g5v0d10v5 inverter) and get_cell."""
from __future__ import annotations

from .arcs import Arc
from .cell import Cell


INV_X1 = Cell(
    name="INV_X1",
    netlist="inv_x1.spice",
    ports=("A", "Y", "VPWR", "VGND", "VPB", "VNB"),
    inputs=("A",),
    outputs=("Y",),
    functions={"Y": "(!A)"},
    arcs=(Arc("A", "Y", "negative_unate"),),
    r_drive_kohm=6.0,
    c_self_pf=0.002,
)


def _arc(related: str, **held: int) -> Arc:
    """An arc related -> Y, negative unate, with each named side input held at 1 (vdd)
    or 0 (vss)."""
    return Arc(related, "Y", "negative_unate",
               tuple((q, "vdd" if v else "vss") for q, v in held.items()))


# Sizes: each netlist's comment gives its widths in each flavour, why, and the
# measured drive against the same flavour's INV X1 (50%-50% delay into 10 fF at 1.8 V,
# 25 C, tt; INV X4 into 40 fF).  The figures below are std's; every flavour uses them.
# r_drive_kohm and c_self_pf scale INV X1's 6.0 and 0.002 by the cell's slower
# (rising) worst edge measured the same way at two loads (10 and 20 fF; 40 and 80 fF
# for INV X4): r by the ratio of the delay's slope in the load, c_self by the ratio of
# intercept / slope.  Measured ratios: INV X4 0.242, 4.18; NAND2 0.830, 1.62;
# NOR2 0.823, 1.67; AOI21 0.663, 2.61.

INV_X4 = Cell(
    name="INV_X4",
    netlist="inv_x4.spice",
    ports=("A", "Y", "VPWR", "VGND", "VPB", "VNB"),
    inputs=("A",),
    outputs=("Y",),
    functions={"Y": "(!A)"},
    arcs=(Arc("A", "Y", "negative_unate"),),
    r_drive_kohm=1.5,
    c_self_pf=0.0084,
)

NAND2_X1 = Cell(
    name="NAND2_X1",
    netlist="nand2_x1.spice",
    ports=("A", "B", "Y", "VPWR", "VGND", "VPB", "VNB"),
    inputs=("A", "B"),
    outputs=("Y",),
    functions={"Y": "!(A & B)"},
    arcs=(_arc("A", B=1), _arc("B", A=1)),
    r_drive_kohm=5.0,
    c_self_pf=0.0032,
)

NOR2_X1 = Cell(
    name="NOR2_X1",
    netlist="nor2_x1.spice",
    ports=("A", "B", "Y", "VPWR", "VGND", "VPB", "VNB"),
    inputs=("A", "B"),
    outputs=("Y",),
    functions={"Y": "!(A | B)"},
    arcs=(_arc("A", B=0), _arc("B", A=0)),
    r_drive_kohm=4.9,
    c_self_pf=0.0033,
)

AOI21_X1 = Cell(
    name="AOI21_X1",
    netlist="aoi21_x1.spice",
    ports=("A1", "A2", "B1", "Y", "VPWR", "VGND", "VPB", "VNB"),
    inputs=("A1", "A2", "B1"),
    outputs=("Y",),
    functions={"Y": "!((A1 & A2) | B1)"},
    arcs=(_arc("A1", A2=1, B1=0), _arc("A2", A1=1, B1=0),
          _arc("B1", A1=0, A2=0), _arc("B1", A1=0, A2=1), _arc("B1", A1=1, A2=0)),
    r_drive_kohm=4.0,
    c_self_pf=0.0052,
)

def _mux_arc(related: str, sense: str, **held: int) -> Arc:
    """An arc related -> Y of the MUX2 with each named side input held at 1 or 0."""
    return Arc(related, "Y", sense, tuple((q, "vdd" if v else "vss") for q, v in held.items()))


#: the transmission-gate multiplexer, Y = S ? A1 : A0 (mux2_x1.spice gives its
#: devices, sizes and measured drive).  A0 and A1 are positive unate in each state of
#: the other data input; S is positive unate with A0 = 0, A1 = 1 and negative unate
#: with A0 = 1, A1 = 0: its group with no condition is non_unate.  The output stage is
#: INV X1, so r_drive_kohm and c_self_pf are INV X1's (its load slope measured 1.001-
#: 1.011 times INV X1's on the rising edge); c_int_pf, the three stages' delay as a load
#: on it, is INV X1's c_self scaled by the intercept of the worst rising delay over the
#: load beyond INV X1's (90.3 - 30.9 ps, over 30.9 ps, std: 0.0038 pF, set at 0.004)
MUX2_X1 = Cell(
    name="MUX2_X1",
    netlist="mux2_x1.spice",
    ports=("A0", "A1", "S", "Y", "VPWR", "VGND", "VPB", "VNB"),
    inputs=("A0", "A1", "S"),
    outputs=("Y",),
    functions={"Y": "(A0 & !S) | (A1 & S)"},
    arcs=(_mux_arc("A0", "positive_unate", A1=0, S=0),
          _mux_arc("A0", "positive_unate", A1=1, S=0),
          _mux_arc("A1", "positive_unate", A0=0, S=1),
          _mux_arc("A1", "positive_unate", A0=1, S=1),
          _mux_arc("S", "positive_unate", A0=0, A1=1),
          _mux_arc("S", "negative_unate", A0=1, A1=0)),
    r_drive_kohm=6.0,
    c_self_pf=0.002,
    c_int_pf=0.004,
)

CELLS = {c.name: c for c in (INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1)}

#: the g5v0d10v5 inverter: its sizes, why, and its drive figures (r_drive_kohm,
#: c_self_pf: the edge estimate's, fitted so that every run of its study needed no
#: retry) are elasticdelay.family_5v0's
INV_X1_5V0 = Cell(
    name="INV_X1_5V0",
    netlist="inv_x1_5v0.spice",
    ports=("A", "Y", "VPWR", "VGND", "VPB", "VNB"),
    inputs=("A",),
    outputs=("Y",),
    functions={"Y": "(!A)"},
    arcs=(Arc("A", "Y", "negative_unate"),),
    r_drive_kohm=24.0,
    c_self_pf=0.0024,
    flavours=("g5v0d10v5",),
)
#: every cell, of either family
ALL_CELLS = {**CELLS, INV_X1_5V0.name: INV_X1_5V0}


def get_cell(name: str) -> Cell:
    try:
        return ALL_CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known: {sorted(ALL_CELLS)}") from None
