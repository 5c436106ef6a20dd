# -----------------------------------------------------------------------------
# benches/sample.py
# Sample deck with the comparator nodes of the netlist in use
# -----------------------------------------------------------------------------
"""Runs benches/sample.sp in batch ngspice and prints its measures.

The deck probes the gates of comparators 0 and 15 by their schematic names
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

DECK = ROOT / "benches" / "sample.sp"
FIGURES = ("gate_error_mv", "pedestal_mv")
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


def deck(corner):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    cells = _stdcells()
    models = sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))
    body = rewrite(corner, DECK.read_text())
    if not body.rstrip().endswith(".end"):
        raise SystemExit(f"{DECK} does not end with .end")
    body = body.rstrip()[:-len(".end")]
    return "\n".join([
        "LATIF sample on the netlist in use",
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


def main():
    corner = corner_from_environment()
    path = corner.folder / "sample_run.sp"
    path.write_text(deck(corner))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (corner.folder / "sample_run.log").write_text(output)

    errors = [line for line in output.splitlines() if ERROR_PATTERN.search(line)]
    if result.returncode or errors:
        print("\n".join(errors[:10]) or f"ngspice exited with {result.returncode}")
        return 1

    numbers = measures(output)
    missing = [name for name in FIGURES if name not in numbers]
    if missing:
        print("not measured: " + ", ".join(missing))
        return 1
    for name, value in numbers.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
