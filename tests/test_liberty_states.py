"""Arc-states in the Liberty: one timing group per state with `when` and `sdf_cond`, one
group per related pin with no condition holding, entry by entry, the largest value
over that pin's states; its parse-back check; the calculator's choice of arc.

The tables are synthetic (formulas in slew and load, test_liberty_writer); the states
of one pin are made unequal in both directions, so that a min for the max, or one
state's table taken whole, gives other values.  The committed sample's tables are
written again through the writer to show that a library without states writes what it
wrote before.
"""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from elasticdelay import sta
from elasticdelay.calc.paths import PathError, Stage, find_arc, propagate
from elasticdelay.calc.interp import bilinear
from elasticdelay.liberty.check import check_liberty, condition_problems, sdf_to_liberty
from elasticdelay.liberty.reader import read_library
from elasticdelay.liberty.tables import (TABLES, ArcStateError, ArcTables, CellTables, PinCap,
                                         unconditional_arc)
from elasticdelay.liberty.writer import LibertyWriteError, liberty_text, write_liberty

from test_liberty_writer import LOADS, SLEWS, formula_tables, inv_cell, inv_library

REPO = Path(__file__).resolve().parents[1]
SAMPLE = REPO / "samples" / "elasticdelay_std_tt_055C_1v20.lib"


# ------------------------------------------------------------------ synthetic states
def _crossing(k1: float, k2: float, shift: float) -> tuple[dict, dict]:
    """Two states' tables that cross: the first larger at small slews, the second
    at large ones (and the crossing row differs per table), every entry unequal."""
    t1, t2 = formula_tables(k1), formula_tables(k2)
    out1, out2 = {}, {}
    for n, name in enumerate(TABLES):
        S = np.repeat(SLEWS[:, None], len(LOADS), axis=1)
        tilt = 1.0 + shift * (np.log(S / SLEWS[2 + n % 3]))  # < 1 below the crossing slew
        out1[name] = t1[name]
        out2[name] = t2[name] * tilt
    return out1, out2


def state(related, when, sdf, tables, sense="negative_unate", i1=SLEWS, i2=LOADS):
    return ArcTables(related, "Y", sense, np.array(i1, float), np.array(i2, float),
                     {k: np.array(v, float) for k, v in tables.items()}, when=when, sdf_cond=sdf)


def nand2_cell(name="NAND2_ST") -> CellTables:
    """NAND2-like: one sensitising state per input (A when B, B when A)."""
    ta, tb = formula_tables(1.1), formula_tables(1.25)
    arcs = [state("A", "B", "B == 1'b1", ta), state("B", "A", "A == 1'b1", tb)]
    return CellTables(name, {"Y": "!(A & B)"},
                      {"A": PinCap(0.00241, 0.00229), "B": PinCap(0.00252, 0.00238)}, arcs)


def aoi21_cell(name="AOI21_ST", order=(0, 1, 2)) -> CellTables:
    """AOI21-like: A1 (A2 = 1, B1 = 0), A2 (A1 = 1, B1 = 0), B1 in three states."""
    s1, s2 = _crossing(1.3, 1.2, 0.12)
    s3 = {k: v * 0.97 for k, v in formula_tables(1.3).items()}
    b1 = [state("B1", "!A1 & !A2", "(A1 == 1'b0) && (A2 == 1'b0)", s1),
          state("B1", "!A1 & A2", "(A1 == 1'b0) && (A2 == 1'b1)", s2),
          state("B1", "A1 & !A2", "(A1 == 1'b1) && (A2 == 1'b0)", s3)]
    arcs = [state("A1", "A2 & !B1", "(A2 == 1'b1) && (B1 == 1'b0)", formula_tables(1.4)),
            state("A2", "A1 & !B1", "(A1 == 1'b1) && (B1 == 1'b0)", formula_tables(1.45))]
    arcs += [b1[k] for k in order]
    caps = {p: PinCap(0.0024 + 0.0001 * k, 0.0023 + 0.0001 * k) for k, p in enumerate(("A1", "A2", "B1"))}
    return CellTables(name, {"Y": "!((A1 & A2) | B1)"}, caps, arcs)


def states_library(cells=None):
    cells = cells if cells is not None else [inv_cell(), nand2_cell(), aoi21_cell()]
    for c in cells:  # given, as a library read back holds it
        c.max_capacitance = {"Y": float(LOADS[-1])}
    return inv_library(cells, name="ed_synth_states")


