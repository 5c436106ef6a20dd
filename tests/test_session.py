# -----------------------------------------------------------------------------
# tests/test_session.py
# ngspice session stepped through one transient on an RC
# -----------------------------------------------------------------------------
import math
import pathlib

import numpy
import pytest

from latif.ngspice import LIBRARY, Session, SimulationError

CASES = pathlib.Path(__file__).parent / "cases"
TAU   = 1e-6
STEP  = 10e-9
STOP  = 10e-6

pytestmark = pytest.mark.skipif(not LIBRARY.exists(), reason=f"{LIBRARY} is not installed")


def deck(name):
    return (CASES / name).read_text()


@pytest.fixture
def session(tmp_path):
    with Session(deck("session_rc.sp"), tmp_path / "ngspice.log") as rc:
        rc.transient(STEP, STOP)
        yield rc


def charged(start, target, elapsed):
    return target + (start - target) * math.exp(-elapsed / TAU)


# --- Stop, alter and resume --------------------------------------------------

def test_alter_moves_the_node_in_one_transient(session, tmp_path):
    session.advance(2e-6)
    assert abs(session.value("out", 2e-6)) < 1e-9

    session.alter("vin", 1.0)
    session.advance(3e-6)
    assert session.value("in", 2.5e-6) == pytest.approx(1.0, abs=1e-9)
    for t in (2.5e-6, 3e-6):
        assert session.value("out", t) == pytest.approx(charged(0.0, 1.0, t - 2e-6), rel=2e-3)

    top = session.value("out", 3e-6)
    session.alter("vin", 0.25)
    session.advance(5e-6)
    assert session.value("out", 5e-6) == pytest.approx(charged(top, 0.25, 2e-6), rel=2e-3)

    # The record still starts at zero, so nothing was rerun
    assert abs(session.value("out", 1e-6)) < 1e-9
    assert session.value("out", 3e-6) == pytest.approx(top, rel=1e-12)
    log = (tmp_path / "ngspice.log").read_text()
    assert log.count("> tran ") == 1
    assert log.count("> resume") == 2


def test_alter_before_the_first_advance_sets_the_operating_point(session):
    session.alter("vin", -0.5)
    session.advance(1e-6)
    assert session.value("out", 0.0) == pytest.approx(-0.5, abs=1e-9)


def test_advance_lands_on_the_requested_time(session):
    times = []
    for k in range(1, 21):
        session.advance(k * 0.37e-6)
        times.append(session.vector("time")[-1])
    assert numpy.allclose(times, 0.37e-6 * numpy.arange(1, 21), rtol=1e-9, atol=0)
    assert numpy.all(numpy.diff(session.vector("time")) >= 0)
    session.advance(STOP)


def test_vector_is_the_whole_record(session):
    session.advance(2e-6)
    session.alter("vin", 1.0)
    session.advance(4e-6)
    times, out = session.vector("time"), session.vector("v(out)")
    assert len(times) == len(out) > 100
    assert times[0] == 0.0 and times[-1] == pytest.approx(4e-6, rel=1e-9)
    late = times > 2e-6
    assert numpy.allclose(out[late], 1 - numpy.exp(-(times[late] - 2e-6) / TAU), atol=2e-3)
    with pytest.raises(SimulationError, match="no such vector"):
        session.vector("nonode")


def test_values_reads_many(session):
    session.advance(1e-6)
    session.alter("vin", 1.0)
    session.advance(2e-6)
    read = session.values(["in", "out"], 1.5e-6)
    assert read["in"] == pytest.approx(1.0, abs=1e-9)
    assert read["out"] == pytest.approx(charged(0.0, 1.0, 0.5e-6), rel=2e-3)


# --- Records that end early --------------------------------------------------

def test_read_past_the_record_raises(session):
    session.advance(2e-6)
    with pytest.raises(SimulationError, match="record ends"):
        session.value("out", 2.5e-6)
    with pytest.raises(ValueError):
        session.value("out", math.nan)
    with pytest.raises(SimulationError, match="no such vector"):
        session.value("nonode", 1e-6)


def test_record_short_of_the_advance_raises(session, monkeypatch):
    monkeypatch.setattr(session, "_breakpoint", lambda t: f"stop when time >= {t / 2!r}")
    with pytest.raises(SimulationError, match="record ends at .* before"):
        session.advance(2e-6)


def test_a_second_transient_raises(session):
    session.advance(2e-6)
    session.command(f"tran {STEP!r} {STOP!r}")
    with pytest.raises(SimulationError, match="left plot tran1"):
        session.advance(3e-6)


def test_read_before_any_advance_raises(session):
    with pytest.raises(SimulationError, match="no transient record"):
        session.value("out", 0.0)
    with pytest.raises(SimulationError, match="no transient record"):
        session.vector("time")


def test_advance_guards(session):
    session.advance(2e-6)
    with pytest.raises(ValueError):
        session.advance(1e-6)
    with pytest.raises(ValueError):
        session.advance(2 * STOP)
    with pytest.raises(SimulationError):
        session.transient(STEP, STOP)


# --- ngspice errors ----------------------------------------------------------

def test_unknown_device_raises(session):
    with pytest.raises(SimulationError, match="no such device"):
        session.alter("vnone", 1.0)


def test_timestep_too_small_raises(tmp_path):
    with Session(deck("session_clamp.sp"), tmp_path / "clamp.log") as clamp:
        clamp.transient(STEP, STOP)
        clamp.advance(1e-6)
        clamp.alter("vin", 1.0)
        with pytest.raises(SimulationError, match="Timestep too small"):
            clamp.advance(5e-6)


def test_netlist_error_raises_and_the_next_session_runs(tmp_path):
    with pytest.raises(SimulationError, match="Undefined parameter"):
        Session(deck("session_undefined.sp"), tmp_path / "undefined.log")
    assert "rload" in (tmp_path / "undefined.log").read_text()

    with Session(deck("session_rc.sp"), tmp_path / "after.log") as rc:
        rc.transient(STEP, STOP)
        rc.advance(1e-6)
        rc.alter("vin", 1.0)
        rc.advance(2e-6)
        assert rc.value("out", 2e-6) == pytest.approx(charged(0.0, 1.0, 1e-6), rel=2e-3)


def test_netlist_with_an_analysis_is_refused(tmp_path):
    with pytest.raises(ValueError, match="tran"):
        Session(deck("session_rc.sp").replace(".end", ".tran 1n 1u\n.end"), tmp_path / "x.log")


def test_one_session_at_a_time(session, tmp_path):
    with pytest.raises(SimulationError, match="another"):
        Session(deck("session_rc.sp"), tmp_path / "second.log")
    session.close()
    with Session(deck("session_rc.sp"), tmp_path / "third.log"):
        pass
