"""A small design mapped by Yosys/ABC onto a five-cell library, timed by OpenSTA, and
the calculator (calc.graph) against OpenSTA at every pin of the reported paths.

The library is test_calc_graph.five_cell_library (synthetic tables, every value
different; states with `when` plus the largest-over-states group), written with
write_liberty.  The design is the 4-bit ripple-carry adder
src/elasticdelay/synthesis/rca4.v.  A missing yosys or sta fails these tests.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import replace

import numpy as np
import pytest
import sympy
from liberty.boolean_functions import parse_boolean_function

from elasticdelay import config, sta, synthesis
from elasticdelay.calc import graph as G
from elasticdelay.calc.paths import find_cell
from elasticdelay.gates import judge_worst
from elasticdelay.liberty.check import check_liberty
from elasticdelay.liberty.reader import read_library
from elasticdelay.liberty.tables import LibraryTables, PinCap
from elasticdelay.liberty.writer import write_liberty
from elasticdelay.mapped_path import mapped_path_check, path_items

from conftest import CASES
from test_calc_graph import five_cell_library
from test_liberty_writer import CORNER

pytestmark = pytest.mark.ngspice

TOL = config.CALC_STA_ABS_NS
TIN = 0.07                 # input transition (ns): off the slew grid
LOAD = (0.011, 0.013)      # output load, rise and fall (pF): off the load grid
EDGES = ("rise", "fall")


@pytest.fixture(scope="module")
def five(tmp_path_factory):
    lib = five_cell_library()
    path = write_liberty(lib, tmp_path_factory.mktemp("lib") / "ed_synth_five.lib")
    return read_library(path), path


@pytest.fixture(scope="module")
def adder(five, tmp_path_factory):
    """mapped_path_check on the adder, and OpenSTA's two reports of its worst path."""
    lib, path = five
    work = tmp_path_factory.mktemp("rca4")
    items, rows, res = mapped_path_check(path, lib.header, synthesis.design_path("rca4.v"),
                                         "rca4", work, TIN, LOAD)
    reps = sta.sta_reports(path, res.netlist, "rca4", work / "rca4.sdc", work_dir=work)
    reports = {e: sta.parse_report(reps[e]) for e in EDGES}
    netlist = G.read_netlist(res.netlist, "rca4")
    return dict(items=items, rows=rows, res=res, reports=reports, netlist=netlist,
                timing=G.time_graph(G.build_graph(lib, netlist), TIN, LOAD), work=work)


def _pins(report):
    return [r for r in report.rows if r.ref is not None]


# ------------------------------------------------------------------ the library
def test_the_five_cell_library_reads_clean_in_the_checker_and_opensta(five, tmp_path):
    lib, path = five
    assert check_liberty(path, header=lib.header, corner=CORNER) == []
    assert sta.sta_read([path], work_dir=tmp_path) == ["ed_synth_five"]
    assert [c.name for c in lib.cells] == ["INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1"]
    # one group per state, then the group with no condition the calculator uses
    aoi = find_cell(lib, "AOI21_X1")
    assert [(a.related_pin, a.when) for a in aoi.arcs if a.related_pin == "B1"] == [
        ("B1", "!A1 & !A2"), ("B1", "!A1 & A2"), ("B1", "A1 & !A2"), ("B1", None)]


# ------------------------------------------------------------------ the mapping
def _simulate(lib: LibraryTables, netlist: G.Netlist, values: dict) -> dict:
    """Logic values of every net, cells evaluated in netlist order until none changes."""
    tables = {}
    for c in lib.cells:
        ins = sorted(c.input_caps)
        expr = parse_boolean_function(c.functions["Y"])
        tables[c.name] = (ins, {combo: bool(expr.subs(dict(zip(map(sympy.Symbol, ins), combo))))
                                for combo in itertools.product((False, True), repeat=len(ins))})
    net = {netlist.net(k): v for k, v in values.items()}
    for _ in range(len(netlist.instances)):
        for inst in netlist.instances:
            ins, tt = tables[inst.cell]
            conns = dict(inst.conns)
            if all(conns[p] in net for p in ins):
                net[conns["Y"]] = tt[tuple(net[conns[p]] for p in ins)]
    return net


