# -----------------------------------------------------------------------------
# latif/bisect.py
# Threshold location by bisection over a conversion function
# -----------------------------------------------------------------------------
"""Bisection of comparator thresholds, one conversion a step.

Targets on distinct sources are bisected together, so one conversion moves
every one of them a step. Targets that share a source are taken in turn.
Each round starts with a settling conversion at the bracket centres, whose
decisions are not used, so the first step never follows a large jump. A
search whose last bracket touches an end of its starting bracket fails,
because both a threshold outside the bracket and a decision of the wrong
sense walk to an edge. A located threshold is then confirmed by one
conversion below it and one above it.
"""

import collections.abc
import dataclasses
import math
import numbers

import numpy

# Decision levels, as fractions of the logic swing
HIGH_LEVEL = 0.9
LOW_LEVEL  = 0.1


class BisectError(ValueError):
    """A reading was not a decision, or a threshold ended at a bracket edge."""


@dataclasses.dataclass(frozen=True)
class Target:
    """Threshold `name` searched in nominal ± halfwidth by driving `source`.

    `output` reads True when the input is above the threshold, or below it
    when `rising` is False.
    """

    name: str
    nominal: float
    halfwidth: float
    source: str
    output: str
    rising: bool = True

    def __post_init__(self):
        if not (math.isfinite(self.nominal) and math.isfinite(self.halfwidth)):
            raise ValueError(f"{self.name}: nominal and halfwidth must be finite")
        if self.halfwidth <= 0:
            raise ValueError(f"{self.name}: halfwidth must be positive")


def _groups(targets):
    """Rounds of targets with distinct sources, in the order given."""
    names = [target.name for target in targets]
    if len(set(names)) != len(names):
        raise ValueError("target names must be unique")
    rounds = []
    depth = {}
    for target in targets:
        index = depth.get(target.source, 0)
        depth[target.source] = index + 1
        if index == len(rounds):
            rounds.append([])
        rounds[index].append(target)
    return rounds


def _check_steps(steps):
    if isinstance(steps, bool) or not isinstance(steps, numbers.Integral) or steps < 1:
        raise ValueError(f"steps must be a positive integer, not {steps!r}")


def conversions(targets, steps, *, settle=True, confirm=True):
    """Number of conversions that search() and locate() make for these targets."""
    _check_steps(steps)
    return len(_groups(list(targets))) * (steps + int(settle) + 2 * int(confirm))


def _reading(readings, target):
    if not isinstance(readings, collections.abc.Mapping):
        raise BisectError(f"convert returned {type(readings).__name__}, not a mapping")
    if target.output not in readings:
        raise BisectError(f"{target.name}: output {target.output} missing")
    reading = readings[target.output]
    if isinstance(reading, (bool, numpy.bool_)):
        reading = float(reading)
    if not isinstance(reading, (numbers.Real, numpy.floating, numpy.integer)):
        raise BisectError(f"{target.name}: output {target.output} reads {reading!r}")
    reading = float(reading)
    if math.isnan(reading):
        raise BisectError(f"{target.name}: output {target.output} reads NaN")
    return reading


def _decision(readings, target, high):
    reading = _reading(readings, target)
    if reading > HIGH_LEVEL * high:
        above = True
    elif reading < LOW_LEVEL * high:
        above = False
    else:
        raise BisectError(f"{target.name}: output {target.output} unsettled at {reading!r}")
    return above if target.rising else not above


def _level(target, cell, cells):
    return target.nominal + target.halfwidth * (2 * cell / cells - 1)


@dataclasses.dataclass
class Search:
    """Located thresholds by name, and the targets that could not be located."""

    values: dict
    failures: dict


def search(convert, targets, steps, *, high=1.0, settle=True, confirm=True):
    """Bisect every target; a target that cannot be located is listed, not raised.

    `convert` takes the voltage of every source in the group being stepped
    and returns output readings (logic volts or 0/1) by name. A reading is a
    decision above 0.9 or below 0.1 of `high`. A missing, garbled, NaN or
    unsettled reading raises BisectError, since it means the conversion
    itself went wrong. A threshold at an edge of its bracket, or one whose
    confirmation reads the wrong way, goes into `failures` with the reason,
    and its value is still given. The confirming conversions sit one final
    cell beyond each end of the last bracket.
    """
    _check_steps(steps)
    if not (math.isfinite(high) and high > 0):
        raise ValueError(f"high must be positive, not {high!r}")
    targets = list(targets)
    if not targets:
        raise ValueError("no targets")

    # Brackets count in cells of the final width, which keeps the edge test exact
    cells = 2 ** steps
    values = {}
    failures = {}
    for group in _groups(targets):
        low = {target.name: 0 for target in group}
        span = {target.name: cells for target in group}

        if settle:
            readings = convert({target.source: target.nominal for target in group})
            for target in group:
                _reading(readings, target)

        for _ in range(steps):
            levels = {
                target.source: _level(target, low[target.name] + span[target.name] // 2, cells)
                for target in group
            }
            readings = convert(dict(levels))
            for target in group:
                half = span[target.name] // 2
                if not _decision(readings, target, high):
                    low[target.name] += half
                span[target.name] = half

        for target in group:
            middle = _level(target, low[target.name] + 0.5, cells)
            values[target.name] = middle
            if low[target.name] in (0, cells - 1):
                failures[target.name] = f"at the edge of its bracket, {middle!r}"

        if confirm:
            for side, offset in (("below", -1.5), ("above", 1.5)):
                levels = {target.source: _level(target, low[target.name] + 0.5 + offset, cells)
                          for target in group}
                readings = convert(dict(levels))
                for target in group:
                    if _decision(readings, target, high) != (side == "above"):
                        failures.setdefault(target.name, f"reads the wrong way just {side} {values[target.name]!r}")
    return Search(values, failures)


def locate(convert, targets, steps, *, high=1.0, settle=True, confirm=True):
    """Thresholds by name, each the midpoint of its last bracket.

    As search(), but a threshold that cannot be located raises BisectError
    once every group has run.
    """
    found = search(convert, targets, steps, high=high, settle=settle, confirm=confirm)
    if found.failures:
        raise BisectError("not located: " + ", ".join(f"{name} {why}" for name, why in found.failures.items()))
    return found.values
