"""The g5v0d10v5 inverter, INV_X1_5V0, and its family's chosen numbers
(elasticdelay.family_5v0).

Without ngspice: the netlist renders with its devices at the chosen sizes; the length
is the shortest the kit's model bins of both devices allow and each width lies inside
a bin; the nominal supply is the one the kit's files state; the reference's own
description (reference/cells_5v0.py) agrees with the netlist and imports nothing of
the product's; the family's sample, ranges and bench figures keep the rules
docs/g5.md states.  With ngspice: the DC truth table at the nominal and the lowest
supply, and the rising and falling delays within 25% of each other at the sizing
condition (5.0 V, 25 C, driven by a copy of the cell, loaded by four copies)."""
from __future__ import annotations

import ast
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from elasticdelay import config
from elasticdelay import family_5v0 as fam
from elasticdelay.kit import require_tool
from elasticdelay.reference import cells as refcells
from elasticdelay.reference import cells_5v0

PORTS = ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
_DEV = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)"
                  r"\s+ad=(\S+)\s+as=(\S+)\s+pd=(\S+)\s+ps=(\S+)\s*$")


def netlist_devices(text: str) -> set:
    """(name, d, g, s, b, model, w, l, ad, as, pd, ps) of each device line; a device
    line without ad/as/pd/ps fails."""
    out = set()
    for ln in text.splitlines():
        if ln.startswith("X"):
            m = _DEV.match(ln)
            assert m, ln
            name, d, g, s, b, model, *nums = m.groups()
            out.add((name, d, g, s, b, model, *(float(x) for x in nums)))
    return out


# ------------------------------------------------------------------ without ngspice

def test_netlist_renders_with_its_devices():
    text = fam.render_netlist()
    assert "$" not in text
    subckt = [ln.split() for ln in text.splitlines() if ln.lower().startswith(".subckt")]
    assert subckt == [[".subckt", fam.CELL_NAME, *PORTS]]
    assert any(ln.strip() == f".ends {fam.CELL_NAME}" for ln in text.splitlines())
    assert netlist_devices(text) == {
        ("MN", "Y", "A", "VGND", "VNB", fam.NFET, fam.WN, fam.L, *_diff(fam.WN)),
        ("MP", "Y", "A", "VPWR", "VPB", fam.PFET, fam.WP, fam.L, *_diff(fam.WP)),
    }
    assert netlist_devices(fam.render_netlist()) == {
        ("MN", "Y", "A", "VGND", "VNB", fam.NFET, 0.8, 0.5, 0.212, 0.212, 2.13, 2.13),
        ("MP", "Y", "A", "VPWR", "VPB", fam.PFET, 1.8, 0.5, 0.477, 0.477, 4.13, 4.13),
    }
    # the template itself names its devices only as parameters
    raw = fam.netlist_path().read_text()
    assert "${nfet}" in raw and "${pfet}" in raw and "g5v0d10v5 w=" not in raw


def _diff(w: float) -> tuple:
    """ad, as, pd, ps of a device of width w (um) by the family's diffusion_text."""
    return tuple(float(kv.split("=")[1]) for kv in fam.diffusion_text(w).split())


def test_diffusion_text_is_area_and_perimeter():
    assert fam.diffusion_text(1.0) == "ad=0.265 as=0.265 pd=2.53 ps=2.53"
    assert fam.diffusion_text(2.0) == "ad=0.53 as=0.53 pd=4.53 ps=4.53"


