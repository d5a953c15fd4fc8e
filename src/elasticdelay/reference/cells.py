"""The reference's own description of each cell: its transistors, pins and function.

Written here, not read from the product's netlists (src/elasticdelay/cells/*.spice)
and not imported from elasticdelay.cells.  The widths and lengths are the project's
choice of sizes, as the cell files state them in their comments, written again here
independently of those files; the topology (which device sits where in a stack) and
the logic function are the reference's own statement of each cell.  Sizes are in
model units: the kit's library sets `.option scale=1.0u`, so `w=0.65 l=0.15` is
0.65 um by 0.15 um.  The table holds the std sizes; each threshold flavour's devices
(FLAVOURS) and the pfet sizes of a flavour that differ from std's (PFET_SIZES: lvt)
are written here too, and `flavour_cell` gives a cell in a flavour's sizes.

Each cell's function is checked against its transistors by a switch-level evaluation
(`switch_level`, reference.cell_model): for every input assignment, every stage is
evaluated to a fixed point through the devices that conduct (an nfet whose gate is 1,
a pfet whose gate is 0); the output and every gate node must reach exactly one value,
and the output's must be the function's.  The sensitising states of an input pin are
found from the function alone: the states of the other inputs in which toggling the
pin toggles the output (`sensitising_states`), each with its sense (`sense_of`).

The shared types (Transistor, RefCell, the rails, CellDescriptionError) and the
switch-level evaluation live in reference.cell_model and are importable from here as
before.  The g5v0d10v5 inverter is described in reference.cells_5v0 (which imports
this module); the package (reference/__init__.py) adds it and its flavour to CELLS and
FLAVOURS when the package is imported, so that imports go one way.
"""
from __future__ import annotations

from .cell_model import (GROUND, NWELL, POWER, PWELL, RAILS, CellDescriptionError,  # noqa: F401
                         RefCell, Transistor, check_cell, node_values, switch_level)
from .logic import assignments

#: threshold flavours of the reference: flavour -> (nfet, pfet) devices of sky130_fd_pr
FLAVOURS = {
    "std": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"),
    "lvt": ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
    "hvt": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"),
}

#: each flavour's pfet sizes where they differ from the cell table below (the std
#: sizes): {flavour: {cell: {device: (w, l)}}}, every pfet of every cell listed.
#: std and hvt: the table's own sizes (hvt is the higher-threshold pfet at the std
#: sizes).  lvt: pfet_01v8_lvt's model bins start at L = 0.35 um, so every lvt pfet is
#: L = 0.35 um, and each is LVT_PFET_FACTOR times its std width, rounded to 0.01 um
#: (the project's choice, as the cell files state it; written out here number by
#: number).  nfets keep the table's sizes in every flavour.
LVT_PFET_FACTOR = 1.06
PFET_SIZES = {
    "lvt": {
        "INV_X1": {"MP": (1.06, 0.35)},
        "INV_X4": {"MP": (4.24, 0.35)},
        "NAND2_X1": {"MPA": (1.27, 0.35), "MPB": (1.27, 0.35)},
        "NOR2_X1": {"MPA": (2.65, 0.35), "MPB": (2.65, 0.35)},
        "AOI21_X1": {"MPA1": (3.6, 0.35), "MPA2": (3.6, 0.35), "MPB1": (2.97, 0.35)},
        # 1.5 x 1.06 = 1.59 (the input inverters), 1.0 x 1.06 = 1.06 (the gates, Y)
        "MUX2_X1": {"MPA0": (1.59, 0.35), "MPA1": (1.59, 0.35), "MPS": (1.59, 0.35),
                    "MP0": (1.06, 0.35), "MP1": (1.06, 0.35), "MPY": (1.06, 0.35)},
    },
}


def _t(name, d, g, s, kind, w, l=0.15):
    return Transistor(name, d, g, s, PWELL if kind == "n" else NWELL, kind, w, l)


