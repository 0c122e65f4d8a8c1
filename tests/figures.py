"""Figures printed by a bench"""

import math
import re

FIGURE = re.compile(r"^(\w+) = (.*)$")


def parse_figures(text: str, names: tuple[str, ...], where: str = "the output") -> dict[str, float]:
    """The named figures of ngspice's `name = value` lines; each must be printed once, as a finite number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        assert match.group(1) not in figures, f"{where}: {match.group(1)} printed twice"
        try:
            value = float(match.group(2))
        except ValueError:
            raise AssertionError(f"{where}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        assert math.isfinite(value), f"{where}: {match.group(1)} = {value}"
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    assert not missing, f"{where}: no figure {', '.join(missing)}"
    return figures
