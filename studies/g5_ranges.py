"""Study: the g5v0d10v5 inverter (INV_X1_5V0) at its own supply: its sizes, its
supply sample, its slew/load ranges and the bench figures of its family, each chosen
from measurement.  docs/g5.md gives what was run and what it printed.

    python studies/g5_ranges.py vth      # threshold of each device over temperature (DC)
    python studies/g5_ranges.py size     # pfet width: rising vs falling delay into 4 copies
    python studies/g5_ranges.py edges    # own edges into 1-16 copies and capacitors, Cin
    python studies/g5_ranges.py std      # INV_X1 (std) on the 1.8 V family's ranges, to compare
    python studies/g5_ranges.py vsweep   # delay vs supply at -30 and 120 C (project runner)
    python studies/g5_ranges.py levels   # choose the 7 supplies and V0 from vsweep (pure)
    python studies/g5_ranges.py tail     # the driver shape's tail at -30 C, 2.60-2.70 V
    python studies/g5_ranges.py verify   # the chosen family through the project's benches
    python studies/g5_ranges.py summary  # every chosen number beside its measurement (pure)

`vth`, `size`, `edges` and `std` write plain ngspice decks of their own under
$ELASTICDELAY_WORK/g5study/ (one deck per (supply, temperature), several independent
circuits in each) and read .meas values from ngspice's output; `vsweep` and `verify`
run the project's own benches (decks/comb_arc.spice, pin_cap.spice, driver.spice)
through runner.SessionRunner, with the input waveform the characterisation uses: the
edge of the cell driving a copy of itself, measured at each point's own supply and
temperature (runner.measure_drivers).  Results are kept as JSON beside the decks; the
pure subcommands read them.  Every deck runs one ngspice thread (.spiceinit), at most
ELASTICDELAY_JOBS at a time.

Nothing here invents a value: a failed .meas, an output that does not settle or an
ngspice that exits non-zero stops the study with the deck's name.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from elasticdelay import config
from elasticdelay import family_5v0 as fam
from elasticdelay.cells import INV_X1, Arc, Cell
from elasticdelay.decks import STEPS_PER_EST, Point, estimate_edge_ns

#: the characterisation's step rule when this study ran (config.STEP_PER_EDGE until
#: 2026-12-20: the largest step at most 1/20 of the measured faster edge; the decks
#: then took est / 200 throughout, where STEPS_PER_EST is now est / 5)
STEP_PER_EDGE = 1.0 / 20.0
from elasticdelay.fit.axes import weight_matrix
from elasticdelay.kit import get_kit, require_tool
from elasticdelay.liberty.header import read_header

WORK = config.work_root() / "g5study"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"
PORTS = ("A", "Y", "VPWR", "VGND", "VPB", "VNB")

#: supplies and temperatures of the plain-deck sweeps: the range's ends and between
EDGE_VDD = (2.5, 3.0, 3.5, 4.0, 4.5, 5.0)
EDGE_TEMP = (-30.0, 25.0, 120.0)
FANOUTS = (1, 2, 4, 8, 16)
#: capacitor loads of the edge sweep (pF): for the drive figures (r_drive, c_self) and
#: the fastest edge.  0.0016 pF, the smallest load chosen (half the smallest input
#: capacitance, rounded down), was added after the first run had measured that
#: capacitance
CAP_LOADS = (0.0016, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1)
#: the sizing sweep: nfet width fixed, pfet widths tried (um)
SIZE_WN = fam.WN
SIZE_WP = (1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4, 2.6, 2.8)
#: dense supplies of the delay-vs-supply sweep (every 0.05 V over 2.5-5.0 V)
DENSE_VDD = tuple(round(2.5 + 0.05 * k, 3) for k in range(51))
DENSE_TEMP = (-30.0, 120.0)


# ---------------------------------------------------------------- plain decks
def _folder(name: str) -> Path:
    d = WORK / name
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    return d


_NUM = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


def run_deck(folder: Path, name: str, text: str) -> dict:
    """Run one deck with ngspice -b in `folder`; {name: value} of every `name = value`
    line it printed.  A non-zero exit or a failed measurement raises."""
    exe = require_tool("ngspice")
    (folder / f"{name}.spice").write_text(text)
    r = subprocess.run([exe, "-b", f"{name}.spice"], cwd=folder, capture_output=True,
                       text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{name}.out").write_text(r.stdout + "\n" + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"{folder / name}.spice: ngspice exited {r.returncode}")
    bad = [ln for ln in r.stdout.splitlines()
           if re.search(r"failed|error|timestep too small", ln, re.I)]
    if bad:
        raise RuntimeError(f"{folder / name}.spice: {bad[:3]}")
    out = {}
    for ln in r.stdout.splitlines():
        m = _NUM.match(ln)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def run_many(folder: Path, decks: list[tuple[str, str]]) -> dict:
    """{name: values} of each (name, text) deck, ELASTICDELAY_JOBS at a time."""
    with ThreadPoolExecutor(max_workers=config.jobs()) as ex:
        futs = {n: ex.submit(run_deck, folder, n, t) for n, t in decks}
        return {n: f.result() for n, f in futs.items()}


def inv_subckt(name: str, wn: float, wp: float, l: float, nfet: str, pfet: str) -> str:
    return (f".subckt {name} A Y VPWR VGND VPB VNB\n"
            f"XMN Y A VGND VNB {nfet} w={wn} l={l} {fam.diffusion_text(wn)}\n"
            f"XMP Y A VPWR VPB {pfet} w={wp} l={l} {fam.diffusion_text(wp)}\n"
            f".ends {name}\n")


def inst(name: str, a: str, y: str, sub: str) -> str:
    return f"X{name} {a} {y} vdd vss vdd vss {sub}"


def chains_deck(title: str, subckts: str, vdd: float, temp: float, chains: list[dict],
                half: float, step: float, th: dict) -> str:
    """One transient at (vdd, temp): a shared linear ramp drives every chain's first
    stage X0; X0 drives the device under test X1 through a 0 V probe (its input
    charge); X1's output carries the chain's load: `fo` copies of the cell (their
    outputs open) or a capacitor `cap` (pF).  The input rises at t0 and falls at
    t0 + half.  Measured per chain c: 50%-50% delays of X1 (dr: output rising, df:
    falling), X1's output 20-80% times (tr, tf), X1's input 20-80% times (sr, sf: the
    driver edge), X1's input charge over its input's 20-80% window (qr, qf), and
    X1's output at the end of each half (settling)."""
    v = vdd
    lo, hi, mid = th["lo"] * v, th["hi"] * v, 0.5 * v
    t0, ramp = 0.2e-9, 0.1e-9
    lines = [f"* {title}", f".lib {th['lib']} tt", subckts, f".options {OPTIONS}",
             f".temp {temp}", f"VDD vdd 0 {v}", "VSS vss 0 0",
             f"VIN in 0 pwl(0 0 {t0} 0 {t0 + ramp} {v} {t0 + half} {v} {t0 + half + ramp} 0)"]
    ctl = [".control", "set numdgt=12", f"tran {step} {t0 + 2 * half} 0 {step}"]
    for k, c in enumerate(chains):
        sub = c["sub"]
        lines.append(inst(f"0_{k}", "in", f"a{k}", sub))
        lines.append(f"VP{k} a{k} b{k} 0")
        lines.append(inst(f"1_{k}", f"b{k}", f"y{k}", sub))
        if c.get("fo"):
            for j in range(c["fo"]):
                lines.append(inst(f"L{k}_{j}", f"y{k}", f"z{k}_{j}", sub))
        else:
            lines.append(f"CL{k} y{k} 0 {c['cap']}p")
        b, y = f"v(b{k})", f"v(y{k})"
        ctl += [
            f"meas tran df{k} trig {b} val={mid} rise=1 targ {y} val={mid} fall=1",
            f"meas tran dr{k} trig {b} val={mid} fall=1 targ {y} val={mid} rise=1",
            f"meas tran tf{k} trig {y} val={hi} fall=1 targ {y} val={lo} fall=1",
            f"meas tran tr{k} trig {y} val={lo} rise=1 targ {y} val={hi} rise=1",
            f"meas tran br_lo{k} when {b}={lo} rise=1",
            f"meas tran br_hi{k} when {b}={hi} rise=1",
            f"meas tran bf_hi{k} when {b}={hi} fall=1",
            f"meas tran bf_lo{k} when {b}={lo} fall=1",
            f"let sr{k} = br_hi{k} - br_lo{k}",
            f"let sf{k} = bf_lo{k} - bf_hi{k}",
            f"meas tran qr{k} integ i(vp{k}) from=$&br_lo{k} to=$&br_hi{k}",
            f"meas tran qf{k} integ i(vp{k}) from=$&bf_hi{k} to=$&bf_lo{k}",
            f"meas tran ye1{k} find {y} at={t0 + half}",
            f"meas tran ye2{k} find {y} at={t0 + 2 * half - step}",
        ]
        for n in ("df", "dr", "tf", "tr", "sr", "sf", "qr", "qf", "ye1", "ye2"):
            ctl.append(f"print {n}{k}")
    ctl += [".endc"]
    return "\n".join(lines + ctl + [".end", ""])


