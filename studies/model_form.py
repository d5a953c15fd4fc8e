"""Studies behind the shipped model form, its (V, T) sample and its slew/load grid.

    python studies/model_form.py vt      # forms and (V, T) samples, held-out V and T
    python studies/model_form.py grid    # slew/load grid density, bilinear look-up
    python studies/model_form.py step    # time step: the runner's deck against a finer one

Each prints its table; docs/model.md quotes them with the command and date.  Errors
are given as a fraction of what the specification's unseen-point bound allows at that
value, max(5% of it, 2 ps): above 1 is a miss.  Runs go through the project's session
runner and its cache (ELASTICDELAY_WORK, ELASTICDELAY_JOBS).
"""
from __future__ import annotations

import collections
import sys

import numpy as np

from elasticdelay import config
from elasticdelay.calc.interp import bilinear
from elasticdelay.cells import INV_X1
from elasticdelay.decks import Point
from elasticdelay.fit.vt_quadratic import basis
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.runner import SessionRunner, make_bench

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def allowed(y):
    return np.maximum(config.UNSEEN_REL * np.abs(y), config.UNSEEN_ABS_NS)


def runner(vts):
    """The project's runner and its comb_arc bench, with the characterisation's input
    waveform (the driver edge measured at each point's supply and temperature)."""
    from elasticdelay.characterise import drivers_at
    kit = get_kit()
    h = read_header(kit.hd_liberty())
    r = SessionRunner(kit)
    return r, make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, h, r.work,
                         driver=drivers_at(r, kit, h, vts))


# ------------------------------------------------------------------ forms and samples
DENSE_V = np.round(np.arange(0.9, 1.8001, 0.025), 3)
DENSE_T = np.round(np.concatenate([np.arange(-30, 120.01, 12.5), [-23.75, -11.25, 1.25, 13.75]]), 3)
SL = [(1.5, 0.0005), (0.9879, 0.0008137), (0.6507, 0.0005), (0.01, 0.0005), (0.1225, 0.009288),
      (1.5, 0.1725)]


def window(levels, x, k=3):
    """The patch (k levels sharing ends) that holds x."""
    n = len(levels)
    for s in range(0, n - k + 1, k - 1):
        w = levels[s:s + k]
        if w[0] - 1e-9 <= x <= w[-1] + 1e-9:
            return w
    raise ValueError(x)


def predict(vv, tt, y, v, t, form):
    B = basis(vv, tt)
    b = basis(np.array([v]), np.array([t]))
    if form == "log":
        if np.any(y <= 0):
            return np.nan
        c, *_ = np.linalg.lstsq(B, np.log(y), rcond=None)
        return float(np.exp(b @ c)[0])
    w = 1 / allowed(y)
    c, *_ = np.linalg.lstsq(B * w[:, None], y * w, rcond=None)
    return float((b @ c)[0])


def vt_study():
    r, b = runner([(float(v), float(t)) for v in DENSE_V for t in DENSE_T])
    pts = [Point(float(v), float(t), s, l) for v in DENSE_V for t in DENSE_T for s, l in SL]
    res = r.run(b, pts)
    data = collections.defaultdict(dict)
    for p, x in zip(pts, res):
        data[(p.slew, p.load)][(round(p.vdd, 3), round(p.temp, 3))] = x
    samples = {
        "7 V x 7 T uniform (paper's levels)": ([0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8],
                                               [-30, -5, 20, 45, 70, 95, 120]),
        "7 V (dense low) x 7 T": ([0.9, 0.95, 1.025, 1.125, 1.275, 1.5, 1.8],
                                  [-30, -5, 20, 45, 70, 95, 120]),
        "15 V x 7 T": (list(config.FIT_VDD), [-30, -5, 20, 45, 70, 95, 120]),
        "15 V x 9 T (shipped)": (list(config.FIT_VDD), list(config.FIT_TEMP)),
    }
    forms = {"one quadratic, D": ("global", "lin"), "one quadratic, ln D": ("global", "log"),
             "3x3 patches, ln D": ("patch", "log"), "3x3 patches, D (shipped)": ("patch", "lin")}
    print("| (V, T) sample | form | worst error / allowed | share of held-out values above 1 |")
    print("|---|---|---|---|")
    for sname, (SV, ST) in samples.items():
        for fname, (scope, form) in forms.items():
            ratios = []
            for sl, d in data.items():
                for (v, t), x in d.items():
                    if v in SV and t in ST:
                        continue
                    if scope == "global":
                        wv, wt = SV, ST
                    else:
                        wv, wt = window(SV, v), window(ST, t)
                    vv = np.array([a for a in wv for _ in wt], float)
                    tt = np.array([c for _ in wv for c in wt], float)
                    for n in TABLES:
                        y = np.array([d[(round(a, 3), round(c, 3))][n] for a, c in zip(vv, tt)])
                        p = predict(vv, tt, y, v, t, form)
                        ratios.append(abs(p - x[n]) / allowed(x[n]) if np.isfinite(p) else np.inf)
            ratios = np.array(ratios)
            print(f"| {sname} | {fname} | {np.max(ratios):.3g} | {np.mean(ratios > 1):.2%} |")
    print(f"\nheld-out values: V step 0.025 V over 0.9-1.8 V, T step 12.5 C over -30..120 C "
          f"plus -23.75, -11.25, 1.25, 13.75 C, at (slew ns, load pF) {SL}")


