# -----------------------------------------------------------------------------
# benches/pair.py
# Interpolated thresholds against their tap midpoints
# -----------------------------------------------------------------------------
"""Locates the 15 interpolated thresholds and refers them to VIN.

The thresholds are bisected on latif_array, with the inputs of each pair of
comparators joined and every pair on its own source, the even pairs in one
pass and the odd pairs in the next. Each is held to the midpoint of its two
tap voltages, read when con falls in the conversions of its own pass. A few
conversions of latif_core then give the sample-and-hold's transfer (hold
against VIN when con falls) at each located threshold, which refers the
thresholds to VIN.
"""

import sys
import time

import numpy

from latif.bisect import Target, conversions, locate
from latif.measure import worst
from latif.rig import ArrayRig, CoreRig, INTERP, corner_from_environment

# Bracket of 15 mV in 7 steps, a final cell of 0.117 mV
HALFWIDTH = 7.5e-3
STEPS = 7


def passes(corner):
    pair = [Target(f"interp{j}", corner.threshold(2 * j + 2), HALFWIDTH, f"p{j}", INTERP[j]) for j in range(15)]
    return pair[0::2], pair[1::2]


def main():
    started = time.process_time()
    corner = corner_from_environment()
    located = {}
    tap_sums = {}
    count = 0

    # Interpolated thresholds on the array
    groups = passes(corner)
    with ArrayRig(corner, corner.folder / "pair_array.log", sum(conversions(group, STEPS) for group in groups)) as rig:
        for group in groups:
            # Comparators 0 and 15 sit out the odd pass, one LSB above their taps.
            idle = {f"vs{j}": corner.threshold(2 * j + 1) + corner.lsb for j in range(16)}
            readings = []

            def convert(inputs):
                applied = dict(idle)
                for name, volts in inputs.items():
                    j = int(name[1:])
                    applied[f"vs{j}"] = applied[f"vs{j + 1}"] = volts
                decisions = rig.convert(applied)
                values = rig.at_isolation(rig.taps)
                readings.append([values[tap] for tap in rig.taps])
                return decisions

            located.update(locate(convert, group, STEPS, high=corner.vdd))
            mean = numpy.mean(readings, axis=0)
            for target in group:
                j = int(target.name[len("interp"):])
                tap_sums[j] = (mean[j], mean[j + 1])
        count += rig.count

    # Sample-and-hold transfer at each located threshold, in rising order
    hold = numpy.zeros(15)
    with CoreRig(corner, corner.folder / "pair_core.log", 16, start=located["interp0"]) as rig:
        rig.convert({"vsrc": located["interp0"]})
        for j in range(15):
            rig.convert({"vsrc": located[f"interp{j}"]})
            hold[j] = rig.at_isolation(["xdut.hold"])["xdut.hold"]
        count += rig.count

    interp = numpy.array([located[f"interp{j}"] for j in range(15)])
    pedestal = hold - interp
    vin = interp - pedestal
    middle = numpy.array([(tap_sums[j][0] + tap_sums[j][1]) / 2 for j in range(15)])
    taps = {}
    for j in range(15):
        taps.setdefault(j, []).append(tap_sums[j][0])
        taps.setdefault(j + 1, []).append(tap_sums[j][1])

    # Figures
    for j in range(16):
        print(f"tap_{j:02d}_mv = {(numpy.mean(taps[j]) - corner.threshold(2 * j + 1)) * 1e3:.4f}")
    for j in range(15):
        print(f"interp_{j:02d}_mv = {(vin[j] - middle[j]) * 1e3:.4f}")
        print(f"interp_hold_{j:02d}_mv = {(interp[j] - middle[j]) * 1e3:.4f}")
        print(f"pedestal_{j:02d}_mv = {pedestal[j] * 1e3:.4f}")
    print(f"interp_error_mv = {abs(worst(vin - middle)) * 1e3:.4f}")
    print(f"interp_hold_error_mv = {abs(worst(interp - middle)) * 1e3:.4f}")
    print(f"conversions = {count}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