def _max_by_hand(tables) -> np.ndarray:
    """Entry-wise largest value, by explicit loops (not the code under test)."""
    a = [np.asarray(t, float) for t in tables]
    out = np.empty_like(a[0])
    for i in range(out.shape[0]):
        for j in range(out.shape[1]):
            out[i, j] = max(float(t[i, j]) for t in a)
    return out


# ------------------------------------------------------------------ the pure max
def test_the_crossing_states_are_unequal_in_both_directions():
    s1, s2 = _crossing(1.3, 1.2, 0.12)
    for t in TABLES:
        assert np.any(s1[t] > s2[t]) and np.any(s2[t] > s1[t]), t
        assert np.all(s1[t] != s2[t]), t


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["first_second", "second_first"])
def test_unconditional_arc_is_the_entrywise_max_in_both_orders(order):
    s1, s2 = _crossing(1.3, 1.2, 0.12)
    states = [state("B1", "!A1 & !A2", "(A1 == 1'b0) && (A2 == 1'b0)", s1),
              state("B1", "!A1 & A2", "(A1 == 1'b0) && (A2 == 1'b1)", s2)]
    states = [states[k] for k in order]
    before = {k: {t: v.copy() for t, v in a.tables.items()} for k, a in enumerate(states)}
    u = unconditional_arc(states)
    assert u.when is None and u.sdf_cond is None and not u.is_state
    assert (u.related_pin, u.pin, u.sense, u.timing_type) == ("B1", "Y", "negative_unate", "combinational")
    assert np.array_equal(u.index_1, SLEWS) and np.array_equal(u.index_2, LOADS)
    for t in TABLES:
        want = _max_by_hand([s1[t], s2[t]])
        assert np.array_equal(u.tables[t], want), t
        # neither state's table whole, and not the min
        assert not np.array_equal(u.tables[t], s1[t]) and not np.array_equal(u.tables[t], s2[t])
        assert np.all(u.tables[t] >= np.maximum(s1[t], s2[t])) and np.any(u.tables[t] > np.minimum(s1[t], s2[t]))
    for k, a in enumerate(states):  # the states are not changed
        for t in TABLES:
            assert np.array_equal(a.tables[t], before[k][t])


def test_unconditional_arc_of_three_states_in_every_order():
    cells = [aoi21_cell(order=o) for o in [(0, 1, 2), (2, 1, 0), (1, 2, 0)]]
    results = [unconditional_arc([a for a in c.arcs if a.related_pin == "B1"]) for c in cells]
    states = [a for a in cells[0].arcs if a.related_pin == "B1"]
    for t in TABLES:
        want = _max_by_hand([a.tables[t] for a in states])
        for u in results:
            assert np.array_equal(u.tables[t], want)


def test_unconditional_arc_of_one_state_is_that_state():
    a = nand2_cell().arcs[0]
    u = unconditional_arc([a])
    for t in TABLES:
        assert np.array_equal(u.tables[t], a.tables[t])
        assert u.tables[t] is not a.tables[t]


@pytest.mark.parametrize("mutate, expect", [
    (lambda b: setattr(b, "index_1", SLEWS * 1.01), "index_1"),
    (lambda b: setattr(b, "index_2", LOADS[:-1]), "index_2"),
    (lambda b: setattr(b, "related_pin", "A1"), "related_pin"),
    (lambda b: setattr(b, "timing_type", "rising_edge"), "timing_type"),
    (lambda b: setattr(b, "when", None), "no condition"),
], ids=["index_1", "index_2", "related_pin", "timing_type", "unconditional"])
def test_unconditional_arc_refuses_states_that_do_not_join(mutate, expect):
    """States that differ in timing_sense do join (as non_unate where they differ:
    test_liberty_non_unate); these do not."""
    states = [a for a in aoi21_cell().arcs if a.related_pin == "B1"]
    mutate(states[1])
    with pytest.raises(ArcStateError, match=expect):
        unconditional_arc(states)
    with pytest.raises(ArcStateError):
        unconditional_arc([])


# ------------------------------------------------------------------ conditions
def test_sdf_conditions_as_liberty():
    assert sdf_to_liberty("B == 1'b1") == "B"
    assert re.sub(r"\s", "", sdf_to_liberty("(A1 == 1'b0) && (A2 == 1'b1)")) == "(!A1)&(A2)"
    assert re.sub(r"\s", "", sdf_to_liberty("A != 1'b1 || ~B")) == "!A|!B"
    for bad in ("B = 1", "A & B", "A == 2'b10", ""):
        with pytest.raises(ValueError):
            sdf_to_liberty(bad)