# ------------------------------------------------------------------ grid density
def grid_study():
    S = np.geomspace(0.01, 1.5, 25)
    L = np.geomspace(0.0005, 0.18, 25)
    corners = ((0.9, -30.0), (1.8, 25.0), (1.2, 120.0))
    r, b = runner(corners)
    pts = [Point(v, t, float(s), float(l)) for v, t in corners for s in S for l in L]
    res = r.run(b, pts)
    D = collections.defaultdict(dict)
    for p, x in zip(pts, res):
        D[(p.vdd, p.temp)][(p.slew, p.load)] = x
    print("| grid (slews x loads, log-spaced) | worst error / allowed | 95th percentile |")
    print("|---|---|---|")
    for ks, kl in ((4, 4), (3, 3), (2, 3), (2, 2)):
        si = list(range(0, 25, ks))
        li = list(range(0, 25, kl))
        errs = []
        for vt, d in D.items():
            for n in TABLES:
                M = np.array([[d[(float(s), float(l))][n] for l in L] for s in S])
                g = M[np.ix_(si, li)]
                for i in range(25):
                    for j in range(25):
                        if i in si and j in li:
                            continue
                        p = bilinear(S[si], L[li], g, S[i], L[j])
                        errs.append(abs(p - M[i, j]) / allowed(M[i, j]))
        print(f"| {len(si)} x {len(li)} | {max(errs):.3g} | {np.percentile(errs, 95):.3g} |")
    print(f"\nheld-out values: a 25 x 25 log-spaced grid (0.01-1.5 ns, 0.0005-0.18 pF) at (V, C) {corners}")


# ------------------------------------------------------------------ time step
def step_study():
    import elasticdelay.decks as decks
    from elasticdelay.runner import SessionRunner as SR
    kit = get_kit()
    h = read_header(kit.hd_liberty())
    rng = np.random.default_rng(7)
    pts = [Point(float(rng.uniform(0.9, 1.8)), float(rng.uniform(-30, 120)),
                 float(np.exp(rng.uniform(np.log(0.01), np.log(1.5)))),
                 float(np.exp(rng.uniform(np.log(0.0005), np.log(0.17))))) for _ in range(96)]
    out = {}
    print("| steps per estimated edge | ramp segments | points run (with retries) | worst |difference| vs the finest, / allowed | worst relative difference |")
    print("|---|---|---|---|---|")
    for steps, verts in ((1000, 100), (200, 20)):
        decks.STEPS_PER_EST, decks.RAMP_VERTICES = steps, verts
        r = SR(kit)
        b = make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, h, r.work)  # linear ramp
        out[steps] = r.run(b, pts)
        if steps != 1000:
            ref = out[1000]
            e = [abs(out[steps][i][n] - ref[i][n]) / allowed(ref[i][n]) for i in range(len(pts)) for n in TABLES]
            rel = [abs(out[steps][i][n] / ref[i][n] - 1) for i in range(len(pts)) for n in TABLES
                   if abs(ref[i][n]) > 0.005]
            print(f"| {steps} | {verts} | {r.points_run} | {max(e):.3g} | {max(rel):.3g} |")
    print("\n96 points drawn with numpy default_rng(7) over the whole (V, T, slew, load) box")


if __name__ == "__main__":
    {"vt": vt_study, "grid": grid_study, "step": step_study}[sys.argv[1]]()
