"""A cell: its netlist file (one SPICE netlist per cell, a template rendered per
flavour), ports, function, arcs and the rough drive figures that place a deck's step
and window."""
from __future__ import annotations

import hashlib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

from .arcs import Arc
from .flavours import get_flavour, size_pfets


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
    #: a cell with inner stages (MUX2): their delay as a load on the output stage (pF),
    #: added to the estimate that places a deck's window, never its step; 0: one stage
    c_int_pf: float = 0.0
    pg_pins: tuple = ("VPWR", "VGND", "VPB", "VNB")
    #: the flavours the cell may be rendered in
    flavours: tuple = ("std", "lvt", "hvt")

    def netlist_path(self) -> Path:
        p = Path(self.netlist)
        if p.is_absolute():
            return p
        return Path(str(resources.files(__package__).joinpath(self.netlist)))

    def render(self, flavour: str = "std") -> str:
        """The netlist text of a flavour: every ${pfet} line sized for it (its length
        and width, see Flavour), then the device names filled in.  A parameter the
        flavour does not give raises KeyError."""
        text = self.netlist_path().read_text()
        if not self.templated:
            return text
        fl = get_flavour(flavour)
        if flavour not in self.flavours:
            raise KeyError(f"{self.name} has no flavour {flavour!r}; its flavours: "
                           f"{', '.join(self.flavours)}")
        text = size_pfets(text, fl, f"{self.name} ({self.netlist})")
        return Template(text).substitute(nfet=fl.nfet, pfet=fl.pfet)

    def digest(self, flavour: str = "std") -> str:
        return hashlib.sha256(self.render(flavour).encode()).hexdigest()


def kit_cell(name: str, spice_path: Path, ports: tuple, r_drive_kohm: float,
             c_self_pf: float) -> Cell:
    """A kit inverter (sky130_fd_sc_hd__inv_*) from a netlist file, for correlation."""
    return Cell(
        name=name, netlist=str(spice_path), ports=ports, inputs=("A",), outputs=("Y",),
        functions={"Y": "(!A)"}, arcs=(Arc("A", "Y", "negative_unate"),),
        templated=False, r_drive_kohm=r_drive_kohm, c_self_pf=c_self_pf,
    )
