"""Pins, functions and power pins of the characterised cells."""

import re
from dataclasses import dataclass

from .errors import LibertyError
from .function import Function

POWER_PINS = (
    ("VGND", "primary_ground"),
    ("VNB", "pwell"),
    ("VPB", "nwell"),
    ("VPWR", "primary_power"),
)
POWERED = ("primary_power", "nwell")


@dataclass(frozen=True)
class Output:
    name: str
    function: str
    three_state: str | None = None


@dataclass(frozen=True)
class Flop:
    """An edge-triggered flip-flop with an active-low clear, as Liberty's ff group describes it."""

    clocked_on: str
    next_state: str
    clear: str
    state: tuple[str, str] = ("IQ", "IQN")

    def clear_pin(self):
        return self.clear.lstrip("!")

    def clear_level(self):
        """The level of the clear pin that clears the flop."""
        return 0 if self.clear.startswith("!") else 1


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[Output, ...]
    power_pins: tuple[tuple[str, str], ...] = POWER_PINS
    flop: Flop | None = None

    def full_name(self, kit):
        return kit.cell_name(self.name)

    def output(self, name):
        for output in self.outputs:
            if output.name == name:
                return output
        raise LibertyError(f"{self.name} has no output {name}")

    def function(self, name):
        return Function(self.output(name).function)

    def pins(self):
        return set(self.inputs) | {output.name for output in self.outputs} | {pin for pin, _ in self.power_pins}

    def supply(self, pin, vdd):
        pg_type = dict(self.power_pins)[pin]
        return vdd if pg_type in POWERED else 0.0


# functions as the kit's Liberty writes them
CELLS = {
    cell.name: cell
    for cell in (
        Cell("inv_1", ("A",), (Output("Y", "(!A)"),)),
        Cell("buf_1", ("A",), (Output("X", "(A)"),)),
        Cell("nand2_1", ("A", "B"), (Output("Y", "(!A) | (!B)"),)),
        Cell("ebufn_8", ("A", "TE_B"), (Output("Z", "(A)", "(TE_B)"),)),
        Cell("dfrtp_1", ("CLK", "D", "RESET_B"), (Output("Q", "IQ"),), flop=Flop("CLK", "D", "!RESET_B")),
        Cell("sdfrtp_4", ("CLK", "D", "RESET_B", "SCD", "SCE"), (Output("Q", "IQ"),),
             flop=Flop("CLK", "(D&!SCE) | (SCD&SCE)", "!RESET_B")),
        Cell(
            "a221oi_1",
            ("A1", "A2", "B1", "B2", "C1"),
            (Output("Y", "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"),),
        ),
        Cell("xnor3_1", ("A", "B", "C"), (Output("X", "(!A&!B&!C) | (A&B&!C) | (A&!B&C) | (!A&B&C)"),)),
        Cell(
            "mux4_2",
            ("A0", "A1", "A2", "A3", "S0", "S1"),
            (Output("X", "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)"),),
        ),
        Cell(
            "fa_2",
            ("A", "B", "CIN"),
            (Output("COUT", "(A&B) | (A&CIN) | (B&CIN)"),
             Output("SUM", "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)")),
        ),
    )
}


def cell(name):
    short = name.split("__", 1)[1] if "__" in name else name
    if short not in CELLS:
        raise LibertyError(f"cell {name} is not described (known: {', '.join(sorted(CELLS))})")
    return CELLS[short]


def area(kit, described):
    full = described.full_name(kit)
    if not kit.lef.is_file():
        raise LibertyError(f"kit {kit.name} has no LEF at {kit.lef}")
    text = kit.lef.read_text()
    macro = re.search(rf"^MACRO {re.escape(full)}\s*$(.*?)^END {re.escape(full)}\s*$", text, re.M | re.S)
    if not macro:
        raise LibertyError(f"{full}: no MACRO in {kit.lef.name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise LibertyError(f"{full}: MACRO in {kit.lef.name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
