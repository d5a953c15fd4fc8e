"""The calculator on a mapped netlist (elasticdelay.calc.graph), with no tool run:
the netlist parser (an unknown line raises), the timing graph's checks, the worst
arrival and the worst slew at a pin with two arcs into it (unequal inputs, both
orders), net loads (rise/fall pin capacitance plus port loads, ports joined by an
`assign`), the arrivals of one start edge, and the table look-up off the grid, in
the last interval and beyond it.

five_cell_library() is the synthetic library of the mapped-design tests
(test_synthesis): INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, every input-to-Y arc
negative_unate, one arc per side-input state with `when` (three for AOI21's B1,
which cross so that no state is the largest everywhere), every table from a
formula in (slew, load) with coefficients drawn per cell, pin, state and table
(fixed seed), so that every value differs.
"""
from __future__ import annotations

import numpy as np
import pytest

from elasticdelay.calc import graph as G
from elasticdelay.calc.paths import arc_eval, find_arc, find_cell, timing_groups
from elasticdelay.liberty.tables import TABLES, ArcTables, CellTables, LibraryTables, PinCap

from conftest import CASES
from test_liberty_writer import LOADS, SLEWS, inv_library

SEED = 20261219
#: (d0, slew, load, slew x load, slew^2, sqrt(load)) of each table, before the
#: per-arc draw and the cell's drive factor on the load terms
BASE = {
    "cell_rise": (0.021, 0.23, 6.1, 1.9, 0.04, 0.2),
    "cell_fall": (0.015, 0.17, 4.3, 1.3, 0.03, 0.1),
    "rise_transition": (0.009, 0.41, 11.3, 2.2, 0.01, 0.3),
    "fall_transition": (0.007, 0.33, 8.1, 1.7, 0.01, 0.2),
}
#: name, function, {pin: (rise_capacitance, fall_capacitance) pF}, {pin: [(when, sdf_cond)]},
#: drive factor on the load terms (INV_X4 drives 4 x harder than INV_X1)
CELLS = (
    ("INV_X1", "(!A)", {"A": (0.00231, 0.00214)}, {"A": [(None, None)]}, 1.0),
    ("INV_X4", "(!A)", {"A": (0.00902, 0.00861)}, {"A": [(None, None)]}, 0.25),
    ("NAND2_X1", "(!(A&B))", {"A": (0.00243, 0.00226), "B": (0.00257, 0.00232)},
     {"A": [("B", "B == 1'b1")], "B": [("A", "A == 1'b1")]}, 1.2),
    ("NOR2_X1", "(!(A|B))", {"A": (0.00262, 0.00247), "B": (0.00271, 0.00239)},
     {"A": [("!B", "B == 1'b0")], "B": [("!A", "A == 1'b0")]}, 1.55),
    ("AOI21_X1", "(!((A1&A2)|B1))",
     {"A1": (0.00248, 0.00233), "A2": (0.00254, 0.00229), "B1": (0.00266, 0.00241)},
     {"A1": [("A2 & !B1", "(A2 == 1'b1) && (B1 == 1'b0)")],
      "A2": [("A1 & !B1", "(A1 == 1'b1) && (B1 == 1'b0)")],
      "B1": [("!A1 & !A2", "(A1 == 1'b0) && (A2 == 1'b0)"),
             ("!A1 & A2", "(A1 == 1'b0) && (A2 == 1'b1)"),
             ("A1 & !A2", "(A1 == 1'b1) && (A2 == 1'b0)")]}, 1.7),
)


def formula(rng, drive: float, tilt: float, s_mid: float) -> dict:
    """Four tables: each a formula with drawn coefficients, monotonic in load, every
    transition positive; `tilt` scales the whole table by 1 + tilt * ln(S / s_mid)
    (states of one pin that cross)."""
    S, C = np.meshgrid(SLEWS, LOADS, indexing="ij")
    out = {}
    for t in TABLES:
        d0, ks, kc, ksc, ks2, kr = np.array(BASE[t]) * rng.uniform(0.85, 1.15, 6)
        v = d0 + ks * S + drive * kc * C + ksc * S * C + ks2 * S ** 2 + drive * kr * np.sqrt(C)
        out[t] = v * (1.0 + tilt * np.log(S / s_mid))
    return out


