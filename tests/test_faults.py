"""Planted faults.  Each is a patch (tests/cases/faults/*.patch) that this test applies
to a copy of the code, never a switch in the product.  The copy characterises the
fault's cell (INV X1; NAND2 X1 for the two NAND2 faults) on a small sample and writes a
Liberty at a corner outside it; the unpatched code then compares that Liberty's values
with the independent reference (elasticdelay.reference: its own transistors, decks and
driver edge) at the corner, with elasticdelay.refcheck.liberty_vs_reference.  The
copy's own steps must succeed (a simulator error is not a catch); the comparison must
fail on the fault's arc by a value outside its tolerance: a failed item of that arc
whose error and limit are finite numbers, the error above the limit
(value_misses_on_arc; an output-edge mismatch, error inf and limit 0, or a nan is
not one; the pure tests here check that without ngspice).  The same steps with no
patch (the controls, INV X1 in both model forms and NAND2 X1) must pass, so the catch
is the fault's and not the small sample's.

The reference is measured at the small sample's nine slew/load nodes (one of them the
pin-capacitance condition), with its own driver edge at the corner.

nand2_series_length_doubled (XMNA, the series nfet gated by A, between Y and n_x, at
l=0.30 instead of 0.15), measured with this test's steps (1.2 V, 55 C, the nine nodes;
relative errors of the copy's Liberty against the reference, limit 5%; the control's
worst is 1.7%):
- A->Y [B=1], falling output: cell_fall 14.9-30.9% (9 of 9 nodes miss),
  fall_transition 4.9-28.4% (8 of 9 miss): the catch this test asks for;
- A->Y [B=1], rising output: cell_rise 1.0-9.0% (4 of 9 miss: the loads of 0.002 and
  0.005 pF at slews 0.02 and 0.05 ns), rise_transition 0.0-3.7% (none misses);
- B->Y [A=1], falling output (it discharges through the same nfet, in series and
  held on by A=1): cell_fall 6.3-28.2%, fall_transition 5.0-29.3% (9 of 9 miss);
- B->Y [A=1], rising output (n_x is charged through that nfet as Y rises): cell_rise
  1.7-14.7% (6 of 9 miss, every node at 0.002 and 0.005 pF), rise_transition
  0.7-12.9% (4 of 9 miss); at 0.05 pF every rising entry of both arcs passes;
- pin A (the gate of the longer nfet): rise_capacitance 29.8%, fall_capacitance and
  capacitance 39.3%, all miss; pin B: 0.85%, 0.07%, 0.85%, all pass;
- each unconditional group repeats its one state's figures.
So the pull-up entries do not all pass: the fault reaches the rising output of both
arcs at the small loads.  The test asserts what the fault must do (the A->Y
falling-output misses, in its state and in the unconditional group; pin A's
capacitances) and that pin B's capacitances pass; the run prints every group's range.
INV X1, characterised by the same patched copy, must pass: the fault stays in the
NAND2's arcs.

lvt_nfet_card_in_one_cell (both nfets of NAND2 X1, XMNA and XMNB, the series
pull-down, on the card sky130_fd_pr__nfet_01v8_lvt in the std flavour; every other
cell keeps the std cards), measured with this test's steps (1.2 V, 55 C, the nine
nodes; limit 5%; the NAND2 control's worst is 1.7%): 74 of 150 values miss:
- A->Y [B=1], falling output: cell_fall 28.5-36.5%, fall_transition 19.1-30.5%
  (9 of 9 nodes miss in each): the catch this test asks for;
- B->Y [A=1], falling output (the same two nfets discharge Y): cell_fall 30.0-36.3%,
  fall_transition 17.8-30.5% (9 of 9 miss in each);
- rising output: A->Y cell_rise 0.01-1.7%, rise_transition 0.07-2.0%; B->Y cell_rise
  0.03-0.45%, rise_transition 0.16-4.1%; none misses;
- pin A: rise_capacitance 0.87%, fall_capacitance and capacitance 0.55%, all pass;
  pin B (the gate of the lower nfet, XMNB): rise_capacitance and capacitance 5.6%
  (both miss), fall_capacitance 0.72% (passes);
- each unconditional group repeats its one state's figures.
The test asserts the falling-output misses of both arcs, in each state and in each
unconditional group; the pin capacitances are printed, not asserted (pin B's miss is
0.6 points past the limit).  INV X1 characterised by the same patched copy passes
(39 values, worst 1.02%, cell_fall at 0.5 ns, 0.005 pF: its control's figures).
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path
from types import SimpleNamespace

import pytest

from elasticdelay import config
from elasticdelay.config import Corner
from elasticdelay.gates import Item
from elasticdelay.liberty.check import check_liberty
from elasticdelay.liberty.reader import read_library
from elasticdelay.refcheck import liberty_vs_reference

from conftest import CASES, REPO

FAULTS = sorted(p.stem for p in (CASES / "faults").glob("*.patch"))
#: faults judged by a test of their own (not by this module's copy-characterise-Liberty
#: steps): the Vdd^2 sign in the paper's eq. 2, caught by eq. 2's error at the unseen
#: points (eq. 2 misses the bound by itself)
OWN_TEST = {"eq2_vdd2_sign_flipped": "tests/test_eq2_fault.py"}
#: the model form each fault is planted in: the Vdd^2 coefficient exists in the
#: specification's form (one quadratic in (Vdd, T) per node), which stays built beside
#: the shipped spline form; every other fault sits upstream of the fit
FAULT_FORM = {"vdd2_sign_flipped": "quadratic"}
#: the cell each fault's copy characterises (INV_X1 unless named)
FAULT_CELL = {"nand2_series_length_doubled": "NAND2_X1",
              "lvt_nfet_card_in_one_cell": "NAND2_X1",
              "mux2_a1_pass_pfet_removed": "MUX2_X1"}
#: the faults whose cell's output, on the arc they degrade, never reaches its rail: the
#: copy's characterisation stops at that arc's first point, naming it and the level its
#: output ended at (test_a_fault_that_leaves_the_output_short_of_its_rail)
SHORT_OF_RAIL = {"mux2_a1_pass_pfet_removed": "A1->Y"}
#: the arc-state the copy characterises for each of them
SHORT_OF_RAIL_STATE = {"mux2_a1_pass_pfet_removed": "A1->Y [A0=0 S=1]"}
#: ... and the sample it characterises it on: the fewest levels the shipped form takes
#: (two of each axis, cli's check), the outer levels of the small sample below, 16
#: points; the control (test_the_short_of_rail_control_settles) runs the same command
#: with no patch.  Every point of the fault's arc-state stops short, each after its
#: retries with windows doubled, so the sample's size sets the test's cost (81 points
#: took 450 s of wall time in a clean-clone CI run, 2026-12-18)
SHORT_SAMPLE = ("1.1,1.4", "20,70", "0.02,0.5", "0.002,0.05")
FORMS = ("spline", "quadratic")
#: the small sample of the fault runs, and the corner written from it.  Its middle
#: slew and load are the pin-capacitance condition (config.PIN_CAP_SLEW, PIN_CAP_LOAD),
#: so that the reference's pin capacitances are measured at a node: the Liberty of a
#: small sample is written on its nodes, and between them its bilinear look-up misses
#: INV X1's cell_fall by up to 6.3% (measured with nodes 0.02, 0.1, 0.5 ns x 0.002,
#: 0.01, 0.05 pF at 0.05 ns, 0.005 pF), which is the small grid's, not a fault's
V_LEVELS, T_LEVELS = "1.1,1.25,1.4", "20,45,70"
SLEWS, LOADS = (0.02, config.PIN_CAP_SLEW, 0.5), (0.002, config.PIN_CAP_LOAD, 0.05)
CORNER = Corner(1.2, 55.0)


def test_every_fault_of_the_issue_has_a_patch():
    assert FAULTS == sorted(["nfet_length_doubled", "rise_fall_swapped", "temperature_in_kelvin",
                             "unit_off_by_1000", "vdd2_sign_flipped", "wrong_timing_sense",
                             "nand2_series_length_doubled", "lvt_nfet_card_in_one_cell",
                             "mux2_a1_pass_pfet_removed", "eq2_vdd2_sign_flipped"])
    for name, test in OWN_TEST.items():
        assert (REPO / test).exists(), (name, test)
    for name in FAULTS:
        first = (CASES / "faults" / f"{name}.patch").read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug")


def value_misses_on_arc(items, arc: str) -> list:
    """The catches by value on arc `arc` (e.g. "A->Y") among a verdict's items: an item
    that failed, whose name holds `arc` as one of its space-separated words, and
    whose error and limit are both finite numbers with the error greater than the
    limit.  So an item with an error of inf (an output-edge mismatch, which
    refcheck records with error inf and limit 0; a group that can't be looked up; a
    missing measurement) or nan is never a catch by value, nor is a pin-capacitance
    item (named "<cell> pin A ...", which does not hold the word "A->Y")."""
    return [i for i in items if not i.ok and arc in i.name.split()
            and math.isfinite(i.error) and math.isfinite(i.limit) and i.error > i.limit]


def _item(name, error, limit, ok=False):
    return Item(name, 1.0, 1.0, error, limit, ok)


def test_a_catch_by_value_is_a_finite_error_above_a_finite_limit_on_the_arc():
    arc = "NAND2_X1 A->Y when B [B=1] input rise"
    at = "at V=1.2 T=55 slew=0.02 load=0.002"
    miss = _item(f"{arc} delay cell_fall {at}", 0.2, 0.05)
    edge = _item(f"{arc} output edge {at}", float("inf"), 0.0)
    nan = _item(f"{arc} output transition fall_transition {at}", float("nan"), 0.05)
    nan_limit = _item(f"{arc} delay cell_fall {at}", 0.2, float("nan"))
    inf_limit = _item(f"{arc} delay cell_fall {at}", 0.2, float("inf"))
    within = _item(f"{arc} delay cell_fall {at}", 0.04, 0.05)
    passed = _item(f"{arc} delay cell_fall {at}", 0.2, 0.05, ok=True)
    other_arc = _item(f"NAND2_X1 B->Y when A [A=1] input rise delay cell_fall {at}", 0.2, 0.05)
    pin = _item("NAND2_X1 pin A rise_capacitance at V=1.2 T=55 slew=0.05 load=0.005", 0.3, 0.05)
    longer = _item(f"AOI21_X1 A1->Y when A2 & !B1 [A2=1 B1=0] input rise delay cell_fall {at}",
                   0.2, 0.05)
    assert value_misses_on_arc([miss], "A->Y") == [miss]
    for item in (edge, nan, nan_limit, inf_limit, within, passed, other_arc, pin, longer):
        assert value_misses_on_arc([item], "A->Y") == [], item.name
    assert value_misses_on_arc([edge, nan, miss, pin], "A->Y") == [miss]
    assert value_misses_on_arc([longer], "A1->Y") == [longer]


def test_an_edge_mismatch_from_refcheck_is_not_a_catch_by_value(monkeypatch):
    """The item refcheck itself writes for an output edge that isn't the reference's
    (error inf, limit 0) is rejected: a group looked up (arc_eval replaced by a stub)
    as giving a rising output on a rising input, 0.1 ns delay and transition, against
    a reference that measured a falling one, cell_fall 0.2 ns.  The delay item beside
    it (0.1 against 0.2, a finite miss) is accepted."""
    import elasticdelay.refcheck as rc
    monkeypatch.setattr(rc, "arc_eval", lambda arc, edge, slew, load: (edge, 0.1, 0.1))
    refs = [rc._Combined(0.05, 0.005, {"rise": "fall", "fall": "rise"},
                         {"cell_rise": 0.1, "cell_fall": 0.2, "rise_transition": 0.1,
                          "fall_transition": 0.1})]
    items = []
    group = SimpleNamespace(sense="positive_unate")
    rc._compare_group(items, group, refs, Corner(1.2, 55.0), 0.05, 0.001, "INV_X1 A->Y")
    edges = [i for i in items if "output edge" in i.name]
    assert len(edges) == 2
    assert all(i.error == float("inf") and i.limit == 0 and not i.ok for i in edges)
    got = value_misses_on_arc(items, "A->Y")
    assert [i.name for i in got] == [
        "INV_X1 A->Y input rise delay cell_rise (reference cell_fall) at V=1.2 T=55 "
        "slew=0.05 load=0.005"]
    assert got[0].error == pytest.approx(0.5)


def _copy_with(patch: str | None, dest: Path) -> Path:
    src = dest / "src"
    shutil.copytree(REPO / "src" / "elasticdelay", src / "elasticdelay",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        r = subprocess.run(["git", "apply", "-p1", str(CASES / "faults" / f"{patch}.patch")],
                           cwd=dest, capture_output=True, text=True)
        assert r.returncode == 0, f"patch {patch} does not apply: {r.stderr}"
    return src


def _run_copy(src: Path, out: Path, work: Path, form: str = "spline", cell: str = "INV_X1",
              refusal_ok: bool = False):
    """The copy characterises `cell` and writes the Liberty.  Returns (Liberty path,
    model paths, the writer's refusal or None).  With refusal_ok, the copy's Liberty
    writer may refuse the tables (a table no circuit gives, exit 2 naming the arc);
    anything else that fails is not a catch."""
    env = dict(os.environ, PYTHONPATH=str(src))
    base = [sys.executable, "-m", "elasticdelay", "--work", str(work)]
    r = subprocess.run(base + ["characterise", "--cell", cell, "--out", str(out),
                               "--vdd-levels", V_LEVELS, "--temps", T_LEVELS,
                               "--slews", ",".join(map(str, SLEWS)),
                               "--loads", ",".join(map(str, LOADS)), "--form", form],
                       env=env, capture_output=True, text=True)
    assert r.returncode == 0, f"characterise failed (not a catch):\n{r.stdout}\n{r.stderr}"
    lib = out / "fault.lib"
    tag = "" if form == "spline" else f".{form}"
    single = out / "models" / f"{cell}_std{tag}.model.json.gz"
    models = [single] if single.exists() else sorted(
        (out / "models").glob(f"{cell}_std{tag}.arc*.model.json.gz"))
    assert models, f"no model file of {cell} in {out / 'models'}"
    args = ["liberty", "--corner", f"{CORNER.vdd},{CORNER.temp}", "--out", str(lib)]
    for m in models:
        args += ["--model", str(m)]
    r = subprocess.run(base + args, env=env, capture_output=True, text=True)
    if refusal_ok and r.returncode == 2 and "refuses" in r.stderr:
        assert not lib.exists()
        return None, models, r.stderr.strip()
    assert r.returncode == 0, f"liberty failed (not a catch):\n{r.stdout}\n{r.stderr}"
    return lib, models, None


@pytest.fixture(scope="module")
def work(ci_work):
    # the copies share one run cache, the tests' (conftest.ci_work): unchanged decks
    # never run twice, here or in another test that runs the same points
    return ci_work


@pytest.fixture(scope="module")
def reference(kit, header, work):
    """reference(cell): the independent reference of every arc-state of `cell` at the
    corner, on the small sample's grid nodes, with the reference's own driver edge
    (measured once a cell, then kept)."""
    from elasticdelay.reference import Thresholds, measure_every_state
    done = {}

    def get(cell):
        if cell not in done:
            pts = [(CORNER.vdd, CORNER.temp, s, l) for s in SLEWS for l in LOADS]
            done[cell] = measure_every_state(cell, pts, Thresholds.from_header(header), kit=kit,
                                             work=work, driver="own")
        return done[cell]
    return get


def _verdict(lib_path, header, refs, cell):
    lib = read_library(lib_path, header, CORNER, check=False)
    return liberty_vs_reference(lib, CORNER, refs, cells=[cell])


def _model_verdict(model_paths, header, refs, cell):
    """The copy's model files, read and evaluated at the corner by the unpatched code
    (the tables the Liberty would have held), against the independent reference."""
    from elasticdelay.cells import get_cell
    from elasticdelay.characterise import library_at
    from elasticdelay.fit.model_file import load_model
    lib = library_at([(get_cell(cell), [load_model(p) for p in model_paths])], "std", CORNER,
                     header)
    return liberty_vs_reference(lib, CORNER, refs, cells=[cell])


def _by_group(v) -> dict:
    """{(group, table): [(error, ok), ...]} over the verdict's items, for the printout."""
    out = defaultdict(list)
    for i in v.items:
        name = i.name
        group = name.split(" input ")[0] if " input " in name else name.split(" at V=")[0]
        table = next((t for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                  "output edge") if t in name), "")
        out[(group, table)].append((i.error, i.ok))
    return dict(out)


