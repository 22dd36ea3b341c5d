"""Each pad's operating envelope."""

import re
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

    def legal(self):
        return self.data.get("legal", {}).get("expression")

    def allowed(self, state):
        """True when a state of the pins (name -> 0 or 1) lies inside the envelope's legal expression."""
        expression = self.legal()
        return True if expression is None else evaluate(expression, state)


TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def evaluate(expression, state):
    """Evaluate a Liberty boolean expression (! & | ^, parentheses, 0 and 1) on a pin state."""
    tokens = []
    for name, digit, other in TOKEN.findall(expression):
        if name:
            if name not in state:
                raise KeyError(f"{expression!r}: no level given for {name}")
            tokens.append(bool(state[name]))
        elif digit:
            tokens.append(digit == "1")
        elif other.strip():
            if other not in "!&|^()*+'":
                raise ValueError(f"{expression!r}: unexpected {other!r}")
            tokens.append(other)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token == "!":
            return not primary()
        if token == "(":
            value = either()
            if peek() != ")":
                raise ValueError(f"{expression!r}: unbalanced parentheses")
            if take() != ")":
                raise ValueError(f"{expression!r}: unbalanced parentheses")
            return value
        if isinstance(token, bool):
            return token
        raise ValueError(f"{expression!r}: unexpected {token!r}")

    def both():
        value = primary()
        while peek() in ("&", "*"):
            take()
            value = primary() and value
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value = value != both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value = exclusive() or value
        return value

    result = either()
    if position != len(tokens):
        raise ValueError(f"{expression!r}: trailing {tokens[position:]!r}")
    return result


def load(cell, corner):
    path = HERE / f"{cell}.toml"
    if not path.is_file():
        raise FileNotFoundError(f"no operating envelope for {cell} ({path})")
    with path.open("rb") as handle:
        return Envelope(tomllib.load(handle), corner)
