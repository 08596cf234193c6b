# -----------------------------------------------------------------------------
# resistor.py  data of the xhigh poly resistor from the kit
# -----------------------------------------------------------------------------
import math
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np
import tomli_w

from . import corners, fit, kit, spice, tables


class ResistorError(Exception):
    pass


# ---- settings ---------------------------------------------------------------

MODEL        = kit.RESISTOR
WIDTH        = 0.35
OUTPUT       = "tables/res_xhigh_po_0p35.toml"
LENGTHS      = (100.0, 2000.0)
# 0.1 V per mm of length puts the same field across the body as the
# comparator's degeneration halves carry at balance.
FIELD_V_UM   = 1e-4
TEMPERATURES = tables.TEMPERATURE
PASSIVES     = corners.PASSIVE_CORNERS

# mismatch pairs in tt_mm
MC_SEED      = 1
MC_SAMPLES   = 40
MC_LENGTHS   = (200.0, 1400.0)


# ---- runs -------------------------------------------------------------------

def section(passive: str) -> str:
    """Library section with typical transistors and the passive corner asked for."""
    try:
        return kit.CAPACITOR_SECTIONS[passive]
    except KeyError:
        raise ResistorError(f"unknown resistor corner '{passive}' (typical, high or low)") from None


def resistances(passive: str, temperature: float, folder, library: str, lengths=LENGTHS) -> list[float]:
    """Resistance of each length from one operating point, in ohm."""
    lines = [f"* {MODEL} at {passive}, {temperature:g} degC",
             spice.header(section(passive), temperature, library).rstrip()]
    for k, length in enumerate(lengths):
        lines += [f"v{k} top{k} 0 {FIELD_V_UM * length:g}",
                  f"x{k} top{k} 0 0 {MODEL} l={length:g}"]
    currents = " ".join(f"i(v{k})" for k in range(len(lengths)))
    lines += [".control", "op", f"wrdata current.txt {currents}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name="resistance")
    current = spice.read_wrdata(Path(folder) / "current.txt", len(lengths))[0, 1:]
    if np.any(current >= 0) or not np.all(np.isfinite(current)):
        raise ResistorError(f"{folder}: a resistor current that is not a negative source current")
    return [FIELD_V_UM * length / -value for length, value in zip(lengths, current)]


def line(lengths, values) -> tuple[float, float]:
    """Body per um and fixed end part of R = body L + ends, from two lengths."""
    (first, second), (low, high) = lengths, values
    body = (high - low) / (second - first)
    return body, low - body * first


def mismatch(folder, library: str, seed: int = MC_SEED, samples: int = MC_SAMPLES,
             lengths=MC_LENGTHS) -> dict:
    """sigma of the relative difference of resistor pairs at each length, in %."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    circuit = [f"* {samples} pairs of {MODEL} at each length",
               spice.header("tt_mm", fit.MC_TEMPERATURE, library).rstrip()]
    names = []
    for j, length in enumerate(lengths):
        circuit.append(f"vtop{j} top{j} 0 {FIELD_V_UM * length:g}")
        for k in range(2 * samples):
            name = f"v{j}_{k}"
            names.append(name)
            circuit += [f"{name} top{j} n{j}_{k} 0", f"x{j}_{k} n{j}_{k} 0 0 {MODEL} l={length:g}"]
    circuit.append(".end")
    (folder / "circuit.cir").write_text("\n".join(circuit) + "\n")

    # seed before the circuit is read, as for the transistor pairs
    deck = (f"* resistor pairs, seed {seed}\n.control\nsetseed {seed}\nsource circuit.cir\nop\n"
            f"wrdata mismatch.txt {' '.join(f'i({name})' for name in names)}\n.endc\n.end\n")
    spice.run(deck, folder, name="pairs")
    current = spice.read_wrdata(folder / "mismatch.txt", len(names))[0, 1:].reshape(len(lengths), 2 * samples)
    sigmas = []
    for row in current:
        first, second = row[0::2], row[1::2]
        sigmas.append(float(np.std(200 * (first - second) / (first + second), ddof=1)))
    return {"length": list(lengths), "sigma_pct": fit.rounded(sigmas, 4),
            "a_r_pct_um": round(fit.pelgrom_coefficient([WIDTH * length for length in lengths], sigmas), 4)}


def build(work, library: str, workers: int = 2, seed: int = MC_SEED, samples: int = MC_SAMPLES) -> dict:
    jobs = [(passive, temperature) for passive in PASSIVES for temperature in TEMPERATURES]

    def one(job):
        passive, temperature = job
        return resistances(passive, temperature, Path(work) / f"{passive}_{temperature:g}", library)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    content = {"settings": {"generator": "nevsize resistor", "model": MODEL, "width_um": WIDTH,
                            "lengths_um": list(LENGTHS), "field_v_um": FIELD_V_UM,
                            "sections": {passive: section(passive) for passive in PASSIVES},
                            "montecarlo": {"library": "tt_mm", "seed": seed, "samples": samples,
                                           "temperature": fit.MC_TEMPERATURE}},
               "temp": list(TEMPERATURES)}
    for passive in PASSIVES:
        pairs = [line(LENGTHS, results[passive, temperature]) for temperature in TEMPERATURES]
        content[passive] = {"body_ohm_um": fit.rounded([body for body, _ in pairs], 6),
                            "ends_ohm": fit.rounded([ends for _, ends in pairs], 4)}
    content["mismatch"] = mismatch(Path(work) / "mismatch", library, seed, samples)
    return content


HEADER = ("# " + "-" * 77 + "\n"
          "# res_xhigh_po_0p35.toml  resistor data generated from the kit\n"
          "# " + "-" * 77 + "\n"
          "# Generated by 'nevsize resistor' from ngspice runs of the kit model; run it\n"
          "# again instead of editing this file. R = body_ohm_um * L + ends_ohm, one\n"
          "# value per temperature of temp, and a_r_pct_um is sigma(dR/R) sqrt(W L).\n\n")


def run(output=OUTPUT, kit_name: str | None = None, work=None, workers: int = 2) -> dict:
    found = kit.kit(kit_name)
    work = Path(work) if work else Path(tempfile.mkdtemp(prefix="nevsize-resistor-"))
    content = build(work, str(found.model_library), workers)
    content["settings"]["kit"] = found.name
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(HEADER + tomli_w.dumps(content, indent=1))
    return content


# ---- reader -----------------------------------------------------------------

@lru_cache(maxsize=4)
def read(path=OUTPUT) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ResistorError(f"resistor data missing: {path} (written by 'nevsize resistor')")
    try:
        content = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ResistorError(f"{path}: garbled resistor data ({error})") from None
    try:
        temps = [float(value) for value in content["temp"]]
        for passive in PASSIVES:
            # The ends are negative, because the kit's effective length is shorter than the drawn one.
            for key, least in (("body_ohm_um", 0.0), ("ends_ohm", -math.inf)):
                values = [float(value) for value in content[passive][key]]
                if len(values) != len(temps) or not all(math.isfinite(value) and value > least for value in values):
                    raise ValueError(f"{passive}.{key}")
        if not float(content["mismatch"]["a_r_pct_um"]) > 0:
            raise ValueError("mismatch.a_r_pct_um")
    except (KeyError, TypeError, ValueError) as error:
        raise ResistorError(f"{path}: garbled resistor data (no valid {error})") from None
    return content


def resistance(content: dict, length: float, temperature: float, passive: str | None = None) -> float:
    """R of one resistor of the given length at a temperature and passive corner, in ohm."""
    entry = content[passive or "typical"]
    temps = content["temp"]
    if not temps[0] <= temperature <= temps[-1]:
        raise ResistorError(f"no resistor data at {temperature:g} degC ({temps[0]:g} to {temps[-1]:g})")
    body = float(np.interp(temperature, temps, entry["body_ohm_um"]))
    ends = float(np.interp(temperature, temps, entry["ends_ohm"]))
    return body * length + ends


def relative_sigma(content: dict, length: float) -> float:
    """sigma(dR/R) of a pair of resistors of the given length, as a fraction."""
    return content["mismatch"]["a_r_pct_um"] * 1e-2 / math.sqrt(WIDTH * length)
