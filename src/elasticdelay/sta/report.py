"""OpenSTA's text path reports, parsed: every line must be known (an unknown line is
an error, never skipped), and a rise-from and a fall-from report of one path merged
into both edges at every pin."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

from .session import StaError


class StaReportError(StaError):
    """A line of an OpenSTA report that the parser does not know."""


@dataclass(frozen=True)
class ReportRow:
    """One line of a path: pin (or 'input external delay'), ref, edge and figures."""

    pin: str
    ref: str | None       # cell name, or 'in'/'out' for a port; None for the external delay
    edge: str             # 'rise' | 'fall'
    cap: float | None
    slew: float | None
    delay: float
    time: float


@dataclass(frozen=True)
class PathReport:
    startpoint: str
    endpoint: str
    rows: tuple           # ReportRow, in path order
    arrival: float        # the report's data arrival time


_NUM = re.compile(r"-?\d+\.\d+")
_COLUMNS = ("Cap", "Slew", "Delay", "Time", "Description")


def parse_report(text: str) -> PathReport:
    """Parse one `report_checks -format full -fields {slew cap input_pins}` path.

    Every line must be known; an unknown line raises StaReportError naming it.
    """
    lines = text.splitlines()
    start = end = header = None
    group_seen = type_seen = False
    rows: list[ReportRow] = []
    arrival = None
    cols = None
    state = "head"  # head -> rows -> tail
    dashes = 0
    for no, ln in enumerate(lines, 1):
        s = ln.strip()
        if not s:
            continue
        if state == "head":
            if s.startswith("Startpoint: ") and start is None:
                start = s[len("Startpoint: "):]
            elif s.startswith("Endpoint: ") and end is None:
                end = s[len("Endpoint: "):]
            elif s.startswith("Path Group: ") and not group_seen:
                group_seen = True
            elif s == "Path Type: max" and not type_seen:
                type_seen = True
            elif s.split() == list(_COLUMNS) and header is None:
                header = ln
                cols = {c: ln.index(c) + len(c) for c in _COLUMNS[:4]}
            elif re.fullmatch(r"-+", s) and header is not None:
                state = "rows"
                dashes = 1
            else:
                raise StaReportError(f"report line {no} not understood: {ln!r}")
            continue
        if state == "rows":
            m = re.fullmatch(r"(.*?)\s([v^])\s(.+)", ln)
            if m and _NUM.search(m.group(1)):
                rows.append(_row(m, cols, no, ln))
                continue
            m = re.fullmatch(r"\s*(-?\d+\.\d+)\s+data arrival time", ln)
            if m:
                arrival = float(m.group(1))
                state = "tail"
                continue
            raise StaReportError(f"report line {no} not understood: {ln!r}")
        if state == "tail":
            if re.fullmatch(r"-+", s) and dashes == 1:
                dashes = 2
            elif s == "(Path is unconstrained)" and dashes == 2:
                state = "done"
            else:
                raise StaReportError(f"report line {no} not understood: {ln!r}")
            continue
        raise StaReportError(f"report line {no} after the end of the path: {ln!r}")
    if state != "done" or start is None or end is None or not group_seen or not type_seen:
        raise StaReportError(f"incomplete path report (reached {state!r}):\n{text}")
    if not rows:
        raise StaReportError("path report holds no pin")
    if not math.isclose(rows[-1].time, arrival, abs_tol=0.0):
        raise StaReportError(f"data arrival time {arrival} != last pin's time {rows[-1].time}")
    return PathReport(startpoint=start, endpoint=end, rows=tuple(rows), arrival=arrival)


def _row(m, cols: dict, no: int, ln: str) -> ReportRow:
    figures = {}
    for t in _NUM.finditer(m.group(1)):
        col = [c for c, e in cols.items() if e == t.end()]
        if len(col) != 1 or col[0] in figures:
            raise StaReportError(f"report line {no}: figure {t.group()!r} is in no column: {ln!r}")
        figures[col[0]] = float(t.group())
    rest = _NUM.sub("", m.group(1))
    if rest.strip():
        raise StaReportError(f"report line {no}: {rest.strip()!r} not understood: {ln!r}")
    if "Delay" not in figures or "Time" not in figures:
        raise StaReportError(f"report line {no}: no delay or time: {ln!r}")
    edge = "rise" if m.group(2) == "^" else "fall"
    desc = m.group(3).strip()
    if desc == "input external delay":
        pin, ref = desc, None
    else:
        d = re.fullmatch(r"(\S+) \((\S+)\)", desc)
        if not d:
            raise StaReportError(f"report line {no}: pin description {desc!r} not understood")
        pin, ref = d.group(1), d.group(2)
    return ReportRow(pin=pin, ref=ref, edge=edge, cap=figures.get("Cap"),
                     slew=figures.get("Slew"), delay=figures["Delay"], time=figures["Time"])


@dataclass(frozen=True)
class PinArrival:
    """Rise and fall arrival and slew at one pin of the path (library units)."""

    pin: str
    ref: str              # cell name, or 'in'/'out' for a port
    arrival_rise: float
    arrival_fall: float
    slew_rise: float
    slew_fall: float
    cap_rise: float | None  # load OpenSTA used on a driving pin, for the rising edge
    cap_fall: float | None

    def arrival(self, edge: str) -> float:
        return self.arrival_rise if edge == "rise" else self.arrival_fall

    def slew(self, edge: str) -> float:
        return self.slew_rise if edge == "rise" else self.slew_fall


def _split_reports(lines: list[str]) -> dict:
    """{'rise': text, 'fall': text} from the marked sections; other lines are errors."""
    out, cur, buf, stray = {}, None, [], []
    for ln in lines:
        m = re.fullmatch(r"ED_REPORT_BEGIN (rise|fall)", ln)
        if m:
            if cur is not None:
                raise StaError(f"nested report sections at {ln!r}")
            cur, buf = m.group(1), []
            continue
        m = re.fullmatch(r"ED_REPORT_END (rise|fall)", ln)
        if m:
            if cur != m.group(1):
                raise StaError(f"report section end {ln!r} without its begin")
            out[cur] = "\n".join(buf)
            cur = None
            continue
        if cur is not None:
            buf.append(ln)
        elif ln != "ED_DONE":
            stray.append(ln)
    if stray:
        raise StaError("sta printed outside the reports:\n" + "\n".join(stray))
    if cur is not None or set(out) != {"rise", "fall"}:
        raise StaError(f"report sections missing or unclosed: got {sorted(out)}")
    return out


def merge_reports(rise: PathReport, fall: PathReport) -> list[PinArrival]:
    """Both edges at every pin from a rise-from and a fall-from report of one path."""
    if (rise.startpoint, rise.endpoint) != (fall.startpoint, fall.endpoint):
        raise StaError(f"the two paths differ: {rise.startpoint}->{rise.endpoint} and "
                       f"{fall.startpoint}->{fall.endpoint}")
    r = [x for x in rise.rows if x.ref is not None]
    f = [x for x in fall.rows if x.ref is not None]
    if [x.pin for x in r] != [x.pin for x in f]:
        raise StaError("the rise and fall paths go through different pins: "
                       f"{[x.pin for x in r]} vs {[x.pin for x in f]}; name the path (from/to/through)")
    out = []
    for a, b in zip(r, f):
        if a.edge == b.edge:
            raise StaError(f"pin {a.pin}: the same edge ({a.edge}) on both paths")
        if a.slew is None or b.slew is None:
            raise StaError(f"pin {a.pin}: no slew in the report")
        up, dn = (a, b) if a.edge == "rise" else (b, a)
        out.append(PinArrival(pin=a.pin, ref=a.ref, arrival_rise=up.time, arrival_fall=dn.time,
                              slew_rise=up.slew, slew_fall=dn.slew,
                              cap_rise=up.cap, cap_fall=dn.cap))
    return out

