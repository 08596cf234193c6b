# -----------------------------------------------------------------------------
# fit.py  weak-inversion law and Pelgrom mismatch fits
# -----------------------------------------------------------------------------
import math
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np
import tomli_w

from . import kit, spice, tables


class FitError(Exception):
    pass


BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# ---- settings ---------------------------------------------------------------

# Weak-inversion window in A per W/L. Below 10 pA per W/L the nfet curve
# bends near VGS = 0, and the floor margin keeps the fit one decade above the
# lowest current of the curve, where gmin or junction leakage would flatten it.
VDS            = 1.0
WINDOW_TOP     = 1e-9
WINDOW_BOTTOM  = 1e-11
FLOOR_MARGIN   = 10.0
MINIMUM_POINTS = 5

# Monte Carlo of identical pairs in the tt_mm library
MC_LIBRARY     = "tt_mm"
MC_SEED        = 1
MC_SAMPLES     = 40
MC_TEMPERATURE = 27.0
MC_AREAS       = ((5.0, 1.0), (10.0, 2.0), (20.0, 4.0))
VT_CURRENT     = 2e-9
VT_VDS         = 1.0
BETA_VDS       = 0.05

# width of the plotted curves
PLOT_WIDTH     = 10.0

# Capacitances the gm/ID tables leave out: gate overlap and drain junction of
# both devices, and the MIM density. Each is read from a 10 MHz AC run of off
# devices at 27 degC. Drawn drains reach DRAIN_EXTENT past the gate, so they
# carry AD = 0.29 W and PD = 2 (W + 0.29).
CAPACITANCE_BIAS  = (0.0, 0.5, 1.0, 2.0, 3.0)
CAPACITANCE_SIZE  = {"width": 10.0, "length": 1.0, "area": 10.0, "perimeter": 20.0}
CAPACITANCE_FREQUENCY = 10e6
MIM_MODEL         = "sky130_fd_pr__cap_mim_m3_1"
MIM_SIDES         = (10.0, 20.0)
DRAIN_EXTENT      = 0.29


def thermal_voltage(temperature: float) -> float:
    return BOLTZMANN * (temperature + 273.15) / CHARGE


# ---- tables -----------------------------------------------------------------

def read_table(folder, device: str, corner: str) -> dict:
    """Axes and quantities of one gm/ID table, as one dictionary."""
    table = tables.Table(Path(folder) / f"{device}_{corner}.npz")
    return {**table.axes, **table.quantities}


def vds_index(table: dict, vds: float, temperature: float) -> int:
    if vds < 5 * thermal_voltage(temperature):
        raise FitError(f"VDS of {vds:g} V is below 5 UT at {temperature:g} degC, so the device is not saturated")
    found = np.flatnonzero(np.isclose(table["vds"], vds))
    if not found.size:
        raise FitError(f"VDS of {vds:g} V is not on the table grid {list(table['vds'])}")
    return int(found[0])


# ---- weak-inversion law -----------------------------------------------------

def window(current: np.ndarray, ratio: float,
           top: float = WINDOW_TOP, bottom: float = WINDOW_BOTTOM,
           margin: float = FLOOR_MARGIN) -> np.ndarray:
    """Points of one ID(VGS) curve inside the weak-inversion window."""
    current = np.abs(np.asarray(current, dtype=float))
    floor = current.min()
    low = max(bottom * ratio, margin * floor)
    return (current >= low) & (current <= top * ratio)


@dataclass(frozen=True)
class Line:
    n: float
    i0: float
    points: int
    spread: float


