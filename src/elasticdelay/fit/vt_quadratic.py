"""The specification's model form: at each slew/load grid point, a quadratic in Vdd and T.

Its patch variant (below) was the shipped form until the sparse sample (docs/model.md,
"Cost per arc").  On the sparse sample both the single quadratic and the patches miss
the unseen-point bound (the study's figures), so the product ships fit/vt_spline.py;
the single quadratic, the specification's form as written, stays built, is fitted on
the same sample, and its error is reported beside the shipped one's (UNMET.md names
the difference).

For each table (cell_rise, cell_fall, rise_transition, fall_transition) and each
grid point (input slew i, output load j) the value is a quadratic in (Vdd, T):

    D = c0 + c1*V + c2*T + c3*V^2 + c4*V*T + c5*T^2        (V in volts, T in C)

fitted by weighted least squares on the sample's (V, T) points, each point weighted
by 1 / max(5% of its value, 2 ps): the error the unseen-point gate allows there.
One quadratic does not hold over the whole of 0.9-1.8 V and -30..120 C (the pfet is
near its threshold at 0.9 V and -30 C, and with slow inputs into small loads the
delay crosses zero), so the (V, T) plane is cut into patches: each patch spans three
consecutive sample levels in V and three in T (levels 0-2, 2-4, 4-6, ...), and has
its own quadratic fitted on its 3 x 3 sample points.  A query uses the patch that
holds it; a shared boundary level belongs to the lower patch.  `patch_levels` = None
fits one quadratic over the whole sample: the specification's form as written.
docs/model.md gives the measured errors of the forms that were tried.

The quadratics are fitted at the simulated (slew, load) nodes; the written table's
index, where it differs from the nodes, is reached with the same cubic spline in
(ln slew, ln load) as the shipped form's (fit.axes).

Pin capacitances are fitted the same way, with no grid axes: for each edge
(rise_capacitance, fall_capacitance) one quadratic in (Vdd, T), six coefficients, per
(V, T) patch (one over the whole sample with `patch_levels` None), weighted by
1 / (5% of the value) (no absolute part).

This module is pure: it fits arrays and evaluates them; it runs nothing.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .. import config
from ..liberty.tables import TABLES
from .axes import weight_matrix
from .errors import ModelError

FORM = "quadratic-VT-per-node-1"

N_COEF = 6
COEF_NAMES = ("1", "V", "T", "V^2", "V*T", "T^2")
#: position of the Vdd^2 coefficient in a coefficient vector
I_V2 = 3


def basis(v, t) -> np.ndarray:
    v = np.asarray(v, float)
    t = np.asarray(t, float)
    return np.stack([np.ones_like(v), v, t, v * v, v * t, t * t], axis=-1)


def patches(levels, k: int | None = 3) -> list[tuple[int, int]]:
    """(first, last) level indices of each patch: k levels each, sharing ends; k None:
    one patch over every level."""
    n = len(levels)
    if k is None:
        k = n
    if n < k:
        raise ModelError(f"{n} sample levels: a patch needs {k}")
    starts = list(range(0, n - k + 1, k - 1))
    if starts[-1] != n - k:
        starts.append(n - k)
    return [(s, s + k - 1) for s in starts]


def patch_of(levels, x: float, k: int | None = 3) -> int:
    """Index of the patch that holds x (the lower one on a shared level)."""
    lv = np.asarray(levels, float)
    if not (lv[0] - 1e-9 <= x <= lv[-1] + 1e-9):
        raise ModelError(f"{x} is outside the sampled range {lv[0]}..{lv[-1]}")
    for n, (a, b) in enumerate(patches(levels, k)):
        if lv[a] - 1e-9 <= x <= lv[b] + 1e-9:
            return n
    raise ModelError(f"no patch holds {x}")  # unreachable for sorted levels


#: the weight of a sample point is 1 / max(REL_WEIGHT * |value|, ABS_WEIGHT[kind]):
#: the error the specification's unseen-point bound allows at that value (times in
#: the library's unit, ns; capacitances have no absolute part)
REL_WEIGHT = config.UNSEEN_REL
ABS_WEIGHT = {"time": config.UNSEEN_ABS_NS, "cap": 0.0}


def fit_patch(v, t, y, abs_floor: float = 0.0) -> np.ndarray:
    """Weighted least-squares coefficients of y as a quadratic in (v, t).

    y may hold several columns (one per grid point): shape (n,) or (n, m).
    """
    y = np.asarray(y, float)
    if np.any(~np.isfinite(y)):
        raise ModelError("values to fit must be finite")
    w = 1.0 / np.maximum(REL_WEIGHT * np.abs(y), abs_floor)
    if np.any(~np.isfinite(w)):
        raise ModelError("a zero value with no absolute floor can't be weighted")
    B = basis(v, t)
    if y.ndim == 1:
        c, *_ = np.linalg.lstsq(B * w[:, None], y * w, rcond=None)
        return c
    out = np.empty((y.shape[1], N_COEF))
    for k in range(y.shape[1]):
        c, *_ = np.linalg.lstsq(B * w[:, k:k + 1], y[:, k] * w[:, k], rcond=None)
        out[k] = c
    return out


@dataclass
class VTModel:
    """Per-grid-point V/T quadratics of one arc's four tables and its pin caps."""

    cell: str
    flavour: str
    related_pin: str
    pin: str
    sense: str
    v_levels: list
    t_levels: list
    slews: list                    # simulated slew nodes the quadratics are fitted at
    loads: list                    # simulated load nodes
    # table -> array (n_vpatch, n_tpatch, n_slews, n_loads, 6)
    coefs: dict
    # "rise_capacitance"/"fall_capacitance" -> array (n_vpatch, n_tpatch, 6)
    cap_coefs: dict
    meta: dict = field(default_factory=dict)
    #: levels a patch spans in each of V and T; None: one quadratic over the sample
    patch_levels: int | None = 3
    index_1: list | None = None    # written slew index (None: the nodes)
    index_2: list | None = None    # written load index (None: the nodes)

    def __post_init__(self):
        self.coefs = {k: np.asarray(v, float) for k, v in self.coefs.items()}
        self.cap_coefs = {k: np.asarray(v, float) for k, v in self.cap_coefs.items()}
        if self.index_1 is None:
            self.index_1 = list(self.slews)
        if self.index_2 is None:
            self.index_2 = list(self.loads)
        self.validate()

    # ------------------------------------------------------------ evaluation
    def _patch(self, vdd: float, temp: float) -> tuple[int, int]:
        return (patch_of(self.v_levels, vdd, self.patch_levels),
                patch_of(self.t_levels, temp, self.patch_levels))

    def node_table(self, name: str, vdd: float, temp: float) -> np.ndarray:
        """The values at the simulated nodes at (vdd, temp): (n_slews, n_loads)."""
        pv, pt = self._patch(vdd, temp)
        c = self.coefs[name][pv, pt]          # (n1, n2, 6)
        return c @ basis(vdd, temp)

    def table(self, name: str, vdd: float, temp: float) -> np.ndarray:
        """The NLDM table `name` at (vdd, temp): shape (len(index_1), len(index_2))."""
        y = self.node_table(name, vdd, temp)
        if list(self.index_1) == list(self.slews) and list(self.index_2) == list(self.loads):
            return y
        ws = weight_matrix(self.slews, self.index_1, "log", 0.0, min(3, len(self.slews) - 1))
        wl = weight_matrix(self.loads, self.index_2, "log", 0.0, min(3, len(self.loads) - 1))
        return ws @ y @ wl.T

    def tables(self, vdd: float, temp: float) -> dict:
        return {n: self.table(n, vdd, temp) for n in TABLES}

    def pin_cap(self, which: str, vdd: float, temp: float) -> float:
        pv, pt = self._patch(vdd, temp)
        c = self.cap_coefs[which][pv, pt]
        return float(c @ basis(vdd, temp))

    # ------------------------------------------------------------ file
    def body(self) -> dict:
        return {
            "form": FORM,
            "form_text": ("D = quadratic in (Vdd, T) per simulated node, "
                          + ("one over the whole sample" if self.patch_levels is None
                             else f"per {self.patch_levels}x{self.patch_levels}-level (V, T) patch")),
            "coef_names": list(COEF_NAMES), "patch_levels": self.patch_levels,
            "cell": self.cell, "flavour": self.flavour, "related_pin": self.related_pin,
            "pin": self.pin, "sense": self.sense,
            "v_levels": [float(x) for x in self.v_levels],
            "t_levels": [float(x) for x in self.t_levels],
            "slews": [float(x) for x in self.slews], "loads": [float(x) for x in self.loads],
            "index_1": [float(x) for x in self.index_1], "index_2": [float(x) for x in self.index_2],
            "coefs": {k: v.tolist() for k, v in self.coefs.items()},
            "cap_coefs": {k: v.tolist() for k, v in self.cap_coefs.items()},
            "meta": self.meta,
        }


    @classmethod
    def from_body(cls, d: dict) -> "VTModel":
        if d.get("form") != FORM:
            raise ModelError(f"model form {d.get('form')!r}, expected {FORM!r}")
        return cls(cell=d["cell"], flavour=d["flavour"], related_pin=d["related_pin"],
                   pin=d["pin"], sense=d["sense"], v_levels=d["v_levels"],
                   t_levels=d["t_levels"], slews=d["slews"], loads=d["loads"],
                   coefs=d["coefs"], cap_coefs=d["cap_coefs"], meta=d.get("meta", {}),
                   patch_levels=d.get("patch_levels"), index_1=d["index_1"], index_2=d["index_2"])


    def validate(self) -> None:
        nv = len(patches(self.v_levels, self.patch_levels))
        nt = len(patches(self.t_levels, self.patch_levels))
        n1, n2 = len(self.slews), len(self.loads)
        for name in TABLES:
            if name not in self.coefs:
                raise ModelError(f"model lacks table {name}")
            if self.coefs[name].shape != (nv, nt, n1, n2, N_COEF):
                raise ModelError(f"table {name}: coefficient shape {self.coefs[name].shape}")
            if not np.all(np.isfinite(self.coefs[name])):
                raise ModelError(f"table {name}: non-finite coefficient")
        for name in ("rise_capacitance", "fall_capacitance"):
            c = self.cap_coefs.get(name)
            if c is None or np.asarray(c).shape != (nv, nt, N_COEF):
                raise ModelError(f"model lacks {name}")
            if not np.all(np.isfinite(c)):
                raise ModelError(f"{name}: non-finite coefficient")


