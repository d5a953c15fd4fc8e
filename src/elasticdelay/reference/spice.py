"""Run one ngspice deck through spicelib and read its binary raw file with RawRead.

One ngspice process per deck, no time-out: every deck is bounded by a count of time
points instead.  run_deck gives each deck a `.control` block before its `.end`:

    .control
    stop after N
    run
    write <the raw file spicelib reads>
    quit
    .endc

so that the deck's own `.tran` runs in batch mode and stops after N time points, N
being the product's rule (decks.count_limit: config.COUNT_FACTOR times tstop / tmax,
tmax the largest step the deck's `.tran` line gives, and at least config.COUNT_MIN).
A deck that reaches N (ngspice logs "condition met: stop after N", or the raw file
holds N points) has crept, and raises ReferenceFailure naming the deck, what it was
measuring (the caller's `what`: cell, flavour, arc, state, point) and "reached the
count limit of N time points"; nothing it wrote is measured.

The deck's folder gets its own .spiceinit (the kit's ngspice set-up, one thread).  A
deck that ngspice rejects, a transient that stops short of its end or a missing trace
raises ReferenceFailure naming the deck; nothing is defaulted.  The raw file is
deleted once read (waveforms stay out of the repository and out of the work folder);
deck and logs stay.
"""
from __future__ import annotations

import hashlib
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# The count limit is the product's rule (decks.count_limit, on config.COUNT_FACTOR and
# COUNT_MIN), imported here although the reference otherwise uses nothing of the
# product's measuring path: it is only a bound on how long a deck may run, not a
# measurement; a deck that stays inside it is measured here as before, and one that
# reaches it fails.
from ..decks import count_limit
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


#: SPICE's scale suffixes (longest first, so that "meg" is not read as "m")
_SUFFIX = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
           ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


def spice_number(word: str) -> float:
    """A SPICE number ("2.5e-13", "1p", "4.2n", "1meg", "10ps"): ValueError if not one."""
    m = _NUMBER.match(word.strip().lower())
    if not m:
        raise ValueError(f"{word!r} is not a SPICE number")
    x, rest = float(m.group(1)), m.group(2)
    for suf, scale in _SUFFIX:
        if rest.startswith(suf):
            return x * scale
    return x


def tran_of(text: str) -> tuple[float, float]:
    """(tstop, tmax) of the deck's one `.tran tstep tstop [tstart [tmax]]` line (s).
    Without tmax, ngspice's own largest step: the smaller of tstep and
    (tstop - tstart) / 50.  A deck with no `.tran` line or with several raises
    ValueError."""
    trans = [ln.split() for ln in text.splitlines() if ln.strip().lower().startswith(".tran")]
    if len(trans) != 1:
        raise ValueError(f"the deck has {len(trans)} .tran lines; one is needed")
    words = [w for w in trans[0][1:] if w.lower() != "uic"]
    if len(words) < 2:
        raise ValueError(f".tran line {' '.join(trans[0])!r} gives no tstop")
    tstep, tstop = spice_number(words[0]), spice_number(words[1])
    tstart = spice_number(words[2]) if len(words) > 2 else 0.0
    tmax = spice_number(words[3]) if len(words) > 3 else min(tstep, (tstop - tstart) / 50.0)
    return tstop, tmax


def control_block(limit: int, raw_name: str) -> str:
    """The `.control` block run_deck gives every deck: the deck's `.tran` stops after
    `limit` time points, and the waveforms go to `raw_name` (in the run folder)."""
    return "\n".join([".control", f"stop after {int(limit)}", "run", f"write {raw_name}",
                       "quit", ".endc"])


def with_count_limit(text: str, limit: int, raw_name: str) -> str:
    """`text` with control_block(limit, raw_name) before its final `.end` line.  A deck
    with a `.control` block of its own, or with no `.end`, raises ValueError."""
    lines = text.splitlines()
    if any(ln.strip().lower().startswith(".control") for ln in lines):
        raise ValueError("the deck has a .control block of its own")
    ends = [k for k, ln in enumerate(lines) if ln.strip().lower() == ".end"]
    if not ends:
        raise ValueError("the deck has no .end line")
    k = ends[-1]
    return "\n".join(lines[:k] + control_block(limit, raw_name).splitlines() + lines[k:]) + "\n"


_LIMIT_MET = re.compile(r"condition met:\s*stop\s+after", re.IGNORECASE)


def run_deck(text: str, folder: Path, prefix: str, tstop: float, what: str,
             keep_raw: bool = False) -> dict[str, np.ndarray]:
    """Run deck `text` in `folder`; return {'time': ..., trace name (lower case): ...}.

    `tstop` is the transient's end (s): a time axis that stops short of it raises, and
    so does a `.tran` line that gives another.  The deck runs bounded by the count of
    time points count_limit(tstop, tmax) (module docstring), tmax its `.tran` line's
    largest step; a deck that reaches it raises ReferenceFailure naming `what`, the
    deck and the limit.
    """
    if not _NGspiceHsa.is_available():
        raise ReferenceFailure(f"{what}: ngspice executable not found by spicelib")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)
    stem = deck_stem(text, prefix)
    deck = folder / f"{stem}.spice"
    raw_path = deck.with_suffix(".raw")
    log_path = deck.with_suffix(".log")
    try:
        t_deck, tmax = tran_of(text)
        if not abs(t_deck - tstop) <= 1e-9 * abs(tstop):
            raise ValueError(f"its .tran stops at {t_deck} s, the caller's transient at {tstop} s")
        limit = count_limit(t_deck, tmax)
        bounded = with_count_limit(text, limit, raw_path.name)
    except ValueError as e:
        raise ReferenceFailure(f"{what}: deck {deck} can't be bounded by a count of time "
                               f"points: {e}") from None
    deck.write_text(bounded)
    raw_path.unlink(missing_ok=True)
    log_path.unlink(missing_ok=True)
    rc = _NGspiceHsa.run(deck, cwd=folder, exe_log=True, timeout=None)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if rc != 0:
        errs = [ln.strip() for ln in log.splitlines() if "error" in ln.lower()][:4]
        raise ReferenceFailure(f"{what}: ngspice exited {rc} ({'; '.join(errs)}); deck {deck}")
    if _LIMIT_MET.search(log):
        raw_path.unlink(missing_ok=True)
        raise ReferenceFailure(f"{what}: deck {deck} reached the count limit of {limit} time "
                               f"points (ngspice: condition met, stop after {limit}; its .tran "
                               f"runs to {tstop:.6g} s at steps of at most {tmax:.6g} s)")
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
    if t.size >= limit:
        raise ReferenceFailure(f"{what}: deck {deck} reached the count limit of {limit} time "
                               f"points (its raw file holds {t.size}, the last at {t[-1]:.6g} s "
                               f"of {tstop:.6g} s)")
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
