"""The cell room: every netlist renders per flavour (the flavour's devices and pfet
sizes; std exactly as it was) and matches its port list; every arc's side inputs
sensitise it (checked on the cell's Liberty function in Python); every sensitising
state is listed; `when` names each state; and, with ngspice, in every flavour, each
cell's DC truth table and its drive against the same flavour's INV X1."""
from __future__ import annotations

import itertools
import os
import re
import subprocess

import pytest
import sympy
from liberty.boolean_functions import parse_boolean_function

from elasticdelay.cells import CELLS, FLAVOURS, INV_X1, Arc, Flavour, size_pfets
from elasticdelay.kit import require_tool
from elasticdelay.liberty.check import _truth, _unateness

NEW = ("INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1", "MUX2_X1")
#: the unateness of Y in each input, over all the other inputs' values
UNATENESS = {"MUX2_X1": {"A0": "positive_unate", "A1": "positive_unate", "S": "non_unate"}}


def evaluate(func: str, values: dict) -> int:
    """Value (0/1) of a Liberty boolean function at `values` {pin: 0/1}."""
    expr = parse_boolean_function(func)
    env = {s: bool(values[str(s)]) for s in expr.free_symbols}
    return int(bool(expr.subs(env)))


def sensitising_states(cell, pin: str) -> set:
    """Every state of the other inputs in which toggling `pin` toggles Y, as
    frozenset({(side pin, 0|1), ...})."""
    others = [q for q in cell.inputs if q != pin]
    out = set()
    for combo in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, combo))
        if evaluate(cell.functions["Y"], {**env, pin: 0}) != evaluate(cell.functions["Y"], {**env, pin: 1}):
            out.add(frozenset(env.items()))
    return out


# ------------------------------------------------------------------ without ngspice

def test_new_cells_are_registered():
    assert set(NEW) <= set(CELLS)


@pytest.mark.parametrize("flavour", sorted(FLAVOURS))
@pytest.mark.parametrize("name", sorted(CELLS))
def test_netlist_renders_with_the_flavours_devices(name, flavour):
    cell = CELLS[name]
    text = cell.render(flavour)
    fl = FLAVOURS[flavour]
    nfet, pfet = fl.devices
    assert "${" not in text and "$" not in text
    devices = [ln.split() for ln in text.splitlines() if ln.upper().startswith("XM")]
    assert devices, name
    models = {d[5] for d in devices}
    assert models <= {nfet, pfet}, models
    assert nfet in models and pfet in models
    # the four terminals of each device: drain, gate, source, bulk; n in VNB, p in VPB
    for d in devices:
        assert len(d) == 8, d
        assert d[4] == ("VNB" if d[5] == nfet else "VPB"), d
        # every gate is an input pin, or (the MUX2) a node its own inner stage drives
        assert d[2] in cell.inputs or d[2] in INNER_GATES.get(name, ()), d
        # an input pin is only ever a gate (never a drain or a source)
        assert not {d[1], d[3]} & set(cell.inputs), d
        w = float(d[6].split("=")[1])
        assert d[6].startswith("w=") and w >= 0.42 and round(w * 100) == pytest.approx(w * 100)
        assert d[7] == ("l=0.15" if d[5] == nfet else f"l={fl.pl}"), d


#: the inner nodes a cell's own stages drive that gate its devices (the MUX2: S's
#: complement sb, and m, the transmission gates' output into the output inverter)
INNER_GATES = {"MUX2_X1": ("sb", "m")}


@pytest.mark.parametrize("flavour", sorted(FLAVOURS))
@pytest.mark.parametrize("name", sorted(CELLS))
def test_the_output_is_driven_by_a_gate(name, flavour):
    """The output is a drain or source only of devices that join it to a rail (an
    inverter's or a gate's pull-up and pull-down stacks end on Y), never a pass device
    between two signal nodes with no rail (a transmission gate on Y): every device on
    Y has a rail or an inner stack node on its other side, and for the MUX2 exactly
    INV X1's two devices to the rails."""
    cell = CELLS[name]
    devices = [ln.split() for ln in cell.render(flavour).splitlines() if ln.upper().startswith("XM")]
    on_y = [d for d in devices if "Y" in (d[1], d[3])]
    assert on_y, name
    for d in on_y:
        other = d[3] if d[1] == "Y" else d[1]
        assert other not in cell.inputs, d
    if name == "MUX2_X1":
        assert sorted((d[0], d[1], d[2], d[3]) for d in on_y) == [
            ("XMNY", "Y", "m", "VGND"), ("XMPY", "Y", "m", "VPWR")]


