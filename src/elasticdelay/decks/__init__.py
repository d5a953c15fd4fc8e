"""Deck templates: one ngspice deck template per arc, one for pin capacitance and one
for the driver waveform (run through the session runner), and the chain and ring
templates (rendered by elasticdelay.reference.benches).

The package's rooms:

* ``template``: a template's text and its parts (head, point block, tail);
* ``shapes``: the input waveform of the benches (DriverShape) and its (V, T) key;
* ``bench``: an operating point (Point), a bench (Bench), a retry's knobs (Knobs), and
  the edges each timing sense pairs (EDGES, TABLE_OF_EDGE);
* ``values``: the numbers of one point's deck (point_values: input waveform, window,
  time step, truncation-error tolerance, count limit, thresholds) and the rendered text (render_point,
  render_session).

A session template (comb_arc, pin_cap, driver) holds the circuit (rendered with a
point's values) and, inside its ``.control`` block, a point block between ``*>>> point``
and ``*<<< point`` that a session repeats once per point.  Every value a point uses is
altered inside its block, and every transient stops after a count of time points
(count_limit).  Nothing here runs ngspice.

Every name other modules import from ``elasticdelay.decks`` is re-exported here.
"""
from __future__ import annotations

from .bench import EDGES, TABLE_OF_EDGE, Bench, Knobs, Point
from .shapes import DRIVER_LEVELS, DriverShape, vt_key
from .template import BEGIN, END, split_template, template_text
from .values import (RAMP_VERTICES, STEPS_PER_EST, count_limit, estimate_edge_ns,
                     expected_steps, fmt, point_values, ramp, render_point, render_session,
                     trtol)

__all__ = ["BEGIN", "END", "EDGES", "TABLE_OF_EDGE", "Bench", "Knobs", "Point", "DRIVER_LEVELS",
           "DriverShape", "vt_key", "split_template", "template_text", "RAMP_VERTICES",
           "STEPS_PER_EST", "count_limit", "estimate_edge_ns", "expected_steps", "fmt",
           "point_values", "ramp", "render_point", "render_session", "trtol"]