def _print(v, title):
    print(f"\n{title}: {v.summary}")
    for (g, t), errs in sorted(_by_group(v).items()):
        e = [x for x, _ok in errs]
        print(f"    {g} {t}: error {min(e):.4g}-{max(e):.4g}, "
              f"{sum(not ok for _x, ok in errs)} of {len(errs)} outside")


@pytest.mark.ngspice
@pytest.mark.parametrize("cell,form", [("INV_X1", "spline"), ("INV_X1", "quadratic"),
                                       ("NAND2_X1", "spline")])
def test_control_without_a_patch_passes(cell, form, tmp_path, header, reference, work):
    src = _copy_with(None, tmp_path)
    lib, _models, _refusal = _run_copy(src, tmp_path / "out", work, form, cell)
    v = _verdict(lib, header, reference(cell), cell)
    _print(v, f"control {cell} ({form} form)")
    assert v.passed, v.text()
    assert check_liberty(lib, header, CORNER) == []


@pytest.mark.ngspice
@pytest.mark.parametrize("fault", [f for f in FAULTS if f not in SHORT_OF_RAIL and f not in OWN_TEST])
def test_fault_is_caught_on_its_arc(fault, tmp_path, header, reference, work):
    cell = FAULT_CELL.get(fault, "INV_X1")
    form = FAULT_FORM.get(fault, "spline")
    refs = reference(cell)
    src = _copy_with(fault, tmp_path)
    lib, models, refusal = _run_copy(src, tmp_path / "out", work, form, cell, refusal_ok=True)
    if refusal is not None:
        # the copy's own writer refused a table no circuit gives: it must name the arc,
        # and the tables it refused must still miss the independent simulation by value
        assert cell in refusal and "A->Y" in refusal, refusal
        print(f"\n{fault}: the copy's Liberty writer refused: {refusal}")
        v = _model_verdict(models, header, refs, cell)
    else:
        v = _verdict(lib, header, refs, cell)
    _print(v, f"{fault} ({form} form)")
    assert not v.passed, f"{fault} was not caught:\n{v.text()}"
    bad = v.failures()
    assert bad and all(cell in i.name for i in bad)
    # caught by value on arc A->Y: failed items of that arc whose error and limit are
    # finite and error > limit (value_misses_on_arc; pin capacitances are not counted)
    value_misses = value_misses_on_arc(bad, "A->Y")
    assert value_misses, v.text()
    if fault in ("nand2_series_length_doubled", "lvt_nfet_card_in_one_cell"):
        # on the falling output of A->Y, in its state (B=1) and in the unconditional group
        for group in ("NAND2_X1 A->Y when B [B=1]", "NAND2_X1 A->Y unconditional"):
            for table in ("cell_fall", "fall_transition"):
                assert [i for i in value_misses if i.name.startswith(group) and table in i.name], \
                    (group, table, v.text())
    if fault == "lvt_nfet_card_in_one_cell":
        # both nfets are lvt: the falling output of B->Y misses too, in its state (A=1)
        # and in its unconditional group
        for group in ("NAND2_X1 B->Y when A [A=1]", "NAND2_X1 B->Y unconditional"):
            for table in ("cell_fall", "fall_transition"):
                assert [i for i in value_misses_on_arc(bad, "B->Y")
                        if i.name.startswith(group) and table in i.name], (group, table, v.text())
    if fault == "nand2_series_length_doubled":
        # pin A's capacitances move with its gate; pin B's do not
        caps = {i.name.split(" (")[0]: i for i in v.items if " pin " in i.name}
        assert len(caps) == 6
        for what in ("rise_capacitance", "fall_capacitance", "capacitance"):
            assert not caps[f"NAND2_X1 pin A {what}"].ok and caps[f"NAND2_X1 pin B {what}"].ok
    if cell != "INV_X1":
        # INV X1, characterised by the same patched copy, passes: the fault stays in
        # the faulted cell
        inv_lib, _m, _r = _run_copy(src, tmp_path / "out_inv", work, "spline", "INV_X1")
        vi = _verdict(inv_lib, header, reference("INV_X1"), "INV_X1")
        _print(vi, f"{fault}: INV_X1 from the same copy")
        assert vi.passed, vi.text()


