# -----------------------------------------------------------------------------
# benches/mismatch.py
# Thresholds of one mismatch draw of latif_array, in three passes
# -----------------------------------------------------------------------------
"""Locates all 31 thresholds of latif_array for the seed that signoff sets.

Pass one steps the 16 main thresholds together, each comparator on its own
input, in brackets of two LSB either side of nominal. Pass two joins the
inputs of the even pairs (0 and 1, 2 and 3, ...) and steps their
interpolated thresholds together, pass three the odd pairs. Each
interpolated bracket is centred on the midpoint of the two main thresholds
that this draw located. A threshold that cannot be located prints no figure,
so it voids only its own row; a failed simulation still fails the run.
"""

import sys
import time

from latif.bisect import Target, conversions, search
from latif.rig import ArrayRig, MAIN, INTERP, corner_from_environment

# Cells of 0.49 mV in both kinds of pass
MAIN_STEPS = 7
INTERP_STEPS = 6


def wiring(name):
    """Sources behind one search input: s<j> is comparator j, p<j> joins j and j+1."""
    j = int(name[1:])
    return [f"vs{j}"] if name[0] == "s" else [f"vs{j}", f"vs{j + 1}"]


def interpolated(corner, located, pairs):
    targets = []
    for j in pairs:
        low, high = located.get(f"main{j}"), located.get(f"main{j + 1}")
        centre = (low + high) / 2 if low is not None and high is not None else corner.threshold(2 * j + 2)
        targets.append(Target(f"interp{j}", centre, corner.lsb, f"p{j}", INTERP[j]))
    return targets


def main():
    started = time.process_time()
    corner = corner_from_environment()
    mains = [Target(f"main{j}", corner.threshold(2 * j + 1), 2 * corner.lsb, f"s{j}", MAIN[j]) for j in range(16)]
    planned = conversions(mains, MAIN_STEPS) + 2 * conversions([mains[0]], INTERP_STEPS)
    located = {}
    failures = {}

    with ArrayRig(corner, corner.folder / "mismatch.log", planned) as rig:
        # Comparators outside a pass sit one LSB above their own tap.
        idle = {f"vs{j}": corner.threshold(2 * j + 1) + corner.lsb for j in range(16)}

        def convert(inputs):
            applied = dict(idle)
            for name, volts in inputs.items():
                applied.update(dict.fromkeys(wiring(name), volts))
            return rig.convert(applied)

        found = search(convert, mains, MAIN_STEPS, high=corner.vdd)
        failures.update(found.failures)
        located.update({name: value for name, value in found.values.items() if name not in found.failures})

        for pairs in (range(0, 15, 2), range(1, 15, 2)):
            found = search(convert, interpolated(corner, located, pairs), INTERP_STEPS, high=corner.vdd)
            failures.update(found.failures)
            located.update({name: value for name, value in found.values.items() if name not in found.failures})
        count = rig.count

    # Figures, against the nominal thresholds
    for name, why in failures.items():
        print(f"# {name} not located: {why}")
    for j in range(16):
        if f"main{j}" in located:
            print(f"main_{j:02d}_mv = {(located[f'main{j}'] - corner.threshold(2 * j + 1)) * 1e3:.4f}")
    for j in range(15):
        if f"interp{j}" in located:
            print(f"interp_{j:02d}_mv = {(located[f'interp{j}'] - corner.threshold(2 * j + 2)) * 1e3:.4f}")
    print(f"conversions = {count}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
