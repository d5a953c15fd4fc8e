"""Liberty parse-back: check a written library with liberty-parser, and read it back.

OpenSTA accepts many malformed files without a word (an unknown attribute, a missing
voltage_map, a table missing from an arc), so every library the project writes is
parsed again here, independently of the writer, and each group and attribute the
project needs is checked.  ``check_liberty`` returns the list of problems found
(empty: no problem found); a file that does not parse is a problem, never a pass.
elasticdelay.liberty.reader.read_library reads a file that passes back into
LibraryTables, for the calculator.

The check is strict about the project's own format: an attribute or group the
writer does not write is reported as unknown.

Pins: an input pin's written ``capacitance`` must equal the larger of its written
``rise_capacitance`` and ``fall_capacitance`` (the three numbers as the file holds
them), each above zero; an output pin's ``max_capacitance`` must equal the largest
index_2 (total_output_net_capacitance) entry over every timing group of the pin.

timing_sense: a timing group with no condition must have the function's unateness
in its related pin (non_unate for MUX2's S, which the output follows positively in
some states and negatively in others).  A group with ``when`` (an arc-state) is
held instead to its sense under its condition: the output must follow the related
pin in that sense for every value of the side inputs the condition allows.

Arc-states: a timing group with ``when`` must have an ``sdf_cond`` that is the same
condition; ``when`` names only side inputs and, under the cell's function, sensitises
the arc in its own timing_sense.  The states of one related pin may differ in sense.
A related pin with such groups has exactly one group with no condition, with the
states' indices and, table by table (each table is one output edge), entry by entry
the largest of their values (exactly: the writer writes round-trip numbers); its
timing_sense is non_unate exactly when the states' senses differ, and otherwise
their common sense.

The driver waveform: each normalized_driver_waveform group uses a template of
(input_net_transition, normalized_voltage), has a name, levels strictly increasing
within 0..1, times strictly increasing along each row, and each row's
slew-threshold time (by the library's thresholds of the edge that names it) equal to
its input_net_transition times slew_derate_from_library, every row of the same
shape; every input pin names one group of each edge by driver_waveform_rise /
driver_waveform_fall, and every name resolves.
"""
from __future__ import annotations

import itertools
import math
import re
from pathlib import Path

import numpy as np
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from ..config import Corner
from .header import _UNIT_SCALE, HeaderError, KitHeader, _unit
from .tables import TABLES

# What the library must hold, stated here again rather than imported from the
# writer, so that a slip in the writer's own lists is not mirrored by the check.
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
SUPPLY_PG = ("VPWR", "VPB")
SENSES = ("negative_unate", "positive_unate", "non_unate")
UNIT_ATTRS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
              "leakage_power_unit")
THRESHOLD_ATTRS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)


class LibertyCheckError(ValueError):
    """A library failed its parse-back check; .problems lists why."""

    def __init__(self, path, problems):
        self.problems = list(problems)
        super().__init__(f"{path}: {len(self.problems)} problem(s):\n  " + "\n  ".join(self.problems))


# ------------------------------------------------------------- what may appear
_LIB_ATTRS = set(UNIT_ATTRS) | set(THRESHOLD_ATTRS) | {
    "technology", "delay_model", "capacitive_load_unit", "slew_derate_from_library",
    "nom_process", "nom_voltage", "nom_temperature", "default_operating_conditions",
    "voltage_map",
}
_LIB_GROUPS = {"operating_conditions", "lu_table_template", "normalized_driver_waveform", "cell"}
_OC_ATTRS = {"process", "voltage", "temperature"}
_TEMPLATE_ATTRS = {"variable_1", "variable_2", "index_1", "index_2"}
_CELL_GROUPS = {"pg_pin", "pin"}
_PG_ATTRS = {"voltage_name", "pg_type"}
_IN_PIN_ATTRS = {"direction", "related_power_pin", "related_ground_pin", "capacitance",
                 "rise_capacitance", "fall_capacitance", "driver_waveform_rise",
                 "driver_waveform_fall"}
_OUT_PIN_ATTRS = {"direction", "function", "related_power_pin", "related_ground_pin",
                  "max_capacitance"}
_TIMING_ATTRS = {"related_pin", "timing_sense", "timing_type", "when", "sdf_cond"}
_DRIVER_ATTRS = {"driver_waveform_name", "index_1", "index_2", "values"}
#: the template variables of a timing table and of a driver waveform
_DELAY_VARS = ("input_net_transition", "total_output_net_capacitance")
_DRIVER_VARS = ("input_net_transition", "normalized_voltage")
#: relative tolerance of a driver waveform row's slew-threshold time against its
#: input_net_transition x slew_derate_from_library (written in round-trip numbers, so
#: only the interpolation's rounding is left)
DRIVER_REL_TOL = 1e-9
_TABLE_ATTRS = {"index_1", "index_2", "values"}
#: tables whose values are transitions: finite and > 0
_TRANSITIONS = ("rise_transition", "fall_transition")


