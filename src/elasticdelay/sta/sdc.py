"""The SDC of an arrivals run: units, input transition and output load, every value
from the caller."""
from __future__ import annotations

import math
from pathlib import Path

from ..atomic import write_text_atomic
from ..tools import plain_word
from .session import StaError


_TIME_SUFFIX = {1e-12: "ps", 1e-9: "ns", 1e-6: "us"}
_CAP_SUFFIX = {1e-15: "fF", 1e-12: "pF", 1e-9: "nF"}


def _suffix(scale: float, table: dict, what: str) -> str:
    for k, v in table.items():
        if math.isclose(scale, k, rel_tol=1e-12):
            return "1" + v
    raise StaError(f"{what} scale {scale} has no SDC unit here")


def sdc_units(header) -> tuple[str, str]:
    """(time unit, capacitance unit) of a KitHeader as set_units words, e.g. ("1ns", "1pF")."""
    return (_suffix(header.time_unit_s, _TIME_SUFFIX, "time"),
            _suffix(header.cap_unit_f, _CAP_SUFFIX, "capacitance"))


def _pair(v, what: str) -> tuple[float, float]:
    if isinstance(v, (tuple, list)):
        if len(v) != 2:
            raise StaError(f"{what}: give one value or (rise, fall)")
        r, f = float(v[0]), float(v[1])
    else:
        r = f = float(v)
    for x in (r, f):
        if not math.isfinite(x) or x < 0:
            raise StaError(f"{what}: {x} is not a finite value >= 0")
    return r, f


def _ports(names, default: str) -> str:
    if names is None:
        return default
    names = list(names)
    if not names:
        raise StaError("an empty port list")
    return "[get_ports {" + " ".join(plain_word(n, "port") for n in names) + "}]"


def write_sdc(path, input_transition, load, *, time_unit: str, cap_unit: str,
              inputs=None, outputs=None) -> Path:
    """Write the SDC of an arrivals run; every value comes from the caller.

    input_transition and load: one value or (rise, fall), in the library's units,
    which time_unit/cap_unit name (sdc_units(header)); OpenSTA warns, and so
    sta_arrivals fails, when they are not the library's.  inputs/outputs: port
    names (default: all inputs / all outputs).  No clock is written: the paths are
    reported as unconstrained, from arrival 0 at the input ports.
    """
    tr, tf = _pair(input_transition, "input_transition")
    lr, lf = _pair(load, "load")
    pin = _ports(inputs, "[all_inputs]")
    pout = _ports(outputs, "[all_outputs]")
    lines = [
        "# elasticdelay: SDC of an arrivals run (elasticdelay.sta.write_sdc)",
        f"set_units -time {plain_word(time_unit, 'time unit')} -capacitance {plain_word(cap_unit, 'cap unit')}",
    ]
    if tr == tf:
        lines.append(f"set_input_transition {tr!r} {pin}")
    else:
        lines += [f"set_input_transition -rise {tr!r} {pin}", f"set_input_transition -fall {tf!r} {pin}"]
    if lr == lf:
        lines.append(f"set_load {lr!r} {pout}")
    else:
        lines += [f"set_load -rise {lr!r} {pout}", f"set_load -fall {lf!r} {pout}"]
    return write_text_atomic(path, "\n".join(lines) + "\n")

