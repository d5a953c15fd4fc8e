"""MUX2's select in the Liberty: arc-states that differ in timing_sense, and a group
with no condition that is non_unate.

MUX2_X1 (Y = S ? A1 : A0) has two states per related pin (elasticdelay.cells): A0
and A1 positive unate in both; S positive unate with A0 = 0, A1 = 1 and negative
unate with A0 = 1, A1 = 0.  Each state is written with its own timing_sense; the
group with no condition of S is non_unate and holds, table by table (each table one
output edge), entry by entry the largest value over both states; those of A0 and A1
are positive_unate.

The tables are synthetic (formulas in slew and load, test_liberty_writer); the two
states of each pin cross (test_liberty_states._crossing), so that the largest value
comes from one state at some entries and from the other at others, and every entry
of one state differs from the other's: a min for the max, or one state's table
taken whole, gives other values.  The conditions and senses are the cell's own
(MUX2_X1.arcs).  Each fault is planted in one group of a file the writer wrote (or
in one arc given to the writer), the rest left as written, and the check must name
that group's related pin and no other.
"""
from __future__ import annotations

import re
from dataclasses import replace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from elasticdelay import sta
from elasticdelay.cells import MUX2_X1
from elasticdelay.liberty.check import check_liberty
from elasticdelay.liberty.reader import read_library
from elasticdelay.liberty.tables import TABLES, CellTables, PinCap, unconditional_arc
from elasticdelay.liberty.writer import LibertyWriteError, liberty_text, write_liberty

from test_liberty_states import _crossing, _max_by_hand, _put_values, state
from test_liberty_writer import CORNER, LOADS, inv_library

CELL = "MUX2_ST"
FUNC = MUX2_X1.functions["Y"]
#: the cell's states as the brief and the cell give them: (related pin, when, sense)
STATES = [
    ("A0", "!A1 & !S", "positive_unate"), ("A0", "A1 & !S", "positive_unate"),
    ("A1", "!A0 & S", "positive_unate"), ("A1", "A0 & S", "positive_unate"),
    ("S", "!A0 & A1", "positive_unate"), ("S", "A0 & !A1", "negative_unate"),
]
#: the sense of each related pin's group with no condition
PLAIN_SENSE = {"A0": "positive_unate", "A1": "positive_unate", "S": "non_unate"}
FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
#: each pin's two crossing states: (k1, k2, shift) of _crossing
CROSS = {"A0": (1.2, 1.1, 0.12), "A1": (1.25, 1.15, 0.1), "S": (1.6, 1.5, 0.14)}


def state_tables() -> list[dict]:
    """The tables of each of MUX2_X1's arcs, in its order."""
    out, seen = [], {}
    for a in MUX2_X1.arcs:
        pair = _crossing(*CROSS[a.related_pin])
        k = seen.get(a.related_pin, 0)
        seen[a.related_pin] = k + 1
        out.append(pair[k])
    return out


def mux2_cell(s_order=(0, 1), drop=()) -> CellTables:
    """The MUX2 with MUX2_X1's conditions and senses; S's two states in `s_order`;
    the states of MUX2_X1.arcs at the indices in `drop` left out."""
    arcs = [state(a.related_pin, a.when, a.sdf_cond, t, sense=a.sense)
            for k, (a, t) in enumerate(zip(MUX2_X1.arcs, state_tables())) if k not in drop]
    s = [a for a in arcs if a.related_pin == "S"]
    if len(s) == 2:
        arcs = [a for a in arcs if a.related_pin != "S"] + [s[k] for k in s_order]
    caps = {"A0": PinCap(0.00211, 0.00204), "A1": PinCap(0.00213, 0.00219),
            "S": PinCap(0.00432, 0.00417)}
    return CellTables(CELL, {"Y": FUNC}, caps, arcs, max_capacitance={"Y": float(LOADS[-1])})


def mux2_library(cell=None):
    return inv_library([cell if cell is not None else mux2_cell()], name="ed_synth_mux2")


def _pin(cell, rp):
    return [a for a in cell.arcs if a.related_pin == rp]


@pytest.fixture
def written(tmp_path):
    lib = mux2_library()
    return lib, write_liberty(lib, tmp_path / "mux2.lib")


# ------------------------------------------------------------------ text helpers
_GROUP = re.compile(r"      timing \(\) \{\n(?:(?!      timing \(\)).)*?\n      \}\n", re.S)


