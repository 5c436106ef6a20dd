# -----------------------------------------------------------------------------
# benches/encoder_reset.py
# Encoder reset test on the RTL and the gate netlist
# -----------------------------------------------------------------------------
"""Runs benches/encoder_reset.sv on the encoder RTL and on its synthesised
netlist with the kit's cell models, and prints the unknown outputs of both.
The netlist comes from 'make encoder-synth' and must be there.
"""

import argparse
import pathlib
import sys

from latif import icarus

BENCH = icarus.ROOT / "benches" / "encoder_reset.sv"
FIGURES = ["checks", "unknown_outputs", "reset_errors"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(icarus.ENCODER), help="encoder source")
    parser.add_argument("--netlist", default=str(icarus.NETLIST), help="synthesised encoder")
    parser.add_argument("--work", help="work folder (default: under SIGNOFF_DIR, else a new temporary one)")
    arguments = parser.parse_args()

    folder = icarus.work_folder("encoder_reset", arguments.work)
    designs = {
        "rtl": [pathlib.Path(arguments.rtl)],
        "gates": [pathlib.Path(arguments.netlist)],
    }
    results = {}
    try:
        designs["gates"] += icarus.kit_cell_models()
        for name, sources in designs.items():
            image = icarus.build(folder, "encoder_reset", [icarus.MODEL, *sources, BENCH],
                                 f"encoder_reset_{name}.vvp")
            output = icarus.simulate(image, folder, ["+seed=1"], f"encoder_reset_{name}.log")
            results[name] = icarus.closing(output, "encoder_reset", FIGURES)
            if results[name]["checks"] == 0:
                raise icarus.IcarusError(f"the {name} run made no checks")
            for line in output.splitlines():
                if line.startswith(("UNKNOWN", "NONZERO")):
                    print(f"# {name}: {line}")
    except (icarus.IcarusError, OSError) as error:
        print(f"encoder_reset: {error}", file=sys.stderr)
        return 1

    for name, figures in results.items():
        print(f"unknown_outputs_{name} = {figures['unknown_outputs']}")
        print(f"reset_errors_{name} = {figures['reset_errors']}")
    print(f"checks = {sum(figures['checks'] for figures in results.values())}")
    print(f"reset_errors = {sum(figures['reset_errors'] for figures in results.values())}")
    print(f"unknown_outputs = {sum(figures['unknown_outputs'] for figures in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
