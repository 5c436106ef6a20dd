# -----------------------------------------------------------------------------
# latif/ngspice.py
# One ngspice transient stepped by stop, alter and resume
# -----------------------------------------------------------------------------
"""ngspice session on the shared library, for benches that search a threshold.

A session holds one circuit and one transient. The transient is halted at each
requested time by a time breakpoint, sources can be altered while it is halted,
and `resume` carries on with the same state, so every step of a search sees one
mismatch draw and starts from the previous conversion.
"""

import _ctypes
import ctypes
import math
import pathlib
import re

import numpy

LIBRARY = pathlib.Path("/usr/local/lib/libngspice.so")

# Lines that end a run. Matched case-blind on every line ngspice prints.
ERROR_PATTERN = re.compile(
    r"\berror\b|\bfatal\b|timestep too small|simulation\(s\) aborted"
    r"|no such vector|is not a valid|undefined parameter|unable to open"
    r"|could not find|cannot recover|no such (?:device|parameter|command)"
    r"|circuit not parsed",
    re.IGNORECASE,
)

# Relative slack on a landed breakpoint time
TIME_TOLERANCE = 1e-9


class SimulationError(RuntimeError):
    """ngspice reported an error, or its record is not what was asked for."""


# --- Library binding ---------------------------------------------------------

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name",     ctypes.c_char_p),
        ("v_type",     ctypes.c_int),
        ("v_flags",    ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length",   ctypes.c_int),
    ]


def _bind(library):
    library.ngSpice_Init.argtypes = [
        SEND_CHAR, SEND_STAT, CONTROLLED_EXIT,
        ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
    ]
    library.ngSpice_Init.restype = ctypes.c_int
    library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    library.ngSpice_Circ.restype = ctypes.c_int
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.restype = ctypes.c_int
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
    library.ngSpice_CurPlot.argtypes = []
    library.ngSpice_CurPlot.restype = ctypes.c_char_p


_active = None


# --- Session -----------------------------------------------------------------