def read_chains(vals: dict, chains: list[dict], vdd: float, th: dict, where: str,
                step: float) -> list[dict]:
    """Each chain's values (ns, pF); the time step must be at most 1/20 of every edge
    measured (STEP_PER_EDGE, the characterisation's rule)."""
    out = []
    swing = (th["hi"] - th["lo"]) * vdd
    for k, c in enumerate(chains):
        r = {n: vals.get(f"{n}{k}") for n in ("df", "dr", "tf", "tr", "sr", "sf", "qr", "qf",
                                                 "ye1", "ye2")}
        missing = [n for n, x in r.items() if x is None]
        if missing:
            raise RuntimeError(f"{where} chain {k}: no value for {missing}")
        # two inversions from the ramp: X1's output ends the first half high (the
        # ramp high) and the second low
        if abs(r["ye1"] - vdd) > 0.01 * vdd or abs(r["ye2"]) > 0.01 * vdd:
            raise RuntimeError(f"{where} chain {k}: output not settled ({r['ye1']}, {r['ye2']})")
        for n in ("df", "dr", "tf", "tr", "sr", "sf"):
            if not r[n] > 0:
                raise RuntimeError(f"{where} chain {k}: {n} = {r[n]}")
        for n in ("tf", "tr", "sr", "sf"):
            if step > r[n] * STEP_PER_EDGE:
                raise RuntimeError(f"{where} chain {k}: step {step} s is coarser than "
                                   f"1/20 of {n} = {r[n]} s")
        # i(vp) is the current from a into b: positive while X1's input charges
        if not (r["qr"] > 0 and r["qf"] < 0):
            raise RuntimeError(f"{where} chain {k}: input charge signs {r['qr']}, {r['qf']}")
        out.append(dict(c, cell_rise=r["dr"] * 1e9, cell_fall=r["df"] * 1e9,
                        rise_transition=r["tr"] * 1e9, fall_transition=r["tf"] * 1e9,
                        in_rise=r["sr"] * 1e9, in_fall=r["sf"] * 1e9,
                        cin_rise=r["qr"] / swing * 1e12, cin_fall=-r["qf"] / swing * 1e12))
    return out


def thresholds() -> dict:
    kit = get_kit()
    h = read_header(kit.hd_liberty())
    lo, hi = h.slew_fraction("rise")
    if (h.input_threshold_pct_rise, h.output_threshold_pct_rise) != (50.0, 50.0):
        raise RuntimeError("the study's decks measure delay at 50%; the kit header says otherwise")
    return {"lib": str(kit.combined_lib), "lo": lo, "hi": hi}


