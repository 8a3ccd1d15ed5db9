"""Technology numbers for sky130A, in one place.

Paths are read from the kit under $PDK_ROOT; numbers the kit does not carry in
a machine-readable file are stated once here with their source.
"""
from __future__ import annotations

import os
from pathlib import Path

PDK = os.environ.get("PDK", "sky130A")
if PDK != "sky130A":  # the project is proven on sky130A only
    PDK = "sky130A"


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root


def pdk_dir() -> Path:
    return pdk_root() / PDK


def model_lib() -> Path:
    """The one model library of the project (combined, loads fastest in ngspice)."""
    p = pdk_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not p.is_file():
        raise FileNotFoundError(
            f"model library not found: {p} (set PDK_ROOT to the folder holding sky130A)")
    return p


# Model-library sections. The kit's comments call 'sf' slow-n/fast-p, but the
# models behave the other way round (see benches/devices and
# docs/device_report.md): we name corners by what our benches measured.
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MISMATCH = {c: f"{c}_mm" for c in CORNERS}
MEASURED_NAME = {  # section -> what the device benches measured it to be
    "tt": "typical n / typical p",
    "ss": "slow n / slow p",
    "ff": "fast n / fast p",
    "sf": "fast n / slow p (kit comment says slow n / fast p)",
    "fs": "slow n / fast p (kit comment says fast n / slow p)",
}

# Devices used by the project (all 1.8 V).
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES_XHIGH = "sky130_fd_pr__res_xhigh_po"

# Supply and device rating. The 1.8 V devices' operating range is 1.62-1.98 V
# (SkyWater sky130 device documentation, "1.8 V" devices: 1.8 V +/- 10 %);
# we hold every device to 1.98 V across any two terminals in any state.
VDD = 1.8
V_RATING_1V8 = 1.98

# Diffusion geometry used for ad/pd/as/ps when a bench or netlist needs it:
# one contacted diffusion end, length 0.29 um (poly-licon spacing 0.055 +
# licon 0.17 + diff enclosure of licon 0.06 -> 0.285, rounded up to grid).
DIFF_END_UM = 0.29


def diff_area_perim(w_um: float, end_um: float = DIFF_END_UM) -> tuple[float, float]:
    """Area (um^2) and perimeter (um) of a contacted diffusion end of width w."""
    return w_um * end_um, 2 * (w_um + end_um)
