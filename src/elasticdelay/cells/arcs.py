"""A combinational timing arc and the side-input state it is characterised in."""
from __future__ import annotations

from dataclasses import dataclass

#: the levels a side input may be held at, and the logic value each stands for
SIDE_LEVELS = {"vdd": 1, "vss": 0}


@dataclass(frozen=True)
class Arc:
    """A combinational timing arc related_pin -> pin, with the other inputs held.

    side_inputs is ((pin, "vdd"|"vss"), ...): every other input of the cell that the
    arc's bench ties to a rail, in the cell's input order.  A cell whose arc from one
    pin is sensitised by several states of the other inputs has one Arc per state;
    they share `name` ("A->Y") and differ in `state_name` and `when`.
    """

    related_pin: str
    pin: str
    sense: str  # negative_unate | positive_unate
    side_inputs: tuple = ()  # ((pin, "vdd"|"vss"), ...) held for this arc

    def __post_init__(self):
        pins = [q for q, _lv in self.side_inputs]
        for q, lv in self.side_inputs:
            if lv not in SIDE_LEVELS:
                raise ValueError(f"arc {self.related_pin}->{self.pin}: side input {q} "
                                 f"held at {lv!r}; expected one of {sorted(SIDE_LEVELS)}")
            if q in (self.related_pin, self.pin):
                raise ValueError(f"arc {self.related_pin}->{self.pin}: side input {q} is "
                                 f"the arc's own pin")
        if len(set(pins)) != len(pins):
            raise ValueError(f"arc {self.related_pin}->{self.pin}: a side input is "
                             f"listed twice: {pins}")

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}"

    @property
    def state(self) -> dict:
        """{side input: 0 | 1} held for this arc."""
        return {q: SIDE_LEVELS[lv] for q, lv in self.side_inputs}

    @property
    def state_name(self) -> str:
        """The side inputs' state, e.g. "A1=0 A2=1"; "" when there are none."""
        return " ".join(f"{q}={SIDE_LEVELS[lv]}" for q, lv in self.side_inputs)

    @property
    def when(self) -> str:
        """Liberty's `when` condition of this state, e.g. "!A1 & A2" (the side inputs
        in the arc's order, each as itself when held at 1 and negated at 0); "" when
        there are no side inputs."""
        return " & ".join(q if lv == "vdd" else f"!{q}" for q, lv in self.side_inputs)

    @property
    def sdf_cond(self) -> str:
        """The same condition in SDF's (Verilog) terms, e.g. "A1 == 1'b0 && A2 == 1'b1";
        "" when there are no side inputs."""
        return " && ".join(f"{q} == 1'b{SIDE_LEVELS[lv]}" for q, lv in self.side_inputs)

    @property
    def label(self) -> str:
        """The name with the state, e.g. "B1->Y [A1=0 A2=1]"; the bare name when there
        are no side inputs."""
        return f"{self.name} [{self.state_name}]" if self.side_inputs else self.name
