"""A written library's entries against the independent reference (elasticdelay.reference).

liberty_vs_reference judges every timing group of every cell that the reference
measured, and every input pin's capacitances:

* a group with a `when` is compared with the reference measured in that state.  The
  condition is matched as a boolean function over the cell's inputs (the set of
  input assignments on which it holds must be exactly the state's: the related pin
  free, every other input at its value), not as text.  A group whose state the
  reference has no measurement of is a failed item, never skipped;
* the group with no condition is compared with the largest value over the
  reference's states of that related pin, table by table and entry by entry: each of
  cell_rise, cell_fall, rise_transition and fall_transition is named by its OUTPUT
  edge, so its largest is taken over every state whichever input edge made that
  output edge (for MUX2's S, cell_rise is the larger of the positive state's, made by
  S rising, and the negative state's, made by S falling).  Every state of the
  reference's own function must have been measured at the point, or the item fails;
* a group whose timing_sense is positive_unate or negative_unate (every state group,
  and the unconditional group of a pin whose states share their sense): for each
  input edge, the output edge the sense gives against the output edge(s) the
  reference saw that input edge make (a mismatch is a failed item naming both), then
  the delay and the output transition of the group's tables for the sense's edge,
  looked up bilinearly at the point's (slew, load) (calc.paths.arc_eval), against the
  values the reference measured for that input edge, for each output edge it made
  (named "cell_rise (reference cell_fall)" where the two differ: so a sense written
  the wrong way is caught by a value wherever rise and fall differ);
* a group whose timing_sense is non_unate (right exactly when the states' senses
  differ, so that each input edge makes either output edge in some state): each of
  its four tables, looked up bilinearly, against the reference's largest over the
  states of that table (items "output rise delay cell_rise ...").  An input edge for
  which the reference saw one output edge only makes non_unate a wrong sense: a
  failed output-edge item, and the group's values for the output edge it claims
  against the reference's for the edge that input edge made (again caught by a
  value wherever rise and fall differ).  Likewise a unate sense on a pin whose states'
  senses differ meets, for each input edge, an output edge the reference saw in
  another state;
* each input pin's capacitance, rise_capacitance and fall_capacitance against the
  reference measured at the pin-capacitance condition (cap_slew, cap_load; by
  default config.PIN_CAP_SLEW / PIN_CAP_LOAD, the input slew and load at which the
  characterisation measures pin capacitance): rise and fall against the largest
  over the pin's states, capacitance against the larger of those two.  A pin with no
  reference measurement at that condition is a failed item.

Also failed items: a reference state with no timing group of its condition, a related
pin with no unconditional group, a reference measurement at another supply or
temperature than the corner, a cell named in `cells` (or measured by the reference)
that the library or the reference lacks.  Item names carry cell, arc, state or
condition, table and point.  Values pass within max(rel * |reference|, abs_floor)
(gates.worst_error_item; capacitances with no absolute floor).
"""
from __future__ import annotations

import math
from collections import defaultdict

from . import config
from .calc.interp import bilinear
from .calc.paths import PathError, arc_eval
from .config import Corner
from .gates import Item, Verdict, judge_worst, worst_error_item
from .reference.cells import get_cell, sensitising_states, state_text
from .reference.logic import LogicError, truth_set

EDGES = ("rise", "fall")
INF = float("inf")


def _key(x: float) -> float:
    return round(float(x), 12)


def _failed(name: str, note: str) -> Item:
    return Item(name, float("nan"), float("nan"), INF, 0.0, False, f"({note})")


def _where(corner: Corner, slew: float, load: float) -> str:
    return f"V={corner.vdd:g} T={corner.temp:g} slew={slew:g} load={load:g}"


def _state_key(state: dict) -> tuple:
    return tuple(sorted((q, int(v)) for q, v in state.items()))


TABLES_OF = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
FLIP = {"rise": "fall", "fall": "rise"}
ALL_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class _Combined:
    """The values one group is compared with at one point: for a state group one
    measurement; for the unconditional group the largest over the states.

    out_edges: input edge -> the output edge the reference saw it make (a str), or the
    output edges (a tuple of both) when the states' senses differ; values: table ->
    value, the largest over the states whichever input edge made it (what a group's
    table per output edge holds); by_pair: (input edge, output edge) -> {table: value},
    the largest over the states in which that input edge made that output edge (by
    default, from out_edges and values)."""

    def __init__(self, slew, load, out_edges: dict, values: dict, by_pair: dict | None = None):
        self.slew, self.load = slew, load
        self.out_edges = out_edges          # input edge -> output edge(s)
        self.values = values                # table name -> value
        self.seen = {e: ((o,) if isinstance(o, str) else tuple(sorted(set(o))))
                     for e, o in out_edges.items()}
        if by_pair is None:
            by_pair = {(e, o): dict(values) for e, os_ in self.seen.items() for o in os_}
        self.by_pair = by_pair


