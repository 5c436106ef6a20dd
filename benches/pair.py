# -----------------------------------------------------------------------------
# benches/pair.py
# Interpolated thresholds against their tap midpoints
# -----------------------------------------------------------------------------
"""Locates the 15 interpolated thresholds and refers them to VIN.

The thresholds are bisected on latif_array, with the inputs of each pair of
comparators joined and every pair on its own source, the even pairs in one
pass and the odd pairs in the next. Each is held to the midpoint of its two
tap voltages, read when con falls in the conversions of its own pass, and
its bracket is centred on that midpoint as read in one conversion at the
nominal threshold.

One conversion of latif_core at each located threshold then refers it to
VIN. The comparators decide on their gates, so the transfer is read there:
the difference gp - gm of the pair's two comparators once the isolation
switches have opened, on the core against the same on the array at the same
input. It holds the sample-and-hold's pedestal and the part of the
isolation switches' charge that differs between a floating hold node and a
driven input, which the split inputs of the array cannot show.

The same run characterises the model: before the pair passes the array
locates its 16 main thresholds and sweeps every comparator about its own,
the core adds a full-scale step for the sampler, and the time comparator's
skew search gives its offset. The model's interpolated thresholds are then
held to those located on the array, at the comparators' inputs.
"""

import dataclasses
import sys
import time

import numpy

from latif import characterise, model
from latif.bisect import Target, conversions, locate
from latif.measure import worst
from latif.rig import ArrayRig, CoreRig, INTERP, corner_from_environment

# Bracket of 15 mV in 7 steps, a final cell of 0.117 mV
HALFWIDTH = 7.5e-3
STEPS = 7


def passes(corner):
    pair = [Target(f"interp{j}", corner.threshold(2 * j + 2), HALFWIDTH, f"p{j}", INTERP[j]) for j in range(15)]
    return pair[0::2], pair[1::2]


def differential(rig):
    """gp - gm of every main comparator before it compares, last conversion."""
    nodes = [rig.gates(j) for j in range(16)]
    values = rig.before_compare([node for pair in nodes for node in pair])
    return numpy.array([values[plus] - values[minus] for plus, minus in nodes])


