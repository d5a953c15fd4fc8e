"""Cell netlists: one SPICE netlist per cell, and what the decks need to know of each.

A cell netlist is a template: its device names are the parameters ${nfet} and
${pfet}, and each ${pfet} line's length and width are set by the flavour, so that the
three threshold flavours come from one file (`Cell.render(flavour)`).  The pfet lines
are written with the std sizes, and the std flavour renders them unchanged: its
circuit lines are the ones the std library was characterised with.
"""
from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

#: the pfet length (um) every netlist writes on its ${pfet} lines: the std flavour's
STD_PFET_L = "0.15"


@dataclass(frozen=True)
class Flavour:
    """A threshold flavour: the sky130_fd_pr devices and the pfet sizes of its cells.

    Each netlist writes its pfet lines with the std sizes (`${pfet} w=W l=0.15`); a
    flavour renders every such line with l = `pl` (um) and w = W x `pk`, rounded to
    0.01 um (written with two decimals, a trailing zero dropped).  With pk = 1 the
    written width is kept as written, so the std lines render exactly as they stand.
    nfet sizes are the same in every flavour.  `why` says why the sizes are these.
    """

    name: str
    nfet: str
    pfet: str
    pl: str          # pfet length (um), as written on the rendered line
    pk: float        # pfet width factor over the written (std) width
    why: str

    @property
    def devices(self) -> tuple:
        """(nfet, pfet) device names."""
        return (self.nfet, self.pfet)

    @property
    def params(self) -> dict:
        """Every parameter the netlists use, by name."""
        return {"nfet": self.nfet, "pfet": self.pfet, "pl": self.pl, "pk": self.pk}

    def pfet_width(self, written: str) -> str:
        """The rendered width of a pfet written with width `written` (um)."""
        if self.pk == 1:
            return written
        s = f"{round(float(written) * self.pk, 2):.2f}"
        return s[:-1] if s.endswith("0") else s


#: threshold flavours: devices of sky130_fd_pr and pfet sizes.  Each netlist's comment
#: gives every device's W/L in each flavour and the measured drive against INV X1 of
#: the same flavour.
FLAVOURS = {
    "std": Flavour(
        "std", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", pl=STD_PFET_L, pk=1.0,
        why="the sizes each netlist writes (its comment gives why and the measured drive)"),
    "lvt": Flavour(
        "lvt", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", pl="0.35",
        pk=1.06,
        why="pfet_01v8_lvt has no model bin below L = 0.35 um, so every lvt pfet is "
            "L = 0.35 um; its width is the std width times 1.06, the factor at which "
            "the lvt INV X1's rising delay into 10 fF at 1.8 V, 25 C equals the std "
            "INV X1's (86.7 vs 86.4 ps); a wider factor adds gate area at 2.3 times "
            "std's per width and slows the stacked cells' pull-down (inv_x1.spice); "
            "nfet_01v8_lvt has bins from L = 0.15 um, so nfets keep the std sizes"),
    "hvt": Flavour(
        "hvt", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", pl=STD_PFET_L, pk=1.0,
        why="the std sizes: the flavour's point is pfet_01v8_hvt's higher threshold at the "
            "same sizes (the kit's own hd cells use pfet_01v8_hvt at L = 0.15 um), and "
            "pfet_01v8_hvt has model bins from L = 0.15 um"),
}


#: the 5 V gate-oxide flavour of the g5v0d10v5 inverter (its own family and supply,
#: config.FAMILY_5V0): its netlist is written with its own sizes (L 0.5 um, the
#: shortest its model bins allow; elasticdelay.family_5v0), rendered as written
FLAVOUR_5V0 = Flavour(
    "g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", pl="0.5",
    pk=1.0, why="the sizes its netlist writes (inv_x1_5v0.spice; elasticdelay.family_5v0)")
#: every flavour a cell may be rendered in: the 1.8 V ones (FLAVOURS) and the 5 V one
ALL_FLAVOURS = {**FLAVOURS, FLAVOUR_5V0.name: FLAVOUR_5V0}


def get_flavour(flavour: str) -> Flavour:
    try:
        return ALL_FLAVOURS[flavour]
    except KeyError:
        raise KeyError(f"unknown flavour {flavour!r}; known: {sorted(ALL_FLAVOURS)}") from None