#: today's std circuit lines of each netlist (the committed std library was made with
#: them; the run cache keys on them): the std flavour must render exactly these
STD_LINES = {
    "INV_X1": [".subckt INV_X1 A Y VPWR VGND VPB VNB",
               "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
               "XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15",
               ".ends INV_X1"],
    "INV_X4": [".subckt INV_X4 A Y VPWR VGND VPB VNB",
               "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15",
               "XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.0 l=0.15",
               ".ends INV_X4"],
    "NAND2_X1": [".subckt NAND2_X1 A B Y VPWR VGND VPB VNB",
                 "XMNA Y A n_x VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15",
                 "XMNB n_x B VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15",
                 "XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15",
                 "XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15",
                 ".ends NAND2_X1"],
    "NOR2_X1": [".subckt NOR2_X1 A B Y VPWR VGND VPB VNB",
                "XMPA n_x A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.5 l=0.15",
                "XMPB Y B n_x VPB sky130_fd_pr__pfet_01v8 w=2.5 l=0.15",
                "XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15",
                "XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15",
                ".ends NOR2_X1"],
    "AOI21_X1": [".subckt AOI21_X1 A1 A2 B1 Y VPWR VGND VPB VNB",
                 "XMNA1 Y A1 n_x VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15",
                 "XMNA2 n_x A2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15",
                 "XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15",
                 "XMPA1 n_p A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=3.4 l=0.15",
                 "XMPA2 n_p A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=3.4 l=0.15",
                 "XMPB1 Y B1 n_p VPB sky130_fd_pr__pfet_01v8 w=2.8 l=0.15",
                 ".ends AOI21_X1"],
    "MUX2_X1": [".subckt MUX2_X1 A0 A1 S Y VPWR VGND VPB VNB",
                "XMNA0 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                "XMPA0 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15",
                "XMNA1 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                "XMPA1 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15",
                "XMNS sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                "XMPS sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15",
                "XMN0 a0b sb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                "XMP0 m S a0b VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15",
                "XMN1 a1b S m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                "XMP1 m sb a1b VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15",
                "XMNY Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                "XMPY Y m VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15",
                ".ends MUX2_X1"],
}


