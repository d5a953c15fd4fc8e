"""Kit correlation: the pure gate, the kit readers and extraction checks, and one run
of the real correlation (ngspice, Magic) that must pass the gate.

Inputs written for these tests are in tests/cases/correlation_*; none holds a value
taken from the kit.  A check that can't run (no kit, no magic, no ngspice) fails.
"""
from __future__ import annotations

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from elasticdelay import config
from elasticdelay.correlate import (FALLING_OUTPUT_TABLES, RISING_OUTPUT_TABLES, VARIANTS,
                                    VariantResult, judge, limits_for, markdown_summary,
                                    medians_of, relative_errors, verdict, write_report)
from elasticdelay.correlate.extract import check_extracted, run_magic
from elasticdelay.correlate.kitcells import (KIT_INV2, KIT_INV_PORTS, cell_from_netlist,
                                             devices, read_kit_tables, subckt_text)
from elasticdelay.kit import Kit, KitError, get_kit
from elasticdelay.liberty.tables import TABLES, ArcTables

CASES = Path(__file__).parent / "cases"


def case(name: str) -> Path:
    p = CASES / name
    assert p.exists(), f"missing test case {p}"
    return p


# ------------------------------------------------------------------ limits
def test_limits_are_the_specifications():
    assert config.KIT_MEDIAN_PLAIN == 0.25
    assert config.KIT_MEDIAN_EXTRACTED == 0.10
    assert limits_for("plain") == {t: 0.25 for t in TABLES}
    ext = limits_for("extracted")
    for t in FALLING_OUTPUT_TABLES:
        assert ext[t] == config.KIT_MEDIAN_EXTRACTED
    for t in RISING_OUTPUT_TABLES:
        assert ext[t] == config.KIT_MEDIAN_EXTRACTED_RISING_OUTPUT
    with pytest.raises(KeyError):
        limits_for("nokind")


def test_wider_bound_is_at_most_twice_the_specifications():
    w = config.KIT_MEDIAN_EXTRACTED_RISING_OUTPUT
    assert config.KIT_MEDIAN_EXTRACTED < w <= config.WIDER_BOUND_MAX_FACTOR * config.KIT_MEDIAN_EXTRACTED
    # one figure for one class of arcs: the same for both rising-output tables, and
    # not applied to plain netlists or to falling-output tables
    assert {limits_for("extracted")[t] for t in RISING_OUTPUT_TABLES} == {w}
    assert w not in limits_for("plain").values()
    assert w not in [limits_for("extracted")[t] for t in FALLING_OUTPUT_TABLES]


# ------------------------------------------------------------------ the pure verdict
def _all_limits():
    return {v: limits_for(v) for v in VARIANTS}


def _just_inside():
    """Every table just inside its own limit."""
    return {v: {t: l - 1e-4 for t, l in limits_for(v).items()} for v in VARIANTS}


def test_verdict_all_just_inside_passes():
    v = verdict(_just_inside(), _all_limits())
    assert v.passed, v.message
    assert v.failing == ()


CASES_EDGE = [(v, t) for v in VARIANTS for t in TABLES]


@pytest.mark.parametrize("variant,table", CASES_EDGE)
def test_verdict_one_table_just_past_fails(variant, table):
    """One table just past its limit while every other is just inside: fails, and
    the message names that table only."""
    med = _just_inside()
    lim = limits_for(variant)[table]
    med[variant][table] = lim + 1e-4
    v = verdict(med, _all_limits())
    assert not v.passed
    assert v.failing == ((variant, table),)
    assert f"{variant} {table}" in v.message
    others = [f"{vv} {t}:" for vv, t in CASES_EDGE if (vv, t) != (variant, table)]
    assert not any(o in v.message for o in others)


@pytest.mark.parametrize("variant,table", CASES_EDGE)
def test_verdict_one_table_just_inside_while_rest_inside_passes(variant, table):
    med = _just_inside()
    med[variant][table] = limits_for(variant)[table] - 1e-4
    assert verdict(med, _all_limits()).passed


