"""The per-grid-point quadratic in (Vdd, T), read locally, on the held-out sets HV, HG and
HC of studies/sparse_model.py (docs/model.md, "Eq. 2 and the local quadratic"): which
window and which weighting, and is any within 0.6 of the bound on every set?

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=8 [STUDY_RUNS=name] python studies/local_quadratic.py [<json>]

(STUDY_RUNS: run folders of the study's own, <work>/runs-<name>, so that it can run beside
a main job in the same work folder and share its cache.)

Arc-states (STUDIED): std INV X1 A->Y (the arc the shipped form was chosen on) and lvt
NAND2 X1 B->Y [A=1] (the steepest arc-state found by the unseen gate of the six-
temperature sample: its fall_transition at 0.717 of the bound).  Each is fitted on its
flavour's shipped sample (config.family_of: the paper's seven temperatures) through
the product's runner and driver waveform, and judged, as the product computes a value
(the V/T form at each simulated slew/load node, the cubic spline in (ln slew, ln load)
to the written 21 x 21 index, then the bilinear look-up), at:

  HV  every corner of sparse_model's dense (V, T) grid that is not a sample corner (supplies
      every 0.025 V, temperatures every 12.5 C and -23.75, -11.25, 1.25, 13.75 C), at its
      six (slew, load) points;
  HG  sparse_model's 25 x 25 (slew, load) grid at its three corners;
  HC  sparse_model's six confirmation (slew, load) points at every HV corner.

Forms (FORMS): the shipped cubic spline in (u, T) (through the logarithm of each
transition table, through the values of each delay table), the same spline through the
values of every table, and through the logarithm of every all-positive table; the local quadratic (1, V, T, V^2,
VT, T^2, least squares) over windows of 3 x 3, 4 x 4 and 3 x 4 (supply x temperature)
levels around the corner, each unweighted and weighted by 1 / (d^2 + 0.25), d the
distance from the corner in units of the local level spacing.  Prints each form's worst
and 95th percentile share of the bound (5% or 2 ps) on each set, per arc-state; with
<json>, writes them there.  Nothing here is the product's.
"""
from __future__ import annotations

import itertools
import json
import os
import sys

import numpy as np

from elasticdelay import config
from elasticdelay.calc.interp import bilinear
from elasticdelay.cells import get_cell
from elasticdelay.characterise import characterise_arc, drivers_at
from elasticdelay.decks import Point
from elasticdelay.fit.axes import weight_matrix, weights
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.liberty.tables import TABLES
from elasticdelay.runner import SessionRunner, make_bench

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import sparse_model as sm  # noqa: E402  (the held-out sets' definitions)

STUDIED = (("std", "INV_X1", "A->Y"), ("lvt", "NAND2_X1", "B->Y [A=1]"))
#: (supply levels, temperature levels) of the window, weighted or not
SHIPPED = "shipped cubic spline in (u, T)"
PLAIN = "cubic spline in (u, T) through the values"
LOG_ALL = "cubic spline in (u, T) through ln of every all-positive table"
#: SHIPPED: through the logarithm of each transition table (the product's rule,
#: fit/vt_spline.py), through the values of each delay table; PLAIN: through the values
#: in every table (the shipped form until 2026-12-19); LOG_ALL: through the logarithm of
#: every table whose sampled values are all positive, delays too
FORMS = {SHIPPED: None, PLAIN: None, LOG_ALL: None}
for _kv, _kt in ((3, 3), (4, 4), (3, 4)):
    for _w in (False, True):
        FORMS[f"local quadratic {_kv} x {_kt}" + (", weighted" if _w else "")] = (_kv, _kt, _w)


