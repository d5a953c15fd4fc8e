"""The short report of a run: what ran, every gate's verdict, the figures behind them,
and what did not run (with its reason)."""
from __future__ import annotations

import json
from pathlib import Path

#: sections every report has; a report lacking one is incomplete (tests check this)
SECTIONS = ("## Run", "## Gates", "## Unseen points", "## Chain", "## Ring", "## Not run")


def _fmt(x, nd=5) -> str:
    if isinstance(x, float):
        return f"{x:.{nd}g}"
    return str(x)


def write_report(state) -> Path:
    out: Path = state.out
    run = state.figures.get("run", {})
    lines = ["# elasticdelay run report", ""]
    lines += ["## Run", "",
              f"- command: `{run.get('command', '?')}` (corner {run.get('corner', '?')})",
              f"- date: {run.get('date', '?')}; commit: {run.get('commit', '?')}; "
              f"unseen-point seed: {run.get('seed', '?')}; ngspice workers: {run.get('jobs', '?')}",
              ""]
    ch = state.figures.get("characterise")
    if ch:
        lines += [f"- sample: {ch['sample']}; ngspice sessions run this time: "
                  f"{ch['sessions_run']}, points run: {ch['points_run']} (the rest came from the cache)",
                  ""]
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
    un = state.figures.get("unseen")
    lines += ["## Unseen points", ""]
    if un:
        lines += [f"{un['points']} points drawn with seed {un['seed']}; worst relative error "
                  f"{_fmt(un['worst'])} (the bound: 5% or 2 ps, whichever is larger).", ""]
    else:
        lines += ["not run", ""]
    chn = state.figures.get("chain")
    lines += ["## Chain", ""]
    if chn:
        lines += [f"5-stage INV_X1 chain at {chn['corner']}, input slew {chn['slew']} ns, "
                  f"last load {chn['load']} pF; arrivals (ns) from the input's 50% crossing", "",
                  "| input | stage | edge | calculator | OpenSTA | ngspice | calc slew | OpenSTA slew | ngspice slew |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for r in chn["rows"]:
            lines.append(f"| {r['input']} | {r['stage']} | {r['edge']} | {_fmt(r['calc_arrival'], 6)} | "
                         f"{_fmt(r['sta_arrival'], 6)} | {_fmt(r['ngspice_arrival'], 6)} | "
                         f"{_fmt(r['calc_slew'], 6)} | {_fmt(r['sta_slew'], 6)} | {_fmt(r['ngspice_slew'], 6)} |")
        lines.append("")
    else:
        lines += ["not run", ""]
    ring = state.figures.get("ring")
    lines += ["## Ring", ""]
    if ring:
        lines += ["| corner | predicted period (ns) | ngspice period (ns) | error |", "|---|---|---|---|"]
        for r in ring:
            err = r["predicted_ns"] / r["ngspice_ns"] - 1
            lines.append(f"| {r['corner']} | {_fmt(r['predicted_ns'], 6)} | {_fmt(r['ngspice_ns'], 6)} | {err:+.2%} |")
        lines.append("")
    else:
        lines += ["not run", ""]
    corr = state.figures.get("correlation")
    if corr:
        lines += ["## Kit correlation", "", str(corr.get("markdown", "")), ""]
    lines += ["## Not run", ""]
    if state.not_run:
        for name, why in state.not_run:
            lines.append(f"- {name}: {why}")
    else:
        lines.append("- every step ran")
    errs = state.figures.get("errors")
    if errs:
        lines += ["", "## Errors", ""]
        for k, tb in errs.items():
            lines += [f"### {k}", "```", tb.strip()[-3000:], "```"]
    lines.append("")
    path = out / "report.md"
    path.write_text("\n".join(lines))
    (out / "figures.json").write_text(json.dumps(state.figures, indent=1, default=str))
    return path
