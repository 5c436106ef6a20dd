#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# doc/figures/plots.py
# Datasheet plots from a recorded sign-off run
# -----------------------------------------------------------------------------
"""Writes the datasheet's PNG plots from the folders of a signoff run.

    python3 doc/figures/plots.py RUN [--out doc/figures]

RUN is the spec folder of a run (build/signoff/latif/spec after `signoff
run`, or the spec folder that `signoff sim --out` writes), holding the
characterise, pair and mismatch benches' folders.
"""

import argparse
import pathlib
import re
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from latif import model  # noqa: E402

CORNERS = ("tt", "slow", "fast")
STYLE = {"figure.figsize": (5.0, 3.2), "figure.dpi": 110, "font.size": 8, "axes.grid": True,
         "grid.alpha": 0.3, "savefig.bbox": "tight"}


def figures(path):
    """The `name = value` lines of a bench log."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def folder(run, bench, corner):
    matches = sorted((run / bench).glob(f"{corner}_*"))
    if not matches:
        raise SystemExit(f"no {bench} run at {corner} under {run}")
    return matches[0]


# --- Decision time ---------------------------------------------------------

def decision_time(run, out):
    place = folder(run, "characterise", "tt")
    points = numpy.genfromtxt(place / "decisions.csv", delimiter=",", names=True)
    fits = figures(place / "command.log")
    figure, axes = pyplot.subplots()
    for j, colour in ((0, "C0"), (8, "C1"), (15, "C2")):
        mine = points[points["comparator"] == j]
        keep = numpy.abs(mine["difference_mv"]) >= 1.0
        axes.plot(mine["difference_mv"][keep], mine["time_ns"][keep], ".", color=colour, label=f"comparator {j}")
        for side, sign in (("below", -1), ("above", 1)):
            tau = fits[f"tau_{side}_{j:02d}_ps"] * 1e-3
            gain = fits[f"gain_{side}_{j:02d}"]
            difference = numpy.geomspace(1.0, 13.0, 50)
            time = fits["strobe_ns"] + tau * numpy.log(1.2 / (gain * difference * 1e-3))
            axes.plot(sign * difference, time, "-", color=colour, linewidth=0.8)
    axes.set_xlabel("Input from own threshold (mV)")
    axes.set_ylabel("Ready after CLK fall (ns)")
    axes.set_title("Decision time, tt, 10 MS/s (points: transistors, lines: model fit)")
    axes.legend()
    figure.savefig(out / "decision_time.png")


# --- Threshold errors ------------------------------------------------------

def threshold_errors(run, out):
    figure, axes = pyplot.subplots()
    for corner, colour in zip(CORNERS, ("C0", "C3", "C2")):
        found = figures(folder(run, "pair", corner) / "command.log")
        codes = [2 * j + 2 for j in range(15)]
        axes.plot(codes, [found[f"interp_hold_{j:02d}_mv"] for j in range(15)], "o-", color=colour,
                  markersize=3, label=f"{corner}, transistors")
        axes.plot(codes, [found[f"model_interp_{j:02d}_mv"] for j in range(15)], "x--", color=colour,
                  markersize=4, linewidth=0.8, label=f"{corner}, model")
    axes.axhspan(-3, 3, color="0.9", zorder=0)
    axes.set_xlabel("Threshold k (interpolated)")
    axes.set_ylabel("Error from tap midpoint (mV)")
    axes.set_title("Interpolated thresholds on the array's inputs, 10 MS/s")
    axes.legend(fontsize=6, ncol=2)
    figure.savefig(out / "threshold_errors.png")


# --- Spectrum --------------------------------------------------------------

def spectrum(run, out):
    worst = None
    for place in sorted((run / "mismatch").glob("*")):
        log = place / "command.log"
        if not log.exists():
            continue
        found = figures(log)
        if "sndr_db" in found and (worst is None or found["sndr_db"] < worst[0]):
            worst = (found["sndr_db"], place)
    if worst is None:
        raise SystemExit(f"no mismatch run under {run} printed sndr_db")
    sndr, place = worst
    parameters = read_parameters(place / "latif_model.parameters")
    with tempfile.TemporaryDirectory() as scratch:
        codes = model.sine_codes(parameters, scratch)
    samples = len(codes)
    window = numpy.abs(numpy.fft.rfft(codes - numpy.mean(codes))) ** 2
    power = 10 * numpy.log10(window / window.max() + 1e-20)
    frequency = numpy.arange(len(power)) / samples * 10.0
    figure, axes = pyplot.subplots()
    axes.plot(frequency, power, linewidth=0.6)
    axes.set_ylim(-110, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power from carrier (dB)")
    axes.set_title(f"Model, worst seed ({place.name}), SNDR {sndr:.1f} dB, "
                   f"{samples} samples, bin {model.SINE_CYCLES}")
    figure.savefig(out / "spectrum.png")


def read_parameters(path):
    values = {}
    comparators, timecomp = {}, {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "comparator":
            numbers = [float(word) for word in words[2:]]
            comparators[int(words[1])] = model.Comparator(
                numbers[0], numbers[1], model.Side(*numbers[2:5]), model.Side(*numbers[5:8]))
        elif words[0] == "timecomp":
            timecomp[int(words[1])] = float(words[2])
        else:
            values[words[0]] = [float(word) for word in words[1:]]
    return model.Parameters(values["supply"][0], values["reference"][0], values["reference"][1],
                            tuple(comparators[j] for j in range(16)), tuple(timecomp[j] for j in range(15)),
                            *values["sampler"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path(__file__).resolve().parent)
    arguments = parser.parse_args()
    pyplot.rcParams.update(STYLE)
    decision_time(arguments.run, arguments.out)
    threshold_errors(arguments.run, arguments.out)
    spectrum(arguments.run, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