def save(name: str, data) -> Path:
    WORK.mkdir(parents=True, exist_ok=True)
    p = WORK / f"{name}.json"
    p.write_text(json.dumps(data, indent=1))
    return p


def load(name: str):
    p = WORK / f"{name}.json"
    if not p.exists():
        raise SystemExit(f"{p} is missing: run `python studies/g5_ranges.py {name}` first")
    return json.loads(p.read_text())


def g5_sub(name: str = fam.CELL_NAME) -> str:
    return fam.render_netlist()


# ---------------------------------------------------------------- vth
def cmd_vth():
    """Constant-current threshold (|Id| = 0.1 uA x W/L at |Vds| = 0.1 V) of each
    device of the cell, and of nfet_01v8 / pfet_01v8 at INV_X1's sizes, at -30, 25
    and 120 C: a DC sweep of the gate from 0 to 2.5 V."""
    th = thresholds()
    folder = _folder("vth")
    devs = [("n_g5", fam.NFET, fam.WN, fam.L), ("p_g5", fam.PFET, fam.WP, fam.L),
            ("n_01v8", "sky130_fd_pr__nfet_01v8", 0.65, 0.15),
            ("p_01v8", "sky130_fd_pr__pfet_01v8", 1.0, 0.15)]
    # one device per deck keeps the drain current readable from its own source
    jobs = []
    for t in EDGE_TEMP + (55.0,):
        for name, dev, w, l in devs:
            n = name.startswith("n")
            crit = 1e-7 * w / l
            txt = "\n".join([
                f"* g5 study: threshold of {dev} w={w} l={l} at {t} C",
                f".lib {th['lib']} tt", f".temp {t}", f".options {OPTIONS}",
                "VG g 0 0", f"VD d 0 {0.1 if n else -0.1}",
                # the pfet's gate is driven to -Vg (source and bulk at 0)
                f"XM d g 0 0 {dev} w={w} l={l}" if n else f"XM d gn 0 0 {dev} w={w} l={l}",
                "" if n else "EGN gn 0 g 0 -1",
                ".control", "set numdgt=12", "dc vg 0 2.5 0.0005",
                # the drain source's current is negative while the nfet conducts
                # (it delivers current) and positive while the pfet does
                f"let id = {'-' if n else ''}i(vd)",
                f"meas dc vth when id={crit} cross=1",
                "print vth", ".endc", ".end", ""])
            jobs.append((f"vth_{name}_{t:g}", txt, (name, dev, w, l, t)))
    res = run_many(folder, [(n, t) for n, t, _ in jobs])
    rows = []
    for n, _t, (name, dev, w, l, t) in jobs:
        vth = res[n].get("vth")
        if vth is None:
            raise RuntimeError(f"{n}: no threshold measured")
        rows.append(dict(device=dev, w=w, l=l, temp=t, vth=vth))
        print(f"{dev:28s} w={w:<5g} l={l:<5g} T={t:6.1f} C  Vth = {vth:.4f} V")
    save("vth", rows)


# ---------------------------------------------------------------- size
def cmd_size():
    """At the kit's nominal supply and 25 C: each pfet width's chain (a copy of the
    candidate drives it, four copies load it): 50%-50% rising and falling delays."""
    th = thresholds()
    folder = _folder("size")
    decks, meta = [], []
    for vdd in (fam.V_NOMINAL, fam.V_RANGE[0]):
        subs, chains = [], []
        for wp in SIZE_WP:
            sub = f"INVS_{str(wp).replace('.', 'p')}"
            subs.append(inv_subckt(sub, SIZE_WN, wp, fam.L, fam.NFET, fam.PFET))
            chains.append({"sub": sub, "fo": 4, "wp": wp})
        half = 10e-9 if vdd >= 4 else 20e-9
        txt = chains_deck(f"g5 study: sizing at {vdd} V, 25 C", "".join(subs), vdd, 25.0,
                          chains, half, 1e-12, th)
        decks.append((f"size_{vdd:g}", txt))
        meta.append((f"size_{vdd:g}", vdd, chains))
    res = run_many(folder, decks)
    rows = []
    for name, vdd, chains in meta:
        for r in read_chains(res[name], chains, vdd, th, name, 1e-12):
            r = {k: x for k, x in r.items() if k != "sub"}
            r.update(vdd=vdd, wn=SIZE_WN)
            rows.append(r)
            ratio = r["cell_rise"] / r["cell_fall"]
            print(f"V={vdd:4.2f} wn={SIZE_WN} wp={r['wp']:<4g} rise {r['cell_rise'] * 1e3:7.2f} ps "
                  f"fall {r['cell_fall'] * 1e3:7.2f} ps  rise/fall {ratio:.3f}  "
                  f"Cin rise {r['cin_rise'] * 1e3:.3f} fF fall {r['cin_fall'] * 1e3:.3f} fF")
    save("size", rows)


# ---------------------------------------------------------------- edges
def edge_chains(sub: str, loads_cap) -> list[dict]:
    return [{"sub": sub, "fo": n} for n in FANOUTS] + [{"sub": sub, "cap": c} for c in loads_cap]


def half_period(vdd: float) -> float:
    """Each half of the transient (s): long enough for 16 copies to settle."""
    return 8e-9 if vdd >= 4.0 else 16e-9 if vdd >= 3.0 else 30e-9


def max_step(vdd: float) -> float:
    """The transient's largest step (s): at most 1/20 of the fastest edge measured
    (read_chains checks it at every chain; 19.5 ps into 1.6 fF at 5.0 V, -30 C)."""
    return 0.8e-12 if vdd >= 4.0 else 1e-12


