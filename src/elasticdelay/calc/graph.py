"""The calculator on a mapped netlist: a flat gate-level Verilog netlist (Yosys's
`write_verilog -noattr -noexpr`) parsed, its timing graph built on a library's
tables, and arrivals and slews propagated through it as OpenSTA does for an
unconstrained max-delay analysis with no parasitics.

* Parsing (parse_netlist): one module; `input` / `output` / `wire` declarations
  (scalar or `[msb:lsb]`), instances `CELL name ( .PIN(net), ... );` and
  `assign a = b;` between two nets.  An `assign` joins its two nets into one, as
  OpenSTA's Verilog reader does (measured: two output ports joined by an `assign`
  each add their set_load to the driver's load).  Any other statement (an
  expression, a constant, a concatenation, a positional connection, an attribute,
  a second module, an `inout`) raises NetlistError naming its line: no line is
  skipped.
* The graph (build_graph): every net has exactly one driver (an input port or a
  cell output) and its loads (cell inputs and output ports); every cell is the
  library's, with every pin connected; loops are refused.  Each cell input ->
  output arc is timed by EVERY timing group of that pin pair (calc.paths.
  timing_groups): each state (`when`) with its own timing_sense and the group with
  no condition with its own (non_unate for MUX2's S), keeping, per input edge and
  output edge, the largest delay and, per output edge, the largest slew over them.
  A unate group turns an input edge into one output edge; a non_unate group turns
  each input edge into both (calc.paths.out_edges_of).
* Slews (GraphTiming): every input port at the caller's input transition; the slew
  at a cell output, per edge, is the LARGEST over every arc into it (OpenSTA keeps
  the worst slew at a pin); a net passes its driver's slew unchanged to its loads.
  The load of a net for an edge is the sum of its loads' rise_capacitance (rising
  net) or fall_capacitance (falling net) plus the set_load of each output port on
  it.  Each arc's delay and output slew is the bilinear look-up
  (calc.paths.arc_eval, calc.interp.bilinear: linear extrapolation outside the
  table) at the input pin's slew and the output net's load.
* Arrivals (GraphTiming.arrivals): from a set of (input port, edge) starts at time
  0, the LATEST arrival per pin and edge over every incoming arc.  OpenSTA's
  `report_checks -rise_from P` reports arrivals of paths that start with a rising
  edge at P (its filtered search), so a reported path's arrivals are compared with
  the arrivals from that start edge alone (report_rows, path_rows); slews are not
  filtered (OpenSTA's delay calculation does not depend on the report's start).
  Measured on the 4-bit adder (tests/test_synthesis.py) with unequal rise and fall
  input transitions: the latest arrival over every start and both edges missed
  OpenSTA's reported arrivals by up to 0.57 ns, the start edge's alone matched them
  to 6e-7 ns.  After a non_unate arc both edges carry arrivals of that start edge,
  and a report's edge there is the one its path took (check_edges: any pair some
  group gives), compared with that start edge's arrivals.

Which groups, and which arrival and slew at a pin, as OpenSTA does (measured
2026-12-18, OpenSTA 3.1.0 run by elasticdelay.sta.sta_reports: `sta -no_init
-no_splash -exit`, report_checks -rise_from/-fall_from s -rise_to/-fall_to y -format
full -fields {slew cap input_pins} -digits 6; tests/test_calc_non_unate.py builds the
libraries and runs it).  The library: the tests' synthetic cells plus MUX2_X1 whose
S has a positive_unate state ("!A0 & A1"), a negative_unate state ("A0 & !A1", every
table 1.35 times a separate draw, every entry different) and the group with no
condition, non_unate, written by write_liberty as their largest value entry by
entry; the netlist tests/cases/non_unate_select.v (s -> INV_X1 -> u1/S, u1/Y ->
u2/S, u2/Y -> y); input transition 0.07 ns rising, 0.5 ns falling; loads 0.011 /
0.013 pF.
* Groups: OpenSTA's default, sta::cond_default_arcs_enabled = 1 (printed by sta;
  no script of this project sets it), times every group: on a hand-written Liberty
  of the same form (INV_X1 and MUX2_X1, 7 x 7 tables), report_dcalc -from u1/S
  -to u1/Y listed three arc sets, non_unate (S^->Y^, S^->Yv, Sv->Y^, Sv->Yv),
  negative_unate (S^->Yv, Sv->Y^) and positive_unate (S^->Y^, Sv->Yv), and the
  path takes the largest.  The written library's group with no condition edited
  (the check refuses such files; OpenSTA reads them without a word): y's rising
  arrival from a rising s was 0.475068 ns as written, 0.393708 ns with that group at
  half its values (below both states: the states' value, as with the group removed,
  0.393708), 2.213566 ns at three times them (that group's value), 0.475068 ns with
  the states removed.  Timing the group with no condition alone would have given
  0.475068 on the halved library, the states alone 0.393708 on the tripled one.
  In a written library that group is the states' largest value entry by entry, so
  inside a table it is the largest look-up too; outside (linear extrapolation) a
  state's look-up can exceed it, and the calculator keeps the largest there too, by
  the same rule (not measured against OpenSTA outside a table).
* Non_unate arcs: each input edge gives both output edges (the four arcs above).
  From one start edge, u2's S sees both edges of u1's output, and each edge of y
  takes the LATEST over both S edges: OpenSTA's path went through u2/S rising or
  falling, whichever arrived later at y's edge (both happened, by 0.008 to 0.65 ns).
* Slews: the LARGEST over every arc and both input edges into the pin, not the
  slew of the latest path's own arc.  With a skewed inverter before u1's S (its
  falling output 6 times INV's delay and 0.3 times its slew: S falls late and
  sharp), the rising-start paths went through u1/S falling (arrival 0.335271 ns);
  OpenSTA gave u1/Y rising a slew of 0.207510 ns, the S-rising arcs' value, where
  that path's own arcs give 0.142450 ns; the mirrored inverter likewise (0.179599
  against 0.149757).
The calculator follows these rules; on every variant and order above it matched
OpenSTA at every pin of the four reports to 6e-7 ns (tests/test_calc_non_unate.py).

Only a flat netlist is timed; there are no parasitics (a net adds no delay and
passes its slew unchanged), as in OpenSTA with none read.
"""
from __future__ import annotations

