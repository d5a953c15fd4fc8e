"""Liberty out and its parse-back check, on synthetic tables.

The tables here are synthetic: each value comes from a formula in (slew, load), not
from a simulation, so that every entry differs and rise/fall differ by far more than
any tolerance.  The header is the kit's (sky130A, sky130_fd_sc_hd tt Liberty header),
read where it lies; a missing kit fails these tests.
"""
from __future__ import annotations

import math
import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from elasticdelay.config import Corner
from elasticdelay.kit import get_kit
from elasticdelay.liberty.check import LibertyCheckError, check_liberty
from elasticdelay.liberty.reader import read_library
from elasticdelay.liberty.header import read_header
from elasticdelay.liberty.tables import TABLES, ArcTables, CellTables, LibraryTables, PinCap
from elasticdelay.liberty.writer import LibertyWriteError, liberty_text, write_liberty

#: synthetic grid (library units: ns, pF)
SLEWS = np.array([0.01, 0.03, 0.08, 0.2, 0.45, 0.9, 1.5])
LOADS = np.array([0.0005, 0.0013, 0.0034, 0.0089, 0.023, 0.06, 0.16])
CORNER = Corner(1.25, 55.0)


def formula_tables(k: float = 1.0) -> dict:
    """Four synthetic tables; every value differs, rise and fall differ."""
    S, C = np.meshgrid(SLEWS, LOADS, indexing="ij")
    return {
        "cell_rise": k * (0.021 + 0.23 * S + 6.1 * C + 1.9 * S * C + 0.04 * S ** 2 + 0.2 * np.sqrt(C)),
        "cell_fall": k * (0.015 + 0.17 * S + 4.3 * C + 1.3 * S * C + 0.03 * S ** 2 + 0.1 * np.sqrt(C)),
        "rise_transition": k * (0.009 + 0.41 * S + 11.3 * C + 2.2 * S * C + 0.3 * np.sqrt(C)),
        "fall_transition": k * (0.007 + 0.33 * S + 8.1 * C + 1.7 * S * C + 0.2 * np.sqrt(C)),
    }


def inv_cell(name: str = "INV_X1", k: float = 1.0, cap=PinCap(rise=0.00231, fall=0.00217),
             max_cap=None) -> CellTables:
    arc = ArcTables("A", "Y", "negative_unate", SLEWS.copy(), LOADS.copy(), formula_tables(k))
    return CellTables(name=name, functions={"Y": "(!A)"}, input_caps={"A": cap}, arcs=[arc],
                      max_capacitance={} if max_cap is None else {"Y": max_cap})


def gate2_cell(name: str, func: str, k: float) -> CellTables:
    arcs = [ArcTables(p, "Y", "negative_unate", SLEWS.copy(), LOADS.copy(),
                      formula_tables(k * (1.0 + 0.07 * j))) for j, p in enumerate(("A", "B"))]
    caps = {"A": PinCap(0.00241, 0.00229), "B": PinCap(0.00252, 0.00238)}
    return CellTables(name=name, functions={"Y": func}, input_caps=caps, arcs=arcs)


def kit_header():
    return read_header(get_kit().hd_liberty())


def inv_library(cells=None, name="ed_synth_inv") -> LibraryTables:
    return LibraryTables(
        name=name, corner=CORNER, header=kit_header(),
        cells=cells if cells is not None else [inv_cell()],
        notes=["synthetic test tables: every value from a formula in (slew, load), no simulation",
               "second note line"])


def three_class_library() -> LibraryTables:
    return inv_library([inv_cell(), gate2_cell("NAND2_X1", "(!(A&B))", 1.3),
                        gate2_cell("NOR2_X1", "(!(A|B))", 1.6)], name="ed_synth_3")


@pytest.fixture
def written(tmp_path):
    lib = inv_library()
    path = write_liberty(lib, tmp_path / "ed_synth_inv.lib")
    return lib, path


# ------------------------------------------------------------------ the good file
def test_written_library_checks_clean_against_kit_header_and_corner(written):
    lib, path = written
    assert check_liberty(path, header=lib.header, corner=CORNER) == []


