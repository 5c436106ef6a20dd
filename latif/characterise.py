# -----------------------------------------------------------------------------
# latif/characterise.py
# Model parameters from transistor conversions
# -----------------------------------------------------------------------------
"""Fits of the model's decision time, time comparator and sampler.

Each comparator's decision time, from the CLK fall to the rise of its ready,
is fitted against its input difference d from its own located threshold as

    T = strobe + tau ln(vdd / (gain |d|)),

one set for inputs above the threshold and one for inputs below. The strobe
is the measured rise of ckc, so tau and gain carry the fit.
"""

import dataclasses
import math
import os
import pathlib
import re
import subprocess

import numpy

from latif.bisect import Target, conversions, locate
from latif.model import Comparator, Parameters, Side
from latif.rig import MAIN

# Differences smaller than this are left out of a fit, since the located
# threshold is uncertain by a bisection cell.
SMALLEST_DIFFERENCE = 1e-3


class FitError(ValueError):
    """Too few or unusable points for a fit."""


@dataclasses.dataclass(frozen=True)
class Fit:
    side: Side
    points: int
    residual_rms: float     # ns
    residual_max: float     # ns


def fit_side(differences, times, strobe, vdd):
    """Least-squares tau and gain of one side; differences in V, times in ns."""
    differences = numpy.abs(numpy.asarray(differences, dtype=float))
    times = numpy.asarray(times, dtype=float)
    if differences.shape != times.shape or differences.ndim != 1:
        raise FitError("differences and times differ in shape")
    if not (numpy.all(numpy.isfinite(differences)) and numpy.all(numpy.isfinite(times)) and math.isfinite(strobe)):
        raise FitError("points hold NaN or inf")
    if numpy.any(differences <= 0):
        raise FitError("a difference is zero")
    if len(numpy.unique(numpy.round(numpy.log(differences), 3))) < 2:
        raise FitError(f"{len(differences)} points at fewer than two distinct differences")

    # T = c - tau ln|d|, with c = strobe + tau ln(vdd / gain)
    slope, intercept = numpy.polyfit(numpy.log(differences), times, 1)
    tau = -slope
    if not tau > 0:
        raise FitError(f"decision time does not fall with the input difference (tau {tau:.4g} ns)")
    gain = vdd * math.exp((strobe - intercept) / tau)
    residual = times - (intercept + slope * numpy.log(differences))
    return Fit(Side(float(strobe), float(tau), float(gain)), len(times),
               float(numpy.sqrt(numpy.mean(residual ** 2))), float(numpy.max(numpy.abs(residual))))


class Decisions:
    """Decision times of every comparator, gathered conversion by conversion."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.strobes = []
        self.points = {j: [] for j in range(16)}

    def add(self, rig, inputs):
        """Record the last conversion; inputs maps comparator j to its input in V."""
        strobe, times = rig.decision_times()
        self.strobes.append(strobe * 1e9)
        for j, volts in inputs.items():
            if times[j] is not None:
                self.points[j].append((volts, times[j] * 1e9))

    def write(self, path, thresholds):
        """Every point as comparator, difference from its threshold (mV) and time (ns)."""
        lines = ["comparator,difference_mv,time_ns"]
        for j, points in self.points.items():
            lines += [f"{j},{(volts - thresholds[j]) * 1e3:.5f},{time:.5f}" for volts, time in points]
        pathlib.Path(path).write_text("\n".join(lines) + "\n")

    @property
    def strobe(self):
        if not self.strobes:
            raise FitError("no conversion was recorded")
        return float(numpy.mean(self.strobes))

    def fit_one(self, j, threshold, sign, smallest=SMALLEST_DIFFERENCE):
        """Fit of comparator j below (sign -1) or above (sign +1) its threshold (V)."""
        name = "above" if sign > 0 else "below"
        chosen = [(volts - threshold, time) for volts, time in self.points[j]
                  if sign * (volts - threshold) >= smallest]
        if not chosen:
            raise FitError(f"comparator {j}: no point {name} its threshold")
        differences, times = zip(*chosen)
        try:
            return fit_side(differences, times, self.strobe, self.vdd)
        except FitError as error:
            raise FitError(f"comparator {j} {name}: {error}") from None

    def fit(self, j, threshold, smallest=SMALLEST_DIFFERENCE):
        """Fits below and above comparator j's threshold (V)."""
        return tuple(self.fit_one(j, threshold, sign, smallest) for sign in (-1, 1))


# --- Sampler ---------------------------------------------------------------

