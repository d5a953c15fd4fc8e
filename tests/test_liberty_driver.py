"""The driver waveform declared in the Liberty: a library-level
normalized_driver_waveform group per edge, named by driver_waveform_rise /
driver_waveform_fall on every input pin; its parse-back check; reading it back into the
project's normalized shape.

The shape here is made up (a smooth monotonic curve per edge, rise and fall unlike),
at the project's sampled levels (decks.DRIVER_LEVELS); no simulation.  The written
rows are compared with the piecewise-linear input a bench applies for that shape
(decks.DriverShape.waveform), which is what the tables were characterised with.
"""
from __future__ import annotations

import math
import re
from dataclasses import replace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from elasticdelay import sta
from elasticdelay.decks import DRIVER_LEVELS, DriverShape
from elasticdelay.liberty.check import check_liberty
from elasticdelay.liberty.reader import read_library
from elasticdelay.liberty.tables import DriverWaveform
from elasticdelay.liberty.writer import LibertyWriteError, liberty_text, write_liberty

from test_liberty_states import aoi21_cell, nand2_cell
from test_liberty_writer import CORNER, SLEWS, inv_cell, inv_library

#: how close a shape read back from the file must be to the one written (tau units):
#: the file holds round-trip numbers, so only the scaling by the slew and back is left
TAU_TOL = 1e-12


def _tau(levels, a: float, b: float) -> tuple:
    """A monotonic normalized edge: raw time x(v) = a*logit(v) + b*v, scaled so that
    the 20% and 80% levels sit at tau 0 and 1."""
    x = [a * math.log(v / (1 - v)) + b * v for v in levels]
    x2, x8 = (a * math.log(v / (1 - v)) + b * v for v in (0.2, 0.8))
    return tuple((xi - x2) / (x8 - x2) for xi in x)


SHAPE = DriverShape(DRIVER_LEVELS, _tau(DRIVER_LEVELS, 0.8, 1.9), _tau(DRIVER_LEVELS, 0.55, 0.4),
                    source="made-up test shape")


def driver_library(driver=None, cells=None, header=None):
    lib = inv_library(cells if cells is not None else [inv_cell(), nand2_cell()], name="ed_synth_driver")
    lib.driver = driver if driver is not None else DriverWaveform.from_shape(SHAPE)
    if header is not None:
        lib.header = header
    return lib


@pytest.fixture
def written(tmp_path):
    lib = driver_library()
    return lib, write_liberty(lib, tmp_path / "driver.lib")


def _groups(path):
    g = parse_liberty(path.read_text())
    return g, {w["driver_waveform_name"].value: w for w in g.get_groups("normalized_driver_waveform")}


def _vec(v):
    return np.array([float(x) for x in v[0].value.split(",")])


def _rows(w):
    return np.array([[float(x) for x in r.value.split(",")] for r in w.get("values")])


# ------------------------------------------------------------------ the shape used here
def test_the_made_up_shape_is_monotonic_with_thresholds_at_0_and_1_and_rise_unlike_fall():
    lv = list(DRIVER_LEVELS)
    for edge in ("rise", "fall"):
        tau = getattr(SHAPE, edge)
        assert all(b > a for a, b in zip(tau, tau[1:]))
        assert tau[lv.index(0.2)] == 0.0 and tau[lv.index(0.8)] == 1.0
    assert max(abs(r - f) for r, f in zip(SHAPE.rise, SHAPE.fall)) > 0.05


# ------------------------------------------------------------------ what is written
def test_driver_library_checks_clean(written):
    lib, path = written
    assert check_liberty(path, header=lib.header, corner=CORNER) == []


def test_two_named_groups_and_every_input_pin_names_them(written):
    _, path = written
    g, groups = _groups(path)
    assert sorted(groups) == ["ed_driver_fall", "ed_driver_rise"]
    tmpl = [t for t in g.get_groups("lu_table_template") if t["variable_2"] == "normalized_voltage"]
    assert len(tmpl) == 1 and tmpl[0]["variable_1"] == "input_net_transition"
    assert all(w.args[0].value == tmpl[0].args[0].value for w in groups.values())
    pins = [(c.args[0].value, p) for c in g.get_groups("cell") for p in c.get_groups("pin")
            if p["direction"] == "input"]
    assert len(pins) == 3
    for _, p in pins:
        assert p["driver_waveform_rise"].value == "ed_driver_rise"
        assert p["driver_waveform_fall"].value == "ed_driver_fall"