def cmd_edges():
    """The cell's own edges at each (supply, temperature) of EDGE_VDD x EDGE_TEMP and
    at the default corner: X1
    driven by a copy of itself, loaded by 1, 2, 4, 8 and 16 copies or by each of
    CAP_LOADS; its input capacitance (the charge over its input's 20-80% window over
    that step, the pin-capacitance bench's convention)."""
    th = thresholds()
    folder = _folder("edges")
    sub = fam.CELL_NAME
    decks, meta = [], []
    for v, t in [(v, t) for v in EDGE_VDD for t in EDGE_TEMP] + [fam.DEFAULT_CORNER]:
        chains = edge_chains(sub, CAP_LOADS)
        n = f"edges_{v:g}_{t:g}"
        decks.append((n, chains_deck(f"g5 study: edges at {v} V, {t} C", g5_sub(), v, t,
                                     chains, half_period(v), max_step(v), th)))
        meta.append((n, v, t, chains))
    res = run_many(folder, decks)
    rows = []
    for n, v, t, chains in meta:
        for r in read_chains(res[n], chains, v, th, n, max_step(v)):
            r = {k: x for k, x in r.items() if k != "sub"}
            r.update(vdd=v, temp=t)
            rows.append(r)
    save("edges", rows)
    print_edges(rows)


def print_edges(rows):
    print("own edges (ns; 20-80% output transitions, 50% delays), Cin (fF) of X1")
    print(f"{'V':>4} {'T':>6} {'load':>8} {'rise_tr':>8} {'fall_tr':>8} {'cell_r':>8} "
          f"{'cell_f':>8} {'in_r':>7} {'in_f':>7} {'Cin_r':>6} {'Cin_f':>6}")
    for r in rows:
        ld = f"FO{r['fo']}" if r.get("fo") else f"{r['cap']}pF"
        print(f"{r['vdd']:4.1f} {r['temp']:6.1f} {ld:>8} {r['rise_transition']:8.4f} "
              f"{r['fall_transition']:8.4f} {r['cell_rise']:8.4f} {r['cell_fall']:8.4f} "
              f"{r['in_rise']:7.4f} {r['in_fall']:7.4f} {r['cin_rise'] * 1e3:6.2f} "
              f"{r['cin_fall'] * 1e3:6.2f}")


# ---------------------------------------------------------------- std (comparison)
def std_step(vdd: float) -> float:
    return 1e-12 if vdd < 1 else 0.25e-12


def cmd_std():
    """INV_X1 (std) measured the same way at 0.9 and 1.8 V, -30 and 120 C, into its
    own 1.8 V family's smallest and largest loads (config.SIM_LOADS ends) and into one
    copy of itself: how the 1.8 V ranges sit against that cell's own edges."""
    th = thresholds()
    folder = _folder("std")
    sub = "INV_X1"
    text = INV_X1.render("std")
    decks, meta = [], []
    for v in (0.9, 1.8):
        for t in (-30.0, 120.0):
            chains = [{"sub": sub, "fo": 1}, {"sub": sub, "cap": config.SIM_LOADS[0]},
                      {"sub": sub, "cap": config.SIM_LOADS[-1]}]
            n = f"std_{v:g}_{t:g}"
            decks.append((n, chains_deck(f"g5 study: INV_X1 std at {v} V, {t} C", text, v, t,
                                         chains, 300e-9 if v < 1 else 8e-9, std_step(v), th)))
            meta.append((n, v, t, chains))
    res = run_many(folder, decks)
    rows = []
    for n, v, t, chains in meta:
        for r in read_chains(res[n], chains, v, th, n, std_step(v)):
            r = {k: x for k, x in r.items() if k != "sub"}
            r.update(vdd=v, temp=t)
            rows.append(r)
    save("std", rows)
    print_edges(rows)


# ---------------------------------------------------------------- runner benches
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CountingRunner:
    """A SessionRunner whose retries are counted (a point whose first time step or
    window, placed by the cell's r_drive_kohm / c_self_pf, had to be changed)."""

    def __new__(cls, *a, **kw):
        from elasticdelay.runner import SessionRunner

        class _R(SessionRunner):
            retries = 0

            def _judge(self, bench, job, res):
                verdict, got = super()._judge(bench, job, res)
                if verdict == "retry":
                    type(self).retries += 1
                return verdict, got
        return _R(*a, **kw)


def study_cell(r_drive_kohm: float = None, c_self_pf: float = None) -> Cell:
    """The cell as a Cell object for the project's benches: its netlist rendered with
    the g5v0d10v5 devices into the study's folder (not registered in elasticdelay.cells)."""
    p = WORK / "netlist" / "inv_x1_5v0_rendered.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(fam.render_netlist())
    return Cell(name=fam.CELL_NAME, netlist=str(p), ports=PORTS, inputs=("A",), outputs=("Y",),
                functions={"Y": "(!A)"}, arcs=(Arc("A", "Y", "negative_unate"),),
                templated=False,
                r_drive_kohm=fam.R_DRIVE_KOHM if r_drive_kohm is None else r_drive_kohm,
                c_self_pf=fam.C_SELF_PF if c_self_pf is None else c_self_pf)


def runner_setup():
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    runner = CountingRunner(kit)
    return kit, header, runner


def vsweep_nodes():
    """(slew, load) nodes of the delay-vs-supply sweep: the four corners of the
    simulated grid and its middle, and a slow input into the smallest load (where the
    1.8 V family's delay bent most)."""
    S, L = fam.SIM_SLEWS, fam.SIM_LOADS
    return [(S[0], L[0]), (S[0], L[-1]), (S[-1], L[0]), (S[-1], L[-1]), (S[4], L[3]),
            (S[6], L[0])]