def circuit_lines(text: str) -> list:
    return [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_std_renders_its_circuit_lines_unchanged(name):
    assert circuit_lines(CELLS[name].render("std")) == STD_LINES[name]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_flavour_fills_every_parameter_and_sizes_every_pfet(name):
    """No `${` is left in any flavour; hvt is std's circuit with the hvt pfet; lvt's
    pfets are at least the shortest binned length of pfet_01v8_lvt (0.35 um) and each
    is its std width times the flavour's factor, on a 0.01 um step; nfets keep their
    sizes in every flavour."""
    cell = CELLS[name]
    std = circuit_lines(cell.render("std"))
    for flavour in FLAVOURS:
        assert "${" not in cell.render(flavour), (name, flavour)
    hvt = circuit_lines(cell.render("hvt"))
    assert hvt == [ln.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_01v8_hvt ")
                   for ln in std]
    lvt = circuit_lines(cell.render("lvt"))
    k = FLAVOURS["lvt"].pk
    assert len(lvt) == len(std)
    pfets = 0
    for a, b in zip(std, lvt):
        if not a.startswith("X"):
            assert a == b
            continue
        da, db = a.split(), b.split()
        assert db[:5] == da[:5] and db[5] == da[5] + "_lvt", (a, b)
        wa, wb = float(da[6][2:]), float(db[6][2:])
        la, lb = float(da[7][2:]), float(db[7][2:])
        if "pfet" in da[5]:
            pfets += 1
            assert lb >= 0.35 and lb == float(FLAVOURS["lvt"].pl), b
            assert wb == pytest.approx(round(wa * k, 2), abs=1e-9), (a, b)
            assert round(wb * 100) == pytest.approx(wb * 100)
        else:
            assert (wb, lb) == (wa, la), (a, b)
    assert pfets >= 1


def test_the_flavour_map():
    assert sorted(FLAVOURS) == ["hvt", "lvt", "std"]
    for name, fl in FLAVOURS.items():
        assert isinstance(fl, Flavour) and fl.name == name and fl.why
        assert set(fl.params) == {"nfet", "pfet", "pl", "pk"}
    assert FLAVOURS["std"].devices == ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
    assert FLAVOURS["lvt"].devices == ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
    assert FLAVOURS["hvt"].devices == ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
    assert (FLAVOURS["std"].pl, FLAVOURS["std"].pk) == ("0.15", 1.0)
    assert (FLAVOURS["hvt"].pl, FLAVOURS["hvt"].pk) == ("0.15", 1.0)
    assert float(FLAVOURS["lvt"].pl) >= 0.35 and FLAVOURS["lvt"].pk > 1
    # rendered widths: two decimals, one trailing zero dropped; pk = 1 keeps the text
    fl = Flavour("x", "n", "p", pl="0.35", pk=1.5, why="test")
    assert [fl.pfet_width(w) for w in ("1.0", "1.2", "2.5", "0.66")] == ["1.5", "1.8", "3.75", "0.99"]
    assert FLAVOURS["std"].pfet_width("1.0") == "1.0"


def test_a_pfet_line_the_flavour_cannot_size_is_refused():
    fl = FLAVOURS["lvt"]
    good = "XMP Y A VPWR VPB ${pfet} w=1.0 l=0.15\n"
    assert size_pfets(good, fl) == f"XMP Y A VPWR VPB ${{pfet}} w={fl.pfet_width('1.0')} l={fl.pl}\n"
    for bad in ("XMP Y A VPWR VPB ${pfet} w=1.0 l=0.18\n",      # not the std length
                "XMP Y A VPWR VPB ${pfet} l=0.15 w=1.0\n",      # another order
                "XMP Y A VPWR VPB ${pfet} w=1.0 l=0.15 m=2\n",  # a parameter more
                "XMP Y A VPWR ${pfet} w=1.0 l=0.15\n"):         # a terminal less
        with pytest.raises(ValueError, match="pfet line"):
            size_pfets(bad, fl, "bad")
    # comment lines are left alone; a flavour with the std pfet sizes changes nothing
    assert size_pfets("* ${pfet} w=9 l=9\n", fl) == "* ${pfet} w=9 l=9\n"
    for name in ("std", "hvt"):
        assert size_pfets(bad, FLAVOURS[name]) == bad
    with pytest.raises(KeyError, match="nokit"):
        INV_X1.render("nokit")


@pytest.mark.parametrize("name", sorted(CELLS))
def test_port_list_matches_the_subckt_line(name):
    cell = CELLS[name]
    lines = [ln.split() for ln in cell.render("std").splitlines()
             if ln.lower().startswith(".subckt")]
    assert len(lines) == 1
    assert lines[0][1] == cell.name
    assert tuple(lines[0][2:]) == cell.ports
    assert cell.ports == cell.inputs + cell.outputs + cell.pg_pins
    assert any(ln.strip() == f".ends {cell.name}" for ln in cell.render("std").splitlines())


@pytest.mark.parametrize("name", sorted(CELLS))
def test_function_is_accepted_by_the_liberty_checker(name):
    """check.py's own helpers parse the function, find the cell's inputs in it, and
    call it negative unate in every input (the MUX2: positive unate in A0 and A1,
    non-unate in S)."""
    cell = CELLS[name]
    expr, fvars = _truth(cell.functions["Y"])
    assert fvars == sorted(cell.inputs)
    for pin in cell.inputs:
        want = UNATENESS.get(name, {}).get(pin, "negative_unate")
        assert _unateness(expr, list(cell.inputs), pin) == want, (name, pin)


def test_functions_truth_tables():
    want = {
        "INV_X1": lambda v: 1 - v["A"],
        "INV_X4": lambda v: 1 - v["A"],
        "NAND2_X1": lambda v: 1 - (v["A"] & v["B"]),
        "NOR2_X1": lambda v: 1 - (v["A"] | v["B"]),
        "AOI21_X1": lambda v: 1 - ((v["A1"] & v["A2"]) | v["B1"]),
        "MUX2_X1": lambda v: v["A1"] if v["S"] else v["A0"],
    }
    for name, f in want.items():
        cell = CELLS[name]
        for combo in itertools.product((0, 1), repeat=len(cell.inputs)):
            v = dict(zip(cell.inputs, combo))
            assert evaluate(cell.functions["Y"], v) == f(v), (name, v)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_arc_is_sensitised_in_its_sense(name):
    """With the arc's side inputs held, toggling the related pin toggles Y: a
    negative-unate arc's Y is 1 with the pin at 0 and 0 with it at 1, a positive-unate
    arc's the other way (the MUX2's A0, A1, and S with A0 = 0, A1 = 1)."""
    cell = CELLS[name]
    for arc in cell.arcs:
        assert arc.pin == "Y" and arc.sense in ("negative_unate", "positive_unate")
        held = arc.state
        assert set(held) == set(cell.inputs) - {arc.related_pin}, arc.label
        assert [q for q, _ in arc.side_inputs] == [q for q in cell.inputs if q != arc.related_pin]
        lo = evaluate(cell.functions["Y"], {**held, arc.related_pin: 0})
        hi = evaluate(cell.functions["Y"], {**held, arc.related_pin: 1})
        want = (1, 0) if arc.sense == "negative_unate" else (0, 1)
        assert (lo, hi) == want, (arc.label, arc.sense, lo, hi)


def test_the_mux2_arcs_and_senses_named_by_the_issue():
    """A0 (S = 0; A1 = 0 and 1) and A1 (S = 1; A0 = 0 and 1) positive unate; S positive
    unate with A0 = 0, A1 = 1 and negative unate with A0 = 1, A1 = 0."""
    got = sorted((a.related_pin, tuple(sorted(a.state.items())), a.sense)
                 for a in CELLS["MUX2_X1"].arcs)
    assert got == sorted([
        ("A0", (("A1", 0), ("S", 0)), "positive_unate"),
        ("A0", (("A1", 1), ("S", 0)), "positive_unate"),
        ("A1", (("A0", 0), ("S", 1)), "positive_unate"),
        ("A1", (("A0", 1), ("S", 1)), "positive_unate"),
        ("S", (("A0", 0), ("A1", 1)), "positive_unate"),
        ("S", (("A0", 1), ("A1", 0)), "negative_unate")])
    s = {a.sense: a for a in CELLS["MUX2_X1"].arcs if a.related_pin == "S"}
    assert s["positive_unate"].when == "!A0 & A1" and s["negative_unate"].when == "A0 & !A1"
    assert s["negative_unate"].sdf_cond == "A0 == 1'b1 && A1 == 1'b0"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_sensitising_state_is_an_arc_of_its_own(name):
    cell = CELLS[name]
    for pin in cell.inputs:
        listed = [frozenset(a.state.items()) for a in cell.arcs if a.related_pin == pin]
        assert len(listed) == len(set(listed)), (name, pin, listed)
        assert set(listed) == sensitising_states(cell, pin), (name, pin)
    assert {a.related_pin for a in cell.arcs} == set(cell.inputs)


def test_the_sensitising_states_named_by_the_issue():
    states = lambda cell, pin: sorted(tuple(sorted(a.state.items())) for a in cell.arcs
                                      if a.related_pin == pin)
    nand, nor, aoi = CELLS["NAND2_X1"], CELLS["NOR2_X1"], CELLS["AOI21_X1"]
    assert states(nand, "A") == [(("B", 1),)] and states(nand, "B") == [(("A", 1),)]
    assert states(nor, "A") == [(("B", 0),)] and states(nor, "B") == [(("A", 0),)]
    assert states(aoi, "A1") == [(("A2", 1), ("B1", 0))]
    assert states(aoi, "A2") == [(("A1", 1), ("B1", 0))]
    assert states(aoi, "B1") == [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)),
                                 (("A1", 1), ("A2", 0))]
    assert len(aoi.arcs) == 5


