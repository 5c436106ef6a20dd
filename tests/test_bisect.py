# -----------------------------------------------------------------------------
# tests/test_bisect.py
# Threshold bisection against fake flash converters
# -----------------------------------------------------------------------------
import math

import numpy
import pytest

from latif.bisect import BisectError, Target, conversions, locate, search

VREFN = 0.55
VREFP = 1.05
LSB   = (VREFP - VREFN) / 32
VDD   = 1.2
STEPS = 9
TOLERANCE = 0.1e-3


# --- Fake converters ---------------------------------------------------------

def decision_time(overdrive):
    """Regeneration time of a comparator, 30 ps + 100 ps ln(VDD / |overdrive|)."""
    return 30e-12 + 100e-12 * math.log(VDD / max(abs(overdrive), 1e-15))


class Flash:
    """Ideal 16 + 15 comparator flash with one input and known offsets."""

    def __init__(self, vrefn=VREFN, vrefp=VREFP, offsets=None, swapped=False):
        lsb = (vrefp - vrefn) / 32
        offsets = numpy.zeros(16) if offsets is None else numpy.asarray(offsets)
        self.taps = [vrefn + (2 * j + 1) * lsb + offsets[j] for j in range(16)]
        self.swapped = swapped
        self.calls = 0

    def thresholds(self):
        main = {f"main{j:02d}": tap for j, tap in enumerate(self.taps)}
        interp = {f"interp{j:02d}": (self.taps[j] + self.taps[j + 1]) / 2 for j in range(15)}
        return main | interp

    def convert(self, levels):
        self.calls += 1
        vin = levels["vin"]
        readings = {f"th{j}": VDD if vin > tap else 0.0 for j, tap in enumerate(self.taps)}
        for j in range(15):
            lower = decision_time(vin - self.taps[j])
            upper = decision_time(vin - self.taps[j + 1])
            first = upper < lower if self.swapped else lower < upper
            readings[f"tc{j}"] = VDD if first else 0.0
        return readings


def flash_targets(vrefn=VREFN, vrefp=VREFP):
    lsb = (vrefp - vrefn) / 32
    main = [Target(f"main{j:02d}", vrefn + (2 * j + 1) * lsb, lsb, "vin", f"th{j}")
            for j in range(16)]
    interp = [Target(f"interp{j:02d}", vrefn + (2 * j + 2) * lsb, lsb, "vin", f"tc{j}")
              for j in range(15)]
    return main, interp


class Array:
    """Main comparators with one input each, for parallel bisection."""

    def __init__(self, offsets):
        self.taps = [VREFN + (2 * j + 1) * LSB + offsets[j] for j in range(16)]
        self.levels = []

    def convert(self, levels):
        self.levels.append(dict(levels))
        return {f"th{j}": VDD if levels.get(f"in{j}", VREFN) > tap else 0.0
                for j, tap in enumerate(self.taps)}


OFFSETS = numpy.random.default_rng(7).uniform(-0.6, 0.6, 16) * LSB


# --- Ideal quantizer ---------------------------------------------------------

@pytest.mark.parametrize("offsets", [None, OFFSETS], ids=["ideal", "offsets"])
def test_flash_thresholds_found(offsets):
    flash = Flash(offsets=offsets)
    main, interp = flash_targets()
    found = locate(flash.convert, main + interp, STEPS, high=VDD)
    truth = flash.thresholds()

    assert sorted(found) == sorted(truth)
    for name, value in truth.items():
        assert abs(found[name] - value) < TOLERANCE, name
    assert flash.calls == conversions(main + interp, STEPS) == 31 * (STEPS + 3)


def test_ideal_thresholds_are_the_nominal_levels():
    found = locate(Flash().convert, sum(flash_targets(), []), STEPS, high=VDD)
    levels = sorted(found.values())
    expected = VREFN + LSB * numpy.arange(1, 32)
    assert numpy.max(numpy.abs(numpy.array(levels) - expected)) < TOLERANCE


def test_falling_output():
    flash = Flash(offsets=OFFSETS)

    def inverted(levels):
        return {name: VDD - value for name, value in flash.convert(levels).items()}

    falling = Target("main05", VREFN + 11 * LSB, LSB, "vin", "th5", rising=False)
    found = locate(inverted, [falling], STEPS, high=VDD)
    assert abs(found["main05"] - flash.taps[5]) < TOLERANCE

    rising = Target("main05", VREFN + 11 * LSB, LSB, "vin", "th5")
    with pytest.raises(BisectError, match="edge of its bracket"):
        locate(inverted, [rising], STEPS, high=VDD)


# --- Swapped ready order -----------------------------------------------------

def test_swapped_ready_order_raises():
    flash = Flash(offsets=OFFSETS, swapped=True)
    main, interp = flash_targets()

    found = locate(flash.convert, main, STEPS, high=VDD)
    assert abs(found["main03"] - flash.taps[3]) < TOLERANCE
    for target in interp:
        with pytest.raises(BisectError, match="edge of its bracket"):
            locate(flash.convert, [target], STEPS, high=VDD)


