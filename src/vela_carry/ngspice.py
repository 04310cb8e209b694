# ============================================================================
# ngspice.py    Live ngspice session through libngspice
# ============================================================================

import ctypes
import ctypes.util
import os
import shutil
from pathlib import Path

import numpy as np

from vela_carry import kit

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")


class NgspiceError(Exception):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name",     ctypes.c_char_p),
        ("type",     ctypes.c_int),
        ("flags",    ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length",   ctypes.c_int),
    ]


SEND_CHAR   = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT        = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                               ctypes.c_int, ctypes.c_void_p)


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def prepare_folder(folder, kit_paths=None):
    """Make a run folder with the kit's .spiceinit beside the decks"""
    kit_paths = kit_paths or kit.paths()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_paths.spiceinit, folder / ".spiceinit")
    return folder


def resident_megabytes():
    with open("/proc/self/statm") as stream:
        pages = int(stream.read().split()[1])
    return pages * os.sysconf("SC_PAGE_SIZE") / 2**20


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

class Session:
    """One ngspice in this process, working in one run folder

    libngspice keeps global state, so a process holds at most one session.
    """

    def __init__(self, folder):
        self.folder = prepare_folder(folder)
        os.environ["PDK"] = kit.KIT_NAME
        os.chdir(self.folder)
        self.output = []
        self.exited = None
        self.library = self.open_library()

        # Callbacks stay referenced, or ctypes frees them under ngspice
        self.callbacks = (SEND_CHAR(self.on_text), SEND_STATUS(self.on_status), EXIT(self.on_exit))
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = (ctypes.c_char_p,)
        self.command("set num_threads=1")

    @staticmethod
    def open_library():
        for name in LIBRARY_NAMES + (ctypes.util.find_library("ngspice"),):
            if not name:
                continue
            try:
                return ctypes.CDLL(name)
            except OSError:
                continue
        raise NgspiceError("libngspice is not installed (no libngspice.so on the loader path)")

    def on_text(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def on_status(self, text, ident, user):
        return 0

    def on_exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def take_output(self):
        lines, self.output = self.output, []
        return lines

    def errors(self, lines):
        return [line for line in lines
                if line.startswith("stderr") and ("rror" in line or "aborted" in line
                                                  or "singular" in line or "too small" in line)]

    def command(self, text):
        status = self.library.ngSpice_Command(text.encode())
        lines = self.take_output()
        problems = self.errors(lines)
        if status != 0 or problems or self.exited is not None:
            detail = "; ".join(line.removeprefix("stderr ") for line in problems) or f"status {status}"
            raise NgspiceError(f"ngspice: '{text}' failed: {detail}")
        return lines

    def load(self, lines):
        """Read a circuit, given as a list of deck lines with its title first"""
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.library.ngSpice_Circ(array)
        output = self.take_output()

        # ngspice skips a line it cannot read with only a warning, so any complaint fails
        problems = [line for line in output if line.startswith("stderr")]
        if status != 0 or problems:
            detail = "; ".join(line.removeprefix("stderr ") for line in problems) or f"status {status}"
            raise NgspiceError(f"ngspice could not read the circuit '{lines[0]}': {detail}")

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.realdata:
            raise NgspiceError(f"ngspice has no vector {name}")
        info = pointer.contents
        return np.ctypeslib.as_array(info.realdata, shape=(info.length,)).copy()

    def transient(self, stop, names, step=1e-12, max_step=None):
        """Run one transient, copy out the named vectors and drop its plot"""
        text = f"tran {step:.6g} {stop:.6g}"
        if max_step is not None:
            text += f" 0 {max_step:.6g}"
        try:
            self.command(text)
            return {name: self.vector(name) for name in ("time",) + tuple(names)}
        finally:
            self.library.ngSpice_Command(b"destroy all")
            self.take_output()

    def operating_point(self, names):
        try:
            self.command("op")
            return {name: float(self.vector(name)[0]) for name in names}
        finally:
            self.library.ngSpice_Command(b"destroy all")
            self.take_output()

    def remove_circuit(self):
        self.library.ngSpice_Command(b"remcirc")
        self.take_output()