#: The cells.  Sizes: the project's (as each cell file states them), written again here.
CELLS = {c.name: c for c in (
    RefCell("INV_X1", ("A",), "Y", "!A", (
        _t("MN", "Y", "A", GROUND, "n", 0.65),
        _t("MP", "Y", "A", POWER, "p", 1.0),
    )),
    RefCell("INV_X4", ("A",), "Y", "!A", (
        _t("MN", "Y", "A", GROUND, "n", 2.6),
        _t("MP", "Y", "A", POWER, "p", 4.0),
    )),
    # pull-down: A's nfet at Y, B's at the ground, in series through node x
    RefCell("NAND2_X1", ("A", "B"), "Y", "!(A & B)", (
        _t("MNA", "Y", "A", "x", "n", 1.05),
        _t("MNB", "x", "B", GROUND, "n", 1.05),
        _t("MPA", "Y", "A", POWER, "p", 1.2),
        _t("MPB", "Y", "B", POWER, "p", 1.2),
    )),
    # pull-up: A's pfet at the supply, B's at Y, in series through node x
    RefCell("NOR2_X1", ("A", "B"), "Y", "!(A | B)", (
        _t("MPA", "x", "A", POWER, "p", 2.5),
        _t("MPB", "Y", "B", "x", "p", 2.5),
        _t("MNA", "Y", "A", GROUND, "n", 0.9),
        _t("MNB", "Y", "B", GROUND, "n", 0.9),
    )),
    # pull-down: A1 at Y and A2 at the ground in series (node x), beside B1;
    # pull-up: A1 and A2 in parallel from the supply to node p, then B1 from p to Y
    RefCell("AOI21_X1", ("A1", "A2", "B1"), "Y", "!((A1 & A2) | B1)", (
        _t("MNA1", "Y", "A1", "x", "n", 1.5),
        _t("MNA2", "x", "A2", GROUND, "n", 1.5),
        _t("MNB1", "Y", "B1", GROUND, "n", 0.75),
        _t("MPA1", "p", "A1", POWER, "p", 3.4),
        _t("MPA2", "p", "A2", POWER, "p", 3.4),
        _t("MPB1", "Y", "B1", "p", "p", 2.8),
    )),
    # Y = S ? A1 : A0, in three stages: an inverter on each input (A0 -> a0b,
    # A1 -> a1b, S -> sb: nfet 0.42, pfet 1.5); two transmission gates onto node m,
    # gate 0 from a0b (on while S = 0: its nfet gated by sb, its pfet by S) and gate 1
    # from a1b (on while S = 1: its nfet gated by S, its pfet by sb), each nfet 0.42,
    # each pfet 1.0; and the output inverter m -> Y (nfet 0.65, pfet 1.0).  Each gate's
    # devices are written from the inverted input's side (drain) to m (source).
    RefCell("MUX2_X1", ("A0", "A1", "S"), "Y", "(A0 & !S) | (A1 & S)", (
        _t("MNA0", "a0b", "A0", GROUND, "n", 0.42),
        _t("MPA0", "a0b", "A0", POWER, "p", 1.5),
        _t("MNA1", "a1b", "A1", GROUND, "n", 0.42),
        _t("MPA1", "a1b", "A1", POWER, "p", 1.5),
        _t("MNS", "sb", "S", GROUND, "n", 0.42),
        _t("MPS", "sb", "S", POWER, "p", 1.5),
        _t("MN0", "a0b", "sb", "m", "n", 0.42),
        _t("MP0", "a0b", "S", "m", "p", 1.0),
        _t("MN1", "a1b", "S", "m", "n", 0.42),
        _t("MP1", "a1b", "sb", "m", "p", 1.0),
        _t("MNY", "Y", "m", GROUND, "n", 0.65),
        _t("MPY", "Y", "m", POWER, "p", 1.0),
    )),
)}


def reference_cells() -> list[str]:
    """The names of the cells the reference describes."""
    return list(CELLS)


def get_cell(name: str) -> RefCell:
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"the reference describes no cell {name!r}; it has {sorted(CELLS)}") from None


def devices(flavour: str) -> tuple[str, str]:
    """(nfet, pfet) device names of a flavour."""
    try:
        return FLAVOURS[flavour]
    except KeyError:
        raise KeyError(f"the reference has no flavour {flavour!r}; it has {sorted(FLAVOURS)}") from None


def flavour_cell(cell: str | RefCell, flavour: str) -> RefCell:
    """The cell with the flavour's sizes: its pfets as PFET_SIZES gives them (every
    pfet must be listed there, and nothing else), the table's sizes for a flavour
    PFET_SIZES does not name.  The same cell at the same flavour whatever sizes it
    came in with, so calling it twice changes nothing."""
    c = get_cell(cell) if isinstance(cell, str) else cell
    devices(flavour)
    sizes = PFET_SIZES.get(flavour)
    if sizes is None:
        return c
    if c.name not in sizes:
        raise CellDescriptionError(f"{c.name}: flavour {flavour} gives no pfet sizes for it")
    mine = sizes[c.name]
    pfets = {t.name for t in c.transistors if t.kind == "p"}
    if set(mine) != pfets:
        raise CellDescriptionError(f"{c.name}: flavour {flavour} sizes {sorted(mine)}, its pfets "
                                   f"are {sorted(pfets)}")
    ts = tuple(Transistor(t.name, t.drain, t.gate, t.source, t.bulk, t.kind, *mine[t.name])
               if t.kind == "p" else t for t in c.transistors)
    return RefCell(c.name, c.inputs, c.output, c.function, ts)


# ------------------------------------------------------------- states
def sensitising_states(cell: str | RefCell, related_pin: str) -> list[dict]:
    """The states of the other inputs ({pin: 0|1}, in the cell's input order) in
    which toggling `related_pin` toggles the output, found by evaluating the cell's
    function; the first other input is the most significant in the order returned.
    A one-input cell has one state, {}."""
    c = get_cell(cell) if isinstance(cell, str) else cell
    if related_pin not in c.inputs:
        raise KeyError(f"{c.name} has no input {related_pin!r}; its inputs are {c.inputs}")
    others = [p for p in c.inputs if p != related_pin]
    out = []
    for st in assignments(others):
        if c.value({**st, related_pin: 0}) != c.value({**st, related_pin: 1}):
            out.append(st)
    return out


def output_for(cell: str | RefCell, related_pin: str, state: dict, pin_value: int) -> int:
    """The output's value with `related_pin` at pin_value and the others at `state`."""
    c = get_cell(cell) if isinstance(cell, str) else cell
    return c.value({**state, related_pin: pin_value})


def sense_of(cell: str | RefCell, related_pin: str, state: dict) -> str:
    """'negative_unate' when a rising pin makes the output fall in `state`,
    'positive_unate' when it makes it rise; a state that does not sensitise raises."""
    lo = output_for(cell, related_pin, state, 0)
    hi = output_for(cell, related_pin, state, 1)
    if lo == hi:
        raise CellDescriptionError(f"{related_pin} does not toggle the output in state {state}")
    return "negative_unate" if hi == 0 else "positive_unate"


def when_of(state: dict) -> str | None:
    """Liberty's condition of a state, e.g. "A2 & !B1" (each pin as itself at 1,
    negated at 0, in the order given); None for the empty state of a one-input cell."""
    if not state:
        return None
    return " & ".join(q if v else f"!{q}" for q, v in state.items())


def state_text(state: dict) -> str:
    """"A1=0 A2=1"; "" for the empty state."""
    return " ".join(f"{q}={v}" for q, v in state.items())

