"""Liberty out: one NLDM library (one corner) from LibraryTables.

What is written and where each number comes from:

* units, delay and slew thresholds and slew_derate_from_library: the kit header
  (KitHeader), units in the kit's own text;
* nom_voltage, nom_temperature, operating_conditions, voltage_map: the library's
  corner (config.Corner);
* lu_table_template: the index vectors of the arcs' tables;
* pin capacitances, max_capacitance and the four tables of each arc: LibraryTables.

Two figures are not measured: ``process``/``nom_process`` (Liberty's process
multiplier, written as 1.0, the nominal, with a comment in the written file; no
k_process factor is written, so nothing is scaled by it) and each output's
``max_capacitance``: the largest total_output_net_capacitance index entry over every
timing group of the pin, the largest load its tables hold.  Where
CellTables.max_capacitance gives the pin (characterise.cell_tables gives every output
pin), the given value is written with no comment and must be that largest entry (any
other is refused: the parse-back check fails it); where it lacks the pin, the writer
derives that entry and writes a comment beside it saying so.
No area is written, since none is measured; the Yosys mapping step
(elasticdelay.synthesis.yosys_map) gives ABC a script that maps such a library.

Arc-states (ArcTables with a ``when``): each is written as its own ``timing()`` group
with ``when``, ``sdf_cond`` and its own ``timing_sense``, followed, for its related
pin, by one group with no condition holding entry by entry the largest value over
that pin's states, table by table (each table is one output edge), whose
timing_sense is the states' common sense, or ``non_unate`` when they differ (MUX2's
S: positive unate with A0 = 0, A1 = 1, negative with A0 = 1, A1 = 0)
(tables.unconditional_arc).  The states of one pin must share index_1, index_2 and
timing_type; each ``when`` must name only side inputs, hold for some of their
values, sensitise the arc in that state's timing_sense under the cell's function,
and equal its ``sdf_cond`` (check.condition_problems).  An arc with no condition
given beside states of the same pin is written only if it is that arc exactly, its
timing_sense (non_unate included) and every value (a library read back holds it);
otherwise it is refused.  The writer does not compare that group's timing_sense with
the function's unateness in the pin (states left out would make it differ); the
parse-back check does.  A library without states writes what it wrote before states
existed.

The driver waveform (LibraryTables.driver, a DriverWaveform), when given, is written
in Liberty's own terms: see _driver_lines.  Without one, nothing about it is written
(Liberty then means a linear ramp).

The writer refuses (LibertyWriteError, nothing written) a table no circuit gives: an
output transition at or below zero, a delay that falls as the load grows at a fixed
input transition, a pin capacitance or max_capacitance at or below zero, and a given
max_capacitance that is not the largest load index of its pin's arcs.  A
negative delay is written (a slow input into a small load).  The message names the
cell, the arc, the table and the entry.

Numbers are written with Python's shortest round-trip form (repr), so a value read
back is the same double; that is at least as many significant digits as the value
needs, and never fewer than the double holds.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..atomic import write_text_atomic
from .check import condition_problems, same_condition
from .tables import (TABLES, ArcStateError, ArcTables, CellTables, DriverWaveform,
                     LibraryTables, arcs_by_related_pin, unconditional_arc)

#: pg_pin name -> pg_type; the cells' four supply pins
PG_TYPES = {
    "VPWR": "primary_power",
    "VGND": "primary_ground",
    "VPB": "nwell",
    "VNB": "pwell",
}
#: pg_pin names tied to the supply (the others to 0 V)
SUPPLY_PG = ("VPWR", "VPB")
SENSES = ("negative_unate", "positive_unate", "non_unate")
UNIT_ATTRS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
              "leakage_power_unit")
THRESHOLD_ATTRS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
#: Liberty's process multiplier at the nominal process (see the module docstring)
NOMINAL_PROCESS = 1.0


class LibertyWriteError(ValueError):
    """The tables can't be written as a valid library (shape, NaN, order, names), or
    they hold a value no circuit gives (see _check_physical)."""

#: tables of a delay and of an output transition
DELAY_TABLES = ("cell_rise", "cell_fall")
TRANSITION_TABLES = ("rise_transition", "fall_transition")


def num(x) -> str:
    """A finite number in its shortest round-trip decimal form."""
    v = float(x)
    if not math.isfinite(v):
        raise LibertyWriteError(f"non-finite number {x!r}")
    return repr(v)


def _q(s: str) -> str:
    s = str(s)
    if '"' in s or "\\" in s or "\n" in s:
        raise LibertyWriteError(f"can't quote {s!r} in Liberty")
    return f'"{s}"'


def _vec(a) -> str:
    return _q(", ".join(num(x) for x in np.asarray(a, float).ravel()))


def _check_axis(a, what: str) -> np.ndarray:
    a = np.asarray(a, float)
    if a.ndim != 1 or len(a) < 2:
        raise LibertyWriteError(f"{what}: an index needs at least two points, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise LibertyWriteError(f"{what}: non-finite index value")
    if np.any(np.diff(a) <= 0):
        raise LibertyWriteError(f"{what}: index is not strictly increasing: {a.tolist()}")
    return a


def _check_arc(cell: CellTables, arc: ArcTables) -> None:
    where = f"cell {cell.name} arc {arc.name}"
    i1 = _check_axis(arc.index_1, f"{where} index_1")
    i2 = _check_axis(arc.index_2, f"{where} index_2")
    if arc.sense not in SENSES:
        raise LibertyWriteError(f"{where}: timing_sense {arc.sense!r} not in {SENSES}")
    if arc.timing_type != "combinational":
        raise LibertyWriteError(f"{where}: timing_type {arc.timing_type!r}; only combinational is written")
    if arc.related_pin not in cell.input_caps:
        raise LibertyWriteError(f"{where}: related_pin {arc.related_pin} is not an input of the cell")
    if arc.pin not in cell.functions:
        raise LibertyWriteError(f"{where}: pin {arc.pin} has no function")
    if (arc.when is None) != (arc.sdf_cond is None):
        raise LibertyWriteError(f"{where}: when {arc.when!r} and sdf_cond {arc.sdf_cond!r} "
                                "must be given together")
    if arc.when is not None:
        _q(arc.when)
        _q(arc.sdf_cond)
        probs = condition_problems(arc.when, arc.sdf_cond, cell.functions[arc.pin],
                                   list(cell.input_caps), arc.related_pin, arc.sense)
        if probs:
            raise LibertyWriteError(f"{where}: {probs[0]}")
    missing = [t for t in TABLES if t not in arc.tables]
    if missing:
        raise LibertyWriteError(f"{where}: missing tables {missing}")
    for t in TABLES:
        v = np.asarray(arc.tables[t], float)
        if v.shape != (len(i1), len(i2)):
            raise LibertyWriteError(f"{where} {t}: shape {v.shape} != ({len(i1)}, {len(i2)})")
        if not np.all(np.isfinite(v)):
            raise LibertyWriteError(f"{where} {t}: non-finite value")
        _check_physical(where, t, i1, i2, v)


def _entry(t: str, i1, i2, i: int, j: int) -> str:
    return (f"{t}[{i}][{j}] (input transition {num(i1[i])}, load {num(i2[j])})")


def _check_physical(where: str, t: str, i1, i2, v: np.ndarray) -> None:
    """Refuse a table no circuit gives.

    * an output transition at or below zero;
    * a delay that falls as the load grows: at a fixed input transition (one row), an
      entry strictly lower than the one at the next smaller load.  A negative delay
      is allowed (a slow input into a small load crosses its 50% point after the
      output does).
    The first offending entry is named (row by row, load by load).
    """
    if t in TRANSITION_TABLES:
        bad = np.argwhere(v <= 0)
        if len(bad):
            i, j = (int(x) for x in bad[0])
            raise LibertyWriteError(
                f"{where} {_entry(t, i1, i2, i, j)} = {num(v[i, j])}: an output transition "
                "at or below zero, which no circuit gives")
    elif t in DELAY_TABLES:
        bad = np.argwhere(np.diff(v, axis=1) < 0)
        if len(bad):
            i, j = (int(x) for x in bad[0])
            raise LibertyWriteError(
                f"{where} {_entry(t, i1, i2, i, j + 1)} = {num(v[i, j + 1])} is below "
                f"{num(v[i, j])} at the smaller load {num(i2[j])}: a delay that falls as "
                "the load grows, which no circuit gives")


def _check_caps(cell: CellTables) -> None:
    """Refuse a pin capacitance or max_capacitance at or below zero."""
    for pin, cap in cell.input_caps.items():
        for what, x in (("capacitance", cap.capacitance), ("rise_capacitance", cap.rise),
                        ("fall_capacitance", cap.fall)):
            if not float(x) > 0:
                raise LibertyWriteError(f"cell {cell.name} pin {pin} {what} = {x!r}: "
                                        "a pin capacitance must be above zero")
    for pin, x in cell.max_capacitance.items():
        if not float(x) > 0:
            raise LibertyWriteError(f"cell {cell.name} pin {pin} max_capacitance = {x!r}: "
                                    "must be above zero")


def _timing_groups(cell: CellTables, pin: str) -> list:
    """The arcs written as timing groups of output `pin`, in order: an arc with no
    condition where it stands; for a related pin with states, at its first arc, every
    state in the given order, then the unconditional arc (the largest value over the
    states, entry by entry; the states' common timing_sense, or non_unate when they
    differ).  Raises LibertyWriteError on states that can't be joined, and on an arc
    with no condition given beside them that is not that arc."""
    groups = arcs_by_related_pin(cell.arcs, pin)
    out, done = [], set()
    for arc in cell.arcs:
        if arc.pin != pin or arc.related_pin in done:
            continue
        states, plain = groups[arc.related_pin]
        where = f"cell {cell.name} arc {arc.related_pin}->{pin}"
        if not states:
            if len(plain) > 1:
                raise LibertyWriteError(f"{where}: {len(plain)} arcs with no condition")
            out.append(arc)
            done.add(arc.related_pin)
            continue
        for k, a in enumerate(states):
            for b in states[:k]:
                if same_condition(a.when, b.when, list(cell.input_caps)):
                    raise LibertyWriteError(f"{where}: states when {b.when!r} and when "
                                            f"{a.when!r} are the same condition")
        try:
            worst = unconditional_arc(states)
        except ArcStateError as e:
            raise LibertyWriteError(f"{where}: {e}") from None
        if len(plain) > 1:
            raise LibertyWriteError(f"{where}: {len(plain)} arcs with no condition beside its states")
        if plain:
            given = plain[0]
            if given.sense != worst.sense:
                raise LibertyWriteError(
                    f"{where}: the arc with no condition given beside its states has "
                    f"timing_sense {given.sense}, not {worst.sense} (the states' "
                    f"{', '.join(a.sense for a in states)})")
            same = (given.timing_type == worst.timing_type
                    and np.array_equal(np.asarray(given.index_1, float), worst.index_1)
                    and np.array_equal(np.asarray(given.index_2, float), worst.index_2)
                    and all(np.array_equal(np.asarray(given.tables[t], float), worst.tables[t])
                            for t in TABLES if t in given.tables)
                    and all(t in given.tables for t in TABLES))
            if not same:
                raise LibertyWriteError(f"{where}: the arc with no condition given beside its "
                                        "states is not their largest value entry by entry")
        out.extend(states)
        out.append(worst)
        done.add(arc.related_pin)
    return out


def _template_key(arc: ArcTables) -> tuple:
    return (tuple(float(x) for x in arc.index_1), tuple(float(x) for x in arc.index_2))


def _templates(lib: LibraryTables) -> dict:
    """(index_1, index_2) -> template name, in first-seen order."""
    names: dict = {}
    for cell in lib.cells:
        for arc in cell.arcs:
            key = _template_key(arc)
            if key not in names:
                names[key] = f"del_{len(key[0])}x{len(key[1])}_{len(names)}"
    return names


def _max_cap(cell: CellTables, pin: str) -> tuple[float, str | None]:
    """(max_capacitance, comment or None) of output `pin`: the largest
    total_output_net_capacitance index entry over every arc of the pin.

    Given (CellTables.max_capacitance holds the pin): written as given, with no
    comment, when it is that largest entry; any other value is refused, since the
    parse-back check fails it.  Not given: that largest entry, with a comment saying
    it was derived here."""
    loads = [float(np.max(a.index_2)) for a in cell.arcs if a.pin == pin]
    if not loads:
        raise LibertyWriteError(f"cell {cell.name}: output {pin} has no arc")
    largest = max(loads)
    if pin in cell.max_capacitance:
        given = float(cell.max_capacitance[pin])
        if given != largest:
            raise LibertyWriteError(
                f"cell {cell.name} pin {pin} max_capacitance = {num(given)} is not the largest "
                f"total_output_net_capacitance index over the pin's arcs, {num(largest)}")
        return given, None
    return largest, ("derived: the largest total_output_net_capacitance index over this "
                     "pin's timing groups (the largest load its tables hold)")


def _comment_lines(lib: LibraryTables) -> list[str]:
    c = lib.corner
    lines = [
        f"{lib.name}: NLDM timing library written by elasticdelay "
        "(elasticdelay.liberty.writer.write_liberty).",
        f"Corner {c.name}: process {c.process}, supply {num(c.vdd)} V, temperature {num(c.temp)} C.",
        "Units, delay and slew thresholds and slew_derate_from_library are those of the kit "
        f"header read from {lib.header.source}; no cell table of the kit is used.",
        "Tables and pin capacitances come from the elasticdelay model (LibraryTables); "
        "each output pin's max_capacitance is the largest load index of its tables; the "
        "notes below say how they were made.",
    ]
    for note in lib.notes:
        for part in str(note).splitlines() or [""]:
            lines.append("note: " + part)
    return [ln.replace("*/", "* /") for ln in lines]


#: the lu_table_template of the driver waveform groups
DRIVER_TEMPLATE = "ed_driver_waveform_template"


def _driver_slews(lib: LibraryTables) -> np.ndarray:
    d = lib.driver
    if d.slews:
        s = _check_axis(d.slews, f"driver waveform {d.name} slews")
    else:
        s = np.unique(np.concatenate([np.asarray(a.index_1, float)
                                      for c in lib.cells for a in c.arcs]))
    if not np.all(s > 0):
        raise LibertyWriteError(f"driver waveform {d.name}: an input transition at or below zero")
    return s


def _driver_rows(lib: LibraryTables, edge: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(index_1 slews, index_2 levels, times) of one edge's normalized_driver_waveform.

    Row i is the waveform whose input_net_transition is slews[i]: with d the library's
    slew_derate_from_library, its slew-threshold time is slews[i] * d, and the time
    at level k is (tau[k] + lead) * slews[i] * d, where lead is the time from the
    waveform's start (level 0) to its lower slew-threshold crossing in units of that
    time.  So each row starts at time 0 at level 0, as the bench's input does (its
    PWL source, DriverShape.waveform).
    """
    d: DriverWaveform = lib.driver
    where = f"driver waveform {d.name} {edge}"
    lv = np.asarray(d.levels, float)
    if lv.ndim != 1 or len(lv) < 2 or not np.all(np.isfinite(lv)) or np.any(np.diff(lv) <= 0):
        raise LibertyWriteError(f"{where}: levels must be a strictly increasing list of at "
                                f"least two: {lv.tolist()}")
    if lv[0] < 0.0 or lv[-1] > 1.0:
        raise LibertyWriteError(f"{where}: levels must lie within 0..1: {lv.tolist()}")
    tau = np.asarray(getattr(d, edge), float)
    if tau.shape != lv.shape or not np.all(np.isfinite(tau)) or np.any(np.diff(tau) <= 0):
        raise LibertyWriteError(f"{where}: the times must rise strictly with the level "
                                f"({len(tau)} for {len(lv)} levels)")
    levels, t = (np.array(x, float) for x in d.rail_points(edge))
    if np.any(np.diff(t) <= 0):
        raise LibertyWriteError(f"{where}: the waveform extended to the rails is not monotonic")
    lead = -t[0]
    slews = _driver_slews(lib)
    derate = float(lib.header.slew_derate_from_library)
    times = np.outer(slews * derate, t + lead)
    times[:, 0] = 0.0   # exactly: the waveform's start
    return slews, levels, times


