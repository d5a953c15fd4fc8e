"""What a reference cell description is made of, and its switch-level evaluation.

The types every description module of the reference shares: the rails, a device
(Transistor), a cell (RefCell) and the error a description that is not consistent
raises (CellDescriptionError).  reference.cells (the 1.8 V cells) and
reference.cells_5v0 (the g5v0d10v5 inverter) both describe cells with these; the
imports go one way: this module imports only reference.logic, reference.cells imports
this one (and re-exports its names), reference.cells_5v0 imports reference.cells, and
the package (reference/__init__.py) adds the g5v0d10v5 inverter to reference.cells'
table.  Nothing here reads the product's netlists or imports elasticdelay.cells.

Switch level (`switch_level`): the value of every node from the transistors alone, for
one assignment of the inputs, evaluated to a fixed point.  A device conducts when its
gate's value is known and turns it on (an nfet's gate at 1, a pfet's at 0), is off
when its gate's value is known and turns it off, and is undecided while its gate's
value is not known.  The conducting devices join nodes into groups; the rails and
the input pins are the driven nodes.  A group that no undecided device touches is
settled: with driven nodes of one value, every node of it takes that value (so a
node reached through a pass device from a driven node takes that node's value); with
none it floats; with both values it is a short.  A gate node that settles gives its
devices their state, and the evaluation goes round again, until nothing changes.
The output and every node that is some device's gate must then hold exactly one
value; a group holding both rails, or the output or a gate node left floating or
undecided (a loop no stage resolves), raises CellDescriptionError.  So a cell of
several stages (inverters feeding pass gates feeding an inverter) is evaluated stage
by stage, whichever order its devices are listed in.
"""
from __future__ import annotations

from dataclasses import dataclass

from .logic import Expr, assignments, parse

#: the rails of a cell description: supply, ground, n-well and p-well bulk
POWER, GROUND, NWELL, PWELL = "VPWR", "VGND", "VPB", "VNB"
RAILS = {POWER: 1, NWELL: 1, GROUND: 0, PWELL: 0}


class CellDescriptionError(ValueError):
    """A cell description that is not consistent (topology, function, pins)."""


@dataclass(frozen=True)
class Transistor:
    """One device: terminals (node names), kind 'n' or 'p', width and length in
    model units; `sd`, when positive, the length (um) of its drain and source diffusion
    beside the gate (the deck then gives it ad = as = w x sd and pd = ps = 2 (w + sd));
    0 gives none (the kit subcircuits' defaults, ad = as = pd = ps = 0)."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    w: float
    l: float
    sd: float = 0.0

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise CellDescriptionError(f"{self.name}: kind must be 'n' or 'p', not {self.kind!r}")
        if not (self.w > 0 and self.l > 0):
            raise CellDescriptionError(f"{self.name}: w and l must be positive")
        if not self.sd >= 0:
            raise CellDescriptionError(f"{self.name}: sd must be 0 or positive")


@dataclass(frozen=True)
class RefCell:
    """A combinational cell with one output: inputs in their order, the function of
    the output in Liberty syntax, and the transistor table."""

    name: str
    inputs: tuple
    output: str
    function: str
    transistors: tuple

    @property
    def expr(self) -> Expr:
        e = parse(self.function)
        if not e.variables() <= set(self.inputs):
            raise CellDescriptionError(f"{self.name}: function {self.function!r} uses "
                                       f"{sorted(e.variables() - set(self.inputs))}")
        return e

    def value(self, assign: dict) -> int:
        """The function's value on {input: 0|1} (every input given)."""
        missing = set(self.inputs) - set(assign)
        if missing:
            raise CellDescriptionError(f"{self.name}: no value for {sorted(missing)}")
        return self.expr(assign)

    def internal_nodes(self) -> list[str]:
        """Nodes that are neither a pin nor a rail, in first-seen order."""
        seen = []
        pins = set(self.inputs) | {self.output} | set(RAILS)
        for t in self.transistors:
            for n in (t.drain, t.gate, t.source, t.bulk):
                if n not in pins and n not in seen:
                    seen.append(n)
        return seen


