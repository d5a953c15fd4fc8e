"""Measurement thresholds of the reference, as fractions of the supply."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Thresholds:
    """Measurement thresholds as fractions of the supply, and the slew derate."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float

    def __post_init__(self):
        for e in ("rise", "fall"):
            lo, hi = self.slew(e)
            if not 0.0 < lo < hi < 1.0:
                raise ValueError(f"slew thresholds ({e}) must satisfy 0 < lower < upper < 1: {lo}, {hi}")
            for k in (f"input_{e}", f"output_{e}"):
                x = getattr(self, k)
                if not 0.0 < x < 1.0:
                    raise ValueError(f"{k} must be a fraction in (0, 1): {x}")
        if not self.slew_derate > 0:
            raise ValueError(f"slew_derate must be positive: {self.slew_derate}")

    @classmethod
    def from_header(cls, h) -> "Thresholds":
        """From a kit Liberty header (elasticdelay.liberty.header.KitHeader): its
        percentages become fractions."""
        return cls(
            input_rise=h.input_threshold_pct_rise / 100.0,
            input_fall=h.input_threshold_pct_fall / 100.0,
            output_rise=h.output_threshold_pct_rise / 100.0,
            output_fall=h.output_threshold_pct_fall / 100.0,
            slew_lower_rise=h.slew_lower_threshold_pct_rise / 100.0,
            slew_upper_rise=h.slew_upper_threshold_pct_rise / 100.0,
            slew_lower_fall=h.slew_lower_threshold_pct_fall / 100.0,
            slew_upper_fall=h.slew_upper_threshold_pct_fall / 100.0,
            slew_derate=float(h.slew_derate_from_library),
        )

    def slew(self, edge: str) -> tuple[float, float]:
        """(lower, upper) slew thresholds of an edge, as fractions of the supply."""
        return getattr(self, f"slew_lower_{edge}"), getattr(self, f"slew_upper_{edge}")

    def swing_slew(self, edge: str) -> tuple[float, float]:
        """The slew thresholds as fractions of the swing counted from the level the
        edge starts at (earlier crossing first): a falling edge's (1 - upper, 1 - lower)."""
        lo, hi = self.slew(edge)
        if edge == "rise":
            return lo, hi
        if edge == "fall":
            return 1.0 - hi, 1.0 - lo
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    def full_ramp(self, slew_index: float, edge: str) -> float:
        """Rail-to-rail time of a linear ramp whose measured slew is `slew_index`."""
        lo, hi = self.slew(edge)
        return slew_index * self.slew_derate / (hi - lo)
