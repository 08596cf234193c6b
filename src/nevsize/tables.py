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
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator, interp1d

from . import kit, spice


class TableError(Exception):
    pass


# ---- grid -------------------------------------------------------------------

DEVICES     = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
TEMPERATURE = (-40.0, 27.0, 85.0)
LENGTH      = (0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
VSB         = (0.0, 0.5, 1.0, 1.5, 2.0)
VDS         = (0.1, 0.2, 0.5, 1.0, 1.65)
# The sweep starts below 0 V so that the hot n-type tables still reach 1 pA per
# W/L, which VGS = 0 does not at 85 degC.
VGS         = (-0.3, 3.3, 0.01)
WIDTH       = 10.0

AXES       = ("temp", "length", "vsb", "vds", "vgs")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth")
SETTINGS   = ("device", "model", "corner", "kit", "library", "generator", "ngspice")
PARAMETER  = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs",
              "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "vth": "vth"}
UNITS      = {"temp": "degC", "length": "um", "vsb": "V", "vds": "V", "vgs": "V"}

LIBRARY = "libs.tech/combined/sky130.lib.spice"


def vgs_axis(start: float, stop: float, step: float) -> np.ndarray:
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


@dataclass
class Grid:
    temp: np.ndarray = field(default_factory=lambda: np.array(TEMPERATURE))
    length: np.ndarray = field(default_factory=lambda: np.array(LENGTH))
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
        if self.vsb[0] < 0 or self.vds[0] <= 0 or self.length[0] <= 0:
            raise TableError("vsb and vds are magnitudes and length is positive")


def short_name(device: str) -> str:
    name = device.removeprefix("sky130_fd_pr__")
    if name not in DEVICES:
        raise TableError(f"no tables for device '{device}': nevsize tabulates {', '.join(DEVICES)}")
    return name


# ---- deck -------------------------------------------------------------------

def vector(instance: str, model: str, quantity: str) -> str:
    return f"@m.{instance}.m{model}[{PARAMETER[quantity]}]"


def deck(device: str, corner: str, temperature: float, grid: Grid, library: str) -> str:
    """One sweep deck: every (length, vds) pair as its own device on shared gate, source and bulk."""
    device = short_name(device)
    model = f"sky130_fd_pr__{device}"
    sign = 1.0 if device.startswith("nfet") else -1.0

    lines = [f"* nevsize tables  {device} {corner} {temperature:g} degC",
             spice.header(corner, temperature, library).rstrip(),
             "",
             "vg g 0 0",
             "vb b 0 0"]
    instances = []
    for number_of_length, length in enumerate(grid.length):
        for number_of_vds, vds in enumerate(grid.vds):
            instance = f"x{number_of_length}_{number_of_vds}"
            drain = f"d{number_of_length}_{number_of_vds}"
            lines.append(f"vd{number_of_length}_{number_of_vds} {drain} 0 {sign * vds:g}")
            lines.append(f"{instance} {drain} g 0 b {model} l={length:g} w={WIDTH:g}")
            instances.append((number_of_length, instance))

    # Device parameters are kept per sweep point only when they are saved
    # before the analysis; otherwise wrdata repeats the operating point.
    lines += ["", ".control"]
    for _, instance in instances:
        lines.append("save " + " ".join(vector(instance, model, quantity) for quantity in QUANTITIES))

    step = grid.vgs[1] - grid.vgs[0] if grid.vgs.size > 1 else 0.01
    start, stop = grid.vgs[0], grid.vgs[-1] + step / 2
    for number_of_vsb, vsb in enumerate(grid.vsb):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        lines.append(f"dc vg {sign * start:.6g} {sign * stop:.6g} {sign * step:.6g}")
        for number_of_length in range(grid.length.size):
            names = [vector(instance, model, quantity)
                     for length_index, instance in instances if length_index == number_of_length
                     for quantity in QUANTITIES]
            lines.append(f"wrdata {data_name(number_of_vsb, number_of_length)} " + " ".join(names))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def data_name(number_of_vsb: int, number_of_length: int) -> str:
    return f"vsb{number_of_vsb}_l{number_of_length}.dat"


# ---- sweeps -----------------------------------------------------------------

def sweep(device: str, corner: str, temperature: float, grid: Grid, library: str,
          folder: str | Path) -> np.ndarray:
    """Quantities of one temperature, shape (length, vsb, vds, vgs, quantity)."""
    folder = Path(folder)
    sign = 1.0 if short_name(device).startswith("nfet") else -1.0
    spice.run(deck(device, corner, temperature, grid, library), folder, name="sweep")

    result = np.empty((grid.length.size, grid.vsb.size, grid.vds.size, grid.vgs.size, len(QUANTITIES)))
    columns = grid.vds.size * len(QUANTITIES)
    for number_of_vsb in range(grid.vsb.size):
        for number_of_length in range(grid.length.size):
            path = folder / data_name(number_of_vsb, number_of_length)
            data = spice.read_wrdata(path, columns)
            scale = sign * data[:, 0]
            if scale.size < grid.vgs.size or not np.allclose(scale[:grid.vgs.size], grid.vgs, atol=1e-6):
                raise TableError(f"{path}: the sweep does not match the vgs axis "
                                 f"({scale.size} points from {scale[0]:g} V)")
            values = data[:grid.vgs.size, 1:].reshape(grid.vgs.size, grid.vds.size, len(QUANTITIES))
            result[number_of_length, number_of_vsb] = np.abs(values).transpose(1, 0, 2)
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
            arrays["width"] = np.array(WIDTH)
            for position, quantity in enumerate(QUANTITIES):
                arrays[quantity] = stack[..., position].astype(np.float32)
            settings = {"device": device, "model": f"sky130_fd_pr__{device}", "corner": corner,
                        "kit": found.name, "library": LIBRARY, "generator": "nevsize tables",
                        "ngspice": version}
            arrays.update({name: np.array(value) for name, value in settings.items()})
            path = output / f"{device}_{corner}.npz"
            np.savez_compressed(path, **arrays)
            written.append(path)

    if not work:
        shutil.rmtree(scratch, ignore_errors=True)
    return written


# ---- look-up ----------------------------------------------------------------

# Currents and conductances span many decades, so they are interpolated in
# log, and so is length.
LOGARITHMIC = {"id", "gm", "gds", "gmb"}
TINY = 1e-30

# Points below this ID/(W/L) are left out of the gm/ID search, because the
# model's gm/ID there climbs past 1/UT.
DENSITY_FLOOR = 1e-12

# curves kept per table
CURVE_CACHE = 512


@dataclass
class Curve:
    """Every quantity along the vgs axis at one temperature, L, VSB and VDS."""
    vgs: np.ndarray
    values: dict[str, np.ndarray]

    def __getitem__(self, quantity: str) -> np.ndarray:
        return self.values[quantity]

    @property
    def gm_id(self) -> np.ndarray:
        return self.values["gm"] / self.values["id"]


class Table:
    def __init__(self, path: str | Path):
        self.path = Path(path)
        self.axes, self.quantities, self.settings, self.width = read(self.path)
        points = [self.axes[name] for name in AXES[:-1]]
        points[1] = np.log(points[1])
        stacked = np.stack([self.stored(quantity) for quantity in QUANTITIES], axis=-1)
        self.curves = RegularGridInterpolator(
            [axis if axis.size > 1 else np.array([axis[0], axis[0] + 1.0]) for axis in points],
            self.pad(stacked), method="linear", bounds_error=False, fill_value=None)
        self.cache: OrderedDict[tuple, Curve] = OrderedDict()
        self.vgs = self.axes["vgs"].copy()
        self.vgs.flags.writeable = False

    @property
    def device(self) -> str:
        return self.settings["device"]

    @property
    def corner(self) -> str:
        return self.settings["corner"]

    def stored(self, quantity: str) -> np.ndarray:
        values = self.quantities[quantity].astype(float)
        return np.log(np.maximum(values, TINY)) if quantity in LOGARITHMIC else values

    def pad(self, values: np.ndarray) -> np.ndarray:
        # a single-point axis is doubled so that the interpolator accepts it
        for position, name in enumerate(AXES[:-1]):
            if self.axes[name].size == 1:
                values = np.concatenate([values, values], axis=position)
        return values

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
    def curve(self, length: float, vds: float, vsb: float = 0.0, temp: float = 27.0) -> Curve:
        point = (self.check("temp", temp), float(np.log(self.check("length", length, "L"))),
                 self.check("vsb", vsb, "VSB"), self.check("vds", vds, "VDS"))

        # The sizer asks for the same curves many times in a row, so the most
        # recent ones are kept read-only. The cache is bounded because a sizing
        # run visits thousands of distinct bias points.
        if point in self.cache:
            self.cache.move_to_end(point)
            return self.cache[point]
        stacked = self.curves(np.array(point))[0]
        values = {}
        for position, quantity in enumerate(QUANTITIES):
            column = stacked[:, position]
            values[quantity] = np.exp(column) if quantity in LOGARITHMIC else column
            values[quantity].flags.writeable = False
        self.cache[point] = Curve(self.vgs, values)
        if len(self.cache) > CURVE_CACHE:
            self.cache.popitem(last=False)
        return self.cache[point]

    def point(self, vgs: float, length: float, vds: float, vsb: float = 0.0,
              temp: float = 27.0) -> dict[str, float]:
        """Every quantity, and gm/ID, at one bias."""
        vgs = self.check("vgs", vgs, "VGS")
        curve = self.curve(length, vds, vsb, temp)
        result = {}
        for quantity in QUANTITIES:
            column = np.log(curve[quantity]) if quantity in LOGARITHMIC else curve[quantity]
            value = float(along(curve.vgs, column, vgs))
            result[quantity] = float(np.exp(value)) if quantity in LOGARITHMIC else value
        result["gm_id"] = result["gm"] / result["id"]
        result["vgs"] = vgs
        return result

    def floor(self, length: float) -> float:
        """Drain current of the table device at the lowest current density covered."""
        return DENSITY_FLOOR * self.width / length

    def at_gm_id(self, gm_id: float, length: float, vds: float, vsb: float = 0.0,
                 temp: float = 27.0) -> dict[str, float]:
        """Bias, current density, gds and capacitances at a given gm/ID."""
        curve = self.curve(length, vds, vsb, temp)
        covered = curve["id"] >= self.floor(length)
        if not covered.any():
            raise TableError(f"{self.path.name}: no point at L = {length:g} um reaches "
                             f"ID/(W/L) = {DENSITY_FLOOR:g} A")
        ratio = np.log(curve.gm_id[covered])
        vgs = curve.vgs[covered]
        low, high = float(np.exp(ratio.min())), float(np.exp(ratio.max()))
        if not low <= gm_id <= high:
            raise TableError(f"gm/ID = {gm_id:g} /V is outside what {self.device} ({self.corner}) reaches "
                             f"at L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V, {temp:g} degC "
                             f"({low:.4g} .. {high:.4g} /V)")

        # gm/ID of these devices is not monotonic near threshold, so the
        # highest VGS, the largest current density, that gives it is taken.
        target = np.log(gm_id)
        last = int(np.flatnonzero(ratio >= target)[-1])
        if last == ratio.size - 1:
            found = float(vgs[last])
        else:
            segment = slice(last, last + 2)
            found = float(interp1d(ratio[segment], vgs[segment])(target))

        result = self.point(found, length, vds, vsb, temp)
        result["id_w"] = result["id"] / self.width
        return result

    def vgs_at_id(self, current: float, width: float, length: float, vds: float,
                  vsb: float = 0.0, temp: float = 27.0) -> float:
        """Gate-source voltage that gives a drain current to a W/L device."""
        if width <= 0 or current <= 0:
            raise TableError("current and width are magnitudes and must be positive")
        curve = self.curve(length, vds, vsb, temp)
        scale = width / self.width
        low = max(self.floor(length), float(curve["id"][0])) * scale
        high = float(curve["id"][-1]) * scale
        if not low <= current <= high:
            raise TableError(f"ID = {current:g} A is outside the range of a {width:g}/{length:g} "
                             f"{self.device} ({self.corner}) in the table ({low:.3g} .. {high:.3g} A)")
        # Below the density floor the stored currents sit on the TINY clamp.
        covered = curve["id"] >= self.floor(length)
        logarithm = np.log(curve["id"][covered])
        if np.any(np.diff(logarithm) <= 0):
            raise TableError(f"{self.path.name}: ID does not rise with VGS at L = {length:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V, {temp:g} degC")
        return float(np.interp(np.log(current / scale), logarithm, curve.vgs[covered]))


def along(vgs: np.ndarray, values: np.ndarray, target: float) -> float:
    if vgs.size == 1:
        return float(values[0])
    return float(np.interp(target, vgs, values))


# ---- files ------------------------------------------------------------------

def read(path: Path):
    """Axes, quantities, settings and width of one table file, checked."""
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

    missing = [key for key in AXES + ("width",) + QUANTITIES + SETTINGS if key not in contents]
    if missing:
        raise TableError(f"{path}: key {', '.join(missing)} missing")

    axes = {}
    for name in AXES:
        axis = np.asarray(contents[name], dtype=float)
        if axis.ndim != 1 or not axis.size or (axis.size > 1 and np.any(np.diff(axis) <= 0)):
            raise TableError(f"{path}: axis '{name}' is not a rising 1-D array")
        axes[name] = axis
    if axes["length"][0] <= 0:
        raise TableError(f"{path}: axis 'length' holds a length of zero or below")
    width = contents["width"]
    if width.shape != () or not width > 0:
        raise TableError(f"{path}: 'width' is not one positive number")

    shape = tuple(axes[name].size for name in AXES)
    quantities = {}
    for name in QUANTITIES:
        values = contents[name]
        if values.shape != shape:
            raise TableError(f"{path}: '{name}' has shape {values.shape} where {shape} was expected")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: '{name}' holds values that are not finite")
        quantities[name] = values

    settings = {name: str(contents[name]) for name in SETTINGS}
    return axes, quantities, settings, float(width)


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