def test_the_adder_maps_onto_at_least_three_cell_kinds_and_adds(adder, five):
    lib, _ = five
    res = adder["res"]
    assert res.route == "abc+sizing"
    assert len(res.cells) >= 3 and set(res.cells) <= {c.name for c in lib.cells}
    # ABC's gate sizing puts INV_X4 in (synthesis.ABC_SIZING_SCRIPT): all five kinds
    assert set(res.cells) == {c.name for c in lib.cells}
    assert synthesis.ABC_BUFFER not in res.netlist.read_text()
    text = res.netlist.read_text()
    assert "$" not in text and not re.search(r"\d+'[bhdo]", text)
    assert not re.search(r"^\s*assign\b", text, re.M)
    n = adder["netlist"]
    assert sum(res.cells.values()) == len(n.instances)
    for a, b, cin in itertools.product(range(16), range(16), range(2)):
        v = {f"a[{i}]": bool(a >> i & 1) for i in range(4)}
        v.update({f"b[{i}]": bool(b >> i & 1) for i in range(4)})
        v["cin"] = bool(cin)
        net = _simulate(lib, n, v)
        got = sum(net[n.net(f"sum[{i}]")] << i for i in range(4)) + (net[n.net("cout")] << 4)
        assert got == a + b + cin, (a, b, cin)


# ------------------------------------------------------------------ calculator vs OpenSTA
def test_the_calculator_matches_opensta_at_every_pin_of_the_reported_paths(adder):
    rows, items = adder["rows"], adder["items"]
    want = [(r.pin, r.edge) for e in EDGES for r in _pins(adder["reports"][e])]
    assert [(r.pin, r.edge) for r in rows] == want
    assert len(items) == 2 * len(rows)
    v = judge_worst("calculator vs OpenSTA on the mapped adder", items)
    assert v.passed, v.text()
    worst = max(max(r.arrival_error, r.slew_error) for r in rows)
    assert worst <= TOL
    # the paths cross several gates of every kind the adder uses
    cells = {r.ref for e in EDGES for r in _pins(adder["reports"][e])} - {"in", "out"}
    assert len(cells) >= 3
    # both start edges were compared; pins on both paths at both edges
    n_rise = len(_pins(adder["reports"]["rise"]))
    assert rows[0].edge == "rise" and rows[n_rise].edge == "fall"
    both = {r.pin for r in rows[:n_rise]} & {r.pin for r in rows[n_rise:]}
    assert len(both) >= 10
    assert all({r.edge for r in rows if r.pin == p} == {"rise", "fall"} for p in both)
    print(f"\nrca4 mapped: {adder['res'].cells}; rise-start path "
          f"{' '.join(r.pin for r in _pins(adder['reports']['rise']))}; fall-start path "
          f"{' '.join(r.pin for r in _pins(adder['reports']['fall']))}; "
          f"largest calculator-OpenSTA difference {worst:.3g} ns over {len(rows)} rows")