def _driver_lines(lib: LibraryTables) -> list[str]:
    """The library-level template and the two normalized_driver_waveform groups.

    Liberty's normalized_driver_waveform: index_1 is input_net_transition, measured
    with the library's slew thresholds and slew_derate_from_library; index_2 is the
    normalized voltage (0 to 1 over the edge's swing, counted from the level the edge
    starts at); the values are times in the library's time unit at which the waveform
    of that input transition reaches each voltage.  The project's shape
    (DriverWaveform / DriverShape: times tau in units of the slew-threshold time,
    counted from the lower slew-threshold crossing) maps onto it row by row: time =
    (tau + lead) * input_net_transition * slew_derate_from_library, lead being the
    time from level 0 to the lower slew-threshold crossing, so that every row starts
    at time 0 at voltage 0 (as the kit's "ramp" waveform does).  The tails from the
    outermost measured levels to the rails are the linear extensions the benches
    apply.  One group per edge, since rise and fall have their own shapes.
    """
    d = lib.driver
    out = []
    a = out.append
    slews, levels, _ = _driver_rows(lib, "rise")
    a(f"  lu_table_template ({_q(DRIVER_TEMPLATE)}) {{")
    a("    variable_1 : input_net_transition;")
    a("    variable_2 : normalized_voltage;")
    a(f"    index_1 ({_vec(slews)});")
    a(f"    index_2 ({_vec(levels)});")
    a("  }")
    a("  /* normalized_driver_waveform: values are the times (time_unit) at which the input")
    a("     reaches each normalized voltage (index_2, a fraction of the swing counted from the")
    a("     level the edge starts at), for each input_net_transition (index_1, measured with")
    a("     the slew thresholds and slew_derate_from_library above); each row starts at time 0")
    a("     at voltage 0.  The tables of every cell were characterised with this input. */")
    if d.source:
        a("  /* the waveform: " + str(d.source).replace("*/", "* /").replace("\n", " ") + " */")
    for edge in ("rise", "fall"):
        slews, levels, times = _driver_rows(lib, edge)
        a(f"  normalized_driver_waveform ({_q(DRIVER_TEMPLATE)}) {{")
        a(f"    driver_waveform_name : {_q(d.group_name(edge))};")
        a(f"    index_1 ({_vec(slews)});")
        a(f"    index_2 ({_vec(levels)});")
        out += _values_lines(times, "    ")
        a("  }")
    return out


