# ============================================================================
# test_encoder.py
# Encoder RTL, d_cosim build and gate netlist tests
# ============================================================================

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "encoder"
RTL = ROOT / "rtl" / "latif_encoder.sv"
TESTBENCH = CASES / "latif_encoder_tb.sv"

PORT_LINE = (
    ".subckt latif_encoder_gates clk rst_n "
    + " ".join(f"therm{j}" for j in reversed(range(16))) + " "
    + " ".join(f"tc{j}" for j in reversed(range(15))) + " "
    + " ".join(f"code{j}" for j in reversed(range(5)))
    + " vdd vss"
)

CLOSING = re.compile(r"latif_encoder_tb: (\d+) checks, (\d+) failures")
MEASURE = re.compile(r"^(code_\w+)\s*=\s*(\S+)", re.MULTILINE)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root) / "ihp-sg13g2"
    assert kit.is_dir(), f"{kit} is missing"
    return kit


def run(command, cwd, timeout=120, env=None):
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True,
                          text=True, timeout=timeout)


def run_testbench(design_files, workdir):
    image = workdir / "testbench.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-o", str(image),
                    str(TESTBENCH), *map(str, design_files)], workdir)
    assert compiled.returncode == 0, compiled.stderr
    simulated = run([tool("vvp"), "-n", str(image)], workdir)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    closing = CLOSING.findall(simulated.stdout)
    assert len(closing) == 1, "testbench did not finish:\n" + simulated.stdout[-2000:]
    checks, failures = map(int, closing[0])
    return checks, failures, simulated.stdout


def measured_codes(output):
    return {name: float(value) for name, value in MEASURE.findall(output)}


def check_codes(output, expected):
    codes = measured_codes(output)
    missing = sorted(set(expected) - set(codes))
    assert not missing, f"no value for {missing}:\n{output[-3000:]}"
    wrong = {name: codes[name] for name, code in expected.items()
             if abs(codes[name] - code) > 0.05}
    assert not wrong, f"codes off: {wrong}, expected {expected}"


@pytest.fixture(scope="module")
def built():
    tool("make")
    made = run([tool("make"), "-f", "Makefile.encoder", "encoder"], ROOT, timeout=300)
    assert made.returncode == 0, made.stdout + made.stderr
    for name in ("latif_encoder_cosim.vvp", "latif_encoder_synth.v",
                 "latif_encoder.spice"):
        assert (BUILD / name).is_file(), f"{name} was not built"
    return BUILD


# ----------------------------------------------------------------------------
# RTL in Icarus
# ----------------------------------------------------------------------------

def test_rtl_testbench(tmp_path):
    checks, failures, output = run_testbench([RTL], tmp_path)
    assert checks >= 500
    assert failures == 0, output


def test_testbench_catches_zero_padding(tmp_path):
    source = RTL.read_text()
    padded = "assign padded = {1'b0, therm, 1'b1};"
    assert padded in source
    faulty = tmp_path / "latif_encoder_zero_padding.sv"
    faulty.write_text(
        "// Deliberate test bug: comparator -1 is padded with 0.\n"
        + source.replace(padded, "assign padded = {1'b0, therm, 1'b0};"))
    checks, failures, _ = run_testbench([faulty], tmp_path)
    assert checks >= 500
    assert failures > 0


def test_gate_netlist_testbench(built, tmp_path):
    models = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [built / "latif_encoder_synth.v",
             models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
    for path in files:
        assert path.is_file(), f"{path} is missing"
    checks, failures, output = run_testbench(files, tmp_path)
    assert checks >= 500
    assert failures == 0, output


# ----------------------------------------------------------------------------
# d_cosim in ngspice
# ----------------------------------------------------------------------------

def test_cosim_deck(built):
    deck = CASES / "encoder_cosim.sp"
    assert deck.is_file()

    # d_cosim opens the .vvp relative to the working directory.
    result = run([tool("ngspice"), "-b", str(deck)], ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    check_codes(result.stdout, {
        "code_0u9": 0, "code_1u2": 0, "code_1u9": 0,
        "code_2u4": 1, "code_3u4": 2, "code_4u4": 0, "code_5u4": 17,
        "code_6u4": 30, "code_7u4": 29, "code_8u4": 31, "code_9u4": 6,
        "code_10u4": 11,
    })


# ----------------------------------------------------------------------------
# Gate netlist on transistors
# ----------------------------------------------------------------------------

def test_gate_spice_ports(built):
    lines = (built / "latif_encoder.spice").read_text().splitlines()
    assert "generated" in " ".join(lines[:3]).lower()
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    assert subckt == [PORT_LINE]


def test_spice_writer_rejects_unknown_cell(tmp_path):
    netlist = {"creator": "test", "modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "y": {"direction": "output", "bits": [3]}},
        "cells": {"u1": {"type": "sg13g2_nokit_1",
                         "connections": {"A": [2], "Y": [3]}}},
        "netnames": {},
    }}}
    (tmp_path / "top.json").write_text(json.dumps(netlist))
    (tmp_path / "cells.spice").write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    result = run([tool("python3"), str(ROOT / "rtl" / "netlist_to_spice.py"),
                  "--netlist", "top.json", "--cells", "cells.spice", "--top", "top",
                  "--subckt", "top_gates", "--output", "top.spice"], tmp_path)
    assert result.returncode != 0
    assert "sg13g2_nokit_1" in result.stderr
    assert not (tmp_path / "top.spice").exists()


def test_gate_spice_deck(built, tmp_path):
    kit = pdk_root()
    deck = CASES / "encoder_gates.sp"
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    for path in (deck, spiceinit, kit / "libs.ref" / "sg13g2_stdcell" / "spice"
                 / "sg13g2_stdcell.spice"):
        assert path.is_file(), f"{path} is missing"
    osdi = kit / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    assert osdi.is_file(), f"{osdi} is missing"

    # The kit's .spiceinit finds its OSDI files through PDK, which must name
    # this kit whatever the shell has set.
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = run([tool("ngspice"), "-b", str(deck)], tmp_path, timeout=300, env=env)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "too small" not in result.stdout + result.stderr
    check_codes(result.stdout, {
        "code_40n": 0, "code_90n": 0, "code_190n": 1, "code_290n": 30,
        "code_390n": 2,
    })