def test_header_values_are_the_kit_headers(written):
    lib, path = written
    g = parse_liberty(path.read_text())
    h = lib.header
    for n in ("time_unit", "voltage_unit"):
        assert g[n].value == h.unit_text[n]
    cl = g["capacitive_load_unit"]
    assert (float(cl[0]), cl[1].value) == h.unit_text["capacitive_load_unit"]
    for n in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
              "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        assert float(g[n]) == getattr(h, n), n
    assert g["delay_model"] == "table_lookup"
    assert float(g["nom_voltage"]) == CORNER.vdd and float(g["nom_temperature"]) == CORNER.temp
    oc = g.get_group("operating_conditions", CORNER.name)
    assert float(oc["voltage"]) == CORNER.vdd and float(oc["temperature"]) == CORNER.temp
    assert g["default_operating_conditions"].value == CORNER.name
    vmap = {v[0].value: float(v[1]) for v in g.get_attributes("voltage_map")}
    assert vmap == {"VPWR": CORNER.vdd, "VPB": CORNER.vdd, "VGND": 0.0, "VNB": 0.0}


def test_comment_header_says_what_and_how(written):
    lib, path = written
    text = path.read_text()
    head = text[: text.index("*/")]
    assert "elasticdelay" in head and CORNER.name in head and lib.header.source in head
    for note in lib.notes:
        assert "note: " + note in head


def test_read_back_equals_written(written):
    lib, path = written
    back = read_library(path)
    assert back.name == lib.name
    assert back.corner == lib.corner
    assert back.notes == lib.notes
    for n in ("input_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
              "slew_derate_from_library", "time_unit_s", "cap_unit_f", "voltage_unit_v"):
        assert getattr(back.header, n) == getattr(lib.header, n), n
    (c0,), (c1,) = lib.cells, back.cells
    assert c1.name == c0.name and c1.functions == c0.functions
    assert c1.input_caps == c0.input_caps
    assert {p: c.capacitance for p, c in c1.input_caps.items()} == {p: c.capacitance for p, c in c0.input_caps.items()}
    assert c1.pg_pins == c0.pg_pins
    (a0,), (a1,) = c0.arcs, c1.arcs
    assert (a1.related_pin, a1.pin, a1.sense, a1.timing_type) == (a0.related_pin, a0.pin, a0.sense, a0.timing_type)
    assert np.array_equal(a1.index_1, a0.index_1) and np.array_equal(a1.index_2, a0.index_2)
    for t in TABLES:
        assert np.array_equal(a1.tables[t], a0.tables[t]), t  # exact: written round-trip


def test_every_table_value_differs_and_rise_fall_differ():
    t = formula_tables()
    for name, v in t.items():
        assert len(np.unique(v)) == v.size, name
    assert np.min(np.abs(t["cell_rise"] - t["cell_fall"])) > 1e-3
    assert np.min(np.abs(t["rise_transition"] - t["fall_transition"])) > 1e-3


def test_values_keep_at_least_seven_significant_digits(tmp_path):
    cell = inv_cell()
    cell.arcs[0].tables["cell_rise"] = cell.arcs[0].tables["cell_rise"] * (1 + 1.234567e-7)
    path = write_liberty(inv_library([cell]), tmp_path / "d.lib")
    back = read_library(path)
    assert np.array_equal(back.cells[0].arcs[0].tables["cell_rise"], cell.arcs[0].tables["cell_rise"])


@pytest.mark.parametrize("rise,fall", [(0.00231, 0.00217), (0.00217, 0.00231)])
def test_pin_capacitance_is_the_larger_of_rise_and_fall_in_both_orders(tmp_path, rise, fall):
    path = write_liberty(inv_library([inv_cell(cap=PinCap(rise=rise, fall=fall))]), tmp_path / "c.lib")
    pin = parse_liberty(path.read_text()).get_group("cell").get_group("pin", "A")
    assert float(pin["capacitance"]) == 0.00231
    assert (float(pin["rise_capacitance"]), float(pin["fall_capacitance"])) == (rise, fall)
    assert check_liberty(path) == []


@pytest.mark.parametrize("rise,fall", [(0.00231, 0.00217), (0.00217, 0.00231)])
@pytest.mark.parametrize("written", [0.00217, 0.00224, 0.00462],
                         ids=["the_smaller", "between", "twice_the_larger"])
