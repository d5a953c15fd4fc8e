"""Yosys maps a small combinational design onto a written Liberty library.

The library is read back and checked first; with at least ABC_MIN_CLASSES function
classes it is mapped by `abc -liberty` with ABC_SIZING_SCRIPT (ABC_SCRIPT's mapping,
then ABC's gate sizing, with a buffer derived from the library's inverter given to
ABC alone: abc_buffer_library), or with sizing=False by ABC_SCRIPT alone; with fewer,
by Yosys's techmap of $_NOT_ onto the library's inverter.  Any warning other than
YOSYS_EXPECTED_WARNINGS, an error, or a mapped netlist holding anything but the
library's cells fails (SynthesisError).
"""
from __future__ import annotations

import os
import re
import shutil
import tempfile
from collections import Counter
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

from ..atomic import atomic_path
from ..liberty.reader import read_library
from ..tools import TIMEOUT_S, ToolError, plain_word, run_tool, tool, workdir


#: ABC messages Yosys passes through that are expected on every combinational run
#: with a Liberty library and a script that does not look for a buffer (the first
#: one also with ABC_SIZING_SCRIPT; the second only when ABC is given no buffer, as
#: with ABC_SCRIPT alone); any other warning fails yosys_map.
YOSYS_EXPECTED_WARNINGS = (
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
    "ABC: Warnings: genlib library reader cannot detect the buffer gate.",
)
#: the ABC mapping script.  With Yosys 0.69 and its ABC, the default script on a
#: written library without a buffer cell stopped ("ERROR: ABC failed with status B"
#: on a three-cell library; "cannot detect the buffer gate" is the warning ABC
#: prints for such a library); this one maps it.  The library holds no area figure
#: (none is measured), and this script maps it without one.
#:
#: Buffers, measured (2026-12-18) on the five-cell synthetic library of
#: tests/test_synthesis.py (INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, no buffer)
#: with src/elasticdelay/synthesis/rca4.v and tests/cases/synthesis_shared_outputs.v:
#: * this script maps both (the adder onto 18 NAND2_X1, 16 INV_X1, 7 NOR2_X1,
#:   4 AOI21_X1); ABC prints "cannot detect the buffer gate" twice (read_scl, map);
#: * a buffer asked for in the script ("...;topo;buffer", "...;map,-a;buffer,-p;topo")
#:   and the default script's mapper ("+strash;&get,-n;&nf;&put") fail: Yosys says
#:   "ERROR: ABC failed with status B"; yosys-abc run directly on the same input.blif
#:   and library ends in a segmentation fault (exit 139);
#: * a buffer cell offered to ABC (a second Liberty holding Y = A, `abc -liberty
#:   lib -liberty buf.lib`): the warning goes and `buffer` runs, but no buffer is
#:   placed in either design, and the outputs Yosys writes as `assign` (an output
#:   that is an input, two outputs of one function) stay `assign`;
#: * a buffer made of two inverters (`insbuf`, then a techmap of $_BUF_ onto two
#:   INV_X1, after abc) maps, and turns each such `assign` into two inverters,
#:   which adds two stages of delay to that output.
#: So no buffer is asked for in the script, and an `assign` is left as Yosys writes
#: it; OpenSTA joins its two nets into one (the driver's load holds both ports'
#: set_load, measured) and the calculator (calc.graph) does the same.
#:
#: Which cells `map` can give, measured 2026-12-18 (the six-cell library of
#: tests/test_synthesis_mux.py: the five above and MUX2_X1; yosys-abc run directly
#: with read_lib on it, print_gates after map): ABC gives every cell of a library
#: with no area the area 1.00, so `map -a` counts cells, and a MUX2_X1 (one cell for
#: Y = S ? A1 : A0) is its choice wherever a multiplexer is: the 4-bit 4:1
#: multiplexer src/elasticdelay/synthesis/mux4.v maps onto 12 MUX2_X1 and nothing
#: else, the adder as above (no multiplexer in it).  No area is needed for that.
#: INV_X4 is never `map`'s choice: ABC links the cells of one function into a class
#: and its mapper's gate library holds one cell per class, the smallest area, ties by
#: name (ABC's Abc_SclLinkCells and Abc_SclDeriveGenlibStr, src/map/scl/sclLibUtil.c):
#: INV_X1.  Only ABC's gate sizing (ABC_SIZING_SCRIPT) picks a cell within a class.
ABC_SCRIPT = "+strash;dch,-f;map,-a;topo"
#: ABC_SCRIPT with ABC's gate sizing after it: the script yosys_map gives ABC
#: (sizing=True, the default).  `upsize` and `dnsize` time the mapped gates on the
#: Liberty tables and resize a gate within its function class where that shortens
#: the critical path; this is what puts INV_X4 into a mapping.  Measured 2026-12-18:
#: * on a library with no buffer cell, ABC's timing (stime, upsize) ends yosys-abc
#:   in a segmentation fault (exit 139; through Yosys, "ABC failed with status B"),
#:   also with a buffer cell that ABC reads as dont_use (read_lib -X); with a buffer
#:   in ABC's library it runs.  So yosys_map gives ABC, as a second -liberty, one
#:   buffer derived from the library's own inverter (abc_buffer_library: no figure
#:   made up; ABC_BUFFER, no cell of the library, and a netlist holding it fails);
#: * six-cell library above: the adder maps onto 18 NAND2_X1, 10 INV_X1, 6 INV_X4,
#:   7 NOR2_X1, 4 AOI21_X1; the multiplexer onto 12 MUX2_X1; the shared-outputs case
#:   as before (its two `assign`s stay); no buffer placed in any;
#: * the committed std / lvt / hvt samples at tt_055C_1v20 (five cells, no MUX2_X1
#:   yet): the adder holds INV_X4 on each (10 / 8 / 4 of them, beside 6 / 8 / 12
#:   INV_X1 and NAND2_X1, NOR2_X1, AOI21_X1), where ABC_SCRIPT gives 16 INV_X1 and
#:   no INV_X4.
ABC_SIZING_SCRIPT = ABC_SCRIPT + ";upsize;dnsize"
#: the buffer offered to ABC beside the library when it sizes (abc_buffer_library)
ABC_BUFFER = "ED_ABC_BUF"
#: ABC's read_lib refuses a library with fewer function classes than this
ABC_MIN_CLASSES = 3



