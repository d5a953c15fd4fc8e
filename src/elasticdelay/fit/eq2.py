"""The paper's eq. 2, exactly: for each table of an arc-state,

    D = P . theta + Q . theta^2,    theta = [Vdd, T, Sin, CL]

with P and Q 4-vectors, theta^2 the element-wise square, and no other term (no
constant).  theta's units are the library's: Vdd in V, T in degrees C, Sin (the input
transition, 20-80%) in ns, CL (the output load) in pF.  It is fitted by nonlinear
regression with lmfit (least squares, Levenberg-Marquardt) to operating points drawn
at random over the family's box with a fixed seed, as "A Cross-Layer Power and Timing
Evaluation Method for Wide Voltage Scaling", section IV.A, describes ("a thousand sets
of operating conditions ... randomly generated"): EQ2_POINTS points, uniform in each
of Vdd, T, Sin and CL over the family's supply and temperature range and its written
slew and load index (operating_points).  Each residual is weighted by
1 / max(5% x |value|, 2 ps), the unseen-point bound at that value, so the fit spends
its freedom where the bound is tightest.

The pin capacitances, which Liberty holds per pin and which do not depend on Sin or
CL, are fitted with the same form restricted to theta_c = [Vdd, T] (P, Q 2-vectors),
to the shipped form's own pin-capacitance points: the pin-capacitance bench's condition
at each (Vdd, T) of the family's sample.  The values are the pin's
(characterise.eq2_pin_caps): for each edge, the larger over every arc-state of the
pin, each measured with its own side inputs, as the shipped form's Liberty takes a
pin's capacitance; every arc-state of a pin holds the same fit.

It is reported beside the shipped form, not shipped and not gated (UNMET.md holds its
measured figure).  A table at a corner is the formula evaluated on the written index.

This module is pure: it fits arrays and evaluates the formula; it runs nothing.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .. import config
from ..liberty.tables import TABLES
from .errors import ModelError

FORM = "eq2-P.theta+Q.theta2-1"
FORM_TEXT = ("the paper's eq. 2: D = P.theta + Q.theta^2, theta = [Vdd (V), T (C), Sin (ns), "
             "CL (pF)], element-wise square, no other term; fitted with lmfit to random "
             "operating points over the family's box")
THETA = ("vdd", "temp", "slew", "load")
THETA_UNITS = {"vdd": "V", "temp": "C", "slew": "ns", "load": "pF"}
CAPS = ("rise_capacitance", "fall_capacitance")
#: the count of operating points drawn for the fit (the paper's thousand) and its seed
EQ2_POINTS = 1000
EQ2_SEED = 20261218


def operating_points(n: int, seed: int, v_range, t_range, slew_range, load_range) -> np.ndarray:
    """n operating points (Vdd, T, Sin, CL), each coordinate uniform over its range
    (numpy's default generator with `seed`): shape (n, 4)."""
    if n < 1:
        raise ModelError(f"{n} operating points: at least one is needed")
    rng = np.random.default_rng(seed)
    cols = [rng.uniform(lo, hi, n) for lo, hi in (v_range, t_range, slew_range, load_range)]
    return np.stack(cols, axis=1)


def _weights(y: np.ndarray, abs_floor: float) -> np.ndarray:
    w = 1.0 / np.maximum(config.UNSEEN_REL * np.abs(y), abs_floor)
    if np.any(~np.isfinite(w)):
        raise ModelError("a zero value with no absolute floor can't be weighted")
    return w


def fit_eq2(theta: np.ndarray, y: np.ndarray, abs_floor: float = config.UNSEEN_ABS_NS) -> tuple:
    """(P, Q) of D = P.theta + Q.theta^2 fitted to values y at points theta (n, k), by
    lmfit's least squares with residuals weighted by 1 / max(5% |y|, abs_floor)."""
    import lmfit
    theta = np.asarray(theta, float)
    y = np.asarray(y, float)
    if theta.ndim != 2 or theta.shape[0] != y.shape[0] or y.ndim != 1:
        raise ModelError(f"points of shape {theta.shape} and values of shape {y.shape}")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(y))):
        raise ModelError("points and values to fit must be finite")
    k = theta.shape[1]
    if theta.shape[0] < 2 * k:
        raise ModelError(f"{theta.shape[0]} points can't fix {2 * k} coefficients")
    w = _weights(y, abs_floor)
    X = np.hstack([theta, theta ** 2])
    # the start: the weighted linear least-squares solution (the regression then runs
    # from there; the form is linear in P and Q, so it converges at once)
    c0, *_ = np.linalg.lstsq(X * w[:, None], y * w, rcond=None)
    params = lmfit.Parameters()
    for j in range(2 * k):
        params.add(f"c{j}", value=float(c0[j]))

    def residual(p):
        c = np.array([p[f"c{j}"].value for j in range(2 * k)])
        return (X @ c - y) * w

    out = lmfit.minimize(residual, params, method="leastsq")
    if not out.success:
        raise ModelError(f"lmfit did not converge: {out.message}")
    c = np.array([out.params[f"c{j}"].value for j in range(2 * k)])
    return c[:k], c[k:]