def _s(v) -> str | None:
    """A name or quoted string as text; None for anything else."""
    if isinstance(v, EscapedString):
        return v.value
    if isinstance(v, str):
        return v
    return None


def _f(v) -> float | None:
    """A finite number, or None."""
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        return None
    v = float(v)
    return v if math.isfinite(v) else None


def _vector(v) -> np.ndarray:
    """A quoted comma list as a float vector; ValueError on anything else."""
    text = _s(v)
    if text is None:
        raise ValueError(f"not a quoted number list: {v!r}")
    parts = [p.strip() for p in text.replace("\\\n", "").split(",")]
    if not parts or any(p == "" for p in parts):
        raise ValueError(f"empty entry in number list {text!r}")
    out = []
    for p in parts:
        try:
            x = float(p)
        except ValueError:
            raise ValueError(f"not a number: {p!r} in {text!r}") from None
        if not math.isfinite(x):
            raise ValueError(f"non-finite number {p!r} in {text!r}")
        out.append(x)
    return np.array(out)


class _Checker:
    def __init__(self, path: Path):
        self.path = path
        self.problems: list[str] = []

    def bad(self, where: str, msg: str) -> None:
        self.problems.append(f"{where}: {msg}")

    # ------------------------------------------------------------ generic
    def known(self, g: Group, where: str, attrs: set, groups: set = frozenset(),
              multi: set = frozenset()) -> None:
        """Unknown or repeated attributes and unknown groups of g are problems."""
        for d in g.defines:
            self.bad(where, f"unexpected define({d.attribute_name})")
        seen = set()
        for a in g.attributes:
            if a.name not in attrs:
                self.bad(where, f"unknown attribute '{a.name}'")
            elif a.name in seen and a.name not in multi:
                self.bad(where, f"attribute '{a.name}' given more than once")
            seen.add(a.name)
        for sub in g.groups:
            if sub.group_name not in groups:
                self.bad(where, f"unknown group '{sub.group_name}'")

    def attr(self, g: Group, name: str, where: str):
        vals = g.get_attributes(name)
        if not vals:
            self.bad(where, f"lacks {name}")
            return None
        return vals[0]

    def number(self, g: Group, name: str, where: str) -> float | None:
        v = self.attr(g, name, where)
        if v is None:
            return None
        x = _f(v)
        if x is None:
            self.bad(where, f"{name} = {v!r} is not a finite number")
        return x

    def name(self, g: Group, name: str, where: str) -> str | None:
        v = self.attr(g, name, where)
        if v is None:
            return None
        s = _s(v)
        if s is None:
            self.bad(where, f"{name} = {v!r} is not a name")
        return s

    def vector(self, g: Group, name: str, where: str, increasing: bool = False):
        v = self.attr(g, name, where)
        if v is None:
            return None
        if not isinstance(v, list) or len(v) != 1:
            self.bad(where, f"{name} must be one quoted list, got {v!r}")
            return None
        try:
            a = _vector(v[0])
        except ValueError as e:
            self.bad(where, f"{name}: {e}")
            return None
        if increasing and (len(a) < 2 or np.any(np.diff(a) <= 0)):
            self.bad(where, f"{name} is not a strictly increasing list of at least two: {a.tolist()}")
            return None
        return a

    def one_arg(self, g: Group, where: str) -> str | None:
        if len(g.args) != 1 or _s(g.args[0]) is None:
            self.bad(where, f"{g.group_name} needs one name argument, got {g.args!r}")
            return None
        return _s(g.args[0])


def _truth(func: str):
    """sympy expression of func and its free variable names."""
    expr = parse_boolean_function(func)
    return expr, sorted(str(s) for s in expr.free_symbols)


def _unateness(expr, inputs: list[str], pin: str) -> str:
    """negative_unate / positive_unate / non_unate of expr in pin (over all inputs)."""
    import sympy
    syms = {n: sympy.Symbol(n) for n in inputs}
    others = [n for n in inputs if n != pin]
    rises = falls = False
    for combo in itertools.product((False, True), repeat=len(others)):
        env = dict(zip((syms[n] for n in others), combo))
        lo = bool(expr.subs({**env, syms[pin]: False}))
        hi = bool(expr.subs({**env, syms[pin]: True}))
        rises |= (not lo) and hi
        falls |= lo and (not hi)
    if rises and falls:
        return "non_unate"
    if falls:
        return "negative_unate"
    if rises:
        return "positive_unate"
    return "independent"


# ------------------------------------------------------------ arc conditions
_SDF_CMP = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*(==|!=)\s*1?'[bB]([01])")
_SDF_REST = re.compile(r"^(?:\s|[A-Za-z_][A-Za-z0-9_]*|&&|\|\||!|~|\(|\))*$")


