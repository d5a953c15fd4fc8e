"""The calculator on non_unate arcs (MUX2's S), against hand look-ups and OpenSTA.

mux_library() is the five-cell synthetic library of the mapped-design tests
(test_calc_graph.five_cell_library) plus MUX2_X1 (Y = S ? A1 : A0): A0 and A1 each
positive unate in two states of the other inputs; S positive unate in state
"!A0 & A1" and negative unate in state "A0 & !A1", every table of the negative state
NEG_OVER_POS times a separate draw of the positive one's formula (so the negative
state is the larger everywhere; swap=True exchanges the two states' tables, making
the positive one the larger).  Written with write_liberty, the library holds for S
the two states and the group with no condition, non_unate, entry by entry their
largest value.  skew=True adds two inverters whose one edge is late and sharp
(INV_SKEWF: falling output; INV_SKEWR: rising output), so that the latest arrival
and the largest slew at a MUX2 output come from different edges of its S.

variant_text() edits the written text of MUX2's S groups into the libraries the
OpenSTA measurement of calc.graph's docstring used: the group with no condition
scaled below both states ("small") or above them ("big"), removed ("states"), or the
states removed ("plain").  The check refuses those files (the group with no condition
must be the states' largest value), so the calculator reads them with check=False;
OpenSTA reads them without a word.

Tests marked ngspice run OpenSTA (sta) or Yosys; a missing tool fails them.
"""
from __future__ import annotations

import re
from dataclasses import replace

import numpy as np
import pytest

from elasticdelay import config, sta
from elasticdelay.calc import graph as G
from elasticdelay.calc.interp import bilinear
from elasticdelay.calc.paths import (PathError, Stage, arc_eval, find_arc, find_cell,
                                     out_edge_of, out_edges_of, propagate, timing_groups)
from elasticdelay.liberty.check import check_liberty
from elasticdelay.liberty.reader import read_library
from elasticdelay.liberty.tables import TABLES, ArcTables, CellTables, LibraryTables, PinCap
from elasticdelay.liberty.writer import write_liberty

from conftest import CASES
from test_calc_graph import five_cell_library, formula
from test_liberty_writer import CORNER, LOADS, SLEWS

TOL = config.CALC_STA_ABS_NS
EDGES = ("rise", "fall")
SEED_MUX = 20261218
#: every table of S's negative state over its positive one's (a separate draw each)
NEG_OVER_POS = 1.35
MUX_CAPS = {"A0": (0.00244, 0.00228), "A1": (0.00251, 0.00236), "S": (0.00412, 0.00377)}
MUX_STATES = {
    "A0": (("!A1 & !S", "(A1 == 1'b0) && (S == 1'b0)", "positive_unate"),
           ("A1 & !S", "(A1 == 1'b1) && (S == 1'b0)", "positive_unate")),
    "A1": (("!A0 & S", "(A0 == 1'b0) && (S == 1'b1)", "positive_unate"),
           ("A0 & S", "(A0 == 1'b1) && (S == 1'b1)", "positive_unate")),
    "S": (("!A0 & A1", "(A0 == 1'b0) && (A1 == 1'b1)", "positive_unate"),
          ("A0 & !A1", "(A0 == 1'b1) && (A1 == 1'b0)", "negative_unate")),
}
NETLIST = CASES / "non_unate_select.v"
TOP = "select_path"
LOAD = (0.011, 0.013)
#: input transitions (rise, fall), unequal, in both orders
TINS = {"slow_fall": (0.07, 0.5), "slow_rise": (0.5, 0.07)}


def mux_cell(swap: bool = False, mirror: bool = False) -> CellTables:
    rng = np.random.default_rng(SEED_MUX)
    tabs = {}
    for pin, states in MUX_STATES.items():
        for j, _ in enumerate(states):
            tilt = 0.1 * (2 * j - 1) if pin != "S" else 0.0
            tabs[(pin, j)] = formula(rng, 1.3, tilt, 0.08 + 0.05 * j)
    tabs[("S", 1)] = {t: NEG_OVER_POS * v for t, v in tabs[("S", 1)].items()}
    if swap:
        tabs[("S", 0)], tabs[("S", 1)] = tabs[("S", 1)], tabs[("S", 0)]
    if mirror:
        flip = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
                "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
        tabs = {k: {flip[t]: v for t, v in tt.items()} for k, tt in tabs.items()}
    arcs = [ArcTables(pin, "Y", sense, SLEWS.copy(), LOADS.copy(), tabs[(pin, j)],
                      when=when, sdf_cond=sdf)
            for pin, states in MUX_STATES.items() for j, (when, sdf, sense) in enumerate(states)]
    return CellTables("MUX2_X1", {"Y": "(A0 & !S) | (A1 & S)"},
                      {p: PinCap(*rc) for p, rc in MUX_CAPS.items()}, arcs)