def _groups(text: str) -> list:
    """(start, end, related_pin, when or None, timing_sense) of each timing group."""
    out = []
    for m in _GROUP.finditer(text):
        g = m.group(0)
        w = re.search(r'        when : "([^"]*)";', g)
        out.append((m.start(), m.end(), re.search(r'related_pin : "([^"]+)"', g).group(1),
                    w.group(1) if w else None, re.search(r"timing_sense : (\w+);", g).group(1)))
    return out


def _garble(path, tmp_path, rp, when, fn, name="g.lib"):
    """The written file with fn applied to the text of the group (rp, when) alone."""
    text = path.read_text()
    (g,) = [x for x in _groups(text) if x[2] == rp and x[3] == when]
    out = tmp_path / name
    out.write_text(text[:g[0]] + fn(text[g[0]:g[1]]) + text[g[1]:])
    return out


def _only_pin(probs, rp):
    """Every problem is of related pin rp (and there is at least one): named by the
    pin's groups together ("related_pin rp:") or by one of its groups ("timing #k
    (related_pin rp)")."""
    assert probs, "no problem found"
    where = re.compile(rf"cell {CELL} pin Y (related_pin {rp}:|timing #\d+ \(related_pin {rp}\))")
    assert all(where.match(p) for p in probs), probs


def _refuse(cell, tmp_path, *expect):
    with pytest.raises(LibertyWriteError) as e:
        write_liberty(mux2_library(cell), tmp_path / "bad.lib")
    for x in expect:
        assert x in str(e.value), str(e.value)
    assert not (tmp_path / "bad.lib").exists()


# ------------------------------------------------------------------ the inputs
def test_the_cell_states_are_the_briefs():
    assert FUNC == "(A0 & !S) | (A1 & S)"
    assert [(a.related_pin, a.when, a.sense) for a in MUX2_X1.arcs] == STATES
    assert [a.sdf_cond for a in MUX2_X1.arcs if a.related_pin == "S"] == [
        "A0 == 1'b0 && A1 == 1'b1", "A0 == 1'b1 && A1 == 1'b0"]


def test_each_pins_states_differ_at_every_entry_and_cross():
    """For every pin and table, the two states differ at every entry and each is the
    larger somewhere; every value within a table differs; swapping one state's
    cell_rise and cell_fall changes the pin's entry-wise max (the swap test below
    relies on it)."""
    cell = mux2_cell()
    for rp in ("A0", "A1", "S"):
        s1, s2 = _pin(cell, rp)
        for t in TABLES:
            assert np.all(s1.tables[t] != s2.tables[t]), (rp, t)
            assert np.any(s1.tables[t] > s2.tables[t]) and np.any(s2.tables[t] > s1.tables[t]), (rp, t)
            for a in (s1, s2):
                assert len(np.unique(a.tables[t])) == a.tables[t].size
        for k in (0, 1):
            a, b = (s1, s2) if k == 0 else (s2, s1)
            sw = {**a.tables, "cell_rise": a.tables["cell_fall"], "cell_fall": a.tables["cell_rise"]}
            assert any(not np.array_equal(np.maximum(sw[t], b.tables[t]),
                                          np.maximum(a.tables[t], b.tables[t])) for t in TABLES)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["positive_first", "negative_first"])
def test_unconditional_arc_of_s_is_non_unate_and_the_max_in_both_orders(order):
    cell = mux2_cell(order)
    s = _pin(cell, "S")
    assert [a.sense for a in s] == [["positive_unate", "negative_unate"][k] for k in order]
    u = unconditional_arc(s)
    assert u.sense == "non_unate" and u.when is None and u.sdf_cond is None
    for t in TABLES:
        want = _max_by_hand([a.tables[t] for a in s])
        assert np.array_equal(u.tables[t], want), t
        assert not any(np.array_equal(want, a.tables[t]) for a in s), t


@pytest.mark.parametrize("rp", ["A0", "A1"])
def test_unconditional_arc_of_a_data_input_keeps_the_common_sense(rp):
    u = unconditional_arc(_pin(mux2_cell(), rp))
    assert u.sense == "positive_unate"
    u = unconditional_arc([replace(a, sense="negative_unate") for a in _pin(mux2_cell(), rp)])
    assert u.sense == "negative_unate"


# ------------------------------------------------------------------ written, checked, read back
def test_the_mux2_library_checks_clean(written):
    lib, path = written
    assert check_liberty(path, header=lib.header, corner=CORNER) == []


def test_each_state_has_its_own_sense_and_s_has_a_non_unate_group(written):
    _, path = written
    text = path.read_text()
    got = [(rp, w, sense) for _s, _e, rp, w, sense in _groups(text)]
    want = []
    for rp in ("A0", "A1", "S"):
        want += [(r, w, s) for r, w, s in STATES if r == rp] + [(rp, None, PLAIN_SENSE[rp])]
    assert got == want
    assert "states of S above; non_unate, since the states' timing_sense differ */" in text
    assert "states of A0 above */" in text and "states of A1 above */" in text