def sdf_to_liberty(sdf: str) -> str:
    """An SDF condition (the sdf_cond subset the project writes: comparisons of an input
    with 1'b0 / 1'b1, bare names, !, ~, &&, ||, parentheses) as a Liberty boolean
    expression.  ValueError on anything else."""
    def cmp(m):
        name, op, bit = m.group(1), m.group(2), m.group(3)
        true = (bit == "1") == (op == "==")
        return f" {name} " if true else f" !{name} "
    text = _SDF_CMP.sub(cmp, str(sdf))
    if not text.strip() or not _SDF_REST.match(text) or re.search(r"(?<![&|])[&|](?![&|])", text):
        raise ValueError(f"sdf_cond {sdf!r} is not an SDF condition over input names")
    return text.replace("&&", "&").replace("||", "|").replace("~", "!").strip()


def _eval(expr, env: dict) -> bool:
    import sympy
    return bool(expr.subs({sympy.Symbol(n): v for n, v in env.items()}))


def condition_problems(when: str, sdf_cond, func: str | None, inputs, related_pin: str,
                       sense: str | None) -> list[str]:
    """What is wrong with one arc-state's condition (empty: nothing found).

    `when` must parse and name only input pins other than the related pin; it must hold
    for some values of the side inputs; `sdf_cond` must be the same condition in SDF
    syntax (same truth table); and with the cell's function, every value of the side
    inputs allowed by `when` must make the output follow the related pin in the arc's
    timing_sense (the state sensitises the arc).
    """
    out = []
    inputs = list(inputs)
    try:
        wexpr = parse_boolean_function(str(when))
        wvars = sorted(str(v) for v in wexpr.free_symbols)
    except Exception as e:
        return [f"when {when!r} does not parse: {e}"]
    bad = [v for v in wvars if v not in inputs]
    if bad:
        return [f"when {when!r} names {bad}, not input pins of the cell"]
    if related_pin in wvars:
        return [f"when {when!r} names the related pin {related_pin}"]
    others = [n for n in inputs if n != related_pin]
    envs = [dict(zip(others, combo)) for combo in itertools.product((False, True), repeat=len(others))]
    held = [e for e in envs if _eval(wexpr, e)]
    if not held:
        out.append(f"when {when!r} never holds")
    if sdf_cond is None:
        out.append(f"when {when!r} has no sdf_cond")
    else:
        try:
            sexpr = parse_boolean_function(sdf_to_liberty(sdf_cond))
            svars = sorted(str(v) for v in sexpr.free_symbols)
        except Exception as e:
            out.append(f"sdf_cond {sdf_cond!r} does not parse: {e}")
        else:
            sbad = [v for v in svars if v not in others]
            if sbad:
                out.append(f"sdf_cond {sdf_cond!r} names {sbad}, not side inputs of {related_pin}")
            elif any(_eval(wexpr, e) != _eval(sexpr, e) for e in envs):
                out.append(f"sdf_cond {sdf_cond!r} is not the condition of when {when!r}")
    if func is not None and held and sense is not None:
        try:
            fexpr = parse_boolean_function(str(func))
        except Exception:
            return out  # the function itself is reported where it is checked
        for e in held:
            lo = _eval(fexpr, {**e, related_pin: False})
            hi = _eval(fexpr, {**e, related_pin: True})
            ok = {"negative_unate": lo and not hi, "positive_unate": hi and not lo,
                  "non_unate": lo != hi}.get(sense, False)
            if not ok:
                vals = ", ".join(f"{k}={int(v)}" for k, v in e.items())
                out.append(f"when {when!r} allows {vals}, where the function {func!r} does not "
                           f"follow {related_pin} as {sense}")
                break
    return out


def same_condition(w1: str, w2: str, inputs) -> bool:
    """True when two `when` expressions hold for the same input values."""
    e1, e2 = parse_boolean_function(str(w1)), parse_boolean_function(str(w2))
    inputs = list(inputs)
    return all(_eval(e1, dict(zip(inputs, c))) == _eval(e2, dict(zip(inputs, c)))
               for c in itertools.product((False, True), repeat=len(inputs)))


def parse_file(path) -> tuple[Group | None, list[str]]:
    """(parsed library or None, problems) — a file that doesn't parse is a problem."""
    path = Path(path)
    if not path.exists():
        return None, [f"{path}: missing file"]
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        return None, [f"{path}: can't read: {e}"]
    if not text.strip():
        return None, [f"{path}: empty file"]
    try:
        lib = parse_liberty(text)
    except Exception as e:  # liberty-parser raises several types
        return None, [f"{path}: does not parse: {type(e).__name__}: {e}"]
    if lib.group_name != "library":
        return None, [f"{path}: top group is '{lib.group_name}', not library"]
    return lib, []