def test_check_fails_a_written_capacitance_that_is_not_the_larger(tmp_path, rise, fall, written):
    """The check compares the file's own `capacitance` with the file's rise and fall
    values: the smaller of the two (in both orders), or any other value, fails."""
    path = write_liberty(inv_library([inv_cell(cap=PinCap(rise=rise, fall=fall))]), tmp_path / "c.lib")
    line = "      capacitance : 0.00231;"
    assert path.read_text().count(line) == 1
    g = _garble(path, tmp_path, lambda t: t.replace(line, f"      capacitance : {written!r};"))
    probs = check_liberty(g)
    assert any("pin A" in p and f"capacitance {written} is not the larger" in p for p in probs), probs
    with pytest.raises(LibertyCheckError):
        read_library(g)


def test_max_capacitance_given_or_derived_from_the_largest_load_index(tmp_path):
    p1 = write_liberty(inv_library([inv_cell(max_cap=float(LOADS[-1]))]), tmp_path / "m1.lib")
    p2 = write_liberty(inv_library([inv_cell()]), tmp_path / "m2.lib")
    y1 = parse_liberty(p1.read_text()).get_group("cell").get_group("pin", "Y")
    y2 = parse_liberty(p2.read_text()).get_group("cell").get_group("pin", "Y")
    assert float(y1["max_capacitance"]) == LOADS[-1]
    assert float(y2["max_capacitance"]) == LOADS[-1]
    assert "derived" in p2.read_text() and "derived" not in p1.read_text().split("library (")[1]
    assert check_liberty(p1) == [] and check_liberty(p2) == []


@pytest.mark.parametrize("given", [float(LOADS[-2]), 0.1234, float(LOADS[-1]) * 1.5])
def test_writer_refuses_a_given_max_capacitance_that_is_not_the_largest_load_index(tmp_path, given):
    _refused(inv_library([inv_cell(max_cap=given)]), tmp_path, "cell INV_X1 pin Y",
             "max_capacitance", repr(given), "not the largest", repr(float(LOADS[-1])))


# ---------------------------------------- max_capacitance over arcs of unequal loads
def two_arc_cell(long_first: bool, max_cap=None) -> CellTables:
    """A NAND2-like cell whose two arcs into Y end at different loads: one at
    LOADS[-1], the other at LOADS[-2] (its tables are the formula's, one column
    fewer).  long_first: the arc with the larger last load comes first."""
    long = ArcTables("A", "Y", "negative_unate", SLEWS.copy(), LOADS.copy(), formula_tables(1.1))
    short = ArcTables("B", "Y", "negative_unate", SLEWS.copy(), LOADS[:-1].copy(),
                      {t: v[:, :-1] for t, v in formula_tables(1.2).items()})
    if not long_first:
        long.related_pin, short.related_pin = "B", "A"
    arcs = [long, short] if long_first else [short, long]
    return CellTables("NAND2_UL", {"Y": "(!(A&B))"},
                      {"A": PinCap(0.00241, 0.00229), "B": PinCap(0.00252, 0.00238)}, arcs,
                      max_capacitance={} if max_cap is None else {"Y": max_cap})


@pytest.mark.parametrize("long_first", [True, False], ids=["larger_first", "larger_last"])
def test_max_capacitance_is_the_largest_load_over_arcs_in_both_orders(tmp_path, long_first):
    path = write_liberty(inv_library([two_arc_cell(long_first)]), tmp_path / "ul.lib")
    y = parse_liberty(path.read_text()).get_group("cell").get_group("pin", "Y")
    assert float(y["max_capacitance"]) == LOADS[-1]
    assert check_liberty(path) == []
    # given: the larger is written, the smaller refused
    assert write_liberty(inv_library([two_arc_cell(long_first, float(LOADS[-1]))]),
                         tmp_path / "given.lib").exists()
    refused = tmp_path / "refused"
    refused.mkdir()
    _refused(inv_library([two_arc_cell(long_first, float(LOADS[-2]))]), refused,
             "max_capacitance", "not the largest")


@pytest.mark.parametrize("long_first", [True, False], ids=["larger_first", "larger_last"])
@pytest.mark.parametrize("value", [float(LOADS[-2]), float(LOADS[0]), 0.2],
                         ids=["the_smaller_arcs_last_load", "smallest_load", "above_every_load"])
def test_check_fails_a_max_capacitance_that_is_not_the_largest_load_index(tmp_path, long_first, value):
    path = write_liberty(inv_library([two_arc_cell(long_first)]), tmp_path / "ul.lib")
    line = f"      max_capacitance : {float(LOADS[-1])!r};"
    assert path.read_text().count(line) == 1
    g = _garble(path, tmp_path, lambda t: t.replace(line, f"      max_capacitance : {value!r};"))
    probs = check_liberty(g)
    assert any("pin Y" in p and f"max_capacitance {value}" in p and "not the largest" in p
               and repr(float(LOADS[-1])) in p for p in probs), probs
    with pytest.raises(LibertyCheckError):
        read_library(g)


