# -----------------------------------------------------------------------------
# kit.py  PDK location, devices and corners
# -----------------------------------------------------------------------------
import os
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


# ---- devices ----------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w_min: float
    w_max: float
    l_min: float
    l_max: float


# Ranges in um are those of the continuous model bins in the combined library.
DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": Device("sky130_fd_pr__nfet_g5v0d10v5", "nmos", 0.42, 1010.0, 0.5, 20.2),
    "sky130_fd_pr__pfet_g5v0d10v5": Device("sky130_fd_pr__pfet_g5v0d10v5", "pmos", 0.42, 1010.0, 0.5, 20.2),
    "sky130_fd_pr__cap_mim_m3_1":   Device("sky130_fd_pr__cap_mim_m3_1",   "mim",  2.0,  30.0,   2.0, 30.0),
    "sky130_fd_pr__res_xhigh_po_0p35": Device("sky130_fd_pr__res_xhigh_po_0p35", "resistor", 0.35, 0.35, 0.5, 5000.0),
}

# The poly resistor model is not binned and its width is fixed by the cell
# name, so an instance gives its length alone. Its upper length is that of
# the resistor data (tables/res_xhigh_po_0p35.toml).
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"

PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Library sections with typical transistors and the resistor and capacitor
# corners moved together, for the MIM density at each capacitor corner.
CAPACITOR_SECTIONS = {"typical": "tt", "high": "hh", "low": "ll"}
KITS = {"sky130A": "sky130"}


# ---- kit location -----------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def model_library(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def xschemrc(self) -> Path:
        return self.root / "libs.tech" / "xschem" / "xschemrc"


def kit(name: str | None = None, pdk_root: str | None = None) -> Kit:
    name = name or os.environ.get("PDK", "sky130A")
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': nevsize knows {', '.join(sorted(KITS))}")

    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")

    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit '{name}' not found under PDK_ROOT ({pdk_root})")
    library = root / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"model library missing: {library}")
    return Kit(name, root)


def device(model: str) -> Device:
    try:
        return DEVICES[model]
    except KeyError:
        raise KitError(f"device '{model}' is not one nevsize sizes") from None
