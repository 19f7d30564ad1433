"""Arcs of a combinational cell."""

import dataclasses

from hardlib.logic import evaluate, parse, states, variables, when

__all__ = ["Arc", "arcs", "evaluate", "parse", "states", "variables", "when"]


@dataclasses.dataclass(frozen=True)
class Arc:
    """A combinational arc from related to pin, with every side state in which it switches."""

    pin: str
    related: str
    sense: str
    side_states: tuple

    @property
    def label(self):
        return f"{self.related}->{self.pin}"

    def output_after(self, tree, side, related_level):
        return evaluate(tree, {**dict(side), self.related: related_level})


def arcs(inputs, functions):
    """Arcs of each output (in the order given) from each input of its function, in the inputs' order."""
    found = []
    for output, tree in functions.items():
        names = variables(tree)
        for related in [pin for pin in inputs if pin in names]:
            others = [pin for pin in inputs if pin in names and pin != related]
            sides, directions = [], set()
            for side in states(others):
                low, high = (evaluate(tree, {**side, related: level}) for level in (0, 1))
                if low != high:
                    sides.append(tuple(side.items()))
                    directions.add(high)
            if not sides:
                continue
            sense = "non_unate" if len(directions) == 2 else "positive_unate" if directions == {1} else "negative_unate"
            found.append(Arc(output, related, sense, tuple(sides)))
    return found
