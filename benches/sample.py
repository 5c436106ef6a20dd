# -----------------------------------------------------------------------------
# benches/sample.py
# Sample decks with the comparator nodes of the netlist in use
# -----------------------------------------------------------------------------
"""Runs a deck on latif_core in batch ngspice and prints its measures.

The deck (benches/sample.sp unless another is named, with the figures it
must print) probes the gates of comparators 0 and 15 by their schematic names
(xs0.xa.gp). An extracted latif_slice is flat and names the same net
xs0.xa_gp, so the deck is rewritten with the names that the netlist holds.
"""

import os
import pathlib
import re
import subprocess
import sys

from latif.ngspice import ERROR_PATTERN
from latif.rig import ROOT, _stdcells, comparator_node, corner_from_environment

LEVELS = ("055", "065", "080", "095", "105")
DECKS = {
    "sample": ("gate_error_mv", "pedestal_mv"),
    "aperture": tuple(f"{kind}_{k}" for k in range(1, 2 * len(LEVELS) + 1) for kind in ("pin", "gate")),
}
SLOPE = re.compile(r"^\.param\s+slope\s*=\s*(\S+)\s*$", re.MULTILINE)
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NODE = re.compile(r"\bxs(\d+)\.(xa|xb)\.(\w+)")


def rewrite(corner, text):
    """Deck body behind the corner's header and netlist, nodes renamed."""
    body = []
    for line in text.splitlines()[1:]:
        if line.startswith(".param vdd="):
            continue
        if line.startswith(".include benches/"):
            line = f'.include "{ROOT}/{line.split()[1]}"'
        body.append(line)
    body = "\n".join(body)

    def rename(match):
        j = 2 * int(match.group(1)) + (match.group(2) == "xb")
        return comparator_node(corner, j, match.group(3))

    return NODE.sub(rename, body)


def deck(corner, name="sample"):
    source = ROOT / "benches" / f"{name}.sp"
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    cells = _stdcells()
    models = sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))
    body = rewrite(corner, source.read_text())
    if not body.rstrip().endswith(".end"):
        raise SystemExit(f"{source} does not end with .end")
    body = body.rstrip()[:-len(".end")]
    return "\n".join([
        f"LATIF {name} on the netlist in use",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{cells}"',
        body,
        ".control",
        "set num_threads=1",
        *(f"pre_osdi {path}" for path in models),
        ".endc",
        ".end",
        "",
    ])


def measures(output):
    """Measures printed by ngspice, the last line of each name standing.

    A measure that refers to others is printed as failed when they are not
    known, so a name whose last line is not a number has no value.
    """
    printed = {}
    for line in output.splitlines():
        match = MEASURE.match(line)
        if match:
            printed[match.group(1)] = match.group(2)
    numbers = {}
    for name, value in printed.items():
        try:
            numbers[name] = float(value)
        except ValueError:
            continue
    return numbers


def ramp_slope(text):
    """Slope of the aperture deck's ramps (V/s), from its .param line."""
    found = SLOPE.findall(text)
    if len(found) != 1:
        raise SystemExit("the aperture deck sets no single ramp slope")
    return float(found[0])


def instants(numbers, slope):
    """Sampling instant at each level from its rising and falling ramp (ns).

    The gate holds the pin's value at the instant plus the pedestal, and the
    pedestal is the same on both ramps of a level, so half the difference of
    (gate - pin) on the two, over the slope, is the instant against the
    fall of ph1e. A negative instant lies before it.
    """
    result = {}
    for index, level in enumerate(LEVELS):
        up, down = 2 * index + 1, 2 * index + 2
        rising = numbers[f"gate_{up}"] - numbers[f"pin_{up}"]
        falling = numbers[f"gate_{down}"] - numbers[f"pin_{down}"]
        result[level] = (rising - falling) / (2 * slope) * 1e9
    return result


def aperture_figures(numbers, slope):
    instant = instants(numbers, slope)
    figures = {f"instant_{level}_ns": value for level, value in instant.items()}
    figures["spread_ns"] = max(instant.values()) - min(instant.values())
    return figures


def main(arguments):
    name = arguments[0] if arguments else "sample"
    if name not in DECKS or len(arguments) > 1:
        raise SystemExit(f"usage: sample.py [{' | '.join(DECKS)}]")
    corner = corner_from_environment()
    path = corner.folder / f"{name}_run.sp"
    path.write_text(deck(corner, name))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (corner.folder / f"{name}_run.log").write_text(output)

    errors = [line for line in output.splitlines() if ERROR_PATTERN.search(line)]
    if result.returncode or errors:
        print("\n".join(errors[:10]) or f"ngspice exited with {result.returncode}")
        return 1

    numbers = measures(output)
    missing = [figure for figure in DECKS[name] if figure not in numbers]
    if missing:
        print("not measured: " + ", ".join(missing))
        return 1
    if name == "aperture":
        slope = ramp_slope((ROOT / "benches" / "aperture.sp").read_text())
        numbers.update(aperture_figures(numbers, slope))
    for figure, value in numbers.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
