"""The calculator: slew and delay propagated stage by stage through chains of cells,
and ring periods, from library tables (a written Liberty read back).

A stage's load is the sum of the capacitances of the pins its output drives (the
capacitance of the edge the net makes: rise_capacitance on a rising net,
fall_capacitance on a falling one) plus any extra load on that net.

Senses: a unate arc turns one input edge into one output edge (out_edge_of); a
non_unate arc (MUX2's S: the group with no condition of a pin whose states differ in
sense) turns each input edge into both output edges (out_edges_of).  The chain
functions here (propagate, ring_period) follow one edge, so a non_unate stage raises
PathError naming it rather than following one of its edges; the mapped-netlist
calculator (calc.graph) times both.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..liberty.tables import ArcStateError, ArcTables, CellTables, LibraryTables, unconditional_arc
from .interp import bilinear

FLIP = {"rise": "fall", "fall": "rise"}


class PathError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """One cell on a path: its input pin `related_pin` is driven by the previous
    stage (or the path's input), its output `pin` drives `fanout` pins plus
    `extra_load` (capacitance unit)."""

    inst: str
    cell: str
    related_pin: str = "A"
    pin: str = "Y"
    fanout: tuple = ()          # ((cell, pin), ...) driven by this stage's output
    extra_load: float = 0.0


@dataclass
class StageResult:
    inst: str
    in_edge: str
    out_edge: str
    in_slew: float
    load: float
    delay: float
    out_slew: float
    arrival: float              # at this stage's output


def find_cell(lib: LibraryTables, name: str) -> CellTables:
    for c in lib.cells:
        if c.name == name:
            return c
    raise PathError(f"library {lib.name} has no cell {name}")


def find_arc(cell: CellTables, related_pin: str, pin: str) -> ArcTables:
    """The arc related_pin -> pin with no condition (the chain functions time it).

    A cell with arc-states (arcs with a `when`) holds, as a library read back does,
    one arc with no condition per related pin besides its states: the largest value
    over the states, entry by entry (the worst case), and that one is returned.  If
    only the states are there (tables not written yet), their unconditional arc is
    made here the same way (tables.unconditional_arc).  Its sense may be non_unate
    (MUX2's S); a chain function refuses such an arc (out_edge_of).  The mapped-netlist
    calculator (calc.graph) times every group of the pin instead (timing_groups).
    """
    matches = [a for a in cell.arcs if a.related_pin == related_pin and a.pin == pin]
    if not matches:
        raise PathError(f"cell {cell.name} has no arc {related_pin}->{pin}")
    plain = [a for a in matches if a.when is None]
    if len(plain) == 1:
        return plain[0]
    if plain:
        raise PathError(f"cell {cell.name} has {len(plain)} arcs {related_pin}->{pin} with no condition")
    try:
        return unconditional_arc(matches)
    except ArcStateError as e:
        raise PathError(f"cell {cell.name} arc {related_pin}->{pin}: {e}") from None


def timing_groups(cell: CellTables, related_pin: str, pin: str) -> tuple:
    """Every timing group related_pin -> pin, as OpenSTA times them: each state (with
    its `when` and its own timing_sense) and the group with no condition (non_unate
    for MUX2's S), in the library's order.  OpenSTA 3.1.0, with its default
    (sta::cond_default_arcs_enabled 1), times every one of them and keeps the worst
    (calc.graph's docstring gives the measurement).  A pin pair with more than one
    group with no condition, or with none at all, raises PathError."""
    matches = tuple(a for a in cell.arcs if a.related_pin == related_pin and a.pin == pin)
    if not matches:
        raise PathError(f"cell {cell.name} has no arc {related_pin}->{pin}")
    plain = [a for a in matches if a.when is None]
    if len(plain) > 1:
        raise PathError(f"cell {cell.name} has {len(plain)} arcs {related_pin}->{pin} with no condition")
    for a in matches:
        out_edges_of(a.sense, "rise")  # an unknown sense raises here, not later
    return matches


def out_edges_of(sense: str, in_edge: str) -> tuple:
    """The output edges one input edge gives through an arc of `sense`: one for a
    unate arc, both (rise, fall) for a non_unate one."""
    if in_edge not in FLIP:
        raise PathError(f"edge {in_edge!r} is not rise or fall")
    if sense == "negative_unate":
        return (FLIP[in_edge],)
    if sense == "positive_unate":
        return (in_edge,)
    if sense == "non_unate":
        return ("rise", "fall")
    raise PathError(f"timing_sense {sense!r} is not handled")


def out_edge_of(sense: str, in_edge: str) -> str:
    """The one output edge of a unate arc.  A non_unate arc gives both output edges
    (out_edges_of): it is refused here, so that no chain follows one of them
    silently."""
    edges = out_edges_of(sense, in_edge)
    if len(edges) != 1:
        raise PathError(f"timing_sense {sense}: input {in_edge} gives both output edges; "
                        "a function that follows one edge can't time it (out_edges_of, "
                        "calc.graph)")
    return edges[0]


def arc_eval(arc: ArcTables, in_edge: str, in_slew: float, load: float,
             out_edge: str | None = None) -> tuple[str, float, float]:
    """(output edge, delay, output slew) of one arc for one input edge.

    out_edge: the output edge to look up; None takes the arc's one output edge
    (out_edge_of: a non_unate arc raises PathError).  Given, it must be one that the
    arc's sense gives for in_edge (out_edges_of)."""
    if out_edge is None:
        e = out_edge_of(arc.sense, in_edge)
    else:
        if out_edge not in out_edges_of(arc.sense, in_edge):
            raise PathError(f"arc {arc.name} ({arc.sense}): input {in_edge} gives no "
                            f"{out_edge} output")
        e = out_edge
    d = bilinear(arc.index_1, arc.index_2, arc.tables[f"cell_{e}"], in_slew, load)
    s = bilinear(arc.index_1, arc.index_2, arc.tables[f"{e}_transition"], in_slew, load)
    return e, d, s


def net_load(lib: LibraryTables, stage: Stage, edge: str) -> float:
    c = stage.extra_load
    for cell_name, pin in stage.fanout:
        cap = find_cell(lib, cell_name).input_caps[pin]
        c += cap.rise if edge == "rise" else cap.fall
    return c


def propagate(lib: LibraryTables, stages: list[Stage], in_edge: str, in_slew: float,
              t0: float = 0.0) -> list[StageResult]:
    """One edge through a chain of stages, each timed by its arc with no condition
    (find_arc).  A stage whose arc is non_unate (MUX2's S) raises PathError naming
    it: an input edge gives both output edges there, and a chain follows one."""
    out = []
    edge, slew, t = in_edge, in_slew, t0
    for st in stages:
        arc = find_arc(find_cell(lib, st.cell), st.related_pin, st.pin)
        try:
            oe = out_edge_of(arc.sense, edge)
        except PathError as e:
            raise PathError(f"stage {st.inst} ({st.cell} {st.related_pin}->{st.pin}): {e}") from None
        load = net_load(lib, st, oe)
        oe, d, s = arc_eval(arc, edge, slew, load)
        t += d
        out.append(StageResult(st.inst, edge, oe, slew, load, d, s, t))
        edge, slew = oe, s
    return out


@dataclass
class RingResult:
    period: float
    iterations: int
    laps: list                  # the last two laps' StageResults (an edge and its opposite)


def ring_period(lib: LibraryTables, stages: list[Stage], start_slew: float,
                max_iterations: int = 100, rel_tol: float = 1e-9) -> RingResult:
    """Period of a closed ring of inverting stages (an odd count).

    An edge goes round the ring twice a period, once each way; the input slew of
    each stage is the output slew of the one before.  Starting from `start_slew`,
    laps are propagated until the slew entering the ring repeats (to rel_tol) two laps
    apart; the period is the time of those two laps.  The count of laps is limited.
    """
    if len(stages) % 2 == 0:
        raise PathError("a ring of inverters needs an odd count of stages")
    slew, edge = start_slew, "rise"
    prev_period = None
    for it in range(1, max_iterations + 1):
        lap1 = propagate(lib, stages, edge, slew)
        lap2 = propagate(lib, stages, lap1[-1].out_edge, lap1[-1].out_slew)
        period = lap1[-1].arrival + lap2[-1].arrival
        new_slew = lap2[-1].out_slew
        if lap2[-1].out_edge != edge:
            raise PathError("ring stages are not all inverting")
        if prev_period is not None and abs(new_slew - slew) <= rel_tol * abs(slew) \
                and abs(period - prev_period) <= rel_tol * period:
            return RingResult(period, it, lap1 + lap2)
        prev_period, slew = period, new_slew
    raise PathError(f"ring slew did not repeat within {max_iterations} laps")


def chain_stages(cell: str, n: int, terminal_load: float, related_pin: str = "A",
                 pin: str = "Y") -> list[Stage]:
    """n stages of `cell` in a chain X1..Xn; stage k drives stage k+1's input; the
    last drives `terminal_load`."""
    st = []
    for k in range(1, n + 1):
        fan = ((cell, related_pin),) if k < n else ()
        st.append(Stage(f"X{k}", cell, related_pin, pin, fan, 0.0 if k < n else terminal_load))
    return st


def ring_stages(cell: str, n: int, related_pin: str = "A", pin: str = "Y") -> list[Stage]:
    """n stages of `cell` closed into a ring: each drives the next, the last the first."""
    return [Stage(f"X{k}", cell, related_pin, pin, ((cell, related_pin),), 0.0)
            for k in range(1, n + 1)]
