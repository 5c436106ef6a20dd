# -----------------------------------------------------------------------------
# latif/icarus.py
# Icarus builds and runs for the logic benches
# -----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "latif_model.sv"
ENCODER = ROOT / "rtl" / "latif_encoder.sv"
NETLIST = ROOT / "build" / "encoder" / "latif_encoder_synth.v"

# The benches run for seconds, so a run past this has hung
TIMEOUT = 300


class IcarusError(RuntimeError):
    """A testbench could not be built or run, or did not finish."""


def work_folder(name, given=None):
    """The given folder, else one under SIGNOFF_DIR, else a fresh temporary one."""
    if given:
        folder = pathlib.Path(given)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / name
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix=f"{name}_"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def kit_cell_models():
    """The kit's Verilog models of sg13g2_stdcell, which the gate netlist needs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IcarusError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise IcarusError(f"{path} is missing")
    return files


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise IcarusError(f"{name} is not on PATH")
    return path


def _run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{command[0]} ran past {TIMEOUT} s") from None
    if done.returncode != 0:
        raise IcarusError(f"{' '.join(command)} exited with {done.returncode}:\n"
                          f"{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return done


def build(folder, top, sources, image_name=None, warnings=()):
    """Compiles the sources with iverilog -g2012 and returns the image."""
    for path in sources:
        if not pathlib.Path(path).is_file():
            raise IcarusError(f"{path} is missing")
    image = pathlib.Path(folder) / (image_name or f"{top}.vvp")
    _run([_tool("iverilog"), "-g2012", *warnings, "-s", top, "-o", str(image), *map(str, sources)], folder)
    if not image.is_file():
        raise IcarusError(f"iverilog wrote no {image.name}")
    return image


def simulate(image, folder, plusargs=(), log_name=None):
    """Runs an image and returns its output, which is also kept as a log."""
    done = _run([_tool("vvp"), "-n", str(image), *plusargs], folder)
    output = done.stdout + done.stderr
    (pathlib.Path(folder) / (log_name or f"{pathlib.Path(image).stem}.log")).write_text(output)

    # vvp exits with 0 after some fatal errors, so their text is caught too.
    if re.search(r"^(FATAL|ERROR|Error)\b", output, re.MULTILINE):
        raise IcarusError(f"{image.name} stopped with an error:\n{output[-3000:]}")
    return output


def closing(output, bench, names):
    """The one closing line 'BENCH: a = 1, b = 2' of a run, as integers."""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench}: ")]
    if len(lines) != 1:
        raise IcarusError(f"{bench} printed {len(lines)} closing lines, not 1:\n{output[-3000:]}")
    figures = dict(re.findall(r"(\w+) = (\d+)", lines[0]))
    missing = [name for name in names if name not in figures]
    if missing:
        raise IcarusError(f"{bench} closing line lacks {', '.join(missing)}: {lines[0]}")
    return {name: int(figures[name]) for name in names}
