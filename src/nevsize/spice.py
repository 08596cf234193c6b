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


def header(corner: str, temperature: float, library: str = "", res: str | None = None,
           cap: str | None = None) -> str:
    """Model library and temperature for one process corner, and its resistor and capacitor corner."""
    known = (*kit.PROCESS_CORNERS, *kit.CAPACITOR_SECTIONS.values())
    if corner not in known and not corner.endswith("_mm"):
        raise SpiceError(f"unknown process corner '{corner}'")
    library = library or str(kit.kit().model_library)
    passives = (res or "typical", cap or "typical")
    if passives == ("typical", "typical"):
        return f".lib {library} {corner}\n.temp {temperature:g}\n"
    return passive_corner(corner, *passives, library) + f".temp {temperature:g}\n"


# The kit's library holds typical passives for every transistor corner, so a
# corner with high or low R and C is put together as its sections are.
PASSIVE_PARAMETERS = {"typical": "nom", "high": "high", "low": "low"}


def passive_corner(process: str, res: str, cap: str, library: str) -> str:
    if process not in kit.PROCESS_CORNERS:
        raise SpiceError(f"resistor and capacitor corners need a plain transistor corner, not '{process}'")
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVE_PARAMETERS:
            raise SpiceError(f"unknown {name} corner '{value}' (typical, high or low)")
    if "typical" in (res, cap):
        raise SpiceError(f"the kit has no models for res {res} with cap {cap}; high and low go together, "
                         "typical only with typical")
    folder = Path(library).parent
    rescap = folder / "rescap" / f"res_{res}__cap_{cap}.spice"
    lines = [".param mc_mm_switch=0", ".param mc_pr_switch=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {folder}/continuous/parameters_fet_{process}.spice",
             f".include {folder}/continuous/parameters_res_{PASSIVE_PARAMETERS[res]}.spice",
             f".include {folder}/continuous/parameters_cap_{PASSIVE_PARAMETERS[cap]}.spice"]
    lines += [f".include {folder}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {folder}/corners/{process}.spice",
              f".include {folder}/corners/{process}/specialized_cells.spice",
              f".include {rescap}",
              f".include {rescap.with_name(rescap.stem + '__lin.spice')}"]
    return "\n".join(lines) + "\n"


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
