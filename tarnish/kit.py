"""Where the kit's files lie."""

import os
from pathlib import Path


def pdk():
    top = os.environ.get("PDK_ROOT")
    if not top:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(top) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise RuntimeError(f"no process kit at {path}")
    return path


def io_spice():
    return pdk() / "libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"


def io_lib_dir():
    return pdk() / "libs.ref/sky130_fd_io/lib"


def models_lib():
    return pdk() / "libs.tech/combined/sky130.lib.spice"


def models_fet():
    return pdk() / "libs.tech/combined/continuous/models_fet.spice"


def hd_lib(corner="tt_025C_1v80"):
    return pdk() / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"


def hd_spice():
    return pdk() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# shipped Liberty of each pad, by timing corner
KIT_LIB = {
    "sky130_fd_io__top_xres4v2": {
        "tt": "sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib",
        "ss": "sky130_fd_io__top_xres4v2_ss_ss_100C_1v60_3v00.lib",
        "ff": "sky130_fd_io__top_xres4v2_ff_ff_n40C_1v95_5v50.lib",
    },
    "sky130_fd_io__top_gpiov2": {
        "tt": "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib",
        "ss": "sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib",
        "ff": "sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib",
    },
}


def kit_lib(cell, base_corner):
    try:
        name = KIT_LIB[cell][base_corner]
    except KeyError:
        raise KeyError(f"no shipped Liberty mapped for {cell} at {base_corner}") from None
    path = io_lib_dir() / name
    if not path.is_file():
        raise FileNotFoundError(path)
    return path