def _characterise_state(src: Path, out: Path, work: Path, cell: str, state: str):
    """The copy at `src` characterises one arc-state of `cell` on SHORT_SAMPLE."""
    v, t, slews, loads = SHORT_SAMPLE
    return subprocess.run([sys.executable, "-m", "elasticdelay", "--work", str(work),
                           "characterise", "--cell", cell, "--arc", state, "--out", str(out),
                           "--vdd-levels", v, "--temps", t, "--slews", slews, "--loads", loads],
                          env=dict(os.environ, PYTHONPATH=str(src)), capture_output=True,
                          text=True)


#: a point the copy's characterisation stopped at because its output did not reach its
#: rail: the arc-state, the edge, the level the output ended at, the rail and the
#: tolerance (runner.reading.settle_text)
SHORT = re.compile(r"(?P<cell>\w+)/(?P<flavour>\w+) comb_arc (?P<arc>\S+->\S+) (?P<state>\[[^\]]*\]) "
                   r"at (?P<point>V=\S+ T=\S+ slew=\S+ load=\S+): output not settled after "
                   r"\d+ retries: the (?P<which>first|second) edge \((?P<edge>rise|fall)\) ended at "
                   r"v\(out\) = (?P<level>\S+) V, its rail (?P<rail>\S+) V \+- (?P<tol>\S+) V")