class SynthesisError(ToolError):
    """A Yosys run failed, printed an unexpected warning or error, or mapped onto
    something that is not the library's."""


def design_path(name: str) -> Path:
    """A file beside this module (map.ys, the small designs)."""
    return Path(str(resources.files(__package__).joinpath(name)))


@dataclass(frozen=True)
class MapResult:
    netlist: Path
    cells: dict           # library cell name -> instance count
    route: str            # 'abc' | 'abc+sizing' | 'techmap'
    log: Path
    #: the buffer library offered to ABC when it sized (abc_buffer_library), else None
    buffer_lib: Path | None = None


def _inverters(lib, classes=None) -> list:
    classes = function_classes(lib) if classes is None else classes
    return [n for (k, tt), cells in classes.items() if k == 1 and tt == (True, False)
            for n in cells]


def abc_buffer_library(lib, path, inverter: str | None = None) -> Path:
    """Write, at `path`, a Liberty holding one buffer, ABC_BUFFER (Y = A), for ABC
    alone: ABC's gate sizing (upsize, dnsize) needs a buffer in its library.  Each of
    its figures is derived from the library `lib` (a LibraryTables read back), none
    made up: its pin capacitances are the inverter's, and each table entry, at
    (input transition s, load C), is two look-ups of the inverter's arc with no
    condition in a row (calc.paths.arc_eval), the first into the inverter's own input
    capacitance of the edge it drives, the second at s's output slew into C: delay
    the sum, transition the second's.  `inverter`: the library's inverter whose arc
    is used (default: the one with the smallest input capacitance; ties by name).
    The buffer is no cell of the library; yosys_map refuses a netlist holding it."""
    import numpy as np

    from ..calc.paths import arc_eval, find_arc
    from ..liberty.tables import ArcTables, CellTables, LibraryTables, PinCap
    from ..liberty.writer import write_liberty
    invs = _inverters(lib)
    if not invs:
        raise SynthesisError(f"library {lib.name} has no inverter to derive ABC's buffer from")
    cells = {c.name: c for c in lib.cells}

    def input_cap(name):
        (pc,) = cells[name].input_caps.values()
        return max(pc.rise, pc.fall)

    if inverter is None:
        inverter = min(invs, key=lambda n: (input_cap(n), n))
    if inverter not in invs:
        raise SynthesisError(f"{inverter} is not an inverter of {lib.name} ({invs})")
    cell = cells[inverter]
    (a,) = cell.input_caps
    (y,) = cell.functions
    arc = find_arc(cell, a, y)
    cap = cell.input_caps[a]
    i1, i2 = np.asarray(arc.index_1, float), np.asarray(arc.index_2, float)
    tabs = {t: np.empty((len(i1), len(i2))) for t in ("cell_rise", "cell_fall",
                                                       "rise_transition", "fall_transition")}
    for i, slew in enumerate(i1):
        for j, load in enumerate(i2):
            for e_in in ("rise", "fall"):
                mid = "fall" if e_in == "rise" else "rise"
                _, d1, s1 = arc_eval(arc, e_in, slew, cap.rise if mid == "rise" else cap.fall)
                e2, d2, s2 = arc_eval(arc, mid, s1, load)
                tabs[f"cell_{e2}"][i, j] = d1 + d2
                tabs[f"{e2}_transition"][i, j] = s2
    buf = CellTables(ABC_BUFFER, {"Y": "A"}, {"A": PinCap(cap.rise, cap.fall)},
                     [ArcTables("A", "Y", "positive_unate", i1, i2, tabs)])
    note = (f"{ABC_BUFFER} is no cell of {lib.name}: a buffer given to ABC alone (Yosys's "
            f"abc -liberty), because ABC's gate sizing (upsize, dnsize) needs one in its "
            f"library; every figure is derived from {lib.name}'s {inverter} (its pin "
            f"capacitances, and each table entry two look-ups of its arc in a row, the first "
            f"into its own input capacitance); nothing here is measured, and no mapped "
            f"netlist may hold it (elasticdelay.synthesis.yosys_map refuses one)")
    return write_liberty(LibraryTables("ed_abc_buffer", lib.corner, lib.header, [buf],
                                       notes=[note]), path)


