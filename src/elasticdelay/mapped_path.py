"""The calculator along a Yosys-mapped design, stage by stage against OpenSTA.

mapped_path_check maps a design onto a written Liberty (synthesis.yosys_map), writes
the SDC (sta.write_sdc), has OpenSTA report the worst path from any input to any
output with a rising and with a falling start (sta.sta_reports, sta.parse_report),
or the paths the caller names (PathSpec: from a port, to a port and an output edge,
through pins), times the mapped netlist with the calculator (calc.graph) on the same
Liberty read back, and returns one item per pin, edge and figure (arrival, slew) for
gates.judge_worst.  It uses the synthesis, STA and calculator rooms; none of them
imports it.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import config
from .calc.graph import PathRow, build_graph, read_netlist, report_rows, time_graph
from .gates import abs_error_item
from .liberty.reader import read_library
from .sta import parse_report, sdc_units, sta_reports, write_sdc
from .synthesis import yosys_map


@dataclass(frozen=True)
class PathSpec:
    """One pair of OpenSTA reports (a rising and a falling start): from `from_port`
    (None: every input), to `to_port` (None: every output), ending on `to_edge`
    ('rise' / 'fall': -rise_to / -fall_to; None: either), through each pin of
    `through`."""

    from_port: str | None = None
    to_port: str | None = None
    to_edge: str | None = None
    through: tuple = ()

    @property
    def label(self) -> str:
        parts = [f"from {self.from_port or 'any input'}"]
        if self.through:
            parts.append("through " + ", ".join(self.through))
        parts.append(f"to {self.to_port or 'any output'}"
                     + (f" {self.to_edge}" if self.to_edge else ""))
        return " ".join(parts)


@dataclass(frozen=True)
class CheckedRow(PathRow):
    """A calc.graph.PathRow with the report it came from: the path's PathSpec label
    (`path`) and its start edge (`start`)."""

    path: str = ""
    start: str = ""

    @classmethod
    def of(cls, path: str, start: str, r: PathRow) -> "CheckedRow":
        return cls(r.pin, r.edge, r.calc_arrival, r.sta_arrival, r.calc_slew, r.sta_slew,
                   path=path, start=start)


def path_items(top: str, rows, limit: float = config.CALC_STA_ABS_NS) -> list:
    """Two gates.Item per row (arrival, slew): |calculator - OpenSTA| <= limit.  A row
    that names its report (CheckedRow) carries its path and start edge in the name."""
    items = []
    for r in rows:
        where = f"{top} [{r.path}, {r.start} start]" if isinstance(r, CheckedRow) else top
        items.append(abs_error_item(f"{where} {r.pin} {r.edge} arrival", r.calc_arrival,
                                    r.sta_arrival, limit))
        items.append(abs_error_item(f"{where} {r.pin} {r.edge} slew", r.calc_slew, r.sta_slew,
                                    limit))
    return items


def mapped_path_check(lib_path, header, verilog, top: str, work, input_transition, load, *,
                      from_port: str | None = None, to_port: str | None = None,
                      paths=None):
    """(items, rows, map_result) of `verilog`'s module `top` mapped onto the Liberty
    `lib_path`: calculator against OpenSTA at every pin of OpenSTA's worst path with
    a rising start and of its worst path with a falling start (from any input, or
    from_port, to any output, or to_port), at the edge each report gives the pin,
    arrival and slew.  `paths` (PathSpec each) names several such pairs of reports
    instead, all on the one mapping (from_port/to_port are then not given): a
    select input to an output ending on each edge, for paths through MUX2's S.
    The two paths of a pair may go through different pins (they do in the 4-bit
    adder src/elasticdelay/synthesis/rca4.v mapped on the tests' synthetic library),
    so the reports are compared one by one rather than merged (sta.sta_arrivals
    refuses two such paths); where they go through the same pins, every pin is
    compared at both edges.  rows: CheckedRow each, in report order.

    header: the KitHeader whose units the SDC is written in (the library's);
    input_transition, load: one value or (rise, fall), in those units, on every
    input / output port.  Outputs (mapped netlist, SDC, tool logs) go to `work`.
    A failed map, a warning from either tool, or a netlist or path the calculator
    can't read raises; it is never an empty result.
    """
    if paths is None:
        paths = [PathSpec(from_port, to_port)]
    elif from_port is not None or to_port is not None:
        raise ValueError("give paths, or from_port/to_port, not both")
    paths = list(paths)
    if not paths:
        raise ValueError("no path to report")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    res = yosys_map(lib_path, verilog, top, work / f"{top}_mapped.v", work_dir=work)
    tu, cu = sdc_units(header)
    sdc = write_sdc(work / f"{top}.sdc", input_transition, load, time_unit=tu, cap_unit=cu)
    lib = read_library(lib_path)
    timing = time_graph(build_graph(lib, read_netlist(res.netlist, top)), input_transition, load)
    rows = []
    for spec in paths:
        reports = sta_reports(lib_path, res.netlist, top, sdc, from_port=spec.from_port,
                              to_port=spec.to_port, to_edge=spec.to_edge,
                              through=spec.through, work_dir=work)
        for start in ("rise", "fall"):
            got = report_rows(timing, parse_report(reports[start]).rows,
                              None if spec.from_port is None else [spec.from_port])
            rows += [CheckedRow.of(spec.label, start, r) for r in got]
    return path_items(top, rows), rows, res
