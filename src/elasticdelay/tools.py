"""Running an external tool (sta, yosys): found on PATH, run in its own process group
in a work folder of its own, its output captured.  Shared by the STA room
(elasticdelay.sta) and the synthesis room (elasticdelay.synthesis).

No run is limited by seconds (the project limits runs by count only); a caller may
still pass a time-out, and one that expires fails the run.
"""
from __future__ import annotations

import os
import re
import signal
import shutil
import subprocess
import tempfile
from pathlib import Path

#: no run is limited by seconds; a caller may pass a time-out
TIMEOUT_S = None


class ToolError(RuntimeError):
    """A tool run failed, printed an error or warning, or gave output not understood."""


class ToolMissingError(ToolError):
    """The tool is not on PATH."""


def tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise ToolMissingError(f"'{name}' is not on PATH (PATH={os.environ.get('PATH', '')})")
    return p


def tcl_word(s) -> str:
    """A path or name as a brace-quoted Tcl word."""
    s = str(s)
    if any(ch in s for ch in "{}\\\n"):
        raise ToolError(f"can't pass {s!r} to Tcl")
    return "{" + s + "}"


def plain_word(s, what: str) -> str:
    """A path or name for a Yosys or SDC command line (no white space)."""
    s = str(s)
    if not s or re.search(r"\s|;", s):
        raise ToolError(f"{what} {s!r}: white space or ';' can't be passed to the tool")
    return s


def workdir(work_dir, prefix: str) -> Path:
    """A new folder for one run, inside `work_dir` (else the system's temporary folder)."""
    if work_dir is not None:
        d = Path(work_dir)
        d.mkdir(parents=True, exist_ok=True)
        return Path(tempfile.mkdtemp(prefix=prefix, dir=d)).resolve()
    return Path(tempfile.mkdtemp(prefix=prefix)).resolve()


def run_tool(cmd: list, cwd: Path, env=None, timeout=TIMEOUT_S) -> subprocess.CompletedProcess:
    """Run cmd in its own process group, stdout and stderr together; on a time-out the
    group (the tool and any child it started, e.g. yosys-abc) is killed and ToolError
    raised."""
    proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        out, _ = proc.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        proc.communicate()
        raise ToolError(f"{Path(cmd[0]).name} timed out after {timeout} s") from None
    return subprocess.CompletedProcess(cmd, proc.returncode, out, None)
