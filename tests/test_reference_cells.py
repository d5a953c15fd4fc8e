"""The reference's own cell descriptions (no ngspice): each function against the
truth table its transistors give at switch level, the sensitising states found from
the function, the boolean-expression reader, and the deck lines.  One test compares
the reference's tables with the product's netlist files (the two are written apart;
this finds a drift between them, it does not feed either)."""
from __future__ import annotations

import re

import pytest

from elasticdelay.reference import (FLAVOURS, CellDescriptionError, RefCell, Transistor,
                                    check_cell, get_cell, reference_cells, sense_of,
                                    sensitising_states, switch_level, when_of)
from elasticdelay.reference.cells import GROUND, NWELL, POWER, PWELL
from elasticdelay.reference.decks import transistor_lines
from elasticdelay.reference.logic import LogicError, assignments, parse, truth_set

ALL = ("INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1")


def test_the_reference_describes_every_cell_of_the_library():
    assert reference_cells() == list(ALL)
    assert FLAVOURS["std"] == ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


@pytest.mark.parametrize("name", ALL)
def test_function_equals_the_switch_level_truth_table(name):
    c = get_cell(name)
    check_cell(c)
    table = {tuple(a.values()): switch_level(c, a) for a in assignments(c.inputs)}
    want = {
        "INV_X1": lambda a: 1 - a[0], "INV_X4": lambda a: 1 - a[0],
        "NAND2_X1": lambda a: 1 - (a[0] & a[1]), "NOR2_X1": lambda a: 1 - (a[0] | a[1]),
        "AOI21_X1": lambda a: 1 - ((a[0] & a[1]) | a[2]),
    }[name]
    assert table == {k: want(k) for k in table}


STATES = {
    ("INV_X1", "A"): [{}], ("INV_X4", "A"): [{}],
    ("NAND2_X1", "A"): [{"B": 1}], ("NAND2_X1", "B"): [{"A": 1}],
    ("NOR2_X1", "A"): [{"B": 0}], ("NOR2_X1", "B"): [{"A": 0}],
    ("AOI21_X1", "A1"): [{"A2": 1, "B1": 0}], ("AOI21_X1", "A2"): [{"A1": 1, "B1": 0}],
    ("AOI21_X1", "B1"): [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}],
}


@pytest.mark.parametrize("cell,pin", list(STATES))
def test_sensitising_states_of_every_pin(cell, pin):
    states = sensitising_states(cell, pin)
    assert states == STATES[(cell, pin)]
    assert [list(s) for s in states] == [[q for q in get_cell(cell).inputs if q != pin]] * len(states)
    for s in states:
        assert sense_of(cell, pin, s) == "negative_unate"
    assert [when_of(s) for s in states] == (
        [None] if states == [{}] else [" & ".join(q if v else f"!{q}" for q, v in s.items())
                                       for s in states])
    assert when_of({"A2": 1, "B1": 0}) == "A2 & !B1"


def test_states_and_conditions_agree_with_the_products_arcs():
    """The reference finds its states from its own function; the product lists them by
    hand (elasticdelay.cells).  They must be the same, in the same order."""
    from elasticdelay.cells import CELLS as PRODUCT
    for name in ALL:
        arcs = PRODUCT[name].arcs
        mine = [(pin, st) for pin in get_cell(name).inputs for st in sensitising_states(name, pin)]
        theirs = [(a.related_pin, a.state) for a in arcs]
        assert mine == theirs, name
        assert [when_of(st) for _p, st in mine] == [a.when or None for a in arcs]


def test_a_positive_unate_and_a_non_sensitising_state():
    buf = RefCell("BUF", ("A",), "Y", "A", (
        Transistor("MN1", "n", "A", GROUND, PWELL, "n", 0.65, 0.15),
        Transistor("MP1", "n", "A", POWER, NWELL, "p", 1.0, 0.15),
        Transistor("MN2", "Y", "n", GROUND, PWELL, "n", 0.65, 0.15),
        Transistor("MP2", "Y", "n", POWER, NWELL, "p", 1.0, 0.15)))
    assert sense_of(buf, "A", {}) == "positive_unate"
    with pytest.raises(CellDescriptionError):
        sense_of("NAND2_X1", "A", {"B": 0})
    with pytest.raises(CellDescriptionError, match="gate n"):
        check_cell(buf)               # a gate on an internal node is beyond switch level here


def _broken(name, **change):
    c = get_cell(name)
    ts = []
    for t in c.transistors:
        kw = change.get(t.name)
        ts.append(Transistor(**{**t.__dict__, **kw}) if kw else t)
    return RefCell(c.name, c.inputs, c.output, c.function, tuple(ts))


def test_a_topology_that_disagrees_with_the_function_is_refused():
    # NAND2 with the B pfet moved in series behind A's: a NOR-like pull-up
    with pytest.raises(CellDescriptionError, match="floats|gives"):
        check_cell(_broken("NAND2_X1", MPB={"source": "Y", "drain": "q"}))
    # NOR2's pull-up pfets made parallel: then the output fights at A=0, B=1
    with pytest.raises(CellDescriptionError, match="both rails"):
        check_cell(_broken("NOR2_X1", MPB={"source": POWER}))
    # AOI21 with the A2 nfet's gate on B1: the function misses A1&A2
    with pytest.raises(CellDescriptionError):
        check_cell(_broken("AOI21_X1", MNA2={"gate": "B1"}))
    # a wrong bulk
    with pytest.raises(CellDescriptionError, match="bulk"):
        check_cell(_broken("INV_X1", MN={"bulk": NWELL}))
    with pytest.raises(CellDescriptionError):
        Transistor("M", "Y", "A", GROUND, PWELL, "q", 1.0, 0.15)


