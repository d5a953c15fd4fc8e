"""OpenSTA reads written Liberty files: any line of output other than the script's own
(every Error and Warning included) fails.  OpenSTA accepts many malformed files
without a word, so elasticdelay.liberty.check parses them too."""
from __future__ import annotations

import re
from pathlib import Path

from ..tools import TIMEOUT_S, tcl_word, workdir
from .session import StaError, _run_sta, script_path


def sta_read(lib_paths, work_dir=None, timeout=TIMEOUT_S) -> list[str]:
    """OpenSTA reads every Liberty file in lib_paths; return the library names read.

    Any line of sta's output other than the script's own fails (StaError with the
    lines), as does a missing sta (ToolMissingError) or a missing file.
    """
    paths = [Path(p).resolve() for p in lib_paths]
    if not paths:
        raise StaError("sta_read: no Liberty file given")
    for p in paths:
        if not p.is_file():
            raise StaError(f"sta_read: missing Liberty file {p}")
    work = workdir(work_dir, "sta_read_")
    driver = ("set ed_libs [list " + " ".join(tcl_word(p) for p in paths) + "]\n"
              f"source {tcl_word(script_path('read_check.tcl'))}\n")
    lines = _run_sta(driver, work, timeout)
    other = [ln for ln in lines if not re.match(r"ED_(READ|LIB|DONE)\b", ln)]
    if other:
        raise StaError("sta printed while reading Liberty:\n" + "\n".join(other))
    read = [ln[len("ED_READ "):] for ln in lines if ln.startswith("ED_READ ")]
    names = [ln[len("ED_LIB "):] for ln in lines if ln.startswith("ED_LIB ")]
    if read != [str(p) for p in paths]:
        raise StaError(f"sta read {read}, expected {[str(p) for p in paths]}")
    if len(names) != len(paths):
        raise StaError(f"sta holds libraries {names} after reading {len(paths)} files")
    return names