# ------------------------------------------------------------- switch level
def _groups(nodes, joins) -> dict:
    """node -> its group's representative, for `joins` [(a, b)] over `nodes`."""
    parent = {x: x for x in nodes}

    def find(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for a, b in joins:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    return {x: find(x) for x in nodes}


def node_values(cell: RefCell, assign: dict) -> dict:
    """{node: 0|1} of every node that settles at `assign` (see the module docstring):
    the rails, the inputs, and each node whose group settles with driven nodes of one
    value.  The driven nodes (rails and inputs, held by sources outside the cell) join
    no groups to each other: a group is the nodes that conducting devices join without
    passing through a driven node, and it is driven by the driven nodes those devices
    reach.  Devices that join driven nodes of both values raise CellDescriptionError; a
    node that floats or stays undecided is left out (switch_level judges the ones that
    matter)."""
    known = dict(RAILS)
    for p in cell.inputs:
        if p not in assign:
            raise CellDescriptionError(f"{cell.name}: no value for input {p}")
        if assign[p] not in (0, 1, True, False):
            raise CellDescriptionError(f"{cell.name}: input {p} = {assign[p]!r} is not 0 or 1")
        known[p] = int(assign[p])
    driven = frozenset(known)
    free = set()
    for t in cell.transistors:
        free |= {t.drain, t.gate, t.source} - driven
    while True:
        on, undecided = [], []
        for t in cell.transistors:
            g = known.get(t.gate)
            if g is None:
                undecided.append(t)
            elif g == (1 if t.kind == "n" else 0):
                on.append(t)
        rep = _groups(free, [(t.drain, t.source) for t in on
                             if t.drain not in driven and t.source not in driven])
        drivers: dict = {}         # group -> {driven node: (its value, the device)}
        for t in on:
            a, b = t.drain, t.source
            if a in driven and b in driven:
                if known[a] != known[b]:
                    raise CellDescriptionError(f"{cell.name}: at {assign} {t.name} joins both "
                                               f"rails ({a}={known[a]}, {b}={known[b]})")
                continue
            for x, y in ((a, b), (b, a)):
                if x in driven and y not in driven:
                    drivers.setdefault(rep[y], {})[x] = known[x]
        open_groups = {rep[x] for t in undecided for x in (t.drain, t.source) if x in free}
        members: dict = {}
        for x in free:
            members.setdefault(rep[x], []).append(x)
        changed = False
        for r, xs in members.items():
            by = drivers.get(r, {})
            vals = set(by.values())
            if vals == {0, 1}:
                raise CellDescriptionError(
                    f"{cell.name}: at {assign} the devices that conduct join both rails "
                    f"({', '.join(f'{q}={v}' for q, v in sorted(by.items()))} through "
                    f"{', '.join(sorted(xs))})")
            if r in open_groups or not vals or all(x in known for x in xs):
                continue
            v = vals.pop()
            for x in xs:
                known[x] = v
            changed = True
        if not changed:
            return known


def switch_level(cell: RefCell, assign: dict) -> int:
    """The output's logic value from the transistors alone (module docstring): every
    stage evaluated to a fixed point; the output and every gate node must hold exactly
    one value.  An output or gate node that floats or is never decided, or devices
    that join both rails, raise CellDescriptionError."""
    known = node_values(cell, assign)
    for t in cell.transistors:
        if t.gate not in known:
            raise CellDescriptionError(f"{cell.name}: at {assign} gate node {t.gate} of "
                                       f"{t.name} floats or is never decided")
    if cell.output not in known:
        raise CellDescriptionError(f"{cell.name}: at {assign} the output floats")
    return known[cell.output]


def check_cell(cell: RefCell) -> None:
    """The transistors' switch-level truth table equals the function on every input
    assignment; every bulk is its well, every input drives a gate."""
    for t in cell.transistors:
        want_bulk = PWELL if t.kind == "n" else NWELL
        if t.bulk != want_bulk:
            raise CellDescriptionError(f"{cell.name}: {t.name}'s bulk is {t.bulk}, not {want_bulk}")
    gates = {t.gate for t in cell.transistors}
    for p in cell.inputs:
        if p not in gates:
            raise CellDescriptionError(f"{cell.name}: input {p} drives no gate")
    for a in assignments(cell.inputs):
        sw, fn = switch_level(cell, a), cell.value(a)
        if sw != fn:
            raise CellDescriptionError(f"{cell.name}: at {a} the transistors give {sw}, "
                                       f"the function {cell.function!r} gives {fn}")