def skew_cells() -> list:
    """INV_SKEWF (falling output 6 times INV's delay, 0.3 times its slew) and INV_SKEWR
    (the same on the rising output), from their own draw."""
    rng = np.random.default_rng(SEED_MUX + 1)
    out = []
    for name, edge in (("INV_SKEWF", "fall"), ("INV_SKEWR", "rise")):
        t = formula(rng, 1.0, 0.0, 0.08)
        t[f"cell_{edge}"] = 6.0 * t[f"cell_{edge}"]
        t[f"{edge}_transition"] = 0.3 * t[f"{edge}_transition"]
        out.append(CellTables(name, {"Y": "(!A)"}, {"A": PinCap(0.00233, 0.00219)},
                              [ArcTables("A", "Y", "negative_unate", SLEWS.copy(), LOADS.copy(), t)]))
    return out


def mux_library(name: str = "ed_mux_six", swap: bool = False, skew: bool = False,
                mirror: bool = False) -> LibraryTables:
    lib = five_cell_library(name)
    cells = list(lib.cells) + [mux_cell(swap, mirror)] + (skew_cells() if skew else [])
    return replace(lib, cells=cells)


def written(tmp_path, **kw):
    """(library read back, path) of mux_library(**kw) written with write_liberty."""
    lib = mux_library(**kw)
    tag = "".join(f"_{k}" for k, v in sorted(kw.items()) if v is True)
    path = write_liberty(lib, tmp_path / f"{lib.name}{tag}.lib")
    return read_library(path), path


# ------------------------------------------------------------------ variants
_GROUP = re.compile(r"      timing \(\) \{\n.*?\n      \}\n", re.S)


def _mux_s_groups(text: str):
    """(start, end, group text) of MUX2_X1's timing groups related to S."""
    c0 = text.index('  cell ("MUX2_X1")')
    c1 = text.find('  cell ("', c0 + 1)
    c1 = len(text) if c1 < 0 else c1
    out = []
    for m in _GROUP.finditer(text, c0, c1):
        if 'related_pin : "S";' in m.group():
            out.append((m.start(), m.end(), m.group()))
    assert len(out) == 3, "S: two states and the group with no condition"
    return out


def _scale_values(group: str, k: float) -> str:
    def row(m):
        return re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", lambda n: repr(k * float(n.group())), m.group())
    return re.sub(r'(?m)^            ".*', row, group)


def variant_text(text: str, variant: str) -> str:
    """The written text with MUX2's S groups edited (module docstring)."""
    groups = _mux_s_groups(text)
    plain = [g for g in groups if "when :" not in g[2]]
    states = [g for g in groups if "when :" in g[2]]
    assert len(plain) == 1 and "timing_sense : non_unate;" in plain[0][2]
    edits = {}          # start -> (end, new text)
    s0, e0, g0 = plain[0]
    if variant == "max":
        return text
    if variant == "small":
        edits[s0] = (e0, _scale_values(g0, 0.5))
    elif variant == "big":
        edits[s0] = (e0, _scale_values(g0, 3.0))
    elif variant == "states":
        edits[s0] = (e0, "")
    elif variant == "plain":
        for s, e, _ in states:
            edits[s] = (e, "")
    else:
        raise ValueError(variant)
    out, pos = [], 0
    for s in sorted(edits):
        e, new = edits[s]
        out += [text[pos:s], new]
        pos = e
    return "".join(out + [text[pos:]])


VARIANTS = ("max", "small", "big", "states", "plain")


