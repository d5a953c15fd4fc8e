"""The shipped model form: at each slew/load grid point, a quadratic in Vdd and T.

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
holds it; a shared boundary level belongs to the lower patch.  docs/model.md gives
the measured errors of the forms that were tried (one quadratic, ln D, patches).

Pin capacitances are fitted the same way (one scalar per (V, T) patch).

This module is pure: it fits arrays and evaluates them; it runs nothing.
"""
from __future__ import annotations

import gzip
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import config
from ..liberty.tables import TABLES

N_COEF = 6
COEF_NAMES = ("1", "V", "T", "V^2", "V*T", "T^2")
#: position of the Vdd^2 coefficient in a coefficient vector
I_V2 = 3


class ModelError(ValueError):
    """A query outside the model's range, or a model file that can't be read."""


def basis(v, t) -> np.ndarray:
    v = np.asarray(v, float)
    t = np.asarray(t, float)
    return np.stack([np.ones_like(v), v, t, v * v, v * t, t * t], axis=-1)


def patches(levels, k: int = 3) -> list[tuple[int, int]]:
    """(first, last) level indices of each patch: k levels each, sharing ends."""
    n = len(levels)
    if n < k:
        raise ModelError(f"{n} sample levels: a patch needs {k}")
    starts = list(range(0, n - k + 1, k - 1))
    if starts[-1] != n - k:
        starts.append(n - k)
    return [(s, s + k - 1) for s in starts]


def patch_of(levels, x: float, k: int = 3) -> int:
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
    index_1: list                  # slews (library time unit)
    index_2: list                  # loads (library capacitance unit)
    # table -> array (n_vpatch, n_tpatch, n1, n2, 6)
    coefs: dict
    # "rise_capacitance"/"fall_capacitance" -> array (n_vpatch, n_tpatch, 6)
    cap_coefs: dict
    meta: dict = field(default_factory=dict)

    # ------------------------------------------------------------ evaluation
    def _patch(self, vdd: float, temp: float) -> tuple[int, int]:
        return patch_of(self.v_levels, vdd), patch_of(self.t_levels, temp)

    def table(self, name: str, vdd: float, temp: float) -> np.ndarray:
        """The NLDM table `name` at (vdd, temp): shape (len(index_1), len(index_2))."""
        pv, pt = self._patch(vdd, temp)
        c = np.asarray(self.coefs[name])[pv, pt]          # (n1, n2, 6)
        return c @ basis(vdd, temp)

    def tables(self, vdd: float, temp: float) -> dict:
        return {n: self.table(n, vdd, temp) for n in TABLES}

    def pin_cap(self, which: str, vdd: float, temp: float) -> float:
        pv, pt = self._patch(vdd, temp)
        c = np.asarray(self.cap_coefs[which])[pv, pt]
        return float(c @ basis(vdd, temp))

    # ------------------------------------------------------------ file
    def to_json(self) -> dict:
        def arr(a):
            return np.round(np.asarray(a, float), 14).tolist()
        return {
            "form": "D = quadratic in (Vdd, T) per grid point, per 3x3-level (V, T) patch",
            "coef_names": list(COEF_NAMES),
            "cell": self.cell, "flavour": self.flavour, "related_pin": self.related_pin,
            "pin": self.pin, "sense": self.sense,
            "v_levels": list(map(float, self.v_levels)), "t_levels": list(map(float, self.t_levels)),
            "index_1": list(map(float, self.index_1)), "index_2": list(map(float, self.index_2)),
            "coefs": {k: arr(v) for k, v in self.coefs.items()},
            "cap_coefs": {k: arr(v) for k, v in self.cap_coefs.items()},
            "meta": self.meta,
        }

    def save(self, path: Path | str) -> None:
        """Write the model as JSON, gzip-compressed when the name ends in .gz."""
        data = json.dumps(self.to_json(), separators=(",", ":")).encode()
        p = Path(path)
        p.write_bytes(gzip.compress(data, mtime=0) if p.suffix == ".gz" else data)

    @classmethod
    def load(cls, path: Path | str) -> "VTModel":
        p = Path(path)
        if not p.exists():
            raise ModelError(f"missing model file {p}")
        try:
            raw = p.read_bytes()
            d = json.loads(gzip.decompress(raw) if p.suffix == ".gz" else raw)
            m = cls(cell=d["cell"], flavour=d["flavour"], related_pin=d["related_pin"],
                    pin=d["pin"], sense=d["sense"], v_levels=d["v_levels"],
                    t_levels=d["t_levels"], index_1=d["index_1"], index_2=d["index_2"],
                    coefs={k: np.asarray(v, float) for k, v in d["coefs"].items()},
                    cap_coefs={k: np.asarray(v, float) for k, v in d["cap_coefs"].items()},
                    meta=d.get("meta", {}))
        except (KeyError, ValueError, TypeError, OSError, EOFError) as e:
            raise ModelError(f"{p}: not a model file ({e})") from e
        m.validate()
        return m

    def validate(self) -> None:
        nv, nt = len(patches(self.v_levels)), len(patches(self.t_levels))
        n1, n2 = len(self.index_1), len(self.index_2)
        for name in TABLES:
            if name not in self.coefs:
                raise ModelError(f"model lacks table {name}")
            if np.asarray(self.coefs[name]).shape != (nv, nt, n1, n2, N_COEF):
                raise ModelError(f"table {name}: coefficient shape {np.asarray(self.coefs[name]).shape}")
            if not np.all(np.isfinite(self.coefs[name])):
                raise ModelError(f"table {name}: non-finite coefficient")
        for name in ("rise_capacitance", "fall_capacitance"):
            if np.asarray(self.cap_coefs.get(name, [])).shape != (nv, nt, N_COEF):
                raise ModelError(f"model lacks {name}")


def fit_model(cell: str, flavour: str, related_pin: str, pin: str, sense: str,
              v_levels, t_levels, index_1, index_2, samples: dict, cap_samples: dict,
              meta: dict | None = None) -> VTModel:
    """Fit the model.

    samples: table -> array (nV, nT, n1, n2) of measured values on the sample grid.
    cap_samples: 'rise_capacitance'/'fall_capacitance' -> array (nV, nT).
    """
    v_levels = [float(x) for x in v_levels]
    t_levels = [float(x) for x in t_levels]
    pv, pt = patches(v_levels), patches(t_levels)
    n1, n2 = len(index_1), len(index_2)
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
                   [float(x) for x in index_1], [float(x) for x in index_2],
                   coefs, cap_coefs, meta or {})
