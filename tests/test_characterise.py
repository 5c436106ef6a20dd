# -----------------------------------------------------------------------------
# tests/test_characterise.py
# Decision-time and sampler fits on known curves
# -----------------------------------------------------------------------------

import math

import numpy
import pytest

from latif import characterise, model

VDD = 1.2


def times_of(side, differences):
    return numpy.array([side.time(d, VDD) for d in differences])


# --- Decision time -----------------------------------------------------------

def test_fit_recovers_tau_and_gain():
    side = model.Side(4.5, 0.14, 3e-5)
    differences = [2e-3, 4e-3, 6e-3, 8e-3, 12e-3]
    fit = characterise.fit_side(differences, times_of(side, differences), side.strobe, VDD)
    assert math.isclose(fit.side.tau, side.tau, rel_tol=1e-9)
    assert math.isclose(fit.side.gain, side.gain, rel_tol=1e-6)
    assert fit.residual_max < 1e-9 and fit.points == 5


def test_fit_sees_both_signs_alike():
    side = model.Side(4.5, 0.12, 1e-4)
    differences = [-2e-3, -5e-3, -9e-3]
    fit = characterise.fit_side(differences, times_of(side, differences), side.strobe, VDD)
    assert math.isclose(fit.side.tau, side.tau, rel_tol=1e-9)


def test_fit_reports_its_residual():
    side = model.Side(4.5, 0.14, 3e-5)
    differences = numpy.array([2e-3, 4e-3, 8e-3, 16e-3])
    times = times_of(side, differences) + numpy.array([0.01, -0.01, 0.01, -0.01])
    fit = characterise.fit_side(differences, times, side.strobe, VDD)
    assert 0.005 < fit.residual_max < 0.02


@pytest.mark.parametrize("differences, times, message", [
    ([4e-3, 4e-3], [6.0, 6.0], "distinct"),
    ([2e-3, 8e-3], [6.0, 6.5], "does not fall"),
    ([2e-3, float("nan")], [6.0, 6.5], "NaN"),
    ([0.0, 8e-3], [6.0, 6.5], "zero"),
    ([2e-3, 4e-3, 8e-3], [6.0, 6.5], "shape"),
])
def test_fit_refuses_bad_points(differences, times, message):
    with pytest.raises(characterise.FitError, match=message):
        characterise.fit_side(differences, times, 4.5, VDD)


class Rig:
    """Stands in for a transistor rig with known decision curves."""

    def __init__(self, below, above, thresholds):
        self.below, self.above, self.thresholds = below, above, thresholds
        self.inputs = None

    def decision_times(self):
        times = []
        for j, volts in self.inputs.items():
            difference = volts - self.thresholds[j]
            side = self.above if difference > 0 else self.below
            times.append(None if difference == 0 else side.time(difference, VDD) * 1e-9)
        return self.below.strobe * 1e-9, times


def test_decisions_split_the_sides_and_drop_small_differences():
    below, above = model.Side(4.5, 0.12, 1e-5), model.Side(4.5, 0.15, 2e-4)
    thresholds = [0.5 + 0.03 * j for j in range(16)]
    rig = Rig(below, above, thresholds)
    decisions = characterise.Decisions(VDD)
    for step in (-8e-3, -4e-3, -2e-3, -0.2e-3, 0.2e-3, 2e-3, 4e-3, 8e-3):
        rig.inputs = {j: thresholds[j] + step for j in range(16)}
        decisions.add(rig, rig.inputs)
    fitted_below, fitted_above = decisions.fit(3, thresholds[3])
    assert fitted_below.points == 3 and fitted_above.points == 3
    assert math.isclose(fitted_below.side.tau, 0.12, rel_tol=1e-6)
    assert math.isclose(fitted_above.side.gain, 2e-4, rel_tol=1e-4)


def test_decisions_need_points_on_each_side():
    decisions = characterise.Decisions(VDD)
    rig = Rig(model.Side(4.5, 0.12, 1e-5), model.Side(4.5, 0.12, 1e-5), [0.6] * 16)
    for step in (2e-3, 4e-3):
        rig.inputs = {j: 0.6 + step for j in range(16)}
        decisions.add(rig, rig.inputs)
    with pytest.raises(characterise.FitError, match="below"):
        decisions.fit(0, 0.6)


# --- Sampler -----------------------------------------------------------------

def test_sample_tau_of_a_first_order_step():
    tau = 0.7e-9
    times = numpy.linspace(0, 20e-9, 2001)
    vin = 1.0 - 0.5 * numpy.exp(-times / 2e-9)
    hold = numpy.zeros_like(times)
    hold[0] = 0.5
    for k in range(1, len(times)):
        step = times[k] - times[k - 1]
        hold[k] = hold[k - 1] + (vin[k - 1] - hold[k - 1]) * (1 - math.exp(-step / tau))
    assert abs(characterise.sample_tau(times, vin, hold) - 0.7) < 0.02


def test_sample_tau_ignores_the_wait_and_the_settled_residue():
    # The switch opens at 2 ns, and after settling a slow kick of 0.3 mV
    # decays over 8 ns, which alone would fit a tau of several ns.
    tau = 0.5e-9
    times = numpy.linspace(0, 30e-9, 3001)
    vin = numpy.full_like(times, 1.05)
    hold = numpy.full_like(times, 0.55)
    for k in range(1, len(times)):
        if times[k] > 2e-9:
            step = times[k] - times[k - 1]
            hold[k] = hold[k - 1] + (vin[k - 1] - hold[k - 1]) * (1 - math.exp(-step / tau))
    hold = hold + 0.3e-3 * numpy.where(times > 6e-9, numpy.exp(-(times - 6e-9) / 8e-9), 0.0)
    assert abs(characterise.sample_tau(times, vin, hold) - 0.5) < 0.03


def test_sample_tau_refuses_a_hold_that_does_not_follow():
    times = numpy.linspace(0, 10e-9, 50)
    with pytest.raises(characterise.FitError):
        characterise.sample_tau(times, numpy.ones(50), numpy.zeros(50))
