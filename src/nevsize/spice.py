# -----------------------------------------------------------------------------
# spice.py  ngspice batch runs and wrdata files
# -----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import kit


class SpiceError(Exception):
    pass


SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# ngspice keeps going after some of these, so the log is read as well as the exit code
FATAL = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|"
                   r"no such vector|doAnalyses: .*(aborted|too small)|singular matrix|"
                   r"simulation\(s\) aborted|unknown subckt", re.I | re.M)


def ngspice() -> str:
    found = shutil.which("ngspice")
    if not found:
        raise SpiceError("ngspice not found on PATH")
    return found


def header(corner: str, temperature: float, library: str = "") -> str:
    """Model library line and temperature for one process corner."""
    if corner not in kit.PROCESS_CORNERS and not corner.endswith("_mm"):
        raise SpiceError(f"unknown process corner '{corner}'")
    library = library or str(kit.kit().model_library)
    return f".lib {library} {corner}\n.temp {temperature:g}\n"


def run(deck: str, folder: str | Path, name: str = "run", timeout: float = 600) -> str:
    """Run one deck in batch mode in a folder of its own, one thread, and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.spice"
    path.write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice(), "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice did not finish in {timeout:g} s") from None

    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exit {result.returncode}; see {folder / (name + '.log')}")
    fatal = FATAL.search(log)
    if fatal:
        raise SpiceError(f"{path}: ngspice reported '{fatal.group(0).strip()}'; see {folder / (name + '.log')}")
    return log


def read_wrdata(path: str | Path, columns: int) -> np.ndarray:
    """Values of a wrdata file with the given number of saved vectors.

    wrdata writes the scale before every vector, so a row holds 2 * columns
    numbers; the result keeps the scale once and the vectors after it.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"wrdata file missing: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable wrdata file ({error})") from None
    if data.shape[1] != 2 * columns:
        raise SpiceError(f"{path}: {data.shape[1]} columns where {2 * columns} were expected")
    return np.column_stack([data[:, 0], data[:, 1::2]])
