"""Cell netlists: one SPICE netlist per cell, and what the decks need to know of each.

A cell netlist is a template whose device names are its parameters, so that the three
threshold flavours come from one file.
"""
from __future__ import annotations

import hashlib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

#: threshold flavours: (nfet, pfet) device names of sky130_fd_pr
FLAVOURS = {
    "std": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"),
    "lvt": ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
    "hvt": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"),
}


@dataclass(frozen=True)
class Arc:
    """A combinational timing arc related_pin -> pin."""

    related_pin: str
    pin: str
    sense: str  # negative_unate | positive_unate
    side_inputs: tuple = ()  # ((pin, "vdd"|"vss"), ...) held for this arc

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}"


@dataclass(frozen=True)
class Cell:
    name: str                 # Liberty cell name and .subckt name
    netlist: str              # file name inside elasticdelay/cells, or an absolute path
    ports: tuple              # .subckt port order
    inputs: tuple
    outputs: tuple
    functions: dict           # output pin -> Liberty function
    arcs: tuple
    templated: bool = True    # device names are ${nfet}/${pfet} parameters
    # rough drive figures, only to place the first time step and window of a deck;
    # each point's step and window are checked against its measured edge afterwards
    r_drive_kohm: float = 8.0
    c_self_pf: float = 0.002
    pg_pins: tuple = ("VPWR", "VGND", "VPB", "VNB")

    def netlist_path(self) -> Path:
        p = Path(self.netlist)
        if p.is_absolute():
            return p
        return Path(str(resources.files(__package__).joinpath(self.netlist)))

    def render(self, flavour: str = "std") -> str:
        """The netlist text with the flavour's device names filled in."""
        text = self.netlist_path().read_text()
        if not self.templated:
            return text
        if flavour not in FLAVOURS:
            raise KeyError(f"unknown flavour {flavour!r}")
        nfet, pfet = FLAVOURS[flavour]
        return Template(text).substitute(nfet=nfet, pfet=pfet)

    def digest(self, flavour: str = "std") -> str:
        return hashlib.sha256(self.render(flavour).encode()).hexdigest()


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

CELLS = {c.name: c for c in (INV_X1,)}


def kit_cell(name: str, spice_path: Path, ports: tuple, r_drive_kohm: float,
             c_self_pf: float) -> Cell:
    """A kit inverter (sky130_fd_sc_hd__inv_*) from a netlist file, for correlation."""
    return Cell(
        name=name, netlist=str(spice_path), ports=ports, inputs=("A",), outputs=("Y",),
        functions={"Y": "(!A)"}, arcs=(Arc("A", "Y", "negative_unate"),),
        templated=False, r_drive_kohm=r_drive_kohm, c_self_pf=c_self_pf,
    )


def get_cell(name: str) -> Cell:
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known: {sorted(CELLS)}") from None
