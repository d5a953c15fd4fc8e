"""Yosys maps a small combinational design onto a written Liberty library.

The library is read back and checked first; with at least ABC_MIN_CLASSES function
classes it is mapped by `abc -liberty` with ABC_SCRIPT, else by Yosys's techmap of
$_NOT_ onto the library's inverter.  Any warning other than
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
#: with a Liberty library and a script that does not look for a buffer; any other
#: warning fails yosys_map.
YOSYS_EXPECTED_WARNINGS = (
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
    "ABC: Warnings: genlib library reader cannot detect the buffer gate.",
)
#: the ABC script given to `abc -liberty`.  With Yosys 0.69 and its ABC, the default
#: script on a written library without a buffer cell stopped ("ERROR: ABC failed
#: with status B" on a three-cell library; "cannot detect the buffer gate" is the
#: warning ABC prints for such a library); this one maps it.  The library holds no
#: area figure (none is measured), and this script maps it without one.
#:
#: Buffers, measured (2026-12-18) on the five-cell synthetic library of
#: tests/test_synthesis.py (INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, no buffer)
#: with src/elasticdelay/synthesis/rca4.v and tests/cases/synthesis_shared_outputs.v:
#: * this script maps both (the adder onto 18 NAND2_X1, 16 INV_X1, 7 NOR2_X1,
#:   4 AOI21_X1); ABC prints "cannot detect the buffer gate" twice (read_scl, map);
#: * a buffer asked for in the script ("...;topo;buffer", "...;map,-a;buffer,-p;topo")
#:   and the default script's mapper ("+strash;&get,-n;&nf;&put") fail: Yosys says
#:   "ERROR: ABC failed with status B"; yosys-abc run by hand on the same input.blif
#:   and library ends in a segmentation fault (exit 139);
#: * a buffer cell offered to ABC (a second Liberty holding Y = A, `abc -liberty
#:   lib -liberty buf.lib`): the warning goes and `buffer` runs, but no buffer is
#:   placed in either design, and the outputs Yosys writes as `assign` (an output
#:   that is an input, two outputs of one function) stay `assign`;
#: * a buffer made of two inverters (`insbuf`, then a techmap of $_BUF_ onto two
#:   INV_X1, after abc) maps, and turns each such `assign` into two inverters,
#:   which adds two stages of delay to that output.
#: So no buffer is given: the script stays, the warning stays expected, and an
#: `assign` is left as Yosys writes it; OpenSTA joins its two nets into one (the
#: driver's load holds both ports' set_load, measured) and the calculator
#: (calc.graph) does the same.
ABC_SCRIPT = "+strash;dch,-f;map,-a;topo"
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
    route: str            # 'abc' | 'techmap'
    log: Path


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
              work_dir=None, timeout=TIMEOUT_S) -> MapResult:
    """Map a small combinational design onto a written Liberty library with Yosys.

    The library is read back and checked first (elasticdelay.liberty.check).  With
    at least ABC_MIN_CLASSES function classes it is mapped by `abc -liberty` with
    ABC_SCRIPT; ABC's read_lib refuses smaller libraries ("Library with only N cell
    classes cannot be used"), so those are mapped by Yosys's techmap of $_NOT_ onto
    the library's inverter (`inverter` names it when there are several).  Any warning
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
    if len(classes) >= ABC_MIN_CLASSES:
        route = "abc"
        mapping = f"abc -liberty {plain_word(lib_path, 'library')} -script {ABC_SCRIPT}"
    else:
        route = "techmap"
        invs = [n for (k, tt), cells in classes.items() if k == 1 and tt == (True, False)
                for n in cells]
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
    return MapResult(netlist=out_netlist, cells=dict(cells), route=route, log=log)
