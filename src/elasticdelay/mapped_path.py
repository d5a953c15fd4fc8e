"""The calculator along a Yosys-mapped design, stage by stage against OpenSTA.

mapped_path_check maps a design onto a written Liberty (synthesis.yosys_map), writes
the SDC (sta.write_sdc), has OpenSTA report the worst path from any input to any
output with a rising and with a falling start (sta.sta_reports, sta.parse_report),
times the mapped netlist with the calculator (calc.graph) on the same Liberty read
back, and returns one item per pin, edge and figure (arrival, slew) for
gates.judge_worst.  It uses
the synthesis, STA and calculator rooms; none of them imports it.
"""
from __future__ import annotations

from pathlib import Path

from . import config
from .calc.graph import build_graph, read_netlist, report_rows, time_graph
from .gates import abs_error_item
from .liberty.reader import read_library
from .sta import parse_report, sdc_units, sta_reports, write_sdc
from .synthesis import yosys_map


def path_items(top: str, rows, limit: float = config.CALC_STA_ABS_NS) -> list:
    """Two gates.Item per row (arrival, slew): |calculator - OpenSTA| <= limit."""
    items = []
    for r in rows:
        items.append(abs_error_item(f"{top} {r.pin} {r.edge} arrival", r.calc_arrival,
                                    r.sta_arrival, limit))
        items.append(abs_error_item(f"{top} {r.pin} {r.edge} slew", r.calc_slew, r.sta_slew, limit))
    return items


def mapped_path_check(lib_path, header, verilog, top: str, work, input_transition, load, *,
                      from_port: str | None = None, to_port: str | None = None):
    """(items, rows, map_result) of `verilog`'s module `top` mapped onto the Liberty
    `lib_path`: calculator against OpenSTA at every pin of OpenSTA's worst path with
    a rising start and of its worst path with a falling start (from any input, or
    from_port, to any output, or to_port), at the edge each report gives the pin,
    arrival and slew.  The two paths may go through different pins (they do in the
    4-bit adder src/elasticdelay/synthesis/rca4.v mapped on the tests' synthetic
    library), so the reports are compared one by one rather than merged
    (sta.sta_arrivals refuses two such paths); where they go through the same pins,
    every pin is compared at both edges.

    header: the KitHeader whose units the SDC is written in (the library's);
    input_transition, load: one value or (rise, fall), in those units, on every
    input / output port.  Outputs (mapped netlist, SDC, tool logs) go to `work`.
    A failed map, a warning from either tool, or a netlist or path the calculator
    can't read raises; it is never an empty result.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    res = yosys_map(lib_path, verilog, top, work / f"{top}_mapped.v", work_dir=work)
    tu, cu = sdc_units(header)
    sdc = write_sdc(work / f"{top}.sdc", input_transition, load, time_unit=tu, cap_unit=cu)
    reports = sta_reports(lib_path, res.netlist, top, sdc, from_port=from_port,
                          to_port=to_port, work_dir=work)
    lib = read_library(lib_path)
    timing = time_graph(build_graph(lib, read_netlist(res.netlist, top)), input_transition, load)
    rows = []
    for start in ("rise", "fall"):
        rows += report_rows(timing, parse_report(reports[start]).rows,
                            None if from_port is None else [from_port])
    return path_items(top, rows), rows, res
