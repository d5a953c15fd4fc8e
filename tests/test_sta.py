"""OpenSTA and Yosys on written libraries (synthetic tables, see test_liberty_writer).

The expected arrivals of the 5-stage chain are sums of table look-ups made here with
elasticdelay.calc.interp.bilinear, not numbers taken from OpenSTA.  A missing sta or
yosys fails these tests.
"""
from __future__ import annotations

import re

import pytest

from elasticdelay import sta, synthesis, tools
from elasticdelay.sta.report import _split_reports
from elasticdelay.calc.interp import bilinear
from elasticdelay.liberty.check import check_liberty
from elasticdelay.liberty.writer import write_liberty

from test_liberty_writer import CORNER, inv_library, three_class_library

CASES = __import__("pathlib").Path(__file__).parent / "cases"

#: OpenSTA prints 6 decimals (ns) and holds table values as 32-bit floats; the sums
#: of 5 stages agree with the double-precision look-ups to this (ns).  A swapped
#: edge, a factor of 2 or a rise/fall load swap moves them by > 1e-3 ns.
TOL_NS = 3e-6
TIN = 0.07      # input transition at `in` (ns): off the slew grid
LOAD = 0.011    # load on `out` (pF): off the load grid


@pytest.fixture
def inv_lib(tmp_path):
    lib = inv_library()
    path = write_liberty(lib, tmp_path / "ed_synth_inv.lib")
    assert check_liberty(path, header=lib.header, corner=CORNER) == []
    return lib, path


@pytest.fixture
def chain_sdc(inv_lib, tmp_path):
    lib, _ = inv_lib
    t, c = sta.sdc_units(lib.header)
    return sta.write_sdc(tmp_path / "chain5.sdc", TIN, LOAD, time_unit=t, cap_unit=c,
                         inputs=["in"], outputs=["out"])


# ------------------------------------------------------------------ sta_read
def test_sta_reads_the_written_library_without_a_word(inv_lib, tmp_path):
    lib, path = inv_lib
    assert sta.sta_read([path], work_dir=tmp_path) == [lib.name]


def test_sta_reads_several_libraries(inv_lib, tmp_path):
    _, p1 = inv_lib
    p2 = write_liberty(three_class_library(), tmp_path / "three.lib")
    assert sorted(sta.sta_read([p1, p2], work_dir=tmp_path)) == ["ed_synth_3", "ed_synth_inv"]


