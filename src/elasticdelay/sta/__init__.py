"""OpenSTA on the written libraries: the room's face.

* ``sta_read`` (read_check.py): OpenSTA reads every Liberty file; any line of output
  other than the script's own (every Error and Warning included) fails.
* ``sta_arrivals`` (arrivals.py): OpenSTA's rise and fall arrival and slew at every
  pin of one path, parsed from its text report (report.py: an unknown line is an
  error).
* ``write_sdc`` / ``sdc_units`` (sdc.py): the SDC of such a run, every value from the
  caller.
* session.py: running sta on a driver script (StaError).

The Tcl scripts are files next to these modules (read_check.tcl, arrivals.tcl); the
wrappers write a small driver that sets their variables.  A missing tool, a crash, a
missing ED_DONE line or an unparsed line is an error, never an empty result.
Mapping a design with Yosys is the synthesis room's (elasticdelay.synthesis).
"""
from ..tools import ToolError, ToolMissingError
from .arrivals import sta_arrivals, sta_reports
from .read_check import sta_read
from .report import (PathReport, PinArrival, ReportRow, StaReportError, merge_reports,
                     parse_report)
from .sdc import sdc_units, write_sdc
from .session import StaError, script_path

__all__ = ["ToolError", "ToolMissingError", "StaError", "StaReportError", "script_path",
           "sta_read", "sta_arrivals", "sta_reports", "parse_report", "merge_reports",
           "PathReport", "PinArrival", "ReportRow", "sdc_units", "write_sdc"]