def variant_library(tmp_path, variant: str, **kw):
    """(library read back with check=False, path) of a variant of the written library."""
    _, path = written(tmp_path, **kw)
    if variant == "max":
        return read_library(path), path
    tag = "".join(f"_{k}" for k, v in sorted(kw.items()) if v is True)
    vpath = tmp_path / f"ed_mux_{variant}{tag}.lib"
    vpath.write_text(variant_text(path.read_text(), variant))
    return read_library(vpath, check=False), vpath


# ------------------------------------------------------------------ worked out in the test
def _look(g: ArcTables, table: str, slew: float, load: float) -> float:
    return bilinear(g.index_1, g.index_2, g.tables[table], slew, load)


def by_hand_output(cell: CellTables, in_slew: dict, in_arr: dict, load: dict, pins=None):
    """At a cell's output Y, worked out in the test: per output edge, every candidate (input pin,
    input edge, group) with its arrival (in_arr[pin][edge] + delay; a pin or edge not in
    in_arr gives no arrival) and its slew.  in_slew: pin -> {edge: slew}."""
    cands = {e: [] for e in EDGES}
    for pin in (pins or cell.input_caps):
        for g in [a for a in cell.arcs if a.related_pin == pin]:
            for ie in EDGES:
                for oe in out_edges_of(g.sense, ie):
                    d = _look(g, f"cell_{oe}", in_slew[pin][ie], load[oe])
                    s = _look(g, f"{oe}_transition", in_slew[pin][ie], load[oe])
                    a = in_arr.get(pin, {}).get(ie)
                    cands[oe].append((pin, ie, g.when, None if a is None else a + d, s))
    return cands


# ------------------------------------------------------------------ the library
def test_the_mux_library_reads_back_with_a_non_unate_group(tmp_path):
    lib, path = written(tmp_path)
    assert check_liberty(path, header=lib.header, corner=CORNER) == []
    mux = find_cell(lib, "MUX2_X1")
    s = timing_groups(mux, "S", "Y")
    assert [(g.when, g.sense) for g in s] == [("!A0 & A1", "positive_unate"),
                                             ("A0 & !A1", "negative_unate"), (None, "non_unate")]
    for t in TABLES:
        pos, neg, plain = (np.asarray(g.tables[t]) for g in s)
        assert np.all(neg > pos), t                       # the negative state is the larger
        assert np.array_equal(plain, np.maximum(pos, neg))
    assert find_arc(mux, "S", "Y").sense == "non_unate"
    # every MUX2 table entry differs from every other
    vals = np.concatenate([np.asarray(a.tables[t]).ravel() for a in mux.arcs if a.when for t in TABLES])
    assert len(np.unique(vals)) == vals.size
    # swapped: the positive state is the larger, the group with no condition the same
    lib2, _ = written(tmp_path, swap=True)
    s2 = timing_groups(find_cell(lib2, "MUX2_X1"), "S", "Y")
    for t in TABLES:
        assert np.all(np.asarray(s2[0].tables[t]) > np.asarray(s2[1].tables[t]))
        assert np.array_equal(s2[2].tables[t], s[2].tables[t])


def test_the_variants_differ_from_the_written_library_only_in_s(tmp_path):
    _, path = written(tmp_path)
    text = path.read_text()
    blocks = _mux_s_groups(text)
    s0, e1 = blocks[0][0], blocks[-1][1]
    assert text[s0:e1] == "".join(g for *_, g in blocks)      # S's three groups in a row
    for v in VARIANTS:   # the edit touches them only
        edited = variant_text(text, v)
        assert edited.startswith(text[:s0]) and edited.endswith(text[e1:])
        assert (edited == text) == (v == "max")
    lib = read_library(path)
    mux = find_cell(lib, "MUX2_X1")
    pos, neg, plain = timing_groups(mux, "S", "Y")
    for v in VARIANTS:
        vl, _ = variant_library(tmp_path, v)
        vm = find_cell(vl, "MUX2_X1")
        assert [c.name for c in vl.cells] == [c.name for c in lib.cells]
        for other in ("A0", "A1"):
            assert all(np.array_equal(a.tables[t], b.tables[t]) for a, b in
                       zip(timing_groups(vm, other, "Y"), timing_groups(mux, other, "Y")) for t in TABLES)
        got = timing_groups(vm, "S", "Y")
        if v == "states":
            assert [g.when for g in got] == [pos.when, neg.when]
        elif v == "plain":
            assert [(g.when, g.sense) for g in got] == [(None, "non_unate")]
        else:
            for t in TABLES:
                u = np.asarray(got[2].tables[t])
                lo, hi = np.minimum(pos.tables[t], neg.tables[t]), np.maximum(pos.tables[t], neg.tables[t])
                if v == "small":
                    assert np.all(u < lo), t               # below both states everywhere
                elif v == "big":
                    assert np.all(u > hi), t
                else:
                    assert np.array_equal(u, hi)


