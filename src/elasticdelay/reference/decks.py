"""Deck lines of the reference: a cell's transistors written inline from its own table."""
from __future__ import annotations

from .cells import GROUND, NWELL, POWER, PWELL, RefCell, devices


def n(x: float) -> str:
    """A number for a deck: 13 significant digits."""
    return f"{x:.12e}"


def node_map(cell: RefCell, pins: dict, prefix: str = "i_") -> dict:
    """Every node of `cell` -> a deck node: the rails to vdd and 0, each pin to
    pins[pin] (every input and the output must be given), each internal node to
    prefix + its name."""
    m = {POWER: "vdd", NWELL: "vdd", GROUND: "0", PWELL: "0"}
    for p in (*cell.inputs, cell.output):
        if p not in pins:
            raise ValueError(f"{cell.name}: pin {p} has no deck node")
        m[p] = pins[p]
    for x in cell.internal_nodes():
        m[x] = prefix + x
    return m


def transistor_lines(cell: RefCell, flavour: str, pins: dict, suffix: str = "",
                     prefix: str = "i_") -> list[str]:
    """One line per transistor of `cell` (an X line: the kit's devices are
    subcircuits), nodes mapped by node_map, widths and lengths in model units; a
    device with a diffusion length (Transistor.sd) gets its ad/as/pd/ps."""
    nfet, pfet = devices(flavour)
    m = node_map(cell, pins, prefix)
    out = []
    for t in cell.transistors:
        model = nfet if t.kind == "n" else pfet
        line = (f"X{t.name}{suffix} {m[t.drain]} {m[t.gate]} {m[t.source]} {m[t.bulk]} "
                f"{model} w={t.w:g} l={t.l:g}")
        if t.sd > 0:
            area, perim = t.w * t.sd, 2.0 * (t.w + t.sd)
            line += f" ad={area:.6g} as={area:.6g} pd={perim:.6g} ps={perim:.6g}"
        out.append(line)
    return out


def pwl_text(pwl) -> str:
    return " ".join(f"{n(a)} {n(b)}" for a, b in pwl)