import re
from collections import defaultdict, deque
from dataclasses import dataclass
from pathlib import Path

from ..liberty.tables import LibraryTables
from .paths import PathError, arc_eval, find_cell, out_edges_of, timing_groups

EDGES = ("rise", "fall")


class NetlistError(ValueError):
    """A mapped netlist the calculator can't read: a statement not understood, a net
    driven twice or not at all, a cell or pin the library lacks, a loop."""


class GraphError(ValueError):
    """A path, a start or a value the timing graph can't give."""


# ------------------------------------------------------------------ parsing
_ID = r"(?:\\\S+(?=\s|$)|[A-Za-z_][A-Za-z0-9_$]*)"
_REF = re.compile(rf"\s*({_ID})\s*(?:\[\s*(\d+)\s*\])?\s*")
_DECL = re.compile(r"(input|output|wire|inout|reg|tri|supply0|supply1)\s+"
                   r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(.*)", re.S)
_MODULE = re.compile(rf"module\s+({_ID})\s*\((.*)\)\s*", re.S)
_ASSIGN = re.compile(r"assign\s+(.*?)=(.*)", re.S)
_INSTANCE = re.compile(rf"({_ID})\s+({_ID})\s*\((.*)\)\s*", re.S)
_CONN = re.compile(rf"\s*\.({_ID})\s*\((.*)\)\s*", re.S)
_KEYWORDS = {"module", "endmodule", "input", "output", "wire", "inout", "reg", "assign",
             "always", "initial", "parameter", "localparam", "generate", "function", "task",
             "tri", "supply0", "supply1", "specify", "defparam"}


def _name(tok: str) -> str:
    """An identifier as a name: an escaped identifier without its backslash."""
    return tok[1:] if tok.startswith("\\") else tok


def _strip_comments(text: str) -> str:
    """Comments replaced by as many newlines as they span (line numbers kept)."""
    def blank(m):
        return "\n" * m.group().count("\n")
    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    if "/*" in text:
        raise NetlistError("unclosed /* comment")
    return re.sub(r"//[^\n]*", "", text)


_SPACE = re.compile(r"\s*")
_ENDMODULE = re.compile(r"endmodule\b")


def _statements(text: str):
    """(line, statement) in order; `endmodule` is a statement of its own."""
    pos, n = 0, len(text)
    while True:
        pos = _SPACE.match(text, pos).end()
        if pos >= n:
            return
        line = text.count("\n", 0, pos) + 1
        m = _ENDMODULE.match(text, pos)
        if m:
            yield line, "endmodule"
            pos = m.end()
            continue
        end = text.find(";", pos)
        if end < 0:
            raise NetlistError(f"netlist line {line}: statement with no ';': "
                               f"{text[pos:pos + 80].strip()!r}")
        yield line, text[pos:end]
        pos = end + 1


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    conns: tuple          # ((pin, net), ...) in the netlist's order; net is a net's name
    line: int


@dataclass
class Netlist:
    """One flat module: ports as bit names (`a[0]`, `cin`), nets joined by `assign`."""

    top: str
    inputs: tuple         # input port bits, in declaration order
    outputs: tuple        # output port bits, in declaration order
    instances: tuple      # Instance
    net_of: dict          # bit name -> the name of its net (the joined set's first name)

    def net(self, bit: str) -> str:
        try:
            return self.net_of[bit]
        except KeyError:
            raise NetlistError(f"{bit} is not a net of {self.top}") from None


class _Union:
    def __init__(self):
        self.parent: dict = {}

    def add(self, x):
        self.parent.setdefault(x, x)

    def find(self, x):
        while self.parent[x] != x:
            self.parent[x] = self.parent[self.parent[x]]
            x = self.parent[x]
        return x

    def join(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def parse_netlist(text: str, top: str) -> Netlist:
    """Parse a flat `write_verilog -noattr -noexpr` netlist holding module `top`.

    Every statement must be one of those the module docstring lists; anything else
    raises NetlistError naming its line.
    """
    text = _strip_comments(text)
    module = None
    ended = False
    header_ports: list[str] = []
    widths: dict = {}          # declared name -> (lo, hi) or None for a scalar
    kinds: dict = {}           # port name -> 'input' | 'output'
    order = {"input": [], "output": []}
    assigns: list = []
    instances: list = []

    def bits(name):
        w = widths[name]
        return [name] if w is None else [f"{name}[{i}]" for i in range(w[0], w[1] + 1)]

    def ref(s: str, line: int) -> str:
        m = _REF.fullmatch(s)
        if not m:
            raise NetlistError(f"netlist line {line}: {s.strip()!r} is not a net (only a name "
                               "or one bit of a vector; a constant, an expression or a "
                               "concatenation is not handled)")
        name = _name(m.group(1))
        if name not in widths:
            raise NetlistError(f"netlist line {line}: net {name!r} is not declared")
        w = widths[name]
        if m.group(2) is None:
            if w is None:
                return name
            if w[0] == w[1]:
                return f"{name}[{w[0]}]"
            raise NetlistError(f"netlist line {line}: {name!r} is a {w[1] - w[0] + 1}-bit vector "
                               "where one bit is needed")
        i = int(m.group(2))
        if w is None or not w[0] <= i <= w[1]:
            raise NetlistError(f"netlist line {line}: {name}[{i}] is outside its declaration")
        return f"{name}[{i}]"

    for line, st in _statements(text):
        s = st.strip()
        if ended:
            raise NetlistError(f"netlist line {line}: {s[:60]!r} after endmodule (one flat "
                               "module is read)")
        if module is None:
            m = _MODULE.fullmatch(s)
            if not m:
                raise NetlistError(f"netlist line {line}: {s[:60]!r} where `module` is expected")
            module = _name(m.group(1))
            if module != top:
                raise NetlistError(f"netlist line {line}: module {module!r}, expected {top!r}")
            plist = m.group(2).strip()
            for p in (plist.split(",") if plist else []):
                if not re.fullmatch(_ID, p.strip()):
                    raise NetlistError(f"netlist line {line}: port {p.strip()!r} not understood")
                header_ports.append(_name(p.strip()))
            continue
        if s == "endmodule":
            ended = True
            continue
        m = _DECL.fullmatch(s)
        if m:
            kind = m.group(1)
            if kind not in ("input", "output", "wire"):
                raise NetlistError(f"netlist line {line}: {kind!r} declarations are not handled: {s!r}")
            w = None
            if m.group(2) is not None:
                a, b = int(m.group(2)), int(m.group(3))
                w = (min(a, b), max(a, b))
            for tok in m.group(4).split(","):
                tok = tok.strip()
                if not re.fullmatch(_ID, tok):
                    raise NetlistError(f"netlist line {line}: {tok!r} in a declaration not understood: {s!r}")
                name = _name(tok)
                if name in widths and widths[name] != w:
                    raise NetlistError(f"netlist line {line}: {name!r} declared again with another width")
                widths[name] = w
                if kind in ("input", "output"):
                    if name in kinds:
                        raise NetlistError(f"netlist line {line}: port {name!r} declared twice")
                    if name not in header_ports:
                        raise NetlistError(f"netlist line {line}: {kind} {name!r} is not in the module's port list")
                    kinds[name] = kind
                    order[kind].append(name)
            continue
        m = _ASSIGN.fullmatch(s)
        if m:
            assigns.append((ref(m.group(1), line), ref(m.group(2), line), line))
            continue
        m = _INSTANCE.fullmatch(s)
        if m and m.group(1) not in _KEYWORDS:
            body = m.group(3).strip()
            conns = []
            for part in (body.split(",") if body else []):
                c = _CONN.fullmatch(part)
                if not c:
                    raise NetlistError(f"netlist line {line}: connection {part.strip()!r} of "
                                       f"{_name(m.group(2))} not understood (only .PIN(net))")
                pin = _name(c.group(1))
                if not c.group(2).strip():
                    raise NetlistError(f"netlist line {line}: pin {pin} of {_name(m.group(2))} "
                                       "is not connected")
                if pin in dict(conns):
                    raise NetlistError(f"netlist line {line}: pin {pin} of {_name(m.group(2))} "
                                       "connected twice")
                conns.append((pin, ref(c.group(2), line)))
            instances.append(Instance(_name(m.group(2)), _name(m.group(1)), tuple(conns), line))
            continue
        raise NetlistError(f"netlist line {line}: statement not understood: {s[:80]!r}")
    if module is None:
        raise NetlistError(f"netlist holds no module (expected {top!r})")
    if not ended:
        raise NetlistError(f"module {top} has no endmodule")
    missing = [p for p in header_ports if p not in kinds]
    if missing:
        raise NetlistError(f"ports {missing} of {top} are declared neither input nor output")
    names = [i.name for i in instances]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise NetlistError(f"instances named twice: {dup}")
    u = _Union()
    for name in widths:
        for b in bits(name):
            u.add(b)
    for a, b, _ in assigns:
        u.join(a, b)
    # a joined net is named by its first bit in declaration order
    first: dict = {}
    for name in widths:
        for b in bits(name):
            first.setdefault(u.find(b), b)
    net_of = {b: first[u.find(b)] for b in u.parent}
    ins = tuple(b for p in order["input"] for b in bits(p))
    outs = tuple(b for p in order["output"] for b in bits(p))
    inst = tuple(Instance(i.name, i.cell, tuple((p, net_of[n]) for p, n in i.conns), i.line)
                 for i in instances)
    return Netlist(top, ins, outs, inst, net_of)


def read_netlist(path, top: str) -> Netlist:
    return parse_netlist(Path(path).read_text(), top)


# ------------------------------------------------------------------ the graph
@dataclass(frozen=True)
class Arc:
    inst: str
    cell: str
    from_pin: str         # the instance's input pin ("inst/A")
    to_pin: str           # the instance's output pin ("inst/Y")
    groups: tuple         # ArcTables: every timing group of the pin pair (paths.timing_groups)

    @property
    def edge_pairs(self) -> frozenset:
        """(input edge, output edge) pairs some group gives: one output edge per input
        edge for a unate pin pair, both for one with a non_unate group or with states
        of opposite senses (MUX2's S)."""
        return frozenset((ie, oe) for g in self.groups for ie in EDGES
                         for oe in out_edges_of(g.sense, ie))

    @property
    def unate(self) -> bool:
        """One output edge for each input edge (two pairs in all)."""
        return len(self.edge_pairs) == 2


@dataclass
class TimingGraph:
    lib: LibraryTables
    netlist: Netlist
    driver: dict          # net -> driving pin (an input port bit or "inst/PIN")
    loads: dict           # net -> [(pin, cell, library pin)]; cell None for an output port
    net_of_pin: dict      # every pin (port bits, "inst/PIN") -> its net
    order: list           # instance names, topologically sorted
    arcs: dict            # instance -> [Arc]
    outputs: dict         # instance -> its output pins ("inst/Y")


def build_graph(lib: LibraryTables, netlist: Netlist) -> TimingGraph:
    """The timing graph of `netlist` on `lib` (NetlistError for what it can't time)."""
    driver: dict = {}
    loads: dict = defaultdict(list)
    net_of_pin: dict = {}

    def drive(net, pin, what):
        if net in driver:
            raise NetlistError(f"net {net} is driven twice: by {driver[net]} and by {pin} ({what})")
        driver[net] = pin

    for b in netlist.inputs:
        drive(netlist.net(b), b, "input port")
        net_of_pin[b] = netlist.net(b)
    for b in netlist.outputs:
        loads[netlist.net(b)].append((b, None, None))
        net_of_pin[b] = netlist.net(b)
    arcs: dict = {}
    outputs: dict = {}
    for inst in netlist.instances:
        try:
            cell = find_cell(lib, inst.cell)
        except PathError as e:
            raise NetlistError(f"netlist line {inst.line}: instance {inst.name}: {e}") from None
        conns = dict(inst.conns)
        known = set(cell.input_caps) | set(cell.functions)
        extra = sorted(set(conns) - known)
        if extra:
            raise NetlistError(f"netlist line {inst.line}: {inst.cell} has no pin {extra} "
                               f"(instance {inst.name})")
        missing = sorted(known - set(conns))
        if missing:
            raise NetlistError(f"netlist line {inst.line}: pins {missing} of {inst.name} "
                               f"({inst.cell}) are not connected")
        for p, net in inst.conns:
            pin = f"{inst.name}/{p}"
            net_of_pin[pin] = net
            if p in cell.functions:
                drive(net, pin, f"{inst.cell} output")
            else:
                loads[net].append((pin, inst.cell, p))
        ins = [p for p, _ in inst.conns if p in cell.input_caps]
        outs = [p for p, _ in inst.conns if p in cell.functions]
        outputs[inst.name] = [f"{inst.name}/{y}" for y in outs]
        arcs[inst.name] = []
        for y in outs:
            for a in ins:
                if any(x.related_pin == a and x.pin == y for x in cell.arcs):
                    try:
                        groups = timing_groups(cell, a, y)
                    except PathError as e:
                        raise NetlistError(f"netlist line {inst.line}: instance {inst.name}: "
                                           f"{e}") from None
                    arcs[inst.name].append(Arc(inst.name, inst.cell, f"{inst.name}/{a}",
                                               f"{inst.name}/{y}", groups))
    undriven = sorted(n for n, ls in loads.items() if ls and n not in driver)
    if undriven:
        raise NetlistError(f"nets with loads but no driver: {undriven}")
    # instances in topological order (Kahn, ties in netlist order); a remainder is a loop
    owner = {y: i for i, ys in outputs.items() for y in ys}
    succ: dict = defaultdict(list)
    indeg = {i.name: 0 for i in netlist.instances}
    for inst in netlist.instances:
        srcs = {owner[driver[net]] for p, net in inst.conns
                if f"{inst.name}/{p}" not in outputs[inst.name] and driver[net] in owner}
        for src in sorted(srcs):
            succ[src].append(inst.name)
            indeg[inst.name] += 1
    queue = deque(i.name for i in netlist.instances if indeg[i.name] == 0)
    order = []
    while queue:
        n = queue.popleft()
        order.append(n)
        for m in succ[n]:
            indeg[m] -= 1
            if indeg[m] == 0:
                queue.append(m)
    if len(order) != len(indeg):
        raise NetlistError("the netlist has a combinational loop through "
                           f"{sorted(set(indeg) - set(order))}")
    return TimingGraph(lib, netlist, driver, dict(loads), net_of_pin, order, arcs, outputs)


def _pair(v, what: str) -> dict:
    if isinstance(v, (tuple, list)):
        if len(v) != 2:
            raise GraphError(f"{what}: give one value or (rise, fall)")
        return {"rise": float(v[0]), "fall": float(v[1])}
    return {"rise": float(v), "fall": float(v)}


@dataclass
class GraphTiming:
    """Slews, net loads and arc delays of a graph at one input transition and port
    load; the latest arrivals from any set of starts (arrivals())."""

    graph: TimingGraph
    slew: dict            # pin -> {edge: the largest slew over the arcs into it}
    load: dict            # net -> {edge: capacitance}
    delays: dict          # instance -> [(input pin, in edge, output pin, out edge, delay)]

    def arrivals(self, starts=None) -> dict:
        """pin -> {edge: the latest arrival} from `starts`, an iterable of (input
        port bit, edge) at time 0 (default: every input port, both edges).  A pin or
        edge no start reaches is absent."""
        g = self.graph
        if starts is None:
            starts = [(p, e) for p in g.netlist.inputs for e in EDGES]
        arr: dict = {}
        for p, e in starts:
            if p not in g.netlist.inputs or e not in EDGES:
                raise GraphError(f"start ({p!r}, {e!r}) is not an input port and an edge")
            arr.setdefault(p, {})[e] = 0.0

        def spread(drv):
            for pin, _, _ in g.loads.get(g.net_of_pin[drv], []):
                if drv in arr:
                    arr[pin] = dict(arr[drv])

        for p in g.netlist.inputs:
            spread(p)
        for inst in g.order:
            for frm, ie, to, oe, d in self.delays[inst]:
                if ie in arr.get(frm, {}):
                    t = arr[frm][ie] + d
                    cur = arr.setdefault(to, {})
                    if oe not in cur or t > cur[oe]:
                        cur[oe] = t
            for y in g.outputs[inst]:
                spread(y)
        return arr


def time_graph(graph: TimingGraph, input_transition, load) -> GraphTiming:
    """Slews, net loads and arc delays of `graph`: every input port at
    input_transition, every output port loaded with `load` (each one value or
    (rise, fall), in the library's units, as the SDC's set_input_transition and
    set_load)."""
    tin = _pair(input_transition, "input_transition")
    lport = _pair(load, "load")
    load_of: dict = {}
    for net, ls in graph.loads.items():
        c = {"rise": 0.0, "fall": 0.0}
        for pin, cell, lp in ls:
            if cell is None:
                cap = lport
            else:
                pc = find_cell(graph.lib, cell).input_caps[lp]
                cap = {"rise": pc.rise, "fall": pc.fall}
            for e in EDGES:
                c[e] += cap[e]
        load_of[net] = c
    slew: dict = {p: dict(tin) for p in graph.netlist.inputs}

    def spread(drv):
        for pin, _, _ in graph.loads.get(graph.net_of_pin[drv], []):
            slew[pin] = dict(slew[drv])

    for p in graph.netlist.inputs:
        spread(p)
    delays: dict = {}
    for inst in graph.order:
        delays[inst] = []
        for a in graph.arcs[inst]:
            cl = load_of.get(graph.net_of_pin[a.to_pin], {"rise": 0.0, "fall": 0.0})
            for ie in EDGES:
                # every group, each output edge its sense gives: the largest delay per
                # (input edge, output edge), the largest slew per output edge
                worst: dict = {}
                for g in a.groups:
                    for oe in out_edges_of(g.sense, ie):
                        _, d, s = arc_eval(g, ie, slew[a.from_pin][ie], cl[oe], out_edge=oe)
                        if oe not in worst or d > worst[oe]:
                            worst[oe] = d
                        cur = slew.setdefault(a.to_pin, {})
                        if oe not in cur or s > cur[oe]:
                            cur[oe] = s
                for oe in EDGES:
                    if oe in worst:
                        delays[inst].append((a.from_pin, ie, a.to_pin, oe, worst[oe]))
        for y in graph.outputs[inst]:
            if y not in slew:
                raise GraphError(f"{y} has no arc into it: no slew")
            spread(y)
    return GraphTiming(graph, slew, load_of, delays)


def propagate_graph(lib: LibraryTables, netlist: Netlist, input_transition, load,
                    starts=None) -> tuple[GraphTiming, dict]:
    """(timing, arrivals): the graph of `netlist` on `lib` timed at input_transition
    and output `load`, and the latest arrivals from `starts` (default every input
    port, both edges)."""
    t = time_graph(build_graph(lib, netlist), input_transition, load)
    return t, t.arrivals(starts)


# ------------------------------------------------------------------ a path
@dataclass(frozen=True)
class PathRow:
    """The calculator's and OpenSTA's arrival and slew at one pin of a path, one edge."""

    pin: str
    edge: str
    calc_arrival: float
    sta_arrival: float
    calc_slew: float
    sta_slew: float

    @property
    def arrival_error(self) -> float:
        return abs(self.calc_arrival - self.sta_arrival)

    @property
    def slew_error(self) -> float:
        return abs(self.calc_slew - self.sta_slew)


def _arc_between(graph: TimingGraph, prev: str, cur: str):
    """The Arc prev -> cur, None when the two pins are a net's driver and a load of
    it; GraphError when they are neither."""
    for p in (prev, cur):
        if p not in graph.net_of_pin:
            raise GraphError(f"path pin {p!r} is not a pin of {graph.netlist.top}")
    inst = cur.split("/")[0] if "/" in cur else None
    for a in graph.arcs.get(inst, ()):
        if a.from_pin == prev and a.to_pin == cur:
            return a
    if (graph.net_of_pin[prev] == graph.net_of_pin[cur]
            and graph.driver.get(graph.net_of_pin[cur]) == prev):
        return None
    raise GraphError(f"path pins {prev} -> {cur} are neither a net nor an arc")


def path_edges(graph: TimingGraph, pins: list, start_edge: str) -> list:
    """The edge at each pin of a path (pin names, in order) that starts with
    `start_edge` at its first pin: kept along a net, turned by each arc's sense.
    Two consecutive pins that are neither a net's driver and load nor an arc's
    input and output raise GraphError, as does an arc that gives both output edges
    (a non_unate group, or states of opposite senses: MUX2's S), after which the
    edge is not the start's to give: check_edges takes a report's edges instead."""
    for p in pins:
        if p not in graph.net_of_pin:
            raise GraphError(f"path pin {p!r} is not a pin of {graph.netlist.top}")
    edge = start_edge
    out = [edge]
    for prev, cur in zip(pins, pins[1:]):
        a = _arc_between(graph, prev, cur)
        if a is not None:
            nxt = sorted({oe for ie, oe in a.edge_pairs if ie == edge})
            if len(nxt) != 1:
                raise GraphError(f"path pins {prev} -> {cur}: the arc gives both output edges "
                                 f"for input {edge} (senses "
                                 f"{', '.join(g.sense for g in a.groups)}): the edge after it "
                                 "is not the start's to give")
            edge = nxt[0]
        out.append(edge)
    return out


def check_edges(graph: TimingGraph, pins: list, edges: list) -> None:
    """Raise GraphError unless the path's edges (one per pin, e.g. a report's) are ones
    the graph gives, step by step: the same edge along a net; across an arc, an
    (input edge, output edge) pair that one of its groups gives (either output edge
    after a non_unate one)."""
    if len(pins) != len(edges):
        raise GraphError(f"{len(pins)} pins but {len(edges)} edges")
    for p, e in zip(pins, edges):
        if p not in graph.net_of_pin:
            raise GraphError(f"path pin {p!r} is not a pin of {graph.netlist.top}")
        if e not in EDGES:
            raise GraphError(f"pin {p}: edge {e!r} is not rise or fall")
    bad = []
    for (prev, e0), (cur, e1) in zip(zip(pins, edges), zip(pins[1:], edges[1:])):
        a = _arc_between(graph, prev, cur)
        ok = (e0 == e1) if a is None else (e0, e1) in a.edge_pairs
        if not ok:
            what = "a net" if a is None else \
                f"the arc (senses {', '.join(g.sense for g in a.groups)})"
            bad.append(f"{prev} {e0} -> {cur} {e1} through {what}")
    if bad:
        raise GraphError(f"the report's edges differ from the arcs' senses at {bad[:3]}")


def _start_arrivals(timing: GraphTiming, start_edge: str, first: str, from_ports) -> dict:
    ports = list(timing.graph.netlist.inputs if from_ports is None else from_ports)
    if first not in ports:
        raise GraphError(f"the path starts at {first!r}, not at one of {ports}")
    return timing.arrivals([(p, start_edge) for p in ports])


def report_rows(timing: GraphTiming, rows, from_ports=None) -> list[PathRow]:
    """The calculator beside one OpenSTA path report, pin by pin at the report's edge.

    rows: the report's pins in order, each with .pin, .edge, .time and .slew
    (sta.ReportRow; a row whose .ref is None, the input external delay, is left
    out); the path starts at its first pin with that pin's edge, from one of
    from_ports (default every input port), as `report_checks -<edge>_from` reports
    it.  The calculator's arrivals are those from that edge at every one of
    from_ports; the report's edges must be ones the arcs give, step by step
    (check_edges: after a non_unate arc either edge may follow, and the report says
    which).
    """
    rows = [r for r in rows if getattr(r, "ref", "") is not None]
    if not rows:
        raise GraphError("empty path")
    names = [r.pin for r in rows]
    start = rows[0].edge
    check_edges(timing.graph, names, [r.edge for r in rows])
    arr = _start_arrivals(timing, start, names[0], from_ports)
    out = []
    for r in rows:
        if r.edge not in arr.get(r.pin, {}):
            raise GraphError(f"pin {r.pin}: no {r.edge} arrival from {start} starts")
        if r.slew is None:
            raise GraphError(f"pin {r.pin}: the report gives no slew")
        out.append(PathRow(r.pin, r.edge, arr[r.pin][r.edge], r.time,
                           timing.slew[r.pin][r.edge], r.slew))
    return out


def path_rows(timing: GraphTiming, path, from_ports=None) -> list[PathRow]:
    """Both edges at every pin of one path, calculator beside OpenSTA.

    path: the pins in order, each with .pin, .arrival(edge) and .slew(edge)
    (sta.PinArrival: a rise-from and a fall-from report of one path, merged);
    from_ports as report_rows.  At each pin, the edge that the rising start gives
    (path_edges) is compared with the arrivals from rising starts, the other edge
    with those from falling starts.  A path through an arc that gives both output
    edges (MUX2's S) raises GraphError (path_edges): there the two starts may give
    one edge, and each report is compared by itself (report_rows).
    """
    path = list(path)
    if not path:
        raise GraphError("empty path")
    names = [p.pin for p in path]
    by_start = {s: (path_edges(timing.graph, names, s),
                    _start_arrivals(timing, s, names[0], from_ports)) for s in EDGES}
    rows = []
    for k, p in enumerate(path):
        got = {}
        for s in EDGES:
            edges, arr = by_start[s]
            e = edges[k]
            if e in got:
                raise GraphError(f"pin {p.pin}: both starts give the {e} edge")
            if e not in arr.get(p.pin, {}):
                raise GraphError(f"pin {p.pin}: no {e} arrival from {s} starts")
            got[e] = arr[p.pin][e]
        for e in EDGES:
            rows.append(PathRow(p.pin, e, got[e], p.arrival(e), timing.slew[p.pin][e], p.slew(e)))
    return rows
