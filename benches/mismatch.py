# -----------------------------------------------------------------------------
# benches/mismatch.py
# Thresholds of one mismatch draw of latif_array, in three passes
# -----------------------------------------------------------------------------
"""Locates all 31 thresholds of latif_array for the seed that signoff sets.

Pass one steps the 16 main thresholds together, each comparator on its own
input. Pass two joins the inputs of the even pairs (0 and 1, 2 and 3, ...) and
steps their interpolated thresholds together, pass three the odd pairs.
"""

import sys
import time

from latif.bisect import Target, conversions, locate
from latif.rig import ArrayRig, MAIN, INTERP, corner_from_environment

STEPS = 6


def passes(corner):
    main = [Target(f"main{j}", corner.threshold(2 * j + 1), corner.lsb, f"s{j}", MAIN[j]) for j in range(16)]
    even = [Target(f"interp{j}", corner.threshold(2 * j + 2), corner.lsb, f"p{j}", INTERP[j]) for j in range(0, 15, 2)]
    odd = [Target(f"interp{j}", corner.threshold(2 * j + 2), corner.lsb, f"p{j}", INTERP[j]) for j in range(1, 15, 2)]
    return main, even, odd


def wiring(name):
    """Sources behind one search input: s<j> is comparator j, p<j> joins j and j+1."""
    j = int(name[1:])
    return [f"vs{j}"] if name[0] == "s" else [f"vs{j}", f"vs{j + 1}"]


def main():
    started = time.process_time()
    corner = corner_from_environment()
    steps = passes(corner)
    located = {}

    with ArrayRig(corner, corner.folder / "mismatch.log", sum(conversions(group, STEPS) for group in steps)) as rig:
        for group in steps:
            # Comparators outside this pass sit one LSB above their own tap.
            idle = {f"vs{j}": corner.threshold(2 * j + 1) + corner.lsb for j in range(16)}

            def convert(inputs):
                applied = dict(idle)
                for name, volts in inputs.items():
                    applied.update(dict.fromkeys(wiring(name), volts))
                return rig.convert(applied)

            located.update(locate(convert, group, STEPS, high=corner.vdd))
        count = rig.count

    # Figures, against the nominal thresholds
    for j in range(16):
        print(f"main_{j:02d}_mv = {(located[f'main{j}'] - corner.threshold(2 * j + 1)) * 1e3:.4f}")
    for j in range(15):
        print(f"interp_{j:02d}_mv = {(located[f'interp{j}'] - corner.threshold(2 * j + 2)) * 1e3:.4f}")
    print(f"conversions = {count}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