def _from_measurement(m) -> _Combined:
    return _Combined(m.slew, m.load,
                     {e: getattr(m, f"out_edge_for_input_{e}") for e in EDGES},
                     {t: getattr(m, t) for t in ALL_TABLES})


def _lookup(arc, table: str, slew: float, load: float) -> float:
    return bilinear(arc.index_1, arc.index_2, arc.tables[table], slew, load)


def _value_items(items, base, where, e, d, s, r, ref_vals, rel, abs_floor):
    """The delay and output transition a group gives for output edge `e` (d, s) against
    the reference's values for output edge `r` (ref_vals: table -> value)."""
    dt, tt = f"cell_{e}", f"{e}_transition"
    rd, rt = f"cell_{r}", f"{r}_transition"
    dname = dt if dt == rd else f"{dt} (reference {rd})"
    tname = tt if tt == rt else f"{tt} (reference {rt})"
    items.append(worst_error_item(f"{base} delay {dname} at {where}", d, ref_vals[rd],
                                  rel, abs_floor))
    items.append(worst_error_item(f"{base} output transition {tname} at {where}", s,
                                  ref_vals[rt], rel, abs_floor))


def _compare_unate(items, arc, c, where, rel, abs_floor, tag):
    """A group whose timing_sense pairs each input edge with one output edge."""
    for in_edge in EDGES:
        seen = c.seen.get(in_edge, ())
        base = f"{tag} input {in_edge}"
        try:
            e, d, s = arc_eval(arc, in_edge, c.slew, c.load)
        except (PathError, KeyError, ValueError) as err:
            items.append(_failed(f"{base} at {where}", f"the group can't be looked up: {err}"))
            continue
        if seen != (e,):
            items.append(Item(f"{base} output edge at {where}", 0, 1, INF, 0, False,
                              f"(Liberty gives output {e} by its timing_sense {arc.sense}, "
                              f"the reference measured output {' and '.join(seen) or 'none'})"))
        # against what the reference measured for this input edge, each output edge
        # it made (both, in different states, when the states' senses differ)
        for r in seen:
            _value_items(items, base, where, e, d, s, r, c.by_pair[(in_edge, r)], rel, abs_floor)


def _compare_non_unate(items, arc, c, where, rel, abs_floor, tag):
    """A non_unate group: each input edge may make either output edge, and each output
    edge's tables hold the largest over the states (whichever input edge made it).
    Each table is judged against that largest value; and an input edge for which the
    reference saw one output edge only (the states' senses do not differ there) is a
    wrong timing_sense: an output-edge item, and the group's values for the output
    edge it claims against the reference's for the edge it made."""
    for e in EDGES:
        dt, tt = TABLES_OF[e]
        base = f"{tag} output {e}"
        try:
            d, s = _lookup(arc, dt, c.slew, c.load), _lookup(arc, tt, c.slew, c.load)
        except (PathError, KeyError, ValueError, TypeError) as err:
            items.append(_failed(f"{base} at {where}", f"the group can't be looked up: {err}"))
            continue
        items.append(worst_error_item(f"{base} delay {dt} at {where}", d, c.values[dt],
                                      rel, abs_floor))
        items.append(worst_error_item(f"{base} output transition {tt} at {where}", s,
                                      c.values[tt], rel, abs_floor))
    for in_edge in EDGES:
        seen = c.seen.get(in_edge, ())
        if len(seen) == 2:
            continue
        base = f"{tag} input {in_edge}"
        items.append(Item(f"{base} output edge at {where}", 0, 1, INF, 0, False,
                          f"(Liberty gives output rise and fall by its timing_sense {arc.sense}, "
                          f"the reference measured output {' and '.join(seen) or 'none'} only)"))
        for r in seen:
            e = FLIP[r]
            dt, tt = TABLES_OF[e]
            try:
                d, s = _lookup(arc, dt, c.slew, c.load), _lookup(arc, tt, c.slew, c.load)
            except (PathError, KeyError, ValueError, TypeError) as err:
                items.append(_failed(f"{base} at {where}", f"the group can't be looked up: {err}"))
                continue
            _value_items(items, base, where, e, d, s, r, c.by_pair[(in_edge, r)], rel, abs_floor)


