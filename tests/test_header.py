"""Kit header in: the values the decks and the writer take from the kit's tt header."""
import re
from pathlib import Path

import pytest

from elasticdelay.kit import KitError, get_kit
from elasticdelay.liberty.header import HeaderError, header_text, read_header


def _kit_attr(text: str, name: str) -> str:
    """One simple attribute's value as the kit file writes it (a regex on the file's
    text, apart from liberty-parser and read_header)."""
    m = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    assert m, f"the kit's header has no {name}"
    return m.group(1).strip()


def test_header_values_are_the_kit_files(header, kit):
    """The specification asks that thresholds, derate and units be read from the
    sky130_fd_sc_hd tt Liberty header and matched; it gives no values.  What
    read_header returns is compared here with the kit file's own text, read by a
    regex apart from the parser."""
    text = header_text(_kit_text(kit))
    for e in ("rise", "fall"):
        for n in (f"input_threshold_pct_{e}", f"output_threshold_pct_{e}",
                  f"slew_lower_threshold_pct_{e}", f"slew_upper_threshold_pct_{e}"):
            assert getattr(header, n) == float(_kit_attr(text, n)), n
    assert header.slew_derate_from_library == float(_kit_attr(text, "slew_derate_from_library"))
    for n in ("time_unit", "voltage_unit"):
        assert header.unit_text[n] == _kit_attr(text, n), n
    m = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"(\w+)\"\s*\)", text)
    assert m and header.unit_text["capacitive_load_unit"] == (float(m.group(1)), m.group(2))


def test_header_values_are_the_ones_the_tests_work_with(header):
    # the values the kit's tt header holds today (see the test above), which the
    # hand-worked figures of other tests assume (e.g. the 0.6 of a 20-80% slew
    # below): 50/50 delay thresholds, 20/80 slew thresholds, derate 1.0, 1 ns, 1 pF,
    # 1 V, nominal 1.8 V and 25 C.  They are the kit file's, not the specification's.
    for e in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{e}") == 50.0
        assert getattr(header, f"output_threshold_pct_{e}") == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{e}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{e}") == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.time_unit_s == pytest.approx(1e-9, rel=1e-12)
    assert header.cap_unit_f == pytest.approx(1e-12, rel=1e-12)
    assert header.voltage_unit_v == 1.0
    assert header.nom_voltage == 1.8 and header.nom_temperature == 25.0


def test_full_ramp_follows_thresholds_and_derate(header):
    # 20-80% slew of 0.1 ns: the full ramp is 0.1 / 0.6
    assert header.full_ramp(0.1) == pytest.approx(0.1 / 0.6)


def _write(tmp_path, text):
    p = tmp_path / "h.lib"
    p.write_text(text)
    return p


def _kit_text(kit):
    return kit.hd_liberty().read_text()


def test_missing_file_fails(tmp_path):
    with pytest.raises(HeaderError):
        read_header(tmp_path / "none.lib")


def test_header_lacking_a_threshold_fails(tmp_path, kit):
    text = header_text(_kit_text(kit)).replace("slew_upper_threshold_pct_rise", "x_ignored_attr")
    p = _write(tmp_path, text[:-3] + "\ncell (x) { }\n}\n")
    with pytest.raises(HeaderError, match="slew_upper_threshold_pct_rise"):
        read_header(p)


def test_garbled_header_fails(tmp_path, kit):
    text = header_text(_kit_text(kit))
    cut = text[: len(text) // 3] + "\ncell (x) {\n"
    with pytest.raises(HeaderError):
        read_header(_write(tmp_path, cut))


def test_unknown_unit_fails(tmp_path, kit):
    text = header_text(_kit_text(kit)).replace('time_unit : "1ns"', 'time_unit : "1parsec"')
    p = _write(tmp_path, text[:-3] + "\ncell (x) { }\n}\n")
    with pytest.raises(HeaderError, match="unit"):
        read_header(p)


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        get_kit()


def test_the_header_is_named_by_its_place_inside_the_kit(kit, header):
    """The Liberty's comment and the model file name the kit's Liberty as
    $PDK_ROOT/<kit>/..., not by a path of this machine."""
    import os
    assert header.source.startswith("$PDK_ROOT/" + kit.name + "/libs.ref/sky130_fd_sc_hd/lib/")
    assert os.environ["PDK_ROOT"] not in header.source
