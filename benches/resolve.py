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

from latif.bisect import Target, locate
from latif.measure import settle_time
from latif.rig import CoreRig, MAIN, INTERP, corner_from_environment

STEPS = 6
OFFSET = 1e-3


def main():
    started = time.process_time()
    corner = corner_from_environment()
    targets = [Target("main0", corner.threshold(1), corner.lsb, "vsrc", MAIN[0]),
               Target("interp0", corner.threshold(2), corner.lsb, "vsrc", INTERP[0])]
    cases = {}

    with CoreRig(corner, corner.folder / "resolve.log", len(targets) * STEPS + 4) as rig:
        located = locate(rig.convert, targets, STEPS, high=corner.vdd)
        for name in ("main0", "interp0"):
            for sign in (1, -1):
                rig.convert({"vsrc": located[name] + sign * OFFSET})
                edge = rig.falling_edge("clk", rig.sample_time() - corner.period / 4, rig.sample_time() + corner.period / 4)
                last = max(settle_time(*rig.trace(node, edge, rig.strobe_time()), corner.vdd) for node in MAIN + INTERP)
                cases[f"{name}_{'above' if sign > 0 else 'below'}"] = (last - edge) * 1e9

    for case, ns in cases.items():
        print(f"{case}_ns = {ns:.3f}")
    print(f"valid_ns = {max(cases.values()):.3f}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
