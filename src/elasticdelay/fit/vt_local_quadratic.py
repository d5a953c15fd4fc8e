"""The specification's per-grid-point form, read locally: at each simulated (slew, load)
node, a quadratic in (Vdd, T) -- 1, V, T, V^2, V*T, T^2 -- fitted by least squares
(unweighted) to the sample points nearest the requested corner: the three supply
levels and the three temperature levels around it (window), nine points for six
coefficients.  Then, as in the shipped form, a cubic spline in (ln slew, ln load)
through the node values gives the written table.

The window along an axis: the three consecutive levels that hold the corner's interval
(two choices inside the sample, one at either end), the one whose middle level is
nearer the corner; a tie goes to the lower window.  A corner on a level belongs to the
interval above it (the last level: the last interval).

The model file holds the measured values, as the shipped form's does; a corner outside
the sampled (V, T) range is refused.  It is built and studied beside the shipped form
(docs/model.md), not shipped.

This module is pure: it fits arrays; it runs nothing.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .. import config
from ..liberty.tables import TABLES
from .axes import weight_matrix
from .errors import ModelError

FORM = "local-quadratic-VT-3x3-lnSlnL-1"
FORM_TEXT = ("at each simulated (slew, load) node a quadratic in (Vdd, T) fitted by least "
             "squares to the 3 x 3 sample levels around the corner; then a cubic spline in "
             "(ln slew, ln load) through the nodes, evaluated at the written index")
CAPS = ("rise_capacitance", "fall_capacitance")
WINDOW = 3


def window(levels, x: float, k: int = WINDOW) -> int:
    """The first index of the k consecutive levels used for a corner at x."""
    lv = np.asarray(levels, float)
    n = len(lv)
    if n < k:
        raise ModelError(f"{n} levels: the local quadratic needs {k}")
    slack = 1e-9 * max(abs(lv[0]), abs(lv[-1]), 1.0)
    if not (lv[0] - slack <= x <= lv[-1] + slack):
        raise ModelError(f"{x:g} is outside the sampled range {lv[0]:g}..{lv[-1]:g}")
    i = int(np.searchsorted(lv, x, side="right")) - 1     # the interval [lv[i], lv[i+1]]
    i = min(max(i, 0), n - 2)
    starts = sorted({min(max(s, 0), n - k) for s in (i - 1, i)})
    return min(starts, key=lambda s: (abs(lv[s + 1] - x), s))


def _basis(v, t) -> np.ndarray:
    v, t = np.asarray(v, float), np.asarray(t, float)
    return np.stack([np.ones_like(v), v, t, v * v, v * t, t * t], axis=-1)


def local_weights(v_levels, t_levels, vdd: float, temp: float) -> tuple:
    """(iv, it, W): the windows' first indices and the weights W (k, k) such that the
    local quadratic's value at (vdd, temp) is sum(W * y[iv:iv+k, it:it+k]) for any
    values y on the sample (the fit is linear in the values).  Coordinates are
    centred on the window's middle level to keep the fit well conditioned."""
    iv, it = window(v_levels, vdd), window(t_levels, temp)
    vw = np.asarray(v_levels, float)[iv:iv + WINDOW]
    tw = np.asarray(t_levels, float)[it:it + WINDOW]
    vc, tc = vw[1], tw[1]
    V, T = np.meshgrid(vw - vc, tw - tc, indexing="ij")
    B = _basis(V.ravel(), T.ravel())                        # (9, 6)
    w = _basis(vdd - vc, temp - tc) @ np.linalg.pinv(B)    # (9,)
    return iv, it, w.reshape(WINDOW, WINDOW)