@pytest.mark.parametrize("rp", ["A0", "A1", "S"])
def test_the_group_with_no_condition_is_the_max_for_each_output_edge(written, rp):
    lib, path = written
    (c,) = parse_liberty(path.read_text()).get_groups("cell")
    ts = [t for t in c.get_group("pin", "Y").get_groups("timing") if t["related_pin"].value == rp]
    plain = [t for t in ts if "when" not in t]
    assert len(ts) == 3 and len(plain) == 1
    assert plain[0]["timing_sense"] == PLAIN_SENSE[rp]
    src = _pin(lib.cells[0], rp)
    for t in TABLES:
        v = np.array([[float(x) for x in r.value.split(",")] for r in plain[0].get_group(t).get("values")])
        want = _max_by_hand([a.tables[t] for a in src])
        assert np.array_equal(v, want), t
        # from each state at some entries: neither state's table whole, nor the min
        assert not any(np.array_equal(v, a.tables[t]) for a in src), t
        assert np.any(v > np.minimum(*(a.tables[t] for a in src))), t


def test_s_states_in_either_order_write_the_same_max(tmp_path):
    texts = [liberty_text(mux2_library(mux2_cell(o))) for o in [(0, 1), (1, 0)]]
    plains = []
    for text in texts:
        (g,) = [x for x in _groups(text) if x[2] == "S" and x[3] is None]
        plains.append(text[g[0]:g[1]])
        assert "timing_sense : non_unate;" in plains[-1]
    assert plains[0] == plains[1]
    s = _pin(mux2_cell(), "S")
    (c,) = parse_liberty(texts[1]).get_groups("cell")
    (u,) = [t for t in c.get_group("pin", "Y").get_groups("timing")
            if t["related_pin"].value == "S" and "when" not in t]
    for t in TABLES:
        v = np.array([[float(x) for x in r.value.split(",")] for r in u.get_group(t).get("values")])
        assert np.array_equal(v, _max_by_hand([a.tables[t] for a in s])), t


def test_read_back_holds_the_same_values_and_senses(written):
    lib, path = written
    back = read_library(path)
    (cell,) = back.cells
    assert cell.functions == {"Y": FUNC}
    src = mux2_cell()
    want = []
    for rp in ("A0", "A1", "S"):
        want += _pin(src, rp) + [unconditional_arc(_pin(src, rp))]
    assert len(cell.arcs) == len(want) == 9
    for a, b in zip(cell.arcs, want):
        assert (a.related_pin, a.pin, a.sense, a.when, a.sdf_cond, a.timing_type) == \
            (b.related_pin, b.pin, b.sense, b.when, b.sdf_cond, b.timing_type)
        assert np.array_equal(a.index_1, b.index_1) and np.array_equal(a.index_2, b.index_2)
        for t in TABLES:
            assert np.array_equal(a.tables[t], b.tables[t]), (a.name, t)
    assert [a.sense for a in cell.arcs if a.related_pin == "S"] == [
        "positive_unate", "negative_unate", "non_unate"]


def test_the_read_back_library_writes_the_same_text(written):
    """The writer takes the read-back non_unate group beside S's states (it is
    exactly their unconditional arc) and writes the file again, line for line."""
    lib, path = written
    back = read_library(path)
    back.header = replace(back.header, source=lib.header.source)
    assert liberty_text(back) == path.read_text()


# ------------------------------------------------------------------ a state's sense
@pytest.mark.parametrize("k", range(6), ids=[f"{r}_{w.replace(' ', '')}" for r, w, _ in STATES])
def test_a_states_sense_written_the_other_way_is_caught(written, tmp_path, k):
    """One state's timing_sense flipped in the file (positive for the negative S
    state, negative for any positive one): the state is against its condition, and
    the group with no condition no longer matches the states' senses.  Only that
    pin is reported."""
    _, path = written
    rp, when, sense = STATES[k]
    g = _garble(path, tmp_path, rp, when,
                lambda x: x.replace(f"timing_sense : {sense};", f"timing_sense : {FLIP[sense]};"))
    probs = check_liberty(g)
    assert any(f"when {when!r} allows" in p and f"does not follow {rp} as {FLIP[sense]}" in p
               for p in probs), probs
    assert any("the group with no condition has timing_sense" in p for p in probs), probs
    _only_pin(probs, rp)


