"""Designs mapped by Yosys/ABC onto a six-cell library holding MUX2_X1, and the
calculator against OpenSTA along paths through MUX2 select pins.

The library is test_calc_non_unate.mux_library() (INV_X1, INV_X4, NAND2_X1, NOR2_X1,
AOI21_X1 and MUX2_X1; synthetic tables, every value different; MUX2's S with a
positive and a negative state and a non_unate group with no condition), written with
write_liberty.  The designs: the 4-bit 4:1 multiplexer src/elasticdelay/synthesis/
mux4.v and the 4-bit adder rca4.v.  The main job's step (main_job.step_yosys) is run
on a state whose std, lvt and hvt libraries are copies of that library, as it is, with
one flavour's library gone, and with a planted offset on one flavour's rows.  A
missing yosys or sta fails these tests.
"""
from __future__ import annotations

import numpy as np
import pytest

from elasticdelay import config, synthesis
from elasticdelay.calc import graph as G
from elasticdelay.calc.paths import arc_eval, find_arc, find_cell
from elasticdelay.gates import judge_worst
from elasticdelay.liberty.check import check_liberty
from elasticdelay.liberty.reader import read_library
from elasticdelay.liberty.tables import TABLES
from elasticdelay.liberty.writer import write_liberty
from elasticdelay.mapped_path import PathSpec, mapped_path_check
from dataclasses import replace

from test_calc_non_unate import mux_library
from test_liberty_writer import CORNER
from test_synthesis import _simulate

pytestmark = pytest.mark.ngspice

TOL = config.CALC_STA_ABS_NS
EDGES = ("rise", "fall")
TIN = (0.07, 0.09)
LOAD = (0.011, 0.013)
SIX = ("INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1", "MUX2_X1")
#: the mux's compared paths: from each select input, ending rising and falling
MUX_PATHS = [PathSpec(from_port=f"sel[{k}]", to_edge=e) for k in (0, 1) for e in EDGES]


@pytest.fixture(scope="module")
def six(tmp_path_factory):
    lib = mux_library()
    path = write_liberty(lib, tmp_path_factory.mktemp("lib") / "ed_mux_six.lib")
    return read_library(path), path


@pytest.fixture(scope="module")
def mux(six, tmp_path_factory):
    lib, path = six
    work = tmp_path_factory.mktemp("mux4")
    items, rows, res = mapped_path_check(path, lib.header, synthesis.design_path("mux4.v"),
                                         "mux4", work, TIN, LOAD, paths=MUX_PATHS)
    return dict(items=items, rows=rows, res=res, netlist=G.read_netlist(res.netlist, "mux4"))


def test_the_six_cell_library_reads_clean(six):
    lib, path = six
    assert check_liberty(path, header=lib.header, corner=CORNER) == []
    assert [c.name for c in lib.cells] == list(SIX)


def test_abc_maps_the_multiplexer_onto_mux2_and_it_selects(mux, six):
    lib, _ = six
    res, n = mux["res"], mux["netlist"]
    assert res.route == "abc+sizing"
    assert res.cells == {"MUX2_X1": 12}
    rng = np.random.default_rng(20261218)
    words = [tuple(int(x) for x in rng.integers(0, 16, 4)) for _ in range(12)] + [(0, 15, 5, 10)]
    for d in words:
        for sel in range(4):
            v = {f"d{j}[{i}]": bool(d[j] >> i & 1) for j in range(4) for i in range(4)}
            v.update({f"sel[{i}]": bool(sel >> i & 1) for i in range(2)})
            net = _simulate(lib, n, v)
            assert sum(net[n.net(f"y[{i}]")] << i for i in range(4)) == d[sel], (d, sel)


def test_the_calculator_matches_opensta_through_select_pins(mux):
    rows, items = mux["rows"], mux["items"]
    v = judge_worst("calculator vs OpenSTA on the mapped multiplexer", items)
    assert v.passed, v.text()
    worst = max(max(r.arrival_error, r.slew_error) for r in rows)
    assert worst <= TOL
    cells = {i.name: i.cell for i in mux["netlist"].instances}
    s_pins = [(r.path, r.start, r.pin, r.edge) for r in rows
              if "/" in r.pin and r.pin.endswith("/S") and cells[r.pin.split("/")[0]] == "MUX2_X1"]
    # every report crosses a select pin; both select inputs, both edges at S, both end edges
    reports = {(r.path, r.start) for r in rows}
    assert len(reports) == 2 * len(MUX_PATHS)
    assert {(p, s) for p, s, _, _ in s_pins} == reports
    assert {e for *_, e in s_pins} == set(EDGES)
    assert {r.path for r in rows} == {p.label for p in MUX_PATHS}
    ends = {(r.path, r.start): r.edge for r in rows if r.pin.startswith("y[")}
    assert {ends[k] for k in ends} == set(EDGES)
    print(f"\nmux4 mapped: {mux['res'].cells}; {len(rows)} rows over {len(reports)} reports, "
          f"{len(s_pins)} at a select pin; largest calculator-OpenSTA difference {worst:.3g} ns")


