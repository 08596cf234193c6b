# -----------------------------------------------------------------------------
# tables.py  gm/ID tables of the g5v0d10v5 devices
# -----------------------------------------------------------------------------
import shutil
import subprocess
import sys
import tempfile
import threading
import zipfile
import zlib
from collections import OrderedDict
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.interpolate import interp1d

from . import kit, spice


class TableError(Exception):
    pass


# ---- grid -------------------------------------------------------------------

DEVICES     = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
TEMPERATURE = (-40.0, 27.0, 85.0)
LENGTH      = (0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
# The kit bins both devices by width, with edges at 0.42, 0.75, 1, 3, 5 (n-type
# only), 7, 15 and 20 um. Inside a bin the current density still bends against
# 1/W, by up to 18 % of gds at 0.85 um, so every edge is a grid width and each
# bin up to 7 um holds one or two more. The look-up interpolates densities in 1/W.
WIDTH       = (0.42, 0.5, 0.6, 0.75, 0.85, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 10.0, 15.0, 20.0, 50.0)
VSB         = (0.0, 0.5, 1.0, 1.5, 2.0)
VDS         = (0.1, 0.2, 0.5, 1.0, 1.65)
# The sweep starts below 0 V so that the hot n-type tables still reach 1 pA per
# W/L, which VGS = 0 does not at 85 degC.
VGS         = (-0.3, 3.3, 0.02)

AXES       = ("temp", "length", "width", "vsb", "vds", "vgs")
QUANTITIES = ("id", "gm", "gds", "cgg", "cgd", "vth")
SETTINGS   = ("device", "model", "corner", "kit", "library", "generator", "ngspice", "coding")
PARAMETER  = {"id": "id", "gm": "gm", "gds": "gds", "cgg": "cgg", "cgd": "cgd", "vth": "vth"}
UNITS      = {"temp": "degC", "length": "um", "width": "um", "vsb": "V", "vds": "V", "vgs": "V"}

LIBRARY = "libs.tech/combined/sky130.lib.spice"

# Every quantity is stored as integer second differences along VGS, which
# compress far better than float32. Currents, conductances and capacitances
# span many decades and are positive, so they are kept as natural logarithms
# rounded to 1e-3 (at most 0.05 % off); VTH is rounded to 10 uV.
LOGARITHMIC = ("id", "gm", "gds", "cgg", "cgd")
STEP        = {"id": 1e-3, "gm": 1e-3, "gds": 1e-3, "cgg": 1e-3, "cgd": 1e-3, "vth": 1e-5}
CODING      = "ln of id gm gds cgg cgd in 1e-3, vth in 1e-5 V, int32 second differences along vgs"
TINY        = 1e-30


def vgs_axis(start: float, stop: float, step: float) -> np.ndarray:
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


@dataclass
class Grid:
    temp: np.ndarray = field(default_factory=lambda: np.array(TEMPERATURE))
    length: np.ndarray = field(default_factory=lambda: np.array(LENGTH))
    width: np.ndarray = field(default_factory=lambda: np.array(WIDTH))
    vsb: np.ndarray = field(default_factory=lambda: np.array(VSB))
    vds: np.ndarray = field(default_factory=lambda: np.array(VDS))
    vgs: np.ndarray = field(default_factory=lambda: vgs_axis(*VGS))

    def __post_init__(self):
        for name in AXES:
            values = np.atleast_1d(np.asarray(getattr(self, name), dtype=float))
            if values.ndim != 1 or not values.size:
                raise TableError(f"{name} axis is empty")
            if values.size > 1 and np.any(np.diff(values) <= 0):
                raise TableError(f"{name} axis must rise strictly: {values.tolist()}")
            setattr(self, name, values)
        if self.vgs.size > 1 and not np.allclose(np.diff(self.vgs), self.vgs[1] - self.vgs[0]):
            raise TableError("vgs axis must be evenly spaced (one dc sweep)")
        if self.vsb[0] < 0 or self.vds[0] <= 0 or self.length[0] <= 0 or self.width[0] <= 0:
            raise TableError("vsb and vds are magnitudes, and length and width are positive")


def short_name(device: str) -> str:
    name = device.removeprefix("sky130_fd_pr__")
    if name not in DEVICES:
        raise TableError(f"no tables for device '{device}': nevsize tabulates {', '.join(DEVICES)}")
    return name


# ---- coding -----------------------------------------------------------------

def encode(quantity: str, values: np.ndarray) -> np.ndarray:
    if quantity in LOGARITHMIC:
        values = np.log(np.maximum(values, TINY))
    steps = np.round(values / STEP[quantity]).astype(np.int64)
    first = np.diff(steps, axis=-1, prepend=0)
    return np.diff(first, axis=-1, prepend=0).astype(np.int32)


def decode(quantity: str, stored: np.ndarray) -> np.ndarray:
    """Values as the look-up keeps them (logarithms where coded so), float32."""
    steps = np.cumsum(np.cumsum(stored.astype(np.int64), axis=-1), axis=-1)
    return (steps * STEP[quantity]).astype(np.float32)


# ---- deck -------------------------------------------------------------------

def vector(instance: str, model: str, quantity: str) -> str:
    return f"@m.{instance}.m{model}[{PARAMETER[quantity]}]"


def instance_name(length: int, width: int, vds: int) -> str:
    return f"x{length}_{width}_{vds}"


def deck(device: str, corner: str, temperature: float, grid: Grid, library: str) -> str:
    """One sweep deck: every (length, width, vds) as its own device on shared gate, source and bulk."""
    device = short_name(device)
    model = f"sky130_fd_pr__{device}"
    sign = 1.0 if device.startswith("nfet") else -1.0

    lines = [f"* nevsize tables  {device} {corner} {temperature:g} degC",
             spice.header(corner, temperature, library).rstrip(),
             "",
             "vg g 0 0",
             "vb b 0 0"]
    for number_of_vds, vds in enumerate(grid.vds):
        lines.append(f"vd{number_of_vds} d{number_of_vds} 0 {sign * vds:g}")
    instances = {}
    for number_of_length, length in enumerate(grid.length):
        for number_of_width, width in enumerate(grid.width):
            for number_of_vds in range(grid.vds.size):
                name = instance_name(number_of_length, number_of_width, number_of_vds)
                lines.append(f"{name} d{number_of_vds} g 0 b {model} l={length:g} w={width:g}")
                instances.setdefault(number_of_length, []).append(name)

    # Device parameters are kept per sweep point only when they are saved
    # before the analysis; otherwise wrdata repeats the operating point.
    lines += ["", ".control"]
    for names in instances.values():
        for name in names:
            lines.append("save " + " ".join(vector(name, model, quantity) for quantity in QUANTITIES))

    step = grid.vgs[1] - grid.vgs[0] if grid.vgs.size > 1 else 0.01
    start, stop = grid.vgs[0], grid.vgs[-1] + step / 2
    for number_of_vsb, vsb in enumerate(grid.vsb):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        lines.append(f"dc vg {sign * start:.6g} {sign * stop:.6g} {sign * step:.6g}")
        for number_of_length, names in instances.items():
            vectors = [vector(name, model, quantity) for name in names for quantity in QUANTITIES]
            lines.append(f"wrdata {data_name(number_of_vsb, number_of_length)} " + " ".join(vectors))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def data_name(number_of_vsb: int, number_of_length: int) -> str:
    return f"vsb{number_of_vsb}_l{number_of_length}.dat"


# ---- sweeps -----------------------------------------------------------------

def sweep(device: str, corner: str, temperature: float, grid: Grid, library: str,
          folder: str | Path) -> np.ndarray:
    """Quantities of one temperature, shape (length, width, vsb, vds, vgs, quantity)."""
    folder = Path(folder)
    sign = 1.0 if short_name(device).startswith("nfet") else -1.0
    spice.run(deck(device, corner, temperature, grid, library), folder, name="sweep", timeout=1800)

    result = np.empty((grid.length.size, grid.width.size, grid.vsb.size, grid.vds.size, grid.vgs.size,
                       len(QUANTITIES)))
    columns = grid.width.size * grid.vds.size * len(QUANTITIES)
    for number_of_vsb in range(grid.vsb.size):
        for number_of_length in range(grid.length.size):
            path = folder / data_name(number_of_vsb, number_of_length)
            data = spice.read_wrdata(path, columns)
            scale = sign * data[:, 0]
            if scale.size < grid.vgs.size or not np.allclose(scale[:grid.vgs.size], grid.vgs, atol=1e-6):
                raise TableError(f"{path}: the sweep does not match the vgs axis "
                                 f"({scale.size} points from {scale[0]:g} V)")
            values = data[:grid.vgs.size, 1:].reshape(grid.vgs.size, grid.width.size, grid.vds.size,
                                                       len(QUANTITIES))
            result[number_of_length, :, number_of_vsb] = np.abs(values).transpose(1, 2, 0, 3)
    return result


def ngspice_version() -> str:
    output = subprocess.run([spice.ngspice(), "-v"], capture_output=True, text=True).stdout
    for line in output.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    return "unknown"


class Progress:
    """Plain text bar on stderr."""

    def __init__(self, total: int, width: int = 40, stream=None):
        self.total = total
        self.width = width
        self.done = 0
        self.stream = stream or sys.stderr
        self.lock = threading.Lock()
        self.draw("")

    def draw(self, label: str) -> None:
        filled = self.width * self.done // max(self.total, 1)
        bar = "#" * filled + "." * (self.width - filled)
        self.stream.write(f"\rtables [{bar}] {self.done}/{self.total} {label:<28}")
        self.stream.flush()

    def step(self, label: str) -> None:
        with self.lock:
            self.done += 1
            self.draw(label)
            if self.done == self.total:
                self.stream.write("\n")
                self.stream.flush()


def generate(devices, corners, grid: Grid, output: str | Path, workers: int = 2,
             kit_name: str | None = None, work: str | Path | None = None,
             progress: bool = True) -> list[Path]:
    """Sweep every device and corner on the grid and write one .npz per pair."""
    found = kit.kit(kit_name)
    devices = [short_name(device) for device in devices]
    for corner in corners:
        if corner not in kit.PROCESS_CORNERS:
            raise TableError(f"unknown process corner '{corner}': tables cover {', '.join(kit.PROCESS_CORNERS)}")
    if workers < 1:
        raise TableError("--workers must be at least 1")

    # runs
    scratch = Path(work) if work else Path(tempfile.mkdtemp(prefix="nevsize-tables-"))
    tasks = [(device, corner, index, temperature)
             for device in devices for corner in corners
             for index, temperature in enumerate(grid.temp)]
    bar = Progress(len(tasks)) if progress else None
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for device, corner, index, temperature in tasks:
            folder = scratch / f"{device}_{corner}_{index}"
            future = pool.submit(sweep, device, corner, temperature, grid,
                                 str(found.model_library), folder)
            futures[future] = (device, corner, index, temperature)
        try:
            for future in as_completed(futures):
                device, corner, index, temperature = futures[future]
                results[device, corner, index] = future.result()
                if bar:
                    bar.step(f"{device} {corner} {temperature:g}")
        except BaseException:
            for pending in futures:
                pending.cancel()
            if bar:
                bar.stream.write("\n")
            raise

    # files
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    version = ngspice_version()
    written = []
    for device in devices:
        for corner in corners:
            stack = np.stack([results[device, corner, index] for index in range(grid.temp.size)])
            arrays = {name: getattr(grid, name) for name in AXES}
            for position, quantity in enumerate(QUANTITIES):
                arrays[quantity] = encode(quantity, stack[..., position])
            settings = {"device": device, "model": f"sky130_fd_pr__{device}", "corner": corner,
                        "kit": found.name, "library": LIBRARY, "generator": "nevsize tables",
                        "ngspice": version, "coding": CODING}
            arrays.update({name: np.array(value) for name, value in settings.items()})
            path = output / f"{device}_{corner}.npz"
            np.savez_compressed(path, **arrays)
            written.append(path)

    if not work:
        shutil.rmtree(scratch, ignore_errors=True)
    return written


# ---- look-up ----------------------------------------------------------------

# Points below this ID/(W/L) are left out of the gm/ID search, because the
# model's gm/ID there climbs past 1/UT.
DENSITY_FLOOR = 1e-12

# curves kept per table
CURVE_CACHE = 512


@dataclass
class Curve:
    """Every quantity along the vgs axis of one device at one temperature, VSB and VDS."""
    vgs: np.ndarray
    values: dict[str, np.ndarray]

    def __getitem__(self, quantity: str) -> np.ndarray:
        return self.values[quantity]

    @property
    def gm_id(self) -> np.ndarray:
        return self.values["gm"] / self.values["id"]


def remembered(cache: OrderedDict, key: tuple, make):
    """The cached value of key, made and kept among the most recent CURVE_CACHE entries when absent."""
    if key in cache:
        cache.move_to_end(key)
        return cache[key]
    cache[key] = value = make()
    if len(cache) > CURVE_CACHE:
        cache.popitem(last=False)
    return value


def weights(axis: np.ndarray, value: float, transform=None) -> tuple[list[int], list[float]]:
    """Indices and linear weights of a value on one axis, in the transformed coordinate."""
    if axis.size == 1:
        return [0], [1.0]
    upper = int(np.clip(np.searchsorted(axis, value), 1, axis.size - 1))
    lower = upper - 1
    if transform is None:
        low, high, at = axis[lower], axis[upper], value
    else:
        low, high, at = transform(axis[lower]), transform(axis[upper]), transform(value)
    fraction = float((at - low) / (high - low))
    if fraction <= 1e-12:
        return [lower], [1.0]
    if fraction >= 1 - 1e-12:
        return [upper], [1.0]
    return [lower, upper], [1.0 - fraction, fraction]


class Table:
    def __init__(self, path: str | Path):
        self.path = Path(path)
        self.axes, self.stored, self.settings = read(self.path)

        # Logarithmic quantities are kept per um of width, because a density,
        # not a total, is what varies as 1/W inside a bin.
        self.log_width = np.log(self.axes["width"]).astype(np.float32)[:, None, None, None]
        for name in LOGARITHMIC:
            self.stored[name] = self.stored[name] - self.log_width

        # one array with the quantities last, so that a curve is one weighted sum
        self.stacked = np.stack([self.stored[name] for name in QUANTITIES], axis=-1)
        self.cache: OrderedDict[tuple, Curve] = OrderedDict()
        self.gates: OrderedDict[tuple, float] = OrderedDict()
        self.vgs = self.axes["vgs"].copy()
        self.vgs.flags.writeable = False

    @property
    def device(self) -> str:
        return self.settings["device"]

    @property
    def corner(self) -> str:
        return self.settings["corner"]

    @cached_property
    def quantities(self) -> dict[str, np.ndarray]:
        """Every quantity on the grid in SI units, float32."""
        return {name: np.exp(values + self.log_width) if name in LOGARITHMIC else values
                for name, values in self.stored.items()}

    # range checks
    def check(self, name: str, value: float, label: str = "") -> float:
        axis = self.axes[name]
        value = float(value)
        tolerance = 1e-9 * max(1.0, abs(axis[-1]))
        if not axis[0] - tolerance <= value <= axis[-1] + tolerance:
            raise TableError(f"{label or name} = {value:g} {UNITS[name]} is outside the {name} axis of "
                             f"{self.path.name} ({axis[0]:g} .. {axis[-1]:g} {UNITS[name]})")
        return min(max(value, axis[0]), axis[-1])

    # curves and points
    def curve(self, length: float, vds: float, vsb: float = 0.0, temp: float = 27.0, *,
              width: float) -> Curve:
        point = (self.check("temp", temp), self.check("length", length, "L"), self.check("width", width, "W"),
                 self.check("vsb", vsb, "VSB"), self.check("vds", vds, "VDS"))

        # The sizer asks for the same curves many times in a row, so the most
        # recent ones are kept read-only. The cache is bounded because a sizing
        # run visits thousands of distinct bias points.
        return remembered(self.cache, point, lambda: self.interpolated(*point))

    def interpolated(self, temp: float, length: float, width: float, vsb: float, vds: float) -> Curve:
        # multilinear in temperature, log L, 1/W, VSB and VDS
        located = [weights(self.axes["temp"], temp),
                   weights(self.axes["length"], length, np.log),
                   weights(self.axes["width"], width, np.reciprocal),
                   weights(self.axes["vsb"], vsb),
                   weights(self.axes["vds"], vds)]
        where = np.ix_(*[indices for indices, _ in located])
        factors = np.ones(1)
        for _, axis_factors in located:
            factors = np.outer(factors, axis_factors).ravel()
        block = self.stacked[where].reshape(factors.size, -1).astype(float)
        combined = (factors @ block).reshape(self.vgs.size, len(QUANTITIES))
        values = {}
        for position, quantity in enumerate(QUANTITIES):
            column = combined[:, position]
            values[quantity] = np.exp(column) * width if quantity in LOGARITHMIC else column.copy()
            values[quantity].flags.writeable = False
        return Curve(self.vgs, values)

    def point(self, vgs: float, length: float, vds: float, vsb: float = 0.0, temp: float = 27.0, *,
              width: float) -> dict[str, float]:
        """Every quantity, and gm/ID, of one device of the given width at one bias."""
        vgs = self.check("vgs", vgs, "VGS")
        curve = self.curve(length, vds, vsb, temp, width=width)
        result = {}
        for quantity in QUANTITIES:
            column = np.log(curve[quantity]) if quantity in LOGARITHMIC else curve[quantity]
            value = float(along(curve.vgs, column, vgs))
            result[quantity] = float(np.exp(value)) if quantity in LOGARITHMIC else value
        result["gm_id"] = result["gm"] / result["id"]
        result["vgs"] = vgs
        return result

    def floor(self, length: float, width: float) -> float:
        """Drain current of a device at the lowest current density covered."""
        return DENSITY_FLOOR * width / length

    def at_gm_id(self, gm_id: float, length: float, vds: float, vsb: float = 0.0,
                 temp: float = 27.0, *, width: float) -> dict[str, float]:
        """Bias, current density, gds and capacitances at a given gm/ID."""
        curve = self.curve(length, vds, vsb, temp, width=width)
        covered = curve["id"] >= self.floor(length, width)
        if not covered.any():
            raise TableError(f"{self.path.name}: no point at L = {length:g} um reaches "
                             f"ID/(W/L) = {DENSITY_FLOOR:g} A")
        ratio = np.log(curve.gm_id[covered])
        vgs = curve.vgs[covered]
        low, high = float(np.exp(ratio.min())), float(np.exp(ratio.max()))
        if not low <= gm_id <= high:
            raise TableError(f"gm/ID = {gm_id:g} /V is outside what {self.device} ({self.corner}) reaches "
                             f"at W/L = {width:g}/{length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V, "
                             f"{temp:g} degC ({low:.4g} .. {high:.4g} /V)")

        # gm/ID of these devices is not monotonic near threshold, so the
        # highest VGS, the largest current density, that gives it is taken.
        target = np.log(gm_id)
        last = int(np.flatnonzero(ratio >= target)[-1])
        if last == ratio.size - 1:
            found = float(vgs[last])
        else:
            segment = slice(last, last + 2)
            found = float(interp1d(ratio[segment], vgs[segment])(target))

        result = self.point(found, length, vds, vsb, temp, width=width)
        result["id_w"] = result["id"] / width
        return result

    def vgs_at_id(self, current: float, width: float, length: float, vds: float,
                  vsb: float = 0.0, temp: float = 27.0) -> float:
        """Gate-source voltage that gives a drain current to a W/L device."""
        if width <= 0 or current <= 0:
            raise TableError("current and width are magnitudes and must be positive")
        return remembered(self.gates, (current, width, length, vds, vsb, temp),
                          lambda: self.solve_vgs(current, width, length, vds, vsb, temp))

    def solve_vgs(self, current: float, width: float, length: float, vds: float, vsb: float,
                  temp: float) -> float:
        curve = self.curve(length, vds, vsb, temp, width=width)
        low = max(self.floor(length, width), float(curve["id"][0]))
        high = float(curve["id"][-1])
        if not low <= current <= high:
            raise TableError(f"ID = {current:g} A is outside the range of a {width:g}/{length:g} "
                             f"{self.device} ({self.corner}) in the table ({low:.3g} .. {high:.3g} A)")
        # Below the density floor the stored currents sit on the TINY clamp.
        covered = curve["id"] >= self.floor(length, width)
        logarithm = np.log(curve["id"][covered])
        if np.any(np.diff(logarithm) <= 0):
            raise TableError(f"{self.path.name}: ID does not rise with VGS at W/L = {width:g}/{length:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V, {temp:g} degC")
        return float(np.interp(np.log(current), logarithm, curve.vgs[covered]))


def along(vgs: np.ndarray, values: np.ndarray, target: float) -> float:
    if vgs.size == 1:
        return float(values[0])
    return float(np.interp(target, vgs, values))


# ---- files ------------------------------------------------------------------

def read(path: Path):
    """Axes, stored quantities (logarithms where coded) and settings of one table file, checked."""
    if not path.is_file():
        raise TableError(f"table not found: {path} (it is written by 'nevsize tables')")
    try:
        data = np.load(path, allow_pickle=False)
        if not isinstance(data, np.lib.npyio.NpzFile):
            raise ValueError("a single array, not an archive")
        with data:
            contents = {key: data[key] for key in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: not a readable .npz table ({error})") from None

    missing = [key for key in AXES + QUANTITIES + SETTINGS if key not in contents]
    if missing:
        raise TableError(f"{path}: key {', '.join(missing)} missing")
    if str(contents["coding"]) != CODING:
        raise TableError(f"{path}: coded as '{contents['coding']}', not '{CODING}'; "
                         f"rebuild it with 'nevsize tables'")

    axes = {}
    for name in AXES:
        axis = np.asarray(contents[name], dtype=float)
        if axis.ndim != 1 or not axis.size or (axis.size > 1 and np.any(np.diff(axis) <= 0)):
            raise TableError(f"{path}: axis '{name}' is not a rising 1-D array")
        axes[name] = axis
    for name in ("length", "width"):
        if axes[name][0] <= 0:
            raise TableError(f"{path}: axis '{name}' holds a value of zero or below")

    shape = tuple(axes[name].size for name in AXES)
    stored = {}
    for name in QUANTITIES:
        values = contents[name]
        if values.shape != shape:
            raise TableError(f"{path}: '{name}' has shape {values.shape} where {shape} was expected")
        if values.dtype != np.int32:
            raise TableError(f"{path}: '{name}' is {values.dtype}, not int32")
        values = decode(name, values)
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: '{name}' holds values that are not finite")
        stored[name] = values

    settings = {name: str(contents[name]) for name in SETTINGS}
    return axes, stored, settings


class Tables:
    """The table files of one kit in one folder, opened as they are needed."""

    def __init__(self, folder: str | Path = "tables", kit_name: str = "sky130A"):
        if kit_name not in kit.KITS:
            raise TableError(f"unknown kit '{kit_name}': nevsize knows {', '.join(sorted(kit.KITS))}")
        self.folder = Path(folder)
        self.kit_name = kit_name
        self.opened: dict[tuple[str, str], Table] = {}

    def table(self, device: str, corner: str) -> Table:
        device = short_name(device)
        if corner not in kit.PROCESS_CORNERS:
            raise TableError(f"unknown process corner '{corner}': tables cover {', '.join(kit.PROCESS_CORNERS)}")
        if (device, corner) not in self.opened:
            table = Table(self.folder / f"{device}_{corner}.npz")
            if table.settings["kit"] != self.kit_name:
                raise TableError(f"{table.path}: made for kit '{table.settings['kit']}', not '{self.kit_name}'")
            if table.device != device or table.corner != corner:
                raise TableError(f"{table.path}: holds {table.device} {table.corner}, not {device} {corner}")
            self.opened[device, corner] = table
        return self.opened[device, corner]