def test_when_and_state_name_of_each_state():
    got = {(c, a.related_pin, a.state_name): (a.when, a.sdf_cond, a.label)
           for c in NEW for a in CELLS[c].arcs}
    assert got == {
        ("INV_X4", "A", ""): ("", "", "A->Y"),
        ("NAND2_X1", "A", "B=1"): ("B", "B == 1'b1", "A->Y [B=1]"),
        ("NAND2_X1", "B", "A=1"): ("A", "A == 1'b1", "B->Y [A=1]"),
        ("NOR2_X1", "A", "B=0"): ("!B", "B == 1'b0", "A->Y [B=0]"),
        ("NOR2_X1", "B", "A=0"): ("!A", "A == 1'b0", "B->Y [A=0]"),
        ("AOI21_X1", "A1", "A2=1 B1=0"): ("A2 & !B1", "A2 == 1'b1 && B1 == 1'b0", "A1->Y [A2=1 B1=0]"),
        ("AOI21_X1", "A2", "A1=1 B1=0"): ("A1 & !B1", "A1 == 1'b1 && B1 == 1'b0", "A2->Y [A1=1 B1=0]"),
        ("AOI21_X1", "B1", "A1=0 A2=0"): ("!A1 & !A2", "A1 == 1'b0 && A2 == 1'b0", "B1->Y [A1=0 A2=0]"),
        ("AOI21_X1", "B1", "A1=0 A2=1"): ("!A1 & A2", "A1 == 1'b0 && A2 == 1'b1", "B1->Y [A1=0 A2=1]"),
        ("AOI21_X1", "B1", "A1=1 A2=0"): ("A1 & !A2", "A1 == 1'b1 && A2 == 1'b0", "B1->Y [A1=1 A2=0]"),
        ("MUX2_X1", "A0", "A1=0 S=0"): ("!A1 & !S", "A1 == 1'b0 && S == 1'b0", "A0->Y [A1=0 S=0]"),
        ("MUX2_X1", "A0", "A1=1 S=0"): ("A1 & !S", "A1 == 1'b1 && S == 1'b0", "A0->Y [A1=1 S=0]"),
        ("MUX2_X1", "A1", "A0=0 S=1"): ("!A0 & S", "A0 == 1'b0 && S == 1'b1", "A1->Y [A0=0 S=1]"),
        ("MUX2_X1", "A1", "A0=1 S=1"): ("A0 & S", "A0 == 1'b1 && S == 1'b1", "A1->Y [A0=1 S=1]"),
        ("MUX2_X1", "S", "A0=0 A1=1"): ("!A0 & A1", "A0 == 1'b0 && A1 == 1'b1", "S->Y [A0=0 A1=1]"),
        ("MUX2_X1", "S", "A0=1 A1=0"): ("A0 & !A1", "A0 == 1'b1 && A1 == 1'b0", "S->Y [A0=1 A1=0]"),
    }


