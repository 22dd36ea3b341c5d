"""Each pad's operating envelope."""

import tomllib
from pathlib import Path

HERE = Path(__file__).parent / "pads"


class Envelope:
    def __init__(self, data, corner):
        self.data = data
        self.cell = data["cell"]
        self.params = {"vccd": corner.vccd, "vddio": corner.vddio, "vdd": corner.vccd}

    def volts(self, value):
        if isinstance(value, (int, float)):
            return float(value)
        try:
            return float(self.params[value])
        except KeyError:
            raise KeyError(f"{self.cell}: unknown level {value!r}") from None

    def supplies(self):
        return {pin: self.volts(v) for pin, v in self.data["supplies"].items()}

    def straps(self):
        return {pin: self.volts(v) for pin, v in self.data.get("straps", {}).items()}

    def open_pins(self):
        return list(self.data.get("open", {}).get("pins", []))

    def high(self, pin):
        try:
            return self.volts(self.data["levels"][pin])
        except KeyError:
            raise KeyError(f"{self.cell}: no logic level for {pin}") from None

    def mode_pins(self):
        return list(self.data.get("modes", {}).get("pins", []))

    def function(self, pin):
        return self.data.get("functions", {}).get(pin)

    def signal_pins(self):
        return list(self.data["levels"])


def load(cell, corner):
    path = HERE / f"{cell}.toml"
    if not path.is_file():
        raise FileNotFoundError(f"no operating envelope for {cell} ({path})")
    with path.open("rb") as handle:
        return Envelope(tomllib.load(handle), corner)