@pytest.mark.parametrize("median,passed", [(0.2501, False), (0.2499, True), (0.25, True)])
def test_verdict_plain_limit(median, passed):
    med = {"plain": {t: 0.01 for t in TABLES}}
    med["plain"]["cell_fall"] = median
    assert verdict(med, {"plain": limits_for("plain")}).passed is passed


@pytest.mark.parametrize("table", FALLING_OUTPUT_TABLES)
@pytest.mark.parametrize("median,passed", [(0.1001, False), (0.0999, True), (0.15, False)])
def test_verdict_extracted_falling_limit(table, median, passed):
    """Falling-output tables of extracted netlists keep the specification's 10 %
    (0.15 lies inside the wider rising-output bound and must still fail)."""
    med = {"extracted": {t: 0.01 for t in TABLES}}
    med["extracted"][table] = median
    assert verdict(med, {"extracted": limits_for("extracted")}).passed is passed


@pytest.mark.parametrize("table", RISING_OUTPUT_TABLES)
@pytest.mark.parametrize("delta,passed", [(+1e-4, False), (-1e-4, True)])
def test_verdict_extracted_rising_wider_bound(table, delta, passed):
    w = config.KIT_MEDIAN_EXTRACTED_RISING_OUTPUT
    med = {"extracted": {t: 0.01 for t in TABLES}}
    med["extracted"][table] = w + delta
    assert verdict(med, {"extracted": limits_for("extracted")}).passed is passed


@pytest.mark.parametrize("table", RISING_OUTPUT_TABLES)
def test_verdict_plain_rising_has_no_wider_bound(table):
    """The plain limit is the specification's 25 % for rising tables too."""
    med = {"plain": {t: 0.01 for t in TABLES}}
    med["plain"][table] = 0.2501
    assert not verdict(med, {"plain": limits_for("plain")}).passed


def test_verdict_undecided_inputs_fail():
    lim = _all_limits()
    # a variant not run
    med = _just_inside()
    del med["extracted"]
    v = verdict(med, lim)
    assert not v.passed and "extracted" in v.message
    # a table not measured
    med = _just_inside()
    del med["plain"]["rise_transition"]
    v = verdict(med, lim)
    assert not v.passed and v.failing == (("plain", "rise_transition"),)
    # a non-finite median
    for bad in (float("nan"), float("inf"), None, "0.01"):
        med = _just_inside()
        med["extracted"]["cell_fall"] = bad
        v = verdict(med, lim)
        assert not v.passed, bad
        assert ("extracted", "cell_fall") in v.failing
    # a median with no limit, a variant with no limits, nothing to judge
    med = _just_inside()
    med["plain"]["extra_table"] = 0.0
    assert not verdict(med, lim).passed
    assert not verdict({"other": {"cell_rise": 0.0}, **_just_inside()}, lim).passed
    assert not verdict({}, {}).passed
    assert not verdict(_just_inside(), {}).passed
    assert not verdict({"plain": {}}, {"plain": {}}).passed


# ------------------------------------------------------------------ comparison
def _arc(tables, i1=(0.1, 0.2), i2=(0.01, 0.02, 0.04)):
    return ArcTables("A", "Y", "negative_unate", np.array(i1), np.array(i2),
                     {t: np.asarray(v, float) for t, v in tables.items()})