@pytest.mark.parametrize("name", sorted(CELLS))
def test_when_holds_in_its_own_state_only(name):
    """Each `when`, read as a Liberty function, is true in its arc's state and false in
    every other state of the side inputs (a swapped pin in an unequal state fails)."""
    cell = CELLS[name]
    for arc in cell.arcs:
        if not arc.side_inputs:
            assert arc.when == ""
            continue
        side = [q for q, _ in arc.side_inputs]
        for combo in itertools.product((0, 1), repeat=len(side)):
            env = dict(zip(side, combo))
            assert evaluate(arc.when, env) == int(env == arc.state), (arc.label, env)


def test_when_on_unequal_states_in_both_orders():
    a = Arc("B1", "Y", "negative_unate", (("A1", "vss"), ("A2", "vdd")))
    b = Arc("B1", "Y", "negative_unate", (("A1", "vdd"), ("A2", "vss")))
    assert (a.when, a.state_name) == ("!A1 & A2", "A1=0 A2=1")
    assert (b.when, b.state_name) == ("A1 & !A2", "A1=1 A2=0")
    assert a.name == b.name == "B1->Y" and a.label != b.label
    assert evaluate(a.when, {"A1": 0, "A2": 1}) == 1 and evaluate(a.when, {"A1": 1, "A2": 0}) == 0
    assert evaluate(b.when, {"A1": 1, "A2": 0}) == 1 and evaluate(b.when, {"A1": 0, "A2": 1}) == 0


def test_inv_x1_arc_is_unchanged():
    (arc,) = INV_X1.arcs
    assert arc == Arc("A", "Y", "negative_unate")
    assert arc.side_inputs == () and arc.name == "A->Y" and arc.label == "A->Y"
    assert arc.when == "" and arc.state_name == "" and arc.sdf_cond == ""


@pytest.mark.parametrize("sides, word", [
    ((("B", "high"),), "'high'"),
    ((("A", "vdd"),), "own pin"),
    ((("B", "vdd"), ("B", "vss")), "twice"),
], ids=["bad_level", "own_pin", "twice"])
def test_a_bad_side_input_is_refused(sides, word):
    with pytest.raises(ValueError, match=word):
        Arc("A", "Y", "negative_unate", sides)


# ------------------------------------------------------------------ with ngspice