def five_cell_library(name: str = "ed_synth_five") -> LibraryTables:
    rng = np.random.default_rng(SEED)
    cells = []
    for cname, func, caps, states, drive in CELLS:
        arcs = []
        for pin, conds in states.items():
            n = len(conds)
            for j, (when, sdf) in enumerate(conds):
                tilt = 0.2 * (j - (n - 1) / 2)
                arcs.append(ArcTables(pin, "Y", "negative_unate", SLEWS.copy(), LOADS.copy(),
                                      formula(rng, drive, tilt, 0.08 + 0.05 * j),
                                      when=when, sdf_cond=sdf))
        cells.append(CellTables(cname, {"Y": func},
                                {p: PinCap(*rc) for p, rc in caps.items()}, arcs))
    return inv_library(cells, name=name)


# ------------------------------------------------------------------ the library
def test_five_cell_library_values_differ_everywhere():
    lib = five_cell_library()
    seen = []
    for c in lib.cells:
        for a in c.arcs:
            for t in TABLES:
                v = np.asarray(a.tables[t])
                assert np.all(np.diff(v, axis=1) > 0), (c.name, a.name, t)  # grows with the load
                assert len(np.unique(v)) == v.size, (c.name, a.name, t)
                if "transition" in t:
                    assert np.all(v > 0)
                seen.append(v)
    flat = np.concatenate([v.ravel() for v in seen])
    assert len(np.unique(flat)) == flat.size  # no value repeats across cells, arcs, states
    caps = [x for c in lib.cells for p in c.input_caps.values() for x in (p.rise, p.fall)]
    assert len(set(caps)) == len(caps)


def test_aoi21_b1_states_cross():
    """The largest-over-states arc of B1 takes entries from more than one state."""
    aoi = find_cell(five_cell_library(), "AOI21_X1")
    states = [a for a in aoi.arcs if a.related_pin == "B1"]
    plain = find_arc(aoi, "B1", "Y")
    for t in TABLES:
        winners = {int(k) for k in np.argmax(np.stack([s.tables[t] for s in states]), axis=0).ravel()}
        assert len(winners) >= 2, t
        assert np.array_equal(plain.tables[t], np.maximum.reduce([s.tables[t] for s in states]))


# ------------------------------------------------------------------ parsing
CASE = CASES / "graph_two_bits_mapped.v"


def case_netlist():
    return G.read_netlist(CASE, "two_bits")


def test_the_case_netlist_parses():
    n = case_netlist()
    assert n.inputs == ("a[0]", "a[1]", "b")
    assert n.outputs == ("s[0]", "s[1]", "t", "u")
    assert [(i.name, i.cell) for i in n.instances] == [
        ("_2_", "INV_X1"), ("_3_", "NAND2_X1"), ("_4_", "NOR2_X1"), ("_5_", "AOI21_X1")]
    assert dict(n.instances[3].conns) == {"A1": "a[0]", "A2": "_1_", "B1": "a[1]", "Y": "s[1]"}
    # `assign t = s[1]` and `assign u = b` join nets
    assert n.net("t") == n.net("s[1]") == "s[1]"
    assert n.net("u") == n.net("b") == "b"
    assert n.net("_0_") == "_0_"


def _with(line: str, before: str = "endmodule") -> tuple[str, int]:
    """The case netlist with `line` put before the first `before` line; its line number."""
    lines = CASE.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.strip().startswith(before))
    return "\n".join(lines[:k] + [line] + lines[k:]) + "\n", k + 1


@pytest.mark.parametrize("line,expect", [
    ("  assign t = a[0] & b;", "not a net"),                  # an expression
    ("  assign u = 1'h0;", "not a net"),                      # a constant
    ("  assign u = {a[0], b};", "not a net"),                 # a concatenation
    ("  INV_X1 _9_ (a[0], _0_);", "not understood"),          # positional connections
    ("  (* keep *) INV_X1 _9_ (.A(a[0]), .Y(_0_));", "not understood"),  # an attribute
    ("  always @(*) q = b;", "not understood"),
    ("  inout c;", "not handled"),
    ("  reg r;", "not handled"),
    ("  INV_X1 _9_ (.A({a[0], b}), .Y(_0_));", "not understood"),
    ("  INV_X1 _9_ (.A(c9), .Y(_0_));", "not declared"),
    ("  INV_X1 _9_ (.A(a), .Y(_0_));", "2-bit vector"),
    ("  INV_X1 _9_ (.A(a[2]), .Y(_0_));", "outside its declaration"),
    ("  INV_X1 _9_ (.A(), .Y(_0_));", "not connected"),
    ("  INV_X1 _9_ (.A(b), .A(b), .Y(_0_));", "connected twice"),
    ("  some_word_alone;", "not understood"),
])
def test_an_unknown_line_raises_naming_it(line, expect):
    text, no = _with(line)
    with pytest.raises(G.NetlistError, match=expect) as e:
        G.parse_netlist(text, "two_bits")
    assert f"line {no}" in str(e.value)


