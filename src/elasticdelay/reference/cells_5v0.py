"""The reference's own description of the g5v0d10v5 inverter, INV_X1_5V0.

Written here, not read from the product's netlist (src/elasticdelay/cells/
inv_x1_5v0.spice) and not imported from elasticdelay.cells or elasticdelay.family_5v0:
the widths and lengths are the project's choice of sizes, as the cell file states them
in its comment, written again here (the diffusion beside each gate from the kit's
DRC rules, as the reference reads them); the topology and the function are the
reference's own statement.  Sizes are in model units (the kit's library sets
`.option scale=1.0u`, so `w=0.8 l=0.5` is 0.8 um by 0.5 um).

The devices are the kit's 5 V gate-oxide transistors, sky130_fd_pr__nfet_g5v0d10v5 and
sky130_fd_pr__pfet_g5v0d10v5, at L = 0.5 um, the shortest length their model bins
cover (the smallest lmin of the bins in the kit's models_fet.spice is 5e-07 m), and the
cell runs at its own supply (5.0 V nominal, down to 2.5 V), not at the 1.8 V cells'.

This module imports reference.cells (the shared types, which that module re-exports
from reference.cell_model), and reference.cells does not import this one: the imports
go one way.  The package (reference/__init__.py) registers the cell with the
reference, once reference.cells' CELLS and FLAVOURS exist:

    from . import cells as _cells, cells_5v0 as _cells_5v0
    _cells_5v0.register(_cells.CELLS, _cells.FLAVOURS)

Every import of a module of the reference runs the package first, so the cell is in
reference.cells.CELLS whatever module a caller imports.  register adds the cell and
the flavour, and refuses to replace a different entry of either name.
"""
from __future__ import annotations

from .cells import GROUND, NWELL, POWER, PWELL, CellDescriptionError, RefCell, Transistor

#: the flavour of this family: its name and its (nfet, pfet) devices of sky130_fd_pr
FLAVOUR = "g5v0d10v5"
DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")

#: the devices' length (um): the shortest their model bins allow
LENGTH = 0.5

#: the drain and source diffusion beside each gate (um): a contact's width (0.17)
#: between its spacing to the gate (0.055) and the diffusion's enclosure of it (0.04),
#: the kit's DRC rules licon.1, licon.11 and licon.5 (libs.tech/klayout/drc/
#: sky130A.lydrc).  The project gives these devices diffusion because, without it,
#: ngspice-45 stalled on them.
DIFFUSION = 0.055 + 0.17 + 0.04

#: the inverter: one nfet from Y to the ground, one pfet from Y to the supply, both
#: gated by A; bulks on the wells
INV_X1_5V0 = RefCell("INV_X1_5V0", ("A",), "Y", "!A", (
    Transistor("MN", "Y", "A", GROUND, PWELL, "n", 0.8, LENGTH, DIFFUSION),
    Transistor("MP", "Y", "A", POWER, NWELL, "p", 1.8, LENGTH, DIFFUSION),
))

CELLS_5V0 = {INV_X1_5V0.name: INV_X1_5V0}
FLAVOURS_5V0 = {FLAVOUR: DEVICES}


def register(cells: dict, flavours: dict) -> None:
    """Add INV_X1_5V0 to `cells` and the g5v0d10v5 flavour to `flavours` (the
    reference's CELLS and FLAVOURS).  An entry of the same name that differs raises
    CellDescriptionError; the same entry again changes nothing."""
    for table, new, what in ((cells, CELLS_5V0, "cell"), (flavours, FLAVOURS_5V0, "flavour")):
        for k, v in new.items():
            if k in table and table[k] != v:
                raise CellDescriptionError(f"the reference already has a different {what} {k!r}")
    cells.update(CELLS_5V0)
    flavours.update(FLAVOURS_5V0)