class Session:
    """One circuit and one transient in libngspice.

    libngspice holds a single simulator per process, so only one Session can
    be open at a time. Each Session loads the library afresh and unloads it on
    close, because a netlist error leaves the library unusable until then.
    The netlist carries every card (.include, .lib, .option, .temp, .save)
    except analyses and .control blocks. Commands in `setup` run before the
    circuit is loaded (osdi loads, for one). ngspice reads .spiceinit from the
    working directory of the process when the library starts, not from beside
    the deck.
    """

    def __init__(self, netlist, log, *, setup=()):
        global _active
        if _active is not None:
            raise SimulationError("another ngspice session is open in this process")

        lines = netlist.splitlines() if isinstance(netlist, str) else list(netlist)
        if not lines:
            raise ValueError("empty netlist")
        for line in lines:
            card = line.strip().lower()
            if card.startswith((".tran", ".control", ".endc")):
                raise ValueError(f"netlist holds {line.strip()!r}; the session runs the transient")
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")

        self.time = 0.0
        self.status = ""
        self._errors = []
        self._exited = None
        self._broken = None
        self._transient = None
        self._started = False
        self._plot = None
        self._library = None
        self._log = open(log, "w", encoding="utf-8", buffering=1)

        # Keep the callbacks alive for as long as the library holds them
        self._callbacks = (
            SEND_CHAR(self._on_output),
            SEND_STAT(self._on_status),
            CONTROLLED_EXIT(self._on_exit),
        )
        _active = self
        try:
            self._library = ctypes.CDLL(str(LIBRARY))
            _bind(self._library)
            self._library.ngSpice_Init(*self._callbacks, None, None, None, None)
            self._check("ngSpice_Init")
            self.command("set num_threads=1")
            for command in setup:
                self.command(command)

            self._log.write("> circuit\n")
            encoded = [line.encode() for line in lines]
            array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)
            code = self._library.ngSpice_Circ(array)
            self._check("circuit", code)
        except BaseException:
            self.close()
            raise

    # --- Callbacks -------------------------------------------------------

    def _on_output(self, text, ident, user):
        line = text.decode(errors="replace")
        if line.startswith("stdout "):
            line = line[len("stdout "):]
        self._log.write(line + "\n")

        # Skip the title echo, which repeats whatever words the title has
        if not line.startswith("Circuit: ") and ERROR_PATTERN.search(line):
            self._errors.append(line)
        return 0

    def _on_status(self, text, ident, user):
        self.status = text.decode(errors="replace")
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self._exited = status
        return 0

    # --- Commands --------------------------------------------------------

    def _check(self, what, code=0):
        errors, self._errors = self._errors, []
        if self._exited is not None and not self._broken:
            self._broken = errors[0] if errors else f"ngspice exited with status {self._exited}"
        if errors:
            raise SimulationError(f"{what}: {errors[0]}")
        if self._broken:
            raise SimulationError(f"{what}: {self._broken}")
        if code:
            raise SimulationError(f"{what}: ngspice returned {code}")

    def command(self, text):
        """Send one ngspice command and raise on any error line it prints."""
        if self._library is None:
            raise SimulationError("session is closed")
        if self._broken:
            raise SimulationError(f"{text}: {self._broken}")
        if "\n" in text:
            raise ValueError("one command a call")
        self._log.write(f"> {text}\n")
        code = self._library.ngSpice_Command(text.encode())
        self._check(text, code)

    def transient(self, step, stop, options=""):
        """Set up the transient that `advance` runs; `options` are extra tran arguments."""
        if self._transient is not None:
            raise SimulationError("the transient is already set up")
        if not (math.isfinite(step) and math.isfinite(stop) and 0 < step < stop):
            raise ValueError(f"bad transient step {step!r} or stop {stop!r}")
        if "\n" in options or ";" in options:
            raise ValueError(f"bad tran options {options!r}")
        self._transient = (float(step), float(stop), options.strip())

    def _breakpoint(self, t):
        # A time condition also places a breakpoint at t, where the run halts
        return f"stop when time >= {t!r}"

    def advance(self, t):
        """Run the transient until simulated time t, and check that it got there."""
        if self._transient is None:
            raise SimulationError("advance before transient")
        step, stop, options = self._transient
        t = float(t)
        if not math.isfinite(t) or t <= self.time:
            raise ValueError(f"advance to {t!r} s from {self.time!r} s")
        if t > stop * (1 + TIME_TOLERANCE):
            raise ValueError(f"advance to {t!r} s past the transient stop {stop!r} s")

        # Delete the old stop first, because a stop condition stays armed after it fires
        self.command("delete all")
        self.command(self._breakpoint(t))
        if self._started:
            self.command("resume")
        else:
            self._started = True
            self.command(f"tran {step!r} {stop!r} {options}".strip())
            self._plot = self._library.ngSpice_CurPlot().decode()

        # A resume with no transient in progress starts a new run and a new plot
        plot = self._library.ngSpice_CurPlot().decode()
        if plot != self._plot:
            raise SimulationError(f"advance to {t!r} s left plot {self._plot} for {plot}")
        end = self.vector("time")[-1]
        if end < t - TIME_TOLERANCE * max(t, step):
            raise SimulationError(f"record ends at {float(end)!r} s before {t!r} s")
        if end > t + step:
            raise SimulationError(f"record ran on to {float(end)!r} s past {t!r} s")
        self.time = t

    def alter(self, device, value):
        """Set the DC value of an independent source from the halt time on.

        A source with a PWL or PULSE keeps its waveform in the transient and
        ignores the new value.
        """
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"alter {device} to {value!r}")
        if not device or any(character.isspace() for character in device):
            raise ValueError(f"bad device name {device!r}")
        self.command(f"alter {device} dc = {value!r}")

    # --- Record ----------------------------------------------------------

    def vector(self, name):
        """Copy of the whole record of a saved vector ("time" included)."""
        if self._library is None:
            raise SimulationError("session is closed")
        if self._plot is None:
            raise SimulationError("no transient record yet")
        pointer = self._library.ngGet_Vec_Info(f"{self._plot}.{name}".encode())
        if not pointer:
            raise SimulationError(f"no such vector {name}")
        info = pointer.contents
        if not info.v_realdata or info.v_length <= 0:
            raise SimulationError(f"vector {name} holds no real data")
        return numpy.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def values(self, nodes, t):
        """Interpolated values of saved vectors at time t, as a dict by name."""
        t = float(t)
        times = self.vector("time")
        if not math.isfinite(t) or t < 0:
            raise ValueError(f"read at {t!r} s")
        if t > times[-1] * (1 + TIME_TOLERANCE):
            raise SimulationError(f"record ends at {float(times[-1])!r} s before {t!r} s")

        result = {}
        for node in nodes:
            data = self.vector(node)
            if len(data) != len(times):
                raise SimulationError(f"vector {node} has {len(data)} points, time has {len(times)}")
            value = float(numpy.interp(t, times, data))
            if not math.isfinite(value):
                raise SimulationError(f"{node} is {value} at {t!r} s")
            result[node] = value
        return result

    def value(self, node, t):
        """Interpolated value of one saved vector at time t."""
        return self.values([node], t)[node]

    # --- Teardown --------------------------------------------------------

    def close(self):
        """Quit ngspice, unload the library and close the log."""
        global _active
        library, self._library = self._library, None
        if library is not None:
            self._log.write("> quit\n")
            library.ngSpice_Command(b"quit")
            handle = library._handle
            del library
            _ctypes.dlclose(handle)
        if not self._log.closed:
            self._log.close()
        if _active is self:
            _active = None

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close()
        return False