def sample_tau(times, vin, hold, fraction=0.02):
    """Time constant in ns of hold following vin, d(hold)/dt = (vin - hold)/tau.

    Least squares over the part of the record where hold has left its start
    and still lies more than `fraction` of the step from vin, so that the
    switch is on and the residue of kicks and charge injection after
    settling does not enter.
    """
    times, vin, hold = (numpy.asarray(values, dtype=float) for values in (times, vin, hold))
    if len(times) < 8 or times.shape != vin.shape or times.shape != hold.shape:
        raise FitError(f"{len(times)} points are too few for the sampler")
    step = abs(vin[-1] - hold[0])
    if not step > 0:
        raise FitError("hold does not move toward vin")
    spans = numpy.diff(times)
    middle = (vin[1:] + vin[:-1]) / 2 - (hold[1:] + hold[:-1]) / 2
    moved = numpy.abs((hold[1:] + hold[:-1]) / 2 - hold[0])
    keep = (spans > 0) & (moved > fraction * step) & (numpy.abs(middle) > fraction * step)
    if numpy.count_nonzero(keep) < 4:
        raise FitError(f"{numpy.count_nonzero(keep)} points in the tracking part of the step")
    slope = numpy.diff(hold)[keep] / spans[keep]
    middle, spans = middle[keep], spans[keep]
    denominator = numpy.sum(middle * slope * spans)
    if not denominator > 0:
        raise FitError("hold does not move toward vin")
    return float(numpy.sum(middle ** 2 * spans) / denominator) * 1e9


# --- Time comparator -------------------------------------------------------

def timecomp_offset(corner, folder):
    """Time offset of latif_tcomp in ns from the skew bisection of its bench.

    The bench's offset is the lead of rhi over rlo at which tc changes. The
    model adds its offset to comparator j, which drives rlo, so the sign turns.
    """
    root = pathlib.Path(__file__).resolve().parent.parent
    deck = (root / "benches" / "tcomp.sp").read_text().splitlines()
    body = [line for line in deck[1:] if not line.lower().startswith(".include spice/")]
    text = "\n".join([
        "LATIF tcomp skew search for the model",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        *[line.replace("$PDK_ROOT", os.environ["PDK_ROOT"]) for line in body],
    ]) + "\n"
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tcomp_skew.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=root, capture_output=True, text=True, timeout=600)
    (folder / "tcomp_skew.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"offset_ps\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise FitError(f"the tcomp skew search printed no offset (exit {done.returncode})")
    return -float(found[0]) * 1e-3


# --- Array pass ------------------------------------------------------------

# Main thresholds in one LSB either side of nominal to a cell of 0.12 mV,
# then every comparator at these differences from its own threshold (LSB).
MAIN_STEPS = 8
SWEEP = (-0.75, -0.5, -0.375, -0.25, 0.25, 0.375, 0.5, 0.75)


def array_conversions():
    targets = [Target(f"main{j}", 0.0, 1.0, f"s{j}", MAIN[j]) for j in range(16)]
    return conversions(targets, MAIN_STEPS) + len(SWEEP)


def array_pass(rig, corner, decisions):
    """Locate the 16 main thresholds and sweep every comparator about its own.

    Each comparator is on its own source. Returns the located thresholds in V.
    """
    targets = [Target(f"main{j}", corner.threshold(2 * j + 1), corner.lsb, f"s{j}", MAIN[j]) for j in range(16)]
    applied = {f"vs{j}": corner.threshold(2 * j + 1) for j in range(16)}

    def convert(inputs):
        for name, volts in inputs.items():
            applied[f"vs{name[1:]}"] = volts
        decided = rig.convert(applied)
        decisions.add(rig, {j: applied[f"vs{j}"] for j in range(16)})
        return decided

    located = locate(convert, targets, MAIN_STEPS, high=corner.vdd)
    mains = [located[f"main{j}"] for j in range(16)]
    for step in SWEEP:
        convert({f"s{j}": mains[j] + step * corner.lsb for j in range(16)})
    return mains


def comparators(decisions, mains, taps):
    """Model comparators from the fits; taps are the nominal tap voltages."""
    fits = [decisions.fit(j, mains[j]) for j in range(16)]
    made = tuple(Comparator(taps[j], mains[j] - taps[j], fits[j][0].side, fits[j][1].side) for j in range(16))
    return made, fits


# --- Sampler on the core ---------------------------------------------------

def sampler_conversions():
    return 2


def sampler_pass(rig, corner):
    """Pedestal at the bottom and top thresholds, and the track's time constant.

    The pedestal is read on the comparators' input gates when con falls,
    against VIN at the sampling edge, as the sample bench reads it.
    The rig must have settled at the bottom threshold. Returns tau in ns, the
    pedestal at mid-scale in V and its slope in V/V.
    """
    low, high = corner.threshold(1), corner.threshold(31)
    pedestals = []
    for volts in (low, high):
        rig.convert({"vsrc": volts})
        sample = rig.sample_time()
        vin = rig.session.value("vin", sample)
        gates = [rig.gates(j)[0] for j in range(16)]
        pedestals.append(numpy.mean(list(rig.at_isolation(gates).values())) - vin)

    # The step to the top arrived before this track phase began.
    start = sample - corner.period / 2
    times, vin = rig.trace("vin", start, sample)
    _, hold = rig.trace("xdut.hold", start, sample)
    tau = sample_tau(times, vin, hold)
    slope = (pedestals[1] - pedestals[0]) / (high - low)
    return tau, (pedestals[0] + pedestals[1]) / 2, slope