@pytest.mark.parametrize("k", range(6), ids=[f"{r}_{w.replace(' ', '')}" for r, w, _ in STATES])
def test_the_writer_refuses_a_states_sense_the_other_way(tmp_path, k):
    cell = mux2_cell()
    rp, when, sense = STATES[k]
    (a,) = [a for a in cell.arcs if a.related_pin == rp and a.when == when]
    a.sense = FLIP[sense]
    _refuse(cell, tmp_path, f"arc {rp}->Y when {when}", f"does not follow {rp} as {FLIP[sense]}")


# ------------------------------------------------------------------ the group with no condition's sense
@pytest.mark.parametrize("rp, bad", [("S", "positive_unate"), ("S", "negative_unate"),
                                     ("A0", "non_unate"), ("A1", "negative_unate")])
def test_a_group_with_no_condition_of_the_wrong_sense_is_caught(written, tmp_path, rp, bad):
    """Both terms of the verdict fail here: against the function's unateness and
    against the states' senses.  Only that pin is reported."""
    _, path = written
    g = _garble(path, tmp_path, rp, None,
                lambda x: x.replace(f"timing_sense : {PLAIN_SENSE[rp]};", f"timing_sense : {bad};"))
    probs = check_liberty(g)
    assert any(f"timing_sense {bad} contradicts the function, which is {PLAIN_SENSE[rp]} in {rp}" in p
               for p in probs), probs
    assert any(f"the group with no condition has timing_sense {bad}, not {PLAIN_SENSE[rp]}" in p
               for p in probs), probs
    _only_pin(probs, rp)


@pytest.mark.parametrize("bad", ["positive_unate", "negative_unate"])
def test_the_writer_refuses_a_given_s_group_that_is_not_non_unate(tmp_path, bad):
    cell = mux2_cell()
    cell.arcs.append(replace(unconditional_arc(_pin(cell, "S")), sense=bad))
    _refuse(cell, tmp_path, "arc S->Y", f"timing_sense {bad}, not non_unate")


def test_the_writer_takes_the_exact_non_unate_group_given_beside_the_states():
    cell = mux2_cell()
    cell.arcs.append(unconditional_arc(_pin(cell, "S")))
    assert liberty_text(mux2_library(cell)) == liberty_text(mux2_library())


@pytest.fixture
def one_s_state(tmp_path):
    """The MUX2 with S's negative state left out, as the writer writes it: S's group
    with no condition is then the positive state's sense and values."""
    cell = mux2_cell(drop=(5,))
    lib = mux2_library(cell)
    return write_liberty(lib, tmp_path / "one_s.lib")


def test_one_s_state_follows_its_state_but_not_the_function(one_s_state):
    """The function term alone: the group with no condition agrees with its only
    state (positive_unate) but the function is non_unate in S."""
    probs = check_liberty(one_s_state)
    assert any("timing_sense positive_unate contradicts the function, which is non_unate in S" in p
               for p in probs), probs
    assert not any("the group with no condition has timing_sense" in p for p in probs), probs
    _only_pin(probs, "S")


def test_one_s_state_with_a_non_unate_group_follows_the_function_but_not_its_state(one_s_state, tmp_path):
    """The states term alone: non_unate is the function's unateness in S, but the
    only state is positive_unate."""
    g = _garble(one_s_state, tmp_path, "S", None,
                lambda x: x.replace("timing_sense : positive_unate;", "timing_sense : non_unate;"))
    probs = check_liberty(g)
    assert any("the group with no condition has timing_sense non_unate, not positive_unate: "
               "every state is positive_unate" in p for p in probs), probs
    assert not any("contradicts the function" in p for p in probs), probs
    _only_pin(probs, "S")


# ------------------------------------------------------------------ min for max
def _entry_where(lib, rp, t, larger: int):
    """(i, j) of the first entry where state `larger` of rp holds the max."""
    s = [a.tables[t] for a in _pin(lib.cells[0], rp)]
    i, j = (int(x) for x in np.argwhere(s[larger] > s[1 - larger])[0])
    return i, j, s


@pytest.mark.parametrize("larger", [0, 1], ids=["max_from_positive_state", "max_from_negative_state"])
@pytest.mark.parametrize("t", TABLES)
def test_the_min_at_one_entry_of_the_s_group_is_caught(written, tmp_path, t, larger):
    """S's group with no condition holds the smaller value at one entry (the other
    48 entries and tables as written): that entry and only it is reported."""
    lib, path = written
    i, j, s = _entry_where(lib, "S", t, larger)
    v = np.maximum(*s)
    v[i, j] = min(s[0][i, j], s[1][i, j])
    g = _garble(path, tmp_path, "S", None, lambda x: _put_values(x, t, v))
    probs = check_liberty(g)
    assert probs == [f"cell {CELL} pin Y related_pin S: {t}[{i}][{j}] of the group with no "
                     f"condition is {v[i, j]}, not the largest over the states, "
                     f"{max(s[0][i, j], s[1][i, j])}"], probs