# ------------------------------------------------------------------ edges and refusals
def test_out_edges_and_the_refusals_of_one_edge_functions(tmp_path):
    assert out_edges_of("non_unate", "rise") == out_edges_of("non_unate", "fall") == ("rise", "fall")
    assert out_edges_of("positive_unate", "fall") == ("fall",)
    assert out_edges_of("negative_unate", "fall") == ("rise",)
    with pytest.raises(PathError, match="both output edges"):
        out_edge_of("non_unate", "rise")
    with pytest.raises(PathError, match="not handled"):
        out_edges_of("unate_sideways", "rise")
    lib, _ = written(tmp_path)
    mux = find_cell(lib, "MUX2_X1")
    plain = find_arc(mux, "S", "Y")
    with pytest.raises(PathError, match="both output edges"):
        arc_eval(plain, "rise", 0.07, 0.01)
    for ie in EDGES:
        for oe in EDGES:
            e, d, s = arc_eval(plain, ie, 0.07, 0.01, out_edge=oe)
            assert e == oe and d == _look(plain, f"cell_{oe}", 0.07, 0.01)
            assert s == _look(plain, f"{oe}_transition", 0.07, 0.01)
    pos = timing_groups(mux, "S", "Y")[0]
    with pytest.raises(PathError, match="gives no fall output"):
        arc_eval(pos, "rise", 0.07, 0.01, out_edge="fall")
    # a chain follows one edge: a stage through S is refused, naming it; through A0 it runs
    fan = (("MUX2_X1", "S"),)
    with pytest.raises(PathError, match="stage X2 .*S->Y.*both output edges"):
        propagate(lib, [Stage("X1", "MUX2_X1", "A0", "Y", fan), Stage("X2", "MUX2_X1", "S", "Y")],
                  "rise", 0.07)
    with pytest.raises(PathError, match="stage X1"):
        propagate(lib, [Stage("X1", "MUX2_X1", "S", "Y")], "fall", 0.07)
    res = propagate(lib, [Stage("X1", "MUX2_X1", "A0", "Y", (("MUX2_X1", "A0"),)),
                          Stage("X2", "MUX2_X1", "A0", "Y", (), 0.01)], "fall", 0.07)
    assert [r.out_edge for r in res] == ["fall", "fall"]


# ------------------------------------------------------------------ the graph worked out in the test
def _graph(lib, cell0: str = "INV_X1"):
    return G.build_graph(lib, G.parse_netlist(NETLIST.read_text().replace("INV_X1", cell0), TOP))


def _check_by_hand(t: G.GraphTiming, lib, inst: str, arr: dict, slew_sources=None):
    """The calculator's arrivals (from `arr`, a start's arrivals) and slews at inst/Y
    against the hand look-ups over every group and both S edges; returns the hand
    candidates."""
    mux = find_cell(lib, "MUX2_X1")
    net = t.graph.net_of_pin[f"{inst}/Y"]
    in_slew = {p: t.slew[f"{inst}/{p}"] for p in mux.input_caps}
    in_arr = {p: arr.get(f"{inst}/{p}", {}) for p in mux.input_caps}
    cands = by_hand_output(mux, in_slew, in_arr, t.load[net])
    for oe in EDGES:
        arrivals = [c[3] for c in cands[oe] if c[3] is not None]
        assert arr[f"{inst}/Y"][oe] == pytest.approx(max(arrivals), rel=1e-13, abs=0)
        assert t.slew[f"{inst}/Y"][oe] == pytest.approx(max(c[4] for c in cands[oe]), rel=1e-13, abs=0)
    return cands