def check_liberty(path, header: KitHeader | None = None,
                  corner: Corner | None = None) -> list[str]:
    """Problems found in the written library at `path` (empty list: none found).

    With `header`, units, thresholds and slew derate must equal the kit header's;
    with `corner`, the operating conditions must be that corner.
    """
    path = Path(path)
    lib, problems = parse_file(path)
    if lib is None:
        return problems
    c = _Checker(path)
    _check_library(c, lib, header, corner)
    return c.problems


def _check_library(c: _Checker, lib: Group, header, corner) -> None:
    W = "library"
    c.one_arg(lib, W)
    c.known(lib, W, _LIB_ATTRS, _LIB_GROUPS, multi={"voltage_map"})
    dm = c.name(lib, "delay_model", W)
    if dm is not None and dm != "table_lookup":
        c.bad(W, f"delay_model is {dm!r}, not table_lookup")
    # units
    units = {}
    for name in ("time_unit", "voltage_unit"):
        s = c.name(lib, name, W)
        if s is not None:
            try:
                units[name] = _unit(s, name)
            except HeaderError as e:
                c.bad(W, str(e))
    cl = c.attr(lib, "capacitive_load_unit", W)
    if cl is not None:
        if (not isinstance(cl, list) or len(cl) != 2 or _f(cl[0]) is None
                or _s(cl[1]) is None or _s(cl[1]).lower() not in _UNIT_SCALE):
            c.bad(W, f"capacitive_load_unit {cl!r} is not (number, unit)")
        else:
            units["capacitive_load_unit"] = _f(cl[0]) * _UNIT_SCALE[_s(cl[1]).lower()]
    for name in ("current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        if name in lib:
            c.name(lib, name, W)  # present: must be a name
    # thresholds and derate
    th = {n: c.number(lib, n, W) for n in THRESHOLD_ATTRS}
    for n, v in th.items():
        if v is not None and not 0.0 < v < 100.0:
            c.bad(W, f"{n} = {v} is outside (0, 100)")
    for edge in ("rise", "fall"):
        lo, hi = th[f"slew_lower_threshold_pct_{edge}"], th[f"slew_upper_threshold_pct_{edge}"]
        if lo is not None and hi is not None and not lo < hi:
            c.bad(W, f"slew thresholds of {edge}: lower {lo} is not below upper {hi}")
    derate = c.number(lib, "slew_derate_from_library", W)
    if derate is not None and not derate > 0:
        c.bad(W, f"slew_derate_from_library = {derate} is not > 0")
    if header is not None:
        for n in THRESHOLD_ATTRS + ("slew_derate_from_library",):
            v = derate if n == "slew_derate_from_library" else th[n]
            if v is not None and v != getattr(header, n):
                c.bad(W, f"{n} = {v} differs from the kit header's {getattr(header, n)}")
        for n, want in (("time_unit", header.time_unit_s), ("voltage_unit", header.voltage_unit_v),
                        ("capacitive_load_unit", header.cap_unit_f)):
            if n in units and not math.isclose(units[n], want, rel_tol=1e-12):
                c.bad(W, f"{n} scale {units[n]} differs from the kit header's {want}")
    # operating conditions
    nom = {n: c.number(lib, n, W) for n in ("nom_process", "nom_voltage", "nom_temperature")}
    ocs = {}
    for g in lib.get_groups("operating_conditions"):
        name = c.one_arg(g, "operating_conditions")
        where = f"operating_conditions {name}"
        c.known(g, where, _OC_ATTRS)
        if g.groups:
            c.bad(where, "unexpected subgroup")
        ocs[name] = {n: c.number(g, n, where) for n in sorted(_OC_ATTRS)}
    if not ocs:
        c.bad(W, "lacks operating_conditions")
    default = c.name(lib, "default_operating_conditions", W)
    vdd = None
    if default is not None:
        if default not in ocs:
            c.bad(W, f"default_operating_conditions {default!r} names no operating_conditions group")
        else:
            oc = ocs[default]
            vdd = oc["voltage"]
            for n in ("process", "voltage", "temperature"):
                if oc[n] is not None and nom[f"nom_{n}"] is not None and oc[n] != nom[f"nom_{n}"]:
                    c.bad(W, f"nom_{n} = {nom[f'nom_{n}']} differs from {default}'s {n} = {oc[n]}")
            vu = units.get("voltage_unit")
            if oc["voltage"] is not None and oc["temperature"] is not None and vu:
                proc = default.split("_")[0]
                expect = Corner(oc["voltage"] * vu, oc["temperature"], proc).name
                if expect != default:
                    c.bad(W, f"operating_conditions {default!r} holds {oc['voltage']} V, "
                          f"{oc['temperature']} C: its name should be {expect!r}")
                if corner is not None and (default != corner.name
                                           or not math.isclose(oc["voltage"] * vu, corner.vdd, rel_tol=1e-12)
                                           or oc["temperature"] != corner.temp):
                    c.bad(W, f"corner is {default} ({oc['voltage']} V, {oc['temperature']} C), "
                          f"expected {corner.name} ({corner.vdd} V, {corner.temp} C)")
    # voltage_map
    vmap = {}
    for v in lib.get_attributes("voltage_map"):
        if not isinstance(v, list) or len(v) != 2 or _s(v[0]) is None or _f(v[1]) is None:
            c.bad(W, f"voltage_map {v!r} is not (name, voltage)")
            continue
        if _s(v[0]) in vmap:
            c.bad(W, f"voltage_map {_s(v[0])} given more than once")
        vmap[_s(v[0])] = _f(v[1])
    for pg in PG_TYPES:
        if pg not in vmap:
            c.bad(W, f"lacks voltage_map for {pg}")
        elif vdd is not None:
            want = vdd if pg in SUPPLY_PG else 0.0
            if vmap[pg] != want:
                c.bad(W, f"voltage_map {pg} = {vmap[pg]}, expected {want}")
    # templates
    templates, driver_templates = {}, {}
    for g in lib.get_groups("lu_table_template"):
        name = c.one_arg(g, "lu_table_template")
        where = f"lu_table_template {name}"
        c.known(g, where, _TEMPLATE_ATTRS)
        if g.groups:
            c.bad(where, "unexpected subgroup")
        v1, v2 = c.name(g, "variable_1", where), c.name(g, "variable_2", where)
        if v1 not in (None, "input_net_transition"):
            c.bad(where, "variable_1 is not input_net_transition")
        if v2 not in (None, "total_output_net_capacitance", "normalized_voltage"):
            c.bad(where, "variable_2 is not total_output_net_capacitance")
        if name in templates or name in driver_templates:
            c.bad(where, "defined more than once")
        idx = (c.vector(g, "index_1", where, True), c.vector(g, "index_2", where, True))
        if v2 == "normalized_voltage":
            driver_templates[name] = idx
        else:
            templates[name] = idx
    if not templates:
        c.bad(W, "lacks lu_table_template")
    drivers = _check_driver_groups(c, lib, driver_templates)
    cells = lib.get_groups("cell")
    if not cells:
        c.bad(W, "holds no cell")
    names = set()
    used = {"rise": set(), "fall": set()}
    for cell in cells:
        cname = c.one_arg(cell, "cell")
        if cname in names:
            c.bad(f"cell {cname}", "defined more than once")
        names.add(cname)
        _check_cell(c, cell, cname, vmap, templates, drivers, used)
    for name in drivers:
        if not any(name in u for u in used.values()):
            c.bad(f"normalized_driver_waveform {name}", "is named by no input pin")
    for edge in ("rise", "fall"):
        for name in sorted(used[edge]):
            if name in drivers:
                _check_driver_shape(c, name, edge, drivers[name], th, derate)
    bases = {(n[: -len("_rise")] if n.endswith("_rise") else None) for n in used["rise"]} | \
        {(n[: -len("_fall")] if n.endswith("_fall") else None) for n in used["fall"]}
    if drivers and (len(bases) != 1 or None in bases):
        c.bad(W, f"driver_waveform_rise / driver_waveform_fall name {sorted(used['rise'])} / "
              f"{sorted(used['fall'])}: expected one name with _rise and _fall")


def _check_driver_groups(c: _Checker, lib: Group, driver_templates: dict) -> dict:
    """name -> (slews, levels, times) of each well-formed normalized_driver_waveform."""
    out = {}
    for k, g in enumerate(lib.get_groups("normalized_driver_waveform")):
        where = f"normalized_driver_waveform #{k}"
        tmpl = c.one_arg(g, where)
        c.known(g, where, _DRIVER_ATTRS)
        if g.groups:
            c.bad(where, "unexpected subgroup")
        if tmpl is not None and tmpl not in driver_templates:
            c.bad(where, f"template {tmpl!r} is not a template of (input_net_transition, "
                  "normalized_voltage)")
        name = c.name(g, "driver_waveform_name", where)
        if name is None:
            continue
        where = f"normalized_driver_waveform {name}"
        if name in out:
            c.bad(where, "defined more than once")
        slews = c.vector(g, "index_1", where, True)
        levels = c.vector(g, "index_2", where, True)
        if slews is not None and not np.all(slews > 0):
            c.bad(where, f"index_1 (input_net_transition) holds a value at or below zero: {slews.tolist()}")
            slews = None
        if levels is not None and (levels[0] < 0.0 or levels[-1] > 1.0):
            c.bad(where, f"index_2 (normalized_voltage) is not within 0..1: {levels.tolist()}")
            levels = None
        vals = c.attr(g, "values", where)
        if vals is None or slews is None or levels is None:
            continue
        try:
            rows = np.array([_vector(r) for r in vals]) if isinstance(vals, list) else None
        except ValueError as e:
            c.bad(where, f"values: {e}")
            continue
        if rows is None or rows.shape != (len(slews), len(levels)):
            c.bad(where, f"values shape {None if rows is None else rows.shape} does not match "
                  f"index_1 ({len(slews)}) x index_2 ({len(levels)})")
            continue
        bad = [i for i, r in enumerate(rows) if np.any(np.diff(r) <= 0) or r[0] < 0]
        if bad:
            c.bad(where, f"row {bad[0]} (input_net_transition {slews[bad[0]]}): the times are not "
                  f"at or above zero and strictly increasing with the voltage: {rows[bad[0]].tolist()}")
            continue
        out[name] = (slews, levels, rows)
    return out


def _slew_swing(th: dict, edge: str):
    """(lower, upper) slew thresholds of `edge` as fractions of its swing (counted from
    the level the edge starts at), or None if a threshold is missing."""
    lo, hi = th.get(f"slew_lower_threshold_pct_{edge}"), th.get(f"slew_upper_threshold_pct_{edge}")
    if lo is None or hi is None:
        return None
    lo, hi = lo / 100.0, hi / 100.0
    return (lo, hi) if edge == "rise" else (1.0 - hi, 1.0 - lo)


def driver_tau(levels, times, swing) -> tuple[np.ndarray, float]:
    """(tau, slew-threshold time) of one waveform row: times in units of the time from
    its lower to its upper slew-threshold crossing (`swing`: those thresholds as
    fractions of the swing), counted from the lower crossing."""
    t_lo = float(np.interp(swing[0], levels, times))
    t_hi = float(np.interp(swing[1], levels, times))
    st = t_hi - t_lo
    return (np.asarray(times, float) - t_lo) / st, st


def _check_driver_shape(c: _Checker, name: str, edge: str, data, th: dict, derate) -> None:
    where = f"normalized_driver_waveform {name} (driver_waveform_{edge})"
    slews, levels, rows = data
    swing = _slew_swing(th, edge)
    if swing is None or derate is None:
        return
    tau0 = None
    for s, r in zip(slews, rows):
        tau, st = driver_tau(levels, r, swing)
        want = s * derate
        if not abs(st - want) <= DRIVER_REL_TOL * want:
            c.bad(where, f"the row of input_net_transition {s} takes {st} between the {edge} "
                  f"slew thresholds, not {want} (input_net_transition x slew_derate_from_library)")
            return
        if tau0 is None:
            tau0 = tau
        elif not np.allclose(tau, tau0, rtol=0, atol=DRIVER_REL_TOL):
            c.bad(where, f"the row of input_net_transition {s} has another shape than the first row")
            return


def _check_cell(c: _Checker, cell: Group, cname: str, vmap: dict, templates: dict,
                drivers: dict | None = None, used: dict | None = None) -> None:
    W = f"cell {cname}"
    c.known(cell, W, set(), _CELL_GROUPS)
    pgs = {}
    for g in cell.get_groups("pg_pin"):
        pg = c.one_arg(g, f"{W} pg_pin")
        where = f"{W} pg_pin {pg}"
        c.known(g, where, _PG_ATTRS)
        if g.groups:
            c.bad(where, "unexpected subgroup")
        pgs[pg] = c.name(g, "pg_type", where)
        vn = c.name(g, "voltage_name", where)
        if vn is not None and vn not in vmap:
            c.bad(where, f"voltage_name {vn} has no voltage_map")
    for pg, typ in PG_TYPES.items():
        if pg not in pgs:
            c.bad(W, f"lacks pg_pin {pg}")
        elif pgs[pg] != typ:
            c.bad(W, f"pg_pin {pg} has pg_type {pgs[pg]}, expected {typ}")
    extra = set(pgs) - set(PG_TYPES)
    if extra:
        c.bad(W, f"unexpected pg_pins {sorted(extra)}")
    pins = {}
    for g in cell.get_groups("pin"):
        pname = c.one_arg(g, f"{W} pin")
        if pname in pins:
            c.bad(f"{W} pin {pname}", "defined more than once")
        pins[pname] = g
    inputs = [p for p, g in pins.items() if _s(g.get("direction")) == "input"]
    outputs = [p for p, g in pins.items() if _s(g.get("direction")) == "output"]
    if not inputs:
        c.bad(W, "has no input pin")
    if not outputs:
        c.bad(W, "has no output pin")
    for pname, g in pins.items():
        where = f"{W} pin {pname}"
        d = c.name(g, "direction", where)
        if d not in (None, "input", "output"):
            c.bad(where, f"direction {d!r} is neither input nor output")
            continue
        for rel, typ in (("related_power_pin", "primary_power"), ("related_ground_pin", "primary_ground")):
            r = c.name(g, rel, where)
            if r is not None and pgs.get(r) != typ:
                c.bad(where, f"{rel} {r} is not a {typ} pg_pin")
        if d == "input":
            c.known(g, where, _IN_PIN_ATTRS)
            if g.groups:
                c.bad(where, "unexpected subgroup of an input pin")
            caps = {n: c.number(g, n, where) for n in ("capacitance", "rise_capacitance", "fall_capacitance")}
            for n, v in caps.items():
                if v is not None and not v > 0:
                    c.bad(where, f"{n} = {v} is not > 0")
            # the written capacitance against the written rise and fall values (not a
            # value recomputed from them): it must be the larger of the two, exactly
            if None not in caps.values() and caps["capacitance"] != max(caps["rise_capacitance"], caps["fall_capacitance"]):
                c.bad(where, f"capacitance {caps['capacitance']} is not the larger of rise "
                      f"{caps['rise_capacitance']} and fall {caps['fall_capacitance']}")
            for edge in ("rise", "fall"):
                attr = f"driver_waveform_{edge}"
                if drivers and attr not in g:
                    c.bad(where, f"lacks {attr}, while the library declares driver waveforms")
                elif attr in g:
                    dn = c.name(g, attr, where)
                    if dn is not None and dn not in (drivers or {}):
                        c.bad(where, f"{attr} {dn!r} names no normalized_driver_waveform")
                    elif dn is not None and used is not None:
                        used[edge].add(dn)
        elif d == "output":
            c.known(g, where, _OUT_PIN_ATTRS, {"timing"})
            mc = c.number(g, "max_capacitance", where)
            if mc is not None and not mc > 0:
                c.bad(where, f"max_capacitance = {mc} is not > 0")
            func = c.name(g, "function", where)
            expr = None
            if func is not None:
                try:
                    expr, fvars = _truth(func)
                    unknown = [v for v in fvars if v not in inputs]
                    if unknown:
                        c.bad(where, f"function {func!r} uses {unknown}, not input pins")
                        expr = None
                except Exception as e:
                    c.bad(where, f"function {func!r} does not parse: {e}")
            timings = g.get_groups("timing")
            if not timings:
                c.bad(where, "has no timing group")
            seen = []
            for k, t in enumerate(timings):
                seen.append(_check_timing(c, t, f"{where} timing #{k}", inputs, expr, templates))
            _check_states(c, where, seen, inputs, func if expr is not None else None)
            _check_max_capacitance(c, where, mc, seen)


def _check_max_capacitance(c: _Checker, where: str, mc, seen: list) -> None:
    """max_capacitance of one output pin must be the largest index_2
    (total_output_net_capacitance) entry over every table of every timing group of
    the pin, exactly (the writer writes round-trip numbers)."""
    tops = [float(np.max(i2)) for g in seen for _i1, i2, _v in g["tables"].values()]
    if mc is None or not tops:
        return  # a missing max_capacitance or unreadable tables are reported elsewhere
    if mc != max(tops):
        c.bad(where, f"max_capacitance {mc} is not the largest total_output_net_capacitance "
              f"index over the pin's timing groups, {max(tops)}")


def _check_states(c: _Checker, where: str, seen: list, inputs, func) -> None:
    """The timing groups of one output pin, by related pin: one group with no
    condition; with states, each a condition that sensitises the arc in the state's
    own timing_sense, all distinct, and the group with no condition their largest
    value entry by entry, table by table, with timing_sense non_unate when the
    states' senses differ and their common sense when they agree.  (That group's
    sense against the function is checked with the group, _check_timing.)"""
    by_pin: dict = {}
    for g in seen:
        if g["related_pin"] is not None:
            by_pin.setdefault(g["related_pin"], []).append(g)
    for rp, groups in by_pin.items():
        w = f"{where} related_pin {rp}"
        states = [g for g in groups if g["when"] is not None]
        plain = [g for g in groups if g["when"] is None]
        if not states:
            if len(plain) > 1:
                c.bad(w, f"a second timing group for related_pin {rp}")
            continue
        if len(plain) != 1:
            c.bad(w, f"{len(plain)} timing groups with no condition beside {len(states)} "
                  "states; expected exactly one")
        for k, g in enumerate(states):
            for p in condition_problems(g["when"], g["sdf_cond"], func, inputs, rp, g["sense"]):
                c.bad(w, p)
            for h in states[:k]:
                try:
                    if same_condition(g["when"], h["when"], inputs):
                        c.bad(w, f"states when {h['when']!r} and when {g['when']!r} are the same condition")
                except Exception:
                    pass  # a when that does not parse is reported above
        if len(plain) != 1:
            continue
        u = plain[0]
        senses = [g["sense"] for g in states]
        if u["sense"] is not None and None not in senses:  # a missing sense is reported
            want = senses[0] if len(set(senses)) == 1 else "non_unate"
            if u["sense"] != want:
                why = ("the states' timing_sense differ" if len(set(senses)) > 1
                       else f"every state is {senses[0]}")
                c.bad(w, f"the group with no condition has timing_sense {u['sense']}, not "
                      f"{want}: {why} ({', '.join(senses)})")
        for t in TABLES:
            tabs = [g["tables"].get(t) for g in states]
            if u["tables"].get(t) is None or any(x is None for x in tabs):
                continue
            ui1, ui2, uv = u["tables"][t]
            if any(not (np.array_equal(i1, ui1) and np.array_equal(i2, ui2)) for i1, i2, _ in tabs):
                c.bad(w, f"{t}: the states' indices differ from the group with no condition")
                continue
            worst = np.maximum.reduce([v for _, _, v in tabs])
            diff = np.argwhere(uv != worst)
            if len(diff):
                i, j = (int(x) for x in diff[0])
                c.bad(w, f"{t}[{i}][{j}] of the group with no condition is {uv[i, j]}, not the "
                      f"largest over the states, {worst[i, j]}")


def _check_timing(c: _Checker, t: Group, where: str, inputs, expr, templates) -> dict:
    """Check one timing group; return what _check_states needs of it."""
    info = {"related_pin": None, "when": None, "sdf_cond": None, "sense": None, "tables": {}}
    if t.args:
        c.bad(where, f"unexpected timing arguments {t.args!r}")
    c.known(t, where, _TIMING_ATTRS, set(TABLES))
    rp = c.name(t, "related_pin", where)
    if rp is not None:
        where = f"{where} (related_pin {rp})"
        if rp not in inputs:
            c.bad(where, f"related_pin {rp} is not an input pin")
        else:
            info["related_pin"] = rp
    if "when" in t:
        info["when"] = c.name(t, "when", where)
        info["sdf_cond"] = c.name(t, "sdf_cond", where) if "sdf_cond" in t else None
        if info["when"] is not None:
            where = f"{where} (when {info['when']})"
    elif "sdf_cond" in t:
        c.bad(where, "sdf_cond without when")
    sense = c.name(t, "timing_sense", where)
    if sense is not None and sense not in SENSES:
        c.bad(where, f"timing_sense {sense!r} not in {SENSES}")
    elif sense is not None and expr is not None and rp in inputs and "when" not in t:
        # a group with no condition: the function's unateness in the related pin.  A
        # group with `when` is checked in its state (condition_problems, _check_states).
        want = _unateness(expr, inputs, rp)
        if want != sense:
            c.bad(where, f"timing_sense {sense} contradicts the function, which is {want} in {rp}")
    info["sense"] = sense
    tt = c.name(t, "timing_type", where)
    if tt is not None and tt != "combinational":
        c.bad(where, f"timing_type {tt!r} is not combinational")
    for tname in TABLES:
        gs = t.get_groups(tname)
        if len(gs) != 1:
            c.bad(where, f"has {len(gs)} {tname} tables, expected 1")
            continue
        g = gs[0]
        tw = f"{where} {tname}"
        tmpl = c.one_arg(g, tw)
        c.known(g, tw, _TABLE_ATTRS)
        if g.groups:
            c.bad(tw, "unexpected subgroup")
        if tmpl is not None and tmpl not in templates:
            c.bad(tw, f"template {tmpl!r} is not defined")
        i1 = c.vector(g, "index_1", tw, True)
        i2 = c.vector(g, "index_2", tw, True)
        if tmpl in templates and i1 is not None and i2 is not None:
            ti1, ti2 = templates[tmpl]
            if ti1 is not None and len(ti1) != len(i1) or ti2 is not None and len(ti2) != len(i2):
                c.bad(tw, f"index sizes ({len(i1)}, {len(i2)}) differ from template {tmpl}'s")
        vals = c.attr(g, "values", tw)
        if vals is None:
            continue
        if not isinstance(vals, list) or not vals:
            c.bad(tw, f"values {vals!r} is not a list of rows")
            continue
        rows = []
        for r in vals:
            try:
                rows.append(_vector(r))
            except ValueError as e:
                c.bad(tw, f"values: {e}")
                rows = None
                break
        if rows is None or i1 is None or i2 is None:
            continue
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            c.bad(tw, f"values shape {[len(r) for r in rows]} does not match index_1 ({len(i1)}) "
                  f"x index_2 ({len(i2)})")
            continue
        if tname in _TRANSITIONS and np.any(np.array(rows) <= 0):
            c.bad(tw, "a transition value is not > 0")
        info["tables"][tname] = (i1, i2, np.array(rows))
    return info