@pytest.mark.parametrize("when, sdf, rp, expect", [
    ("B", "B == 1'b1", "A", None),
    ("!B", "B == 1'b0", "A", "does not follow A"),          # not sensitising
    ("B", "B == 1'b0", "A", "is not the condition"),          # sdf_cond of another state
    ("Q", "Q == 1'b1", "A", "not input pins"),
    ("A", "A == 1'b1", "A", "names the related pin"),
    ("B & !B", "(B == 1'b1) && (B == 1'b0)", "A", "never holds"),
    ("B", None, "A", "no sdf_cond"),
], ids=["good", "not_sensitising", "sdf_mismatch", "unknown_pin", "related_pin", "never", "no_sdf"])
def test_condition_problems(when, sdf, rp, expect):
    probs = condition_problems(when, sdf, "!(A & B)", ["A", "B"], rp, "negative_unate")
    if expect is None:
        assert probs == []
    else:
        assert any(expect in p for p in probs), probs


def test_aoi21_b1_states_sensitise_and_a_swapped_state_does_not():
    f, ins = "!((A1 & A2) | B1)", ["A1", "A2", "B1"]
    for w, sdf in (("!A1 & !A2", "(A1 == 1'b0) && (A2 == 1'b0)"),
                   ("!A1 & A2", "(A1 == 1'b0) && (A2 == 1'b1)"),
                   ("A1 & !A2", "(A1 == 1'b1) && (A2 == 1'b0)")):
        assert condition_problems(w, sdf, f, ins, "B1", "negative_unate") == []
    assert condition_problems("A1 & A2", "(A1 == 1'b1) && (A2 == 1'b1)", f, ins, "B1", "negative_unate")
    assert condition_problems("A2 & B1", "(A2 == 1'b1) && (B1 == 1'b1)", f, ins, "A1", "negative_unate")
    assert condition_problems("A2 & !B1", "(A2 == 1'b1) && (B1 == 1'b0)", f, ins, "A1", "positive_unate")


# ------------------------------------------------------------------ written and read back
@pytest.fixture
def written(tmp_path):
    lib = states_library()
    return lib, write_liberty(lib, tmp_path / "states.lib")


def _timings(path, cell, pin="Y"):
    g = parse_liberty(Path(path).read_text())
    c = [x for x in g.get_groups("cell") if x.args[0] == cell][0]
    return c.get_group("pin", pin).get_groups("timing")


def _vals(t, name):
    return np.array([[float(x) for x in r.value.split(",")] for r in t.get_group(name).get("values")])


def test_states_library_checks_clean(written):
    lib, path = written
    assert check_liberty(path, header=lib.header, corner=lib.corner) == []


def test_one_group_per_state_then_one_with_no_condition(written):
    _, path = written
    ts = _timings(path, "AOI21_ST")
    got = [(t["related_pin"].value, t["when"].value if "when" in t else None,
            t["sdf_cond"].value if "sdf_cond" in t else None) for t in ts]
    assert got == [
        ("A1", "A2 & !B1", "(A2 == 1'b1) && (B1 == 1'b0)"), ("A1", None, None),
        ("A2", "A1 & !B1", "(A1 == 1'b1) && (B1 == 1'b0)"), ("A2", None, None),
        ("B1", "!A1 & !A2", "(A1 == 1'b0) && (A2 == 1'b0)"),
        ("B1", "!A1 & A2", "(A1 == 1'b0) && (A2 == 1'b1)"),
        ("B1", "A1 & !A2", "(A1 == 1'b1) && (A2 == 1'b0)"), ("B1", None, None)]
    assert all(t["timing_sense"] == "negative_unate" for t in ts)


def test_written_group_with_no_condition_is_the_max_of_the_written_states(written):
    lib, path = written
    ts = _timings(path, "AOI21_ST")
    b1 = [t for t in ts if t["related_pin"].value == "B1"]
    states, plain = b1[:3], b1[3]
    src = [a for a in lib.cells[2].arcs if a.related_pin == "B1"]
    for t in TABLES:
        for g, a in zip(states, src):
            assert np.array_equal(_vals(g, t), a.tables[t])
        want = _max_by_hand([a.tables[t] for a in src])
        assert np.array_equal(_vals(plain, t), want), t
        assert not any(np.array_equal(want, a.tables[t]) for a in src), t