# --- Halved full scale -------------------------------------------------------

def test_halved_full_scale():
    half = VREFN + (VREFP - VREFN) / 2
    flash = Flash(vrefn=VREFN, vrefp=half)
    own = sum(flash_targets(VREFN, half), [])

    found = locate(flash.convert, own, STEPS, high=VDD)
    for name, value in flash.thresholds().items():
        assert abs(found[name] - value) < TOLERANCE, name

    full = sum(flash_targets(), [])
    with pytest.raises(BisectError, match="edge of its bracket"):
        locate(flash.convert, full, STEPS, high=VDD)


# --- Bracket edges -----------------------------------------------------------

@pytest.mark.parametrize("place, inside", [
    (-1.2, False), (-0.9, True), (0.0, True), (0.9, True), (1.2, False),
])
def test_bracket_edges(place, inside):
    threshold = 0.8 + place * LSB

    def convert(levels):
        return {"out": 1.0 if levels["in"] > threshold else 0.0}

    target = Target("t", 0.8, LSB, "in", "out")
    if inside:
        assert abs(locate(convert, [target], STEPS)["t"] - threshold) < TOLERANCE
    else:
        with pytest.raises(BisectError, match="edge of its bracket"):
            locate(convert, [target], STEPS)


def test_final_width_is_bracket_over_two_to_the_steps():
    threshold = 0.8 + 0.3 * LSB

    def convert(levels):
        return {"out": 1.0 if levels["in"] > threshold else 0.0}

    for steps in (4, 9, 14):
        found = locate(convert, [Target("t", 0.8, LSB, "in", "out")], steps, confirm=False)["t"]
        half = LSB / 2 ** steps
        assert abs(found - threshold) <= half
        cells = (found - (0.8 - LSB)) / half
        assert abs(cells - round(cells)) < 1e-6 and round(cells) % 2 == 1


# --- Parallel bisection and groups -------------------------------------------

def test_distinct_sources_step_together():
    array = Array(OFFSETS)
    targets = [Target(f"main{j:02d}", VREFN + (2 * j + 1) * LSB, LSB, f"in{j}", f"th{j}")
               for j in range(16)]
    found = locate(array.convert, targets, STEPS, high=VDD)

    assert len(array.levels) == conversions(targets, STEPS) == STEPS + 3
    assert all(len(levels) == 16 for levels in array.levels)
    for j in range(16):
        assert abs(found[f"main{j:02d}"] - array.taps[j]) < TOLERANCE

    reverse = Array(OFFSETS)
    assert locate(reverse.convert, targets[::-1], STEPS, high=VDD) == found


def test_shared_sources_step_in_turn():
    thresholds = {"first": 0.603, "second": 0.642, "other": 0.711}
    sources = {"first": "a", "second": "a", "other": "b"}
    seen = []

    def convert(levels):
        seen.append(sorted(levels))
        return {name: float(levels.get(sources[name], 0.0) > value)
                for name, value in thresholds.items()}

    nominal = {"first": 0.6, "second": 0.64, "other": 0.71}
    targets = [Target(name, nominal[name], LSB, sources[name], name) for name in nominal]
    found = locate(convert, targets, STEPS)

    assert conversions(targets, STEPS) == len(seen) == 2 * (STEPS + 3)
    assert seen == [["a", "b"]] * (STEPS + 3) + [["a"]] * (STEPS + 3)
    for name, value in thresholds.items():
        assert abs(found[name] - value) < TOLERANCE, name


def test_conversion_counts():
    main, interp = flash_targets()
    split = [Target(f"m{j}", 0.6, LSB, f"in{j}", f"th{j}") for j in range(16)]
    extra = Target("x", 0.6, LSB, "in3", "tc3")
    assert conversions(main, 9) == 16 * 12
    assert conversions(main + interp, 7) == 31 * 10
    assert conversions(split, 9) == 12
    assert conversions(split + [extra], 9) == 24
    assert conversions(split, 9, settle=False, confirm=False) == 9
    assert conversions(split, 9, settle=False) == 11
    assert conversions(split, 9, confirm=False) == 10
    with pytest.raises(ValueError):
        conversions(split, 0)


# --- Garbled readings --------------------------------------------------------

def one_target():
    return [Target("t", 0.8, LSB, "in", "out")]


@pytest.mark.parametrize("reading, message", [
    (math.nan, "NaN"),
    ("1.2", "reads"),
    (None, "reads"),
    (0.5 * VDD, "unsettled"),
    (0.85 * VDD, "unsettled"),
    (0.15 * VDD, "unsettled"),
])
def test_garbled_reading_raises(reading, message):
    with pytest.raises(BisectError, match=message):
        locate(lambda levels: {"out": reading}, one_target(), STEPS, high=VDD)


def test_missing_output_raises():
    with pytest.raises(BisectError, match="missing"):
        locate(lambda levels: {"other": VDD}, one_target(), STEPS, high=VDD)


def test_non_mapping_raises():
    with pytest.raises(BisectError, match="mapping"):
        locate(lambda levels: [VDD], one_target(), STEPS, high=VDD)


