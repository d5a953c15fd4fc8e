"""The input waveform of the benches: the driver shape a bench stretches to each
input transition, and the key of a (supply, temperature) pair.
"""
from __future__ import annotations

from dataclasses import dataclass


#: the levels (fractions of the swing) at which the driver waveform is sampled: every
#: 0.025 from 0.1 to 0.9, and 0.01, 0.02, 0.05, 0.075, 0.925, 0.95, 0.98, 0.99 in the
#: tails (41).  A bench applies the edge as straight segments between them, so a gate
#: whose switching point moves along the edge with the supply sees the slope change
#: at each level: with 17 levels (0.1 apart between 0.2 and 0.8; until 2026-12-19) the
#: lvt NAND2 X1 B->Y fall_transition at slew 1.5 ns into 0.5 fF rose and fell by up to
#: 6% between 1.0 and 1.8 V, where a linear ramp's and this 41-level edge's change
#: monotonically (docs/model.md, "Input waveform": the levels)
DRIVER_LEVELS = (0.01, 0.02, 0.05, 0.075) + tuple(round(0.1 + 0.025 * k, 3) for k in range(33)) + (
    0.925, 0.95, 0.98, 0.99)


@dataclass(frozen=True)
class DriverShape:
    """The normalized shape of the input waveform a bench applies.

    For each input edge, tau[k] is the time at which the waveform crosses
    levels[k] of its swing, in units of its lower-to-upper slew-threshold time and
    counted from its lower-threshold crossing (so the slew thresholds sit at tau 0
    and 1).  The project measures it with ngspice (the `driver` bench: an INV_X1
    driving an INV_X1, driven by one) so that a table's input transition means the
    transition of a real gate's output, not of a linear ramp; the source says where
    it was measured.
    """

    levels: tuple
    rise: tuple
    fall: tuple
    source: str = ""

    def waveform(self, edge: str, t_lo: float, slew_time: float, v_from: float,
                 v_to: float) -> list:
        """[(t, v)] of one edge whose lower slew-threshold crossing is at t_lo and
        whose threshold-to-threshold time is slew_time; the tails are extended
        linearly from the outermost samples to the rails."""
        lv = list(self.levels)
        tau = list(getattr(self, edge))
        t_first = tau[0] - (tau[1] - tau[0]) * lv[0] / (lv[1] - lv[0])
        t_last = tau[-1] + (tau[-1] - tau[-2]) * (1 - lv[-1]) / (lv[-1] - lv[-2])
        pts = [(t_first, 0.0)] + list(zip(tau, lv)) + [(t_last, 1.0)]
        return [(t_lo + x * slew_time, v_from + (v_to - v_from) * y) for x, y in pts]

    def lead(self, edge: str) -> float:
        """Time from the waveform's start to its lower slew-threshold crossing, in
        units of the slew time."""
        tau = getattr(self, edge)
        lv = self.levels
        return -(tau[0] - (tau[1] - tau[0]) * lv[0] / (lv[1] - lv[0]))

    def span(self, edge: str) -> float:
        """Whole rail-to-rail time in units of the slew time."""
        w = self.waveform(edge, 0.0, 1.0, 0.0, 1.0)
        return w[-1][0] - w[0][0]

    def to_json(self) -> dict:
        return {"levels": list(self.levels), "rise": list(self.rise), "fall": list(self.fall),
                "source": self.source}

    @classmethod
    def from_json(cls, d: dict) -> "DriverShape":
        return cls(tuple(d["levels"]), tuple(d["rise"]), tuple(d["fall"]), d.get("source", ""))


def vt_key(vdd: float, temp: float) -> tuple:
    """The key of a (supply, temperature) pair in a dict of driver waveforms."""
    return (round(float(vdd), 9), round(float(temp), 9))
