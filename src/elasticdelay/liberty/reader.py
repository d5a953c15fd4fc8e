"""Reading a written library back into LibraryTables (for the calculator, the
reference check and the gates).  The file is checked first by the parse-back check
(elasticdelay.liberty.check); a file with any problem raises LibertyCheckError.

Every timing group becomes one ArcTables, in the file's order, with its
timing_sense as written: an arc-state's own sense (with its ``when`` and
``sdf_cond``), and the group with no condition's, non_unate included (MUX2's S,
whose states differ in sense).  Nothing is derived here: the check has held each
sense to its rule before the file is read (unless check=False)."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Group

from ..config import Corner
from .check import (THRESHOLD_ATTRS, UNIT_ATTRS, LibertyCheckError, _s, _slew_swing, _vector,
                    check_liberty, driver_tau)
from .header import _UNIT_SCALE, KitHeader, _unit
from .tables import TABLES, ArcTables, CellTables, DriverWaveform, LibraryTables, PinCap


def _table(g: Group) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    i1 = _vector(g.get("index_1")[0])
    i2 = _vector(g.get("index_2")[0])
    v = np.array([_vector(r) for r in g.get("values")])
    return i1, i2, v


def _driver_with_source(driver, text: str):
    """The driver waveform with the source its comment names (the writer's
    "/* the waveform: ... */"), so that a library read back writes the same text."""
    if driver is None:
        return None
    m = re.search(r"/\* the waveform: (.*?) \*/", text)
    if not m:
        return driver
    from dataclasses import replace
    return replace(driver, source=m.group(1))


def _read_notes(text: str) -> list[str]:
    m = re.match(r"\s*/\*(.*?)\*/", text, re.S)
    if not m:
        return []
    notes = []
    for line in m.group(1).splitlines():
        line = re.sub(r"^\s*\* ?", "", line)
        if line.startswith("note: "):
            notes.append(line[len("note: "):])
    return notes


def read_library(path, header: KitHeader | None = None, corner: Corner | None = None,
                 check: bool = True) -> LibraryTables:
    """Read a written library back into LibraryTables.

    The file is checked first (check_liberty, with `header`/`corner` if given); a file
    with any problem raises LibertyCheckError.  With check=False the tables are read
    as they stand (the fault tests compare such a file's values with simulation; a
    file that does not parse still raises).  The KitHeader returned is rebuilt from
    the file's own header (source: the file's path).
    """
    path = Path(path)
    if check:
        problems = check_liberty(path, header, corner)
        if problems:
            raise LibertyCheckError(path, problems)
    text = path.read_text()
    lib = parse_liberty(text)
    unit_text = {n: _s(lib.get(n)) for n in UNIT_ATTRS if n in lib}
    cl = lib.get("capacitive_load_unit")
    unit_text["capacitive_load_unit"] = (float(cl[0]), _s(cl[1]))
    default = _s(lib.get("default_operating_conditions"))
    oc = lib.get_group("operating_conditions", default)
    vu = _unit(unit_text["voltage_unit"], "voltage_unit")
    vdd = float(oc.get("voltage")) * vu
    temp = float(oc.get("temperature"))
    kh = KitHeader(
        source=str(path),
        time_unit_s=_unit(unit_text["time_unit"], "time_unit"),
        voltage_unit_v=vu,
        cap_unit_f=float(cl[0]) * _UNIT_SCALE[_s(cl[1]).lower()],
        nom_voltage=float(lib.get("nom_voltage")) * vu,
        nom_temperature=float(lib.get("nom_temperature")),
        unit_text=unit_text,
        slew_derate_from_library=float(lib.get("slew_derate_from_library")),
        **{n: float(lib.get(n)) for n in THRESHOLD_ATTRS},
    )
    cells = []
    for cg in lib.get_groups("cell"):
        functions, caps, arcs, maxcap = {}, {}, [], {}
        for pg in cg.get_groups("pin"):
            pin = _s(pg.args[0])
            if _s(pg.get("direction")) == "input":
                # `capacitance` as written (check=False reads a file the check would
                # refuse: its value is kept, not recomputed)
                caps[pin] = PinCap(rise=float(pg.get("rise_capacitance")),
                                   fall=float(pg.get("fall_capacitance")),
                                   written=float(pg.get("capacitance")))
                continue
            functions[pin] = _s(pg.get("function"))
            maxcap[pin] = float(pg.get("max_capacitance"))
            for t in pg.get_groups("timing"):
                tabs = {}
                i1 = i2 = None
                for tname in TABLES:
                    a1, a2, v = _table(t.get_group(tname))
                    if i1 is None:
                        i1, i2 = a1, a2
                    elif not (np.array_equal(a1, i1) and np.array_equal(a2, i2)):
                        raise LibertyCheckError(path, [
                            f"cell {_s(cg.args[0])} pin {pin}: {tname} has other indices than "
                            f"{TABLES[0]}; ArcTables holds one index pair per arc"])
                    tabs[tname] = v
                arcs.append(ArcTables(
                    related_pin=_s(t.get("related_pin")), pin=pin,
                    sense=_s(t.get("timing_sense")), index_1=i1, index_2=i2, tables=tabs,
                    timing_type=_s(t.get("timing_type")),
                    when=_s(t.get("when")) if "when" in t else None,
                    sdf_cond=_s(t.get("sdf_cond")) if "sdf_cond" in t else None))
        pg_pins = tuple(_s(g.args[0]) for g in cg.get_groups("pg_pin"))
        cells.append(CellTables(name=_s(cg.args[0]), functions=functions, input_caps=caps,
                                arcs=arcs, pg_pins=pg_pins, max_capacitance=maxcap))
    return LibraryTables(name=_s(lib.args[0]), corner=Corner(vdd, temp, default.split("_")[0]),
                         header=kh, cells=cells, notes=_read_notes(text),
                         driver=_driver_with_source(_read_driver(lib, kh, path), text))


def _read_driver(lib: Group, kh: KitHeader, path) -> DriverWaveform | None:
    """The driver waveform named by the first input pin, as a DriverWaveform (levels
    and times as written, rail points included: DriverWaveform.without_rails drops
    them), or None when the library declares none."""
    groups = {}
    for g in lib.get_groups("normalized_driver_waveform"):
        groups[_s(g.get("driver_waveform_name"))] = g
    if not groups:
        return None
    names = None
    for cg in lib.get_groups("cell"):
        for pg in cg.get_groups("pin"):
            if _s(pg.get("direction")) == "input" and "driver_waveform_rise" in pg:
                names = (_s(pg.get("driver_waveform_rise")), _s(pg.get("driver_waveform_fall")))
                break
        if names:
            break
    if names is None or names[0] not in groups or names[1] not in groups:
        raise LibertyCheckError(path, ["normalized_driver_waveform groups named by no input pin"])
    th = {n: getattr(kh, n) for n in THRESHOLD_ATTRS}
    taus, slews, levels = {}, None, None
    for edge, name in zip(("rise", "fall"), names):
        g = groups[name]
        s, lv = _vector(g.get("index_1")[0]), _vector(g.get("index_2")[0])
        rows = np.array([_vector(r) for r in g.get("values")])
        if levels is not None and not (np.array_equal(lv, levels) and np.array_equal(s, slews)):
            raise LibertyCheckError(path, [f"normalized_driver_waveform {name}: other indices "
                                           f"than {names[0]}'s; DriverWaveform holds one pair"])
        slews, levels = s, lv
        taus[edge], _ = driver_tau(lv, rows[0], _slew_swing(th, edge))
    base = names[0][: -len("_rise")] if names[0].endswith("_rise") else names[0]
    return DriverWaveform(tuple(float(x) for x in levels), tuple(float(x) for x in taus["rise"]),
                          tuple(float(x) for x in taus["fall"]), tuple(float(x) for x in slews),
                          base)
