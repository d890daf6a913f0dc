"""Process corners of the library"""

import os
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    library: str

    @property
    def lib_file(self):
        return f"{self.library}.lib"


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt", 1.8, 25.0, "jetboothtile__tt_025C_1v80"),
        Corner("ss", "ss", 1.6, 100.0, "jetboothtile__ss_100C_1v60"),
        Corner("ss_n40C_1v60", "ss", 1.6, -40.0, "jetboothtile__ss_n40C_1v60"),
        Corner("ff_n40C_1v95", "ff", 1.95, -40.0, "jetboothtile__ff_n40C_1v95"),
    )
}


class CornerError(ValueError):
    """A corner or a process kit that cannot be used."""


def select(text):
    """Corners named in a comma-separated list, in the order given."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise CornerError("no corner named")
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise CornerError(f"unknown corner {', '.join(unknown)} (corners: {', '.join(CORNERS)})")
    if len(set(names)) != len(names):
        raise CornerError(f"a corner is named twice in '{text}'")
    return [CORNERS[name] for name in names]


def kit_root(pdk_root=None):
    """The sky130A folder under PDK_ROOT."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return os.path.join(root, "sky130A")


def models(pdk_root=None):
    """The kit's combined model library, which loads every device of one process corner."""
    path = os.path.join(kit_root(pdk_root), "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise CornerError(f"no combined models at {path}")
    return path
