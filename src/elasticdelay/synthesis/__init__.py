"""Synthesis: Yosys maps small designs onto a written library (yosys_map.py, map.ys);
the designs are files beside it.  The room's face."""
from ..tools import ToolError, ToolMissingError
from .yosys_map import (ABC_BUFFER, ABC_MIN_CLASSES, ABC_SCRIPT, ABC_SIZING_SCRIPT,
                        YOSYS_EXPECTED_WARNINGS, MapResult, SynthesisError,
                        abc_buffer_library, design_path, function_classes, netlist_cells,
                        yosys_map)

__all__ = ["ToolError", "ToolMissingError", "SynthesisError", "MapResult", "design_path",
           "function_classes", "netlist_cells", "yosys_map", "abc_buffer_library",
           "ABC_SCRIPT", "ABC_SIZING_SCRIPT", "ABC_BUFFER", "ABC_MIN_CLASSES",
           "YOSYS_EXPECTED_WARNINGS"]