def test_relative_errors_sign_and_negative_delay():
    kit = _arc({"cell_rise": [[1.0, 2.0, 4.0], [1.0, 1.0, 1.0]],
                "cell_fall": [[-0.5, 1.0, 1.0], [1.0, 1.0, 1.0]],
                "rise_transition": np.ones((2, 3)), "fall_transition": np.ones((2, 3))})
    ours = {"cell_rise": [[1.1, 1.8, 4.0], [1.0, 1.0, 1.0]],
            "cell_fall": [[-0.25, 1.0, 1.0], [1.0, 1.0, 1.0]],
            "rise_transition": np.ones((2, 3)), "fall_transition": 2 * np.ones((2, 3))}
    rel = relative_errors(ours, kit)
    assert rel["cell_rise"][0, 0] == pytest.approx(0.1)
    assert rel["cell_rise"][0, 1] == pytest.approx(-0.1)
    # a negative shipped delay: ours larger (less negative) gives a positive error
    assert rel["cell_fall"][0, 0] == pytest.approx(0.5)
    med = medians_of(rel)
    assert med["fall_transition"] == pytest.approx(1.0)
    assert med["rise_transition"] == 0.0
    with pytest.raises(ValueError):
        relative_errors({**ours, "cell_rise": np.ones((3, 3))}, kit)
    with pytest.raises(ValueError):
        relative_errors({**ours, "cell_rise": [[np.nan, 1, 1], [1, 1, 1]]}, kit)


@pytest.mark.parametrize("errs", [[0.0, -0.1, 0.9], [0.9, -0.1, 0.0]], ids=["rising", "falling"])
def test_the_gated_figure_is_the_median_of_the_sizes_in_both_orders(errs):
    """The kit-median gate's figure (medians_of, then verdict): the median of |error|,
    not the largest or the least, whichever order the errors come in; a negative error
    counts by its size."""
    med = medians_of({t: np.array(errs) for t in TABLES})
    assert med == {t: pytest.approx(0.1) for t in TABLES}
    lim = {"plain": {t: 0.1 + 1e-9 for t in TABLES}}
    assert verdict({"plain": med}, lim).passed
    # sizes 0.3, 0.3, 0: median 0.3 past a 0.25 limit, though the signed median is -0.3
    med = medians_of({t: np.array([-0.3, -0.3, 0.0]) for t in TABLES})
    assert not verdict({"plain": med}, {"plain": limits_for("plain")}).passed
    # an error that is not a number leaves a median that is not one: it fails
    med = medians_of({t: np.array([math.nan, 0.1, 0.1]) for t in TABLES})
    assert not verdict({"plain": med}, {"plain": limits_for("plain")}).passed


def _result(variant, rel_cell_rise):
    i1, i2 = np.array([0.1, 0.2]), np.array([0.01, 0.02])
    rel = {t: np.full((2, 2), 0.01) for t in TABLES}
    rel["cell_rise"] = np.asarray(rel_cell_rise, float)
    ours = {t: np.ones((2, 2)) for t in TABLES}
    return VariantResult(variant, "made-up", i1, i2, 1.8, 25.0, ours, rel, medians_of(rel))


@pytest.mark.parametrize("order", [(-0.3, 0.1), (0.1, -0.3)])
def test_report_max_error_is_the_largest_magnitude_in_both_orders(order):
    a, b = order
    res = {v: _result(v, [[a, b], [0.0, 0.0]]) for v in VARIANTS}
    md = markdown_summary(res, judge(res))
    row = [ln for ln in md.splitlines() if ln.startswith("| plain | cell_rise |")][0]
    assert "| 30.00% |" in row        # max |rel. error|
    assert "| 5.00% |" in row         # median |rel. error| of (0.3, 0.1, 0, 0)


def test_write_report_files(tmp_path):
    res = {v: _result(v, [[0.02, -0.03], [0.01, 0.0]]) for v in VARIANTS}
    files = write_report(res, tmp_path)
    for v in VARIANTS:
        p = files[f"hist_{v}"]
        assert p.exists() and p.read_bytes()[:4] == b"\x89PNG"
    md = files["markdown"].read_text()
    assert "Verdict: PASS" in md
    header = files["csv"].read_text().splitlines()[0]
    assert header == "variant,table,slew,load,ours,rel_error"   # no kit values written
    # one variant not run: the summary and the gate say so and fail
    res1 = {"plain": res["plain"]}
    assert not judge(res1).passed
    assert "| extracted | (all) | not run |" in markdown_summary(res1, judge(res1))