def _compare_group(items, arc, refs_at_points, corner, rel, abs_floor, tag):
    for c in refs_at_points:
        where = _where(corner, c.slew, c.load)
        if arc.sense == "non_unate":
            _compare_non_unate(items, arc, c, where, rel, abs_floor, tag)
        else:
            _compare_unate(items, arc, c, where, rel, abs_floor, tag)


def _unconditional(pin_refs, states, where_fn, tag, items) -> list:
    """The largest over the states at each point, per table (whichever input edge made
    it) and per (input edge, output edge) pair; a failed item where a state is
    missing."""
    by_point = defaultdict(lambda: defaultdict(list))
    for m in pin_refs:
        by_point[(_key(m.slew), _key(m.load))][_state_key(m.state)].append(m)
    out = []
    for (_s, _l), per_state in by_point.items():
        ms = [m for lst in per_state.values() for m in lst]
        slew, load = ms[0].slew, ms[0].load
        where = where_fn(slew, load)
        missing = [st for st in states if _state_key(st) not in per_state]
        if missing:
            items.append(_failed(f"{tag} at {where}", "the reference has no measurement in "
                                 + ", ".join(f"[{state_text(st)}]" for st in missing)
                                 + " at this point, so the largest over the states is unknown"))
            continue
        edges, by_pair = {}, {}
        for e in EDGES:
            seen = sorted({getattr(m, f"out_edge_for_input_{e}") for m in ms})
            edges[e] = seen[0] if len(seen) == 1 else tuple(seen)
            for o in seen:
                sub = [m for m in ms if getattr(m, f"out_edge_for_input_{e}") == o]
                by_pair[(e, o)] = {t: max(getattr(m, t) for m in sub) for t in ALL_TABLES}
        vals = {t: max(getattr(m, t) for m in ms) for t in ALL_TABLES}
        out.append(_Combined(slew, load, edges, vals, by_pair))
    return out


def _state_of_when(when: str, inputs: tuple, related_pin: str, states: list):
    """The state among `states` whose condition `when` is, as a boolean function over
    `inputs`; None when it is none of them.  LogicError for a condition that can't be
    read over the cell's inputs."""
    got = truth_set(when, inputs)
    for st in states:
        want = frozenset(tuple(st[q] if q != related_pin else b for q in inputs) for b in (0, 1))
        if got == want:
            return st
    return None


