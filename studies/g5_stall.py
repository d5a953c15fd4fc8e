"""Where ngspice-45 stalled on INV_X1_5V0, and what made it run (docs/g5.md, "The
characterisation stalled").

    ELASTICDELAY_WORK=/tmp/g5stall python studies/g5_stall.py

The two points that stalled, each taken out of its session deck
(studies/g5_stall/*.spice: the inverter's netlist is `${cell}`, the kit's library
`${model_lib}`), are run with the inverter built in several ways:

- as built then (the kit's g5v0d10v5 devices, no drain/source diffusion);
- with the 1.8 V nfet or pfet (nfet_01v8 / pfet_01v8 at L 0.15 um) in place of one
  g5v0d10v5 device, to find which device the stall follows;
- with a copy of the kit's nfet_g5v0d10v5 subcircuit and models (written under the
  work folder, renamed; nothing of the kit is changed) in which one model parameter is
  changed: rbodymod = 0, agidl = 0, ijthsfwd = ijthsrev = 1, gbmin = 1e-9;
- with the solver's integration order 1 (maxord = 1);
- as built now: both devices with the diffusion of elasticdelay.family_5v0.SD_LENGTH.

No run is limited by time: each deck sets ngspice's `stop after 100000` before its
`tran`, so a run that creeps stops after 100,000 time points (the point as computed
needs about 10,000).  A run "reached its end" when its last time point is the
transient's end; else the script prints where it stopped.
"""
from __future__ import annotations

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from elasticdelay import config
from elasticdelay import family_5v0 as fam
from elasticdelay.kit import get_kit

ROOT = Path(__file__).resolve().parents[1]

DECKS = ROOT / "studies" / "g5_stall"
STOP_AFTER = 100_000
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
N18, P18 = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def inverter(nfet: str, nl: float, pfet: str, pl: float, diffusion: bool = False,
             include: str = "") -> str:
    dn = " " + fam.diffusion_text(fam.WN) if diffusion else ""
    dp = " " + fam.diffusion_text(fam.WP) if diffusion else ""
    return (include + f".subckt {fam.CELL_NAME} A Y VPWR VGND VPB VNB\n"
            f"XMN Y A VGND VNB {nfet} w={fam.WN} l={nl}{dn}\n"
            f"XMP Y A VPWR VPB {pfet} w={fam.WP} l={pl}{dp}\n"
            f".ends {fam.CELL_NAME}\n")


def nfet_copy(kit, work: Path, name: str, edit) -> str:
    """The kit's nfet_g5v0d10v5 subcircuit and its models, renamed, with `edit`
    (text -> text) applied; returns the .include line."""
    text = (kit.root / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    i = text.index(f".subckt  {fam.NFET} ")
    j = text.index(f".ends {fam.NFET}", i) + len(f".ends {fam.NFET}")
    # only the subcircuit's own name, its device line and its models are renamed; the
    # kit's parameters it reads (sw_vth0_sky130_fd_pr__nfet_g5v0d10v5 ...) keep theirs
    sub = text[i:j].replace("nhv_model", f"study_nhv_{name}")
    sub = sub.replace(f".subckt  {fam.NFET} ", f".subckt  study_nfet_{name} ", 1)
    sub = sub.replace(f"M{fam.NFET} ", f"Mstudy_nfet_{name} ", 1)
    sub = sub.replace(f".ends {fam.NFET}", f".ends study_nfet_{name}", 1)
    new = edit(sub)
    if new == sub:
        raise SystemExit(f"{name}: the edit changed nothing")
    p = work / f"nfet_{name}.spice"
    p.write_text(new + "\n")
    return f".include {p}\n"


def variants(kit, work: Path) -> dict:
    g5n, g5p, L = fam.NFET, fam.PFET, fam.L
    out = {
        "as built then (no diffusion)": (inverter(g5n, L, g5p, L), ""),
        "1.8 V nfet and pfet": (inverter(N18, 0.15, P18, 0.15), ""),
        "g5 nfet, 1.8 V pfet": (inverter(g5n, L, P18, 0.15), ""),
        "1.8 V nfet, g5 pfet": (inverter(N18, 0.15, g5p, L), ""),
        "maxord=1": (inverter(g5n, L, g5p, L), "maxord=1"),
        "as built now (diffusion)": (inverter(g5n, L, g5p, L, diffusion=True), ""),
    }
    edits = {
        "rbodymod=0": lambda s: s.replace("rbodymod = 1", "rbodymod = 0"),
        "agidl=0": lambda s: re.sub(r"agidl = [-+0-9.eE]+", "agidl = 0", s),
        "ijth=1": lambda s: s.replace("ijthsrev = 0.1 ijthsfwd = 0.1", "ijthsrev = 1 ijthsfwd = 1"),
        "gbmin=1e-9": lambda s: s.replace("gbmin = 1E-12", "gbmin = 1E-9"),
    }
    for name, edit in edits.items():
        inc = nfet_copy(kit, work, name.replace("=", "_").replace("-", "m"), edit)
        nm = f"study_nfet_{name.replace('=', '_').replace('-', 'm')}"
        out[f"nfet copy, {name}"] = (inverter(nm, L, g5p, L, include=inc), "")
    return out


def run(work: Path, deck: str, tag: str, cell: str, extra_opt: str, lib: str) -> dict:
    d = work / re.sub(r"[^A-Za-z0-9_.-]+", "_", f"{deck}_{tag}")
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    (d / "cell.spice").write_text(cell)
    text = Template((DECKS / deck).read_text()).substitute(
        model_lib=lib, cell=str(d / "cell.spice"), stop=f"stop after {STOP_AFTER}")
    if extra_opt:
        text = text.replace(".options method=gear", f".options method=gear {extra_opt}", 1)
    (d / "deck.spice").write_text(text)
    r = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=d, capture_output=True, text=True)
    out = r.stdout + r.stderr
    (d / "deck.out").write_text(out)
    tstop = float(re.search(r"^tran\s+\S+\s+(\S+)", text, re.M).group(1))
    m = re.search(r"^tend\s*=\s*(\S+)", out, re.M)
    tend = float(m.group(1)) if m else float("nan")
    first = re.search(r"^(d_first|a_9)\s*=\s*(\S+)", out, re.M)
    return {"deck": deck, "variant": tag, "rc": r.returncode, "tend": tend, "tstop": tstop,
            "ended": m is not None and abs(tend - tstop) <= 1e-6 * tstop,
            "stopped": "condition met: stop" in out,
            "value": (first.group(1), float(first.group(2))) if first else None}


def main() -> None:
    kit = get_kit(config.KIT_NAME)
    work = config.work_root() / "g5stall"
    work.mkdir(parents=True, exist_ok=True)
    jobs = []
    for deck in sorted(p.name for p in DECKS.glob("*.spice")):
        for tag, (cell, opt) in variants(kit, work).items():
            jobs.append((deck, tag, cell, opt))
    with ThreadPoolExecutor(max_workers=config.jobs()) as ex:
        rows = list(ex.map(lambda j: run(work, *j, str(kit.combined_lib)), jobs))
    for r in rows:
        what = ("reached its end" if r["ended"] else
                f"stopped after {STOP_AFTER} time points at t = {r['tend']:.7g} s" if r["stopped"]
                else f"did not finish (rc {r['rc']}, last t {r['tend']:.7g} s)")
        val = f"  {r['value'][0]} = {r['value'][1]:.7g} s" if r["value"] else ""
        print(f"{r['deck']:26s} {r['variant']:30s} {what}{val}")


if __name__ == "__main__":
    main()
