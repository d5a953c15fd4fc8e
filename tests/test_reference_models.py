"""The reference's decks load the FET part of the kit's combined library's process
section (elasticdelay.reference.models): its .param lines and its includes of the
parameter files, models_global and models_fet, read from the kit.  Without ngspice:
the part found in the kit's section tt, in the section's order, every file there; a
section or a library that is not there fails.  With ngspice: an INV X1 point and a
MUX2 X1 S point measured by the reference with that part and with the whole section
(`.lib ... tt`) give the same values."""
from __future__ import annotations

import dataclasses
import re

import pytest

from elasticdelay.reference import ReferenceFailure, Thresholds, measure_cell
from elasticdelay.reference import measure as ref_measure
from elasticdelay.reference.models import model_lines


def test_the_fet_part_of_section_tt(kit):
    text = model_lines(kit.combined_lib, "tt")
    lines = text.splitlines()
    assert lines[0].startswith("* the kit's FET models: section tt of")
    params = [ln for ln in lines if ln.startswith(".param")]
    assert params == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                      ".param process_mc_factor=1", ".param mismatch_factor=1"]
    incs = [ln.split(None, 1)[1] for ln in lines if ln.startswith(".include")]
    names = [re.sub(r".*/", "", x) for x in incs]
    assert names == ["parameters_fet_tt.spice", "parameters_res_nom.spice",
                     "parameters_cap_nom.spice", "models_global.spice", "models_fet.spice"]
    root = str(kit.combined_lib.parent.resolve())
    assert all(x.startswith(root) for x in incs)
    # each device the reference writes is a subcircuit of the FET model file
    fet = open(incs[-1]).read()
    for dev in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8_hvt",
                "nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        assert re.search(rf"^\.subckt\s+sky130_fd_pr__{dev}\s", fet, re.M), dev


def test_a_section_or_library_that_is_not_there_fails(kit, tmp_path):
    with pytest.raises(ReferenceFailure, match="no section 'nokit'"):
        model_lines(kit.combined_lib, "nokit")
    with pytest.raises(ReferenceFailure, match="can't be read"):
        model_lines(tmp_path / "none.lib.spice", "tt")
    # a section without its FET model file; a section naming a file that is not there
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "models_global.spice").write_text("* empty\n")
    lib = tmp_path / "cut.lib.spice"
    lib.write_text(".lib tt\n.param a=1\n.include continuous/models_global.spice\n.endl tt\n")
    with pytest.raises(ReferenceFailure, match="no include of"):
        model_lines(lib, "tt")
    lib.write_text(".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
    with pytest.raises(ReferenceFailure, match="models_fet.spice is not there"):
        model_lines(lib, "tt")


@pytest.mark.ngspice
@pytest.mark.parametrize("cell,pin,state", [("INV_X1", "A", None),
                                            ("MUX2_X1", "S", {"A0": 1, "A1": 0})])
def test_the_fet_part_gives_the_whole_sections_values(cell, pin, state, kit, header, tmp_path,
                                                      monkeypatch):
    th = Thresholds.from_header(header)
    pts = [(1.1, 70.0, 0.08, 0.01)]
    kw = dict(related_pin=pin, state=state, kit=kit, driver="ramp", jobs=1)
    part = measure_cell(cell, pts, th, work=tmp_path / "part", **kw)[0]
    monkeypatch.setattr(ref_measure, "model_lines", lambda lib, section: f".lib {lib} {section}")
    whole = measure_cell(cell, pts, th, work=tmp_path / "whole", **kw)[0]
    a, b = dataclasses.asdict(part), dataclasses.asdict(whole)
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
              "rise_capacitance", "fall_capacitance"):
        print(f"{cell} {k}: FET part {a[k]:.9g}, whole section {b[k]:.9g}")
        assert a[k] == pytest.approx(b[k], rel=1e-7), k
    assert (a["out_edge_for_input_rise"], a["out_edge_for_input_fall"]) == \
           (b["out_edge_for_input_rise"], b["out_edge_for_input_fall"])
