"""Gates: pure verdicts over measured figures.  Each takes numbers and limits and
returns a Verdict naming every item that fails; none runs a tool.  A gate with no
items to judge fails (a check that can't run is never a pass).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from . import config


@dataclass
class Item:
    name: str            # e.g. "INV_X1/std A->Y cell_rise at V=... T=..."
    model: float
    reference: float
    error: float         # the figure judged (relative or absolute as the gate says)
    limit: float
    ok: bool
    note: str = ""


@dataclass
class Verdict:
    gate: str
    passed: bool
    items: list = field(default_factory=list)
    summary: str = ""

    def failures(self) -> list:
        return [i for i in self.items if not i.ok]

    def text(self) -> str:
        lines = [f"[{'PASS' if self.passed else 'FAIL'}] {self.gate}: {self.summary}"]
        for i in self.failures()[:20]:
            lines.append(f"    miss: {i.name}: model {i.model:.6g}, reference {i.reference:.6g}, "
                         f"error {i.error:.4g} > limit {i.limit:.4g} {i.note}")
        return "\n".join(lines)


def _finite(*xs) -> bool:
    return all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in xs)


def worst_error_item(name: str, model: float, ref: float, rel: float = config.UNSEEN_REL,
                     abs_floor: float = config.UNSEEN_ABS_NS) -> Item:
    """One value against its reference: passes when |model - ref| <= max(rel*|ref|, abs).

    The figure reported is the relative error; the limit shown is the relative limit
    that max(rel*|ref|, abs) amounts to at this reference value.
    """
    if not _finite(model, ref) or ref == 0:
        return Item(name, model, ref, float("inf"), rel, False, "(not a finite, non-zero number)")
    allowed = max(rel * abs(ref), abs_floor)
    err = abs(model - ref)
    return Item(name, model, ref, err / abs(ref), allowed / abs(ref), err <= allowed)


def abs_error_item(name: str, model, reference, limit: float) -> Item:
    """One value against another by absolute difference: passes when
    |model - reference| <= limit.  A missing or non-finite value fails."""
    if reference is None or model is None or not _finite(model, reference):
        return Item(name, float("nan") if model is None else model,
                    float("nan") if reference is None else reference, float("inf"), limit,
                    False, "(value missing or not finite)")
    err = abs(model - reference)
    return Item(name, model, reference, err, limit, err <= limit)


def _badness(i: Item) -> float:
    """How far an item is from its limit: error / limit.  An item with no finite
    error, or no positive finite limit, ranks above every finite one, unless it is a
    passing item with an error of exactly zero."""
    if math.isfinite(i.error) and math.isfinite(i.limit) and i.limit > 0:
        return i.error / i.limit
    if i.ok and i.error == 0:
        return 0.0
    return float("inf")


def worst_item(items) -> Item | None:
    """The item with the largest error / limit (the first of equals); None when there
    are no items.  A missing value's item (error inf) is the worst."""
    items = list(items)
    if not items:
        return None
    return max(items, key=_badness)


class Worst(NamedTuple):
    """The worst item of a verdict as a report shows it."""
    name: str | None
    error: float
    limit: float

    @property
    def ratio(self) -> float:
        """error / limit (above 1 misses); inf for an item with no finite error."""
        if math.isfinite(self.error) and math.isfinite(self.limit) and self.limit > 0:
            return self.error / self.limit
        return float("nan") if self.name is None else float("inf")


def reported_worst(verdict: Verdict) -> Worst:
    """The figure a report gives for a verdict: the worst item by error / limit (the
    same item judge_worst names), its error and its limit.  A verdict with no items
    gives (None, nan, nan)."""
    w = worst_item(verdict.items)
    if w is None:
        return Worst(None, float("nan"), float("nan"))
    return Worst(w.name, w.error, w.limit)


def judge_worst(gate: str, items: list[Item]) -> Verdict:
    """All items within their limits; the worst one (by error / limit) reported."""
    if not items:
        return Verdict(gate, False, [], "no points were judged")
    worst = worst_item(items)
    n_bad = sum(not i.ok for i in items)
    passed = n_bad == 0
    return Verdict(gate, passed, items,
                   f"{len(items)} values, {n_bad} outside; worst {worst.name}: error "
                   f"{worst.error:.4g} (limit {worst.limit:.4g})")


