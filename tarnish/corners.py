"""Corner names and every build path, from one place."""

import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vccd: float
    vddio: float
    base: str
    profile: str = ""
    use_class: str = ""

    @property
    def aged(self):
        return bool(self.profile)


# timing corners of the pads
BASE = {
    "tt": dict(process="tt", temp=25.0, vccd=1.80, vddio=3.30),
    "ss": dict(process="ss", temp=100.0, vccd=1.60, vddio=3.00),
    "ff": dict(process="ff", temp=-40.0, vccd=1.95, vddio=5.50),
}


# netlist views: the schematic back-annotated from the kit's layout, and the schematic alone
VIEWS = ("extracted", "plain")

# pads whose layout matches their schematic; the others stay in the plain view
EXTRACTED_CELLS = {"sky130_fd_io__top_xres4v2", "sky130_fd_io__top_gpiov2"}


def view(cell, chosen=None):
    """The view a path of CELL takes: CHOSEN, else the cell's own."""
    if chosen is None:
        return "extracted" if cell in EXTRACTED_CELLS else "plain"
    if chosen not in VIEWS:
        raise KeyError(f"unknown view {chosen!r}; views are {', '.join(VIEWS)}")
    return chosen


def corner_name(base, profile=""):
    if base not in BASE:
        raise KeyError(f"unknown timing corner {base!r}")
    return f"{base}_{profile}" if profile else base


def corner(name, use_class=""):
    base, _, profile = name.partition("_")
    if base not in BASE:
        raise KeyError(f"unknown corner {name!r}")
    return Corner(name=corner_name(base, profile), base=base, profile=profile,
                  use_class=use_class if profile else "", **BASE[base])


def root():
    return Path(os.environ.get("TARNISH_ROOT", Path.cwd()))


def build():
    return root() / "build"


def netlist(corner_, cell, view_=None):
    return build() / "netlists" / view(cell, view_) / corner_ / f"{cell}.sp"


def models(cell, corner_):
    """The kit's model section cut to the pad's netlist; an aged corner shares its timing corner's."""
    return build() / "models" / corner(corner_).base / f"{cell}.spice"


def devices(cell):
    return build() / "netlists" / f"{cell}.devices.csv"


def prepare_report(cell):
    return build() / "netlists" / f"{cell}.prepare.md"


def plan(cell, corner_):
    return build() / "plan" / f"{cell}.{corner_}.json"


def age(cell, use_class):
    return build() / "age" / f"{cell}.{use_class}.csv"


def shifts(cell, use_class):
    return build() / "age" / f"{cell}.{use_class}.shifts.csv"


def tables(cell, corner_, view_=None):
    return build() / "tables" / view(cell, view_) / f"{cell}.{corner_}.json"


def library(cell, corner_, view_=None):
    return build() / "lib" / view(cell, view_) / corner_ / f"{cell}__{corner_}.lib"


def committed_library(cell, corner_):
    return root() / "liberty" / corner_ / f"{cell}__{corner_}.lib"


def report(cell, corner_):
    return root() / "reports" / f"{cell}.{corner_}.md"


def runs(stage):
    return build() / "runs" / stage
