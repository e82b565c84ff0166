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


# a .lib inside a section is followed no deeper than this
SECTION_DEPTH = 4
QUOTES = "\"'"


def library_section(library, section, depth=0):
    """The lines of one section of a SPICE model library, as `.lib "library" section` would read it, with every
    include and nested library made absolute. ngspice reads a section from its own include lines in a fraction
    of a second, where `.lib` takes about 9 s on the kit's combined library, and the two give the same
    results."""
    library = Path(library)
    try:
        lines = library.read_text().splitlines()
    except OSError as error:
        raise KitError(f"cannot read the model library {library} ({error.strerror})") from None
    start = next((number for number, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:2]] == [".lib", section.lower()]), None)
    if start is None:
        raise KitError(f"{library} has no section {section}")
    found = []
    for number in range(start + 1, len(lines)):
        words = lines[number].split()
        keyword = words[0].lower() if words else ""
        if keyword == ".endl":
            return found
        if keyword == ".include" and len(words) >= 2:
            found.append(f'.include "{(library.parent / words[1].strip(QUOTES)).resolve()}"')
        elif keyword == ".lib" and len(words) >= 3:
            if depth >= SECTION_DEPTH:
                raise KitError(f"{library} line {number + 1}: libraries nest deeper than {SECTION_DEPTH}")
            found += library_section(library.parent / words[1].strip(QUOTES), words[2], depth + 1)
        else:
            found.append(lines[number])
    raise KitError(f"{library}: section {section} has no .endl")