VDD = 1.8
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RAMP = 100e-12                  # linear input ramp, rail to rail
T0, T1, TSTOP = 0.2e-9, 2.2e-9, 4.2e-9
LOAD = 10e-15


def ngspice(tmp_path, name: str, text: str) -> str:
    exe = require_tool("ngspice")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / f"{name}.spice").write_text(text)
    r = subprocess.run([exe, "-b", f"{name}.spice"], cwd=tmp_path, capture_output=True,
                       text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return r.stdout


def number(out: str, name: str) -> float:
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", out, re.M)
    assert m, f"{name} not measured:\n{out[-2000:]}"
    return float(m.group(1))


def head(kit, title: str, flavour: str) -> list:
    return [f"* {title} ({flavour})", f".lib {kit.combined_lib} tt",
            *[c.render(flavour) for c in CELLS.values()],
            ".temp 25", ".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7",
            f"VDD vdd 0 {VDD}", "VSS vss 0 0", f"VHI hi 0 {VDD}", "VLO lo 0 0"]


def instance(cell, k: int, nodes: dict, out: str) -> str:
    m = {**nodes, "Y": out, "VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
    return f"X{k} {' '.join(m[p] for p in cell.ports)} {cell.name}"


@pytest.mark.ngspice
@pytest.mark.parametrize("flavour", sorted(FLAVOURS))
def test_dc_truth_table(tmp_path, kit, flavour):
    """Every input combination of every cell of the flavour at 1.8 V, 25 C: Y within
    10% of the rail the function gives."""
    lines = head(kit, "test_cells: DC truth tables", flavour)
    cases = []
    for cell in CELLS.values():
        for combo in itertools.product((0, 1), repeat=len(cell.inputs)):
            v = dict(zip(cell.inputs, combo))
            k = len(cases)
            lines.append(instance(cell, k, {q: "hi" if b else "lo" for q, b in v.items()}, f"y{k}"))
            cases.append((cell.name, v, evaluate(cell.functions["Y"], v)))
    lines += [".control", "op", *[f"print v(y{k})" for k in range(len(cases))], ".endc", ".end"]
    out = ngspice(tmp_path, "dc", "\n".join(lines) + "\n")
    assert len(cases) == 2 + 2 + 4 + 4 + 8 + 8
    for k, (name, v, want) in enumerate(cases):
        y = number(out, f"v(y{k})")
        assert abs(y - want * VDD) <= 0.1 * VDD, (name, v, y)


def arc_bench(lines: list, meas: list, cell, arc, k: int, load: float) -> None:
    """Bench k of one arc-state: the ramp on its related pin (rising at T0, falling at
    T1), its side inputs tied to their rails, `load` on Y; measures f<k> (Y falling) and
    r<k> (Y rising), each from the input edge that makes it (the arc's sense)."""
    inn, out = f"i{k}", f"o{k}"
    lines.append(f"VI{k} {inn} 0 pwl(0 0 {T0} 0 {T0 + RAMP} {VDD} {T1} {VDD} {T1 + RAMP} 0)")
    nodes = {q: "hi" if b else "lo" for q, b in arc.state.items()}
    nodes[arc.related_pin] = inn
    lines.append(instance(cell, k, nodes, out))
    lines.append(f"C{k} {out} 0 {load}")
    pos = arc.sense == "positive_unate"
    meas.append(f".meas tran f{k} trig v({inn}) val={VDD / 2} {'fall' if pos else 'rise'}=1 "
                f"targ v({out}) val={VDD / 2} fall=1")
    meas.append(f".meas tran r{k} trig v({inn}) val={VDD / 2} {'rise' if pos else 'fall'}=1 "
                f"targ v({out}) val={VDD / 2} rise=1")


@pytest.fixture(scope="module", params=sorted(FLAVOURS))
def drive(request, tmp_path_factory, kit):
    """50%-50% delays {(cell, arc label): (rising Y, falling Y)} of one flavour's cells
    at 1.8 V, 25 C, tt, linear input ramp of 100 ps rail to rail, into 10 fF (INV X4:
    40 fF)."""
    flavour = request.param
    tmp_path = tmp_path_factory.mktemp(f"drive_{flavour}")
    lines = head(kit, "test_cells: drive of every arc", flavour)
    benches = []
    meas = []
    for cell in CELLS.values():
        load = LOAD * (4 if cell.name == "INV_X4" else 1)
        for arc in cell.arcs:
            arc_bench(lines, meas, cell, arc, len(benches), load)
            benches.append((cell.name, arc.label))
    lines += [f".tran 0.5p {TSTOP} 0 0.5p", *meas, ".end"]
    out = ngspice(tmp_path, "drive", "\n".join(lines) + "\n")
    res = {}
    for k, key in enumerate(benches):
        rise, fall = number(out, f"r{k}"), number(out, f"f{k}")
        assert 0 < rise < T1 - T0 + RAMP and 0 < fall < TSTOP - T1, (key, rise, fall)
        res[key] = (rise, fall)
    return res


def worst(drive, name):
    vals = [v for (c, _l), v in drive.items() if c == name]
    assert vals, name
    return max(v[0] for v in vals), max(v[1] for v in vals)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["NAND2_X1", "NOR2_X1", "AOI21_X1"])
def test_x1_drive_is_inv_x1s(drive, name):
    """The worst pull-up and the worst pull-down of each X1 cell within 25% of INV X1's
    (of the same flavour)."""
    inv_rise, inv_fall = drive[("INV_X1", "A->Y")]
    rise, fall = worst(drive, name)
    assert abs(rise / inv_rise - 1) <= 0.25, (name, "rise", rise / inv_rise)
    assert abs(fall / inv_fall - 1) <= 0.25, (name, "fall", fall / inv_fall)


@pytest.mark.ngspice
def test_x4_into_four_loads_is_inv_x1_into_one(drive):
    inv_rise, inv_fall = drive[("INV_X1", "A->Y")]
    rise, fall = drive[("INV_X4", "A->Y")]
    assert abs(rise / inv_rise - 1) <= 0.25, ("rise", rise / inv_rise)
    assert abs(fall / inv_fall - 1) <= 0.25, ("fall", fall / inv_fall)


@pytest.fixture(scope="module", params=sorted(FLAVOURS))
def mux_slopes(request, tmp_path_factory, kit):
    """(flavour, {(cell, arc label): (rising-Y slope, falling-Y slope)}): the 50%-50%
    delay's slope over the load, (d(20 fF) - d(10 fF)) / 10 fF, of INV X1 and of every
    MUX2 X1 arc-state, in one flavour at 1.8 V, 25 C, tt, linear input ramp of 100 ps
    rail to rail (the deck mux2_x1.spice's comment describes)."""
    flavour = request.param
    tmp_path = tmp_path_factory.mktemp(f"mux_slope_{flavour}")
    lines = head(kit, "test_cells: load slope of INV X1 and MUX2 X1", flavour)
    benches, meas = [], []
    for load in (LOAD, 2 * LOAD):
        for cell in (CELLS["INV_X1"], CELLS["MUX2_X1"]):
            for arc in cell.arcs:
                arc_bench(lines, meas, cell, arc, len(benches), load)
                benches.append((load, cell.name, arc.label))
    lines += [f".tran 0.5p {TSTOP} 0 0.5p", *meas, ".end"]
    out = ngspice(tmp_path, "slope", "\n".join(lines) + "\n")
    d = {key: (number(out, f"r{k}"), number(out, f"f{k}")) for k, key in enumerate(benches)}
    slopes = {}
    for (load, name, label), (r1, f1) in d.items():
        if load != LOAD:
            continue
        r2, f2 = d[(2 * LOAD, name, label)]
        assert r2 > r1 > 0 and f2 > f1 > 0, (name, label, r1, r2, f1, f2)
        slopes[(name, label)] = ((r2 - r1) / LOAD, (f2 - f1) / LOAD)
    return flavour, slopes


@pytest.mark.ngspice
def test_mux2_drive_is_inv_x1s(mux_slopes):
    """Every MUX2 X1 arc-state drives its load as INV X1 of the same flavour does: its
    delay's slope over the load within 25% of INV X1's, rising and falling (the
    netlist's comment gives the measured figures, 1.001-1.181)."""
    flavour, slopes = mux_slopes
    inv_r, inv_f = slopes[("INV_X1", "A->Y")]
    arcs = [k for k in slopes if k[0] == "MUX2_X1"]
    assert len(arcs) == 6
    for key in arcs:
        r, f = slopes[key]
        assert abs(r / inv_r - 1) <= 0.25, (flavour, key, "rise", r / inv_r)
        assert abs(f / inv_f - 1) <= 0.25, (flavour, key, "fall", f / inv_f)