@pytest.mark.parametrize("derate", [1.0, 0.6, 2.0], ids=["derate_1", "derate_0.6", "derate_2"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_each_row_is_the_benchs_input_at_that_transition(tmp_path, edge, derate):
    """Row i of the group is the PWL input a bench applies (DriverShape.waveform) for an
    input transition of index_1[i]: slew-threshold time index_1[i] x derate, starting
    at time 0 at voltage 0."""
    lib = driver_library()
    lib.header = replace(lib.header, slew_derate_from_library=derate)
    path = write_liberty(lib, tmp_path / "d.lib")
    assert check_liberty(path) == []
    _, groups = _groups(path)
    w = groups[f"ed_driver_{edge}"]
    slews, levels, rows = _vec(w["index_1"]), _vec(w["index_2"]), _rows(w)
    assert np.array_equal(slews, np.unique(SLEWS))           # the arcs' input transitions
    for s, row in zip(slews, rows):
        st = s * derate
        pts = SHAPE.waveform(edge, SHAPE.lead(edge) * st, st, 0.0, 1.0)
        assert np.allclose(levels, [v for _, v in pts], rtol=0, atol=1e-15)
        assert np.allclose(row, [t for t, _ in pts], rtol=1e-12, atol=1e-15)
        assert row[0] == 0.0 and levels[0] == 0.0 and levels[-1] == 1.0
        lo, hi = lib.header.slew_fraction(edge)          # fractions of the voltage
        if edge == "fall":                                # ... as fractions of the swing
            lo, hi = 1 - hi, 1 - lo
        t_lo, t_hi = np.interp([lo, hi], levels, row)
        assert math.isclose(t_hi - t_lo, st, rel_tol=1e-12)


def test_given_slews_are_the_index(tmp_path):
    lib = driver_library(DriverWaveform.from_shape(SHAPE, slews=(0.02, 0.5, 2.0), name="edx"))
    path = write_liberty(lib, tmp_path / "d.lib")
    assert check_liberty(path) == []
    _, groups = _groups(path)
    assert sorted(groups) == ["edx_fall", "edx_rise"]
    assert _vec(groups["edx_rise"]["index_1"]).tolist() == [0.02, 0.5, 2.0]


@pytest.mark.parametrize("derate", [0.5, 2.0], ids=["derate_0.5", "derate_2"])
def test_rows_made_with_the_derate_the_other_way_round_are_reported(tmp_path, derate):
    """A file declaring slew_derate_from_library d whose rows take index_1 / d (not
    index_1 x d) between the slew thresholds: written with 1/d, then the declared
    derate set to d.  The parse-back check reports each edge's group."""
    lib = driver_library()
    lib.header = replace(lib.header, slew_derate_from_library=1.0 / derate)
    path = write_liberty(lib, tmp_path / "d.lib")
    text = path.read_text()
    attr = re.compile(r"slew_derate_from_library : [^;]*;")
    assert len(attr.findall(text)) == 1
    path.write_text(attr.sub(f"slew_derate_from_library : {derate:g};", text))
    problems = check_liberty(path)
    for edge in ("rise", "fall"):
        assert [p for p in problems if f"(driver_waveform_{edge})" in p
                and "(input_net_transition x slew_derate_from_library)" in p], problems


# ------------------------------------------------------------------ read back
@pytest.mark.parametrize("derate", [1.0, 0.6, 2.0], ids=["derate_1", "derate_0.6", "derate_2"])
def test_the_shape_rebuilt_from_the_file_is_the_shape_written(tmp_path, derate):
    lib = driver_library()
    lib.header = replace(lib.header, slew_derate_from_library=derate)
    path = write_liberty(lib, tmp_path / "d.lib")
    back = read_library(path).driver.without_rails()
    shape = DriverShape(back.levels, back.rise, back.fall)
    assert shape.levels == SHAPE.levels
    for edge in ("rise", "fall"):
        assert np.allclose(getattr(shape, edge), getattr(SHAPE, edge), rtol=0, atol=TAU_TOL), edge
    assert back.name == "ed_driver" and np.array_equal(back.slews, np.unique(SLEWS))
    # the rebuilt shape drives a bench with the same input
    st = 0.137
    for edge in ("rise", "fall"):
        a = np.array(shape.waveform(edge, 0.0, st, 0.0, 1.2))
        b = np.array(SHAPE.waveform(edge, 0.0, st, 0.0, 1.2))
        assert np.allclose(a, b, rtol=0, atol=1e-12)


def test_swapped_rise_and_fall_names_are_caught_by_the_rebuilt_shape(written, tmp_path):
    _, path = written
    text = path.read_text()
    swapped = (text.replace('driver_waveform_rise : "ed_driver_rise"', "@R@")
               .replace('driver_waveform_fall : "ed_driver_fall"', 'driver_waveform_fall : "ed_driver_rise"')
               .replace("@R@", 'driver_waveform_rise : "ed_driver_fall"'))
    bad = tmp_path / "swapped.lib"
    bad.write_text(swapped)
    back = read_library(bad, check=False).driver.without_rails()
    assert not np.allclose(back.rise, SHAPE.rise, rtol=0, atol=1e-3)


_DRIVER_VALUES = re.compile(r"(normalized_driver_waveform .*?values \( \\\n)(.*?)(    \);)", re.S)


def test_a_read_back_library_writes_the_same_library(written, tmp_path):
    """Written again from what was read back: the same text outside the waveform
    rows, and the same rows to the rounding of recomputing them from the shape."""
    lib, path = written
    back = read_library(path)
    back.header = replace(back.header, source=lib.header.source)
    back.driver = replace(back.driver, source=lib.driver.source)
    for c in back.cells:   # read back as given; the original derived it (a comment differs)
        c.max_capacitance = {}
    again = liberty_text(back)
    text = path.read_text()
    assert _DRIVER_VALUES.sub(r"\1\3", again) == _DRIVER_VALUES.sub(r"\1\3", text)
    p2 = tmp_path / "again.lib"
    p2.write_text(again)
    assert check_liberty(p2) == []
    (_, g1), (_, g2) = _groups(path), _groups(p2)
    for name in g1:
        assert np.allclose(_rows(g2[name]), _rows(g1[name]), rtol=1e-13, atol=1e-16), name


def test_no_driver_reads_back_as_none(tmp_path):
    path = write_liberty(inv_library(), tmp_path / "plain.lib")
    assert read_library(path).driver is None
    assert "driver_waveform" not in path.read_text()


def test_with_states_and_driver_together(tmp_path):
    lib = driver_library(cells=[inv_cell(), nand2_cell(), aoi21_cell()])
    path = write_liberty(lib, tmp_path / "both.lib")
    assert check_liberty(path) == []
    back = read_library(path)
    assert back.driver is not None and any(a.is_state for c in back.cells for a in c.arcs)


# ------------------------------------------------------------------ the writer refuses
@pytest.mark.parametrize("driver, expect", [
    (DriverWaveform((0.1, 0.5, 1.2), (0.0, 0.5, 1.0), (0.0, 0.5, 1.0)), "within 0..1"),
    (DriverWaveform((0.2, 0.5, 0.8), (0.0, 0.7, 0.6), (0.0, 0.5, 1.0)), "rise strictly"),
    (DriverWaveform((0.2, 0.5, 0.8), (0.0, 0.5, 1.0), (0.0, 1.0)), "fall"),
    (DriverWaveform((0.5, 0.2, 0.8), (0.0, 0.5, 1.0), (0.0, 0.5, 1.0)), "strictly increasing"),
    (DriverWaveform((0.2, 0.5, 0.8), (0.0, 0.5, 1.0), (0.0, 0.5, 1.0), slews=(0.0, 0.1)), "at or below zero"),
    (DriverWaveform((0.2, 0.5, 0.8), (0.0, 0.5, 1.0), (0.0, 0.5, 1.0), slews=(0.3, 0.1)), "increasing"),
], ids=["level_above_1", "tau_not_monotonic", "length", "levels_order", "slew_zero", "slews_order"])
def test_writer_refuses_a_bad_driver_waveform(tmp_path, driver, expect):
    with pytest.raises(LibertyWriteError, match=expect):
        write_liberty(driver_library(driver), tmp_path / "bad.lib")
    assert not (tmp_path / "bad.lib").exists()


# ------------------------------------------------------------------ the check on garbled files
def _garble_rows(path, tmp_path, name, fn):
    text = path.read_text()
    i = text.index(f'driver_waveform_name : "{name}"')
    j = text.index("values ( \\\n", i) + len("values ( \\\n")
    k = text.index("    );", j)
    rows = [re.search(r'"([^"]+)"', ln).group(1) for ln in text[j:k].splitlines()]
    vals = fn(np.array([[float(x) for x in r.split(",")] for r in rows]))
    body = ", \\\n".join('      "' + ", ".join(repr(float(x)) for x in r) + '"' for r in vals) + " \\\n"
    out = tmp_path / "g.lib"
    out.write_text(text[:j] + body + text[k:])
    return out


def _scaled_row(v):
    v = v.copy()
    v[2] *= 1.01
    return v


def _bent_row(v):
    v = v.copy()
    v[3, 5] = 0.5 * (v[3, 4] + v[3, 5])
    return v


def _swapped_times(v):
    v = v.copy()
    v[1, [6, 7]] = v[1, [7, 6]]
    return v


@pytest.mark.parametrize("fn, expect", [
    (_scaled_row, "between the rise slew thresholds"),
    (_bent_row, "another shape"),
    (_swapped_times, "strictly increasing"),
], ids=["row_not_its_transition", "row_other_shape", "not_monotonic"])
def test_check_finds_bad_rows(written, tmp_path, fn, expect):
    _, path = written
    probs = check_liberty(_garble_rows(path, tmp_path, "ed_driver_rise", fn))
    assert any(expect in p for p in probs), probs


@pytest.mark.parametrize("old, new, expect", [
    ('driver_waveform_fall : "ed_driver_fall";', 'driver_waveform_fall : "nope";', "names no normalized_driver_waveform"),
    ('      driver_waveform_fall : "ed_driver_fall";\n', "", "lacks driver_waveform_fall"),
    ('index_2 ("0.0, 0.01,', 'index_2 ("-0.01, 0.01,', "within 0..1"),
    ('driver_waveform_name : "ed_driver_fall";', 'driver_waveform_name : "ed_driver_rise";', "defined more than once"),
    ("variable_2 : normalized_voltage;", "variable_2 : total_output_net_capacitance;", "is not a template of"),
], ids=["name_unresolved", "pin_lacks_fall", "level_below_0", "name_twice", "template"])
def test_check_finds_bad_driver_declarations(written, tmp_path, old, new, expect):
    _, path = written
    text = path.read_text()
    assert old in text
    g = tmp_path / "g.lib"
    g.write_text(text.replace(old, new))
    probs = check_liberty(g)
    assert any(expect in p for p in probs), probs


# ------------------------------------------------------------------ OpenSTA
@pytest.mark.ngspice
def test_opensta_reads_the_driver_library_without_a_word(written, tmp_path):
    lib, path = written
    assert sta.sta_read([path], work_dir=tmp_path) == [lib.name]


@pytest.mark.ngspice
def test_opensta_reads_states_and_driver_together_without_a_word(tmp_path):
    lib = driver_library(cells=[inv_cell(), nand2_cell(), aoi21_cell()])
    path = write_liberty(lib, tmp_path / "both.lib")
    assert sta.sta_read([path], work_dir=tmp_path) == [lib.name]


@pytest.mark.ngspice
def test_opensta_warns_on_a_driver_group_with_a_wrong_template(written, tmp_path):
    """The no-warning read above means something: OpenSTA does look at the group."""
    _, path = written
    bad = tmp_path / "badtmpl.lib"
    bad.write_text(path.read_text().replace("variable_2 : normalized_voltage;",
                                            "variable_2 : total_output_net_capacitance;"))
    with pytest.raises(sta.StaError, match="normalized_voltage"):
        sta.sta_read([bad], work_dir=tmp_path)
