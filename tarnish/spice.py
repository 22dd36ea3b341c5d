"""Running ngspice in batch mode and reading what it prints."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import corners, kit

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# ngspice exits 0 after most of these, so the log decides
ERROR = re.compile(
    r"^\s*(error\b|.*\berror:|.*timestep too small|.*could not find a valid modelname"
    r"|.*singular matrix|.*no such vector|.*measure.*failed|.*\bfailed!|.*unknown subckt"
    r"|.*unknown model|.*simulation\(s\) aborted|.*doanalyses:"
    # a vector or device that a control line names but ngspice lacks, and a name read as a redirection
    r"|.*is not available|.*no such device|.*no such file or directory)",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise SpiceError("ngspice is not on PATH")
    return path


def node(pin):
    """Plain node and source name of a port: DM[2] becomes DM_2, pad<1> pad_1.

    ngspice's control language reads DM[2] in v() and @V...[dc] as a vector index and pad<1> as a
    redirection, so every deck connects the kit's ports to these names on its instance line.
    """
    name = re.sub(r"[^A-Za-z0-9_]+", "_", pin).strip("_")
    if not name or not re.match(r"[A-Za-z]", name):
        raise SpiceError(f"port {pin!r} has no plain node name")
    return name


def nodes(ports):
    """Plain names of all ports of one subcircuit, in port order; two that meet ignoring case fail."""
    seen = {}
    names = []
    for pin in ports:
        name = node(pin)
        if name.lower() in seen and seen[name.lower()] != pin:
            raise SpiceError(f"ports {seen[name.lower()]} and {pin} both become node {name}")
        seen[name.lower()] = pin
        names.append(name)
    return names


def models_header(process):
    return f".lib {kit.models_lib()} {process}\n"


def cut_models(cell, corner):
    """The deck line that loads the kit's models cut to CELL's netlist at CORNER (written by prepare)."""
    path = corners.models(cell, corner)
    if not path.is_file():
        raise SpiceError(f"no cut model file {path}; run prepare for {cell} first")
    return f".include {path.resolve()}\n"


def whole_kit(deck, cell, corner):
    """DECK with its cut model include replaced by the kit's whole .lib section of the corner's process."""
    line = cut_models(cell, corner.name).strip()
    lines = deck.splitlines()
    if lines.count(line) != 1:
        raise SpiceError(f"the deck loads {corners.models(cell, corner.name)} {lines.count(line)} times, not once")
    return "\n".join(models_header(corner.process).strip() if item == line else item for item in lines) + "\n"


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR.match(line)]


def values(log):
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return found


def run(deck, folder, name="deck", timeout=None):
    """Run one deck in its own folder with one thread; return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # the same start-up lines as signoff's runs (signoff/sample.toml [spice] init)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice(), "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + "\n" + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = errors(log)
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit {result.returncode}"
        raise SpiceError(f"{path}: {detail}")
    return log


def finite(name, value):
    if not math.isfinite(value):
        raise SpiceError(f"{name} is not finite: {value}")
    return value