def fit_model(cell: str, flavour: str, related_pin: str, pin: str, sense: str,
              v_levels, t_levels, slews, loads, samples: dict, cap_samples: dict,
              meta: dict | None = None, patch_levels: int | None = 3,
              index_1=None, index_2=None) -> VTModel:
    """Fit the model.

    samples: table -> array (nV, nT, n_slews, n_loads) of measured values on the sample.
    cap_samples: 'rise_capacitance'/'fall_capacitance' -> array (nV, nT).
    patch_levels None: one quadratic over the whole sample (the specification's form).
    """
    v_levels = [float(x) for x in v_levels]
    t_levels = [float(x) for x in t_levels]
    pv, pt = patches(v_levels, patch_levels), patches(t_levels, patch_levels)
    n1, n2 = len(slews), len(loads)
    coefs = {}
    for name in TABLES:
        y = np.asarray(samples[name], float)
        if y.shape != (len(v_levels), len(t_levels), n1, n2):
            raise ModelError(f"{name}: samples of shape {y.shape}")
        c = np.zeros((len(pv), len(pt), n1, n2, N_COEF))
        for a, (v0, v1) in enumerate(pv):
            for b, (t0, t1) in enumerate(pt):
                vv, tt = np.meshgrid(v_levels[v0:v1 + 1], t_levels[t0:t1 + 1], indexing="ij")
                Y = y[v0:v1 + 1, t0:t1 + 1].reshape(-1, n1 * n2)
                sol = fit_patch(vv.ravel(), tt.ravel(), Y, ABS_WEIGHT["time"])  # (n1*n2, 6)
                c[a, b] = sol.reshape(n1, n2, N_COEF)
        coefs[name] = c
    cap_coefs = {}
    for name in ("rise_capacitance", "fall_capacitance"):
        y = np.asarray(cap_samples[name], float)
        c = np.zeros((len(pv), len(pt), N_COEF))
        for a, (v0, v1) in enumerate(pv):
            for b, (t0, t1) in enumerate(pt):
                vv, tt = np.meshgrid(v_levels[v0:v1 + 1], t_levels[t0:t1 + 1], indexing="ij")
                c[a, b] = fit_patch(vv.ravel(), tt.ravel(), y[v0:v1 + 1, t0:t1 + 1].ravel(),
                                     ABS_WEIGHT["cap"])
        cap_coefs[name] = c
    return VTModel(cell, flavour, related_pin, pin, sense, v_levels, t_levels,
                   [float(x) for x in slews], [float(x) for x in loads],
                   coefs, cap_coefs, meta or {}, patch_levels,
                   None if index_1 is None else [float(x) for x in index_1],
                   None if index_2 is None else [float(x) for x in index_2])