# ------------------------------------------------- a re-run against a committed run
def _key(row: dict, keys: tuple) -> tuple | None:
    """The row's key fields: a name (a non-empty string, e.g. a flavour or an arc-state)
    as it is, a number finite and rounded to 12 significant digits; None when one is
    missing, empty or not a finite number."""
    out = []
    for k in keys:
        v = row.get(k) if isinstance(row, dict) else None
        if isinstance(v, str):
            if not v.strip():
                return None
            out.append(v)
            continue
        x = _measured(v)
        if x is None:
            return None
        out.append(float(f"{x:.12g}"))
    return tuple(out)


def _point_text(keys: tuple, k: tuple) -> str:
    """"vdd=1.2, temp=55" of a key (a name as it is, a number in its short form)."""
    return ", ".join(f"{n}={x}" if isinstance(x, str) else f"{n}={x:g}" for n, x in zip(keys, k))


def judge_rerun(gate: str, committed: list, fresh: list, keys: tuple, values: dict,
                rel: float) -> Verdict:
    """Points run afresh against the values a committed run measured at the same points.

    committed, fresh: rows (dicts) holding the `keys` fields (the point) and the
    `values` fields; values: field -> absolute floor (same unit as the field).  Each
    committed row needs exactly one fresh row with the same point, and each of its
    values within max(rel x |committed|, floor) of the committed one.  A committed row
    with no fresh row, a fresh row that the committed run does not hold, a point given
    twice, a row without its key fields and a value that is missing or not finite each
    fail as an item of their own."""
    items = []

    def index(rows, what):
        out = {}
        for j, r in enumerate(rows):
            k = _key(r, keys)
            if k is None:
                items.append(Item(f"{what} row {j}: point {keys} missing or not a number",
                                  float("nan"), float("nan"), float("inf"), rel, False))
            elif k in out:
                items.append(Item(f"{what} point {k} given twice", float("nan"), float("nan"),
                                  float("inf"), rel, False))
            else:
                out[k] = r
        return out

    old, new = index(committed, "committed"), index(fresh, "fresh")
    for k, r in old.items():
        point = _point_text(keys, k)
        if k not in new:
            items.append(Item(f"{point}: not run afresh", float("nan"), float("nan"),
                              float("inf"), rel, False))
            continue
        for name, floor in values.items():
            a, b = _measured(new[k].get(name)), _measured(r.get(name))
            if a is None or b is None or b == 0:
                items.append(Item(f"{point} {name}", float("nan") if a is None else a,
                                  float("nan") if b is None else b, float("inf"), rel, False,
                                  "(value missing or not a finite, non-zero number)"))
                continue
            items.append(worst_error_item(f"{point} {name}", a, b, rel=rel, abs_floor=floor))
    for k in new.keys() - old.keys():
        items.append(Item(f"{_point_text(keys, k)}: run afresh, "
                          "not in the committed run", float("nan"), float("nan"),
                          float("inf"), rel, False))
    return judge_worst(gate, items)


# ------------------------------------------------- ring periods and whole paths
def _measured(x) -> float | None:
    """x as a float when it is a real, finite number (not a bool, not text); else None."""
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, (int, float, np.integer, np.floating)):
        return None
    x = float(x)
    return x if math.isfinite(x) else None


def _positive_values(row: dict, keys: tuple) -> tuple[list, list]:
    """The row's values at keys as floats (nan where unusable) and the problems found:
    a key missing, a value that is not a finite number, a value at or below zero."""
    values, problems = [], []
    for key in keys:
        if key not in row:
            values.append(float("nan"))
            problems.append(f"{key} missing")
            continue
        x = _measured(row[key])
        values.append(float("nan") if x is None else x)
        if x is None:
            problems.append(f"{key} {row[key]!r} is not a finite number")
        elif x <= 0:
            problems.append(f"{key} {row[key]!r} is not above zero")
    return values, problems


def _named(row, key: str) -> str | None:
    v = row.get(key) if isinstance(row, dict) else None
    return v if isinstance(v, str) and v.strip() else None


