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

The located thresholds then set the model's offsets: each main comparator's
offset is its located threshold less its tap, and each time comparator's
offset is the one that puts the model's interpolated threshold where this
draw located it, on decision-time fits from every conversion of the run. A
full-scale step on latif_core gives the sampler. The model's sine gives
sndr_db and its thresholds dnl_lsb, both printed only when all 31
thresholds were located.
"""

import dataclasses
import sys
import time

import numpy

from latif import characterise, model, sine
from latif.bisect import Target, conversions, search
from latif.rig import ArrayRig, CoreRig, MAIN, INTERP, corner_from_environment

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


def model_figures(corner, located, decisions, sampler):
    """SNDR and DNL of the model with this draw's thresholds."""
    notes = []
    mains = [located[f"main{j}"] for j in range(16)]
    comparators = []
    for j in range(16):
        sides = []
        for sign in (-1, 1):
            try:
                sides.append(decisions.fit_one(j, mains[j], sign).side)
            except characterise.FitError as error:
                sides.append(None)
                notes.append(f"{error}; the other side's fit stands in")
        if sides[0] is None and sides[1] is None:
            raise characterise.FitError(f"comparator {j} has no fit on either side")
        below, above = sides[0] or sides[1], sides[1] or sides[0]
        comparators.append(model.Comparator(corner.threshold(2 * j + 1), mains[j] - corner.threshold(2 * j + 1), below, above))
    sample_tau, pedestal, slope = sampler
    parameters = model.Parameters(corner.vdd, corner.vrefn, corner.vrefp, tuple(comparators), (0.0,) * 15,
                                  sample_tau, pedestal, slope)
    offsets = tuple(model.timecomp_offset_for(parameters, j, located[f"interp{j}"]) for j in range(15))
    parameters = dataclasses.replace(parameters, timecomp=offsets)
    parameters.write(corner.folder / "latif_model.parameters")

    levels = model.thresholds(parameters, corner.folder / "model")
    held = levels + pedestal + slope * (levels - (corner.vrefp + corner.vrefn) / 2)
    wanted = numpy.array([located[f"main{k // 2}"] if k % 2 == 0 else located[f"interp{k // 2}"] for k in range(31)])
    sndr, _ = model.sndr(parameters, corner.folder / "model")
    return {
        "model_mapping_mv": f"{numpy.max(numpy.abs(held - wanted)) * 1e3:.4f}",
        "sample_tau_ns": f"{sample_tau:.4f}",
        "sndr_db": f"{sndr:.3f}",
        "dnl_lsb": f"{sine.dnl_lsb(levels, corner.lsb):.4f}",
    }, notes


def main():
    started = time.process_time()
    corner = corner_from_environment()
    mains = [Target(f"main{j}", corner.threshold(2 * j + 1), 2 * corner.lsb, f"s{j}", MAIN[j]) for j in range(16)]
    planned = conversions(mains, MAIN_STEPS) + 2 * conversions([mains[0]], INTERP_STEPS)
    located = {}
    failures = {}
    decisions = characterise.Decisions(corner.vdd)

    with ArrayRig(corner, corner.folder / "mismatch.log", planned) as rig:
        # Comparators outside a pass sit one LSB above their own tap.
        idle = {f"vs{j}": corner.threshold(2 * j + 1) + corner.lsb for j in range(16)}

        def convert(inputs):
            applied = dict(idle)
            for name, volts in inputs.items():
                applied.update(dict.fromkeys(wiring(name), volts))
            decided = rig.convert(applied)
            decisions.add(rig, {j: applied[f"vs{j}"] for j in range(16)})
            return decided

        found = search(convert, mains, MAIN_STEPS, high=corner.vdd)
        failures.update(found.failures)
        located.update({name: value for name, value in found.values.items() if name not in found.failures})

        for pairs in (range(0, 15, 2), range(1, 15, 2)):
            found = search(convert, interpolated(corner, located, pairs), INTERP_STEPS, high=corner.vdd)
            failures.update(found.failures)
            located.update({name: value for name, value in found.values.items() if name not in found.failures})
        count = rig.count

    # Sampler on the core
    with CoreRig(corner, corner.folder / "mismatch_core.log", characterise.sampler_conversions(),
                 start=corner.threshold(1)) as rig:
        sampler = characterise.sampler_pass(rig, corner)
        count += rig.count

    # Figures, against the nominal thresholds
    for name, why in failures.items():
        print(f"# {name} not located: {why}")
    for j in range(16):
        if f"main{j}" in located:
            print(f"main_{j:02d}_mv = {(located[f'main{j}'] - corner.threshold(2 * j + 1)) * 1e3:.4f}")
    for j in range(15):
        if f"interp{j}" in located:
            print(f"interp_{j:02d}_mv = {(located[f'interp{j}'] - corner.threshold(2 * j + 2)) * 1e3:.4f}")
    if len(located) == 31:
        figures, notes = model_figures(corner, located, decisions, sampler)
        for note in notes:
            print(f"# {note}")
        for name, value in figures.items():
            print(f"{name} = {value}")
    else:
        print("# the model needs all 31 thresholds, so sndr_db and dnl_lsb are not printed")
    print(f"conversions = {count}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
