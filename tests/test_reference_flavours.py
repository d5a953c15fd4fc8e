"""The independent reference in the lvt and hvt flavours against the product's session
runner, both with a linear ramp, at the point tests/test_reference.py uses for std
(1.25 V, 55 C, 0.15 ns, 0.02 pF), within the same agreement (1%).

The reference writes each flavour's devices and pfet sizes itself (reference.cells);
the product renders its netlists with elasticdelay.cells.FLAVOURS.  Per flavour: INV
X1, a cell with a stack of pfets (NOR2 X1, A: two series pfets) or of nfets (NAND2
X1, B), and MUX2 X1 (three stages; lvt: S in its negative state, hvt: A1, positive
unate).  A check that can't run fails; nothing is skipped.
"""
from __future__ import annotations

import pytest

from conftest import assert_runner_agrees

from elasticdelay.reference import RefPoint, Thresholds, measure_cell

#: the point and the agreement of tests/test_reference.py's std check
REF_POINT = RefPoint(vdd=1.25, temp=55.0, slew=0.15, load=0.02)
REF_AGREE = 0.01

#: (flavour, cell, related pin, state)
FLAVOUR_ARCS = (("lvt", "INV_X1", "A", None), ("lvt", "NOR2_X1", "A", {"B": 0}),
                ("lvt", "MUX2_X1", "S", {"A0": 1, "A1": 0}),
                ("hvt", "INV_X1", "A", None), ("hvt", "NAND2_X1", "B", {"A": 1}),
                ("hvt", "MUX2_X1", "A1", {"A0": 0, "S": 1}))
#: the output edge of an input rise and of an input fall, by the state's sense
EDGES_OF = {"negative_unate": ("fall", "rise"), "positive_unate": ("rise", "fall")}
NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
         "rise_capacitance", "fall_capacitance")


@pytest.fixture(scope="module")
def kit_and_header():
    from elasticdelay.kit import get_kit
    from elasticdelay.liberty.header import read_header
    kit = get_kit()
    return kit, read_header(kit.hd_liberty())


def _runner_values(kit, header, flavour, cell, pin, state, point):
    from elasticdelay.cells import get_cell as product_cell
    from elasticdelay.decks import Point
    from elasticdelay.runner import SessionRunner, make_bench

    runner = SessionRunner(kit)
    pc = product_cell(cell)
    (arc,) = [a for a in pc.arcs if a.related_pin == pin and a.state == (state or {})]
    p = Point(*point)
    (arc_vals,) = runner.run(make_bench("comb_arc", pc, arc, flavour, kit, header), [p])
    (cap_vals,) = runner.run(make_bench("pin_cap", pc, arc, flavour, kit, header), [p])
    return {**arc_vals, **cap_vals}


@pytest.mark.ngspice
@pytest.mark.parametrize("flavour,cell,pin,state", FLAVOUR_ARCS,
                         ids=[f"{f}-{c}-{p}" for f, c, p, _s in FLAVOUR_ARCS])
def test_reference_agrees_with_the_session_runner_in_the_flavour(kit_and_header, capsys,
                                                                 flavour, cell, pin, state):
    kit, h = kit_and_header
    th = Thresholds.from_header(h)
    (ref,) = measure_cell(cell, [REF_POINT], th, related_pin=pin, state=state, kit=kit,
                          flavour=flavour, driver="ramp")
    assert ref.flavour == flavour and ref.driver == "linear ramp"
    from elasticdelay.reference import sense_of
    assert (ref.out_edge_for_input_rise, ref.out_edge_for_input_fall) == \
        EDGES_OF[sense_of(cell, pin, ref.state)]
    got = _runner_values(kit, h, flavour, cell, pin, state, REF_POINT)
    assert set(got) == set(NAMES)
    assert_runner_agrees(f"{flavour} {cell} {pin}", got, ref, NAMES, REF_AGREE, capsys)


@pytest.mark.ngspice
def test_the_flavours_differ_where_their_devices_do(kit_and_header, capsys):
    """The same INV X1 point in the three flavours, by the reference: hvt's pull-up
    (its pfet alone differs from std) is slower than std's and its pull-down within
    a few percent of std's; lvt's pull-down (lvt nfet, same size) is faster than std's.
    A flavour that rendered std's devices would fail here."""
    kit, h = kit_and_header
    th = Thresholds.from_header(h)
    got = {f: measure_cell("INV_X1", [REF_POINT], th, related_pin="A", kit=kit, flavour=f,
                           driver="ramp")[0] for f in ("std", "lvt", "hvt")}
    with capsys.disabled():
        for f, m in got.items():
            print(f"\n  INV_X1 {f} at {REF_POINT.label()}: cell_rise {m.cell_rise:.6g} "
                  f"cell_fall {m.cell_fall:.6g} ns", end="")
        print()
    assert got["hvt"].cell_rise > 1.05 * got["std"].cell_rise
    assert got["hvt"].cell_fall == pytest.approx(got["std"].cell_fall, rel=0.05)
    assert got["lvt"].cell_fall < 0.95 * got["std"].cell_fall
