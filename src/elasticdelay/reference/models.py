"""The kit's device models as the reference's decks load them: the FET part of the
kit's combined library's process section.

The kit's `combined/sky130.lib.spice`, section `tt`, sets five parameters and includes
the FET, resistor and capacitor parameter files, then the global and FET model files,
then the models of every other device (bipolars, diodes, resistors, capacitors, and the
legacy RF, SONOS and SRAM devices).  Every device the reference writes
(sky130_fd_pr__nfet_01v8, pfet_01v8, their _lvt and pfet _hvt variants, and the
g5v0d10v5 pair) is a subcircuit of continuous/models_fet.spice and of no other file,
and its models read the parameter files' values.  So a reference deck loads that part
of the section: the section's .param lines and its includes of the parameter files,
continuous/models_global.spice and continuous/models_fet.spice, each read where it lies
in the kit, in the section's order (FET_PART).  Those are the same models the whole
section gives: tests/test_reference_models.py runs one inverter deck both ways and
gets the same values.  Loading the whole section cost each reference deck about 5 s of
CPU (5.3-5.5 s measured for an inverter's operating point, 2026-12-18); this part,
0.1 s.  The product's decks load the whole section, once per session (the
specification's "Load combined/sky130.lib.spice once per session").

Nothing here is copied from the kit: the lines are read from the kit's library each
time, and a section or a file that is not there raises ReferenceFailure.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .waves import ReferenceFailure

#: the includes of a process section the reference loads, by file name: the parameter
#: files of FETs, resistors and capacitors (the FET models read the latter two's
#: parameters too), and the global and FET model files
FET_PART = (re.compile(r"parameters_fet_\w+\.spice"), re.compile(r"parameters_res_\w+\.spice"),
            re.compile(r"parameters_cap_\w+\.spice"), re.compile(r"models_global\.spice"),
            re.compile(r"models_fet\.spice"))


@lru_cache(maxsize=None)
def _lines(lib: str, section: str) -> tuple:
    path = Path(lib)
    try:
        text = path.read_text()
    except OSError as e:
        raise ReferenceFailure(f"the kit's model library {path} can't be read: {e}") from None
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text, re.M | re.S | re.I)
    if not m:
        raise ReferenceFailure(f"{path}: no section {section!r}")
    params, includes = [], []
    for raw in m.group(1).splitlines():
        s = raw.strip()
        if s.lower().startswith(".param"):
            params.append(s)
        elif s.lower().startswith(".include"):
            name = s.split(None, 1)[1].strip().strip("'\"")
            if any(p.fullmatch(Path(name).name) for p in FET_PART):
                f = (path.parent / name).resolve()
                if not f.is_file():
                    raise ReferenceFailure(f"{path} section {section}: {f} is not there")
                includes.append(f)
    found = [Path(f).name for f in includes]
    missing = [p.pattern for p in FET_PART if not any(p.fullmatch(x) for x in found)]
    if missing:
        raise ReferenceFailure(f"{path} section {section}: no include of {missing}")
    return tuple(params), tuple(includes)


def model_lines(lib, section: str) -> str:
    """The deck lines that load the FET part of section `section` of the kit's combined
    library `lib` (see the module docstring): a comment naming them, the section's
    .param lines, and an .include of each file of FET_PART, in the section's order."""
    params, includes = _lines(str(lib), section)
    return "\n".join([f"* the kit's FET models: section {section} of {lib}, its .param lines "
                      "and its FET part (elasticdelay.reference.models)",
                      *params, *(f".include {f}" for f in includes)])