def test_other_malformed_netlists_raise():
    text = CASE.read_text()
    with pytest.raises(G.NetlistError, match="after endmodule"):
        G.parse_netlist(text + "module other(x);\n  input x;\nendmodule\n", "two_bits")
    with pytest.raises(G.NetlistError, match="expected 'other'"):
        G.parse_netlist(text, "other")
    with pytest.raises(G.NetlistError, match="no ';'"):
        G.parse_netlist(text.replace("endmodule", "  INV_X1 _9_ (.A(b), .Y(_0_))"), "two_bits")
    with pytest.raises(G.NetlistError, match="no endmodule"):
        G.parse_netlist(text.replace("endmodule", ""), "two_bits")
    with pytest.raises(G.NetlistError, match="unclosed"):
        G.parse_netlist(text.replace("endmodule", "/* endmodule"), "two_bits")
    with pytest.raises(G.NetlistError, match="declared neither"):
        G.parse_netlist(text.replace("  output u;\n", ""), "two_bits")
    with pytest.raises(G.NetlistError, match="where `module`"):
        G.parse_netlist("wire x;\n" + text, "two_bits")


@pytest.mark.parametrize("line,expect", [
    ("  INV_X1 _9_ (.A(b), .Y(_0_));", "driven twice"),
    ("  BUF_X1 _9_ (.A(b), .Y(_0_));", "no cell BUF_X1"),
    ("  INV_X1 _9_ (.A(b), .C(b), .Y(_0_));", "has no pin"),
    ("  NAND2_X1 _9_ (.A(b), .Y(_7_));", "not connected"),
    ("  INV_X1 _9_ (.A(_7_), .Y(_8_));\n  INV_X1 _10_ (.A(_8_), .Y(_7_));", "loop"),
    ("  INV_X1 _9_ (.A(_7_), .Y(_8_));", "no driver"),
])
def test_a_netlist_the_graph_cannot_time_raises(line, expect):
    text, _ = _with("  wire _7_;\n  wire _8_;\n" + line)
    n = G.parse_netlist(text, "two_bits")
    with pytest.raises(G.NetlistError, match=expect):
        G.build_graph(five_cell_library(), n)


# ------------------------------------------------------------------ loads
def test_net_loads_are_the_edges_pin_capacitances_plus_port_loads():
    lib = five_cell_library()
    t = G.time_graph(G.build_graph(lib, case_netlist()), 0.07, (0.011, 0.013))
    cap = {(c.name, p): v for c in lib.cells for p, v in c.input_caps.items()}
    nor_a, aoi_a2 = cap[("NOR2_X1", "A")], cap[("AOI21_X1", "A2")]
    assert t.load["_1_"] == {"rise": nor_a.rise + aoi_a2.rise, "fall": nor_a.fall + aoi_a2.fall}
    assert t.load["_0_"]["rise"] == cap[("NAND2_X1", "A")].rise
    assert t.load["_0_"]["fall"] == cap[("NAND2_X1", "A")].fall
    # s[1] and t are one net: two output ports, two set_loads
    assert t.load["s[1]"] == {"rise": 2 * 0.011, "fall": 2 * 0.013}
    assert t.load["s[0]"] == {"rise": 0.011, "fall": 0.013}
    # an input port's slew is the input transition whatever its load
    assert t.slew["b"] == t.slew["_3_/B"] == t.slew["u"] == {"rise": 0.07, "fall": 0.07}