@dataclass
class LocalQuadModel:
    """One arc's four tables and its input pin's capacitances, as sampled values, read
    with the local quadratic."""

    cell: str
    flavour: str
    related_pin: str
    pin: str
    sense: str
    v_levels: list
    t_levels: list
    slews: list
    loads: list
    index_1: list
    index_2: list
    values: dict                   # table -> (nV, nT, n_slews, n_loads)
    caps: dict                     # cap -> (nV, nT)
    meta: dict = field(default_factory=dict)

    def __post_init__(self):
        self.values = {k: np.asarray(v, float) for k, v in self.values.items()}
        self.caps = {k: np.asarray(v, float) for k, v in self.caps.items()}
        self.validate()

    def _local(self, arr: np.ndarray, vdd: float, temp: float) -> np.ndarray:
        try:
            iv, it, w = local_weights(self.v_levels, self.t_levels, vdd, temp)
        except ModelError as e:
            raise ModelError(f"{self.cell}/{self.flavour} {self.related_pin}->{self.pin}: corner "
                             f"({vdd:g} V, {temp:g} C): {e}") from None
        return np.einsum("vt,vt...->...", w, arr[iv:iv + WINDOW, it:it + WINDOW])

    def node_table(self, name: str, vdd: float, temp: float) -> np.ndarray:
        return self._local(self.values[name], vdd, temp)

    def table(self, name: str, vdd: float, temp: float) -> np.ndarray:
        ws = weight_matrix(self.slews, self.index_1, "log", 0.0, min(3, len(self.slews) - 1))
        wl = weight_matrix(self.loads, self.index_2, "log", 0.0, min(3, len(self.loads) - 1))
        return ws @ self.node_table(name, vdd, temp) @ wl.T

    def tables(self, vdd: float, temp: float) -> dict:
        return {n: self.table(n, vdd, temp) for n in TABLES}

    def pin_cap(self, which: str, vdd: float, temp: float) -> float:
        return float(self._local(self.caps[which], vdd, temp))

    def validate(self) -> None:
        shape = (len(self.v_levels), len(self.t_levels), len(self.slews), len(self.loads))
        if shape[0] < WINDOW or shape[1] < WINDOW:
            raise ModelError(f"{shape[0]} supply and {shape[1]} temperature levels: the local "
                             f"quadratic needs {WINDOW} of each")
        for name in TABLES:
            a = self.values.get(name)
            if a is None:
                raise ModelError(f"model lacks table {name}")
            if a.shape != shape or not np.all(np.isfinite(a)):
                raise ModelError(f"table {name}: values of shape {a.shape} (expected {shape}) "
                                 "or not finite")
        for name in CAPS:
            a = self.caps.get(name)
            if a is None:
                raise ModelError(f"model lacks {name}")
            if a.shape != shape[:2] or not np.all(np.isfinite(a)):
                raise ModelError(f"{name}: values of shape {a.shape} or not finite")
        for what, lv in (("supply levels", self.v_levels), ("temperature levels", self.t_levels),
                         ("slew nodes", self.slews), ("load nodes", self.loads)):
            if len(lv) < 2 or np.any(np.diff(np.asarray(lv, float)) <= 0):
                raise ModelError(f"{what} must increase strictly: {list(lv)}")
        for what, nodes, index in (("slew", self.slews, self.index_1), ("load", self.loads, self.index_2)):
            if index[0] < nodes[0] * (1 - 1e-9) or index[-1] > nodes[-1] * (1 + 1e-9):
                raise ModelError(f"written {what} index {index[0]:g}..{index[-1]:g} reaches outside "
                                 f"the simulated nodes {nodes[0]:g}..{nodes[-1]:g}")

    def body(self) -> dict:
        f = lambda xs: [float(x) for x in xs]  # noqa: E731
        return {"form": FORM, "form_text": FORM_TEXT, "cell": self.cell, "flavour": self.flavour,
                "related_pin": self.related_pin, "pin": self.pin, "sense": self.sense,
                "v_levels": f(self.v_levels), "t_levels": f(self.t_levels),
                "slews": f(self.slews), "loads": f(self.loads),
                "index_1": f(self.index_1), "index_2": f(self.index_2),
                "values": {k: self.values[k].tolist() for k in TABLES},
                "caps": {k: self.caps[k].tolist() for k in CAPS}, "meta": self.meta}

    @classmethod
    def from_body(cls, d: dict) -> "LocalQuadModel":
        if d.get("form") != FORM:
            raise ModelError(f"model form {d.get('form')!r}, expected {FORM!r}")
        return cls(cell=d["cell"], flavour=d["flavour"], related_pin=d["related_pin"],
                   pin=d["pin"], sense=d["sense"], v_levels=d["v_levels"], t_levels=d["t_levels"],
                   slews=d["slews"], loads=d["loads"], index_1=d["index_1"], index_2=d["index_2"],
                   values=d["values"], caps=d["caps"], meta=d.get("meta", {}))


def build_local_model(cell: str, flavour: str, related_pin: str, pin: str, sense: str,
                      v_levels, t_levels, slews, loads, samples: dict, cap_samples: dict,
                      index_1=config.SLEW_INDEX, index_2=config.LOAD_INDEX,
                      meta: dict | None = None) -> LocalQuadModel:
    return LocalQuadModel(cell, flavour, related_pin, pin, sense,
                          [float(x) for x in v_levels], [float(x) for x in t_levels],
                          [float(x) for x in slews], [float(x) for x in loads],
                          [float(x) for x in index_1], [float(x) for x in index_2],
                          {n: np.asarray(samples[n], float) for n in TABLES},
                          {n: np.asarray(cap_samples[n], float) for n in CAPS},
                          meta=dict(meta or {}))