def test_sta_read_fails_on_a_truncated_library(inv_lib, tmp_path):
    _, path = inv_lib
    bad = tmp_path / "trunc.lib"
    text = path.read_text()
    bad.write_text(text[: len(text) // 2])
    with pytest.raises(sta.StaError, match="(?i)error"):
        sta.sta_read([path, bad], work_dir=tmp_path)


def test_sta_read_fails_on_a_warning(inv_lib, tmp_path):
    """A library lacking a table: OpenSTA only warns, and the warning fails the read."""
    _, path = inv_lib
    bad = tmp_path / "notable.lib"
    bad.write_text(re.sub(r"        rise_transition \(\"[^\"]+\"\) \{.*?\n        \}\n", "",
                          path.read_text(), count=1, flags=re.S))
    with pytest.raises(sta.StaError, match="Warning"):
        sta.sta_read([bad], work_dir=tmp_path)


def test_sta_read_fails_on_a_missing_file(tmp_path):
    with pytest.raises(sta.StaError, match="missing"):
        sta.sta_read([tmp_path / "none.lib"], work_dir=tmp_path)
    with pytest.raises(sta.StaError):
        sta.sta_read([], work_dir=tmp_path)


def test_sta_not_on_path_fails(inv_lib, chain_sdc, tmp_path, monkeypatch):
    _, path = inv_lib
    empty = tmp_path / "emptybin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(sta.ToolMissingError, match="sta"):
        sta.sta_read([path], work_dir=tmp_path)
    with pytest.raises(sta.ToolMissingError, match="sta"):
        sta.sta_arrivals(path, sta.script_path("chain5.v"), "chain5", chain_sdc, work_dir=tmp_path)
    with pytest.raises(synthesis.ToolMissingError, match="yosys"):
        synthesis.yosys_map(path, synthesis.design_path("inv_bank.v"), "inv_bank", tmp_path / "m.v",
                            work_dir=tmp_path)


# ------------------------------------------------------------------ yosys_map
def test_yosys_maps_inv_bank_onto_the_inverter_library(inv_lib, tmp_path):
    _, path = inv_lib
    r = synthesis.yosys_map(path, synthesis.design_path("inv_bank.v"), "inv_bank", tmp_path / "inv_bank_mapped.v",
                            work_dir=tmp_path)
    assert r.cells == {"INV_X1": 4}
    assert r.route == "techmap"  # ABC refuses a library of one function class
    text = r.netlist.read_text()
    assert "$" not in text.replace("$_NOT_", "")


def test_yosys_maps_with_abc_onto_a_three_class_library(tmp_path):
    path = write_liberty(three_class_library(), tmp_path / "three.lib")
    r = synthesis.yosys_map(path, CASES / "sta_small_logic.v", "small_logic", tmp_path / "small_mapped.v",
                            work_dir=tmp_path)
    assert r.route == "abc+sizing"  # ABC maps, then sizes (synthesis.ABC_SIZING_SCRIPT)
    assert set(r.cells) <= {"INV_X1", "NAND2_X1", "NOR2_X1"} and sum(r.cells.values()) >= 2
    # OpenSTA times the mapped design on the same library
    t, c = sta.sdc_units(three_class_library().header)
    sdc = sta.write_sdc(tmp_path / "s.sdc", TIN, LOAD, time_unit=t, cap_unit=c)
    pins = sta.sta_arrivals(path, r.netlist, "small_logic", sdc, from_port="a", to_port="y",
                                  work_dir=tmp_path)
    assert pins[0].pin == "a" and pins[-1].pin == "y"
    assert pins[-1].arrival_rise > 0 and pins[-1].arrival_fall > 0


def test_yosys_map_fails_when_the_design_needs_a_gate_the_library_lacks(inv_lib, tmp_path):
    _, path = inv_lib
    with pytest.raises(synthesis.SynthesisError):
        synthesis.yosys_map(path, CASES / "sta_small_logic.v", "small_logic", tmp_path / "m.v",
                            work_dir=tmp_path)


def test_netlist_check_flags_foreign_cells_and_constants():
    text = ("module t(a, y);\n  input a;\n  output y;\n  \\$_AND_ _1_ (\n    .A(a),\n    .B(a),\n"
            "    .Y(y)\n  );\nendmodule\n")
    assert synthesis.netlist_cells(text, "t") == {"\\$_AND_": 1}
    with pytest.raises(synthesis.SynthesisError, match="constant"):
        synthesis.netlist_cells("module t(y);\n  output y;\n  assign y = 1'h0;\nendmodule\n", "t")
    with pytest.raises(synthesis.SynthesisError, match="no module"):
        synthesis.netlist_cells(text, "other")


# ------------------------------------------------------------------ sta_arrivals
def by_hand_chain(lib, tin: float, load: float, stages: int = 5) -> dict:
    """{(pin, edge): (arrival, slew)} of the chain from table look-ups (bilinear)."""
    (cell,) = lib.cells
    (arc,) = cell.arcs
    cap = cell.input_caps["A"]
    t = arc.tables
    out = {}
    for start in ("rise", "fall"):
        edge, slew, time = start, tin, 0.0
        out[("in", edge)] = (time, slew)
        for k in range(1, stages + 1):
            out[(f"X{k}/A", edge)] = (time, slew)
            oe = "fall" if edge == "rise" else "rise"  # negative unate
            cl = load if k == stages else (cap.rise if oe == "rise" else cap.fall)
            time += bilinear(arc.index_1, arc.index_2, t[f"cell_{oe}"], slew, cl)
            slew = bilinear(arc.index_1, arc.index_2, t[f"{oe}_transition"], slew, cl)
            out[(f"X{k}/Y", oe)] = (time, slew)
            edge = oe
        out[("out", edge)] = (time, slew)
    return out


@pytest.mark.parametrize("tin,load", [(TIN, LOAD), (1.2, 0.1)],
                         ids=["inner_intervals", "last_intervals"])
def test_chain5_arrivals_match_table_lookups(inv_lib, tmp_path, tin, load):
    """Off the grid in both axes; the second case starts (slew) and ends (load) in
    the last interval of each axis."""
    lib, path = inv_lib
    t, c = sta.sdc_units(lib.header)
    sdc = sta.write_sdc(tmp_path / "chain5.sdc", tin, load, time_unit=t, cap_unit=c,
                        inputs=["in"], outputs=["out"])
    pins = sta.sta_arrivals(path, sta.script_path("chain5.v"), "chain5", sdc,
                            from_port="in", to_port="out", work_dir=tmp_path)
    want = by_hand_chain(lib, tin, load)
    names = ["in"] + [f"X{k}/{p}" for k in range(1, 6) for p in ("A", "Y")] + ["out"]
    assert [p.pin for p in pins] == names
    for p in pins:
        for edge in ("rise", "fall"):
            a, s = want[(p.pin, edge)]
            assert abs(p.arrival(edge) - a) <= TOL_NS, (p.pin, edge, p.arrival(edge), a)
            assert abs(p.slew(edge) - s) <= TOL_NS, (p.pin, edge, p.slew(edge), s)
    # the loads OpenSTA used: the next input's rise/fall capacitance, then the SDC load
    cap = lib.cells[0].input_caps["A"]
    for p in pins:
        if p.pin in ("X1/Y", "X2/Y", "X3/Y", "X4/Y"):
            assert (p.cap_rise, p.cap_fall) == (cap.rise, cap.fall)
    assert (pins[-2].cap_rise, pins[-2].cap_fall) == (load, load)
    # the check can tell the edges apart at every driving pin
    for k in range(1, 6):
        ar, _ = want[(f"X{k}/Y", "rise")]
        af, _ = want[(f"X{k}/Y", "fall")]
        assert abs(ar - af) > 100 * TOL_NS


def test_default_path_covers_both_edges(inv_lib, chain_sdc, tmp_path):
    _, path = inv_lib
    pins = sta.sta_arrivals(path, sta.script_path("chain5.v"), "chain5", chain_sdc, work_dir=tmp_path)
    assert pins[0].pin == "in" and pins[-1].pin == "out" and len(pins) == 12


# ------------------------------------------------------------------ write_sdc
def test_sdc_values_come_from_the_caller(tmp_path):
    p = sta.write_sdc(tmp_path / "a.sdc", (0.061, 0.073), (0.0121, 0.0134), time_unit="1ns",
                      cap_unit="1pF", inputs=["in"], outputs=["out"])
    text = p.read_text()
    assert "set_units -time 1ns -capacitance 1pF" in text
    assert "set_input_transition -rise 0.061 [get_ports {in}]" in text
    assert "set_input_transition -fall 0.073 [get_ports {in}]" in text
    assert "set_load -rise 0.0121 [get_ports {out}]" in text
    assert "set_load -fall 0.0134 [get_ports {out}]" in text
    q = sta.write_sdc(tmp_path / "b.sdc", 0.05, 0.02, time_unit="1ns", cap_unit="1pF").read_text()
    assert "set_input_transition 0.05 [all_inputs]" in q and "set_load 0.02 [all_outputs]" in q
    with pytest.raises(sta.StaError):
        sta.write_sdc(tmp_path / "c.sdc", float("nan"), 0.02, time_unit="1ns", cap_unit="1pF")


def test_sdc_units_are_the_librarys(inv_lib):
    lib, _ = inv_lib
    assert sta.sdc_units(lib.header) == ("1ns", "1pF")


def test_sdc_in_other_units_than_the_librarys_fails(inv_lib, tmp_path):
    _, path = inv_lib
    sdc = sta.write_sdc(tmp_path / "ps.sdc", TIN, LOAD, time_unit="1ps", cap_unit="1pF")
    with pytest.raises(sta.StaError, match="Warning"):
        sta.sta_arrivals(path, sta.script_path("chain5.v"), "chain5", sdc, work_dir=tmp_path)


# ------------------------------------------------------------------ report parsing
@pytest.fixture
def reports(inv_lib, chain_sdc, tmp_path):
    _, path = inv_lib
    return sta.sta_reports(path, sta.script_path("chain5.v"), "chain5", chain_sdc,
                           from_port="in", to_port="out", work_dir=tmp_path)


def test_real_reports_parse(reports):
    for edge in ("rise", "fall"):
        r = sta.parse_report(reports[edge])
        assert r.startpoint.startswith("in") and r.endpoint.startswith("out")
        assert r.rows[-1].time == r.arrival


def test_an_unknown_report_line_is_an_error(reports):
    lines = reports["rise"].splitlines()
    k = next(i for i, l in enumerate(lines) if "X3/Y" in l)
    for extra in ("   some line sta never printed before", "Warning: something odd",
                  lines[k].replace("(INV_X1)", "(INV_X1) extra")):
        text = "\n".join(lines[:k] + [extra] + lines[k + 1:])
        with pytest.raises(sta.StaReportError):
            sta.parse_report(text)


def test_a_report_missing_its_sections_is_an_error(reports):
    text = reports["fall"]
    with pytest.raises(sta.StaReportError):
        sta.parse_report("\n".join(l for l in text.splitlines() if "data arrival time" not in l))
    with pytest.raises(sta.StaReportError):
        sta.parse_report(text[: len(text) // 2])
    with pytest.raises(sta.StaReportError):
        sta.parse_report("No paths found.")
    with pytest.raises(sta.StaReportError):
        sta.parse_report("")


def test_the_hand_written_report_with_an_unknown_line_fails():
    lines = [l for l in (CASES / "sta_report_unknown_line.txt").read_text().splitlines()
             if not l.startswith("#")]
    planted = [l for l in lines if " ~ " in l]
    assert len(planted) == 1
    with pytest.raises(sta.StaReportError, match="not understood"):
        sta.parse_report("\n".join(lines))
    r = sta.parse_report("\n".join(l for l in lines if l not in planted))
    assert [x.pin for x in r.rows] == ["input external delay", "in", "X1/A", "X1/Y", "out"]


def test_a_stray_sta_line_outside_the_reports_is_an_error(reports):
    lines = (["ED_REPORT_BEGIN rise"] + reports["rise"].splitlines() + ["ED_REPORT_END rise"]
             + ["Warning: stray"]
             + ["ED_REPORT_BEGIN fall"] + reports["fall"].splitlines() + ["ED_REPORT_END fall", "ED_DONE"])
    with pytest.raises(sta.StaError, match="outside"):
        _split_reports(lines)
    with pytest.raises(sta.StaError):
        _split_reports(lines[:3])


def test_reports_of_different_paths_do_not_merge(reports):
    r = sta.parse_report(reports["rise"])
    f = sta.parse_report(reports["fall"])
    assert len(sta.merge_reports(r, f)) == 12
    with pytest.raises(sta.StaError, match="same edge"):
        sta.merge_reports(r, r)
    short = sta.PathReport(f.startpoint, f.endpoint, f.rows[:-2], f.rows[-3].time)
    with pytest.raises(sta.StaError, match="different pins"):
        sta.merge_reports(r, short)


def test_a_tool_time_out_is_an_error(tmp_path):
    with pytest.raises(tools.ToolError, match="timed out"):
        tools.run_tool(["sleep", "30"], tmp_path, timeout=0.5)