def short_of_rail(stderr: str) -> list:
    """The catches by value in a stopped characterisation's message: each edge whose
    output ended a finite distance from its rail, beyond a finite tolerance."""
    out = []
    for m in SHORT.finditer(stderr):
        level, rail, tol = (float(m.group(k)) for k in ("level", "rail", "tol"))
        if all(map(math.isfinite, (level, rail, tol))) and abs(level - rail) > tol > 0:
            out.append(dict(m.groupdict(), level=level, rail=rail, tol=tol))
    return out


def test_a_short_of_rail_catch_is_a_finite_level_beyond_a_finite_tolerance():
    msg = ("MUX2_X1/std comb_arc A1->Y [A0=0 S=1] at V=1.1 T=20 slew=0.02 load=0.002: output "
           "not settled after 4 retries: the second edge (fall) ended at v(out) = 0.516253 V, "
           "its rail 0 V +- 0.011 V (ngspice reported: ...)")
    (c,) = short_of_rail(msg)
    assert (c["arc"], c["state"], c["edge"], c["level"]) == ("A1->Y", "[A0=0 S=1]", "fall", 0.516253)
    within = msg.replace("0.516253 V", "0.0109 V")
    assert short_of_rail(within) == []
    for bad in ("nan", "inf"):
        assert short_of_rail(msg.replace("0.516253", bad)) == []
    assert short_of_rail(msg.replace("+- 0.011 V", "+- nan V")) == []
    assert short_of_rail("MUX2_X1/std comb_arc A1->Y [A0=0 S=1]: ngspice exited 1") == []