def window(levels, x: float, k: int) -> int:
    """First index of the k consecutive levels holding x's interval whose middle (its
    middle level; for even k the midpoint of its two middle levels) is nearest x, a tie
    to the lower (for k = 3, fit.vt_local_quadratic.window's choice)."""
    lv = np.asarray(levels, float)
    i = min(max(int(np.searchsorted(lv, x, side="right")) - 1, 0), len(lv) - 2)
    starts = sorted({min(max(s, 0), len(lv) - k) for s in range(i - k + 2, i + 1)})
    return min(starts, key=lambda s: (abs((lv[s + (k - 1) // 2] + lv[s + k // 2]) / 2 - x), s))


def local_weights(v_levels, t_levels, vdd, temp, kv, kt, weighted):
    iv, it = window(v_levels, vdd, kv), window(t_levels, temp, kt)
    vw = np.asarray(v_levels, float)[iv:iv + kv]
    tw = np.asarray(t_levels, float)[it:it + kt]
    vc, tc = vw.mean(), tw.mean()
    hv, ht = np.diff(vw).mean(), np.diff(tw).mean()
    V, T = np.meshgrid((vw - vc) / hv, (tw - tc) / ht, indexing="ij")
    x, y = (vdd - vc) / hv, (temp - tc) / ht

    def basis(a, b):
        a, b = np.asarray(a, float), np.asarray(b, float)
        return np.stack([np.ones_like(a), a, b, a * a, a * b, b * b], axis=-1)
    B = basis(V.ravel(), T.ravel())
    if weighted:
        d2 = (V.ravel() - x) ** 2 + (T.ravel() - y) ** 2
        s = np.sqrt(1.0 / (d2 + 0.25))
    else:
        s = np.ones(B.shape[0])
    w = basis(x, y) @ np.linalg.pinv(B * s[:, None]) * s
    return iv, it, w.reshape(kv, kt)


def node_values(form, fam, Y, vdd, temp, tab):
    """Y: (nV, nT, nS, nL) on the sample of table `tab`; the values at (vdd, temp) at
    every node."""
    if FORMS[form] is None:
        wv = weights(fam.fit_vdd, vdd, "inv_overdrive", fam.spline_v0, 3)
        wt = weights(fam.fit_temp, temp, "linear", 0.0, 3)
        log = ((form == SHIPPED and "transition" in tab) or form == LOG_ALL) and np.all(Y > 0)
        if log:
            return np.exp(np.einsum("v,t,vtsl->sl", wv, wt, np.log(Y)))
        return np.einsum("v,t,vtsl->sl", wv, wt, Y)
    kv, kt, weighted = FORMS[form]
    iv, it, w = local_weights(fam.fit_vdd, fam.fit_temp, vdd, temp, kv, kt, weighted)
    return np.einsum("vt,vtsl->sl", w, Y[iv:iv + kv, it:it + kt])


def value_at(form, fam, Y, p: Point, ws, wl, name) -> float:
    tab = ws @ node_values(form, fam, Y, p.vdd, p.temp, name) @ wl.T
    return float(bilinear(fam.slew_index, fam.load_index, tab, p.slew, p.load))


def held_out(fam) -> dict:
    corners = {(round(float(v), 4), round(float(t), 4)) for v, t in itertools.product(sm.HV_V, sm.HV_T)}
    sample = {(round(v, 4), round(t, 4)) for v, t in itertools.product(fam.fit_vdd, fam.fit_temp)}
    hv_corners = sorted(corners - sample)
    top = fam.load_index[-1]
    sets = {
        "HV": [Point(v, t, s, l) for v, t in hv_corners for s, l in sm.SIX],
        "HG": [Point(v, t, float(s), float(l)) for v, t in sm.HG_VT
               for s, l in itertools.product(sm.HG_S, sm.HG_L) if l <= top * (1 + 1e-9)],
        "HC": [Point(v, t, s, l) for v, t in hv_corners for s, l in sm.hc_points()],
    }
    return {k: [Point(round(p.vdd, 4), round(p.temp, 4), round(p.slew, 7), round(p.load, 8))
                for p in v] for k, v in sets.items()}


def main(json_out: str | None = None) -> int:
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    runner = SessionRunner(kit)
    runs = os.environ.get("STUDY_RUNS")
    if runs:
        # run folders of its own beside another run in the same work folder, sharing
        # that folder's cache and netlists (each written by rename)
        runner._folders = [runner.work / f"runs-{runs}" / f"w{k}" for k in range(runner.jobs)]
        for f in runner._folders:
            f.mkdir(parents=True, exist_ok=True)
            (f / ".spiceinit").write_text((runner.work / "runs" / "w0" / ".spiceinit").read_text())
    out = []
    for flavour, cell_name, label in STUDIED:
        fam = config.family_of(flavour)
        cell = get_cell(cell_name)
        arc = next(a for a in cell.arcs if a.label == label)
        sets = held_out(fam)
        vts = sorted(set(itertools.product(fam.fit_vdd, fam.fit_temp))
                     | {(p.vdd, p.temp) for ps in sets.values() for p in ps})
        drivers = drivers_at(runner, kit, header, vts, flavour, family=fam)
        Y, _caps = characterise_arc(runner, cell, arc, flavour, kit, header, fam.fit_vdd,
                                    fam.fit_temp, fam.sim_slews, fam.sim_loads, driver=drivers,
                                    family=fam)
        bench = make_bench("comb_arc", cell, arc, flavour, kit, header, runner.work, driver=drivers)
        ws = weight_matrix(fam.sim_slews, fam.slew_index, "log", 0.0, 3)
        wl = weight_matrix(fam.sim_loads, fam.load_index, "log", 0.0, 3)
        sims = {k: runner.run(bench, ps) for k, ps in sets.items()}
        for form in FORMS:
            row = {"flavour": flavour, "cell": cell_name, "arc": label, "form": form}
            for k, ps in sets.items():
                shares, worst = [], (0.0, None)
                for p, s in zip(ps, sims[k]):
                    for tab in TABLES:
                        got = value_at(form, fam, Y[tab], p, ws, wl, tab)
                        share = abs(got - s[tab]) / max(config.UNSEEN_REL * abs(s[tab]),
                                                        config.UNSEEN_ABS_NS)
                        shares.append(share)
                        if share > worst[0]:
                            worst = (share, f"{tab} at {p.label()}: {got:.4g} vs {s[tab]:.4g} ns")
                a = np.asarray(shares)
                row[k] = {"worst": float(a.max()), "p95": float(np.percentile(a, 95)),
                          "outside": int(np.sum(a > 1)), "values": int(a.size), "where": worst[1]}
            out.append(row)
            print(f"{flavour} {cell_name} {label:12s} {form:40s} " + "  ".join(
                f"{k} {row[k]['worst']:.3f} (95th {row[k]['p95']:.3f}, {row[k]['outside']} of "
                f"{row[k]['values']} out)" for k in sets), flush=True)
            print(f"    worst: " + "; ".join(f"{k} {row[k]['where']}" for k in sets), flush=True)
    print(f"ngspice sessions run: {runner.sessions_run}, points run: {runner.points_run}")
    if json_out:
        with open(json_out, "w") as f:
            json.dump(out, f, indent=1)
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