def eq2_value(P, Q, theta) -> np.ndarray:
    """D at points theta (..., k)."""
    theta = np.asarray(theta, float)
    return theta @ np.asarray(P, float) + (theta ** 2) @ np.asarray(Q, float)


@dataclass
class Eq2Model:
    """One arc-state's four tables and its input pin's capacitances, as eq. 2's P and Q."""

    cell: str
    flavour: str
    related_pin: str
    pin: str
    sense: str
    v_levels: list                 # the fitted box's supply range (V): [low, high]
    t_levels: list                 # its temperature range (C): [low, high]
    slews: list                    # its input-transition range (ns): [low, high]
    loads: list                    # its load range (pF): [low, high]
    index_1: list                  # the written slew index
    index_2: list                  # the written load index
    coefs: dict                    # table -> {"P": [4], "Q": [4]}
    cap_coefs: dict                # cap -> {"P": [2], "Q": [2]} in theta_c = [Vdd, T]
    meta: dict = field(default_factory=dict)

    def __post_init__(self):
        self.validate()

    def table(self, name: str, vdd: float, temp: float) -> np.ndarray:
        self._check(vdd, temp)
        S, C = np.meshgrid(np.asarray(self.index_1, float), np.asarray(self.index_2, float),
                           indexing="ij")
        theta = np.stack([np.full_like(S, vdd), np.full_like(S, temp), S, C], axis=-1)
        c = self.coefs[name]
        return eq2_value(c["P"], c["Q"], theta)

    def tables(self, vdd: float, temp: float) -> dict:
        return {n: self.table(n, vdd, temp) for n in TABLES}

    def pin_cap(self, which: str, vdd: float, temp: float) -> float:
        self._check(vdd, temp)
        c = self.cap_coefs[which]
        return float(eq2_value(c["P"], c["Q"], [vdd, temp]))

    def _check(self, vdd: float, temp: float) -> None:
        (v0, v1), (t0, t1) = self.v_levels, self.t_levels
        if not (v0 - 1e-9 <= vdd <= v1 + 1e-9 and t0 - 1e-9 <= temp <= t1 + 1e-9):
            raise ModelError(f"{self.cell}/{self.flavour} {self.related_pin}->{self.pin}: corner "
                             f"({vdd:g} V, {temp:g} C) is outside the fitted box {v0:g}-{v1:g} V, "
                             f"{t0:g}..{t1:g} C")

    def validate(self) -> None:
        for what, r in (("supply", self.v_levels), ("temperature", self.t_levels),
                        ("slew", self.slews), ("load", self.loads)):
            if len(r) != 2 or not r[0] < r[1]:
                raise ModelError(f"the {what} range must be [low, high]: {list(r)}")
        for name in TABLES:
            c = self.coefs.get(name)
            if c is None:
                raise ModelError(f"model lacks table {name}")
            for k in ("P", "Q"):
                a = np.asarray(c.get(k, []), float)
                if a.shape != (4,) or not np.all(np.isfinite(a)):
                    raise ModelError(f"table {name}: {k} must be four finite numbers")
        for name in CAPS:
            c = self.cap_coefs.get(name)
            if c is None:
                raise ModelError(f"model lacks {name}")
            for k in ("P", "Q"):
                a = np.asarray(c.get(k, []), float)
                if a.shape != (2,) or not np.all(np.isfinite(a)):
                    raise ModelError(f"{name}: {k} must be two finite numbers")
        for what, r, index in (("slew", self.slews, self.index_1), ("load", self.loads, self.index_2)):
            if index[0] < r[0] * (1 - 1e-9) or index[-1] > r[1] * (1 + 1e-9):
                raise ModelError(f"written {what} index {index[0]:g}..{index[-1]:g} reaches "
                                 f"outside the fitted range {r[0]:g}..{r[1]:g}")

    def body(self) -> dict:
        f = lambda xs: [float(x) for x in xs]  # noqa: E731
        return {
            "form": FORM, "form_text": FORM_TEXT, "theta": list(THETA), "theta_units": THETA_UNITS,
            "cell": self.cell, "flavour": self.flavour, "related_pin": self.related_pin,
            "pin": self.pin, "sense": self.sense, "v_levels": f(self.v_levels),
            "t_levels": f(self.t_levels), "slews": f(self.slews), "loads": f(self.loads),
            "index_1": f(self.index_1), "index_2": f(self.index_2),
            "coefs": {n: {k: f(self.coefs[n][k]) for k in ("P", "Q")} for n in TABLES},
            "cap_coefs": {n: {k: f(self.cap_coefs[n][k]) for k in ("P", "Q")} for n in CAPS},
            "meta": self.meta,
        }

    @classmethod
    def from_body(cls, d: dict) -> "Eq2Model":
        if d.get("form") != FORM:
            raise ModelError(f"model form {d.get('form')!r}, expected {FORM!r}")
        return cls(cell=d["cell"], flavour=d["flavour"], related_pin=d["related_pin"],
                   pin=d["pin"], sense=d["sense"], v_levels=d["v_levels"], t_levels=d["t_levels"],
                   slews=d["slews"], loads=d["loads"], index_1=d["index_1"], index_2=d["index_2"],
                   coefs=d["coefs"], cap_coefs=d["cap_coefs"], meta=d.get("meta", {}))


def build_eq2(cell: str, flavour: str, related_pin: str, pin: str, sense: str, box: dict,
              theta: np.ndarray, samples: dict, cap_theta: np.ndarray, cap_samples: dict,
              index_1, index_2, meta: dict | None = None) -> Eq2Model:
    """Eq. 2 fitted to each table's values `samples[name]` (n,) at points `theta`
    (n, 4), and to each pin capacitance's values at `cap_theta` (m, 2).  box: the
    ranges the points were drawn over (v, t, slew, load: [low, high] each)."""
    coefs = {}
    for name in TABLES:
        P, Q = fit_eq2(theta, samples[name])
        coefs[name] = {"P": P.tolist(), "Q": Q.tolist()}
    cap_coefs = {}
    for name in CAPS:
        P, Q = fit_eq2(cap_theta, cap_samples[name], abs_floor=0.0)
        cap_coefs[name] = {"P": P.tolist(), "Q": Q.tolist()}
    return Eq2Model(cell, flavour, related_pin, pin, sense, list(box["v"]), list(box["t"]),
                    list(box["slew"]), list(box["load"]), [float(x) for x in index_1],
                    [float(x) for x in index_2], coefs, cap_coefs, meta=dict(meta or {}))