def fit_curve(vgs, current, ratio: float, temperature: float,
              top: float = WINDOW_TOP, bottom: float = WINDOW_BOTTOM,
              margin: float = FLOOR_MARGIN, minimum: int = MINIMUM_POINTS) -> Line:
    """n and I0 per unit W/L of ID = I0 (W/L) exp(VGS / (n UT)) over the window.

    The spread is the range of the local slope factor inside the window,
    relative to n, and shows how far ln ID departs from a line there.
    """
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    inside = window(current, ratio, top, bottom, margin)
    count = int(inside.sum())
    if count < minimum:
        raise FitError(f"{count} points in the weak-inversion window where {minimum} are needed")

    thermal = thermal_voltage(temperature)
    slope, intercept = np.polyfit(vgs[inside], np.log(current[inside] / ratio), 1)
    if slope <= 0:
        raise FitError("ID does not rise with VGS in the weak-inversion window")
    n = 1.0 / (slope * thermal)

    local = np.diff(vgs[inside]) / (np.diff(np.log(current[inside])) * thermal)
    spread = float((local.max() - local.min()) / n)
    return Line(n, math.exp(intercept), count, spread)


def fit_table(table: dict, vds: float = VDS) -> dict:
    """n, I0 and spread on the temperature, length, width and VSB grid of one table at one VDS."""
    temperatures, lengths, widths, biases = table["temp"], table["length"], table["width"], table["vsb"]
    shape = (len(temperatures), len(lengths), len(widths), len(biases))
    result = {name: np.full(shape, np.nan) for name in ("n", "i0", "spread")}
    result["points"] = np.zeros(shape, dtype=int)

    for t, temperature in enumerate(temperatures):
        column = vds_index(table, vds, temperature)
        for (l, length), (w, width) in product(enumerate(lengths), enumerate(widths)):
            ratio = float(width) / length
            for b, vsb in enumerate(biases):
                curve = table["id"][t, l, w, b, column].astype(float)
                try:
                    line = fit_curve(table["vgs"], curve, ratio, temperature)
                except FitError as error:
                    raise FitError(f"{temperature:g} degC, W/L = {width:g}/{length:g} um, VSB = {vsb:g} V: "
                                   f"{error}") from None
                for name in ("n", "i0", "points", "spread"):
                    result[name][t, l, w, b] = getattr(line, name)

    result.update(temp=temperatures.tolist(), length=lengths.tolist(), width=widths.tolist(),
                  vsb=biases.tolist())
    return result


def hand_slope(vgs, current, low: float, temperature: float) -> float:
    """n from the two VGS values at which ID is low and ten times low."""
    vgs = np.asarray(vgs, dtype=float)
    logarithm = np.log(np.abs(np.asarray(current, dtype=float)))
    first = np.interp(math.log(low), logarithm, vgs)
    second = np.interp(math.log(10 * low), logarithm, vgs)
    return (second - first) / (thermal_voltage(temperature) * math.log(10))


# ---- Monte Carlo ------------------------------------------------------------