def test_read_back_returns_states_and_the_group_with_no_condition(written):
    lib, path = written
    back = read_library(path)
    inv, nand, aoi = back.cells
    assert [a.when for a in inv.arcs] == [None]
    assert [(a.related_pin, a.when) for a in nand.arcs] == [("A", "B"), ("A", None), ("B", "A"), ("B", None)]
    assert [a.sdf_cond for a in nand.arcs] == ["B == 1'b1", None, "A == 1'b1", None]
    states = [a for a in aoi.arcs if a.related_pin == "B1" and a.is_state]
    plain = [a for a in aoi.arcs if a.related_pin == "B1" and not a.is_state]
    assert len(states) == 3 and len(plain) == 1
    for t in TABLES:
        assert np.array_equal(plain[0].tables[t], _max_by_hand([a.tables[t] for a in states]))


def test_a_read_back_library_writes_the_same_text(written):
    lib, path = written
    back = read_library(path)
    back.header = replace(back.header, source=lib.header.source)
    assert liberty_text(back) == path.read_text()


def test_the_committed_sample_writes_again():
    """The std sample (every cell of its library, with their states; it declares its driver
    waveform) read back and
    written by this writer is the committed file, line for line; only the kit header's
    place, which the reader replaces by the file's own path, is taken from the file's
    comment.  The driver waveform's times are rebuilt from the written times (the
    shape's tau is read back through the slew thresholds), so those rows agree to
    1e-12 relative, not to the last digit; every other line is the same text."""
    text = SAMPLE.read_text()
    lib = read_library(SAMPLE)
    assert lib.driver is not None and any(a.when for c in lib.cells for a in c.arcs)
    src = re.search(r"kit header read from (.*?); no cell table", text).group(1)
    lib.header = replace(lib.header, source=src)
    again = liberty_text(lib).splitlines()
    orig = text.splitlines()
    assert len(again) == len(orig)
    in_driver = False
    n_rows = 0
    for a, b in zip(again, orig):
        if b.lstrip().startswith("normalized_driver_waveform ("):
            in_driver = True
        elif in_driver and b.strip() == "}":
            in_driver = False
        if in_driver and b.lstrip().startswith('"'):
            xa = [float(x) for x in a.strip().rstrip("\\ ,").strip('"').split(",")]
            xb = [float(x) for x in b.strip().rstrip("\\ ,").strip('"').split(",")]
            assert xa == pytest.approx(xb, rel=1e-12, abs=1e-15)
            n_rows += 1
        else:
            assert a == b
    assert n_rows == 2 * len(lib.driver.slews)


def test_a_library_without_a_driver_writes_exactly_what_it_wrote_before():
    """Backward compatibility: the sample's tables with no driver waveform and no
    states write the text the writer wrote before either feature (the file minus its
    driver groups and the pins' driver_waveform lines)."""
    text = SAMPLE.read_text()
    lib = read_library(SAMPLE)
    src = re.search(r"kit header read from (.*?); no cell table", text).group(1)
    lib.header = replace(lib.header, source=src)
    lib.driver = None
    plain = liberty_text(lib)
    assert "driver_waveform" not in plain and "normalized_driver_waveform" not in plain
    kept = [ln for ln in text.splitlines() if "driver_waveform_rise" not in ln
            and "driver_waveform_fall" not in ln]
    # the sample's lines outside the driver's template, comment and groups
    body = "\n".join(kept)
    start = body.index('  lu_table_template ("ed_driver_waveform_template")')
    end = body.index('  cell ("', start)
    body = body[:start] + body[end:]
    assert plain.rstrip("\n") == body.rstrip("\n")


def test_a_library_without_states_has_no_condition_words(tmp_path):
    text = liberty_text(inv_library())
    for word in ("when", "sdf_cond", "driver_waveform", "normalized_voltage", "no condition"):
        assert word not in text.split("*/", 1)[1], word


# ------------------------------------------------------------------ the writer refuses
def _refuse(cells, tmp_path, *expect):
    with pytest.raises(LibertyWriteError) as e:
        write_liberty(states_library(cells), tmp_path / "bad.lib")
    for x in expect:
        assert x in str(e.value), str(e.value)
    assert "\n" not in str(e.value)
    assert not (tmp_path / "bad.lib").exists()


def _b1(cell):
    return [a for a in cell.arcs if a.related_pin == "B1"]


