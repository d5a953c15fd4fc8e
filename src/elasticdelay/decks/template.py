"""Deck templates as text: a template's file, its head, point block and tail.

A session template (comb_arc, pin_cap, driver) holds the circuit and, inside its
``.control`` block, a point block between ``*>>> point`` and ``*<<< point`` that a
session repeats once per point.
"""
from __future__ import annotations

from functools import lru_cache
from importlib import resources

BEGIN, END = "*>>> point", "*<<< point"


@lru_cache(maxsize=None)
def template_text(kind: str) -> str:
    return resources.files(__package__).joinpath(f"{kind}.spice").read_text()


@lru_cache(maxsize=64)
def split_template(text: str) -> tuple[str, str, str]:
    """(head, point block, tail) of a deck template."""
    i, j = text.index(BEGIN), text.index(END)
    head = text[:i]
    block = text[i + len(BEGIN): j].strip("\n") + "\n"
    tail = text[j + len(END):].lstrip("\n")
    return head, block, tail


