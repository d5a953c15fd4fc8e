"""The reference's own cell descriptions (no ngspice): each function against the
truth table its transistors give at switch level (cells of one stage and MUX2 X1's
three: input inverters, transmission gates, output inverter), the sensitising states
and their senses found from the function, each flavour's devices and sizes, the
boolean-expression reader, the deck lines, and the one-way imports of the description
modules.  Two tests compare the reference's tables with the product's netlist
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

ALL = ("INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1", "MUX2_X1")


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
        "MUX2_X1": lambda a: a[1] if a[2] else a[0],
    }[name]
    assert table == {k: want(k) for k in table}


STATES = {
    ("INV_X1", "A"): [{}], ("INV_X4", "A"): [{}],
    ("NAND2_X1", "A"): [{"B": 1}], ("NAND2_X1", "B"): [{"A": 1}],
    ("NOR2_X1", "A"): [{"B": 0}], ("NOR2_X1", "B"): [{"A": 0}],
    ("AOI21_X1", "A1"): [{"A2": 1, "B1": 0}], ("AOI21_X1", "A2"): [{"A1": 1, "B1": 0}],
    ("AOI21_X1", "B1"): [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}],
    ("MUX2_X1", "A0"): [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}],
    ("MUX2_X1", "A1"): [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}],
    ("MUX2_X1", "S"): [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}],
}
#: each state's sense, in the order of STATES: every arc of the inverting cells is
#: negative unate; MUX2's data inputs are positive unate in both states, and S is
#: positive unate with A0 = 0, A1 = 1 and negative unate with A0 = 1, A1 = 0
SENSES = {k: ["negative_unate"] * len(v) for k, v in STATES.items()}
SENSES.update({("MUX2_X1", "A0"): ["positive_unate"] * 2, ("MUX2_X1", "A1"): ["positive_unate"] * 2,
               ("MUX2_X1", "S"): ["positive_unate", "negative_unate"]})


@pytest.mark.parametrize("cell,pin", list(STATES))
def test_sensitising_states_of_every_pin(cell, pin):
    states = sensitising_states(cell, pin)
    assert states == STATES[(cell, pin)]
    assert [list(s) for s in states] == [[q for q in get_cell(cell).inputs if q != pin]] * len(states)
    assert [sense_of(cell, pin, s) for s in states] == SENSES[(cell, pin)]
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
        assert [sense_of(name, p, st) for p, st in mine] == [a.sense for a in arcs], name


def test_a_positive_unate_and_a_non_sensitising_state():
    buf = RefCell("BUF", ("A",), "Y", "A", (
        Transistor("MN1", "n", "A", GROUND, PWELL, "n", 0.65, 0.15),
        Transistor("MP1", "n", "A", POWER, NWELL, "p", 1.0, 0.15),
        Transistor("MN2", "Y", "n", GROUND, PWELL, "n", 0.65, 0.15),
        Transistor("MP2", "Y", "n", POWER, NWELL, "p", 1.0, 0.15)))
    assert sense_of(buf, "A", {}) == "positive_unate"
    with pytest.raises(CellDescriptionError):
        sense_of("NAND2_X1", "A", {"B": 0})
    # two stages: the inner inverter drives node n, the gate of the outer one
    check_cell(buf)
    assert [switch_level(buf, {"A": a}) for a in (0, 1)] == [0, 1]
    # the outer stage's gate on a node nothing drives: it floats
    floating = RefCell("BUF", ("A",), "Y", "A", (
        Transistor("MN1", "n", "A", GROUND, PWELL, "n", 0.65, 0.15),
        Transistor("MP1", "n", "A", POWER, NWELL, "p", 1.0, 0.15),
        Transistor("MN2", "Y", "q", GROUND, PWELL, "n", 0.65, 0.15),
        Transistor("MP2", "Y", "q", POWER, NWELL, "p", 1.0, 0.15)))
    with pytest.raises(CellDescriptionError, match="gate node q"):
        check_cell(floating)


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


# ------------------------------------------------------------------ several stages
def test_switch_level_of_the_mux_stage_by_stage():
    """Each node of MUX2 X1 at every input assignment: the inverters' outputs, m
    (reached through the transmission gate that conducts, from the inverted data
    input it selects) and Y; whatever order the devices are listed in."""
    from elasticdelay.reference.cells import node_values
    c = get_cell("MUX2_X1")
    backwards = RefCell(c.name, c.inputs, c.output, c.function, tuple(reversed(c.transistors)))
    for a in assignments(c.inputs):
        want_m = 1 - (a["A1"] if a["S"] else a["A0"])
        want = {"a0b": 1 - a["A0"], "a1b": 1 - a["A1"], "sb": 1 - a["S"], "m": want_m,
                "Y": 1 - want_m}
        for cell in (c, backwards):
            got = node_values(cell, a)
            assert {k: got[k] for k in want} == want, a
            assert switch_level(cell, a) == want["Y"] == c.value(a)


def test_a_node_reached_through_a_pass_device_takes_the_driven_nodes_value():
    """A single nfet passing an inverter's output to a node that drives an output
    inverter: m takes the inverter's value while the pass device conducts, and floats
    (so Y is undecided and refused) while it does not."""
    from elasticdelay.reference.cells import node_values
    c = RefCell("PASS", ("A", "E"), "Y", "A", (
        Transistor("MN1", "ab", "A", GROUND, PWELL, "n", 0.42, 0.15),
        Transistor("MP1", "ab", "A", POWER, NWELL, "p", 1.0, 0.15),
        Transistor("MNP", "ab", "E", "m", PWELL, "n", 0.42, 0.15),
        Transistor("MN2", "Y", "m", GROUND, PWELL, "n", 0.65, 0.15),
        Transistor("MP2", "Y", "m", POWER, NWELL, "p", 1.0, 0.15)))
    for a in (0, 1):
        assert node_values(c, {"A": a, "E": 1})["m"] == 1 - a
        assert switch_level(c, {"A": a, "E": 1}) == a
        assert "m" not in node_values(c, {"A": a, "E": 0})
        with pytest.raises(CellDescriptionError, match="gate node m"):
            switch_level(c, {"A": a, "E": 0})


def test_a_mux_whose_transistors_disagree_with_its_function_is_refused():
    # gate 0's pfet on sb instead of S: with S = 1 both gates conduct, a0b and a1b fight
    with pytest.raises(CellDescriptionError, match="both rails"):
        check_cell(_broken("MUX2_X1", MP0={"gate": "sb"}))
    # the data inputs exchanged at the gates: Y = S ? A0 : A1
    with pytest.raises(CellDescriptionError, match="gives"):
        check_cell(_broken("MUX2_X1", MN0={"drain": "a1b"}, MP0={"drain": "a1b"},
                           MN1={"drain": "a0b"}, MP1={"drain": "a0b"}))
    # the output inverter's nfet gated by a node nothing drives
    with pytest.raises(CellDescriptionError, match="gate node mm"):
        check_cell(_broken("MUX2_X1", MNY={"gate": "mm"}))
    # S's inverter left out: sb floats
    c = get_cell("MUX2_X1")
    no_sb = RefCell(c.name, c.inputs, c.output, c.function,
                    tuple(t for t in c.transistors if t.name not in ("MNS", "MPS")))
    with pytest.raises(CellDescriptionError, match="gate node sb"):
        check_cell(no_sb)
    # an output that floats: the output inverter's pull-up removed
    no_pu = RefCell(c.name, c.inputs, c.output, c.function,
                    tuple(t for t in c.transistors if t.name != "MPY"))
    with pytest.raises(CellDescriptionError, match="the output floats"):
        check_cell(no_pu)


def test_stage_depth_counts_the_stages_to_the_output():
    from elasticdelay.reference.measure import RefPoint, _settle_guess, stage_depth
    assert {n: stage_depth(get_cell(n)) for n in ALL} == {
        "INV_X1": 1, "INV_X4": 1, "NAND2_X1": 1, "NOR2_X1": 1, "AOI21_X1": 1, "MUX2_X1": 3}
    # the mux's first window holds its inner stages beside the output stage's
    p = RefPoint(1.2, 55.0, 0.05, 0.005)
    assert _settle_guess(get_cell("MUX2_X1"), p) > 2 * _settle_guess(get_cell("INV_X1"), p)


#: the sizes the cell files state (the project's), W and L in um, by device name
SIZES = {
    "INV_X1": {"MN": (0.65, 0.15), "MP": (1.0, 0.15)},
    "INV_X4": {"MN": (2.6, 0.15), "MP": (4.0, 0.15)},
    "NAND2_X1": {"MNA": (1.05, 0.15), "MNB": (1.05, 0.15), "MPA": (1.2, 0.15), "MPB": (1.2, 0.15)},
    "NOR2_X1": {"MPA": (2.5, 0.15), "MPB": (2.5, 0.15), "MNA": (0.9, 0.15), "MNB": (0.9, 0.15)},
    "AOI21_X1": {"MNA1": (1.5, 0.15), "MNA2": (1.5, 0.15), "MNB1": (0.75, 0.15),
                 "MPA1": (3.4, 0.15), "MPA2": (3.4, 0.15), "MPB1": (2.8, 0.15)},
    "MUX2_X1": {"MNA0": (0.42, 0.15), "MPA0": (1.5, 0.15), "MNA1": (0.42, 0.15),
                "MPA1": (1.5, 0.15), "MNS": (0.42, 0.15), "MPS": (1.5, 0.15),
                "MN0": (0.42, 0.15), "MP0": (1.0, 0.15), "MN1": (0.42, 0.15),
                "MP1": (1.0, 0.15), "MNY": (0.65, 0.15), "MPY": (1.0, 0.15)},
}
#: MUX2 X1's lvt pfets, as the brief states them: L = 0.35, W = 1.5 x 1.06 = 1.59 and
#: 1.0 x 1.06 = 1.06
MUX2_LVT_PFETS = {"MPA0": (1.59, 0.35), "MPA1": (1.59, 0.35), "MPS": (1.59, 0.35),
                  "MP0": (1.06, 0.35), "MP1": (1.06, 0.35), "MPY": (1.06, 0.35)}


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


def test_the_mux_lvt_pfets_number_by_number():
    import elasticdelay.reference.cells as rc
    assert rc.PFET_SIZES["lvt"]["MUX2_X1"] == MUX2_LVT_PFETS
    lvt = flavour_cell("MUX2_X1", "lvt")
    assert {t.name: (t.w, t.l) for t in lvt.transistors if t.kind == "p"} == MUX2_LVT_PFETS
    assert {t.name: (t.w, t.l) for t in lvt.transistors if t.kind == "n"} == {
        k: v for k, v in SIZES["MUX2_X1"].items() if k.startswith("MN")}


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
    nodes, widths and lengths.  Drain and source are compared as a pair, either way
    round: the devices are symmetric, and the reference writes each transmission
    gate's devices from its own side (the inverted data input to m)."""
    from elasticdelay.cells import CELLS as PRODUCT
    nfet, pfet = FLAVOURS[flavour]
    theirs = set()
    for line in PRODUCT[name].render(flavour).splitlines():
        m = _DEVICE.match(line)
        if m:
            dev, d, g, s, b, model, w, l = m.groups()
            assert model in (nfet, pfet), line
            node = lambda x: re.sub(r"^n_", "", x)  # noqa: E731  product's internal node names
            theirs.add((dev, frozenset((node(d), node(s))), node(g), node(b),
                        "n" if model == nfet else "p", float(w), float(l)))
    mine = {(t.name, frozenset((t.drain, t.source)), t.gate, t.bulk, t.kind, t.w, t.l)
            for t in flavour_cell(name, flavour).transistors}
    assert mine == theirs


