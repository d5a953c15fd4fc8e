"""The report's cell-by-cell figures of the independent reference (main_job.worst_by_cell,
report section "## Independent reference"), without ngspice: the worst value of each
cell is the largest share of its limit, on unequal inputs in both orders; a value whose
share is not finite (an edge mismatch) is worst of all; an item is the cell's by its name
(a cell whose name starts another's, INV_X1 and INV_X1_5V0, keeps its own)."""
from __future__ import annotations

import math
from types import SimpleNamespace

import pytest

from elasticdelay.gates import Item, Verdict
from elasticdelay.main_job import worst_by_cell
from elasticdelay.report import write_report

LABEL = "(std) "


def _item(cell, what, error, limit, ok=None):
    ok = error <= limit if ok is None else ok
    return Item(f"{LABEL}{cell} A->Y input rise delay {what} at V=1.2 T=55 slew=0.05 load=0.005",
                1.0, 1.0, error, limit, ok)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_each_cell_is_its_largest_share_of_the_limit(order):
    # the larger error (0.03) has the smaller share (0.03 / 0.1); the smaller error
    # (0.02) the larger share (0.02 / 0.05)
    items = [_item("INV_X1", "cell_rise", 0.03, 0.10), _item("INV_X1", "cell_fall", 0.02, 0.05),
             _item("INV_X1_5V0", "cell_rise", 0.049, 0.05),
             _item("NAND2_X1", "cell_fall", 0.07, 0.05), _item("NAND2_X1", "cell_rise", 0.01, 0.05)]
    v = Verdict("g", False, items[::order])
    w = worst_by_cell(v, LABEL, ["INV_X1", "NAND2_X1", "INV_X1_5V0"], "tt_055C_1v20")
    assert (w["INV_X1"]["values"], w["INV_X1"]["outside"]) == (2, 0)
    assert "cell_fall" in w["INV_X1"]["worst_item"] and w["INV_X1"]["worst_share"] == pytest.approx(0.4)
    assert w["INV_X1"]["worst_item"].startswith("INV_X1 A->Y")
    assert (w["NAND2_X1"]["values"], w["NAND2_X1"]["outside"]) == (2, 1)
    assert w["NAND2_X1"]["worst_error"] == 0.07 and w["NAND2_X1"]["worst_share"] == pytest.approx(1.4)
    assert w["INV_X1_5V0"]["values"] == 1 and w["INV_X1_5V0"]["worst_error"] == 0.049


@pytest.mark.parametrize("order", [1, -1])
def test_an_edge_mismatch_is_worst_of_all(order):
    edge = Item(f"{LABEL}INV_X1 A->Y input rise output edge at V=1.2 T=55", 1.0, 1.0,
                float("inf"), 0.0, False)
    items = [_item("INV_X1", "cell_fall", 0.2, 0.05), edge]
    w = worst_by_cell(Verdict("g", False, items[::order]), LABEL, ["INV_X1"], "c")["INV_X1"]
    assert "output edge" in w["worst_item"] and math.isinf(w["worst_share"])
    assert w["outside"] == 2


def test_a_cell_with_no_value_is_reported_with_none():
    w = worst_by_cell(Verdict("g", True, [_item("INV_X1", "cell_fall", 0.01, 0.05)]), LABEL,
                      ["INV_X1", "MUX2_X1"], "c")
    assert w["MUX2_X1"]["values"] == 0 and math.isnan(w["MUX2_X1"]["worst_share"])


def test_the_report_shows_each_cells_worst(tmp_path):
    items = [_item("MUX2_X1", "cell_rise", 0.021, 0.05), _item("INV_X1", "cell_fall", 0.01, 0.05)]
    rw = {"std": worst_by_cell(Verdict("g", True, items), LABEL, ["INV_X1", "MUX2_X1"],
                               "tt_055C_1v20")}
    state = SimpleNamespace(out=tmp_path, figures={"reference_worst": rw}, verdicts=[],
                            not_run={}, errors={}, exit_code=0)
    text = write_report(state).read_text()
    section = text.split("## Independent reference")[1].split("\n## ")[0]
    rows = [ln for ln in section.splitlines() if ln.startswith("| std ")]
    assert len(rows) == 2
    mux = next(r for r in rows if "| MUX2_X1 |" in r)
    assert "| 0.021 | 0.05 | 0.42 |" in mux and "tt_055C_1v20" in mux


def test_the_report_shows_each_form_beside_the_shipped_one(tmp_path):
    """The unseen section's table of forms: per arc-state, the shipped spline's share of
    the bound and the two reported quadratics', with their values outside, each in its
    own column (the local quadratic's worse figure is not put in the other's)."""
    un = {"seed": 1, "points": 24, "arc_states": 2, "worst": 0.01, "worst_item": "w",
          "worst_limit": 0.05, "worst_ratio": 0.2, "rows": [],
          "per_arc": [{"arc": "INV_X1/std A->Y", "worst": 0.0136, "worst_item": "INV_X1/std A->Y x",
                       "worst_limit": 0.05, "worst_ratio": 0.271, "outside": 0, "values": 96}],
          "forms": {"INV_X1/std A->Y": {"quadratic": {"worst_ratio": 14.6, "worst": 0.73,
                                                      "outside": 80, "values": 96},
                                        "local": {"worst_ratio": 1.52, "worst": 0.0758,
                                                  "outside": 4, "values": 96}}},
          "local_form_worst_item": "INV_X1/std A->Y rise_transition at V=0.9093",
          "local_form_worst": 0.0758, "local_form_worst_ratio": 1.52, "local_form_outside": 4,
          "local_form_values": 96}
    state = SimpleNamespace(out=tmp_path, figures={"unseen": {"std": un}}, verdicts=[],
                            not_run={}, errors={}, exit_code=0)
    text = write_report(state).read_text()
    row = next(ln for ln in text.splitlines() if ln.startswith("| INV_X1/std A->Y | 0.271 |"))
    assert row == "| INV_X1/std A->Y | 0.271 | 14.6 (80 of 96) | 1.52 (4 of 96) |"
    assert "The local quadratic" in text and "1.52 of the bound; 4 of 96 values outside" in text
