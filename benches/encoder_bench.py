# -----------------------------------------------------------------------------
# benches/encoder_bench.py
# Encoder testbench around the model, typical and mismatched
# -----------------------------------------------------------------------------
"""Runs benches/encoder_bench.sv once with the model's typical defaults and
once for each mismatch draw below, and prints the summed checks and failures.
The mismatch parameter files are written here at run time from fixed seeds.
"""

import argparse
import pathlib
import sys

import numpy

from latif import icarus
from latif.model import Comparator, Parameters, Side

BENCH = icarus.ROOT / "benches" / "encoder_bench.sv"

# Mismatch draws: seed, comparator offset sigma (V), time comparator offset
# sigma (ns), pedestal (V) and pedestal slope
DRAWS = {
    "mismatch_1": (1, 4e-3, 0.02, 1e-3, 0.01),
    "mismatch_2": (2, 6e-3, 0.05, -3e-3, -0.02),
}


def mismatch(seed, offset_sigma, time_sigma, pedestal, slope):
    """Typical parameters with random offsets and unequal comparator speeds."""
    generator = numpy.random.default_rng(seed)
    vrefn, vrefp = 0.55, 1.05
    lsb = (vrefp - vrefn) / 32

    def side():
        return Side(strobe=float(generator.uniform(0.8, 1.2)),
                    tau=float(generator.uniform(0.08, 0.12)),
                    gain=float(generator.uniform(4.0, 6.0)))

    comparators = tuple(
        Comparator(vrefn + (2 * j + 1) * lsb, float(generator.normal(0.0, offset_sigma)), side(), side())
        for j in range(16))
    timecomp = tuple(float(offset) for offset in generator.normal(0.0, time_sigma, 15))
    return Parameters(1.2, vrefn, vrefp, comparators, timecomp,
                      sample_tau=0.5, pedestal=pedestal, pedestal_slope=slope)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(icarus.ENCODER), help="encoder source")
    parser.add_argument("--work", help="work folder (default: under SIGNOFF_DIR, else a new temporary one)")
    arguments = parser.parse_args()

    folder = icarus.work_folder("encoder_bench", arguments.work)
    total = {"checks": 0, "failures": 0}
    try:
        image = icarus.build(folder, "encoder_bench",
                             [icarus.MODEL, pathlib.Path(arguments.rtl), BENCH])
        runs = {"typical": []}
        for name, draw in DRAWS.items():
            path = folder / f"{name}.parameters"
            mismatch(*draw).write(path)
            runs[name] = [f"+model={path}"]

        for number, (name, plusargs) in enumerate(runs.items()):
            output = icarus.simulate(image, folder, [*plusargs, f"+seed={number + 1}"], f"{name}.log")
            figures = icarus.closing(output, "encoder_bench", ["checks", "failures"])
            print(f"# {name}: {figures['checks']} checks, {figures['failures']} failures")
            for line in output.splitlines():
                if line.startswith(("FAIL", "group")):
                    print(f"#   {line}")
            if figures["checks"] == 0:
                raise icarus.IcarusError(f"{name} made no checks")
            for key in total:
                total[key] += figures[key]
    except (icarus.IcarusError, OSError, ValueError) as error:
        print(f"encoder_bench: {error}", file=sys.stderr)
        return 1

    print(f"checks = {total['checks']}")
    print(f"failures = {total['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