class _Row:
    def __init__(self, r):
        self.pin, self.edge, self.time, self.slew, self.ref = (r.pin, r.edge, r.sta_arrival,
                                                               r.sta_slew, "x")


def test_a_mux2_select_table_doubled_is_caught_where_it_enters(mux, six):
    """In each report, the S group with no condition's table of the output edge that
    follows the first select pin, doubled: the calculator agrees with OpenSTA before
    that output and misses it there by far (the planted library's calculator against
    OpenSTA's reports on the written one)."""
    from dataclasses import replace
    lib, _ = six
    cells = {i.name: i.cell for i in mux["netlist"].instances}
    mux2 = find_cell(lib, "MUX2_X1")
    by_report = {}
    for r in mux["rows"]:
        by_report.setdefault((r.path, r.start), []).append(r)
    assert len(by_report) == 2 * len(MUX_PATHS)
    for (path, start), rows in by_report.items():
        k = next(i for i, r in enumerate(rows)
                 if r.pin.endswith("/S") and cells.get(r.pin.split("/")[0]) == "MUX2_X1")
        y = rows[k + 1]
        assert y.pin == rows[k].pin[:-1] + "Y"

        def double(a):
            t = dict(a.tables)
            t[f"cell_{y.edge}"] = 2 * np.asarray(t[f"cell_{y.edge}"])
            return replace(a, tables=t)

        arcs = [double(a) if a.related_pin == "S" and a.when is None else a for a in mux2.arcs]
        planted = replace(lib, cells=[replace(c, arcs=arcs) if c.name == "MUX2_X1" else c
                                      for c in lib.cells])
        t = G.time_graph(G.build_graph(planted, mux["netlist"]), TIN, LOAD)
        got = G.report_rows(t, [_Row(r) for r in rows], [path.split()[1]])
        for r in got[:k + 1]:
            assert r.arrival_error <= TOL and r.slew_error <= TOL, r
        assert got[k + 1].calc_arrival - got[k + 1].sta_arrival > 100 * TOL, (path, start, got[k + 1])


def test_every_1v8_cell_kind_is_among_the_mapped_designs(six, mux, tmp_path):
    """The adder (ABC with gate sizing: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1)
    and the multiplexer (MUX2_X1) hold the six cells between them; ABC's mapping
    alone (sizing=False) gives no INV_X4 (synthesis.ABC_SCRIPT's comment)."""
    lib, path = six
    items, rows, res = mapped_path_check(path, lib.header, synthesis.design_path("rca4.v"),
                                         "rca4", tmp_path, TIN, LOAD)
    assert judge_worst("adder", items).passed
    assert set(res.cells) | set(mux["res"].cells) == set(SIX)
    assert "INV_X4" in res.cells and "MUX2_X1" not in res.cells
    plain = synthesis.yosys_map(path, synthesis.design_path("rca4.v"), "rca4",
                                tmp_path / "rca4_plain.v", sizing=False, work_dir=tmp_path)
    assert plain.route == "abc" and "INV_X4" not in plain.cells and "INV_X1" in plain.cells
    print(f"\nrca4 on the six-cell library: {res.cells}; without sizing: {plain.cells}")


def test_the_buffer_given_to_abc_is_two_inverter_look_ups(six, tmp_path):
    """abc_buffer_library: no figure made up; each entry two INV_X1 look-ups in a
    row (checked here at every grid point), pin capacitances INV_X1's, a note that
    says it is no cell of the library."""
    lib, _ = six
    p = synthesis.abc_buffer_library(lib, tmp_path / "buf.lib")
    b = read_library(p)
    (cell,) = b.cells
    assert cell.name == synthesis.ABC_BUFFER and cell.functions == {"Y": "A"}
    inv = find_cell(lib, "INV_X1")
    assert cell.input_caps["A"] == inv.input_caps["A"]
    arc = find_arc(inv, "A", "Y")
    (barc,) = cell.arcs
    assert barc.sense == "positive_unate"
    cap = inv.input_caps["A"]
    for i, s in enumerate(arc.index_1):
        for j, c in enumerate(arc.index_2):
            for e in EDGES:
                mid, d1, s1 = arc_eval(arc, e, s, cap.fall if e == "rise" else cap.rise)
                _, d2, s2 = arc_eval(arc, mid, s1, c)
                assert barc.tables[f"cell_{e}"][i][j] == d1 + d2
                assert barc.tables[f"{e}_transition"][i][j] == s2
    assert any("no cell of" in n and "nothing here is measured" in n for n in b.notes)
    assert all(t in barc.tables for t in TABLES)