@pytest.mark.parametrize("t", TABLES)
def test_the_writer_refuses_a_given_s_group_with_the_min_at_one_entry(tmp_path, t):
    cell = mux2_cell()
    u = unconditional_arc(_pin(cell, "S"))
    s = [a.tables[t] for a in _pin(cell, "S")]
    i, j = (int(x) for x in np.argwhere(s[0] > s[1])[0])
    u.tables[t] = u.tables[t].copy()
    u.tables[t][i, j] = s[1][i, j]
    cell.arcs.append(u)
    _refuse(cell, tmp_path, "arc S->Y", "not their largest value entry by entry")


# ------------------------------------------------------------------ when naming the wrong pins
WRONG_WHENS = [
    # (related pin, its state's when, when written instead, sdf_cond written instead or None
    #  to keep it, expected message)
    ("S", "!A0 & A1", "!A0 & S", None, "names the related pin S"),
    ("A0", "!A1 & !S", "!A1 & !Y", None, "not input pins"),
    ("S", "!A0 & A1", "A0 & !A1", "A0 == 1'b1 && A1 == 1'b0", "does not follow S as positive_unate"),
    ("A1", "A0 & S", "A0 & !S", "A0 == 1'b1 && S == 1'b0", "does not follow A1 as positive_unate"),
    ("A0", "A1 & !S", "A1 & !S", "A1 == 1'b1 && S == 1'b1", "is not the condition"),
]
WRONG_IDS = ["S_names_S", "A0_names_Y", "S_other_states_pins", "A1_S_held_low", "A0_sdf_wrong"]


@pytest.mark.parametrize("rp, when, new, sdf, expect", WRONG_WHENS, ids=WRONG_IDS)
def test_a_when_naming_the_wrong_pins_is_caught(written, tmp_path, rp, when, new, sdf, expect):
    _, path = written

    def fn(x):
        x = x.replace(f'when : "{when}";', f'when : "{new}";')
        return x if sdf is None else re.sub(r'sdf_cond : "[^"]*";', f'sdf_cond : "{sdf}";', x)
    g = _garble(path, tmp_path, rp, when, fn)
    probs = check_liberty(g)
    assert any(expect in p for p in probs), probs
    _only_pin(probs, rp)


@pytest.mark.parametrize("rp, when, new, sdf, expect", WRONG_WHENS, ids=WRONG_IDS)
def test_the_writer_refuses_a_when_naming_the_wrong_pins(tmp_path, rp, when, new, sdf, expect):
    cell = mux2_cell()
    (a,) = [a for a in cell.arcs if a.related_pin == rp and a.when == when]
    a.when = new
    if sdf is not None:
        a.sdf_cond = sdf
    _refuse(cell, tmp_path, f"arc {rp}->Y", expect)


# ------------------------------------------------------------------ rise and fall swapped
@pytest.mark.parametrize("k", range(6), ids=[f"{r}_{w.replace(' ', '')}" for r, w, _ in STATES])
def test_a_state_with_cell_rise_and_cell_fall_swapped_is_caught(written, tmp_path, k):
    """One state's cell_rise and cell_fall swapped in the file, every other group as
    written: the group with no condition is no longer the entry-wise max of the
    states' cell_rise or cell_fall.  The writer derives that group from the states it
    is given, so a swap there is written consistently; this is the parse-back's
    catch."""
    lib, path = written
    rp, when, _ = STATES[k]
    (a,) = [a for a in lib.cells[0].arcs if a.related_pin == rp and a.when == when]
    g = _garble(path, tmp_path, rp, when, lambda x: _put_values(
        _put_values(x, "cell_rise", a.tables["cell_fall"]), "cell_fall", a.tables["cell_rise"]))
    probs = check_liberty(g)
    assert any(re.search(r": cell_(rise|fall)\[\d+\]\[\d+\] of the group with no condition", p)
               for p in probs), probs
    _only_pin(probs, rp)


# ------------------------------------------------------------------ OpenSTA
@pytest.mark.ngspice
def test_opensta_reads_the_mux2_library_without_a_word(written, tmp_path):
    lib, path = written
    assert check_liberty(path) == []
    assert sta.sta_read([path], work_dir=tmp_path) == [lib.name]