def cmd_vsweep():
    from elasticdelay.runner import make_bench, measure_drivers
    kit, header, runner = runner_setup()
    cell = study_cell()
    vts = [(v, t) for t in DENSE_TEMP for v in DENSE_VDD]
    drv = measure_drivers(runner, cell, fam.FLAVOUR, kit, header, vts,
                          slew=fam.DRIVER_RAMP_SLEW, load=fam.DRIVER_EST_LOAD)
    bench = make_bench("comb_arc", cell, cell.arcs[0], fam.FLAVOUR, kit, header, runner.work,
                       driver=drv)
    pts = [Point(v, t, s, l) for (v, t) in vts for (s, l) in vsweep_nodes()]
    res = runner.run(bench, pts)
    rows = [dict(vdd=p.vdd, temp=p.temp, slew=p.slew, load=p.load, **r) for p, r in zip(pts, res)]
    save("vsweep", rows)
    print(f"{len(pts)} points, {len(vts)} driver corners; retries {runner.retries}")


def _vsweep_arrays():
    rows = load("vsweep")
    data = {}
    for r in rows:
        key = (r["temp"], r["slew"], r["load"])
        data.setdefault(key, {})[round(r["vdd"], 3)] = r
    return data


def bend_table():
    """Where the delay bends: at each node and temperature, the second difference of
    each table over the dense supplies (step 0.05 V) over max(|value|, 0.04 ns) (the
    unseen-point bound's 2 ps absolute part over its 5%: where values cross zero the
    absolute part governs), summed over the four tables, as a mean per 0.25 V band."""
    data = _vsweep_arrays()
    V = np.array(DENSE_VDD)
    bands = [(2.5 + 0.25 * k, 2.75 + 0.25 * k) for k in range(10)]
    floor = config.UNSEEN_ABS_NS / config.UNSEEN_REL
    print("bend: mean |second difference| / max(|value|, 0.04 ns) x 1000, per 0.25 V band")
    print("temp  slew     load      " + " ".join(f"{a:.2f}-{b:.2f}" for a, b in bands))
    out = []
    for (t, s, l), byv in sorted(data.items()):
        curv = np.zeros(len(V) - 2)
        for name in TABLES:
            y = np.array([byv[round(v, 3)][name] for v in V])
            curv += np.abs(y[2:] - 2 * y[1:-1] + y[:-2]) / np.maximum(np.abs(y[1:-1]), floor)
        vm = V[1:-1]
        row = [1000 * float(np.mean(curv[(vm >= a - 1e-9) & (vm < b - 1e-9)])) for a, b in bands]
        out.append(dict(temp=t, slew=s, load=l, bands=row))
        print(f"{t:5.0f} {s:7.4f} {l:9.6f} " + " ".join(f"{x:9.3f}" for x in row))
    return out


def judge_levels(levels, v0: float, data=None) -> dict:
    """Worst and 95th-percentile error / allowed of the cubic spline in u = -1/(V - v0)
    through `levels`, at every dense supply that is not a level, every node and
    temperature of vsweep, every table: |predicted - ngspice| / max(5%, 2 ps).
    worst_series: the worst of each (temperature, slew, load) series, largest first."""
    data = data or _vsweep_arrays()
    held = [v for v in DENSE_VDD if all(abs(v - x) > 1e-9 for x in levels)]
    W = weight_matrix(levels, held, "inv_overdrive", v0)
    errs = []
    worst = (0.0, None)
    series = []
    for key, byv in data.items():
        ws = 0.0
        for name in TABLES:
            y = np.array([byv[round(v, 3)][name] for v in levels])
            got = W @ y
            ref = np.array([byv[round(v, 3)][name] for v in held])
            e = np.abs(got - ref) / np.maximum(config.UNSEEN_REL * np.abs(ref), config.UNSEEN_ABS_NS)
            errs.extend(e.tolist())
            k = int(np.argmax(e))
            ws = max(ws, float(e[k]))
            if e[k] > worst[0]:
                worst = (float(e[k]), (key, name, held[k]))
        series.append((ws, key))
    errs = np.array(errs)
    series.sort(reverse=True)
    return dict(worst=float(errs.max()), p95=float(np.percentile(errs, 95)), at=worst[1],
                second=series[1][0], worst_series=series)


def candidate_levels() -> dict:
    """Seven supplies over 2.5-5.0 V: uniform, power-law bunched towards the low end,
    bunched towards both ends, and equally spaced in u = -1/(V - V0) for several V0;
    rounded to 0.05 V; a level on the default corner's or a ring corner's supply
    (fam.AVOID_VDD) moves 0.05 V towards the middle of its neighbours."""
    lo, hi = fam.V_RANGE
    x = np.linspace(0.0, 1.0, 7)
    cands = {"uniform": lo + (hi - lo) * x}
    for p in (1.25, 1.5, 1.75, 2.0):
        cands[f"low-bunched p={p:g}"] = lo + (hi - lo) * x ** p
    cands["both ends (cosine)"] = lo + (hi - lo) * (1 - np.cos(np.pi * x)) / 2
    for v0 in (0.5, 1.0, 1.5):
        u = np.linspace(-1 / (lo - v0), -1 / (hi - v0), 7)
        cands[f"equal in u, V0={v0:g}"] = v0 - 1 / u
    out = {}
    for name, lv in cands.items():
        lv = [round(round(float(v) / 0.05) * 0.05, 3) for v in lv]
        lv[0], lv[-1] = lo, hi
        for i in range(1, 6):
            if any(abs(lv[i] - a) < 1e-9 for a in fam.AVOID_VDD):
                lv[i] = round(lv[i] + (0.05 if lv[i + 1] - lv[i] > lv[i] - lv[i - 1] else -0.05), 3)
        if len(set(lv)) == 7 and lv == sorted(lv):
            out[name] = tuple(lv)
    return out