def test_three_cell_library_checks_clean(tmp_path):
    path = write_liberty(three_class_library(), tmp_path / "three.lib")
    assert check_liberty(path) == []
    back = read_library(path)
    assert [c.name for c in back.cells] == ["INV_X1", "NAND2_X1", "NOR2_X1"]


# ------------------------------------------------------------------ the writer refuses
def _bad_lib(mutate):
    cell = inv_cell()
    mutate(cell)
    return inv_library([cell])


@pytest.mark.parametrize("mutate", [
    lambda c: c.arcs[0].tables.__setitem__("cell_rise", np.full((7, 7), np.nan)),
    lambda c: c.arcs[0].tables.__setitem__("cell_fall", np.ones((7, 6))),
    lambda c: c.arcs[0].tables.pop("rise_transition"),
    lambda c: setattr(c.arcs[0], "index_1", SLEWS[::-1].copy()),
    lambda c: setattr(c.arcs[0], "sense", "negative"),
    lambda c: setattr(c.arcs[0], "related_pin", "B"),
], ids=["nan", "shape", "missing_table", "index_order", "sense", "related_pin"])
def test_writer_refuses_malformed_tables(tmp_path, mutate):
    with pytest.raises(LibertyWriteError):
        write_liberty(_bad_lib(mutate), tmp_path / "bad.lib")
    assert not (tmp_path / "bad.lib").exists()


# ------------------------------------------------------------ tables no circuit gives
#: (row, column) of one bad entry: first row, a middle row, the last row/last column
WHERE = [(0, 3), (3, 4), (len(SLEWS) - 1, len(LOADS) - 1)]
WHERE_IDS = ["first_row", "middle_row", "last_row_last_column"]


def _one_entry(table: str, ij, value_of):
    """The synthetic INV library with entry `ij` of `table` set to value_of(table, i, j)."""
    cell = inv_cell()
    v = np.array(cell.arcs[0].tables[table], float)
    v[ij] = value_of(v, *ij)
    cell.arcs[0].tables[table] = v
    return inv_library([cell])


def _refused(lib, tmp_path, *expect):
    with pytest.raises(LibertyWriteError) as e:
        write_liberty(lib, tmp_path / "bad.lib")
    msg = str(e.value)
    for x in expect:
        assert x in msg, msg
    assert "\n" not in msg
    assert not (tmp_path / "bad.lib").exists()
    assert list(tmp_path.iterdir()) == []  # no temporary file left either
    return msg


def test_the_good_synthetic_tables_pass_the_physical_checks(tmp_path):
    # every transition above zero, every delay row rising with load, caps above zero
    t = formula_tables()
    assert all(np.all(t[k] > 0) for k in ("rise_transition", "fall_transition"))
    assert all(np.all(np.diff(t[k], axis=1) > 0) for k in ("cell_rise", "cell_fall"))
    assert write_liberty(inv_library(), tmp_path / "good.lib").exists()


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("ij", WHERE, ids=WHERE_IDS)
@pytest.mark.parametrize("value", [0.0, -0.004], ids=["zero", "negative"])
def test_writer_refuses_a_transition_at_or_below_zero(tmp_path, table, ij, value):
    i, j = ij
    _refused(_one_entry(table, ij, lambda v, i, j: value), tmp_path,
             "cell INV_X1", "arc A->Y", f"{table}[{i}][{j}]", repr(float(SLEWS[i])),
             repr(float(LOADS[j])), "at or below zero")


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("ij", WHERE, ids=WHERE_IDS)
def test_writer_refuses_a_delay_that_falls_as_the_load_grows(tmp_path, table, ij):
    i, j = ij
    # just below the entry at the next smaller load of the same row
    _refused(_one_entry(table, ij, lambda v, i, j: v[i, j - 1] * (1 - 1e-9)), tmp_path,
             "cell INV_X1", "arc A->Y", f"{table}[{i}][{j}]", repr(float(LOADS[j])),
             "falls as the load grows")