def _values_lines(table, indent: str) -> list[str]:
    """A Liberty `values ( ... );` block, one row of the table a line."""
    rows = [_vec(r) for r in np.asarray(table, float)]
    out = [f"{indent}values ( \\"]
    for k, r in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        out.append(f"{indent}  {r}{end}")
    out.append(f"{indent});")
    return out


def liberty_text(lib: LibraryTables) -> str:
    """The library as Liberty text (see write_liberty)."""
    h = lib.header
    c = lib.corner
    if not lib.cells:
        raise LibertyWriteError(f"library {lib.name}: no cells")
    for cell in lib.cells:
        bad = [p for p in cell.pg_pins if p not in PG_TYPES]
        if bad or sorted(cell.pg_pins) != sorted(PG_TYPES):
            raise LibertyWriteError(f"cell {cell.name}: pg_pins {cell.pg_pins}, expected {tuple(PG_TYPES)}")
        if not cell.arcs:
            raise LibertyWriteError(f"cell {cell.name}: no timing arcs")
        _check_caps(cell)
        for arc in cell.arcs:
            _check_arc(cell, arc)
        for pin in cell.functions:
            # refuse states that can't be joined, then a wrong given max_capacitance,
            # before anything is written
            _timing_groups(cell, pin)
            _max_cap(cell, pin)
    templates = _templates(lib)
    if lib.driver is not None:
        _driver_rows(lib, "rise")  # refuse a bad waveform before writing anything
        _driver_rows(lib, "fall")
    vdd_lib = c.vdd / h.voltage_unit_v  # supply in the library's voltage unit

    out: list[str] = ["/*"]
    out += [f" * {ln}" if ln else " *" for ln in _comment_lines(lib)]
    out.append(" */")
    a = out.append
    a(f"library ({_q(lib.name)}) {{")
    a('  technology ("cmos");')
    a("  delay_model : table_lookup;")
    for name in UNIT_ATTRS:
        if name in h.unit_text:
            a(f"  {name} : {_q(h.unit_text[name])};")
        elif name in ("time_unit", "voltage_unit"):
            raise LibertyWriteError(f"kit header lacks the text of {name}")
    cl = h.unit_text.get("capacitive_load_unit")
    if cl is None:
        raise LibertyWriteError("kit header lacks the text of capacitive_load_unit")
    a(f"  capacitive_load_unit ({num(cl[0])}, {_q(cl[1])});")
    for name in THRESHOLD_ATTRS:
        a(f"  {name} : {num(getattr(h, name))};")
    a(f"  slew_derate_from_library : {num(h.slew_derate_from_library)};")
    a("  /* process: Liberty's process multiplier, 1.0 at the nominal process; this library")
    a("     writes no k_process factor, so the figure scales nothing. */")
    a(f"  nom_process : {num(NOMINAL_PROCESS)};")
    a(f"  nom_voltage : {num(vdd_lib)};")
    a(f"  nom_temperature : {num(c.temp)};")
    a(f"  operating_conditions ({_q(c.name)}) {{")
    a(f"    process : {num(NOMINAL_PROCESS)};")
    a(f"    voltage : {num(vdd_lib)};")
    a(f"    temperature : {num(c.temp)};")
    a("  }")
    a(f"  default_operating_conditions : {_q(c.name)};")
    for pg in PG_TYPES:
        a(f"  voltage_map ({_q(pg)}, {num(vdd_lib if pg in SUPPLY_PG else 0.0)});")
    for (i1, i2), tname in templates.items():
        a(f"  lu_table_template ({_q(tname)}) {{")
        a("    variable_1 : input_net_transition;")
        a("    variable_2 : total_output_net_capacitance;")
        a(f"    index_1 ({_vec(i1)});")
        a(f"    index_2 ({_vec(i2)});")
        a("  }")
    if lib.driver is not None:
        out.extend(_driver_lines(lib))
    for cell in lib.cells:
        a(f"  cell ({_q(cell.name)}) {{")
        for pg in cell.pg_pins:
            a(f"    pg_pin ({_q(pg)}) {{")
            a(f"      voltage_name : {_q(pg)};")
            a(f"      pg_type : {PG_TYPES[pg]};")
            a("    }")
        for pin, cap in cell.input_caps.items():
            a(f"    pin ({_q(pin)}) {{")
            a("      direction : input;")
            a('      related_power_pin : "VPWR";')
            a('      related_ground_pin : "VGND";')
            a(f"      capacitance : {num(cap.capacitance)};")
            a(f"      rise_capacitance : {num(cap.rise)};")
            a(f"      fall_capacitance : {num(cap.fall)};")
            if lib.driver is not None:
                a(f"      driver_waveform_rise : {_q(lib.driver.group_name('rise'))};")
                a(f"      driver_waveform_fall : {_q(lib.driver.group_name('fall'))};")
            a("    }")
        for pin, func in cell.functions.items():
            mc, why = _max_cap(cell, pin)
            a(f"    pin ({_q(pin)}) {{")
            a("      direction : output;")
            a(f"      function : {_q(func)};")
            a('      related_power_pin : "VPWR";')
            a('      related_ground_pin : "VGND";')
            if why:
                a(f"      /* max_capacitance {why} */")
            a(f"      max_capacitance : {num(mc)};")
            written = _timing_groups(cell, pin)
            state_pins, state_senses = {}, {}
            for arc in written:
                if arc.when is not None:
                    state_pins[arc.related_pin] = state_pins.get(arc.related_pin, 0) + 1
                    state_senses.setdefault(arc.related_pin, set()).add(arc.sense)
            for arc in written:
                tname = templates[_template_key(arc)]
                a("      timing () {")
                a(f"        related_pin : {_q(arc.related_pin)};")
                a(f"        timing_sense : {arc.sense};")
                a(f"        timing_type : {arc.timing_type};")
                if arc.when is not None:
                    a(f"        when : {_q(arc.when)};")
                    a(f"        sdf_cond : {_q(arc.sdf_cond)};")
                elif state_pins.get(arc.related_pin):
                    mixed = ("; non_unate, since the states' timing_sense differ"
                             if len(state_senses[arc.related_pin]) > 1 else "")
                    a(f"        /* no condition: entry by entry the largest value over the "
                      f"{state_pins[arc.related_pin]} states of {arc.related_pin} above{mixed} */")
                for t in TABLES:
                    v = np.asarray(arc.tables[t], float)
                    a(f"        {t} ({_q(tname)}) {{")
                    a(f"          index_1 ({_vec(arc.index_1)});")
                    a(f"          index_2 ({_vec(arc.index_2)});")
                    out += _values_lines(v, "          ")
                    a("        }")
                a("      }")
            a("    }")
        a("  }")
    a("}")
    return "\n".join(out) + "\n"


def write_liberty(lib: LibraryTables, path) -> Path:
    """Write `lib` as a Liberty file at `path`; return the path.

    Raises LibertyWriteError (and writes nothing) if a table is malformed or holds a
    value no circuit gives.  The file is written to a temporary name in the same
    folder and renamed into place (elasticdelay.atomic): a stopped write leaves the
    old file, if any, as it was.
    """
    text = liberty_text(lib)
    return write_text_atomic(path, text)