def _truth_table(func: str, inputs: list[str]) -> tuple:
    import itertools

    import sympy
    from liberty.boolean_functions import parse_boolean_function
    expr = parse_boolean_function(func)
    syms = [sympy.Symbol(n) for n in inputs]
    return tuple(bool(expr.subs(dict(zip(syms, combo))))
                 for combo in itertools.product((False, True), repeat=len(inputs)))


def function_classes(lib) -> dict:
    """{(n_inputs, truth table): [cell names]} of a LibraryTables' single-output cells."""
    classes: dict = {}
    for cell in lib.cells:
        inputs = sorted(cell.input_caps)
        for pin, func in cell.functions.items():
            classes.setdefault((len(inputs), _truth_table(func, inputs)), []).append(cell.name)
    return classes


def netlist_cells(text: str, top: str) -> Counter:
    """Instance count per cell type of a `write_verilog -noattr -noexpr` netlist."""
    if not re.search(rf"^module {re.escape(top)}\s*\(", text, re.M):
        raise SynthesisError(f"mapped netlist has no module {top}")
    cells = Counter()
    for ln in text.splitlines():
        s = ln.strip()
        if re.search(r"\d+'[bhdo]", s):
            raise SynthesisError(f"mapped netlist drives a constant (the library has no tie cell): {s!r}")
        if s.startswith(("module ", "input ", "output ", "wire ", "inout ", "reg ", "assign ",
                         ".", ");", "endmodule", "/*", "//")) or not s:
            continue
        m = re.fullmatch(r"(\\?\S+)\s+(\\?\S+)\s*\(", s)
        if not m:
            raise SynthesisError(f"mapped netlist line not understood: {s!r}")
        cells[m.group(1)] += 1
    return cells