def test_diffusion_length_is_the_kits_contact_rules(kit):
    """SD_LENGTH = licon.11 (contact to gate) + licon.1 (contact width) + licon.5
    (diffusion enclosure of the contact), each read from the kit's DRC deck."""
    deck = (kit.root / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc").read_text()
    rules = {}
    for rule in ("licon.1", "licon.5", "licon.11"):
        m = re.search(rf'output\("{re.escape(rule)}", "{re.escape(rule)} : [^"]*: ([0-9.]+)um"\)', deck)
        assert m, rule
        rules[rule] = float(m.group(1))
    assert rules == {"licon.1": 0.17, "licon.5": 0.04, "licon.11": 0.055}
    assert fam.SD_LENGTH == pytest.approx(sum(rules.values()), abs=1e-12)


def _bins(kit, subckt: str) -> list[dict]:
    """lmin/lmax/wmin/wmax (m) of every .model inside the kit's `subckt`."""
    text = (kit.root / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    i = text.index(f".subckt  {subckt} ")
    j = text.index(f".ends {subckt}", i)
    out = []
    for block in re.split(r"^\.model\s+", text[i:j], flags=re.M)[1:]:
        b = {}
        for k in ("lmin", "lmax", "wmin", "wmax"):
            m = re.search(rf"\b{k}\s*=\s*([0-9.Ee+-]+)", block)
            assert m, (subckt, k)
            b[k] = float(m.group(1))
        out.append(b)
    assert out, subckt
    return out


@pytest.mark.parametrize("dev,w", [(fam.NFET, fam.WN), (fam.PFET, fam.WP)], ids=["nfet", "pfet"])
def test_length_is_the_shortest_binned_and_width_inside_a_bin(kit, dev, w):
    bins = _bins(kit, dev)
    assert min(b["lmin"] for b in bins) == pytest.approx(fam.L * 1e-6, rel=1e-9)
    # exactly one bin holds (W, L), and neither lies on that bin's edges
    holding = [b for b in bins if b["lmin"] <= fam.L * 1e-6 < b["lmax"]
               and b["wmin"] <= w * 1e-6 < b["wmax"]]
    assert len(holding) == 1, (dev, w)
    b = holding[0]
    assert b["wmin"] < w * 1e-6 * (1 - 1e-6) and w * 1e-6 * (1 + 1e-6) < b["wmax"]


def test_nominal_supply_is_the_kits(kit):
    """The kit's device table and its model comments state 5 V for these devices."""
    readme = (kit.root / "libs.tech" / "xschem" / "sky130_fd_pr" / "README.md").read_text()
    assert "| `nfet_g5v0d10v5.sym` |10.5V Vds, 5V Vgs N-type Fet|" in readme
    assert "| `pfet_g5v0d10v5.sym` |10.5V Vds, 5V Vgs P-type Fet|" in readme
    models = (kit.root / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    lines = models.splitlines()
    assert lines[fam.KIT_NFET_LINE - 1].strip() == "*  Nmos HV 5V Model"
    assert lines[fam.KIT_NFET_LINE + 2].startswith(f".subckt  {fam.NFET} ")
    assert lines[fam.KIT_PFET_LINE - 1].strip() == "*  Pmos 5V (HV) Model"
    assert lines[fam.KIT_PFET_LINE + 2].startswith(f".subckt  {fam.PFET} ")
    assert fam.V_NOMINAL == 5.0
    assert fam.V_RANGE == (fam.V_NOMINAL / 2, fam.V_NOMINAL)


def test_reference_description_agrees_with_the_netlist():
    c = cells_5v0.INV_X1_5V0
    refcells.check_cell(c)
    assert (c.name, c.inputs, c.output, c.function) == (fam.CELL_NAME, ("A",), "Y", "!A")
    assert cells_5v0.FLAVOUR == fam.FLAVOUR
    assert cells_5v0.DEVICES == (fam.NFET, fam.PFET)
    nfet, pfet = cells_5v0.DEVICES
    node = {refcells.POWER: "VPWR", refcells.GROUND: "VGND", refcells.NWELL: "VPB",
            refcells.PWELL: "VNB"}
    mine = {(t.name, node.get(t.drain, t.drain), node.get(t.gate, t.gate),
             node.get(t.source, t.source), node.get(t.bulk, t.bulk),
             nfet if t.kind == "n" else pfet, t.w, t.l, round(t.w * t.sd, 6),
             round(t.w * t.sd, 6), round(2 * (t.w + t.sd), 6), round(2 * (t.w + t.sd), 6))
            for t in c.transistors}
    assert mine == netlist_devices(fam.render_netlist())


def test_reference_module_imports_nothing_of_the_products():
    src = Path(cells_5v0.__file__).read_text()
    mods = []
    for node in ast.walk(ast.parse(src)):
        if isinstance(node, ast.ImportFrom):
            mods.append(("." * node.level) + (node.module or ""))
        elif isinstance(node, ast.Import):
            mods += [a.name for a in node.names]
    # only the reference's own room (reference/cells.py): not elasticdelay.cells, not
    # elasticdelay.family_5v0 (which reads the product's netlist)
    assert mods == ["__future__", ".cells"], mods


def test_register_adds_the_cell_and_flavour_once():
    cells, flavours = dict(refcells.CELLS), dict(refcells.FLAVOURS)
    cells.pop("INV_X1_5V0", None)
    flavours.pop("g5v0d10v5", None)
    cells_5v0.register(cells, flavours)
    assert cells["INV_X1_5V0"] is cells_5v0.INV_X1_5V0
    assert flavours["g5v0d10v5"] == cells_5v0.DEVICES
    cells_5v0.register(cells, flavours)        # the same again: nothing changes
    flavours["g5v0d10v5"] = ("nokit_n", "nokit_p")
    with pytest.raises(refcells.CellDescriptionError, match="flavour"):
        cells_5v0.register(cells, flavours)


def test_family_sample_and_ranges_keep_their_rules():
    V, T = fam.FIT_VDD, fam.FIT_TEMP
    assert len(V) == 7 and list(V) == sorted(set(V))
    assert (V[0], V[-1]) == fam.V_RANGE
    assert T == config.FIT_TEMP
    corners = (fam.DEFAULT_CORNER,) + tuple(fam.RING_CORNERS)
    assert len(fam.RING_CORNERS) == 2 and len(set(corners)) == 3
    for v, t in corners:
        assert fam.V_RANGE[0] < v < fam.V_RANGE[1] and T[0] < t < T[-1]
        assert all(abs(v - x) > 1e-9 for x in V) and all(abs(t - x) > 1e-9 for x in T)
    assert 0 < fam.SPLINE_V0 < V[0]
    # simulated nodes: 9 x 7 log-spaced (6 significant digits), written index 21 x 21
    # log-spaced (4 significant digits) over the same ranges
    assert len(fam.SIM_SLEWS) == 9 and len(fam.SIM_LOADS) == 7
    for xs in (fam.SIM_SLEWS, fam.SIM_LOADS):
        assert np.allclose(xs, np.geomspace(xs[0], xs[-1], len(xs)), rtol=1e-5)
    for idx, sim in ((fam.SLEW_INDEX, fam.SIM_SLEWS), (fam.LOAD_INDEX, fam.SIM_LOADS)):
        assert len(idx) == 21 and (idx[0], idx[-1]) == (sim[0], sim[-1])
        assert list(idx) == [float(f"{x:.4g}") for x in np.geomspace(sim[0], sim[-1], 21)]
    s0, s1 = fam.SIM_SLEWS[0], fam.SIM_SLEWS[-1]
    l0, l1 = fam.SIM_LOADS[0], fam.SIM_LOADS[-1]
    assert s0 <= fam.PIN_CAP_SLEW <= s1 and l0 <= fam.PIN_CAP_LOAD <= l1
    assert s0 <= fam.DRIVER_RAMP_SLEW <= s1 and l0 <= fam.DRIVER_EST_LOAD <= l1
    assert fam.R_DRIVE_KOHM > 0 and fam.C_SELF_PF > 0
    # the reference check's points: off every index and node, the last one in the last
    # interval of each axis
    for s, l in fam.REFERENCE_SLEW_LOAD:
        for x, axes in ((s, (fam.SLEW_INDEX, fam.SIM_SLEWS)), (l, (fam.LOAD_INDEX, fam.SIM_LOADS))):
            assert axes[0][0] < x < axes[0][-1]
            assert all(abs(x / g - 1) > 0.01 for ax in axes for g in ax), x
    s, l = fam.REFERENCE_SLEW_LOAD[-1]
    assert fam.SLEW_INDEX[-2] < s and fam.LOAD_INDEX[-2] < l


# ------------------------------------------------------------------ with ngspice

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def ngspice(tmp_path, name: str, text: str) -> str:
    exe = require_tool("ngspice")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / f"{name}.spice").write_text(text)
    r = subprocess.run([exe, "-b", f"{name}.spice"], cwd=tmp_path, capture_output=True,
                       text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return r.stdout


def number(out: str, name: str) -> float:
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", out, re.M)
    assert m, f"{name} not measured:\n{out[-2000:]}"
    return float(m.group(1))


def inst(k, a, y):
    return f"X{k} {a} {y} vdd 0 vdd 0 {fam.CELL_NAME}"


@pytest.mark.ngspice
@pytest.mark.parametrize("temp", [-30.0, 120.0])
@pytest.mark.parametrize("vdd", [fam.V_NOMINAL, fam.V_RANGE[0]], ids=["nominal", "lowest"])
def test_dc_truth_table(tmp_path, kit, vdd, temp):
    """A at 0 and at the supply: Y within 10% of the rail !A gives."""
    lines = ["* test_g5_cell: DC truth table", f".lib {kit.combined_lib} tt", fam.render_netlist(),
             f".temp {temp}", f"VDD vdd 0 {vdd}", f"VHI hi 0 {vdd}", "VLO lo 0 0",
             inst(0, "lo", "y0"), inst(1, "hi", "y1"),
             ".control", "op", "print v(y0)", "print v(y1)", ".endc", ".end", ""]
    out = ngspice(tmp_path, "dc", "\n".join(lines))
    assert abs(number(out, "v(y0)") - vdd) <= 0.1 * vdd
    assert abs(number(out, "v(y1)")) <= 0.1 * vdd


@pytest.mark.ngspice
def test_rising_and_falling_delays_are_close_at_the_sizing_condition(tmp_path, kit):
    """At the sizing condition (fam.SIZE_VDD, fam.SIZE_TEMP): the cell driven by a copy
    of itself (driven by a linear ramp) and loaded by four copies; 50%-50% delays of the
    rising and of the falling output within 25% of each other."""
    v = fam.SIZE_VDD
    half, t0, ramp = 10e-9, 0.2e-9, 0.1e-9
    lines = ["* test_g5_cell: delays into four copies", f".lib {kit.combined_lib} tt",
             fam.render_netlist(), f".temp {fam.SIZE_TEMP}",
             ".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7", f"VDD vdd 0 {v}",
             f"VIN in 0 pwl(0 0 {t0} 0 {t0 + ramp} {v} {t0 + half} {v} {t0 + half + ramp} 0)",
             inst("D", "in", "a"), inst("U", "a", "y"),
             *[inst(f"L{j}", "y", f"z{j}") for j in range(4)],
             f".tran 1p {t0 + 2 * half} 0 1p",
             f".meas tran fall trig v(a) val={v / 2} rise=1 targ v(y) val={v / 2} fall=1",
             f".meas tran rise trig v(a) val={v / 2} fall=1 targ v(y) val={v / 2} rise=1",
             ".end", ""]
    out = ngspice(tmp_path, "fo4", "\n".join(lines))
    rise, fall = number(out, "rise"), number(out, "fall")
    assert 0 < rise < half and 0 < fall < half
    assert max(rise, fall) / min(rise, fall) - 1 <= 0.25, (rise, fall)