def test_nan_late_in_search_raises():
    calls = []

    def convert(levels):
        calls.append(levels)
        return {"out": math.nan if len(calls) == 5 else float(levels["in"] > 0.8)}

    with pytest.raises(BisectError, match="NaN"):
        locate(convert, one_target(), STEPS)


def test_logic_swing_scales_levels():
    def convert(levels):
        return {"out": 1.0 if levels["in"] > 0.801 else 0.0}

    assert abs(locate(convert, one_target(), STEPS, high=1.0)["t"] - 0.801) < TOLERANCE
    with pytest.raises(BisectError, match="unsettled"):
        locate(convert, one_target(), STEPS, high=1.2)


def test_bad_arguments():
    with pytest.raises(ValueError):
        Target("t", 0.8, 0.0, "in", "out")
    with pytest.raises(ValueError):
        Target("t", math.nan, LSB, "in", "out")
    with pytest.raises(ValueError):
        locate(lambda levels: {}, one_target(), 0)
    with pytest.raises(ValueError):
        locate(lambda levels: {}, one_target() * 2, STEPS)
    with pytest.raises(ValueError):
        locate(lambda levels: {}, [], STEPS)


# --- Settling and confirmation -----------------------------------------------

class Sluggish:
    """Comparator whose input settles only part of the way in one conversion.

    Each conversion sees the previous level plus `share` of the jump to the
    new one, as a gate that lags its hold node would.
    """

    def __init__(self, threshold, start, share=0.5):
        self.threshold = threshold
        self.seen = start
        self.share = share
        self.levels = []

    def convert(self, levels):
        self.levels.append(levels["in"])
        self.seen += self.share * (levels["in"] - self.seen)
        return {"out": 1.0 if self.seen > self.threshold else 0.0}


def test_settling_conversion_comes_first_at_the_centre():
    comparator = Sluggish(0.8 + 0.2 * LSB, start=0.8)
    search(comparator.convert, one_target(), STEPS)
    assert comparator.levels[0] == 0.8
    assert len(comparator.levels) == STEPS + 3


def test_search_after_a_large_jump_needs_the_settling_conversion():
    threshold = 0.8 + 0.1 * LSB
    settled = search(Sluggish(threshold, start=1.05, share=0.99).convert, one_target(), STEPS)
    assert not settled.failures
    assert abs(settled.values["t"] - threshold) < TOLERANCE

    unsettled = search(Sluggish(threshold, start=1.05, share=0.99).convert, one_target(), STEPS, settle=False)
    assert "t" in unsettled.failures


def test_confirmation_levels_sit_beyond_the_last_bracket():
    threshold = 0.8 + 0.3 * LSB
    levels = []

    def convert(applied):
        levels.append(applied["in"])
        return {"out": 1.0 if applied["in"] > threshold else 0.0}

    found = locate(convert, one_target(), STEPS)["t"]
    cell = 2 * LSB / 2 ** STEPS
    assert levels[-2] == pytest.approx(found - 1.5 * cell, abs=1e-12)
    assert levels[-1] == pytest.approx(found + 1.5 * cell, abs=1e-12)


class Hysteretic:
    """Comparator that keeps its last decision within ±width of its threshold."""

    def __init__(self, threshold, width):
        self.threshold = threshold
        self.width = width
        self.above = False

    def convert(self, levels):
        level = levels["in"]
        if level > self.threshold + self.width:
            self.above = True
        elif level < self.threshold - self.width:
            self.above = False
        return {"out": 1.0 if self.above else 0.0}


@pytest.mark.parametrize("width, caught", [(0.0, False), (0.4 * LSB, True)])
def test_confirmation_catches_a_history_dependent_decision(width, caught):
    found = search(Hysteretic(0.8, width).convert, one_target(), STEPS)
    assert ("t" in found.failures) == caught
    if caught:
        assert "wrong way" in found.failures["t"]
        with pytest.raises(BisectError, match="not located"):
            locate(Hysteretic(0.8, width).convert, one_target(), STEPS)


def test_a_failed_target_voids_only_itself():
    thresholds = {"in0": 0.62, "in1": 0.70 + 1.5 * LSB, "in2": 0.781}
    nominal = {"in0": 0.62, "in1": 0.70, "in2": 0.78}

    def convert(levels):
        return {f"out{j}": 1.0 if levels[f"in{j}"] > thresholds[f"in{j}"] else 0.0 for j in range(3)}

    targets = [Target(f"t{j}", nominal[f"in{j}"], LSB, f"in{j}", f"out{j}") for j in range(3)]
    for order in (targets, targets[::-1]):
        found = search(convert, order, STEPS)
        assert list(found.failures) == ["t1"]
        assert "edge" in found.failures["t1"]
        assert abs(found.values["t0"] - 0.62) < TOLERANCE
        assert abs(found.values["t2"] - 0.781) < TOLERANCE


def test_nan_in_the_settling_conversion_raises():
    with pytest.raises(BisectError, match="NaN"):
        search(lambda levels: {"out": math.nan}, one_target(), STEPS)