def cmd_levels():
    bend_table()
    data = _vsweep_arrays()
    print("\nseven-supply candidates: worst / 95th-percentile error over allowed at the"
          " dense supplies off the levels (cubic spline in u)")
    rows = []
    for v0 in fam.V0_CANDIDATES:
        for name, lv in candidate_levels().items():
            j = judge_levels(lv, v0, data)
            rows.append(dict(name=name, levels=lv, v0=v0, **j))
    rows.sort(key=lambda r: r["worst"])
    for r in rows:
        print(f"V0={r['v0']:<5g} {r['name']:24s} {' '.join(f'{v:.2f}' for v in r['levels'])}  "
              f"worst {r['worst']:.3f}  2nd series {r['second']:.3f}  p95 {r['p95']:.3f}  at {r['at']}")
    shipped = judge_levels(fam.FIT_VDD, fam.SPLINE_V0, data)
    print(f"\nchosen FIT_VDD {fam.FIT_VDD}, V0 {fam.SPLINE_V0}: worst {shipped['worst']:.3f} "
          f"p95 {shipped['p95']:.3f} at {shipped['at']}")
    for w, key in shipped["worst_series"]:
        print(f"  series T={key[0]:g} C slew {key[1]:g} load {key[2]:g}: worst {w:.3f}")
    save("levels", dict(candidates=rows, chosen=shipped))


def cmd_verify():
    """The chosen family through the project's benches: the driver waveform at every
    (V, T) of the sample and at the default corner; the pin capacitance at
    (PIN_CAP_SLEW, PIN_CAP_LOAD) at every sample corner; the arc at the four corners
    of the simulated grid at every sample corner.  Prints the retries the rough drive
    figures caused, and the measured edges against decks.estimate_edge_ns."""
    from elasticdelay.runner import make_bench, measure_drivers
    kit, header, runner = runner_setup()
    cell = study_cell()
    sample = [(v, t) for v in fam.FIT_VDD for t in fam.FIT_TEMP]
    # the ring corners are left out: nothing is run there before the ring gate
    extra = [fam.DEFAULT_CORNER]
    drv = measure_drivers(runner, cell, fam.FLAVOUR, kit, header, sample + extra,
                          slew=fam.DRIVER_RAMP_SLEW, load=fam.DRIVER_EST_LOAD)
    r_drv = runner.retries
    pc = make_bench("pin_cap", cell, cell.arcs[0], fam.FLAVOUR, kit, header, runner.work, driver=drv)
    pcs = runner.run(pc, [Point(v, t, fam.PIN_CAP_SLEW, fam.PIN_CAP_LOAD) for v, t in sample])
    r_pc = runner.retries - r_drv
    arc = make_bench("comb_arc", cell, cell.arcs[0], fam.FLAVOUR, kit, header, runner.work, driver=drv)
    S, L = fam.SIM_SLEWS, fam.SIM_LOADS
    nodes = [(S[0], L[0]), (S[0], L[-1]), (S[-1], L[0]), (S[-1], L[-1])]
    pts = [Point(v, t, s, l) for v, t in sample for s, l in nodes]
    res = runner.run(arc, pts)
    r_arc = runner.retries - r_drv - r_pc
    rows = []
    for p, r in zip(pts, res):
        est = estimate_edge_ns(cell, p, header.time_unit_s, header.cap_unit_f)
        rows.append(dict(vdd=p.vdd, temp=p.temp, slew=p.slew, load=p.load, est=est, **r))
    drows = []
    for (v, t) in sample + extra:
        from elasticdelay.decks import vt_key
        d = drv[vt_key(v, t)]
        m = re.search(r"rise ([0-9.eE+-]+), fall ([0-9.eE+-]+)", d.source)
        est = estimate_edge_ns(cell, Point(v, t, fam.DRIVER_RAMP_SLEW, fam.DRIVER_EST_LOAD),
                               header.time_unit_s, header.cap_unit_f)
        drows.append(dict(vdd=v, temp=t, rise_slew=float(m.group(1)), fall_slew=float(m.group(2)),
                          est=est))
    cins = [dict(vdd=v, temp=t, **c) for (v, t), c in zip(sample, pcs)]
    save("verify", dict(arcs=rows, drivers=drows, pin_cap=cins,
                        retries=dict(driver=r_drv, pin_cap=r_pc, comb_arc=r_arc)))
    print(f"retries: driver {r_drv}, pin_cap {r_pc}, comb_arc {r_arc}")
    print_verify()


def print_verify():
    v = load("verify")
    rows, drows, cins = v["arcs"], v["drivers"], v["pin_cap"]
    print(f"retries {v['retries']}")
    fast = [min(r["rise_transition"], r["fall_transition"]) / r["est"] for r in rows]
    slow = [max(r["rise_transition"], r["fall_transition"]) / r["est"] for r in rows]
    print(f"comb_arc at the grid's corners, {len(rows)} points: faster edge / estimate "
          f"{min(fast):.3f}-{max(fast):.3f}; slower edge / estimate {min(slow):.3f}-{max(slow):.3f}")
    dfast = [min(d["rise_slew"], d["fall_slew"]) / d["est"] for d in drows]
    dslow = [max(d["rise_slew"], d["fall_slew"]) / d["est"] for d in drows]
    print(f"driver bench, {len(drows)} corners: faster edge / estimate {min(dfast):.3f}-"
          f"{max(dfast):.3f}; slower {min(dslow):.3f}-{max(dslow):.3f}; driver slews "
          f"{min(min(d['rise_slew'], d['fall_slew']) for d in drows):.4f}-"
          f"{max(max(d['rise_slew'], d['fall_slew']) for d in drows):.4f} ns")
    c = [x for r in cins for x in (r["rise_capacitance"], r["fall_capacitance"])]
    print(f"pin capacitance at slew {fam.PIN_CAP_SLEW} ns, load {fam.PIN_CAP_LOAD} pF over the "
          f"sample: {min(c) * 1e3:.3f}-{max(c) * 1e3:.3f} fF")
    for name in TABLES:
        xs = [r[name] for r in rows]
        print(f"  {name:16s} {min(xs):.4f}-{max(xs):.4f} ns")
    big = [r for r in rows if r["load"] == fam.SIM_LOADS[-1]]
    w = max(big, key=lambda r: max(r["rise_transition"], r["fall_transition"]))
    print(f"  slowest edge into the largest load: {max(w['rise_transition'], w['fall_transition']):.4f} ns "
          f"at {w['vdd']} V, {w['temp']} C, slew {w['slew']}")