def _cell_items(items, ctab, refs, corner, rel, abs_floor, label, cap_slew, cap_load):
    name = ctab.name
    try:
        rc = get_cell(name)
    except KeyError:
        items.append(_failed(f"{label}{name}", "the reference describes no such cell"))
        return
    where_fn = lambda s, l: _where(corner, s, l)  # noqa: E731
    arcs_by_pin = defaultdict(list)
    for a in ctab.arcs:
        arcs_by_pin[(a.related_pin, a.pin)].append(a)
    refs_by_pin = defaultdict(list)
    for m in refs:
        refs_by_pin[(m.related_pin, m.pin)].append(m)
    for key in list(refs_by_pin):
        if key not in arcs_by_pin:
            items.append(_failed(f"{label}{name} {key[0]}->{key[1]}",
                                 "the reference measured this arc; the library has no timing group of it"))
    for (rp, pin), arcs in arcs_by_pin.items():
        arc_name = f"{label}{name} {rp}->{pin}"
        pin_refs = refs_by_pin.get((rp, pin), [])
        if rp not in rc.inputs or pin != rc.output:
            items.append(_failed(arc_name, f"the reference's {name} has no arc {rp}->{pin}"))
            continue
        if not pin_refs:
            items.append(_failed(arc_name, "the reference has no measurement of this arc"))
            continue
        states = sensitising_states(rc, rp)
        matched = set()
        plain = [a for a in arcs if a.when is None]
        for arc in arcs:
            if arc.when is None:
                tag = arc_name if states == [{}] else (
                    f"{arc_name} unconditional (largest over "
                    + ", ".join(f"[{state_text(s)}]" for s in states) + ")")
                _compare_group(items, arc, _unconditional(pin_refs, states, where_fn, tag, items),
                               corner, rel, abs_floor, tag)
                continue
            tag = f"{arc_name} when {arc.when}"
            try:
                st = _state_of_when(arc.when, rc.inputs, rp, states)
            except LogicError as e:
                items.append(_failed(tag, f"the condition can't be read over the inputs {rc.inputs}: {e}"))
                continue
            if st is None:
                items.append(_failed(tag, "the condition is no single sensitising state of the "
                                     f"reference's function (states {[state_text(s) for s in states]}): "
                                     "no reference measurement to compare"))
                continue
            matched.add(_state_key(st))
            tag = f"{tag} [{state_text(st)}]"
            st_refs = [m for m in pin_refs if _state_key(m.state) == _state_key(st)]
            if not st_refs:
                items.append(_failed(tag, "the reference has no measurement in this state"))
                continue
            _compare_group(items, arc, [_from_measurement(m) for m in st_refs], corner, rel,
                           abs_floor, tag)
        if states != [{}]:
            for st in states:
                if _state_key(st) not in matched and any(_state_key(m.state) == _state_key(st)
                                                         for m in pin_refs):
                    items.append(_failed(f"{arc_name} [{state_text(st)}]",
                                         "the reference measured this state; the library has no "
                                         "timing group with its condition"))
        if not plain:
            items.append(_failed(f"{arc_name} unconditional", "the library has no timing group "
                                 "of this arc without a condition"))
    # pin capacitances, at the pin-capacitance condition
    for rp in rc.inputs:
        pin_refs = [m for m in refs if m.related_pin == rp]
        if not pin_refs:
            continue
        pname = f"{label}{name} pin {rp}"
        cap = ctab.input_caps.get(rp)
        if cap is None:
            items.append(_failed(pname, "the library gives no capacitance of this input"))
            continue
        at = [m for m in pin_refs if math.isclose(m.slew, cap_slew, rel_tol=1e-9)
              and math.isclose(m.load, cap_load, rel_tol=1e-9)]
        states = sensitising_states(rc, rp)
        cond = f"at {_where(corner, cap_slew, cap_load)}"
        missing = [st for st in states if not any(_state_key(m.state) == _state_key(st) for m in at)]
        if missing:
            items.append(_failed(f"{pname} capacitances {cond}", "the reference has no measurement "
                                 "at the pin-capacitance condition in "
                                 + ", ".join(f"[{state_text(s)}]" for s in missing)))
            continue
        over = ("" if states == [{}] else
                " (largest over " + ", ".join(f"[{state_text(s)}]" for s in states) + ")")
        r_rise = max(m.rise_capacitance for m in at)
        r_fall = max(m.fall_capacitance for m in at)
        items.append(worst_error_item(f"{pname} rise_capacitance{over} {cond}", cap.rise, r_rise,
                                      rel, 0.0))
        items.append(worst_error_item(f"{pname} fall_capacitance{over} {cond}", cap.fall, r_fall,
                                      rel, 0.0))
        items.append(worst_error_item(f"{pname} capacitance (larger of rise and fall){over} {cond}",
                                      cap.capacitance, max(r_rise, r_fall), rel, 0.0))


def liberty_vs_reference(lib, corner: Corner, refs, *, rel: float = config.UNSEEN_REL,
                         abs_floor: float = config.UNSEEN_ABS_NS, label: str = "",
                         cells=None, cap_slew: float = config.PIN_CAP_SLEW,
                         cap_load: float = config.PIN_CAP_LOAD) -> Verdict:
    """Each Liberty entry of `lib` (LibraryTables, read back) against the reference's
    measurements `refs` (reference.CellMeasurement, or anything with its fields) at
    `corner`.  `cells`: the cells that must be judged (each must be in the library and
    measured); None: every cell of the library the reference measured, and every cell
    it measured.  See the module docstring for what is compared."""
    items: list = []
    refs = list(refs)
    by_cell = defaultdict(list)
    for m in refs:
        if not (math.isclose(m.vdd, corner.vdd, rel_tol=1e-9, abs_tol=1e-12)
                and math.isclose(m.temp, corner.temp, rel_tol=1e-9, abs_tol=1e-9)):
            items.append(_failed(f"{label}{m.cell} {m.related_pin}->{m.pin} [{state_text(m.state)}] "
                                 f"at V={m.vdd:g} T={m.temp:g} slew={m.slew:g} load={m.load:g}",
                                 f"a reference measurement off the corner {corner.name}"))
            continue
        by_cell[m.cell].append(m)
    lib_cells = {c.name: c for c in lib.cells}
    if cells is None:
        names = [c.name for c in lib.cells if c.name in by_cell]
        names += [n for n in by_cell if n not in lib_cells]
    else:
        names = list(cells)
    for name in names:
        if name not in lib_cells:
            items.append(_failed(f"{label}{name}", f"the library {lib.name} has no cell {name}"))
            continue
        if not by_cell.get(name):
            items.append(_failed(f"{label}{name}", "the reference has no measurement of this cell"))
            continue
        _cell_items(items, lib_cells[name], by_cell[name], corner, rel, abs_floor, label,
                    cap_slew, cap_load)
    return judge_worst(f"Liberty entries vs independent simulation {label}at {corner.name}", items)