@pytest.mark.parametrize("mutate, expect", [
    (lambda c: setattr(_b1(c)[1], "sense", "positive_unate"), "B1"),
    (lambda c: setattr(_b1(c)[2], "index_2", LOADS * 1.5), "index_2"),
    (lambda c: (setattr(_b1(c)[0], "when", "A1 & A2"),
                setattr(_b1(c)[0], "sdf_cond", "(A1 == 1'b1) && (A2 == 1'b1)")), "does not follow"),
    (lambda c: setattr(_b1(c)[0], "sdf_cond", "(A1 == 1'b1) && (A2 == 1'b0)"), "is not the condition"),
    (lambda c: setattr(_b1(c)[0], "sdf_cond", None), "given together"),
    (lambda c: setattr(_b1(c)[1], "when", "Q & A2"), "not input pins"),
    (lambda c: (setattr(_b1(c)[1], "when", "!A2 & !A1"),
                setattr(_b1(c)[1], "sdf_cond", "(A2 == 1'b0) && (A1 == 1'b0)")), "same condition"),
    (lambda c: c.arcs.append(replace(unconditional_arc(_b1(c)), tables={
        t: v * 0.999 for t, v in unconditional_arc(_b1(c)).tables.items()})), "not their largest"),
    (lambda c: c.arcs.append(replace(_b1(c)[0], when=None, sdf_cond=None)), "not their largest"),
], ids=["senses_differ", "indices_differ", "not_sensitising", "sdf_mismatch", "sdf_missing",
        "unknown_pin", "same_condition_twice", "plain_below_max", "plain_one_state_whole"])
def test_writer_refuses_bad_states(tmp_path, mutate, expect):
    cell = aoi21_cell()
    mutate(cell)
    _refuse([cell], tmp_path, "cell AOI21_ST", expect)


def test_writer_accepts_the_exact_max_given_beside_the_states(tmp_path):
    cell = aoi21_cell()
    cell.arcs.append(unconditional_arc(_b1(cell)))
    text = liberty_text(states_library([cell]))
    assert text == liberty_text(states_library([aoi21_cell()]))


# ------------------------------------------------------------------ the check on garbled files
def _garble_group(path, tmp_path, cell, rp, fn, name="g.lib"):
    """Apply fn to the text of the unconditional timing group of (cell, rp)."""
    text = path.read_text()
    start = text.index(f'cell ("{cell}")')
    pat = re.compile(r'      timing \(\) \{\n        related_pin : "' + rp +
                     r'";\n(?:(?!      timing \(\)).)*?\n      \}\n', re.S)
    groups = [m for m in pat.finditer(text, start) if "when :" not in m.group(0)]
    m = groups[0]
    out = tmp_path / name
    out.write_text(text[:m.start()] + fn(m.group(0)) + text[m.end():])
    return out


def _state_values(lib, cell, rp, k, t):
    c = [x for x in lib.cells if x.name == cell][0]
    return [a for a in c.arcs if a.related_pin == rp and a.is_state][k].tables[t]


def _put_values(group_text: str, t: str, v: np.ndarray) -> str:
    rows = ", \\\n".join('            "' + ", ".join(repr(float(x)) for x in r) + '"' for r in v)
    return re.sub(r"(        " + t + r' \("[^"]+"\) \{\n.*?values \( \\\n).*?( \\\n          \);)',
                  lambda m: m.group(1) + rows + m.group(2), group_text, count=1, flags=re.S)


@pytest.mark.parametrize("how", ["first_state_whole", "second_state_whole", "min"])
@pytest.mark.parametrize("t", TABLES)
def test_check_finds_a_group_with_no_condition_that_is_not_the_max(written, tmp_path, how, t):
    lib, path = written
    s = [_state_values(lib, "AOI21_ST", "B1", k, t) for k in range(3)]
    v = {"first_state_whole": s[0], "second_state_whole": s[1],
         "min": np.minimum.reduce(s)}[how]
    g = _garble_group(path, tmp_path, "AOI21_ST", "B1", lambda x: _put_values(x, t, v))
    probs = check_liberty(g)
    assert any(f"{t}[" in p and "not the largest over the states" in p for p in probs), probs


def test_check_needs_exactly_one_group_with_no_condition(written, tmp_path):
    _, path = written
    g0 = _garble_group(path, tmp_path, "NAND2_ST", "A", lambda x: "", "g0.lib")
    g2 = _garble_group(path, tmp_path, "NAND2_ST", "A", lambda x: x + x, "g2.lib")
    assert any("0 timing groups with no condition" in p for p in check_liberty(g0))
    assert any("2 timing groups with no condition" in p for p in check_liberty(g2))


