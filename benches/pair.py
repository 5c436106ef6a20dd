# -----------------------------------------------------------------------------
# benches/pair.py
# Main and interpolated thresholds of latif_core by bisection
# -----------------------------------------------------------------------------
"""Locates the 16 main and 15 interpolated thresholds of latif_core.

Each interpolated threshold is held to the midpoint of its two tap voltages,
read when con falls, and to the midpoint of the two located main thresholds.
"""

import sys
import time

import numpy

from latif.bisect import Target, locate
from latif.measure import worst
from latif.rig import CoreRig, MAIN, INTERP, corner_from_environment

STEPS = 6


def targets(corner):
    mains = [Target(f"main{j}", corner.threshold(2 * j + 1), corner.lsb, "vsrc", MAIN[j]) for j in range(16)]
    interps = [Target(f"interp{j}", corner.threshold(2 * j + 2), corner.lsb, "vsrc", INTERP[j]) for j in range(15)]
    return mains, interps


def main():
    started = time.process_time()
    corner = corner_from_environment()
    mains, interps = targets(corner)
    taps = []

    with CoreRig(corner, corner.folder / "pair.log", (len(mains) + len(interps)) * STEPS) as rig:
        def convert(inputs):
            decisions = rig.convert(inputs)
            fall = rig.falling_edge("xdut.con", rig.sample_time(), rig.sample_time() + corner.period / 4)
            taps.append([rig.session.value(f"xdut.xarray.tap{j}", fall) for j in range(16)])
            return decisions

        located = locate(convert, mains + interps, STEPS, high=corner.vdd)
        count = rig.count

    tap = numpy.mean(taps, axis=0)
    main = numpy.array([located[f"main{j}"] for j in range(16)])
    interp = numpy.array([located[f"interp{j}"] for j in range(15)])
    to_taps = interp - (tap[:-1] + tap[1:]) / 2
    to_mains = interp - (main[:-1] + main[1:]) / 2

    # Figures
    for j in range(16):
        print(f"tap_{j:02d}_mv = {(tap[j] - corner.threshold(2 * j + 1)) * 1e3:.4f}")
        print(f"main_{j:02d}_mv = {(main[j] - corner.threshold(2 * j + 1)) * 1e3:.4f}")
    for j in range(15):
        print(f"interp_{j:02d}_mv = {to_taps[j] * 1e3:.4f}")
        print(f"interp_main_{j:02d}_mv = {to_mains[j] * 1e3:.4f}")
    print(f"interp_error_mv = {abs(worst(to_taps)) * 1e3:.4f}")
    print(f"interp_main_error_mv = {abs(worst(to_mains)) * 1e3:.4f}")
    print(f"conversions = {count}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
