"""OpenSTA's rise and fall arrival and slew at every pin of one path (arrivals.tcl),
both edges, from its text reports."""
from __future__ import annotations

from pathlib import Path

from ..tools import TIMEOUT_S, tcl_word, workdir
from .report import PinArrival, _split_reports, merge_reports, parse_report
from .session import StaError, _run_sta, script_path


def sta_reports(lib_path, netlist, top: str, sdc, *, from_port: str | None = None,
                to_port: str | None = None, to_edge: str | None = None, through=(),
                work_dir=None, timeout=TIMEOUT_S) -> dict:
    """OpenSTA's two text reports of a path: {'rise': text, 'fall': text}.

    'rise' is the worst path with a rising start (-rise_from `from_port`, default all
    inputs), 'fall' with a falling start; -to `to_port` (default all outputs), or
    with to_edge 'rise' / 'fall', -rise_to / -fall_to it (the path's last edge: after
    a non_unate arc, such as MUX2's S, either start edge may end on either edge);
    -through each pin of `through`.  Any line sta prints outside the two reports is
    an error.
    """
    for p in (lib_path, netlist, sdc):
        if not Path(p).is_file():
            raise StaError(f"sta_arrivals: missing file {p}")
    if to_edge not in (None, "rise", "fall"):
        raise StaError(f"to_edge {to_edge!r}: give 'rise', 'fall' or None")
    work = workdir(work_dir, "sta_arr_")
    driver = "\n".join([
        f"set ed_lib {tcl_word(Path(lib_path).resolve())}",
        f"set ed_netlist {tcl_word(Path(netlist).resolve())}",
        f"set ed_top {tcl_word(top)}",
        f"set ed_sdc {tcl_word(Path(sdc).resolve())}",
        f"set ed_from {tcl_word(from_port or '')}",
        f"set ed_to {tcl_word(to_port or '')}",
        f"set ed_to_edge {tcl_word(to_edge or '')}",
        "set ed_through [list " + " ".join(tcl_word(t) for t in through) + "]",
        f"source {tcl_word(script_path('arrivals.tcl'))}",
    ]) + "\n"
    return _split_reports(_run_sta(driver, work, timeout))


def sta_arrivals(lib_path, netlist, top: str, sdc, *, from_port: str | None = None,
                 to_port: str | None = None, to_edge: str | None = None, through=(),
                 work_dir=None, timeout=TIMEOUT_S) -> list[PinArrival]:
    """OpenSTA's rise and fall arrival and slew at every pin of a path, in path order.

    The two reports of sta_reports (rising and falling start) are parsed
    (parse_report: an unknown line is an error) and merged (merge_reports): they must
    go through the same pins, with opposite edges at each (a path through a non_unate
    arc, MUX2's S, may end on one edge from both starts: merge_reports then raises,
    and the reports are compared one by one, mapped_path.mapped_path_check).  Figures
    are in the library's units, to the 6 decimals the report is asked for.
    """
    rep = sta_reports(lib_path, netlist, top, sdc, from_port=from_port, to_port=to_port,
                      to_edge=to_edge, through=through, work_dir=work_dir, timeout=timeout)
    return merge_reports(parse_report(rep["rise"]), parse_report(rep["fall"]))