# ------------------------------------------------------------------ kit Liberty reader
def test_read_tables_of_a_written_case():
    t = read_kit_tables(case("correlation_tiny.lib"), KIT_INV2)
    assert t.sense == "negative_unate"
    assert list(t.index_1) == [0.1, 0.2] and list(t.index_2) == [0.01, 0.02, 0.04]
    assert t.tables["cell_rise"][1, 2] == 0.44
    assert t.tables["rise_transition"][0, 0] == 0.71
    assert t.tables["cell_fall"][1, 0] == -0.01      # a negative delay is read as such
    assert set(t.tables) == set(TABLES)


@pytest.mark.parametrize("name", ["correlation_truncated.lib", "correlation_no_rise_transition.lib",
                                  "correlation_bad_shape.lib"])
def test_garbled_kit_liberty_raises(name):
    with pytest.raises(KitError):
        read_kit_tables(case(name), KIT_INV2)


def test_missing_kit_liberty_or_cell_raises(tmp_path):
    with pytest.raises(KitError):
        read_kit_tables(tmp_path / "absent.lib", KIT_INV2)
    with pytest.raises(KitError):
        read_kit_tables(case("correlation_tiny.lib"), "sky130_fd_sc_hd__inv_8")
    with pytest.raises(KitError):
        read_kit_tables(case("correlation_tiny.lib"), KIT_INV2, related_pin="B")


def test_wrong_kit_name_raises():
    with pytest.raises(KitError):
        get_kit("nokit")


def test_read_the_kits_inv2_tables():
    """The reader on the kit's own tt Liberty: four 7x7 tables on shared indices."""
    kit = get_kit()
    t = read_kit_tables(kit.hd_liberty(), KIT_INV2)
    assert t.index_1.shape == (7,) and t.index_2.shape == (7,)
    for name in TABLES:
        assert t.tables[name].shape == (7, 7)
    assert t.sense == "negative_unate"


# ------------------------------------------------------------------ netlists
def test_plain_netlist_of_the_kit(tmp_path):
    from elasticdelay.correlate.kitcells import plain_cell
    cell = plain_cell(get_kit(), KIT_INV2, tmp_path)
    assert cell.ports == KIT_INV_PORTS
    text = Path(cell.netlist).read_text()
    models = sorted(d["model"] for d in devices(text))
    assert models == ["sky130_fd_pr__nfet_01v8"] * 2 + ["sky130_fd_pr__pfet_01v8_hvt"] * 2


def test_subckt_text_errors():
    good = case("correlation_ext_ok.spice").read_text()
    assert subckt_text(good, KIT_INV2).rstrip().endswith(".ends")
    with pytest.raises(KitError):
        subckt_text(case("correlation_ext_unclosed.spice").read_text(), KIT_INV2)
    with pytest.raises(KitError):
        subckt_text(good, "sky130_fd_sc_hd__inv_4")
    with pytest.raises(KitError):
        subckt_text(good + good, KIT_INV2)


def test_cell_from_netlist_ports(tmp_path):
    c = cell_from_netlist(case("correlation_ext_reordered.spice"), KIT_INV2)
    assert c.ports == ("Y", "A", "VPWR", "VGND", "VPB", "VNB")
    with pytest.raises(KitError):
        cell_from_netlist(case("correlation_ext_ports.spice"), KIT_INV2)
    with pytest.raises(KitError):
        cell_from_netlist(tmp_path / "absent.spice", KIT_INV2)


def test_check_extracted_accepts_the_written_case():
    s = check_extracted(case("correlation_ext_ok.spice").read_text(),
                        case("correlation_plain_ok.spice").read_text())
    assert len(s["caps"]) == 2 and len(s["devices"]) == 2


