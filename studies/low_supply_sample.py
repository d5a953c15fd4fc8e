"""Which (V, T) sample, and which interpolant through it, holds the hvt low-supply region
within the bound once the sample has the paper's seven temperatures?  (docs/model.md,
"The box's edge intervals".)

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=8 python studies/low_supply_sample.py [<json> [FLAVOUR ...]]

(FLAVOUR: only the arc-states of STUDIED in those flavours.)

For each arc-state of STUDIED (hvt: the worst misses of the six-temperature sample, and
the std and lvt arc-states with the least margin there), it measures with the product's
runner and driver waveform every simulated slew/load node of NODE_SLEWS x NODE_LOADS at
every (V, T) of a superset of levels (V_ALL x T_ALL for hvt; the shipped supplies x the
paper's seven temperatures for std and lvt), and at the test corners V_TEST x T_TEST,
none of them a level of any candidate.  Each candidate sample (CANDIDATES: a subset of
the superset) is then interpolated at the test corners by each interpolant (INTERPOLANTS),
at the nodes themselves, so that the slew/load look-up plays no part, and judged as the
unseen gate judges (5% or 2 ps, whichever is larger).  Prints, per arc-state, candidate and
interpolant, the worst value by its share of the bound and where it is.  With <json>,
writes every figure there, and the measured values to <json>.npz.  Nothing here is the product's: the shipped sample is
unchanged by running it.
"""
from __future__ import annotations

import itertools
import json
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.characterise import characterise_arc, drivers_at
from elasticdelay.fit.axes import transform, weights
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.liberty.tables import TABLES

PAPER_T = (-30.0, -5.0, 20.0, 45.0, 70.0, 95.0, 120.0)
V_ALL = (0.90, 0.925, 0.95, 0.975, 1.0, 1.05, 1.175, 1.40, 1.60, 1.80)
T_ALL = (-30.0, -17.5, -5.0, 20.0, 45.0, 70.0, 95.0, 107.5, 120.0)
V_TEST = (0.9125, 0.9375, 0.9625, 0.9875, 1.025, 1.1125, 1.70)
T_TEST = (-26.875, -23.75, -11.25, 7.5, 57.5, 101.25, 113.75)
NODE_SLEWS = tuple(config.SIM_SLEWS[i] for i in (0, 3, 5, 6, 7, 8))
NODE_LOADS = tuple(config.SIM_LOADS[i] for i in (0, 1, 2, 4, 6))

#: (flavour, cell, arc label): hvt's worst misses of the six-temperature sample, one an
#: output edge's kind and cell; std's and lvt's least margins there
STUDIED = (("hvt", "INV_X1", "A->Y"), ("hvt", "NAND2_X1", "B->Y [A=1]"),
           ("hvt", "NOR2_X1", "B->Y [A=0]"), ("hvt", "AOI21_X1", "A2->Y [A1=1 B1=0]"),
           ("std", "INV_X4", "A->Y"), ("lvt", "AOI21_X1", "B1->Y [A1=0 A2=0]"))

V_SHIPPED = tuple(config.FIT_VDD)
CANDIDATES = {}
for _vn, _vl in (("V7", V_SHIPPED), ("V7+0.925", V_SHIPPED + (0.925,)),
                 ("V7+0.925+1.0", V_SHIPPED + (0.925, 1.0)),
                 ("V7+0.925+0.975+1.0", V_SHIPPED + (0.925, 0.975, 1.0))):
    for _tn, _tl in (("T7", PAPER_T), ("T7-17.5", PAPER_T + (-17.5,)),
                     ("T7-17.5+107.5", PAPER_T + (-17.5, 107.5))):
        CANDIDATES[f"{_vn} x {_tn}"] = (tuple(sorted(_vl)), tuple(sorted(_tl)))
#: seven supplies still (the specification's count), placed closer at the low end for hvt
for _vl in ((0.90, 0.925, 0.95, 1.0, 1.175, 1.40, 1.80), (0.90, 0.925, 0.95, 1.05, 1.175, 1.40, 1.80),
            (0.90, 0.925, 0.975, 1.05, 1.175, 1.40, 1.80), (0.90, 0.925, 0.95, 1.0, 1.175, 1.60, 1.80)):
    for _tn, _tl in (("T7", PAPER_T), ("T7-17.5", PAPER_T + (-17.5,))):
        CANDIDATES[f"V({','.join(f'{v:g}' for v in _vl)}) x {_tn}"] = (_vl, tuple(sorted(_tl)))

#: "-lnD": through the logarithm of the values, where every value of the table is positive
#: (a delay can be negative; that table then takes the plain interpolant); "-lnT": through
#: the logarithm of the transition tables only (every value positive), the delays through
#: their values (a delay can come near zero while staying positive, and its logarithm
#: then swings: std INV X1 cell_rise at slew 1.5 ns into 0.5 fF, studies/local_quadratic.py)
INTERPOLANTS = ("cubic", "cubic-lnD", "cubic-lnT", "pchip", "pchip-lnD")