def yosys_map(lib_path, verilog, top: str, out_netlist, *, inverter: str | None = None,
              sizing: bool = True, work_dir=None, timeout=TIMEOUT_S) -> MapResult:
    """Map a small combinational design onto a written Liberty library with Yosys.

    The library is read back and checked first (elasticdelay.liberty.check).  With
    at least ABC_MIN_CLASSES function classes it is mapped by `abc -liberty` with
    ABC_SIZING_SCRIPT, the library's own buffer for ABC (abc_buffer_library, from
    its smallest inverter) given as a second -liberty (route 'abc+sizing'), or, with
    sizing=False, with ABC_SCRIPT alone (route 'abc'); ABC's read_lib refuses smaller
    libraries ("Library with only N cell classes cannot be used"), so those are
    mapped by Yosys's techmap of $_NOT_ onto the library's inverter (`inverter`
    names it when there are several; route 'techmap').  Any warning
    other than YOSYS_EXPECTED_WARNINGS, an error, or a mapped netlist holding
    anything but the library's cells fails (SynthesisError); a library that fails its
    parse-back check raises LibertyCheckError.
    """
    yosys = tool("yosys")
    lib_path = Path(lib_path).resolve()
    verilog = Path(verilog).resolve()
    out_netlist = Path(out_netlist).resolve()
    if not verilog.is_file():
        raise SynthesisError(f"yosys_map: missing design {verilog}")
    lib = read_library(lib_path)
    names = {c.name for c in lib.cells}
    classes = function_classes(lib)
    work = workdir(work_dir, "yosys_map_")
    buffer_lib = None
    if len(classes) >= ABC_MIN_CLASSES and sizing:
        route = "abc+sizing"
        buffer_lib = abc_buffer_library(lib, work / "ed_abc_buffer.lib")
        mapping = (f"abc -liberty {plain_word(lib_path, 'library')} -liberty "
                   f"{plain_word(buffer_lib, 'buffer library')} -script {ABC_SIZING_SCRIPT}")
    elif len(classes) >= ABC_MIN_CLASSES:
        route = "abc"
        mapping = f"abc -liberty {plain_word(lib_path, 'library')} -script {ABC_SCRIPT}"
    else:
        route = "techmap"
        invs = _inverters(lib, classes)
        if not invs:
            raise SynthesisError(f"{lib_path}: {len(classes)} function class(es), too few for ABC, "
                           "and no inverter to techmap onto")
        if inverter is None:
            if len(invs) > 1:
                raise SynthesisError(f"{lib_path}: several inverters {invs}; name one (inverter=)")
            inverter = invs[0]
        if inverter not in invs:
            raise SynthesisError(f"{inverter} is not an inverter of {lib_path} ({invs})")
        cell = next(c for c in lib.cells if c.name == inverter)
        (a,) = cell.input_caps
        (y,) = cell.functions
        tm = work / "inv_techmap.v"
        tm.write_text(
            "// elasticdelay: $_NOT_ onto the library's inverter (written by yosys_map)\n"
            "module \\$_NOT_ (A, Y);\n  input A;\n  output Y;\n"
            f"  {inverter} _TECHMAP_REPLACE_ (.{a}(A), .{y}(Y));\nendmodule\n")
        mapping = f"techmap -map {plain_word(tm, 'techmap file')}"
    log = work / "yosys.log"
    # Yosys writes the netlist to a temporary name beside `out_netlist`; it is renamed
    # into place only once every check below passed (elasticdelay.atomic)
    with atomic_path(out_netlist) as tmp_netlist:
        tmp_netlist.unlink()  # so that "yosys wrote no netlist" is seen
        script = Template(design_path("map.ys").read_text()).substitute(
            lib=plain_word(lib_path, "library"), verilog=plain_word(verilog, "design"),
            top=plain_word(top, "top"), mapping=mapping,
            out=plain_word(tmp_netlist, "netlist"))
        ys = work / "map.ys"
        ys.write_text(script)
        # a short private TMPDIR: yosys's abc can hang with a long one, and its Liberty
        # cache in TMPDIR is then not shared with other runs
        tmp = Path(tempfile.mkdtemp(prefix="edy", dir="/tmp"))
        env = dict(os.environ, TMPDIR=str(tmp), TERM="dumb")
        try:
            r = run_tool([yosys, "-l", str(log), "-s", str(ys)], work, env=env, timeout=timeout)
        finally:
            shutil.rmtree(tmp, ignore_errors=True)
        lines = r.stdout.splitlines()
        bad = [ln for ln in lines
               if re.search(r"warning|error", ln, re.I) and ln.strip() not in YOSYS_EXPECTED_WARNINGS
               and not re.match(r"\s*Found and reported 0 problems", ln)]
        if r.returncode != 0 or bad:
            raise SynthesisError(f"yosys failed (exit {r.returncode}; log {log}):\n"
                           + "\n".join(bad or lines[-40:]))
        if not tmp_netlist.is_file():
            raise SynthesisError(f"yosys wrote no netlist {out_netlist}")
        cells = netlist_cells(tmp_netlist.read_text(), top)
        foreign = sorted(set(cells) - names)
        if foreign:
            raise SynthesisError(f"mapped netlist uses cells not in the library: {foreign}")
        if not cells:
            raise SynthesisError("mapped netlist holds no cell")
    return MapResult(netlist=out_netlist, cells=dict(cells), route=route, log=log,
                     buffer_lib=buffer_lib)