@pytest.mark.parametrize("tin", TINS.values(), ids=TINS.keys())
@pytest.mark.parametrize("swap", [False, True], ids=["neg_larger", "pos_larger"])
@pytest.mark.parametrize("mirror", [False, True], ids=["rise_later", "fall_later"])
def test_each_mux_output_edge_takes_the_latest_arrival_over_both_s_edges_and_every_group(
        tmp_path, mirror, swap, tin):
    """At u2/Y both edges of u2's S (u1's output) compete for each output edge: the
    calculator keeps the latest (checked against the hand look-ups over every group),
    the earliest misses by far.  With the MUX2's rise and fall tables as drawn, u1's
    rising output arrives later and wins; mirrored (rise and fall tables exchanged), the
    falling one does: both orders."""
    lib, _ = written(tmp_path, swap=swap, mirror=mirror)
    t = G.time_graph(_graph(lib), tin, LOAD)
    later = "fall" if mirror else "rise"
    for start in EDGES:
        arr = t.arrivals([("s", start)])
        # u1's S has one edge from one start; u2's S has both (u1's Y)
        assert set(arr["u1/S"]) == {"fall" if start == "rise" else "rise"}
        assert set(arr["u2/S"]) == set(EDGES) == set(arr["y"])
        _check_by_hand(t, lib, "u1", arr)
        cands = _check_by_hand(t, lib, "u2", arr)
        for oe in EDGES:
            s_cands = [c for c in cands[oe] if c[0] == "S"]
            best = max(s_cands, key=lambda c: c[3])
            assert best[1] == later
            # picking the earliest instead of the latest misses by far
            assert best[3] - min(c[3] for c in s_cands) > 100 * TOL


@pytest.mark.parametrize("skew", ["INV_SKEWF", "INV_SKEWR"])
def test_the_slew_is_the_largest_not_the_latest_arrivals(tmp_path, skew):
    """A skewed inverter before u1's S: one S edge arrives late and sharp, the other
    early and slow.  At u1/Y (all starts), the latest arrival of an edge comes from
    the late S edge, the largest slew from the other: the calculator keeps the
    largest slew (OpenSTA does, test_opensta_*), not the latest arrival's, in both
    orders."""
    lib, _ = written(tmp_path, skew=True)
    t = G.time_graph(_graph(lib, skew), 0.1, LOAD)
    arr = t.arrivals([("s", e) for e in EDGES])
    late = "fall" if skew == "INV_SKEWF" else "rise"
    assert arr["u1/S"][late] - arr["u1/S"][G.EDGES[1 - G.EDGES.index(late)]] > 0.1
    cands = _check_by_hand(t, lib, "u1", arr)
    for oe in EDGES:
        s_c = [c for c in cands[oe] if c[0] == "S"]
        latest = max(s_c, key=lambda c: c[3])
        assert latest[1] == late
        latest_slew = max(c[4] for c in s_c if c[1] == late)
        assert t.slew["u1/Y"][oe] - latest_slew > 100 * TOL
        assert max(s_c, key=lambda c: c[4])[1] != late


@pytest.mark.parametrize("variant,winner", [("small", "states"), ("big", "plain")])
def test_every_group_is_timed_and_the_largest_kept(tmp_path, variant, winner):
    """With the group with no condition below both states, the states give every
    delay and slew; above them, it does: the calculator keeps the largest in both
    orders, and the smallest would miss by far."""
    lib, _ = variant_library(tmp_path, variant)
    mux = find_cell(lib, "MUX2_X1")
    t = G.time_graph(_graph(lib), TINS["slow_fall"], LOAD)
    arr = t.arrivals([("s", "rise")])
    cands = _check_by_hand(t, lib, "u2", arr)
    for oe in EDGES:
        s_c = [c for c in cands[oe] if c[0] == "S"]
        for ie in EDGES:
            by_group = [c for c in s_c if c[1] == ie]
            assert len(by_group) == 2            # one state and the group with no condition
            top = max(by_group, key=lambda c: c[3])
            assert (top[2] is None) == (winner == "plain")
            assert top[3] - min(c[3] for c in by_group) > 100 * TOL
        assert t.slew["u2/Y"][oe] > min(c[4] for c in s_c) + 100 * TOL
    assert len(timing_groups(mux, "S", "Y")) == 3


# ------------------------------------------------------------------ report edges
class _Row:
    def __init__(self, pin, edge, time=0.0, slew=0.0, ref="x"):
        self.pin, self.edge, self.time, self.slew, self.ref = pin, edge, time, slew, ref