def test_a_falling_delay_at_the_first_load_is_named_at_the_next_load(tmp_path):
    # entry [2][0] raised above [2][1]: the drop is at [2][1]
    lib = _one_entry("cell_fall", (2, 0), lambda v, i, j: v[i, 1] * 1.5)
    _refused(lib, tmp_path, "cell_fall[2][1]")


def test_an_equal_delay_at_a_larger_load_and_a_drop_across_rows_are_written(tmp_path):
    # the rule is a strict fall within a row; a flat step, and a delay that falls as the
    # input transition grows (same load), are not refused
    cell = inv_cell()
    v = np.array(cell.arcs[0].tables["cell_rise"], float)
    v[4, 5] = v[4, 4]
    v[5, 0] = v[4, 0] * 0.5
    cell.arcs[0].tables["cell_rise"] = v
    assert write_liberty(inv_library([cell]), tmp_path / "flat.lib").exists()


def test_a_negative_delay_that_rises_with_load_is_written(tmp_path):
    # slow inputs into small loads: the output crosses 50% before the input does
    cell = inv_cell()
    v = np.array(cell.arcs[0].tables["cell_fall"], float)
    v[-1, :3] = [-0.03, -0.02, -0.001]
    assert np.all(np.diff(v[-1]) > 0)
    cell.arcs[0].tables["cell_fall"] = v
    path = write_liberty(inv_library([cell]), tmp_path / "neg.lib")
    back = read_library(path)
    assert back.cells[0].arcs[0].tables["cell_fall"][-1, 0] == -0.03


@pytest.mark.parametrize("cap, expect", [
    (PinCap(rise=0.0, fall=0.00217), "rise_capacitance"),
    (PinCap(rise=0.00231, fall=-0.001), "fall_capacitance"),
    (PinCap(rise=-0.002, fall=-0.001), "capacitance"),
], ids=["rise_zero", "fall_negative", "both_negative"])
def test_writer_refuses_a_pin_capacitance_at_or_below_zero(tmp_path, cap, expect):
    _refused(inv_library([inv_cell(cap=cap)]), tmp_path, "cell INV_X1 pin A", expect,
             "above zero")


def test_writer_refuses_a_max_capacitance_at_or_below_zero(tmp_path):
    _refused(inv_library([inv_cell(max_cap=0.0)]), tmp_path, "max_capacitance")


def test_a_refused_table_leaves_an_older_file_as_it_was(tmp_path):
    path = write_liberty(inv_library(), tmp_path / "x.lib")
    before = path.read_bytes()
    with pytest.raises(LibertyWriteError):
        write_liberty(_one_entry("rise_transition", (1, 1), lambda v, i, j: -1.0), path)
    assert path.read_bytes() == before
    assert [p.name for p in tmp_path.iterdir()] == ["x.lib"]


# ------------------------------------------------------------------ garbled files fail
def _garble(path, tmp_path, fn, name="g.lib"):
    out = tmp_path / name
    out.write_text(fn(path.read_text()))
    return out


