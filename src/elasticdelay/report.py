"""The short report of a run: what ran, every gate's verdict, the figures behind them,
and what did not run (with its reason)."""
from __future__ import annotations

import json
from pathlib import Path

from .atomic import write_text_atomic

#: the repository this package lies in (a file inside it is named by its path there)
_REPO = Path(__file__).resolve().parents[2]

#: sections every report has; a report lacking one is incomplete (tests check this)
SECTIONS = ("## Run", "## Gates", "## Unseen points", "## Eq. 2", "## Independent reference",
            "## Chain", "## Ring", "## Mapped design", "## Not run")


def shown_path(path) -> str:
    """A file's path as the report names it: its path inside the repository (e.g.
    samples/elasticdelay_lvt_tt_055C_1v20.lib) for a file inside the repository,
    else the path as given."""
    if path is None:
        return "?"
    try:
        return Path(path).resolve().relative_to(_REPO.resolve()).as_posix()
    except (ValueError, OSError, RuntimeError):
        return str(path)


def _fmt(x, nd=5) -> str:
    if isinstance(x, float):
        return f"{x:.{nd}g}"
    return str(x)


def _arc_rows(per_arc: list, tag: str) -> list:
    """Table rows of per-arc figures: the arc-state, its worst value (its name without
    the arc-state's label and `tag`), error, limit, share of the bound, values outside."""
    rows = []
    for r in per_arc:
        what = r["worst_item"] or "-"
        head = f"{r['arc']}{tag}"
        what = what[len(head):].strip() if what.startswith(head) else what
        rows.append([r["arc"], what, _fmt(r["worst"]), _fmt(r["worst_limit"]),
                     _fmt(r["worst_ratio"], 3), f"{r['outside']} of {r['values']}"])
    return rows


def _md_table(heads: list, rows: list) -> list:
    """A markdown table: the head, then one line per row (each a list of cells)."""
    out = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return out + [""]