def pair_circuit(device: str, width: float, length: float, samples: int,
                 temperature: float, library: str) -> str:
    model = f"sky130_fd_pr__{device}"
    lines = [f"* {samples} pairs of {model} W/L = {width:g}/{length:g}",
             spice.header(MC_LIBRARY, temperature, library).rstrip(),
             "vg     g     0  0",
             "vdrain drain 0  0"]
    for k in range(2 * samples):
        lines.append(f"va{k} drain d{k} 0")
        lines.append(f"xm{k} d{k} g 0 0 {model} w={width:g} l={length:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def pair_deck(device: str, samples: int, seed: int) -> str:
    """Control deck that seeds the generator before the circuit is read.

    ngspice draws the AGAUSS values of the kit while it parses the circuit.
    'set rndseed' in .spiceinit or in the control section did not repeat the
    draws in ngspice-45, so the circuit is read with 'source' after 'setseed'.
    """
    sign = 1 if device.startswith("n") else -1
    currents = " ".join(f"i(va{k})" for k in range(2 * samples))
    return (f"* mismatch pairs, seed {seed}\n"
            ".control\n"
            f"setseed {seed}\n"
            "source circuit.cir\n"
            f"alter vdrain dc={sign * VT_VDS:g}\n"
            f"dc vg 0 {sign * 2.0:g} {sign * 0.005:g}\n"
            f"wrdata saturation.txt {currents}\n"
            f"alter vdrain dc={sign * BETA_VDS:g}\n"
            f"dc vg 0 {sign * 3.3:g} {sign * 0.01:g}\n"
            f"wrdata linear.txt {currents}\n"
            ".endc\n"
            ".end\n")


def constant_current_vgs(vgs: np.ndarray, current: np.ndarray, target: float) -> float:
    logarithm = np.log(np.maximum(np.abs(current), 1e-30))
    if not logarithm[0] < math.log(target) < logarithm[-1]:
        raise FitError(f"{target:.3g} A is outside the swept current")
    return float(np.interp(math.log(target), logarithm, vgs))


def peak_transconductance(vgs: np.ndarray, current: np.ndarray) -> float:
    gm = np.gradient(np.abs(current), vgs)
    k = int(np.clip(np.argmax(gm), 1, len(gm) - 2))
    left, middle, right = gm[k - 1], gm[k], gm[k + 1]
    curvature = left - 2 * middle + right
    if curvature >= 0:
        return float(middle)
    return float(middle - (right - left) ** 2 / (8 * curvature))


def pair_sample(device: str, width: float, length: float, samples: int, seed: int,
                folder, library: str = "", temperature: float = MC_TEMPERATURE) -> dict:
    """VT and beta differences of identical pairs from one seeded ngspice run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = library or str(kit.kit().model_library)
    (folder / "circuit.cir").write_text(pair_circuit(device, width, length, samples, temperature, library))
    spice.run(pair_deck(device, samples, seed), folder, name="pairs")

    columns = 2 * samples
    saturation = spice.read_wrdata(folder / "saturation.txt", columns)
    linear = spice.read_wrdata(folder / "linear.txt", columns)
    target = VT_CURRENT * width / length

    threshold = np.array([constant_current_vgs(np.abs(saturation[:, 0]), saturation[:, 1 + k], target)
                          for k in range(columns)])
    beta = np.array([peak_transconductance(np.abs(linear[:, 0]), linear[:, 1 + k]) / BETA_VDS
                     for k in range(columns)])

    delta_vt = 1e3 * (threshold[0::2] - threshold[1::2])
    delta_beta = 100 * (beta[0::2] - beta[1::2]) / (0.5 * (beta[0::2] + beta[1::2]))
    return {"width": width, "length": length, "seed": seed,
            "delta_vt": delta_vt, "delta_beta": delta_beta,
            "sigma_vt": float(np.std(delta_vt, ddof=1)),
            "sigma_beta": float(np.std(delta_beta, ddof=1))}


def pelgrom_coefficient(areas, sigmas) -> float:
    """A of sigma = A / sqrt(WL) from several areas.

    Every sigma from the same number of pairs carries the same relative
    sampling error, so each area is weighted equally: A is the mean of
    sigma sqrt(WL). A plain least-squares line would let the smallest area
    decide the result.
    """
    areas = np.asarray(areas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if areas.size == 0 or areas.shape != sigmas.shape:
        raise FitError("the Pelgrom fit needs one sigma per area")
    return float(np.mean(sigmas * np.sqrt(areas)))


def monte_carlo(folder, seed: int = MC_SEED, samples: int = MC_SAMPLES, areas=MC_AREAS,
                devices=DEVICES, library: str = "", workers: int = 2) -> dict:
    """Pelgrom coefficients per device type, one run per device and area."""
    library = library or str(kit.kit().model_library)
    jobs = [(device, width, length, seed + k)
            for k, (device, (width, length)) in enumerate(product(devices, areas))]

    def one(job):
        device, width, length, run_seed = job
        where = Path(folder) / f"{device}_{width:g}x{length:g}"
        return device, pair_sample(device, width, length, samples, run_seed, where, library)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))

    coefficients = {}
    for device in devices:
        runs = [result for name, result in results if name == device]
        area = [run["width"] * run["length"] for run in runs]
        coefficients[device] = {
            "a_vt_mv_um":      pelgrom_coefficient(area, [run["sigma_vt"] for run in runs]),
            "a_beta_pct_um":   pelgrom_coefficient(area, [run["sigma_beta"] for run in runs]),
            "width":           [run["width"] for run in runs],
            "length":          [run["length"] for run in runs],
            "seed":            [run["seed"] for run in runs],
            "sigma_dvt_mv":    [run["sigma_vt"] for run in runs],
            "sigma_dbeta_pct": [run["sigma_beta"] for run in runs],
        }
    return coefficients


# ---- capacitances -----------------------------------------------------------

def impedances(deck: str, nodes: list[str], folder) -> np.ndarray:
    """Capacitance of every node from one AC run at CAPACITANCE_FREQUENCY, in F.

    Every node is fed its bias through 1 Gohm and an AC current of 1 A, so its
    AC voltage is its impedance, which the capacitance sets at 10 MHz.
    """
    folder = Path(folder)
    lines = [deck.rstrip(), ".control",
             f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
             "wrdata impedance.txt " + " ".join(f"mag(v({node}))" for node in nodes),
             ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name="capacitance")
    impedance = spice.read_wrdata(folder / "impedance.txt", len(nodes))[0, 1:]
    if np.any(impedance <= 0) or not np.all(np.isfinite(impedance)):
        raise FitError(f"{folder / 'impedance.txt'}: an impedance that is not positive")
    return 1.0 / (2 * math.pi * CAPACITANCE_FREQUENCY * impedance)


def drain_capacitances(device: str, corner: str, folder, library: str = "") -> dict:
    """Overlap per um of width, and junction per um2 and per um of drain, at each reverse bias.

    Three off devices per bias (gate, source and bulk at 0 V): one without a
    drain junction, one with junction area only and one with perimeter only.
    """
    library = library or str(kit.kit().model_library)
    model = f"sky130_fd_pr__{device}"
    sign = 1 if device.startswith("n") else -1
    size = CAPACITANCE_SIZE
    shapes = {"plain": (0.0, 0.0), "area": (size["area"], 0.0), "perimeter": (0.0, size["perimeter"])}
    lines = [f"* drain capacitances of {model} at {corner}", spice.header(corner, 27.0, library).rstrip()]
    nodes = []
    for k, bias in enumerate(CAPACITANCE_BIAS):
        lines.append(f"vb{k} s{k} 0 {sign * bias:g}")
        for shape, (area, perimeter) in shapes.items():
            node = f"{shape}{k}"
            nodes.append(node)
            lines += [f"r{node} s{k} {node} 1e9",
                      f"i{node} 0 {node} dc 0 ac 1",
                      f"x{node} {node} 0 0 0 {model} w={size['width']:g} l={size['length']:g} "
                      f"ad={area:g} pd={perimeter:g} as=0 ps=0"]
    value = impedances("\n".join(lines), nodes, folder).reshape(len(CAPACITANCE_BIAS), 3)
    plain, area, perimeter = value.T
    return {"bias": list(CAPACITANCE_BIAS),
            "overlap_f_um": rounded(plain / size["width"], 4),
            "area_f_um2": rounded((area - plain) / size["area"], 4),
            "perimeter_f_um": rounded((perimeter - plain) / size["perimeter"], 4)}


def mim_capacitance(corner: str, folder, library: str = "") -> dict:
    """Area and perimeter density of the MIM capacitor from two square sizes."""
    library = library or str(kit.kit().model_library)
    lines = [f"* {MIM_MODEL} at {corner}", spice.header(corner, 27.0, library).rstrip()]
    nodes = []
    for k, side in enumerate(MIM_SIDES):
        node = f"top{k}"
        nodes.append(node)
        lines += [f"r{k} 0 {node} 1e9", f"i{k} 0 {node} dc 0 ac 1",
                  f"x{k} {node} 0 {MIM_MODEL} w={side:g} l={side:g}"]
    small, large = impedances("\n".join(lines), nodes, folder)
    first, second = MIM_SIDES

    # C = Ca s^2 + 4 Cp s for a square of side s
    area = (large / second - small / first) / (second - first)
    perimeter = (small / first - area * first) / 4
    return {"area_f_um2": rounded(area, 4), "perimeter_f_um": rounded(perimeter, 4)}


def capacitance_fits(folder, corners=kit.PROCESS_CORNERS, devices=DEVICES, library: str = "",
                     workers: int = 2) -> dict:
    jobs = [(device, corner) for device in devices for corner in corners]

    def one(job):
        device, corner = job
        return drain_capacitances(device, corner, Path(folder) / f"capacitance_{device}_{corner}", library)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    content = {device: {corner: results[device, corner] for corner in corners} for device in devices}
    content["mim"] = {cap: mim_capacitance(section, Path(folder) / f"capacitance_mim_{cap}", library)
                      for cap, section in kit.CAPACITOR_SECTIONS.items()}
    return content


# ---- fit.toml ---------------------------------------------------------------

def rounded(values, digits: int = 5):
    array = np.asarray(values, dtype=float)
    return np.vectorize(lambda value: float(f"{value:.{digits}g}"))(array).tolist()


def settings(seed: int, samples: int, areas, kit_name: str) -> dict:
    return {
        "generator": "nevsize fit",
        "kit": kit_name,
        "law": {"vds": VDS, "window_top_a": WINDOW_TOP, "window_bottom_a": WINDOW_BOTTOM,
                "floor_margin": FLOOR_MARGIN, "minimum_points": MINIMUM_POINTS},
        "montecarlo": {"library": MC_LIBRARY, "seed": seed, "samples": samples,
                       "temperature": MC_TEMPERATURE, "vsb": 0.0,
                       "width": [a[0] for a in areas], "length": [a[1] for a in areas],
                       "vt_current_a": VT_CURRENT, "vt_vds": VT_VDS, "beta_vds": BETA_VDS},
        "capacitance": {"temperature": 27.0, "frequency_hz": CAPACITANCE_FREQUENCY,
                        "drain_extent_um": DRAIN_EXTENT, **CAPACITANCE_SIZE, "mim_sides": list(MIM_SIDES)},
    }


def build(folder, corners=kit.PROCESS_CORNERS, devices=DEVICES) -> dict:
    slope = {}
    for device in devices:
        slope[device] = {}
        for corner in corners:
            try:
                result = fit_table(read_table(folder, device, corner))
            except FitError as error:
                raise FitError(f"{device} {corner}: {error}") from None
            slope[device][corner] = {
                "temp": result["temp"], "length": result["length"], "width": result["width"],
                "vsb": result["vsb"],
                "n": rounded(result["n"]), "i0_a": rounded(result["i0"]),
                "spread": rounded(result["spread"], 3), "points": result["points"].tolist()}
    return slope


def write(path, content: dict) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(tomli_w.dumps(content, indent=1).encode())


def read(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise FitError(f"fit file missing: {path} (written by 'nevsize fit')")
    try:
        content = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: garbled fit file ({error})") from None
    for section in ("settings", "slope", "pelgrom", "capacitance"):
        if section not in content:
            raise FitError(f"{path}: garbled fit file (no [{section}] section)")
    return content


def slope_factor(content: dict, device: str, corner: str, temperature: float,
                 length: float, vsb: float, width: float) -> float:
    """Fitted n at a grid point of fit.toml."""
    try:
        entry = content["slope"][device][corner]
        t = entry["temp"].index(temperature)
        l = entry["length"].index(length)
        w = entry["width"].index(width)
        b = entry["vsb"].index(vsb)
        return entry["n"][t][l][w][b]
    except (KeyError, ValueError, IndexError):
        raise FitError(f"no fitted n for {device} {corner} at {temperature:g} degC, "
                       f"W/L = {width:g}/{length:g} um, VSB = {vsb:g} V") from None


# ---- nevsize fit ------------------------------------------------------------

def run(folder="tables", output="tables/fit.toml", kit_name: str | None = None,
        seed: int = MC_SEED, samples: int = MC_SAMPLES, work=None, workers: int = 2) -> dict:
    found = kit.kit(kit_name)
    if samples < 2:
        raise FitError("the Monte Carlo needs at least 2 samples")
    slope = build(folder)
    work = Path(work) if work else Path(tempfile.gettempdir()) / "nevsize-fit"
    pelgrom = monte_carlo(work, seed, samples, MC_AREAS, DEVICES, str(found.model_library), workers)
    for entry in pelgrom.values():
        for name in ("a_vt_mv_um", "a_beta_pct_um", "sigma_dvt_mv", "sigma_dbeta_pct"):
            entry[name] = rounded(entry[name], 4)
    capacitance = capacitance_fits(work, library=str(found.model_library), workers=workers)
    content = {"settings": settings(seed, samples, MC_AREAS, found.name), "slope": slope, "pelgrom": pelgrom,
               "capacitance": capacitance}
    write(output, content)
    return content


# ---- plots ------------------------------------------------------------------

def plot(folder="tables", fit_file="tables/fit.toml", output="build/plots",
         corner: str = "tt", temperature: float = 27.0, width: float = PLOT_WIDTH) -> list[Path]:
    """gm/ID against ID/W and the fitted n against VSB at one width, one PNG each."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    content = read(fit_file)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    written = []

    # gm/ID against ID/W
    figure, axes = pyplot.subplots(1, len(DEVICES), figsize=(10, 4), sharey=True)
    for axis, device in zip(axes, DEVICES):
        table = read_table(folder, device, corner)
        t = list(table["temp"]).index(temperature)
        w = list(table["width"]).index(width)
        column = vds_index(table, VDS, temperature)
        for l, length in enumerate(table["length"]):
            current = table["id"][t, l, w, 0, column].astype(float)
            gm = table["gm"][t, l, w, 0, column].astype(float)
            shown = current > 1e-15
            axis.semilogx(current[shown] / width, gm[shown] / current[shown], label=f"L = {length:g} um")
        axis.axhline(1 / thermal_voltage(temperature), color="grey", linestyle=":", linewidth=1)
        axis.set_title(f"{device}, {corner}, {temperature:g} degC, W = {width:g} um, VDS = {VDS:g} V, VSB = 0")
        axis.set_xlabel("ID/W (A/um)")
        axis.grid(True, which="both", alpha=0.3)
    written.append(save_figure(figure, axes, "gm/ID (1/V)", output / "gm_id.png"))

    # n against VSB
    figure, axes = pyplot.subplots(1, len(DEVICES), figsize=(10, 4), sharey=True)
    for axis, device in zip(axes, DEVICES):
        entry = content["slope"][device][corner]
        t = entry["temp"].index(temperature)
        w = entry["width"].index(width)
        for l, length in enumerate(entry["length"]):
            axis.plot(entry["vsb"], entry["n"][t][l][w], marker="o", label=f"L = {length:g} um")
        axis.set_title(f"{device}, {corner}, {temperature:g} degC, W = {width:g} um")
        axis.set_xlabel("VSB (V)")
        axis.grid(True, alpha=0.3)
    written.append(save_figure(figure, axes, "fitted n", output / "slope_factor.png"))
    return written


def save_figure(figure, axes, label: str, path: Path) -> Path:
    from matplotlib import pyplot

    axes[0].set_ylabel(label)
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path
