"""The run cache: what ngspice printed for a point (its raw block), under a key made
from everything that decides it.

A key is the SHA-256 of the cache format, the point's rendered circuit head and point
block, the netlist's text, the identity of the model files and the ngspice version, so
an unchanged point never runs twice and a change to any of them runs it again.  Whole
comment lines (a first character of `*`) and blank lines of the head, the block and
the netlist are left out of the key: ngspice ignores them, so rewording a comment in
a deck template or a cell file does not run its points again.

An entry is written to a temporary name and renamed into place, so a run stopped while
it writes leaves either the whole entry or none.  An entry that can't be read back
(garbled, cut short, not the shape the runner writes) counts as missing: its point is
run again and the entry is written afresh.
"""
from __future__ import annotations

import hashlib
import json
import os
import threading
from pathlib import Path

#: part of every cache key; changes when what a cache entry holds changes
CACHE_FORMAT = "raw-block-3"


def circuit_lines(text: str) -> str:
    """`text` without its whole comment lines (first non-blank character `*`) and blank
    lines: what ngspice reads of it."""
    return "\n".join(ln.rstrip() for ln in text.splitlines()
                     if ln.strip() and not ln.lstrip().startswith("*"))


def point_key(head: str, block0: str, netlist_text: str, model_id: str, ngspice: str) -> str:
    """The cache key of one point (its block rendered at index 0); comment and blank
    lines do not count (circuit_lines)."""
    h = hashlib.sha256()
    for part in (CACHE_FORMAT, circuit_lines(head), circuit_lines(block0),
                 circuit_lines(netlist_text), model_id, ngspice):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def usable_raw(raw) -> bool:
    """True when `raw` has the shape of a complete block as parse_blocks makes it."""
    return (isinstance(raw, dict) and raw.get("complete") is True
            and isinstance(raw.get("values"), dict) and isinstance(raw.get("errors"), list)
            and all(isinstance(k, str) and isinstance(v, (int, float)) and not isinstance(v, bool)
                    for k, v in raw["values"].items())
            and all(isinstance(e, str) for e in raw["errors"]))


class Cache:
    def __init__(self, root: Path):
        self.root = root
        #: keys whose entry could not be read back (each was treated as missing)
        self.unreadable: list[str] = []

    def _path(self, key: str) -> Path:
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str):
        """The entry under `key`, or None when there is none or it can't be read."""
        p = self._path(key)
        try:
            text = p.read_text()
        except FileNotFoundError:
            return None
        except (OSError, UnicodeDecodeError):
            self.unreadable.append(key)
            return None
        try:
            entry = json.loads(text)
        except ValueError:          # json.JSONDecodeError is a ValueError
            self.unreadable.append(key)
            return None
        if not isinstance(entry, dict) or not usable_raw(entry.get("raw")):
            self.unreadable.append(key)
            return None
        return entry

    def put(self, key: str, entry: dict) -> None:
        p = self._path(key)
        p.parent.mkdir(parents=True, exist_ok=True)
        tmp = p.with_suffix(f".tmp{os.getpid()}_{threading.get_ident()}")
        try:
            tmp.write_text(json.dumps(entry))
            tmp.replace(p)
        finally:
            tmp.unlink(missing_ok=True)
