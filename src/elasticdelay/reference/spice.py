"""Run one ngspice deck through spicelib and read its binary raw file with RawRead.

One ngspice process per deck, no time-out.  The deck's folder gets its own
.spiceinit (the kit's ngspice set-up, one thread).  A deck that ngspice rejects, a
transient that stops short of its end or a missing trace raises ReferenceFailure
naming the deck; nothing is defaulted.  The raw file is deleted once read (waveforms
stay out of the repository and out of the work folder); deck and logs stay.
"""
from __future__ import annotations

import hashlib
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .waves import ReferenceFailure

#: the kit's ngspice start-up for a run folder (HSPICE-compatible parsing of the kit's
#: model files, no model-parameter check), one thread per process
SPICEINIT = """* elasticdelay reference run folder
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class _NGspiceHsa(NGspiceSimulator):
    """ngspice as spicelib runs it, in HSPICE-compatible mode (`-D ngbehavior=hsa`),
    which the kit's `.lib FILE tt` needs.  A subclass, so that spicelib's global
    setting is left as it was."""

    _compatibility_mode = "hsa"


def deck_stem(text: str, prefix: str) -> str:
    return f"{prefix}_{hashlib.sha256(text.encode()).hexdigest()[:16]}"


def run_deck(text: str, folder: Path, prefix: str, tstop: float, what: str,
             keep_raw: bool = False) -> dict[str, np.ndarray]:
    """Run deck `text` in `folder`; return {'time': ..., trace name (lower case): ...}.

    `tstop` is the transient's end (s): a time axis that stops short of it raises.
    """
    if not _NGspiceHsa.is_available():
        raise ReferenceFailure(f"{what}: ngspice executable not found by spicelib")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)
    stem = deck_stem(text, prefix)
    deck = folder / f"{stem}.spice"
    deck.write_text(text)
    raw_path = deck.with_suffix(".raw")
    log_path = deck.with_suffix(".log")
    raw_path.unlink(missing_ok=True)
    rc = _NGspiceHsa.run(deck, cwd=folder, exe_log=True, timeout=None)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if rc != 0:
        errs = [ln.strip() for ln in log.splitlines() if "error" in ln.lower()][:4]
        raise ReferenceFailure(f"{what}: ngspice exited {rc} ({'; '.join(errs)}); deck {deck}")
    if not raw_path.exists():
        raise ReferenceFailure(f"{what}: ngspice wrote no raw file; deck {deck}")
    try:
        raw = RawRead(raw_path, traces_to_read="*", dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        out = {"time": np.abs(np.asarray(raw.get_axis(), dtype=float))}
        for n in names:
            if n.lower() == "time":
                continue
            out[n.lower()] = np.asarray(raw.get_wave(n), dtype=float)
    except Exception as e:  # spicelib raises several types on a damaged file
        raise ReferenceFailure(f"{what}: raw file {raw_path} unreadable: {e}") from e
    if not keep_raw:
        raw_path.unlink(missing_ok=True)
    t = out["time"]
    if t.size < 2 or t[-1] < tstop * (1.0 - 1e-9):
        end = t[-1] if t.size else None
        raise ReferenceFailure(f"{what}: transient stopped at {end} s of {tstop} s; deck {deck}")
    if np.any(np.diff(t) <= 0):
        raise ReferenceFailure(f"{what}: time axis of {raw_path} is not increasing")
    return out


def need(waves: dict, name: str, what: str) -> np.ndarray:
    """Trace `name` of a run, or ReferenceFailure."""
    try:
        return waves[name.lower()]
    except KeyError:
        raise ReferenceFailure(f"{what}: no trace {name} in the raw file "
                               f"(have {sorted(waves)})") from None
