# -----------------------------------------------------------------------------
# corners.py  corners of the prefilter limits file
# -----------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import kit, tables


class CornerError(Exception):
    pass


LIMITS      = "signoff/prefilter.limits.toml"
NOMINAL_VDD = 3.3
REQUIRED    = ("name", "process", "vdd", "temp")
OPTIONAL    = ("res", "cap")
PASSIVE_CORNERS = ("typical", "high", "low")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


def make(name, process, vdd, temp, res=None, cap=None, source: str = "") -> Corner:
    """One corner, refused when the tables cannot predict at it."""
    where = f"{source}: corner {name!r}" if source else f"corner {name!r}"
    if not isinstance(name, str) or not name:
        raise CornerError(f"{source or 'corner'}: a corner needs a name")
    if process not in kit.PROCESS_CORNERS:
        raise CornerError(f"{where}: process {process!r} is not one of {', '.join(kit.PROCESS_CORNERS)}")
    for key, value in (("vdd", vdd), ("temp", temp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"{where}: {key} is not a number ({value!r})")
    if vdd <= 0:
        raise CornerError(f"{where}: vdd must be positive ({vdd!r})")

    # The tables interpolate between their temperatures and never extrapolate.
    low, high = min(tables.TEMPERATURE), max(tables.TEMPERATURE)
    if not low <= temp <= high:
        raise CornerError(f"{where}: {temp:g} degC is outside the tables ({low:g} .. {high:g} degC)")
    for key, value in (("res", res), ("cap", cap)):
        if value is not None and value not in PASSIVE_CORNERS:
            raise CornerError(f"{where}: {key} must be one of {', '.join(PASSIVE_CORNERS)} ({value!r})")
    return Corner(name, process, float(vdd), float(temp), res, cap)


def supply(corner: Corner, vdd_v: float) -> float:
    """Corner supply for a specification whose nominal supply is vdd_v."""
    return corner.vdd * vdd_v / NOMINAL_VDD


# ---- limits file ------------------------------------------------------------

def read(path=LIMITS) -> dict[str, Corner]:
    """Every [[corner]] table of the limits file, by name, in file order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"limits file not found: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: unreadable limits file ({error})") from None
    return dict(parse(text, str(path)))


# Corners are looked up by name many times in a run, so each text of the file
# is parsed once. The text, not the modification time, keys the cache, so an
# edit within one clock tick is still seen.
@lru_cache(maxsize=8)
def parse(text: str, path: str) -> tuple:
    try:
        content = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: garbled limits file ({error})") from None

    entries = content.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] tables")
    found = {}
    for index, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict):
            raise CornerError(f"{path}: corner {index} is not a table")
        label = entry.get("name", f"number {index}")
        for key in REQUIRED:
            if key not in entry:
                raise CornerError(f"{path}: corner {label!r} has no {key}")
        unknown = set(entry) - set(REQUIRED) - set(OPTIONAL)
        if unknown:
            raise CornerError(f"{path}: corner {label!r} has an unknown key {sorted(unknown)[0]}")
        corner = make(**entry, source=str(path))
        if corner.name in found:
            raise CornerError(f"{path}: corner {corner.name!r} is named twice")
        found[corner.name] = corner
    return tuple(found.items())
