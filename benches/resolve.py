# -----------------------------------------------------------------------------
# benches/resolve.py
# Latch outputs valid after the sampling edge, 1 mV from a threshold
# -----------------------------------------------------------------------------
"""Holds the input 1 mV either side of the located main threshold 0 and of
the located interpolated threshold 0, and times the last th or tc to settle
within 10% of a rail after the CLK falling edge. Every th, and every tc
within two LSB of the input, must also settle to the value that the input
asks for. A time comparator further away races two comparators that both
have a large overdrive, and the encoder never reads it.
"""

import sys
import time

from latif.bisect import Target, conversions, locate
from latif.measure import settle_time
from latif.rig import CoreRig, MAIN, INTERP, corner_from_environment

STEPS = 6
OFFSET = 1e-3
READ_LSB = 2


def expected(corner, vin, located):
    """Output levels for an input, from the located thresholds where known."""
    levels = {}
    for j, node in enumerate(MAIN):
        levels[node] = vin > located.get(f"main{j}", corner.threshold(2 * j + 1))
    for j, node in enumerate(INTERP):
        if abs(vin - corner.threshold(2 * j + 2)) < READ_LSB * corner.lsb:
            levels[node] = vin > located.get(f"interp{j}", corner.threshold(2 * j + 2))
    return levels


def main():
    started = time.process_time()
    corner = corner_from_environment()
    targets = [Target("main0", corner.threshold(1), corner.lsb, "vsrc", MAIN[0]),
               Target("interp0", corner.threshold(2), corner.lsb, "vsrc", INTERP[0])]
    cases = {}
    wrong = []

    # Each case is held for one conversion before the one that is timed.
    with CoreRig(corner, corner.folder / "resolve.log", conversions(targets, STEPS) + 8,
                 start=corner.threshold(1)) as rig:
        located = locate(rig.convert, targets, STEPS, high=corner.vdd)
        for name in ("main0", "interp0"):
            for sign in (1, -1):
                vin = located[name] + sign * OFFSET
                rig.convert({"vsrc": vin})
                readings = rig.convert({"vsrc": vin})
                case = f"{name}_{'above' if sign > 0 else 'below'}"
                for node, high in expected(corner, vin, located).items():
                    if (readings[node] > corner.vdd / 2) != high:
                        wrong.append(f"{case} {node}")
                edge = rig.falling_edge("clk", rig.sample_time() - corner.period / 4, rig.sample_time() + corner.period / 4)
                last = max(settle_time(*rig.trace(node, edge, rig.strobe_time()), corner.vdd) for node in MAIN + INTERP)
                cases[case] = (last - edge) * 1e9
        count = rig.count

    for case, ns in cases.items():
        print(f"{case}_ns = {ns:.3f}")
    print(f"wrong_outputs = {len(wrong)}")
    print(f"conversions = {count}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    if wrong:
        print("outputs at the wrong level: " + ", ".join(wrong))
        return 1
    print(f"valid_ns = {max(cases.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