# ------------------------------------------------------------------ worst-of
def _slow_and_sloppy(lib: LibraryTables) -> LibraryTables:
    """lib plus INV_SLOW (late output, sharp edge) and INV_SLOPPY (early output, slow
    edge), so that one input of a gate arrives later and the other brings the larger
    slew."""
    S, C = np.meshgrid(SLEWS, LOADS, indexing="ij")
    slow = {"cell_rise": 0.61 + 0.1 * S + 2 * C, "cell_fall": 0.57 + 0.1 * S + 2.1 * C,
            "rise_transition": 0.012 + 0.05 * S + 1.1 * C,
            "fall_transition": 0.011 + 0.04 * S + 1.3 * C}
    sloppy = {"cell_rise": 0.021 + 0.1 * S + 2.2 * C, "cell_fall": 0.019 + 0.1 * S + 2.3 * C,
              "rise_transition": 0.83 + 0.3 * S + 9 * C, "fall_transition": 0.79 + 0.3 * S + 8 * C}
    extra = [CellTables(n, {"Y": "(!A)"}, {"A": PinCap(0.0021, 0.0022)},
                        [ArcTables("A", "Y", "negative_unate", SLEWS.copy(), LOADS.copy(), t)])
             for n, t in (("INV_SLOW", slow), ("INV_SLOPPY", sloppy))]
    return LibraryTables(lib.name, lib.corner, lib.header, list(lib.cells) + extra)


def _two_arc_netlist(slow_on: str, reverse: bool) -> str:
    net = {slow_on: "n1", "B" if slow_on == "A" else "A": "n2"}
    insts = ["  INV_SLOW u1 (.A(a), .Y(n1));", "  INV_SLOPPY u2 (.A(b), .Y(n2));",
             f"  NAND2_X1 g (.A({net['A']}), .B({net['B']}), .Y(y));"]
    if reverse:
        insts = insts[::-1]
    return ("module two_arcs(a, b, y);\n  input a;\n  input b;\n  output y;\n  wire n1;\n"
            "  wire n2;\n" + "\n".join(insts) + "\nendmodule\n")


@pytest.mark.parametrize("slow_on", ["A", "B"])
@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_latest_arrival_and_largest_slew_at_a_pin_with_two_arcs(slow_on, reverse):
    lib = _slow_and_sloppy(five_cell_library())
    tin, load = 0.05, (0.004, 0.005)
    n = G.parse_netlist(_two_arc_netlist(slow_on, reverse), "two_arcs")
    t, arr = G.propagate_graph(lib, n, tin, load)
    nand = find_cell(lib, "NAND2_X1")
    sloppy_on = "B" if slow_on == "A" else "A"
    for e_in in ("rise", "fall"):
        # by hand: each inverter at the input transition into one NAND2 input pin
        per_arc = {}
        for inv, pin in (("INV_SLOW", slow_on), ("INV_SLOPPY", sloppy_on)):
            cap = nand.input_caps[pin]
            oe, d1, s1 = arc_eval(find_arc(find_cell(lib, inv), "A", "Y"), e_in, tin,
                                  cap.rise if e_in == "fall" else cap.fall)
            ye, d2, s2 = arc_eval(find_arc(nand, pin, "Y"), oe, s1,
                                  load[0] if oe == "fall" else load[1])
            per_arc[inv] = (ye, d1 + d2, s2)
        (ye, a_slow, s_slow), (ye2, a_sloppy, s_sloppy) = per_arc["INV_SLOW"], per_arc["INV_SLOPPY"]
        assert ye == ye2
        # unequal inputs: the slow branch arrives later, the sloppy one brings the larger slew
        assert a_slow > a_sloppy + 0.1 and s_sloppy > s_slow + 0.1
        assert arr["y"][ye] == a_slow
        assert t.slew["g/Y"][ye] == s_sloppy == t.slew["y"][ye]