def interpolate(kind: str, v_levels, t_levels, vals: np.ndarray, vdd: float, temp: float,
                v0: float) -> np.ndarray:
    """vals: (nV, nT, ...) at the levels; the value at (vdd, temp), node by node."""
    if kind.endswith("lnT"):
        # the caller passes a delay table as kind[:-4]
        kind = kind[:-1] + "D"
    if kind.endswith("lnD") and np.any(vals <= 0):
        # a delay can be negative (a slow input into a small load); no log there
        return interpolate(kind[:-4], v_levels, t_levels, vals, vdd, temp, v0)
    y = np.log(vals) if kind.endswith("lnD") else vals
    if kind.startswith("cubic"):
        wv = weights(v_levels, vdd, "inv_overdrive", v0, min(3, len(v_levels) - 1))
        wt = weights(t_levels, temp, "linear", 0.0, min(3, len(t_levels) - 1))
        out = np.tensordot(wt, np.tensordot(wv, y, axes=(0, 0)), axes=(0, 0))
    else:
        u = transform("inv_overdrive", v_levels, v0)
        along_v = PchipInterpolator(u, y, axis=0)(float(transform("inv_overdrive", vdd, v0)))
        out = PchipInterpolator(np.asarray(t_levels, float), along_v, axis=0)(temp)
    return np.exp(out) if kind.endswith("lnD") else out


def main(json_out: str | None = None, *flavours: str) -> int:
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    from elasticdelay.runner import SessionRunner
    runner = SessionRunner(kit)
    report = []
    raw = {} if json_out else None
    for flavour, cell_name, label in STUDIED:
        if flavours and flavour not in flavours:
            continue
        fam = config.family_of(flavour)
        cell = get_cell(cell_name)
        arc = next(a for a in cell.arcs if a.label == label)
        v_all = V_ALL if flavour == "hvt" else V_SHIPPED
        t_all = T_ALL if flavour == "hvt" else PAPER_T
        vts = sorted(set(itertools.product(v_all, t_all)) | set(itertools.product(V_TEST, T_TEST)))
        drivers = drivers_at(runner, kit, header, vts, flavour, family=fam)
        grid, _c = characterise_arc(runner, cell, arc, flavour, kit, header, v_all, t_all,
                                    NODE_SLEWS, NODE_LOADS, driver=drivers, family=fam)
        test, _c = characterise_arc(runner, cell, arc, flavour, kit, header, V_TEST, T_TEST,
                                    NODE_SLEWS, NODE_LOADS, driver=drivers, family=fam)
        if raw is not None:
            for tab in TABLES:
                raw[f"{flavour}|{cell_name}|{label}|grid|{tab}"] = grid[tab]
                raw[f"{flavour}|{cell_name}|{label}|test|{tab}"] = test[tab]
            raw[f"{flavour}|{cell_name}|{label}|v_all"] = np.asarray(v_all)
            raw[f"{flavour}|{cell_name}|{label}|t_all"] = np.asarray(t_all)
        cands = {k: c for k, c in CANDIDATES.items()
                 if set(c[0]) <= set(v_all) and set(c[1]) <= set(t_all)}
        for cname, (vl, tl) in cands.items():
            iv = [v_all.index(v) for v in vl]
            it = [t_all.index(t) for t in tl]
            for kind in INTERPOLANTS:
                worst, n_out, n = (0.0, None), 0, 0
                for (a, vdd), (b, temp) in itertools.product(enumerate(V_TEST), enumerate(T_TEST)):
                    for tab in TABLES:
                        sub = grid[tab][np.ix_(iv, it)]
                        k = kind[:-4] if kind.endswith("lnT") and "transition" not in tab else kind
                        got = interpolate(k, vl, tl, sub, vdd, temp, fam.spline_v0)
                        ref = test[tab][a, b]
                        err = np.abs(got - ref)
                        lim = np.maximum(config.UNSEEN_REL * np.abs(ref), config.UNSEEN_ABS_NS)
                        share = err / lim
                        n += share.size
                        n_out += int(np.sum(share > 1.0))
                        i, j = np.unravel_index(int(np.argmax(share)), share.shape)
                        if share[i, j] > worst[0]:
                            worst = (float(share[i, j]),
                                     dict(table=tab, vdd=vdd, temp=temp, slew=NODE_SLEWS[i],
                                          load=NODE_LOADS[j], model=float(got[i, j]),
                                          ngspice=float(ref[i, j])))
                row = dict(flavour=flavour, cell=cell_name, arc=label, sample=cname,
                           interpolant=kind, levels=len(vl) * len(tl), worst=worst[0],
                           where=worst[1], outside=n_out, values=n)
                report.append(row)
                w = worst[1]
                print(f"{flavour} {cell_name} {label:22s} {cname:28s} {kind:10s} "
                      f"worst {worst[0]:.3f} of the bound ({w['table']} {w['vdd']:g} V "
                      f"{w['temp']:g} C slew {w['slew']:.4g} load {w['load']:.4g}: "
                      f"{w['model']:.4g} vs {w['ngspice']:.4g} ns), {n_out} of {n} outside",
                      flush=True)
    print(f"ngspice sessions run: {runner.sessions_run}, points run: {runner.points_run}")
    if json_out:
        with open(json_out, "w") as f:
            json.dump(report, f, indent=1)
        # the measured values themselves, for other candidates (not committed)
        np.savez_compressed(json_out + ".npz", **raw)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
