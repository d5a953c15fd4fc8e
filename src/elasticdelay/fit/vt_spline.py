"""The shipped model form: interpolating cubic splines through a sparse sample.

For each table (cell_rise, cell_fall, rise_transition, fall_transition) the model
holds the values ngspice measured on a sample: a few supplies x a few temperatures x
a coarse grid of (input slew, output load) nodes.  A table at a corner (Vdd, T) is
made in two steps:

1. at each simulated (slew, load) node, a cubic spline in (u, T) through the (V, T)
   sample, u = -1 / (Vdd - V0) (elasticdelay.fit.axes: delay grows like
   1 / (Vdd - Vth)^alpha near the threshold, close to linear in u), evaluated at the
   corner.  The spline runs through the logarithm of each transition table's sampled
   values (LOG_TABLES; every one of them positive, else through the values), and
   through the values of each delay table.  Near the threshold a transition changes by
   a factor along the supply and the temperature, and a cubic through its values
   strays between the levels where one through its logarithm does not; a delay can
   come near zero (a slow input into a small load) or below it, and its logarithm
   then swings (docs/model.md, "Seven temperatures, and the hvt supplies");
2. a cubic spline in (ln slew, ln load) through those node values, evaluated at the
   written table's index (config.SLEW_INDEX x config.LOAD_INDEX where the simulated
   nodes span it, else the nodes: characterise.written_index; an index reaching past
   the nodes is refused), which OpenSTA and the calculator then look up bilinearly.

The splines interpolate: the model reproduces every sampled value, and a value off the
sample is a linear combination of the sampled ones or of their logarithms (fit.axes
gives the weights).  The model file therefore holds the measured values themselves, and
a digest of its content that is checked on reading.  A file of the earlier form
(FORM_PLAIN: the values themselves in every table) is still read as such.  A corner outside the sampled (V, T) range is refused.

docs/model.md gives the study that chose the form, the sample and the nodes, and the
specification's form (one quadratic in (Vdd, T) per grid point, fit/vt_quadratic.py),
which stays built; its error is reported beside this one's.

Pin capacitances: the same (u, T) spline through the values measured at each (V, T).

This module is pure: it interpolates arrays and reads and writes the model file.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .. import config
from ..liberty.tables import TABLES
from .axes import AxisError, weight_matrix, weights
from .errors import ModelError

FORM = "spline-uT-lnSlnL-2"
FORM_TEXT = ("at each simulated (slew, load) node a cubic spline in (u, T), u = -1/(Vdd - V0), "
             "through the (V, T) sample: of the values' logarithm in each transition table "
             "whose sampled values are all positive, of the values in each delay table; then "
             "a cubic spline in (ln slew, ln load) through the nodes, evaluated at the written "
             "index")
#: the tables whose (u, T) spline runs through the logarithm (where every sampled value
#: is positive)
LOG_TABLES = ("rise_transition", "fall_transition")
#: the form until 2026-12-19: the (u, T) spline through the values in every table
FORM_PLAIN = "spline-uT-lnSlnL-1"
FORM_PLAIN_TEXT = ("at each simulated (slew, load) node a cubic spline in (u, T), u = -1/(Vdd - V0), "
                   "through the (V, T) sample; then a cubic spline in (ln slew, ln load) through the "
                   "nodes, evaluated at the written index")
CAPS = ("rise_capacitance", "fall_capacitance")


@dataclass
class SplineModel:
    """One arc's four tables and its input pin's capacitances, as sampled values."""

    cell: str
    flavour: str
    related_pin: str
    pin: str
    sense: str
    v_levels: list                 # supplies of the sample (V)
    t_levels: list                 # temperatures of the sample (C)
    slews: list                    # simulated input-slew nodes (library time unit)
    loads: list                    # simulated load nodes (library capacitance unit)
    index_1: list                  # written table's slew index
    index_2: list                  # written table's load index
    values: dict                   # table -> array (nV, nT, n_slews, n_loads)
    caps: dict                     # rise/fall_capacitance -> array (nV, nT)
    v0: float = config.SPLINE_V0
    meta: dict = field(default_factory=dict)
    #: the (u, T) spline through the logarithm of each LOG_TABLES table whose sampled
    #: values are all positive (FORM); False: through the values in every table
    #: (FORM_PLAIN)
    log_positive: bool = True

    def __post_init__(self):
        self.values = {k: np.asarray(v, float) for k, v in self.values.items()}
        self.caps = {k: np.asarray(v, float) for k, v in self.caps.items()}
        self.validate()

    def through_log(self, name: str) -> bool:
        """Whether the (u, T) spline of table `name` runs through the logarithm of its
        sampled values: a transition table (LOG_TABLES), every sampled value positive,
        in this form."""
        return (self.log_positive and name in LOG_TABLES
                and bool(np.all(self.values[name] > 0)))

    # ------------------------------------------------------------ evaluation
    def _vt_weights(self, vdd: float, temp: float):
        try:
            wv = weights(self.v_levels, vdd, "inv_overdrive", self.v0, _deg(self.v_levels))
            wt = weights(self.t_levels, temp, "linear", 0.0, _deg(self.t_levels))
        except AxisError as e:
            raise ModelError(f"{self.cell}/{self.flavour} {self.related_pin}->{self.pin}: corner "
                             f"({vdd:g} V, {temp:g} C): {e}") from None
        return wv, wt

    def _resample(self) -> tuple[np.ndarray, np.ndarray]:
        # the weights depend on the nodes and the written index only: made once a model
        key = (tuple(self.slews), tuple(self.index_1), tuple(self.loads), tuple(self.index_2))
        got = self.__dict__.get("_resample_memo")
        if got is None or got[0] != key:
            ws = weight_matrix(self.slews, self.index_1, "log", 0.0, _deg(self.slews))
            wl = weight_matrix(self.loads, self.index_2, "log", 0.0, _deg(self.loads))
            got = (key, ws, wl)
            self.__dict__["_resample_memo"] = got
        return got[1], got[2]

    def node_table(self, name: str, vdd: float, temp: float) -> np.ndarray:
        """The values at the simulated nodes at (vdd, temp): (n_slews, n_loads)."""
        wv, wt = self._vt_weights(vdd, temp)
        if self.through_log(name):
            return np.exp(np.einsum("v,t,vtsl->sl", wv, wt, np.log(self.values[name])))
        return np.einsum("v,t,vtsl->sl", wv, wt, self.values[name])

    def table(self, name: str, vdd: float, temp: float) -> np.ndarray:
        """The NLDM table `name` at (vdd, temp): shape (len(index_1), len(index_2))."""
        ws, wl = self._resample()
        return ws @ self.node_table(name, vdd, temp) @ wl.T

    def tables(self, vdd: float, temp: float) -> dict:
        return {n: self.table(n, vdd, temp) for n in TABLES}

    def pin_cap(self, which: str, vdd: float, temp: float) -> float:
        wv, wt = self._vt_weights(vdd, temp)
        return float(wv @ self.caps[which] @ wt)

    # ------------------------------------------------------------ checks
    def validate(self) -> None:
        shape = (len(self.v_levels), len(self.t_levels), len(self.slews), len(self.loads))
        for name in TABLES:
            if name not in self.values:
                raise ModelError(f"model lacks table {name}")
            if self.values[name].shape != shape:
                raise ModelError(f"table {name}: values of shape {self.values[name].shape}, "
                                 f"expected {shape}")
            if not np.all(np.isfinite(self.values[name])):
                raise ModelError(f"table {name}: a value is not finite")
        for name in CAPS:
            if name not in self.caps:
                raise ModelError(f"model lacks {name}")
            if self.caps[name].shape != shape[:2]:
                raise ModelError(f"{name}: values of shape {self.caps[name].shape}, expected {shape[:2]}")
            if not np.all(np.isfinite(self.caps[name])):
                raise ModelError(f"{name}: a value is not finite")
        for what, lv in (("supply levels", self.v_levels), ("temperature levels", self.t_levels),
                         ("slew nodes", self.slews), ("load nodes", self.loads),
                         ("index_1", self.index_1), ("index_2", self.index_2)):
            a = np.asarray(lv, float)
            if a.ndim != 1 or len(a) < 2 or np.any(np.diff(a) <= 0):
                raise ModelError(f"{what} must increase strictly: {list(lv)}")
        for what, nodes, index in (("slew", self.slews, self.index_1), ("load", self.loads, self.index_2)):
            if index[0] < nodes[0] * (1 - 1e-9) or index[-1] > nodes[-1] * (1 + 1e-9):
                raise ModelError(f"written {what} index {index[0]:g}..{index[-1]:g} reaches outside "
                                 f"the simulated nodes {nodes[0]:g}..{nodes[-1]:g}")
        if min(self.v_levels) <= self.v0:
            raise ModelError(f"V0 = {self.v0} V is not below the lowest supply {min(self.v_levels)} V")

    # ------------------------------------------------------------ file
    def body(self) -> dict:
        return {
            "form": FORM if self.log_positive else FORM_PLAIN,
            "form_text": FORM_TEXT if self.log_positive else FORM_PLAIN_TEXT,
            "cell": self.cell, "flavour": self.flavour, "related_pin": self.related_pin,
            "pin": self.pin, "sense": self.sense, "v0": float(self.v0),
            "v_levels": [float(x) for x in self.v_levels],
            "t_levels": [float(x) for x in self.t_levels],
            "slews": [float(x) for x in self.slews], "loads": [float(x) for x in self.loads],
            "index_1": [float(x) for x in self.index_1], "index_2": [float(x) for x in self.index_2],
            "values": {k: self.values[k].tolist() for k in TABLES},
            "caps": {k: self.caps[k].tolist() for k in CAPS},
            "meta": self.meta,
        }


    @classmethod
    def from_body(cls, d: dict) -> "SplineModel":
        if d.get("form") not in (FORM, FORM_PLAIN):
            raise ModelError(f"model form {d.get('form')!r}, expected {FORM!r} or {FORM_PLAIN!r}")
        return cls(cell=d["cell"], flavour=d["flavour"], related_pin=d["related_pin"],
                   pin=d["pin"], sense=d["sense"], v_levels=d["v_levels"], t_levels=d["t_levels"],
                   slews=d["slews"], loads=d["loads"], index_1=d["index_1"], index_2=d["index_2"],
                   values=d["values"], caps=d["caps"], v0=d["v0"], meta=d.get("meta", {}),
                   log_positive=d["form"] == FORM)



def _deg(levels) -> int:
    """Cubic where there are four levels or more; else the highest degree they allow."""
    return min(3, len(levels) - 1)


def build_model(cell: str, flavour: str, related_pin: str, pin: str, sense: str,
                v_levels, t_levels, slews, loads, samples: dict, cap_samples: dict,
                index_1=config.SLEW_INDEX, index_2=config.LOAD_INDEX,
                meta: dict | None = None, v0: float = config.SPLINE_V0) -> SplineModel:
    """The model through measured samples.

    samples: table -> array (nV, nT, n_slews, n_loads); cap_samples: rise/fall
    capacitance -> array (nV, nT)."""
    return SplineModel(cell, flavour, related_pin, pin, sense,
                       [float(x) for x in v_levels], [float(x) for x in t_levels],
                       [float(x) for x in slews], [float(x) for x in loads],
                       [float(x) for x in index_1], [float(x) for x in index_2],
                       {n: np.asarray(samples[n], float) for n in TABLES},
                       {n: np.asarray(cap_samples[n], float) for n in CAPS},
                       v0=float(v0), meta=dict(meta or {}))