def main():
    started = time.process_time()
    corner = corner_from_environment()
    located = {}
    tap_sums = {}
    split = {}
    count = 0

    # Interpolated thresholds on the array
    groups = passes(corner)
    budget = sum(conversions(group, STEPS) + 1 for group in groups) + characterise.array_conversions()
    decisions = characterise.Decisions(corner.vdd)
    with ArrayRig(corner, corner.folder / "pair_array.log", budget) as rig:
        mains = characterise.array_pass(rig, corner, decisions)
        for group in groups:
            # Comparators 0 and 15 sit out the odd pass, one LSB above their taps.
            idle = {f"vs{j}": corner.threshold(2 * j + 1) + corner.lsb for j in range(16)}
            readings = []
            inputs = []

            def convert(levels):
                applied = dict(idle)
                for name, volts in levels.items():
                    j = int(name[1:])
                    applied[f"vs{j}"] = applied[f"vs{j + 1}"] = volts
                decisions = rig.convert(applied)
                values = rig.at_isolation(rig.taps)
                readings.append([values[tap] for tap in rig.taps])
                inputs.append(differential(rig))
                return decisions

            # The kicks of the comparators hold the taps off their ladder
            # values by up to a few mV at tt and more at slow, so each bracket
            # is centred on its two taps as read at the nominal threshold.
            convert({target.source: target.nominal for target in group})
            read = rig.at_isolation(rig.taps)
            centred = []
            for target in group:
                j = int(target.name[len("interp"):])
                middle = (read[rig.taps[j]] + read[rig.taps[j + 1]]) / 2
                centred.append(dataclasses.replace(target, nominal=middle))
            group = centred
            readings.clear()
            inputs.clear()

            located.update(locate(convert, group, STEPS, high=corner.vdd))
            mean = numpy.mean(readings, axis=0)

            # The two confirming conversions straddle each threshold.
            straddle = numpy.mean(inputs[-2:], axis=0)
            for target in group:
                j = int(target.name[len("interp"):])
                tap_sums[j] = (mean[j], mean[j + 1])
                split[j] = straddle[j:j + 2]
        count += rig.count

    # Transfer at each located threshold, in rising order
    hold = numpy.zeros(15)
    shift = numpy.zeros(15)
    with CoreRig(corner, corner.folder / "pair_core.log", 16 + characterise.sampler_conversions(),
                 start=corner.threshold(1)) as rig:
        sample_tau, sample_pedestal, sample_slope = characterise.sampler_pass(rig, corner)
        rig.convert({"vsrc": located["interp0"]})
        for j in range(15):
            rig.convert({"vsrc": located[f"interp{j}"]})
            hold[j] = rig.at_isolation(["xdut.hold"])["xdut.hold"]
            shift[j] = numpy.mean(differential(rig)[j:j + 2] - split[j])
        count += rig.count

    # The core's gates read shift more than the array's at the same input,
    # so the core decides that much lower in VIN.
    interp = numpy.array([located[f"interp{j}"] for j in range(15)])
    pedestal = hold - interp
    vin = interp - shift
    middle = numpy.array([(tap_sums[j][0] + tap_sums[j][1]) / 2 for j in range(15)])
    taps = {}
    for j in range(15):
        taps.setdefault(j, []).append(tap_sums[j][0])
        taps.setdefault(j + 1, []).append(tap_sums[j][1])

    # Model on this run's parameters, at the comparators' inputs
    nominal = [corner.threshold(2 * j + 1) for j in range(16)]
    comparators, fits = characterise.comparators(decisions, mains, nominal)
    offset = characterise.timecomp_offset(corner, corner.folder / "tcomp")
    parameters = model.Parameters(corner.vdd, corner.vrefn, corner.vrefp, comparators, (offset,) * 15,
                                  sample_tau, sample_pedestal, sample_slope)
    levels = model.thresholds(parameters, corner.folder / "model")
    held = levels + sample_pedestal + sample_slope * (levels - (corner.vrefp + corner.vrefn) / 2)
    agreement = held[1::2] - interp

    # Figures
    for j in range(16):
        print(f"tap_{j:02d}_mv = {(numpy.mean(taps[j]) - corner.threshold(2 * j + 1)) * 1e3:.4f}")
    for j in range(15):
        print(f"interp_{j:02d}_mv = {(vin[j] - middle[j]) * 1e3:.4f}")
        print(f"interp_hold_{j:02d}_mv = {(interp[j] - middle[j]) * 1e3:.4f}")
        print(f"pedestal_{j:02d}_mv = {pedestal[j] * 1e3:.4f}")
        print(f"gate_shift_{j:02d}_mv = {shift[j] * 1e3:.4f}")
    print(f"interp_error_mv = {abs(worst(vin - middle)) * 1e3:.4f}")
    print(f"interp_hold_error_mv = {abs(worst(interp - middle)) * 1e3:.4f}")
    for j in range(15):
        print(f"model_interp_{j:02d}_mv = {(held[2 * j + 1] - middle[j]) * 1e3:.4f}")
    every = [fit for pair in fits for fit in pair]
    print(f"fit_residual_ps = {max(fit.residual_max for fit in every) * 1e3:.3f}")
    print(f"tau_min_ps = {min(fit.side.tau for fit in every) * 1e3:.3f}")
    print(f"tau_max_ps = {max(fit.side.tau for fit in every) * 1e3:.3f}")
    print(f"timecomp_offset_ps = {offset * 1e3:.4f}")
    print(f"sample_tau_ns = {sample_tau:.4f}")
    print(f"agreement_mv = {abs(worst(agreement)) * 1e3:.4f}")
    print(f"conversions = {count}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