def test_truncated_liberty_is_a_problem(written, tmp_path):
    _, path = written
    g = _garble(path, tmp_path, lambda t: t[: len(t) // 2])
    probs = check_liberty(g)
    assert probs and "does not parse" in probs[0]
    with pytest.raises(LibertyCheckError):
        read_library(g)


def test_liberty_missing_its_last_brace_is_a_problem(written, tmp_path):
    _, path = written
    g = _garble(path, tmp_path, lambda t: t[: t.rindex("}")])
    assert any("does not parse" in p for p in check_liberty(g))


def test_missing_and_empty_files_are_problems(tmp_path):
    assert check_liberty(tmp_path / "nope.lib")
    (tmp_path / "empty.lib").write_text("")
    assert check_liberty(tmp_path / "empty.lib")


def test_liberty_lacking_voltage_map_is_a_problem(written, tmp_path):
    _, path = written
    g = _garble(path, tmp_path, lambda t: "".join(l for l in t.splitlines(True) if "voltage_map" not in l))
    probs = check_liberty(g)
    assert any("lacks voltage_map for VPWR" in p for p in probs)


def test_liberty_lacking_one_voltage_map_is_a_problem(written, tmp_path):
    _, path = written
    g = _garble(path, tmp_path, lambda t: t.replace('  voltage_map ("VNB", 0.0);\n', ""))
    assert [p for p in check_liberty(g) if "voltage_map for" in p] == ["library: lacks voltage_map for VNB"]


def test_liberty_lacking_a_table_is_a_problem(written, tmp_path):
    _, path = written
    g = _garble(path, tmp_path, lambda t: re.sub(
        r"        fall_transition \(\"[^\"]+\"\) \{.*?\n        \}\n", "", t, count=1, flags=re.S))
    probs = check_liberty(g)
    assert any("0 fall_transition tables" in p for p in probs), probs


def test_liberty_with_an_unknown_attribute_is_a_problem(written, tmp_path):
    _, path = written
    g = _garble(path, tmp_path, lambda t: t.replace("      max_capacitance", "      foo_bar : 3.0;\n      max_capacitance", 1))
    assert any("unknown attribute 'foo_bar'" in p for p in check_liberty(g))


@pytest.mark.parametrize("old,new,expect", [
    ("timing_sense : negative_unate", "timing_sense : positive_unate", "contradicts the function"),
    ("timing_type : combinational", "timing_type : rising_edge", "not combinational"),
    ('related_pin : "A"', 'related_pin : "B"', "not an input pin"),
    ("pg_type : nwell", "pg_type : pwell", "expected nwell"),
    ('function : "(!A)"', 'function : "(!Q)"', "not input pins"),
    ("direction : input", "direction : inout", "neither input nor output"),
    ("delay_model : table_lookup", "delay_model : generic_cmos", "not table_lookup"),
    ('voltage_map ("VPB", 1.25)', 'voltage_map ("VPB", 1.8)', "voltage_map VPB = 1.8"),
    ("    temperature : 55.0;", "    temperature : 328.15;", "should be"),
    ("  nom_voltage : 1.25;", "  nom_voltage : 1.8;", "nom_voltage"),
    ("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance", "variable_1"),
], ids=["sense", "timing_type", "related_pin", "pg_type", "function", "direction", "delay_model",
        "voltage_map_value", "kelvin", "nom_voltage", "template_variable"])
def test_garbled_attribute_is_a_problem(written, tmp_path, old, new, expect):
    _, path = written
    assert old in path.read_text()
    g = _garble(path, tmp_path, lambda t: t.replace(old, new, 1))
    probs = check_liberty(g)
    assert any(expect in p for p in probs), probs


def test_non_finite_and_misshapen_values_are_problems(written, tmp_path):
    _, path = written
    text = path.read_text()
    row = re.search(r'values \( \\\n\s+"([^"]+)"', text).group(1)
    first = row.split(",")[0]
    g1 = _garble(path, tmp_path, lambda t: t.replace(row, row.replace(first, "nan", 1), 1), "g1.lib")
    g2 = _garble(path, tmp_path, lambda t: t.replace(row, ", ".join(row.split(", ")[:-1]), 1), "g2.lib")
    assert any("non-finite" in p for p in check_liberty(g1))
    assert any("does not match" in p for p in check_liberty(g2))


def test_header_and_corner_mismatch_are_problems(written):
    lib, path = written
    from dataclasses import replace
    other = replace(lib.header, slew_upper_threshold_pct_rise=70.0)
    assert any("slew_upper_threshold_pct_rise" in p for p in check_liberty(path, header=other))
    assert any("expected tt_055C_1v30" in p for p in check_liberty(path, corner=Corner(1.30, 55.0)))
    assert check_liberty(path, corner=CORNER) == []


def test_the_reader_keeps_the_written_capacitance(tmp_path):
    """A file whose `capacitance` is not the larger of rise and fall (the check refuses
    it) is read with check=False as written, not recomputed, so the comparison with the
    independent simulation sees the written value."""
    lib = inv_library()
    path = write_liberty(lib, tmp_path / "a.lib")
    pin = read_library(path, lib.header, CORNER).cells[0].input_caps["A"]
    assert pin.capacitance == max(pin.rise, pin.fall)
    text = path.read_text()
    import re as _re
    m = _re.search(r"(\n\s*capacitance : )([0-9.eE+-]+)", text)
    assert m
    bad = tmp_path / "b.lib"
    bad.write_text(text[:m.start(2)] + repr(float(m.group(2)) * 0.5) + text[m.end(2):])
    assert check_liberty(bad, lib.header, CORNER)
    read = read_library(bad, lib.header, CORNER, check=False).cells[0].input_caps["A"]
    assert read.capacitance == pytest.approx(0.5 * float(m.group(2)))
    assert (read.rise, read.fall) == (pin.rise, pin.fall)