#: a pfet line of a netlist: instance, drain, gate, source, bulk, ${pfet}, w=W l=L
_PFET_LINE = re.compile(r"(X\S+ \S+ \S+ \S+ \S+ \$\{pfet\}) w=([0-9]+\.[0-9]+) l=([0-9]+\.[0-9]+)")


def size_pfets(text: str, flavour: Flavour, what: str = "netlist") -> str:
    """`text` with every ${pfet} line sized for `flavour` (see Flavour).  A flavour
    with the std pfet sizes (pl = 0.15, pk = 1: std, hvt) leaves the text as it is.
    Otherwise a ${pfet} line that is not `X.. d g s b ${pfet} w=W l=0.15` raises
    ValueError: no line is left unsized."""
    if flavour.pk == 1 and flavour.pl == STD_PFET_L:
        return text
    if flavour is FLAVOUR_5V0:
        return text  # written with its own sizes
    out = []
    for ln in text.splitlines(keepends=True):
        if "${pfet}" in ln and not ln.lstrip().startswith("*"):
            body = ln.rstrip("\r\n")
            m = _PFET_LINE.fullmatch(body)
            if not m or m.group(3) != STD_PFET_L:
                raise ValueError(f"{what}: pfet line {body!r} is not "
                                 f"'X.. d g s b ${{pfet}} w=W l={STD_PFET_L}'")
            ln = (f"{m.group(1)} w={flavour.pfet_width(m.group(2))} l={flavour.pl}"
                  + ln[len(body):])
        out.append(ln)
    return "".join(out)


#: the levels a side input may be held at, and the logic value each stands for
SIDE_LEVELS = {"vdd": 1, "vss": 0}


@dataclass(frozen=True)
class Arc:
    """A combinational timing arc related_pin -> pin, with the other inputs held.

    side_inputs is ((pin, "vdd"|"vss"), ...): every other input of the cell that the
    arc's bench ties to a rail, in the cell's input order.  A cell whose arc from one
    pin is sensitised by several states of the other inputs has one Arc per state;
    they share `name` ("A->Y") and differ in `state_name` and `when`.
    """

    related_pin: str
    pin: str
    sense: str  # negative_unate | positive_unate
    side_inputs: tuple = ()  # ((pin, "vdd"|"vss"), ...) held for this arc

    def __post_init__(self):
        pins = [q for q, _lv in self.side_inputs]
        for q, lv in self.side_inputs:
            if lv not in SIDE_LEVELS:
                raise ValueError(f"arc {self.related_pin}->{self.pin}: side input {q} "
                                 f"held at {lv!r}; expected one of {sorted(SIDE_LEVELS)}")
            if q in (self.related_pin, self.pin):
                raise ValueError(f"arc {self.related_pin}->{self.pin}: side input {q} is "
                                 f"the arc's own pin")
        if len(set(pins)) != len(pins):
            raise ValueError(f"arc {self.related_pin}->{self.pin}: a side input is "
                             f"listed twice: {pins}")

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}"

    @property
    def state(self) -> dict:
        """{side input: 0 | 1} held for this arc."""
        return {q: SIDE_LEVELS[lv] for q, lv in self.side_inputs}

    @property
    def state_name(self) -> str:
        """The side inputs' state, e.g. "A1=0 A2=1"; "" when there are none."""
        return " ".join(f"{q}={SIDE_LEVELS[lv]}" for q, lv in self.side_inputs)

    @property
    def when(self) -> str:
        """Liberty's `when` condition of this state, e.g. "!A1 & A2" (the side inputs
        in the arc's order, each as itself when held at 1 and negated at 0); "" when
        there are no side inputs."""
        return " & ".join(q if lv == "vdd" else f"!{q}" for q, lv in self.side_inputs)

    @property
    def sdf_cond(self) -> str:
        """The same condition in SDF's (Verilog) terms, e.g. "A1 == 1'b0 && A2 == 1'b1";
        "" when there are no side inputs."""
        return " && ".join(f"{q} == 1'b{SIDE_LEVELS[lv]}" for q, lv in self.side_inputs)

    @property
    def label(self) -> str:
        """The name with the state, e.g. "B1->Y [A1=0 A2=1]"; the bare name when there
        are no side inputs."""
        return f"{self.name} [{self.state_name}]" if self.side_inputs else self.name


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

CELLS = {c.name: c for c in (INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1)}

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
        return ALL_CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known: {sorted(ALL_CELLS)}") from None