def test_normalise_gives_one_text_for_any_order():
    from elasticdelay.correlate.extract import normalise
    text = case("correlation_ext_ok.spice").read_text()
    lines = text.splitlines()
    sub_i = next(i for i, ln in enumerate(lines) if ln.startswith(".subckt"))
    body = lines[sub_i + 1:-1]
    swapped = [" ".join([ln.split()[0], ln.split()[2], ln.split()[1], ln.split()[3]])
               if ln.startswith("C") else ln for ln in body]
    other = "\n".join(lines[:sub_i + 1] + list(reversed(swapped)) + lines[-1:]) + "\n"
    assert other != text
    assert normalise(other) == normalise(text)
    n = normalise(text)
    assert "C0 A Y 0.05f" in n and "C1 VGND Y 0.1f" in n
    check_extracted(n, case("correlation_plain_ok.spice").read_text())


@pytest.mark.parametrize("name", ["correlation_ext_units.spice", "correlation_ext_devices.spice",
                                  "correlation_ext_nocaps.spice", "correlation_ext_ports.spice",
                                  "correlation_ext_unclosed.spice"])
def test_check_extracted_refuses(name):
    with pytest.raises(KitError):
        check_extracted(case(name).read_text(), case("correlation_plain_ok.spice").read_text())


def test_magic_missing_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="magic"):
        run_magic(get_kit(), KIT_INV2, tmp_path / "out")