@pytest.mark.ngspice
@pytest.mark.parametrize("fault", sorted(SHORT_OF_RAIL))
def test_a_fault_that_leaves_the_output_short_of_its_rail(fault, tmp_path, header, reference,
                                                          work):
    """mux2_a1_pass_pfet_removed (XMP1, the pfet of the A1 transmission gate, removed:
    a1b reaches m through the nfet XMN1 alone).  An nfet passes a high level only to
    about a threshold below the supply, so with A1 falling (S = 1) m stops short of the
    supply and the output inverter is left half on.  The copy characterises A1->Y
    [A0=0 S=1] alone (`--arc`; the arc-states before it in the cell's order, A0's, do
    not use the A1 gate) on SHORT_SAMPLE, and stops at its first point, naming the point
    and the level Y ended at: the catch by value is that level, a finite distance from
    the rail beyond a finite tolerance, on the falling output of A1->Y.  Measured with
    this test's steps (2026-12-18, ELASTICDELAY_JOBS=3, a fresh work folder): at V=1.1
    T=20 slew=0.02 load=0.002 Y ended at 0.806 V of 1.1 V after its four retries, against
    the rail 0 V +- 11 mV; 177 s of CPU for the whole test, INV X1's run and reference
    included.  (On the 81-point sample this test used before, Y ended at 0.48-0.85 V of
    1.25 V; the edges the fault does not leave short moved little: S->Y [A0=0 A1=1],
    characterised alone by the same copy, was 0.0-5.6% faster than the control; not
    asserted.)  INV X1 characterised by the same patched copy passes against the
    reference; the control with no patch is test_the_short_of_rail_control_settles."""
    cell = FAULT_CELL[fault]
    src = _copy_with(fault, tmp_path)
    # the copy characterises the arc-state the fault leaves short, alone (the
    # arc-states before it in the cell's order, A0's, do not use the A1 gate)
    r = _characterise_state(src, tmp_path / "out", work, cell, SHORT_OF_RAIL_STATE[fault])
    print(f"\n{fault}: the copy's characterisation exited {r.returncode}: "
          f"{r.stderr.strip().splitlines()[-1] if r.stderr.strip() else ''}")
    assert r.returncode == 1, f"{fault} was not caught:\n{r.stdout}\n{r.stderr}"
    assert "Traceback" not in r.stderr and "failed point" in r.stderr, r.stderr[-3000:]
    catches = short_of_rail(r.stderr)
    assert catches, f"the copy stopped, but not by a level short of a rail:\n{r.stderr[-3000:]}"
    for c in catches:
        assert (c["cell"], c["flavour"], c["arc"], c["edge"]) == (cell, "std", SHORT_OF_RAIL[fault],
                                                                  "fall"), c
        assert c["rail"] == 0.0 and c["level"] > 0.25 * float(c["point"].split()[0][2:]), c
    # INV X1, characterised by the same patched copy, passes
    inv_lib, _m, _r = _run_copy(src, tmp_path / "out_inv", work, "spline", "INV_X1")
    vi = _verdict(inv_lib, header, reference("INV_X1"), "INV_X1")
    _print(vi, f"{fault}: INV_X1 from the same copy")
    assert vi.passed, vi.text()


@pytest.mark.ngspice
@pytest.mark.parametrize("fault", sorted(SHORT_OF_RAIL))
def test_the_short_of_rail_control_settles(fault, tmp_path, work):
    """The control of each short-of-rail fault: the same command on the same sample from
    a copy with no patch characterises the arc-state to its end (exit 0, a model file
    for it, no failed point), so the catch is the fault's and not the sample's."""
    cell = FAULT_CELL[fault]
    src = _copy_with(None, tmp_path)
    r = _characterise_state(src, tmp_path / "out", work, cell, SHORT_OF_RAIL_STATE[fault])
    assert r.returncode == 0, f"the control failed:\n{r.stdout}\n{r.stderr[-3000:]}"
    assert "failed point" not in r.stderr and not short_of_rail(r.stderr)
    assert list((tmp_path / "out" / "models").glob(f"{cell}_std*.model.json.gz")), r.stdout
