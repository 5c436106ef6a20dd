# ============================================================================
# test_encoder_bench.py
# Encoder bench and reset test against planted slips
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "latif_encoder.sv"
NETLIST = ROOT / "build" / "encoder" / "latif_encoder_synth.v"
FAULT = ROOT / "tests" / "faults" / "tc_below_transition.patch"

FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def run_bench(script, workdir, *arguments):
    done = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script), "--work", str(workdir), *map(str, arguments)],
        cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
        capture_output=True, text=True, timeout=300)
    return done.returncode, dict((name, int(value)) for name, value in FIGURE.findall(done.stdout)), done


def copy_with(tmp_path, name, old, new):
    source = RTL.read_text()
    assert old in source
    path = tmp_path / name
    path.write_text("// Deliberate test bug, planted by tests/test_encoder_bench.py\n"
                    + source.replace(old, new))
    return path


@pytest.fixture(scope="module")
def netlist():
    assert shutil.which("make"), "make is not on PATH"
    made = subprocess.run(["make", "-f", "Makefile.encoder", "encoder-synth"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert made.returncode == 0, made.stdout + made.stderr
    assert NETLIST.is_file()
    return NETLIST


# ----------------------------------------------------------------------------
# Encoder bench
# ----------------------------------------------------------------------------

def test_bench_passes(tmp_path):
    code, figures, done = run_bench("encoder_bench.py", tmp_path)
    assert code == 0, done.stderr
    assert figures["checks"] >= 15000
    assert figures["failures"] == 0, done.stdout


def test_bench_catches_planted_fault(tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    faulty = tmp_path / "rtl" / "latif_encoder.sv"
    faulty.parent.mkdir()
    shutil.copy(RTL, faulty)
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert faulty.read_text() != RTL.read_text()

    code, figures, done = run_bench("encoder_bench.py", tmp_path / "work", "--rtl", faulty)
    assert code == 0, done.stderr
    assert figures["failures"] > 0


def test_bench_catches_missing_bubble_vote(tmp_path):
    faulty = copy_with(tmp_path, "no_vote.sv", "| (padded[j] & padded[j + 2])", "")
    code, figures, done = run_bench("encoder_bench.py", tmp_path / "work", "--rtl", faulty)
    assert code == 0, done.stderr
    assert figures["failures"] > 0


def test_bench_catches_early_code(tmp_path):
    faulty = copy_with(tmp_path, "early.sv", "posedge clk or negedge rst_n", "negedge clk or negedge rst_n")
    code, figures, done = run_bench("encoder_bench.py", tmp_path / "work", "--rtl", faulty)
    assert code == 0, done.stderr
    assert figures["failures"] > 0


def test_bench_that_cannot_build_fails(tmp_path):
    faulty = copy_with(tmp_path, "broken.sv", "endmodule", "")
    code, figures, done = run_bench("encoder_bench.py", tmp_path / "work", "--rtl", faulty)
    assert code != 0
    assert "failures" not in figures
    assert "encoder_bench" in done.stderr


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def test_reset_passes(netlist, tmp_path):
    code, figures, done = run_bench("encoder_reset.py", tmp_path, "--netlist", netlist)
    assert code == 0, done.stderr
    assert figures["checks"] >= 1000
    assert figures["unknown_outputs_rtl"] == 0
    assert figures["unknown_outputs_gates"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["reset_errors"] == 0


def test_reset_catches_missing_reset(netlist, tmp_path):
    faulty = copy_with(tmp_path, "no_reset.sv", "always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)",
                       "always_ff @(posedge clk)\n        if (1'b0)")
    code, figures, done = run_bench("encoder_reset.py", tmp_path / "work", "--rtl", faulty, "--netlist", netlist)
    assert code == 0, done.stderr
    assert figures["unknown_outputs_rtl"] > 0
    assert figures["unknown_outputs_gates"] == 0
    assert figures["unknown_outputs"] > 0


def test_reset_without_netlist_fails(tmp_path):
    code, figures, done = run_bench("encoder_reset.py", tmp_path / "work", "--netlist", tmp_path / "missing.v")
    assert code != 0
    assert "unknown_outputs" not in figures
    assert "missing.v" in done.stderr