#: the sizes the cell files state (the project's), W and L in um, by device name
SIZES = {
    "INV_X1": {"MN": (0.65, 0.15), "MP": (1.0, 0.15)},
    "INV_X4": {"MN": (2.6, 0.15), "MP": (4.0, 0.15)},
    "NAND2_X1": {"MNA": (1.05, 0.15), "MNB": (1.05, 0.15), "MPA": (1.2, 0.15), "MPB": (1.2, 0.15)},
    "NOR2_X1": {"MPA": (2.5, 0.15), "MPB": (2.5, 0.15), "MNA": (0.9, 0.15), "MNB": (0.9, 0.15)},
    "AOI21_X1": {"MNA1": (1.5, 0.15), "MNA2": (1.5, 0.15), "MNB1": (0.75, 0.15),
                 "MPA1": (3.4, 0.15), "MPA2": (3.4, 0.15), "MPB1": (2.8, 0.15)},
}


@pytest.mark.parametrize("name", ALL)
def test_sizes_are_the_projects(name):
    assert {t.name: (t.w, t.l) for t in get_cell(name).transistors} == SIZES[name]


@pytest.mark.parametrize("name", ALL)
def test_the_reference_and_the_products_netlist_describe_the_same_transistors(name):
    from elasticdelay.cells import CELLS as PRODUCT
    text = PRODUCT[name].netlist_path().read_text()
    theirs = set()
    for line in text.splitlines():
        m = re.match(r"X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\$\{(nfet|pfet)\}\s+w=(\S+)\s+l=(\S+)", line)
        if m:
            dev, d, g, s, b, kind, w, l = m.groups()
            node = lambda x: re.sub(r"^n_", "", x)  # noqa: E731  product's internal node names
            theirs.add((dev, node(d), node(g), node(s), node(b), kind[0], float(w), float(l)))
    mine = {(t.name, t.drain, t.gate, t.source, t.bulk, t.kind, t.w, t.l)
            for t in get_cell(name).transistors}
    assert mine == theirs


def test_deck_lines_put_every_node_where_it_belongs():
    lines = transistor_lines(get_cell("AOI21_X1"), "std",
                             {"B1": "in", "Y": "out", "A1": "vdd", "A2": "0"})
    assert lines == [
        "XMNA1 out vdd i_x 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15",
        "XMNA2 i_x 0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15",
        "XMNB1 out in 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15",
        "XMPA1 i_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15",
        "XMPA2 i_p 0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15",
        "XMPB1 out in i_p vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15",
    ]
    with pytest.raises(ValueError, match="A2"):
        transistor_lines(get_cell("AOI21_X1"), "std", {"B1": "in", "Y": "out", "A1": "vdd"})
    with pytest.raises(KeyError, match="nokit_flavour"):
        transistor_lines(get_cell("INV_X1"), "nokit_flavour", {"A": "in", "Y": "out"})


def test_unknown_cell_pin_and_state_are_refused():
    from elasticdelay.reference import measure_cell
    with pytest.raises(KeyError):
        get_cell("XOR2_X1")
    with pytest.raises(KeyError):
        sensitising_states("NAND2_X1", "C")
    th = None
    with pytest.raises(ValueError, match="3 sensitising states"):
        measure_cell("AOI21_X1", [], th, related_pin="B1")
    with pytest.raises(ValueError, match="not a sensitising state"):
        measure_cell("AOI21_X1", [], th, related_pin="B1", state={"A1": 1, "A2": 1})
    with pytest.raises(ValueError, match="not a sensitising state"):
        measure_cell("NAND2_X1", [], th, related_pin="A", state={"B": 1, "A": 1})


# ------------------------------------------------------------------ expressions
@pytest.mark.parametrize("text,fn", [
    ("!A", lambda a, b, c: 1 - a),
    ("A'", lambda a, b, c: 1 - a),
    ("A & B | C", lambda a, b, c: (a & b) | c),
    ("A | B & C", lambda a, b, c: a | (b & c)),
    ("A B + C", lambda a, b, c: (a & b) | c),
    ("A * !B", lambda a, b, c: a & (1 - b)),
    ("(A + B)' C", lambda a, b, c: (1 - (a | b)) & c),
    ("A ^ B & C", lambda a, b, c: (a ^ b) & c),
    ("!((A & B) | C)", lambda a, b, c: 1 - ((a & b) | c)),
    ("1 & A", lambda a, b, c: a),
    ("A | 0", lambda a, b, c: a),
    ("!!A", lambda a, b, c: a),
])
def test_expressions_evaluate_as_liberty_reads_them(text, fn):
    e = parse(text)
    for a in assignments("ABC"):
        assert e(a) == fn(a["A"], a["B"], a["C"]), (text, a)


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A | B)", "A $ B", "& A", "A !", 3])
def test_malformed_expressions_raise(text):
    with pytest.raises(LogicError):
        parse(text)


def test_truth_sets_compare_conditions_as_functions():
    names = ("A1", "A2", "B1")
    assert truth_set("A2 & !B1", names) == truth_set("!B1 * A2", names) == \
        truth_set("!(B1 | !A2)", names) == {(0, 1, 0), (1, 1, 0)}
    assert truth_set("A2", names) != truth_set("A2 & !B1", names)
    with pytest.raises(LogicError, match="Q"):
        truth_set("A2 & Q", names)
    with pytest.raises(LogicError):
        parse("A")({"A": 2})