@pytest.mark.parametrize("name", ALL)
def test_the_reference_and_the_products_netlist_describe_the_same_transistors(name):
    """As written (std): the same devices, nodes (drain and source as a pair), widths and
    lengths."""
    from elasticdelay.cells import CELLS as PRODUCT
    text = PRODUCT[name].netlist_path().read_text()
    theirs = set()
    for line in text.splitlines():
        m = re.match(r"X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\$\{(nfet|pfet)\}\s+w=(\S+)\s+l=(\S+)", line)
        if m:
            dev, d, g, s, b, kind, w, l = m.groups()
            node = lambda x: re.sub(r"^n_", "", x)  # noqa: E731  product's internal node names
            theirs.add((dev, frozenset((node(d), node(s))), node(g), node(b), kind[0],
                        float(w), float(l)))
    mine = {(t.name, frozenset((t.drain, t.source)), t.gate, t.bulk, t.kind, t.w, t.l)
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
    # MUX2: its inner nodes prefixed, S driven, A0 at the supply and A1 at the ground
    assert transistor_lines(flavour_cell("MUX2_X1", "lvt"), "lvt",
                            {"S": "in", "Y": "out", "A0": "vdd", "A1": "0"}) == [
        "XMNA0 i_a0b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
        "XMPA0 i_a0b vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.59 l=0.35",
        "XMNA1 i_a1b 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
        "XMPA1 i_a1b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.59 l=0.35",
        "XMNS i_sb in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
        "XMPS i_sb in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.59 l=0.35",
        "XMN0 i_a0b i_sb i_m 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
        "XMP0 i_a0b in i_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.06 l=0.35",
        "XMN1 i_a1b in i_m 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
        "XMP1 i_a1b i_sb i_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.06 l=0.35",
        "XMNY out i_m 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15",
        "XMPY out i_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.06 l=0.35",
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


# ------------------------------------------------------------------ imports
def _imports(module) -> list:
    import ast
    from pathlib import Path
    out = []
    for node in ast.walk(ast.parse(Path(module.__file__).read_text())):
        if isinstance(node, ast.ImportFrom):
            out.append(("." * node.level) + (node.module or ""))
        elif isinstance(node, ast.Import):
            out += [a.name for a in node.names]
    return out


def test_the_description_modules_import_one_way():
    """cell_model imports only the expression reader; cells imports cell_model (and the
    reader), never cells_5v0; cells_5v0 imports cells only; the package registers the
    g5v0d10v5 inverter, so that every name is where the callers import it from."""
    import elasticdelay.reference as ref
    from elasticdelay.reference import cell_model, cells, cells_5v0
    assert _imports(cell_model) == ["__future__", "dataclasses", ".logic"]
    assert sorted(_imports(cells)) == sorted(["__future__", ".cell_model", ".logic"])
    assert _imports(cells_5v0) == ["__future__", ".cells"]
    # the shared types are one and the same object wherever they are imported from
    for name in ("Transistor", "RefCell", "CellDescriptionError", "check_cell", "switch_level",
                 "POWER", "GROUND", "NWELL", "PWELL", "RAILS"):
        assert getattr(cells, name) is getattr(cell_model, name), name
    for name in ("Transistor", "RefCell", "CellDescriptionError", "check_cell", "switch_level"):
        assert getattr(ref, name) is getattr(cell_model, name), name
    assert cells.CELLS["INV_X1_5V0"] is cells_5v0.INV_X1_5V0
    assert cells.FLAVOURS["g5v0d10v5"] == cells_5v0.DEVICES
    assert get_cell("INV_X1_5V0") is cells_5v0.INV_X1_5V0


def test_importing_the_description_modules_alone_in_a_fresh_interpreter():
    """Each module imported first, in a process of its own: no import circle, and the
    g5v0d10v5 inverter is in the table whichever module came first."""
    import subprocess
    import sys
    for mod in ("elasticdelay.reference.cells_5v0", "elasticdelay.reference.cells",
                "elasticdelay.reference.cell_model", "elasticdelay.refcheck"):
        code = (f"import {mod}\n"
                "from elasticdelay.reference.cells import get_cell, reference_cells\n"
                "assert reference_cells()[-1] == 'INV_X1_5V0', reference_cells()\n"
                "get_cell('MUX2_X1'); print('ok')")
        r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
        assert r.returncode == 0 and r.stdout.strip() == "ok", (mod, r.stderr)