def test_the_carry_chain_both_edges_at_every_pin(five, tmp_path):
    """cin -> cout: one path for both start edges, so every pin at both edges, also as
    sta_arrivals merges them."""
    lib, path = five
    items, rows, res = mapped_path_check(path, lib.header, synthesis.design_path("rca4.v"),
                                         "rca4", tmp_path, TIN, LOAD, from_port="cin",
                                         to_port="cout")
    assert judge_worst("carry chain", items).passed
    pins = sta.sta_arrivals(path, res.netlist, "rca4", tmp_path / "rca4.sdc", from_port="cin",
                            to_port="cout", work_dir=tmp_path)
    assert pins[0].pin == "cin" and pins[-1].pin == "cout" and len(pins) >= 10
    assert sorted((r.pin, r.edge) for r in rows) == sorted((p.pin, e) for p in pins for e in EDGES)
    t = G.time_graph(G.build_graph(lib, G.read_netlist(res.netlist, "rca4")), TIN, LOAD)
    merged = G.path_rows(t, pins, from_ports=["cin"])
    assert len(merged) == 2 * len(pins)
    assert all(r.arrival_error <= TOL and r.slew_error <= TOL for r in merged)
    # the slew at a gate output is the largest over every arc into it, not the path's own
    arcs = t.graph.arcs
    off_path = 0
    for k in range(1, len(pins)):
        inst = pins[k].pin.split("/")[0]
        if "/" in pins[k].pin and pins[k - 1].pin.startswith(inst + "/") and len(arcs[inst]) > 1:
            off_path += 1
    assert off_path >= 3


@pytest.mark.parametrize("tin", [(0.05, 1.2), (1.2, 0.05)], ids=["slow_fall", "slow_rise"])
def test_opensta_reports_the_arrivals_of_the_start_edge_alone(five, tmp_path, tin):
    """With unequal rise and fall input transitions (the slow one in the last slew
    interval), the latest arrival over every start and both edges misses OpenSTA's
    reports of the adder by far; the latest over the report's own start edge, which
    mapped_path_check compares, matches them."""
    lib, path = five
    items, rows, res = mapped_path_check(path, lib.header, synthesis.design_path("rca4.v"),
                                         "rca4", tmp_path, tin, LOAD)
    assert judge_worst("unequal input transitions", items).passed
    t = G.time_graph(G.build_graph(lib, G.read_netlist(res.netlist, "rca4")), tin, LOAD)
    every = t.arrivals()
    missed = [r for r in rows if abs(every[r.pin][r.edge] - r.sta_arrival) > 100 * TOL]
    assert len(missed) >= 5
    assert all(every[r.pin][r.edge] > r.sta_arrival for r in missed)


# ------------------------------------------------------------------ planted errors
def _first_stage(report, netlist, cell: str):
    """(input pin, output pin, output edge) of the first `cell` on a report's path."""
    cells = {i.name: i.cell for i in netlist.instances}
    rows = _pins(report)
    for a, b in zip(rows, rows[1:]):
        inst = b.pin.split("/")[0]
        if "/" in b.pin and a.pin.startswith(inst + "/") and cells[inst] == cell:
            return a.pin, b.pin, b.edge
    raise AssertionError(f"no {cell} on the path")


def _check_entry(adder, lib, report_edge: str, entry_pin: str, entry_edge: str,
                 margin: float = 100.0):
    """With the planted library, the rows of one report agree with OpenSTA before
    entry_pin and miss it there by more than `margin` times the tolerance."""
    t = G.time_graph(G.build_graph(lib, adder["netlist"]), TIN, LOAD)
    rows = G.report_rows(t, _pins(adder["reports"][report_edge]))
    k = [r.pin for r in rows].index(entry_pin)
    assert rows[k].edge == entry_edge
    for r in rows[:k]:
        assert r.arrival_error <= TOL and r.slew_error <= TOL, r
    assert max(rows[k].arrival_error, rows[k].slew_error) > margin * TOL, rows[k]
    items = path_items("rca4", rows)
    v = judge_worst("planted", items)
    assert not v.passed
    return rows[k]


@pytest.mark.parametrize("report_edge", EDGES)
def test_a_nand2_table_doubled_is_caught_where_it_enters(adder, five, report_edge):
    lib, _ = five
    rep = adder["reports"][report_edge]
    a_pin, y_pin, y_edge = _first_stage(rep, adder["netlist"], "NAND2_X1")
    related = a_pin.split("/")[1]
    nand = find_cell(lib, "NAND2_X1")
    arcs = []
    for a in nand.arcs:
        if a.related_pin == related and a.when is None:
            t = dict(a.tables)
            t[f"cell_{y_edge}"] = 2 * np.asarray(t[f"cell_{y_edge}"])
            a = replace(a, tables=t)
        arcs.append(a)
    planted = replace(lib, cells=[replace(c, arcs=arcs) if c.name == "NAND2_X1" else c
                                  for c in lib.cells])
    row = _check_entry(adder, planted, report_edge, y_pin, y_edge)
    assert row.calc_arrival > row.sta_arrival