# ------------------------------------------------------------------ the main job's step
def _state(tmp_path, six, flavours=("std", "lvt", "hvt")):
    """A RunState as the main job leaves it after its liberty step, each 1.8 V
    flavour's library being the six-cell synthetic one (its own copy)."""
    from elasticdelay.pipeline import RunState
    lib, path = six
    libs = {}
    for f in flavours:
        p = tmp_path / f"ed_{f}.lib"
        p.write_text(path.read_text())
        libs[f] = {CORNER.name: p}
    models = {f: {c: None for c in config.LIBRARY_CELLS} for f in flavours}
    return RunState(out=tmp_path / "out", kit=None, header=lib.header, models=models, libs=libs)


def _verdicts(state):
    maps = [v for v in state.verdicts if v.gate.startswith("Yosys maps")]
    paths = [v for v in state.verdicts if v.gate.startswith("calculator vs OpenSTA along the mapped adder")]
    assert len(maps) == len(paths) == 1
    return maps[0], paths[0]


def test_step_yosys_maps_and_times_both_designs_on_every_1v8_flavour(six, tmp_path):
    from elasticdelay.main_job import step_yosys
    from elasticdelay.report import write_report
    state = _state(tmp_path, six)
    step_yosys(state, CORNER)
    maps, paths = _verdicts(state)
    assert maps.passed, maps.text()
    assert paths.passed, paths.text()
    figs = state.figures["yosys"]["flavours"]
    assert sorted(figs) == ["hvt", "lvt", "std"]
    for f, fig in figs.items():
        assert fig["designs"]["mux4"]["holds_mux2"] and fig["designs"]["mux4"]["cells"] == {"MUX2_X1": 12}
        assert fig["all_cells"] and fig["missing_cells"] == []
        assert fig["designs"]["rca4"]["worst_abs_ns"] <= TOL
        assert {r["pin"].split("/")[-1] for r in fig["designs"]["mux4"]["rows"]} >= {"S", "Y"}
        assert {i.name.split()[0] for i in paths.items} == {"std", "lvt", "hvt"}
    # the std adder's figures as before
    assert state.figures["yosys"]["cells"] == figs["std"]["designs"]["rca4"]["cells"]
    text = write_report(state).read_text()
    assert "| lvt | mux4 | MUX2_X1 x12 (abc+sizing) | yes |" in text


def test_step_yosys_fails_on_one_flavour_alone(six, tmp_path):
    """lvt's library gone: only lvt's items fail, and both verdicts with them."""
    from elasticdelay.main_job import step_yosys
    state = _state(tmp_path, six)
    state.libs["lvt"][CORNER.name].unlink()
    state.models["lvt"] = {"INV_X1": None}       # as in CI: the committed sample is taken
    step_yosys(state, CORNER)
    maps, paths = _verdicts(state)
    assert not maps.passed and not paths.passed
    assert {i.name.split()[0].rstrip(":") for i in maps.failures()} == {"lvt"}
    assert {i.name.split()[0].rstrip(":") for i in paths.failures()} == {"lvt"}
    assert all(i.ok for i in paths.items if not i.name.startswith("lvt"))


@pytest.mark.parametrize("where", [0, -1], ids=["first_row", "last_row"])
@pytest.mark.parametrize("factor,ok", [(1.01, False), (0.99, True)], ids=["past", "within"])
def test_one_flavours_row_just_past_the_limit_fails_the_gate(six, tmp_path, monkeypatch, factor,
                                                              ok, where):
    """A planted offset of the calculator's arrival at one row of each of hvt's
    multiplexer reports (the first row or the last: the largest difference first or
    last in the list; a test-time wrapper of mapped_path.report_rows, not a switch in
    the product): just past config.CALC_STA_ABS_NS it fails the gate on those items
    alone, just within it passes; the worst difference reported for hvt's multiplexer
    is the planted one, the largest, in both places."""
    from elasticdelay import mapped_path
    from elasticdelay.main_job import step_yosys
    real = mapped_path.report_rows

    def planted(timing, rows, from_ports=None):
        out = real(timing, rows, from_ports)
        if timing.graph.netlist.top == "mux4" and "ed_hvt" in str(planted.lib):
            r = out[where]
            out[where] = replace(r, calc_arrival=r.sta_arrival + factor * TOL)
        return out

    real_check = mapped_path.mapped_path_check

    def check(lib_path, *a, **k):
        planted.lib = lib_path
        return real_check(lib_path, *a, **k)

    monkeypatch.setattr(mapped_path, "report_rows", planted)
    monkeypatch.setattr(mapped_path, "mapped_path_check", check)
    state = _state(tmp_path, six)
    step_yosys(state, CORNER)
    maps, paths = _verdicts(state)
    assert maps.passed
    assert paths.passed == ok
    figs = state.figures["yosys"]["flavours"]
    assert figs["hvt"]["designs"]["mux4"]["worst_abs_ns"] == pytest.approx(factor * TOL, rel=1e-6)
    assert figs["std"]["designs"]["mux4"]["worst_abs_ns"] < 0.1 * TOL
    if not ok:
        bad = paths.failures()
        assert len(bad) == 2 * len(MUX_PATHS)      # one row of each report
        assert all(i.name.startswith("hvt mux4") and i.name.endswith("arrival") for i in bad)