def cmd_tail():
    """The driver shape's tail: the falling edge's 98% point (tau at level 0.98) at
    every dense supply at -30 and 120 C (from the cache of vsweep), and the arc at the
    fastest slew into the smallest load at 2.60, 2.65 and 2.70 V, -30 C, once with each
    corner's own shape and once with the 2.60 V shape given at 2.65 V."""
    from elasticdelay.decks import DRIVER_LEVELS, vt_key
    from elasticdelay.runner import make_bench, measure_drivers
    kit, header, runner = runner_setup()
    cell = study_cell()
    k98 = DRIVER_LEVELS.index(0.98)
    for t in DENSE_TEMP:
        vts = [(v, t) for v in DENSE_VDD]
        d = measure_drivers(runner, cell, fam.FLAVOUR, kit, header, vts,
                            slew=fam.DRIVER_RAMP_SLEW, load=fam.DRIVER_EST_LOAD)
        print(f"{t:g} C, falling edge, tau at 0.98 every 0.1 V from 2.5 V: "
              + " ".join(f"{d[vt_key(*k)].fall[k98]:.2f}" for k in vts[::2]))
        print(f"{t:g} C, rising edge,  tau at 0.98 every 0.1 V from 2.5 V: "
              + " ".join(f"{d[vt_key(*k)].rise[k98]:.2f}" for k in vts[::2]))
    # the driver deck at 2.60 and 2.65 V, -30 C, its node `out` written out: the
    # crossings of 2% of the supply on the falling edge (the second half of the run)
    from elasticdelay.decks import render_point, render_session
    bench = make_bench("driver", cell, cell.arcs[0], fam.FLAVOUR, kit, header, runner.work)
    folder = _folder("tail")
    for v in (2.6, 2.65):
        head, block, meta = render_point(bench, Point(v, -30.0, fam.DRIVER_RAMP_SLEW,
                                                      fam.DRIVER_EST_LOAD), 0)
        block = block.replace("destroy all", f"wrdata out_{v:g}.txt v(out)\ndestroy all")
        run_deck(folder, f"driver_{v:g}", render_session(head, [block], "driver"))
        w = np.loadtxt(folder / f"out_{v:g}.txt")
        t, y = w[:, 0], w[:, 1]
        keep = t > meta["t1"]
        t, y = t[keep], y[keep] - 0.02 * v
        cross = t[:-1][np.sign(y[:-1]) != np.sign(y[1:])]
        print(f"{v:g} V, -30 C: the falling edge crosses 2% of the supply at "
              + ", ".join(f"{x * 1e9:.4f}" for x in cross) + " ns")
    vts = [(2.6, -30.0), (2.65, -30.0), (2.7, -30.0)]
    d = measure_drivers(runner, cell, fam.FLAVOUR, kit, header, vts,
                        slew=fam.DRIVER_RAMP_SLEW, load=fam.DRIVER_EST_LOAD)
    swapped = {**d, vt_key(2.65, -30.0): d[vt_key(2.6, -30.0)]}
    for label, drv in (("own shapes", d), ("2.60 V shape at 2.65 V", swapped)):
        b = make_bench("comb_arc", cell, cell.arcs[0], fam.FLAVOUR, kit, header, runner.work,
                       driver=drv)
        res = runner.run(b, [Point(v, t, fam.SIM_SLEWS[0], fam.SIM_LOADS[0]) for v, t in vts])
        print(f"rise_transition at 2.60 / 2.65 / 2.70 V, -30 C ({label}): "
              + " / ".join(f"{r['rise_transition']:.5f}" for r in res) + " ns")


# ---------------------------------------------------------------- summary
def sig(x: float, n: int, how: str = "near") -> float:
    """x to n significant digits, rounded down, up or to the nearest."""
    e = int(np.floor(np.log10(abs(x)))) - n + 1
    q = x / 10.0 ** e
    q = np.floor(q + 1e-9) if how == "down" else np.ceil(q - 1e-9) if how == "up" else np.round(q)
    return float(f"{q * 10.0 ** e:.{n}g}")


def _loglog(xs, ys, x):
    """ys(x) by linear interpolation in (ln x, ln y)."""
    return float(np.exp(np.interp(np.log(x), np.log(xs), np.log(ys))))