def test_a_report_may_take_either_edge_after_s_and_no_other(tmp_path):
    lib, _ = written(tmp_path)
    t = G.time_graph(_graph(lib), 0.07, LOAD)
    g = t.graph
    u1s = [a for a in g.arcs["u1"] if a.from_pin == "u1/S"][0]
    assert not u1s.unate and u1s.edge_pairs == {(i, o) for i in EDGES for o in EDGES}
    assert all(a.unate for a in g.arcs["u1"] if a.from_pin != "u1/S")
    pins = ["s", "u0/A", "u0/Y", "u1/S", "u1/Y", "u2/S", "u2/Y", "y"]
    for e1 in EDGES:
        for e2 in EDGES:
            G.check_edges(g, pins, ["rise", "rise", "fall", "fall", e1, e1, e2, e2])
    with pytest.raises(G.GraphError, match="edges differ"):   # the inverter does not keep an edge
        G.check_edges(g, pins, ["rise", "rise", "rise", "rise", "rise", "rise", "rise", "rise"])
    with pytest.raises(G.GraphError, match="edges differ"):   # a net does not turn one
        G.check_edges(g, pins, ["rise", "rise", "fall", "fall", "rise", "fall", "rise", "rise"])
    with pytest.raises(G.GraphError, match="both output edges"):
        G.path_edges(g, pins, "rise")
    assert G.path_edges(g, pins[:4], "rise") == ["rise", "rise", "fall", "fall"]
    # report_rows takes the report's edge after S, with the start edge's arrivals
    rise = t.arrivals([("s", "rise")])
    rows = [_Row(p, e, rise[p][e], t.slew[p][e]) for p, e in
            zip(pins, ["rise", "rise", "fall", "fall", "fall", "fall", "rise", "rise"])]
    got = G.report_rows(t, [_Row("input external delay", "rise", ref=None)] + rows, ["s"])
    assert [(r.pin, r.edge) for r in got] == [(r.pin, r.edge) for r in rows]
    assert all(r.arrival_error == 0 and r.slew_error == 0 for r in got)
    # merging a rise and a fall start pin by pin is refused through S
    class P:
        def __init__(self, pin):
            self.pin = pin
    with pytest.raises(G.GraphError, match="both output edges"):
        G.path_rows(t, [P(p) for p in pins], ["s"])


# ------------------------------------------------------------------ against OpenSTA
def _sta_rows(lib, path, work, tin, netlist_text):
    """The calculator beside OpenSTA's four reports from s (rising and falling start,
    ending rising and falling): CheckedRow-like tuples (start, to_edge, PathRow), and the
    reports."""
    work.mkdir(parents=True, exist_ok=True)
    nl = work / f"{TOP}.v"
    nl.write_text(netlist_text)
    tu, cu = sta.sdc_units(lib.header)
    sdc = sta.write_sdc(work / f"{TOP}.sdc", tin, LOAD, time_unit=tu, cap_unit=cu)
    t = G.time_graph(G.build_graph(lib, G.parse_netlist(netlist_text, TOP)), tin, LOAD)
    out, reps = [], {}
    for to_edge in EDGES:
        r = sta.sta_reports(path, nl, TOP, sdc, from_port="s", to_edge=to_edge, work_dir=work)
        for start in EDGES:
            rep = sta.parse_report(r[start])
            reps[(start, to_edge)] = rep
            assert rep.rows[-1].pin == "y" and rep.rows[-1].edge == to_edge
            out += [(start, to_edge, x) for x in G.report_rows(t, rep.rows, ["s"])]
    return t, out, reps