@pytest.mark.parametrize("report_edge", EDGES)
def test_a_fanout_pins_capacitance_swapped_is_caught_where_it_enters(adder, five, report_edge):
    """rise_capacitance and fall_capacitance of the cell pin that the first gate
    output on the path drives, swapped: the error enters at that output.  With ABC's
    gate sizing that output is an INV_X4's on both paths (drive factor 0.25 on the
    load terms of this library), and the swap (NAND2_X1 A or B: 0.00017 or 0.00025
    pF) moves it by 2.4e-4 to 9e-4 ns (measured 2026-12-18), 24 to 90 times the
    tolerance: caught, and asked here to be more than 10 times it (100 times for the
    NAND2 table doubled)."""
    lib, _ = five
    rows = _pins(adder["reports"][report_edge])
    cells = {i.name: i.cell for i in adder["netlist"].instances}
    drv = next(r for r in rows if "/" in r.pin and r.pin.split("/")[1] == "Y")
    load = rows[rows.index(drv) + 1].pin
    cell, pin = cells[load.split("/")[0]], load.split("/")[1]
    c = find_cell(lib, cell)
    caps = dict(c.input_caps)
    caps[pin] = PinCap(rise=caps[pin].fall, fall=caps[pin].rise)
    planted = replace(lib, cells=[replace(x, input_caps=caps) if x.name == cell else x
                                  for x in lib.cells])
    _check_entry(adder, planted, report_edge, drv.pin, drv.edge, margin=10.0)


# ------------------------------------------------------------------ assigns
def test_outputs_joined_by_assign_are_timed_as_opensta_does(five, tmp_path):
    """Yosys writes `assign` for an output that is an input and for two outputs of one
    function; OpenSTA joins the nets (the driver's load holds both port loads), and
    so does the calculator."""
    lib, path = five
    items, rows, res = mapped_path_check(path, lib.header, CASES / "synthesis_shared_outputs.v",
                                         "shared_outputs", tmp_path, TIN, LOAD, from_port="b",
                                         to_port="z")
    assert len(re.findall(r"^\s*assign\b", res.netlist.read_text(), re.M)) == 2
    assert judge_worst("shared outputs", items).passed
    pins = sta.sta_arrivals(path, res.netlist, "shared_outputs", tmp_path / "shared_outputs.sdc",
                            from_port="b", to_port="z", work_dir=tmp_path)
    t = G.time_graph(G.build_graph(lib, G.read_netlist(res.netlist, "shared_outputs")), TIN, LOAD)
    drv = pins[-2]
    net = t.graph.net_of_pin[drv.pin]
    assert t.graph.net_of_pin["z"] == t.graph.net_of_pin["w"] == net
    assert (drv.cap_rise, drv.cap_fall) == pytest.approx((t.load[net]["rise"], t.load[net]["fall"]), abs=1e-9)
    assert t.load[net] == pytest.approx({"rise": 2 * LOAD[0], "fall": 2 * LOAD[1]})


# ------------------------------------------------------------------ Yosys's warnings
def test_a_yosys_warning_fails_yosys_map(five, tmp_path):
    """A wire driven twice: Yosys 0.69 warns, keeps one driver and maps; yosys_map
    fails on the warning and names it."""
    _, path = five
    with pytest.raises(synthesis.SynthesisError, match="multiple conflicting drivers"):
        synthesis.yosys_map(path, CASES / "synthesis_wire_driven_twice.v", "wire_driven_twice",
                            tmp_path / "m.v", work_dir=tmp_path)
    assert not (tmp_path / "m.v").exists()
