"""Running OpenSTA on a driver script: the Tcl scripts beside this module, a work
folder per run, and the rule that a run which exits non-zero or does not reach its
ED_DONE line fails."""
from __future__ import annotations

from importlib import resources
from pathlib import Path

from ..tools import TIMEOUT_S, ToolError, run_tool, tool


class StaError(ToolError):
    """An OpenSTA run failed, printed an error or warning, or gave output not understood."""


def script_path(name: str) -> Path:
    """A file beside this module (read_check.tcl, arrivals.tcl, chain5.v)."""
    return Path(str(resources.files(__package__).joinpath(name)))


def _run_sta(driver_text: str, work: Path, timeout=TIMEOUT_S) -> list[str]:
    """Run sta on a driver script; the output lines (a failed run raises)."""
    sta = tool("sta")
    driver = work / "driver.tcl"
    driver.write_text(driver_text)
    r = run_tool([sta, "-no_init", "-no_splash", "-exit", str(driver)], work, timeout=timeout)
    (work / "sta.log").write_text(r.stdout)
    lines = r.stdout.splitlines()
    if r.returncode != 0:
        raise StaError(f"sta exited with {r.returncode}:\n" + "\n".join(lines[-40:]))
    if "ED_DONE" not in lines:
        raise StaError("sta did not finish its script (no ED_DONE line):\n" + "\n".join(lines[-40:]))
    return lines

