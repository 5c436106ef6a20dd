# -----------------------------------------------------------------------------
# benches/resolve.py
# Latch outputs valid after the sampling edge, 1 mV from a threshold
# -----------------------------------------------------------------------------
"""Holds the input 1 mV either side of the located main threshold 0 and of
the located interpolated threshold 0, and times the last th or tc to settle
within 10% of a rail after the CLK falling edge.
"""

import sys
import time

import numpy

from latif.bisect import Target, locate
from latif.rig import CoreRig, MAIN, INTERP, corner_from_environment

STEPS = 6
OFFSET = 1e-3


def settled(times, data, vdd):
    """Time after which data stays within 10% of the rail that it ends at."""
    rail = vdd if data[-1] > vdd / 2 else 0.0
    outside = numpy.flatnonzero(numpy.abs(data - rail) > 0.1 * vdd)
    if len(outside) == 0:
        return times[0]
    if outside[-1] == len(data) - 1:
        raise ValueError("output not settled at the strobe")
    return times[outside[-1] + 1]


def main():
    started = time.process_time()
    corner = corner_from_environment()
    targets = [Target("main0", corner.threshold(1), corner.lsb, "vsrc", MAIN[0]),
               Target("interp0", corner.threshold(2), corner.lsb, "vsrc", INTERP[0])]
    worst = {}

    with CoreRig(corner, corner.folder / "resolve.log", len(targets) * STEPS + 4) as rig:
        located = locate(rig.convert, targets, STEPS, high=corner.vdd)
        for name in ("main0", "interp0"):
            for sign in (1, -1):
                rig.convert({"vsrc": located[name] + sign * OFFSET})
                edge = rig.falling_edge("clk", rig.sample_time() - corner.period / 4, rig.sample_time() + corner.period / 4)
                last = max(settled(*rig.trace(node, edge, rig.strobe_time()), corner.vdd) for node in MAIN + INTERP)
                worst[f"{name}_{'above' if sign > 0 else 'below'}"] = (last - edge) * 1e9

    for case, ns in worst.items():
        print(f"{case}_ns = {ns:.3f}")
    print(f"valid_ns = {max(worst.values()):.3f}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