def judge_ring_periods(rows, rel: float | None = None, stages: int = config.RING_STAGES,
                       cell: str = "INV_X1") -> Verdict:
    """Each ring corner's predicted period against its ngspice period, within rel
    (default config.PATH_REL, read at the call) with no absolute floor.

    rows: dicts {"corner": name, "predicted_ns": x, "ngspice_ns": y}.  A row that is
    not a dict, has no corner name, or lacks either period, or whose period is None,
    not a finite number or not above zero, is a failing item (error inf) naming what
    is wrong.  No rows fails.
    """
    rel = config.PATH_REL if rel is None else rel
    gate = f"ring period vs ngspice (<= {rel:.0%})"
    if not isinstance(rows, (list, tuple)):
        return Verdict(gate, False, [], f"ring rows are not a list: {type(rows).__name__}")
    items = []
    for k, row in enumerate(rows):
        corner = _named(row, "corner")
        name = (f"ring of {stages} {cell} at {corner} period" if corner
                else f"ring row {k + 1} (no corner name)")
        if not isinstance(row, dict):
            items.append(Item(name, float("nan"), float("nan"), float("inf"), rel, False,
                              f"(not a row of corner, predicted_ns, ngspice_ns: {row!r:.80})"))
            continue
        (pred, sim), problems = _positive_values(row, ("predicted_ns", "ngspice_ns"))
        if not corner:
            problems.insert(0, f"corner {row.get('corner')!r} is not a name")
        if problems:
            items.append(Item(name, pred, sim, float("inf"), rel, False,
                              "(" + "; ".join(problems) + ")"))
            continue
        items.append(worst_error_item(name, pred, sim, rel, 0.0))
    return judge_worst(gate, items)


def judge_whole_paths(rows, rel: float | None = None) -> Verdict:
    """Each timed path's arrival at its end, calculator against ngspice, within rel
    (default config.PATH_REL, read at the call) with no absolute floor; and the
    output edges along the path the same in both.

    rows: dicts {"path": name, "input": "rise" | "fall", "calculator_ns": x,
    "ngspice_ns": y, "edges_match": bool}, optionally "edges": text describing the two
    edge sequences (shown in the mismatch's note).  An arrival that is missing, None,
    not a finite number or not above zero, an input that is neither rise nor fall, a
    path with no name, and an edges_match that is not True fail, each as an item
    naming what is wrong.  No rows fails.
    """
    rel = config.PATH_REL if rel is None else rel
    gate = f"calculator vs ngspice over the whole chain (<= {rel:.0%})"
    if not isinstance(rows, (list, tuple)):
        return Verdict(gate, False, [], f"path rows are not a list: {type(rows).__name__}")
    items = []
    for k, row in enumerate(rows):
        path = _named(row, "path") or f"path row {k + 1} (no path name)"
        edge = row.get("input") if isinstance(row, dict) else None
        name = f"{path} whole path, input {edge}"
        if not isinstance(row, dict):
            items.append(Item(name, float("nan"), float("nan"), float("inf"), rel, False,
                              f"(not a row of path, input, calculator_ns, ngspice_ns, "
                              f"edges_match: {row!r:.80})"))
            continue
        (calc, sim), problems = _positive_values(row, ("calculator_ns", "ngspice_ns"))
        if not _named(row, "path"):
            problems.insert(0, f"path {row.get('path')!r} is not a name")
        if edge not in ("rise", "fall"):
            problems.insert(0, f"input {edge!r} is neither rise nor fall")
        if problems:
            items.append(Item(name, calc, sim, float("inf"), rel, False,
                              "(" + "; ".join(problems) + ")"))
        else:
            items.append(worst_error_item(name, calc, sim, rel, 0.0))
        match = row.get("edges_match")
        if not isinstance(match, (bool, np.bool_)) or not match:
            why = ("edges_match missing" if "edges_match" not in row else
                   f"edges_match {match!r} is not True or False" if not isinstance(match, (bool, np.bool_))
                   else str(row.get("edges") or "calculator and ngspice edges differ"))
            items.append(Item(f"{path} edges along the path (input {edge})", float("nan"),
                              float("nan"), float("inf"), 0.0, False, f"({why})"))
    return judge_worst(gate, items)
