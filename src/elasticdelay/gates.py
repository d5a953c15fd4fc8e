"""Gates: pure verdicts over measured figures.  Each takes numbers and limits and
returns a Verdict naming every item that fails; none runs a tool.  A gate with no
items to judge fails (a check that can't run is never a pass).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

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


def judge_worst(gate: str, items: list[Item]) -> Verdict:
    """All items within their limits; the worst one reported."""
    if not items:
        return Verdict(gate, False, [], "no points were judged")
    worst = max(items, key=lambda i: (i.error / i.limit) if i.limit > 0 else float("inf"))
    n_bad = sum(not i.ok for i in items)
    passed = n_bad == 0
    return Verdict(gate, passed, items,
                   f"{len(items)} values, {n_bad} outside; worst {worst.name}: error "
                   f"{worst.error:.4g} (limit {worst.limit:.4g})")


def judge_medians(gate: str, errors: dict, limits: dict) -> Verdict:
    """Median |relative error| of each table within its limit.

    errors: table name -> sequence of relative errors; limits: table name -> limit.
    """
    items = []
    for name, errs in errors.items():
        e = np.abs(np.asarray(errs, float))
        if e.size == 0 or not np.all(np.isfinite(e)):
            items.append(Item(name, float("nan"), float("nan"), float("inf"), limits[name], False,
                              "(no finite errors)"))
            continue
        med = float(np.median(e))
        items.append(Item(name, med, 0.0, med, limits[name], med <= limits[name]))
    if not items:
        return Verdict(gate, False, [], "no tables were judged")
    passed = all(i.ok for i in items)
    return Verdict(gate, passed, items,
                   ", ".join(f"{i.name} median {i.error:.3%} (limit {i.limit:.0%})" for i in items))
