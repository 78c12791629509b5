"""ngspice simulator"""
import ctypes
import ctypes.util
import os
import re


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)

# Lines that void an analysis, although ngspice goes on after them
_FAILURES = re.compile(
    r"(doAnalyses|singular matrix|Timestep too small|no convergence|"
    r"failed to load simulation binary|could not find a valid modelname|"
    r"Error:|error:|simulation\(s\) aborted|Transient op started|stepping failed)")

# Lines of a Newton search that a later completed gmin or source stepping recovers
_RECOVERABLE = re.compile(
    r"(^Error: [-+0-9.einf]+, [-+0-9.einf]+ out of range for \S+$|singular matrix|"
    r"Dynamic gmin stepping failed|gmin stepping failed)")


class Simulator:
    """One ngspice instance holding one circuit, so its mismatch draw is kept."""

    def __init__(self, log_path=None):
        name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not name:
            raise SimulationError("libngspice not found")
        self._lib = ctypes.CDLL(name)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines = []
        self._log = open(log_path, "a") if log_path else None
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *a: 0),
                           _EXIT(self._on_exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               None, None, None, None)
        self._exited = False
        self._loaded = False

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        if self._log:
            self._log.write(line + "\n")
            self._log.flush()
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        return 0

    def command(self, text):
        """Run one command and return the lines that it printed."""
        start = len(self.lines)
        if self._lib.ngSpice_Command(text.encode()) != 0 or self._exited:
            raise SimulationError(f"ngspice refused: {text}")
        return self.lines[start:]

    def checked(self, text):
        """Run one command, failing on any line that voids an analysis.

        The poly resistor's behavioural body can overflow or leave a singular
        matrix in a Newton step far from the solution. ngspice then steps gmin or
        the sources and converges, so those messages pass when a stepping after
        them completed; the caller checks the node voltages.
        """
        printed = self.command(text)
        completed = [index for index, line in enumerate(printed)
                     if re.search(r"(gmin|[Ss]ource) stepping completed", line)]
        last = completed[-1] if completed else -1
        bad = [line for index, line in enumerate(printed) if _FAILURES.search(line)
               and not (index < last and _RECOVERABLE.search(line))]
        if bad:
            raise SimulationError(f"{text}: {bad[0]}")
        return printed

    def load(self, deck_path):
        if self._loaded:
            self.checked("remcirc")
        self._loaded = False
        # settings of the kit's ngspice set-up, which a shared library does not read
        for setting in ("num_threads=1", "ngbehavior=hsa", "ng_nomodcheck", "norefvalue"):
            self.checked(f"set {setting}")
        printed = self.checked(f"source {deck_path}")
        if not any("Circuit:" in line for line in printed):
            raise SimulationError(f"no circuit loaded from {deck_path}")
        self._loaded = True

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length <= 0 or not info.contents.v_realdata:
            raise SimulationError(f"no real vector {name}")
        length = info.contents.v_length
        return [info.contents.v_realdata[i] for i in range(length)]

    def value(self, name):
        """Last value of a vector of the current plot."""
        return self.vector(name)[-1]

    def parameter(self, device, name):
        """An instance parameter, such as a MOSFET's delvto."""
        printed = self.checked(f"print @{device}[{name}]")
        for line in printed:
            match = re.match(rf"^@{re.escape(device)}\[{name}\] = ([-+0-9.eE]+)$", line.strip())
            if match:
                return float(match.group(1))
        raise SimulationError(f"no value printed for {device} {name}")

    def op(self):
        self.checked("op")

    def alter(self, source, volts):
        self.checked(f"alter {source} dc = {volts!r}")
