# -----------------------------------------------------------------------------
# benches/characterise.py
# Model parameters of one corner, with their fits
# -----------------------------------------------------------------------------
"""Characterises the comparators, time comparator and sampler for the model.

The array pass locates the 16 main thresholds on latif_array with split
inputs and sweeps every comparator about its own threshold. The time
comparator's offset comes from the skew search of its bench, and the
sampler's time constant and pedestal from a full-scale step on latif_core.
The model then converts on these parameters and its interpolated thresholds
are printed against the midpoints of the located main thresholds.
"""

import sys
import time

import numpy

from latif import characterise, model
from latif.rig import ArrayRig, CoreRig, corner_from_environment


def main():
    started = time.process_time()
    corner = corner_from_environment()
    decisions = characterise.Decisions(corner.vdd)

    with ArrayRig(corner, corner.folder / "characterise_array.log", characterise.array_conversions()) as rig:
        mains = characterise.array_pass(rig, corner, decisions)
        count = rig.count
    taps = [corner.threshold(2 * j + 1) for j in range(16)]
    comparators, fits = characterise.comparators(decisions, mains, taps)
    decisions.write(corner.folder / "decisions.csv", mains)

    with CoreRig(corner, corner.folder / "characterise_core.log", characterise.sampler_conversions(),
                 start=corner.threshold(1)) as rig:
        sample_tau, pedestal, slope = characterise.sampler_pass(rig, corner)
        count += rig.count
    offset = characterise.timecomp_offset(corner, corner.folder / "tcomp")

    parameters = model.Parameters(corner.vdd, corner.vrefn, corner.vrefp, comparators, (offset,) * 15,
                                  sample_tau, pedestal, slope)
    parameters.write(corner.folder / "latif_model.parameters")
    levels = model.thresholds(parameters, corner.folder / "model")

    # Fits
    print(f"strobe_ns = {decisions.strobe:.4f}")
    for j in range(16):
        for name, fit in zip(("below", "above"), fits[j]):
            print(f"tau_{name}_{j:02d}_ps = {fit.side.tau * 1e3:.3f}")
            print(f"gain_{name}_{j:02d} = {fit.side.gain:.4g}")
            print(f"residual_{name}_{j:02d}_ps = {fit.residual_max * 1e3:.3f}")
    every = [fit for pair in fits for fit in pair]
    print(f"tau_min_ps = {min(fit.side.tau for fit in every) * 1e3:.3f}")
    print(f"tau_max_ps = {max(fit.side.tau for fit in every) * 1e3:.3f}")
    print(f"fit_residual_ps = {max(fit.residual_max for fit in every) * 1e3:.3f}")
    print(f"fit_points = {min(fit.points for fit in every)}")
    print(f"timecomp_offset_ps = {offset * 1e3:.4f}")
    print(f"sample_tau_ns = {sample_tau:.4f}")
    print(f"pedestal_mv = {pedestal * 1e3:.4f}")
    print(f"pedestal_slope = {slope:.6f}")

    # Decision time of comparator 0, 1 mV from its threshold, both sides
    slowest = max(side.time(1e-3, corner.vdd) for side in (comparators[0].below, comparators[0].above))
    print(f"decision_1mv_ns = {slowest:.4f}")

    # The model's thresholds against the located main ones
    for j in range(16):
        print(f"main_{j:02d}_mv = {(mains[j] - taps[j]) * 1e3:.4f}")
    middles = (numpy.array(mains[:-1]) + numpy.array(mains[1:])) / 2
    interpolated = levels[1::2] + pedestal + slope * (levels[1::2] - (corner.vrefp + corner.vrefn) / 2)
    for j in range(15):
        print(f"model_interp_{j:02d}_mv = {(interpolated[j] - middles[j]) * 1e3:.4f}")
    print(f"conversions = {count}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