def write_report(state) -> Path:
    out: Path = state.out
    run = state.figures.get("run", {})
    lines = ["# elasticdelay run report", ""]
    lines += ["## Run", "",
              f"- command: `{run.get('command', '?')}` (corner {run.get('corner', '?')})",
              f"- date: {run.get('date', '?')}; commit: {run.get('commit', '?')}; "
              f"unseen-point seed: {run.get('seed', '?')}; ngspice workers: {run.get('jobs', '?')}",
              f"- result: {run.get('result', '?')}"]
    if run.get("steps"):
        lines += ["- time by step (wall / CPU, user plus system with every finished child "
                  "process; this machine, this run): " + "; ".join(
                      f"{k} {v['wall_s']:.0f} s / {v['cpu_s']:.0f} s" for k, v in run["steps"].items())]
    lines += [""]
    ch = state.figures.get("characterise")
    if ch:
        lib = state.figures.get("liberty") or {}
        for flavour, f in ch.get("flavours", {}).items():
            lines += [f"- {flavour}: cells " + "; ".join(f"{c} ({', '.join(arcs)})"
                                                         for c, arcs in f["cells"].items())
                      + f"; {f.get('arc_states', '?')} arc-states; sample: {f['sample']}"]
            if flavour in lib.get("cells", {}):
                lines += [f"  - written {flavour} library holds: {', '.join(lib['cells'][flavour])}"]
            ppa = f.get("points_per_arc")
            if ppa:
                lines += [f"  - points per arc: {ppa['total']} ({ppa['arc']} arc points, "
                          f"{ppa['pin_cap']} pin-capacitance points, {ppa['driver']} "
                          "driver-waveform points shared by every arc at the same (V, T))"]
        if lib.get("left_out"):
            lines += ["- left out of the written libraries: " + "; ".join(
                f"{c} ({why})" for c, why in lib["left_out"].items())]
        lines += [f"- ngspice sessions run this time: {ch['sessions_run']}, points run: "
                  f"{ch['points_run']} (the rest came from the cache)", ""]
    lines += ["## Gates", "", "| gate | verdict | summary |", "|---|---|---|"]
    for v in state.verdicts:
        summary = v.summary.replace("|", "/").replace("\n", " ")
        lines.append(f"| {v.gate} | {'pass' if v.passed else '**FAIL**'} | {summary[:400]} |")
    lines.append("")
    fails = [v for v in state.verdicts if not v.passed]
    if fails:
        lines += ["Misses:", ""]
        for v in fails:
            lines.append("```")
            lines.append(v.text())
            lines.append("```")
        lines.append("")
    lines += ["## Unseen points", ""]
    figs = state.figures.get("unseen")
    if not figs:
        lines += ["not run", ""]
    for flavour, un in (figs or {}).items():
        lines += [f"{flavour}: {un['points']} points drawn with seed {un['seed']}, each run on "
                  f"every arc-state ({un.get('arc_states', 1)}); worst "
                  f"{un.get('worst_item', '?')}: relative error {_fmt(un['worst'])} against "
                  f"{_fmt(un.get('worst_limit', float('nan')))} allowed there, "
                  f"{_fmt(un.get('worst_ratio', float('nan')), 3)} of the bound (5% or 2 ps, "
                  f"whichever is larger).", ""]
        rows = _arc_rows(un.get("per_arc", []), "")
        if rows:
            lines += _md_table(["arc-state", "worst value", "error", "allowed there",
                                "of the bound", "outside"], rows)
        ed = un.get("edge")
        if ed:
            lines += [f"{flavour}, the sample's edge intervals (the lowest and the highest supply "
                      f"interval crossed with the lowest and the highest temperature interval, "
                      f"each at its centre, crossed with the centre of every slew and load "
                      f"interval of the simulated nodes; {ed['points']} points an arc-state): "
                      f"worst {ed.get('worst_item', '?')}: relative error {_fmt(ed['worst'])} "
                      f"against {_fmt(ed.get('worst_limit', float('nan')))} allowed there, "
                      f"{_fmt(ed.get('worst_ratio', float('nan')), 3)} of the bound; "
                      f"{ed['outside']} of {ed['values']} values outside it.", ""]
            erows = _arc_rows(ed.get("per_arc", []), " (edge intervals)")
            if erows:
                lines += _md_table(["arc-state", "worst value at the edge intervals", "error",
                                    "allowed there", "of the bound", "outside"], erows)
        if un.get("left_out"):
            lines += [f"Left out of the written {flavour} library (each stands on UNMET.md with "
                      "this error): " + "; ".join(f"{c}: {why}" for c, why in un["left_out"].items()), ""]
        if "spec_form_worst" in un:
            lines += [f"The specification's form (one quadratic in (Vdd, T) per node, fitted on the "
                      f"same sample; not shipped, not a gate: UNMET.md) at the same points: worst "
                      f"{un['spec_form_worst_item']}: relative error {_fmt(un['spec_form_worst'])}, "
                      f"{_fmt(un['spec_form_worst_ratio'], 3)} of the bound; "
                      f"{un['spec_form_outside']} of {un['spec_form_values']} values outside it.", ""]
        if "local_form_worst" in un:
            lines += [f"The local quadratic (a quadratic in (Vdd, T) per node over the 3 x 3 sample "
                      f"levels around the corner, fitted on the same sample; not shipped, not a "
                      f"gate: UNMET.md) at the same points: worst {un['local_form_worst_item']}: "
                      f"relative error {_fmt(un['local_form_worst'])}, "
                      f"{_fmt(un['local_form_worst_ratio'], 3)} of the bound; "
                      f"{un['local_form_outside']} of {un['local_form_values']} values outside it.",
                      ""]
        if un.get("forms"):
            shipped = {r["arc"]: r for r in un.get("per_arc", [])}
            rows = []
            for label, f in un["forms"].items():
                cells = [label, _fmt(shipped[label]["worst_ratio"], 3) if label in shipped else "-"]
                for key in ("quadratic", "local"):
                    x = f.get(key)
                    cells.append(f"{_fmt(x['worst_ratio'], 3)} ({x['outside']} of {x['values']})"
                                 if x else "-")
                rows.append(cells)
            lines += ["Each form at the same points, arc-state by arc-state: the worst value's "
                      "share of the bound (values outside it).", ""]
            lines += _md_table(["arc-state", "shipped spline", "the specification's quadratic",
                                "local quadratic"], rows)
    lines += ["## Eq. 2", ""]
    e2 = state.figures.get("eq2")
    why = dict(getattr(state, "sample_left_out", [])).get("eq2")
    if not e2:
        lines += [f"not run on this sample: {why}" if why else "not run", ""]
    for flavour, f in (e2 or {}).items():
        ppa = f["points_per_arc"]
        lines += [f"{flavour}: the paper's eq. 2 exactly (D = P.theta + Q.theta^2, theta = [Vdd (V), "
                  f"T (C), Sin (ns), CL (pF)], lmfit), fitted to {f['eq2_points']} operating points "
                  f"an arc-state drawn with seed {f['eq2_seed']} uniformly over {f['box']}; "
                  f"ngspice points an arc-state: {ppa['arc']} arc, {ppa['pin_cap']} pin-"
                  f"capacitance (its pin's capacitance fitted to the shipped form's pin-"
                  f"capacitance points at the (V, T) sample), and {ppa['driver']} driver points "
                  f"shared by the flavour's arc-states.  Judged at the same {f['points']} unseen points as the shipped form "
                  f"(seed {f['seed_unseen']}); relative error over the four tables; a figure, "
                  f"not a gate.", ""]
        rows = []
        for r in f["per_arc"]:
            e, sh = r["eq2"], r["shipped"]
            rows.append([r["arc"], _fmt(e["worst"], 4), _fmt(e["median"], 4),
                         f"{e['outside']} of {e['values']}", _fmt(sh["worst"], 4),
                         _fmt(sh["median"], 4), f"{sh['outside']} of {sh['values']}"])
        lines += _md_table(["arc-state", "eq. 2 worst", "eq. 2 median", "eq. 2 outside the bound",
                            "shipped worst", "shipped median", "shipped outside"], rows)
    rw = state.figures.get("reference_worst")
    lines += ["## Independent reference", ""]
    if rw:
        lines += ["Each written library's entries against the independent reference (its own "
                  "transistors, decks and driver edge) at the flavour's corner, cell by cell: "
                  "the worst value by its share of the limit.", ""]
        lines += _md_table(
            ["flavour", "corner", "cell", "values", "outside", "worst value", "error", "limit",
             "of the limit"],
            [[flavour, w["corner"], cell, w["values"], w["outside"], w["worst_item"],
              _fmt(w["worst_error"], 4), _fmt(w["worst_limit"], 4), _fmt(w["worst_share"], 3)]
             for flavour, cells in rw.items() for cell, w in cells.items()])
    else:
        lines += ["not run", ""]
    chn = state.figures.get("chain")
    lines += ["## Chain", ""]
    if chn:
        lines += [f"5-stage INV_X1 chain at {chn['corner']}, input slew {chn['slew']} ns, "
                  f"last load {chn['load']} pF; arrivals (ns) from the input's 50% crossing", ""]
        lines += _md_table(
            ["input", "stage", "edge", "calculator", "OpenSTA", "ngspice", "calc slew",
             "OpenSTA slew", "ngspice slew"],
            [[r["input"], r["stage"], r["edge"]]
             + [_fmt(r[k], 6) for k in ("calc_arrival", "sta_arrival", "ngspice_arrival",
                                        "calc_slew", "sta_slew", "ngspice_slew")]
             for r in chn["rows"]])
    else:
        lines += ["not run", ""]
    ring = state.figures.get("ring")
    lines += ["## Ring", ""]
    if ring:
        rows = []
        for flavour, rs in ring.items():
            for r in rs:
                err = r["predicted_ns"] / r["ngspice_ns"] - 1
                rows.append([flavour, r["corner"], _fmt(r["predicted_ns"], 6),
                             _fmt(r["ngspice_ns"], 6), f"{err:+.2%}"])
        lines += _md_table(["flavour", "corner", "predicted period (ns)", "ngspice period (ns)",
                            "error"], rows)
    else:
        lines += ["not run", ""]
    ys = state.figures.get("yosys")
    lines += ["## Mapped design", ""]
    if ys and "flavours" in ys:
        lines += [f"Designs mapped by Yosys and ABC onto each 1.8 V library at {ys.get('corner', '?')} "
                  f"(input transition {ys.get('input_transition', '?')} ns, output load "
                  f"{ys.get('load', '?')} pF) and timed by OpenSTA and the calculator; compared at "
                  "every pin of OpenSTA's worst paths with a rising and a falling start (the "
                  "adder: any input to any output; the multiplexer: from each select input to "
                  "an output ending rising and falling, through MUX2 select pins).", ""]
        summary = []
        for flavour, f in ys["flavours"].items():
            if f.get("error"):
                summary.append([flavour, "-", "**not mapped**: " + str(f["error"])[:200], "-", "-", "-"])
                continue
            for top, d in f.get("designs", {}).items():
                if "error" in d:
                    summary.append([flavour, top, "**not mapped or timed**: " + str(d["error"])[:200],
                                    "-", "-", "-"])
                    continue
                mux = "yes" if d["holds_mux2"] else ("no (" + d["note"] + ")" if d.get("note") else "no")
                summary.append([flavour, top, ", ".join(f"{k} x{v}" for k, v in d["cells"].items())
                                + f" ({d['route']})", mux, len(d["rows"]), _fmt(d["worst_abs_ns"], 3)])
        lines += _md_table(["flavour", "design", "cells (route)", "holds MUX2", "rows compared",
                            "worst abs(calc - OpenSTA) ns"], summary)
        for flavour, f in ys["flavours"].items():
            if f.get("error"):
                continue
            missing = f.get("missing_cells", [])
            lines += [f"- {flavour}: {f.get('which', '?')} ({shown_path(f.get('library'))}); "
                      "it holds "
                      f"{', '.join(f.get('library_cells', []))}; "
                      + (f"in no mapping: {', '.join(missing)}" if missing
                         else "every one of them is in a mapping")
                      + ("" if not ys.get("not_held", {}).get(flavour) else
                         f"; the library lacks {', '.join(ys['not_held'][flavour])} of the 1.8 V "
                         "library, so its mappings can't hold every cell (not failed here)")]
        lines.append("")
        for flavour, f in ys["flavours"].items():
            for top, d in f.get("designs", {}).items():
                if "rows" not in d:
                    continue
                lines += [f"{flavour} {top} ({d['what']}), calculator against OpenSTA (ns):", ""]
                lines += _md_table(
                    ["path", "start", "pin", "edge", "calculator", "OpenSTA", "calc slew",
                     "OpenSTA slew"],
                    [[r.get("path", ""), r.get("start", ""), r["pin"], r["edge"]]
                     + [_fmt(r[k], 6) for k in ("calc_arrival", "sta_arrival", "calc_slew",
                                                "sta_slew")] for r in d["rows"]])
    elif ys:
        lines += [f"4-bit ripple-carry adder mapped by Yosys ({ys['route']}) onto {ys['which']}: "
                  + ", ".join(f"{k} x{v}" for k, v in sorted(ys["cells"].items())) + ".  "
                  "Calculator against OpenSTA at every pin of OpenSTA's worst paths (ns):", ""]
        lines += _md_table(
            ["pin", "edge", "calculator", "OpenSTA", "calc slew", "OpenSTA slew"],
            [[r["pin"], r["edge"]] + [_fmt(r[k], 6) for k in ("calc_arrival", "sta_arrival",
                                                             "calc_slew", "sta_slew")]
             for r in ys["rows"]])
    else:
        lines += ["not run", ""]
    corr = state.figures.get("correlation")
    if corr:
        lines += ["## Kit correlation", "", str(corr.get("markdown", "")), ""]
    lines += ["## Not run", ""]
    left_out = list(getattr(state, "left_out", []))
    if left_out and getattr(state, "gate", None) is None:
        lines += [f"Steps left out with --skip: {', '.join(left_out)}. This run is not a "
                  "full pass, whatever the gates that ran say.", ""]
    elif left_out:
        lines += [f"Only the {state.gate} gate was asked for (with the steps it needs); "
                  f"left out: {', '.join(left_out)}.", ""]
    for name, why in getattr(state, "sample_left_out", []):
        lines.append(f"- {name}: not run on this sample: {why}")
    if state.not_run:
        for name, why in state.not_run:
            lines.append(f"- {name}: {why}")
    elif getattr(state, "sample_left_out", []):
        lines.append("- every other step ran")
    else:
        lines.append("- every step ran")
    errs = state.figures.get("errors")
    if errs:
        lines += ["", "## Errors", ""]
        for k, tb in errs.items():
            lines += [f"### {k}", "```", tb.strip()[-3000:], "```"]
    lines.append("")
    # each file to a temporary name, renamed into place (elasticdelay.atomic): a
    # stopped run leaves the previous report, never half of a new one
    figures = json.dumps(state.figures, indent=1, default=str)
    path = write_text_atomic(out / "report.md", "\n".join(lines))
    write_text_atomic(out / "figures.json", figures)
    return path
