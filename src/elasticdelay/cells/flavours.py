"""Threshold flavours: the sky130_fd_pr devices of each flavour and the pfet sizes its
cells are rendered with (size_pfets)."""
from __future__ import annotations

import re
from dataclasses import dataclass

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