def test_arrivals_of_one_start_edge():
    """y = NAND(a, !!!b): from rising starts, y falls early (a rising); from all
    starts, y falls late (b falling through three inverters)."""
    text = ("module one_edge(a, b, y);\n  input a;\n  input b;\n  output y;\n  wire n1;\n"
            "  wire n2;\n  wire n3;\n  INV_X1 i1 (.A(b), .Y(n1));\n  INV_X1 i2 (.A(n1), .Y(n2));\n"
            "  INV_X1 i3 (.A(n2), .Y(n3));\n  NAND2_X1 g (.A(a), .B(n3), .Y(y));\nendmodule\n")
    lib = five_cell_library()
    t, every = G.propagate_graph(lib, G.parse_netlist(text, "one_edge"), 0.05, 0.004)
    rising = t.arrivals([("a", "rise"), ("b", "rise")])
    falling = t.arrivals([("a", "fall"), ("b", "fall")])
    assert rising["y"]["fall"] < every["y"]["fall"] == falling["y"]["fall"]
    assert falling["y"]["rise"] < every["y"]["rise"] == rising["y"]["rise"]
    for pin in every:
        for e in every[pin]:
            assert every[pin][e] == max(x[pin][e] for x in (rising, falling) if e in x.get(pin, {}))
    # a report of the rising start a -> y: the calculator's rows take the rising-start arrivals
    class Row:
        def __init__(self, pin, edge, ref="x"):
            self.pin, self.edge, self.ref = pin, edge, ref
            self.time, self.slew = rising[pin][edge], t.slew[pin][edge]
    rows = [Row("a", "rise", None), Row("a", "rise", "in"), Row("g/A", "rise"), Row("g/Y", "fall"),
            Row("y", "fall", "out")]
    got = G.report_rows(t, rows)
    assert [(r.pin, r.edge) for r in got] == [("a", "rise"), ("g/A", "rise"), ("g/Y", "fall"), ("y", "fall")]
    assert got[-1].calc_arrival == rising["y"]["fall"] != every["y"]["fall"]
    # a report whose edges the arcs can't give, or whose pins are not connected, raises
    bad = [Row("a", "rise", "in"), Row("g/A", "rise"), Row("g/Y", "rise"), Row("y", "rise", "out")]
    for r in bad:
        r.time, r.slew = 0.0, 0.0
    with pytest.raises(G.GraphError, match="edges differ"):
        G.report_rows(t, bad)
    with pytest.raises(G.GraphError, match="neither a net nor an arc"):
        G.path_edges(t.graph, ["a", "g/A", "i3/Y"], "rise")
    with pytest.raises(G.GraphError, match="not a pin"):
        G.path_edges(t.graph, ["a", "nowhere/A"], "rise")


# ------------------------------------------------------------------ the look-up
def _by_hand(i1, i2, v, x, y) -> float:
    """Bilinear in the interval holding (x, y), the end interval beyond either end,
    written out for the test."""
    def interval(axis, z):
        k = 0
        while k < len(axis) - 2 and z >= axis[k + 1]:
            k += 1
        return k, (z - axis[k]) / (axis[k + 1] - axis[k])
    i, f = interval(list(i1), x)
    j, g = interval(list(i2), y)
    return (v[i][j] * (1 - f) * (1 - g) + v[i + 1][j] * f * (1 - g)
            + v[i][j + 1] * (1 - f) * g + v[i + 1][j + 1] * f * g)


@pytest.mark.parametrize("tin,load", [
    (0.07, (0.0041, 0.0047)),        # off the grid in both axes, inner intervals
    (1.2, (0.11, 0.13)),             # the last interval of both axes
    (2.1, (0.2, 0.23)),              # beyond both axes: the end interval extended
], ids=["inner", "last_interval", "beyond"])
def test_one_stage_is_the_bilinear_look_up(tin, load):
    text = ("module one(a, y);\n  input a;\n  output y;\n  AOI21_X1 g (.A1(a), .A2(a), .B1(a), "
            ".Y(y));\nendmodule\n")
    lib = five_cell_library()
    t, arr = G.propagate_graph(lib, G.parse_netlist(text, "one"), tin, load)
    aoi = find_cell(lib, "AOI21_X1")
    for oe, cl in (("rise", load[0]), ("fall", load[1])):
        want_a, want_s, per_pin = [], [], []
        for pin in ("A1", "A2", "B1"):
            # every group of the pin pair, as OpenSTA times them: here the states
            # alone (this library, not written, holds no group with no condition)
            groups = timing_groups(aoi, pin, "Y")
            assert all(g.when is not None for g in groups)
            d = [_by_hand(g.index_1, g.index_2, g.tables[f"cell_{oe}"], tin, cl) for g in groups]
            want_a += d
            want_s += [_by_hand(g.index_1, g.index_2, g.tables[f"{oe}_transition"], tin, cl)
                       for g in groups]
            per_pin.append(max(d))
        assert arr["y"][oe] == pytest.approx(max(want_a), rel=1e-12)
        assert t.slew["y"][oe] == pytest.approx(max(want_s), rel=1e-12)
        assert len({round(x, 12) for x in per_pin}) == 3  # the three pins differ
        assert len({round(x, 12) for x in want_a}) == 5  # and the five states


def test_bad_values_raise():
    lib = five_cell_library()
    g = G.build_graph(lib, case_netlist())
    with pytest.raises(G.GraphError):
        G.time_graph(g, (0.07, 0.08, 0.09), 0.01)
    t = G.time_graph(g, 0.07, 0.01)
    with pytest.raises(G.GraphError, match="not an input port"):
        t.arrivals([("s[0]", "rise")])