def test_mag_file_missing_raises(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    kit = get_kit()
    root = tmp_path / "kit"
    (root / "libs.tech" / "magic").mkdir(parents=True)
    (root / "libs.tech" / "magic" / "sky130A.magicrc").symlink_to(kit.magicrc)
    with pytest.raises(KitError, match="missing file"):
        run_magic(Kit("sky130A", root), KIT_INV2, tmp_path / "out")


def test_garbled_mag_raises(tmp_path):
    """A .mag whose only layer section names no layer of the technology."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    kit = get_kit()
    root = tmp_path / "kit"
    (root / "libs.tech" / "magic").mkdir(parents=True)
    (root / "libs.tech" / "magic" / "sky130A.magicrc").symlink_to(kit.magicrc)
    mag = root / "libs.ref" / "sky130_fd_sc_hd" / "mag"
    mag.mkdir(parents=True)
    shutil.copy(case("correlation_garbled.mag"), mag / f"{KIT_INV2}.mag")
    with pytest.raises(KitError):
        run_magic(Kit("sky130A", root), KIT_INV2, tmp_path / "out")


def test_extraction_of_the_kit_cell(tmp_path):
    """Magic on the kit's inv_2: four devices matching the plain netlist, sizes in um,
    parasitic capacitors present."""
    from elasticdelay.correlate.extract import extracted_cell
    cell = extracted_cell(get_kit(), KIT_INV2, tmp_path)
    assert set(cell.ports) == set(KIT_INV_PORTS)
    devs = devices(Path(cell.netlist).read_text())
    assert len(devs) == 4
    assert all(0.1 <= d["w"] <= 100 and 0.1 <= d["l"] <= 50 for d in devs)


# ------------------------------------------------------------------ the real run
@pytest.mark.ngspice
def test_kit_correlation_gate(tmp_path):
    """The comb_arc bench on sky130_fd_sc_hd__inv_2, plain and extracted, over the
    shipped 7x7 grid at 1.80 V 25 C: the gate must pass."""
    from elasticdelay.correlate import run_correlation
    if shutil.which("ngspice") is None or shutil.which("magic") is None:
        pytest.fail("ngspice or magic is not on PATH")
    results = run_correlation(VARIANTS)
    assert set(results) == set(VARIANTS)
    for r in results.values():
        assert set(r.medians) == set(TABLES)
        assert all(math.isfinite(m) for m in r.medians.values())
    files = write_report(results, tmp_path)
    assert all(p.exists() for p in files.values())
    v = judge(results)
    assert v.passed, v.message


# ------------------------------------------------------------------ nor2_1: two arcs, plain gated
def _nor2_results(plain_a=0.01, plain_b=0.01, extracted=0.24):
    from elasticdelay.correlate import VariantResult
    out = {}
    for key, val in (("plain A", plain_a), ("plain B", plain_b), ("extracted A", extracted),
                     ("extracted B", extracted)):
        r = _result(key.split()[0], [[val, val], [val, val]])
        out[key] = VariantResult(r.variant, r.netlist, r.index_1, r.index_2, r.vdd, r.temp,
                                 r.ours, r.rel, r.medians, arc=f"{key[-1]}->Y",
                                 state=f"{'B' if key[-1] == 'A' else 'A'}=0")
    return out


def test_nor2_gate_judges_each_plain_arc_and_not_the_extracted_netlist():
    from elasticdelay.correlate import judge, required_labels
    from elasticdelay.correlate.kitcells import KIT_NOR2
    assert required_labels(KIT_NOR2) == ["plain A", "plain B"]
    lim = config.KIT_MEDIAN_PLAIN
    assert judge(_nor2_results(), KIT_NOR2).passed
    # the extracted netlist's medians beyond every bound do not decide the verdict
    assert judge(_nor2_results(extracted=0.9), KIT_NOR2).passed
    # one plain arc just past the limit while the other passes, each arc in turn
    for kw in ({"plain_a": lim * 1.001}, {"plain_b": lim * 1.001}):
        v = judge(_nor2_results(**kw), KIT_NOR2)
        assert not v.passed
        bad = {k for k, _t in v.failing}
        assert bad == {"plain A" if "plain_a" in kw else "plain B"}
    for kw in ({"plain_a": lim * 0.999}, {"plain_b": -lim * 0.999}):
        assert judge(_nor2_results(**kw), KIT_NOR2).passed
    # a plain arc not run fails
    res = _nor2_results()
    del res["plain B"]
    assert not judge(res, KIT_NOR2).passed


def test_nor2_report_says_the_extracted_netlist_is_not_gated(tmp_path):
    from elasticdelay.correlate import judge
    from elasticdelay.correlate.kitcells import KIT_NOR2
    res = _nor2_results()
    md = markdown_summary(res, judge(res, KIT_NOR2), KIT_NOR2)
    assert "sky130_fd_sc_hd__nor2_1" in md
    ext = [ln for ln in md.splitlines() if ln.startswith("| extracted |")]
    assert len(ext) == 8 and all("reported, not gated" in ln for ln in ext)
    plain = [ln for ln in md.splitlines() if ln.startswith("| plain |")]
    assert len(plain) == 8 and all("| pass |" in ln for ln in plain)
    assert any("A->Y (B=0)" in ln for ln in plain) and any("B->Y (A=0)" in ln for ln in plain)
    files = write_report(res, tmp_path, KIT_NOR2)
    names = sorted(p.name for p in tmp_path.iterdir())
    assert names == ["nor2_1_correlation.md", "nor2_1_correlation_errors.csv",
                     "nor2_1_correlation_extracted_A_hist.png", "nor2_1_correlation_extracted_B_hist.png",
                     "nor2_1_correlation_plain_A_hist.png", "nor2_1_correlation_plain_B_hist.png"]
    assert len(files) == 6


def test_nor2_kit_cell_arcs_are_sensitised_by_the_other_input_low():
    from elasticdelay.correlate.kitcells import KIT_CELLS, KIT_NOR2
    info = KIT_CELLS[KIT_NOR2]
    assert [(a.related_pin, a.side_inputs) for a in info.arcs] == [("A", (("B", "vss"),)),
                                                                   ("B", (("A", "vss"),))]
    assert all(a.sense == "negative_unate" for a in info.arcs)


@pytest.mark.ngspice
def test_nor2_plain_netlist_from_the_kit(tmp_path):
    from elasticdelay.correlate.kitcells import KIT_NOR2, KIT_NOR2_PORTS, plain_cell
    cell = plain_cell(get_kit(), KIT_NOR2, tmp_path)
    assert set(cell.ports) == set(KIT_NOR2_PORTS) and len(cell.arcs) == 2
    t = read_kit_tables(get_kit().hd_liberty(), KIT_NOR2, "B")
    assert t.related_pin == "B" and t.sense == "negative_unate"
