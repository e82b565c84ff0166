"""Process kit paths and corner names."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130A": "sky130_fd_sc_hd"}
CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n(?=\d{2}C)|(?=\d{3}C))(\d{2,3})C_(\d)v(\d{2})$")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float


def parse_corner(name):
    match = CORNER_NAME.match(name)
    if not match:
        raise KitError(f"corner {name!r} is not of the form tt_025C_1v80")
    process, negative, degrees, volts, millivolts = match.groups()
    temperature = -float(degrees) if negative else float(degrees)
    voltage = float(f"{volts}.{millivolts}")
    return Corner(name, process, temperature, voltage)


@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    root: Path

    @property
    def tech(self):
        return self.root / self.name / "libs.tech"

    @property
    def ref(self):
        return self.root / self.name / "libs.ref" / self.library

    @property
    def models(self):
        return self.tech / "combined" / "sky130.lib.spice"

    @property
    def magicrc(self):
        return self.tech / "magic" / f"{self.name}.magicrc"

    @property
    def netgen_setup(self):
        return self.tech / "netgen" / f"{self.name}_setup.tcl"

    @property
    def cdl(self):
        return self.ref / "cdl" / f"{self.library}.cdl"

    @property
    def lef(self):
        return self.ref / "lef" / f"{self.library}.lef"

    def mag(self, cell):
        return self.ref / "mag" / f"{cell}.mag"

    def liberty(self, corner):
        path = self.ref / "lib" / f"{self.library}__{corner}.lib"
        if not path.is_file():
            raise KitError(f"kit {self.name} ships no Liberty for corner {corner} ({path})")
        return path

    def cell_name(self, cell):
        return cell if cell.startswith(self.library + "__") else f"{self.library}__{cell}"


def kit(name="sky130A"):
    if name not in KITS:
        raise KitError(f"kit {name!r} is not on this machine (known: {', '.join(KITS)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    found = Kit(name, KITS[name], Path(root))
    if not found.models.is_file():
        raise KitError(f"kit {name} has no combined models at {found.models}")
    return found