def proposals(edges: list[dict]) -> dict:
    """The family's numbers by the rules docs/g5.md states, from the edge sweep."""
    fo = [r for r in edges if r.get("fo")]
    caps = [r for r in edges if r.get("cap")]
    vts = sorted({(r["vdd"], r["temp"]) for r in edges})
    cin = [x for r in fo if r["fo"] == 1 for x in (r["cin_rise"], r["cin_fall"])]
    p = {"cin_min": min(cin), "cin_max": max(cin)}
    p["load_min"] = sig(p["cin_min"] / 2, 2, "down")
    p["load_max"] = sig(16 * p["cin_max"], 2, "up")
    # fastest edge: each corner's transitions at load_min (log-log between capacitors)
    fastest = []
    for v, t in vts:
        rs = sorted([r for r in caps if (r["vdd"], r["temp"]) == (v, t)], key=lambda r: r["cap"])
        for name in ("rise_transition", "fall_transition"):
            fastest.append((_loglog([r["cap"] for r in rs], [r[name] for r in rs], p["load_min"]),
                            v, t, name))
    p["fastest_edge"] = min(fastest)
    slow16 = max((max(r["rise_transition"], r["fall_transition"]), r["vdd"], r["temp"])
                 for r in fo if r["fo"] == 16)
    p["slowest_fo16_edge"] = slow16
    p["slew_min"] = sig(p["fastest_edge"][0], 2, "down")
    p["slew_max"] = sig(3 * slow16[0], 2, "up")
    p["sim_slews"] = tuple(float(f"{x:.6g}") for x in np.geomspace(p["slew_min"], p["slew_max"], 9))
    p["sim_loads"] = tuple(float(f"{x:.6g}") for x in np.geomspace(p["load_min"], p["load_max"], 7))
    p["slew_index"] = tuple(float(f"{x:.4g}") for x in np.geomspace(p["slew_min"], p["slew_max"], 21))
    p["load_index"] = tuple(float(f"{x:.4g}") for x in np.geomspace(p["load_min"], p["load_max"], 21))
    # at the default corner
    dv, dt = fam.DEFAULT_CORNER
    at = [r for r in edges if (r["vdd"], r["temp"]) == (dv, dt)]
    fo1 = next(r for r in at if r.get("fo") == 1)
    fo4 = next(r for r in at if r.get("fo") == 4)
    cin_d = (fo1["cin_rise"] + fo1["cin_fall"]) / 2
    p["default_cin"] = cin_d
    p["pin_cap_load"] = sig(4 * cin_d, 2)
    p["pin_cap_slew"] = sig((fo4["rise_transition"] + fo4["fall_transition"]) / 2, 2)
    p["driver_ramp_slew"] = sig((fo1["rise_transition"] + fo1["fall_transition"]) / 2, 2)
    rs = sorted([r for r in at if r.get("cap")], key=lambda r: r["cap"])
    mean_tr = [(r["rise_transition"] + r["fall_transition"]) / 2 for r in rs]
    want = (fo1["rise_transition"] + fo1["fall_transition"]) / 2
    p["fo1_equivalent_cap"] = float(np.exp(np.interp(np.log(want), np.log(mean_tr),
                                                     np.log([r["cap"] for r in rs]))))
    p["driver_est_load"] = sig(p["fo1_equivalent_cap"], 1)
    # drive figures: c_self from the slower (rising) edge's intercept / slope over the
    # three smallest capacitors at the nominal supply, 25 C; r_drive centred in the band
    # the characterisation's checks allow (faster edge >= est / 10, slower edge <= 3 est)
    nom = sorted([r for r in caps if r["vdd"] == fam.V_NOMINAL and r["temp"] == 25.0],
                 key=lambda r: r["cap"])
    a, b = np.polyfit([r["cap"] for r in nom[:3]], [r["rise_transition"] for r in nom[:3]], 1)
    p["c_self"] = sig(b / a, 2)
    probe = Cell(name="probe", netlist="-", ports=PORTS, inputs=("A",), outputs=("Y",),
                 functions={}, arcs=(), r_drive_kohm=1.0, c_self_pf=p["c_self"])
    lo_r, hi_r = 0.0, np.inf
    for r in caps + [dict(x, cap=p["driver_est_load"]) for x in fo if x["fo"] == 1]:
        e1 = estimate_edge_ns(probe, Point(r["vdd"], r["temp"], 0.0, r["cap"]), 1e-9, 1e-12)
        fast = min(r["rise_transition"], r["fall_transition"])
        slow = max(r["rise_transition"], r["fall_transition"])
        hi_r = min(hi_r, fast * STEP_PER_EDGE * STEPS_PER_EST / e1)
        lo_r = max(lo_r, slow / 3.0 / e1)
    p["r_band"] = (lo_r, hi_r)
    p["r_drive"] = sig(float(np.sqrt(lo_r * hi_r)), 2)
    return p


def cmd_summary():
    edges = load("edges")
    fo = [r for r in edges if r.get("fo")]
    cin = [x for r in fo if r["fo"] == 1 for x in (r["cin_rise"], r["cin_fall"])]
    print(f"input capacitance (X1 driven by a copy of itself, into 1 copy): "
          f"{min(cin) * 1e3:.3f}-{max(cin) * 1e3:.3f} fF over {EDGE_VDD[0]}-{EDGE_VDD[-1]} V, "
          f"{EDGE_TEMP[0]:g}..{EDGE_TEMP[-1]:g} C")
    for n in FANOUTS:
        tr = [x for r in fo if r["fo"] == n for x in (r["rise_transition"], r["fall_transition"])]
        print(f"  FO{n:<2d} output transition {min(tr):.4f}-{max(tr):.4f} ns")
    caps = [r for r in edges if r.get("cap")]
    for c in CAP_LOADS:
        tr = [x for r in caps if r["cap"] == c for x in (r["rise_transition"], r["fall_transition"])]
        print(f"  {c:<6g} pF output transition {min(tr):.4f}-{max(tr):.4f} ns")
    std = load("std")
    print("INV_X1 (std), measured the same way:")
    for r in std:
        ld = "FO1" if r.get("fo") else f"{r['cap']} pF"
        print(f"  {r['vdd']} V {r['temp']:6.1f} C {ld:>10}: transitions rise "
              f"{r['rise_transition']:.4f} fall {r['fall_transition']:.4f} ns; Cin "
              f"{r['cin_rise'] * 1e3:.3f}/{r['cin_fall'] * 1e3:.3f} fF")
    p = proposals(edges)
    print("\nproposals by the rules of docs/g5.md:")
    for k, x in p.items():
        print(f"  {k}: {x}")


COMMANDS = {"vth": cmd_vth, "size": cmd_size, "edges": cmd_edges, "std": cmd_std,
            "vsweep": cmd_vsweep, "levels": cmd_levels, "tail": cmd_tail, "verify": cmd_verify,
            "summary": cmd_summary}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
        raise SystemExit(__doc__)
    COMMANDS[sys.argv[1]]()
