"""Figures printed by `signoff sim`, read back for studies outside the sign-off."""

import math
import re

_result = re.compile(r"^(?P<bench>[\w.-]+) (?P<corner>[\w.-]+): (?P<pairs>\S.*)$")
_pair = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
_ignored = ("Not a sign-off", "note:", "row ")


class SimReportError(ValueError):
    pass


def parse_sim(text, benches, corners):
    """{(bench, corner): {figure: value}} for every bench at every corner, or an error."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(_ignored):
            continue
        match = _result.match(line)
        if not match:
            raise SimReportError(f"unparsed line: {line}")
        key = (match["bench"], match["corner"])
        values = figures.setdefault(key, {})
        for word in re.split(r"[ ,]+", match["pairs"].strip()):
            pair = _pair.match(word)
            if not pair:
                raise SimReportError(f"unparsed figure {word!r} in: {line}")
            try:
                value = float(pair["value"])
            except ValueError:
                raise SimReportError(f"figure {pair['name']} is not a number in: {line}") from None
            if not math.isfinite(value):
                raise SimReportError(f"figure {pair['name']} is {value} in: {line}")
            values[pair["name"]] = value
    missing = [f"{bench} at {corner}" for bench in benches for corner in corners
               if not figures.get((bench, corner))]
    if missing:
        raise SimReportError("no figures for " + ", ".join(missing))
    return figures


def worst_over_corners(figures, bench, figure, corners):
    """(corner, value) of the greatest value of one figure; every corner must have it."""
    worst = None
    for corner in corners:
        values = figures.get((bench, corner), {})
        if figure not in values:
            raise SimReportError(f"{bench} printed no {figure} at {corner}")
        if worst is None or values[figure] > worst[1]:
            worst = (corner, values[figure])
    if worst is None:
        raise SimReportError("no corners given")
    return worst


def verdict(value, limit):
    """'meets' or 'misses' against a maximum."""
    if not (math.isfinite(value) and math.isfinite(limit)):
        raise SimReportError(f"cannot judge {value} against {limit}")
    return "meets" if value <= limit else "misses"
