"""The reference's own cell descriptions (no ngspice): each function against the
truth table its transistors give at switch level, the sensitising states found from
the function, each flavour's devices and sizes, the boolean-expression reader, and the
deck lines.  Two tests compare the reference's tables with the product's netlist
files, as written and as rendered in every flavour (the two are written apart; this
finds a drift between them, it does not feed either)."""
from __future__ import annotations

import re

import pytest

from elasticdelay.reference import (FLAVOURS, CellDescriptionError, RefCell, Transistor,
                                    check_cell, get_cell, reference_cells, sense_of,
                                    sensitising_states, switch_level, when_of)
from elasticdelay.reference.cells import (GROUND, LVT_PFET_FACTOR, NWELL, POWER, PWELL,
                                          flavour_cell)
from elasticdelay.reference.decks import transistor_lines
from elasticdelay.reference.logic import LogicError, assignments, parse, truth_set

ALL = ("INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1")


def test_the_reference_describes_every_cell_of_the_library():
    # the 1.8 V cells, then the g5v0d10v5 inverter (reference.cells_5v0)
    assert reference_cells() == list(ALL) + ["INV_X1_5V0"]
    assert FLAVOURS == {
        "std": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"),
        "lvt": ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
        "hvt": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"),
        "g5v0d10v5": ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
    }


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
def test_each_flavours_sizes(name):
    """std and hvt: the table's sizes.  lvt: every pfet at L = 0.35 um (pfet_01v8_lvt's
    shortest binned length) and LVT_PFET_FACTOR times its std width, rounded to 0.01 um;
    nfets as in std.  Sizing twice changes nothing; the function is the same."""
    std = get_cell(name)
    assert flavour_cell(name, "std") == std and flavour_cell(name, "hvt") == std
    lvt = flavour_cell(name, "lvt")
    assert flavour_cell(lvt, "lvt") == lvt
    assert (lvt.name, lvt.inputs, lvt.output, lvt.function) == (std.name, std.inputs,
                                                                 std.output, std.function)
    check_cell(lvt)
    for a, b in zip(std.transistors, lvt.transistors):
        assert (a.name, a.drain, a.gate, a.source, a.bulk, a.kind) == \
            (b.name, b.drain, b.gate, b.source, b.bulk, b.kind)
        if a.kind == "n":
            assert (b.w, b.l) == (a.w, a.l)
        else:
            assert b.l == 0.35
            assert b.w == pytest.approx(round(a.w * LVT_PFET_FACTOR, 2), abs=1e-9)
    with pytest.raises(KeyError, match="nokit_flavour"):
        flavour_cell(name, "nokit_flavour")


def test_a_flavour_table_that_misses_a_pfet_is_refused(monkeypatch):
    import elasticdelay.reference.cells as rc
    sizes = {k: dict(v) for k, v in rc.PFET_SIZES["lvt"].items()}
    del sizes["NAND2_X1"]["MPB"]
    monkeypatch.setitem(rc.PFET_SIZES, "lvt", sizes)
    with pytest.raises(CellDescriptionError, match="MPB"):
        flavour_cell("NAND2_X1", "lvt")
    del sizes["NOR2_X1"]
    with pytest.raises(CellDescriptionError, match="no pfet sizes"):
        flavour_cell("NOR2_X1", "lvt")


_DEVICE = re.compile(r"X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)$")