@pytest.mark.ngspice
@pytest.mark.parametrize("mirror", [False, True], ids=["rise_later", "fall_later"])
@pytest.mark.parametrize("tin", TINS.values(), ids=TINS.keys())
@pytest.mark.parametrize("variant", VARIANTS)
def test_the_calculator_matches_opensta_through_s_pins(tmp_path, variant, tin, mirror):
    """Every pin of OpenSTA's paths from s through two S pins, both start edges and
    both end edges, on each variant: OpenSTA times the states with their own senses
    and the group with no condition, and keeps the largest; so does the calculator
    (within config.CALC_STA_ABS_NS).  On the variants where they differ, timing the
    group with no condition alone ("small") or the states alone ("big") misses.  At
    u2's S the reported edge is the later one over both (rise as drawn, fall with the
    rise and fall tables mirrored), whatever the start and end edges."""
    lib, path = variant_library(tmp_path, variant, mirror=mirror)
    t, rows, reps = _sta_rows(lib, path, tmp_path / "sta", tin, NETLIST.read_text())
    assert len(rows) == 4 * 8
    worst = max(max(r.arrival_error, r.slew_error) for _, _, r in rows)
    assert worst <= TOL, [(s, e, r) for s, e, r in rows if max(r.arrival_error, r.slew_error) > TOL][:3]
    # both edges at u1's S were reported; at u2's S, OpenSTA's path takes the S edge
    # whose arrival at y (the end edge) is the later, as the calculator does, and the
    # earlier one would miss by far
    assert {r.edge for _, _, r in rows if r.pin == "u1/S"} == set(EDGES)
    delay = {(ie, oe): d for frm, ie, to, oe, d in t.delays["u2"] if frm == "u2/S"}
    for (start, to_edge), rep in reps.items():
        a = t.arrivals([("s", start)])["u2/S"]
        cand = {ie: a[ie] + delay[(ie, to_edge)] for ie in EDGES}
        s_edge = next(r.edge for r in rep.rows if r.pin == "u2/S")
        assert s_edge == max(cand, key=cand.get)
        assert abs(cand["rise"] - cand["fall"]) > 100 * TOL
        print(f"  {variant} {start}->{to_edge}: u2/S {s_edge}, by {abs(cand['rise'] - cand['fall']):.4f} ns")
    if variant in ("small", "big"):
        # one rule alone: the states only, or the group with no condition only
        keep = "plain" if variant == "small" else "states"
        alone, _ = variant_library(tmp_path, keep, mirror=mirror)
        ta = G.time_graph(G.build_graph(alone, G.parse_netlist(NETLIST.read_text(), TOP)), tin, LOAD)
        missed = 0
        for start, _, r in rows:
            a = ta.arrivals([("s", start)])
            if r.pin in a and r.edge in a[r.pin]:
                missed += abs(a[r.pin][r.edge] - r.sta_arrival) > 100 * TOL
        assert missed >= 4
    print(f"\n{variant} {tin}: {len(rows)} rows, largest |calculator - OpenSTA| {worst:.3g} ns")


@pytest.mark.ngspice
@pytest.mark.parametrize("skew", ["INV_SKEWF", "INV_SKEWR"])
def test_opensta_keeps_the_largest_slew_and_the_latest_arrival(tmp_path, skew):
    """A skewed inverter before u1's S (the calculator's side:
    test_the_slew_is_the_largest_not_the_latest_arrivals): OpenSTA's slew at u1/Y is
    the largest over both S edges, not the one of the path's own arc, and at u2/Y the
    arrival is the latest over both edges of u2's S; the calculator matches both."""
    lib, path = written(tmp_path, skew=True)
    text = NETLIST.read_text().replace("INV_X1", skew)
    t, rows, reps = _sta_rows(lib, path, tmp_path / "sta", 0.1, text)
    assert max(max(r.arrival_error, r.slew_error) for _, _, r in rows) <= TOL
    late = "fall" if skew == "INV_SKEWF" else "rise"
    mux = find_cell(lib, "MUX2_X1")
    cl = t.load[t.graph.net_of_pin["u1/Y"]]
    checked = 0
    for (start, to_edge), rep in reps.items():
        pins = {r.pin: r for r in rep.rows if r.ref is not None}
        s_edge, y = pins["u1/S"].edge, pins["u1/Y"]
        # the path's own arcs' slew (every group) at u1/Y, against the pin's slew
        own = max(_look(g, f"{y.edge}_transition", t.slew["u1/S"][s_edge], cl[y.edge])
                  for g in timing_groups(mux, "S", "Y") if y.edge in out_edges_of(g.sense, s_edge))
        if s_edge == late:
            assert y.slew - own > 100 * TOL          # OpenSTA's slew is another edge's
            checked += 1
        assert y.slew == pytest.approx(t.slew["u1/Y"][y.edge], abs=TOL)
    assert checked == 2