@pytest.mark.parametrize("old, new, expect", [
    ('when : "B";', 'when : "Q";', "not input pins"),
    ('when : "B";', 'when : "!B";', "does not follow"),
    ("sdf_cond : \"B == 1'b1\";", "sdf_cond : \"B == 1'b0\";", "is not the condition"),
    ("sdf_cond : \"B == 1'b1\";", "", "has no sdf_cond"),
    ('when : "B";', "", "sdf_cond without when"),
    ('when : "!A1 & A2";', 'when : "!A2 & !A1";', "same condition"),
], ids=["unknown_pin", "not_sensitising", "sdf_mismatch", "sdf_missing", "when_missing", "duplicate"])
def test_check_finds_bad_conditions(written, tmp_path, old, new, expect):
    _, path = written
    text = path.read_text()
    assert old in text
    g = tmp_path / "g.lib"
    g.write_text(text.replace(old, new, 1))
    probs = check_liberty(g)
    assert any(expect in p for p in probs), probs


def test_check_finds_a_state_whose_condition_does_not_give_its_sense(written, tmp_path):
    """NAND2's A when B written positive_unate: under B = 1 the output follows A
    negatively, so the state is against its condition; and the group with no
    condition, negative_unate, is not the sense of its only state.  Nothing else of
    the file is reported."""
    _, path = written
    text = path.read_text()
    i = text.index('when : "B";')
    j = text.rindex("timing_sense : negative_unate", 0, i)
    g = tmp_path / "g.lib"
    g.write_text(text[:j] + "timing_sense : positive_unate" + text[j + len("timing_sense : negative_unate"):])
    probs = check_liberty(g)
    assert any("does not follow A as positive_unate" in p for p in probs), probs
    assert any("has timing_sense negative_unate, not positive_unate" in p for p in probs), probs
    assert probs and all(p.startswith("cell NAND2_ST pin Y related_pin A:") for p in probs), probs


# ------------------------------------------------------------------ the calculator
def test_find_arc_returns_the_group_with_no_condition_of_a_read_back_library(written):
    lib, path = written
    back = read_library(path)
    aoi = [c for c in back.cells if c.name == "AOI21_ST"][0]
    arc = find_arc(aoi, "B1", "Y")
    assert arc.when is None
    for t in TABLES:
        assert np.array_equal(arc.tables[t], _max_by_hand(
            [a.tables[t] for a in aoi.arcs if a.related_pin == "B1" and a.is_state]))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_find_arc_on_states_alone_makes_the_max_in_any_order(order):
    cell = aoi21_cell(order=order)
    arc = find_arc(cell, "B1", "Y")
    assert arc.when is None
    for t in TABLES:
        assert np.array_equal(arc.tables[t], _max_by_hand([a.tables[t] for a in _b1(cell)]))


def test_find_arc_refuses_two_groups_with_no_condition():
    cell = inv_cell()
    cell.arcs.append(cell.arcs[0])
    with pytest.raises(PathError, match="2 arcs"):
        find_arc(cell, "A", "Y")


def test_a_path_through_a_state_cell_is_timed_on_the_worst_state(written):
    lib, path = written
    back = read_library(path)
    aoi = [c for c in back.cells if c.name == "AOI21_ST"][0]
    states = [a for a in aoi.arcs if a.related_pin == "B1" and a.is_state]
    slew, load = 0.33, 0.0071   # off the grid, where the states cross
    (r,) = propagate(back, [Stage("U1", "AOI21_ST", "B1", "Y", (), load)], "rise", slew)
    per_state = [bilinear(a.index_1, a.index_2, a.tables["cell_fall"], slew, load) for a in states]
    assert r.out_edge == "fall"
    assert r.delay >= max(per_state) - 1e-15
    assert r.delay == bilinear(SLEWS, LOADS, _max_by_hand([a.tables["cell_fall"] for a in states]), slew, load)


# ------------------------------------------------------------------ OpenSTA
@pytest.mark.ngspice
def test_opensta_reads_the_states_library_without_a_word(written, tmp_path):
    lib, path = written
    assert sta.sta_read([path], work_dir=tmp_path) == [lib.name]


@pytest.mark.ngspice
def test_opensta_reads_a_two_state_nand2_library_without_a_word(tmp_path):
    lib = inv_library([nand2_cell("NAND2_2ST")], name="ed_synth_nand2_states")
    path = write_liberty(lib, tmp_path / "nand2.lib")
    assert check_liberty(path) == []
    assert sta.sta_read([path], work_dir=tmp_path) == [lib.name]