@pytest.mark.parametrize("flavour", ("std", "lvt", "hvt"))
@pytest.mark.parametrize("name", ALL)
def test_the_reference_and_the_products_rendered_netlist_agree_in_every_flavour(name, flavour):
    """The product's netlist rendered in each flavour (elasticdelay.cells) against the
    reference's own statement of the flavour (devices, pfet sizes): the same devices,
    nodes, widths and lengths."""
    from elasticdelay.cells import CELLS as PRODUCT
    nfet, pfet = FLAVOURS[flavour]
    theirs = set()
    for line in PRODUCT[name].render(flavour).splitlines():
        m = _DEVICE.match(line)
        if m:
            dev, d, g, s, b, model, w, l = m.groups()
            assert model in (nfet, pfet), line
            node = lambda x: re.sub(r"^n_", "", x)  # noqa: E731  product's internal node names
            theirs.add((dev, node(d), node(g), node(s), node(b), "n" if model == nfet else "p",
                        float(w), float(l)))
    mine = {(t.name, t.drain, t.gate, t.source, t.bulk, t.kind, t.w, t.l)
            for t in flavour_cell(name, flavour).transistors}
    assert mine == theirs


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
    k = LVT_PFET_FACTOR
    w = lambda x: f"{round(x * k, 2):g}"  # noqa: E731
    lines = transistor_lines(flavour_cell("AOI21_X1", "lvt"), "lvt",
                             {"B1": "in", "Y": "out", "A1": "vdd", "A2": "0"})
    assert lines == [
        "XMNA1 out vdd i_x 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15",
        "XMNA2 i_x 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15",
        "XMNB1 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15",
        f"XMPA1 i_p vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w(3.4)} l=0.35",
        f"XMPA2 i_p 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w(3.4)} l=0.35",
        f"XMPB1 out in i_p vdd sky130_fd_pr__pfet_01v8_lvt w={w(2.8)} l=0.35",
    ]
    assert transistor_lines(get_cell("INV_X1"), "hvt", {"A": "in", "Y": "out"}) == [
        "XMN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "XMP out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
    ]
    with pytest.raises(ValueError, match="A2"):
        transistor_lines(get_cell("AOI21_X1"), "std", {"B1": "in", "Y": "out", "A1": "vdd"})
    with pytest.raises(KeyError, match="nokit_flavour"):
        transistor_lines(get_cell("INV_X1"), "nokit_flavour", {"A": "in", "Y": "out"})


def test_deck_lines_give_the_g5_inverter_its_diffusion():
    """The g5v0d10v5 inverter's devices carry a diffusion length (Transistor.sd): the
    deck gives each ad = as = w x sd and pd = ps = 2 (w + sd); a device without one
    gets none."""
    assert transistor_lines(get_cell("INV_X1_5V0"), "g5v0d10v5", {"A": "in", "Y": "out"}) == [
        "XMN out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.212 as=0.212 pd=2.13 ps=2.13",
        "XMP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5 ad=0.477 as=0.477 pd=4.13 ps=4.13",
    ]
    one = RefCell("ONE", ("A",), "Y", "!A", (
        Transistor("MN", "Y", "A", GROUND, PWELL, "n", 1.0, 0.15, 0.5),
        Transistor("MP", "Y", "A", POWER, NWELL, "p", 2.0, 0.15)))
    assert transistor_lines(one, "std", {"A": "in", "Y": "out"}) == [
        "XMN out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3",
        "XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
    ]
    with pytest.raises(CellDescriptionError, match="sd"):
        Transistor("MN", "Y", "A", GROUND, PWELL, "n", 1.0, 0.15, -0.1)
    with pytest.raises(CellDescriptionError, match="sd"):
        Transistor("MN", "Y", "A", GROUND, PWELL, "n", 1.0, 0.15, float("nan"))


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


def test_every_flavour_has_a_settle_guess():
    """The first settle window is a guess (checked and doubled after each run); every
    flavour has its rough pfet threshold for it, and hvt's slower pull-up gets the
    longer window at a low supply, about the same at 1.8 V."""
    from elasticdelay.reference.driver import SETTLE_VT_OFFSET
    from elasticdelay.reference.measure import RefPoint, _settle_guess
    assert set(SETTLE_VT_OFFSET) == set(FLAVOURS)
    low, high = RefPoint(0.9, -30.0, 0.1, 0.01), RefPoint(1.8, 25.0, 0.1, 0.01)
    inv = get_cell("INV_X1")
    assert _settle_guess(inv, low, "hvt") > 4 * _settle_guess(inv, low, "std")
    assert _settle_guess(inv, high, "hvt") == pytest.approx(_settle_guess(inv, high, "std"))
