"""Whole timed paths and readable libraries: OpenSTA, SDF, Yosys and one ngspice run."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from . import corners, envelope, kit, models, spice
from .netlist import subckt_ports

CELL = "sky130_fd_io__top_xres4v2"
REPO = Path(__file__).resolve().parent.parent
READ_ALL = REPO / "sta" / "read_all.tcl"
PATH_SCRIPT = REPO / "sta" / "xres_path.tcl"
PATH_DESIGN = REPO / "designs" / "xres_path.v"
PADRING = REPO / "designs" / "padring.v"
SYNTH = REPO / "synth" / "padring.tcl"

# the timed path's stimulus, in library units
SLEW_NS = 1.0
LOAD_PF = 0.1
BOUND = 0.10

# how far the stimulus may stray before the run timed something else
PAD_SLEW_SHARE = 0.02
LEVEL_SHARE = 0.10
LOAD_TOLERANCE_PF = 1e-6

# PAD is driven through this resistor, because an ideal source on PAD stops ngspice
SOURCE_OHMS = 10.0

# edge times of the ngspice run, leaving room for the filter's 150 to 190 ns
FIRST_EDGE_NS = 10.0
EDGE_GAP_NS = 500.0

# SDF carries 6 decimals in ns and OpenSTA holds delays as 32-bit floats
SDF_DIGITS = 6
FLOAT_EPS = 2.0 ** -23

# the GPIO output path
GPIO_CELL = "sky130_fd_io__top_gpiov2"
GPIO_SCRIPT = REPO / "sta" / "gpio_path.tcl"
GPIO_DESIGN = REPO / "designs" / "gpio_path.v"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
BUFFER = "sky130_fd_sc_hd__buf_2"
CLOCK_SLEW_NS = 0.1

# The board load on PAD is one receiver and a trace of 50 ohm microstrip on FR-4, lumped into one
# capacitor in OpenSTA and ngspice alike. The trace is long so that PAD's fall is 9% slower than its
# rise in ngspice. With 10 mm they differ by 0.6%, less than the 0.13 ns by which the standard
# cells' Liberty exceeds their SPICE on both edges, and pairing cannot tell the edges apart.
RECEIVER_PF = 1.0
TRACE_MM = 110.0
TRACE_PF_PER_MM = 0.12
BOARD_LOAD_PF = RECEIVER_PF + TRACE_MM * TRACE_PF_PER_MM

# the path as report_checks lists it, pin and cell
GPIO_PATH_PINS = (("launch/CLK", FLOP), ("launch/Q", FLOP), ("drive/A", BUFFER), ("drive/X", BUFFER),
                  ("gpio/OUT", GPIO_CELL), ("gpio/PAD", GPIO_CELL), ("PAD", "inout"))

# Clock edges of the ngspice run, in ns. The flop's state at the operating point can be either,
# so a first edge loads 0 and PAD settles low before the two timed edges.
SET_EDGE_NS = 1.0
RISE_EDGE_NS = 20.0
FALL_EDGE_NS = 60.0
GPIO_STOP_NS = 100.0
CLOCK_HIGH_NS = 5.0
DATA_LAG_NS = 8.0
GPIO_STEP_NS = 0.1
GPIO_MAX_STEP_NS = 2.0

# report_checks prints 6 decimals in ns, from OpenSTA's 32-bit floats
REPORT_EPS_NS = 1e-6

DECKS = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "decks"),
                           undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                           keep_trailing_newline=True)

STA_COMPLAINT = re.compile(r"^\s*(Warning|Error)\b")
YOSYS_COMPLAINT = re.compile(r"^\s*(Warning:|ERROR:)")


class PathError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise PathError(f"{name} is not on PATH")
    return path


def complaints(output, pattern=STA_COMPLAINT):
    return [line.strip() for line in output.splitlines() if pattern.match(line)]


def run_sta(script, env, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], cwd=folder,
                            env=dict(os.environ, **env), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + "\n" + result.stderr
    (folder / f"{Path(script).stem}.log").write_text(output)
    bad = complaints(output)
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:8]) or f"exit {result.returncode}"
        raise PathError(f"OpenSTA {Path(script).name}: {detail}")
    return output


def printed(output, names):
    found = spice.values(output)
    picked = {}
    for name in names:
        got = found.get(name, [])
        if len(got) != 1 or not math.isfinite(got[0]):
            raise PathError(f"expected one finite {name}, got {got}")
        picked[name] = got[0]
    return picked


# Libraries are readable

def written_libraries():
    top = corners.root()
    return sorted(top.glob("build/lib/*/*/*.lib")) + sorted(top.glob("liberty/*/*.lib"))


LIBRARY_NAME = re.compile(r"^\s*library\s*\(\s*\"?([^\s\")]+)", re.MULTILINE)


def sessions(paths):
    """Group the files so that no OpenSTA session reads one library name twice.

    A committed library and its rebuilt copy carry the same name, and OpenSTA warns (1140) on the
    second read, so each copy goes to a session of its own.
    """
    groups = []
    for path in paths:
        found = LIBRARY_NAME.search(path.read_text())
        if not found:
            raise PathError(f"{path} names no library")
        name = found.group(1)
        for group in groups:
            if name not in group:
                group[name] = path
                break
        else:
            groups.append({name: path})
    return [list(group.values()) for group in groups]


def read_all(paths, folder=None):
    paths = [Path(path).resolve() for path in paths]
    if not paths:
        raise PathError("no Liberty files to read")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise PathError(f"missing Liberty files: {', '.join(missing)}")
    folder = Path(folder or corners.runs("paths") / "read_all")
    for number, group in enumerate(sessions(paths)):
        output = run_sta(READ_ALL, {"TARNISH_LIBERTY": "\n".join(map(str, group))}, folder / f"session{number}")
        read = {line[len("read "):].strip() for line in output.splitlines() if line.startswith("read ")}
        unread = [str(path) for path in group if str(path) not in read]
        if unread:
            raise PathError(f"OpenSTA did not confirm reading {', '.join(unread)}")
    return paths


# Yosys maps the pad ring

CELL_NAME = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)", re.MULTILINE)


def designs():
    """The small design that instantiates each pad, and its top module."""
    return {CELL: (PADRING, "padring"), GPIO_CELL: (GPIO_DESIGN, "gpio_path")}


def pad_cell(path):
    found = CELL_NAME.findall(Path(path).read_text())
    if len(found) != 1:
        raise PathError(f"{path} holds {len(found)} cells, not one pad")
    return found[0]


def map_design(pad_libs, folder=None):
    pad_libs = [Path(path).resolve() for path in pad_libs]
    if not pad_libs:
        raise PathError("no pad libraries to map with")
    yosys = tool("yosys")
    hd = kit.hd_lib()
    if not hd.is_file():
        raise PathError(f"missing {hd}")
    top = Path(folder or corners.runs("synth"))
    mapped = []
    for number, library in enumerate(pad_libs):
        if not library.is_file():
            raise PathError(f"missing {library}")
        cell = pad_cell(library)
        if cell not in designs():
            raise PathError(f"no design in designs/ instantiates {cell} of {library}")
        design, module = designs()[cell]
        out = top / f"{number}_{library.stem}"
        out.mkdir(parents=True, exist_ok=True)
        for stale in ("yosys.log", "mapped.stat.json", "mapped.v"):
            (out / stale).unlink(missing_ok=True)
        env = dict(os.environ, TARNISH_HD_LIB=str(hd), TARNISH_PAD_LIB=str(library),
                   TARNISH_DESIGN=str(design), TARNISH_TOP=module, TARNISH_OUT=str(out))
        result = subprocess.run([yosys, "-q", "-l", "yosys.log", "-c", str(SYNTH)], cwd=out, env=env,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        log = (out / "yosys.log").read_text() if (out / "yosys.log").is_file() else ""
        bad = complaints(log + "\n" + result.stdout + "\n" + result.stderr, YOSYS_COMPLAINT)
        if result.returncode != 0 or bad:
            detail = "; ".join(bad[:5]) or f"exit {result.returncode}"
            raise PathError(f"Yosys with {library}: {detail}")
        cells = mapped_cells(out / "mapped.stat.json", module)
        if cells.get(cell) != 1:
            raise PathError(f"Yosys with {library}: mapped design holds {cells.get(cell, 0)} {cell}")
        unmapped = [name for name in cells if name != cell and not name.startswith("sky130_fd_sc_hd__")]
        if unmapped:
            raise PathError(f"Yosys with {library}: cells left unmapped: {', '.join(unmapped)}")
        mapped.append({"library": str(library), "cell": cell, "cells": cells, "netlist": str(out / "mapped.v")})
    return mapped


def mapped_cells(stat_path, module="padring"):
    try:
        stat = json.loads(Path(stat_path).read_text())
        return dict(stat["modules"][f"\\{module}"]["num_cells_by_type"])
    except (OSError, ValueError, KeyError) as error:
        raise PathError(f"no cell count for {module} in {stat_path}: {error}") from None


# The library's view of the path

def text(value):
    return getattr(value, "value", value)


THRESHOLD_NAMES = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                   "output_threshold_pct_rise", "output_threshold_pct_fall",
                   "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                   "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")


def read_library(path):
    """A parsed pad library and its thresholds as fractions; units and derate must be ns, pF and 1."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"missing {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PathError(f"{path}: unreadable Liberty ({error})") from None

    if text(library.get("time_unit")) != "1ns":
        raise PathError(f"{path}: time_unit is {library.get('time_unit')}, expected 1ns")
    load_unit = library.get("capacitive_load_unit")
    if load_unit is None or [float(load_unit[0]), str(text(load_unit[1])).lower()] != [1.0, "pf"]:
        raise PathError(f"{path}: capacitive_load_unit is {load_unit}, expected 1 pf")

    thresholds = {}
    for name in THRESHOLD_NAMES:
        if library.get(name) is None:
            raise PathError(f"{path}: no {name}")
        thresholds[name] = float(library[name]) / 100.0
    derate = float(library.get("slew_derate_from_library", 1.0))
    if derate != 1.0:
        raise PathError(f"{path}: slew_derate_from_library is {derate}, expected 1")
    return library, thresholds


def library_cell(library, path, cell):
    cells = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if len(cells) != 1:
        raise PathError(f"{path}: {len(cells)} cells named {cell}")
    return cells[0]


def arcs_between(cell, related, pin):
    """Timing groups of one pin whose related pin is the given one, in library order."""
    return [timing for group in cell.get_groups("pin") if text(group.args[0]) == pin
            for timing in group.get_groups("timing") if text(timing.get("related_pin")) == related]


def library_facts(path):
    """Units, thresholds and the first PAD to XRES_H_N arc of one pad library."""
    library, thresholds = read_library(path)
    arcs = arcs_between(library_cell(library, path, CELL), "PAD", "XRES_H_N")
    if not arcs:
        raise PathError(f"{path}: no PAD to XRES_H_N arc")
    when = text(arcs[0].get("when"))
    if not when:
        raise PathError(f"{path}: first PAD to XRES_H_N arc has no when")
    return {"thresholds": thresholds, "when": when, "case": when_state(when)}


def when_state(when):
    """Pin levels that make a product of literals true, e.g. '( !A & B )' gives {A: 0, B: 1}."""
    body = when.strip()
    while body.startswith("(") and body.endswith(")"):
        body = body[1:-1].strip()
    state = {}
    for term in body.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][\w\[\]]*)\s*", term)
        if not match:
            raise PathError(f"when {when!r} is not a product of pin literals")
        pin = match.group(2)
        level = 0 if match.group(1) else 1
        if state.get(pin, level) != level:
            raise PathError(f"when {when!r} is never true")
        state[pin] = level
    return state


def sta_path(library, case, folder, slew=SLEW_NS, load=LOAD_PF, sdf=None):
    """OpenSTA's PAD to XRES_H_N delays (ns) and net load (pF); with sdf, also after the round trip."""
    env = {
        "TARNISH_LIBERTY": str(Path(library).resolve()),
        "TARNISH_DESIGN": str(PATH_DESIGN),
        "TARNISH_CASE": " ".join(f"{pin} {level}" for pin, level in case.items()),
        "TARNISH_SLEW": repr(float(slew)),
        "TARNISH_LOAD": repr(float(load)),
        "TARNISH_SDF": str(sdf or ""),
    }
    output = run_sta(PATH_SCRIPT, env, folder)
    names = ["sta_rise", "sta_fall", "sta_load"] + (["sdf_rise", "sdf_fall"] if sdf else [])
    found = printed(output, names)
    result = {name: value * 1e9 for name, value in found.items() if name != "sta_load"}
    result["sta_load"] = found["sta_load"] * 1e12
    if sdf:
        result["annotated"] = annotated_cell_arcs(output)
    return result


def annotated_cell_arcs(output):
    """Total and annotated cell arcs from report_annotated_delay; every one must be annotated."""
    rows = re.findall(r"^\s*cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", output, re.MULTILINE)
    if len(rows) != 1:
        raise PathError(f"expected one cell arcs row from report_annotated_delay, found {len(rows)}")
    total, annotated, missing = map(int, rows[0])
    if total == 0 or missing or annotated != total:
        raise PathError(f"SDF annotated {annotated} of {total} cell arcs")
    return annotated


def sdf_round_trip(library, folder=None):
    """Write the SDF of xres_path, read it back, and hold the delays to the written digits."""
    facts = library_facts(library)
    folder = Path(folder or corners.runs("paths") / "sdf")
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / "xres_path.sdf"
    found = sta_path(library, facts["case"], folder, sdf=sdf)
    if not sdf.is_file():
        raise PathError(f"OpenSTA wrote no {sdf}")
    for edge in ("rise", "fall"):
        before, after = found[f"sta_{edge}"], found[f"sdf_{edge}"]
        allowed = 0.5 * 10.0 ** -SDF_DIGITS + 2 * FLOAT_EPS * abs(before)
        if abs(after - before) > allowed:
            raise PathError(f"SDF round trip moved the {edge} delay from {before} to {after} ns")
    return {"sdf": str(sdf), **found}


# ngspice's view of the path

def pad_ports(pad, netlist, case, wired):
    """Sources that hold the pad's ports, as (node, volts), and the node of every port in order.

    wired names the ports that the path drives or loads. Outputs with a function in the envelope
    are left open, and a side pin that neither the when nor the straps set is held low.
    """
    supplies, straps, open_pins = pad.supplies(), pad.straps(), set(pad.open_pins())
    outputs = set(pad.data.get("functions", {}))
    ports = subckt_ports(netlist, pad.cell)
    absent = [port for port in wired if port not in ports]
    if absent:
        raise PathError(f"{netlist}: {pad.cell} has no port {', '.join(absent)}")
    sources, nodes = [], []
    for port, node in zip(ports, spice.nodes(ports)):
        if port in supplies:
            sources.append((node, supplies[port]))
        elif port in straps:
            sources.append((node, straps[port]))
        elif port in case:
            sources.append((node, pad.high(port) if case[port] else 0.0))
        elif port in open_pins:
            node = f"open_{node}"
        elif port in wired:
            pass
        elif port in outputs:
            node = f"open_{node}"
        elif port in pad.signal_pins():
            sources.append((node, 0))
        else:
            raise PathError(f"{netlist}: port {port} has no role in the envelope")
        nodes.append(node)
    return sources, nodes


def path_models(corner, netlist, folder, cells=()):
    """The kit's models cut to the pad netlist of a path and the core CELLS of a cell library, as a deck line."""
    try:
        texts, roots = [models.read_netlist(netlist)], None
    except models.ModelsError as error:
        raise PathError(str(error)) from None
    if cells:
        hd = kit.hd_spice()
        if not hd.is_file():
            raise PathError(f"missing {hd}")
        texts.append(hd.read_text())
        roots = {1: set(cells)}
    path = Path(folder) / "models.spice"
    try:
        models.write(path, corner.process, texts, roots=roots)
    except models.ModelsError as error:
        raise PathError(f"model file of the path: {error}") from None
    return f".include {path.resolve()}"


def path_deck(corner, netlist, case, thresholds, models_line, slew=SLEW_NS, load=LOAD_PF):
    pad = envelope.load(CELL, corner)
    unknown = set(case) - set(pad.mode_pins())
    if unknown:
        raise PathError(f"when names pins that are not mode pins: {sorted(unknown)}")

    vpad = pad.high("PAD")
    vout = pad.high("XRES_H_N")
    lower, upper = thresholds["slew_lower_threshold_pct_rise"], thresholds["slew_upper_threshold_pct_rise"]
    if (lower, upper) != (thresholds["slew_lower_threshold_pct_fall"], thresholds["slew_upper_threshold_pct_fall"]):
        raise PathError("rise and fall slew thresholds differ")
    ramp = slew / (upper - lower)
    first = FIRST_EDGE_NS
    stop = first + EDGE_GAP_NS

    lines = [f"* PAD to XRES_H_N timed path of {CELL} at {corner.name}",
             models_line,
             f".include {Path(netlist).resolve()}",
             f".temp {corner.temp}",
             # with these options the adaptive step kept both delays within 0.04% of a fixed 10 ps step
             ".option method=gear trtol=1 reltol=3e-4 gmin=1e-15",
             ""]

    # supplies, straps and mode pins
    sources, nodes = pad_ports(pad, netlist, case, ("PAD", "XRES_H_N"))
    lines += [f"V{node} {node} 0 {volts}" for node, volts in sources]

    # PAD edges and the load; each edge starts from its own operating point, because the RC
    # filter settles so slowly that a fall 5 us after a rise still came 2.7% early
    pad_node, out_node = spice.node("PAD"), spice.node("XRES_H_N")
    rise_source = f"PWL(0 0 {first}n 0 {first + ramp}n {vpad})"
    fall_points = f"0 {vpad} {first * 1e-9!r} {vpad} {(first + ramp) * 1e-9!r} 0"
    lines += ["",
              f"Vpad_source pad_source 0 {rise_source}",
              f"Rpad_source pad_source {pad_node} {SOURCE_OHMS}",
              f"Cload {out_node} 0 {load}p",
              f"Xpad {' '.join(nodes)} {CELL}",
              ""]

    half_in = thresholds["input_threshold_pct_rise"] * vpad
    half_in_fall = thresholds["input_threshold_pct_fall"] * vpad
    half_out = thresholds["output_threshold_pct_rise"] * vout
    half_out_fall = thresholds["output_threshold_pct_fall"] * vout
    # measures are named m_* and copied, because meas itself prints find results as name = value
    rising = {
        "pad_slew_rise": f"trig v({pad_node}) val={lower * vpad} rise=1 targ v({pad_node}) val={upper * vpad} rise=1",
        "delay_rise": f"trig v({pad_node}) val={half_in} rise=1 targ v({out_node}) val={half_out} rise=1",
        "out_before_rise": f"find v({out_node}) at={first}n",
    }
    falling = {
        "pad_slew_fall": f"trig v({pad_node}) val={upper * vpad} fall=1 targ v({pad_node}) val={lower * vpad} fall=1",
        "delay_fall": f"trig v({pad_node}) val={half_in_fall} fall=1 targ v({out_node}) val={half_out_fall} fall=1",
        "out_before_fall": f"find v({out_node}) at={first}n",
    }
    lines += [".control", f"tran 0.1n {stop}n 0 2n"]
    lines += [f"meas tran m_{name} {how}" for name, how in rising.items()]
    lines += [f"let {name} = m_{name}" for name in rising]
    lines += [f"print {name}" for name in rising]
    lines += [f"alter @Vpad_source[pwl] = [ {fall_points} ]",
              f"tran 0.1n {stop}n 0 2n"]
    lines += [f"meas tran m_{name} {how}" for name, how in falling.items()]
    lines += [f"let {name} = m_{name}" for name in falling]
    lines += [f"print {name}" for name in falling]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def spice_path(corner, netlist, case, thresholds, folder, slew=SLEW_NS, load=LOAD_PF):
    """One ngspice run of the path: delays and PAD slews in ns."""
    pad = envelope.load(CELL, corner)
    if not Path(netlist).is_file():
        raise PathError(f"missing netlist {netlist}")
    deck = path_deck(corner, netlist, case, thresholds, path_models(corner, netlist, folder), slew, load)
    log = spice.run(deck, folder, "xres_path")
    found = printed(log, ["pad_slew_rise", "pad_slew_fall", "delay_rise", "delay_fall",
                          "out_before_rise", "out_before_fall"])

    check_levels(found, pad.high("XRES_H_N"))
    return {name: found[name] * 1e9 for name in ("pad_slew_rise", "pad_slew_fall", "delay_rise", "delay_fall")}


# The stimulus each run must have had

def check_levels(found, vout, pin="XRES_H_N"):
    """The path's output must sit at its rail before each edge, or the run timed some other event."""
    if not found["out_before_rise"] < LEVEL_SHARE * vout:
        raise PathError(f"{pin} is {found['out_before_rise']} V before the rising PAD edge")
    if not found["out_before_fall"] > (1 - LEVEL_SHARE) * vout:
        raise PathError(f"{pin} is {found['out_before_fall']} V before the falling PAD edge")


def check_pad_slews(sim, slew=SLEW_NS):
    check_slews(sim, "pad", slew)


def check_slews(sim, source, slew):
    """The slew ngspice gave the path's start, keyed source_slew_EDGE by the edge timed at the end."""
    for edge in ("rise", "fall"):
        value = sim[f"{source}_slew_{edge}"]
        if not abs(value - slew) <= PAD_SLEW_SHARE * slew:
            raise PathError(f"{source.upper()} {edge} slew in ngspice is {value} ns, not {slew} ns")


def check_load(sta_load, load=LOAD_PF, own=0.0, pin="XRES_H_N"):
    """OpenSTA's net capacitance must be the load that ngspice attaches plus the pin's own, from the library."""
    # OpenSTA sums the loads in 32-bit floats, which leaves 15 pF up to 2e-6 pF off
    if not abs(sta_load - (load + own)) <= LOAD_TOLERANCE_PF + FLOAT_EPS * abs(load + own):
        stated = f" and the {own} pF the library states for the pin" if own else ""
        raise PathError(f"OpenSTA's load on {pin} is {sta_load} pF, not the {load} pF that ngspice attaches{stated}")


# The comparison

def relative_error(sta_value, spice_value):
    if not (math.isfinite(sta_value) and math.isfinite(spice_value)) or spice_value == 0:
        raise PathError(f"cannot compare {sta_value} with {spice_value}")
    return (sta_value - spice_value) / abs(spice_value)


def worst(errors):
    """The edge whose error is largest in size, as (edge, error)."""
    if not errors:
        raise PathError("no errors to pick from")
    return max(errors.items(), key=lambda item: abs(item[1]))


def pairing(sta, spice_delays):
    """Summed miss of each edge against its own ngspice edge and against the other one, in ns.

    The bound alone cannot see swapped edges where rise and fall differ by less than it, so
    the pairs must also match better than the crossed pairs. Where ngspice's edges are too
    close for that to be told, the path cannot show a swap and the check fails.
    """
    values = [sta["rise"], sta["fall"], spice_delays["rise"], spice_delays["fall"]]
    if not all(math.isfinite(value) for value in values):
        raise PathError(f"cannot pair the edges of {sta} and {spice_delays}")
    paired = abs(sta["rise"] - spice_delays["rise"]) + abs(sta["fall"] - spice_delays["fall"])
    crossed = abs(sta["rise"] - spice_delays["fall"]) + abs(sta["fall"] - spice_delays["rise"])
    if not paired < crossed:
        raise PathError(f"OpenSTA's edges {sta} match ngspice's {spice_delays} no better than swapped "
                        f"({paired:.4g} ns paired, {crossed:.4g} ns crossed)")
    return paired, crossed


def within(error, bound=BOUND):
    if not math.isfinite(error):
        raise PathError(f"error is not finite: {error}")
    return abs(error) <= bound


def compare(sta, spice_delays):
    """Per-edge errors of OpenSTA against ngspice, the worst of them, and the pairing of the edges."""
    result, errors = {}, {}
    for edge in ("rise", "fall"):
        error = relative_error(sta[edge], spice_delays[edge])
        result[edge] = {"sta_ns": sta[edge], "spice_ns": spice_delays[edge], "error": error}
        errors[edge] = error
    edge, error = worst(errors)
    paired, crossed = pairing(sta, spice_delays)
    result.update(worst_edge=edge, worst_error=error, paired_ns=paired, crossed_ns=crossed, passed=within(error))
    return result


def timed_path(corner_name, library=None, netlist=None, folder=None, cell=CELL):
    if cell == GPIO_CELL:
        return gpio_timed_path(corner_name, library, netlist, folder)
    if cell != CELL:
        raise PathError(f"no timed path for {cell}")
    corner = corners.corner(corner_name)
    library = Path(library or corners.library(CELL, corner.name))
    netlist = Path(netlist or corners.netlist(corner.name, CELL))
    folder = Path(folder or corners.runs("paths") / corner.name)
    facts = library_facts(library)

    sta = sta_path(library, facts["case"], folder / "sta")
    check_load(sta["sta_load"])
    sim = spice_path(corner, netlist, facts["case"], facts["thresholds"], folder / "spice")
    check_pad_slews(sim)

    result = {"cell": CELL, "corner": corner.name, "library": str(library), "netlist": str(netlist),
              "when": facts["when"], "case": facts["case"], "slew_ns": SLEW_NS, "load_pf": LOAD_PF,
              "sta_load_pf": sta["sta_load"], "bound": BOUND,
              "pad_slew_ns": {"rise": sim["pad_slew_rise"], "fall": sim["pad_slew_fall"]}}
    result.update(compare({edge: sta[f"sta_{edge}"] for edge in ("rise", "fall")},
                          {edge: sim[f"delay_{edge}"] for edge in ("rise", "fall")}))
    return result


# The GPIO output path: a flop and a buffer drive OUT, and PAD drives a board load

def mode_case(pad, when):
    """Every mode pin's level: the when's literals, and low for the mode pins it leaves out."""
    case = {pin: 0 for pin in pad.mode_pins()}
    state = when_state(when)
    unknown = set(state) - set(case)
    if unknown:
        raise PathError(f"when names pins that are not mode pins: {sorted(unknown)}")
    case.update(state)
    return case


def built_when(pad, related="OUT", pin="PAD"):
    whens = [entry.get("when") for entry in pad.data.get("build", [])
             if entry.get("related_pin") == related and entry.get("pin") == pin]
    if len(whens) != 1 or not whens[0]:
        raise PathError(f"{pad.cell}: the envelope builds {len(whens)} {related} to {pin} arcs, "
                        "expected one with a when")
    return whens[0]


def same_state(when, state):
    try:
        return when_state(when) == state
    except PathError:
        return False


def gpio_facts(path, when):
    """Thresholds, the OUT to PAD arc with the given when, and PAD's own capacitance per edge."""
    library, thresholds = read_library(path)
    cell = library_cell(library, path, GPIO_CELL)
    arcs = arcs_between(cell, "OUT", "PAD")
    state = when_state(when)
    chosen = [arc for arc in arcs if arc.get("when") is not None and same_state(text(arc.get("when")), state)]
    if len(chosen) != 1:
        raise PathError(f"{path}: {len(chosen)} OUT to PAD arcs with when {when!r}, expected one")

    pins = [group for group in cell.get_groups("pin") if text(group.args[0]) == "PAD"]
    if len(pins) != 1 or pins[0].get("capacitance") is None:
        raise PathError(f"{path}: no capacitance on PAD")
    base = float(pins[0]["capacitance"])
    own = {edge: float(pins[0].get(f"{edge}_capacitance", base)) for edge in ("rise", "fall")}
    return {"thresholds": thresholds, "when": text(chosen[0]["when"]), "case": state, "arcs": len(arcs),
            "pad_capacitance": own}


def header_thresholds(path):
    """Thresholds of the standard cells' library, read from the text ahead of its first cell."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"missing {path}")
    whole = path.read_text()
    first = re.search(r"^\s*cell\s*\(", whole, re.MULTILINE)
    head = whole[:first.start()] if first else whole
    if not re.search(r'^\s*time_unit\s*:\s*"1ns"\s*;', head, re.MULTILINE):
        raise PathError(f"{path}: time_unit is not 1ns")
    if not re.search(r'^\s*capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', head, re.MULTILINE | re.IGNORECASE):
        raise PathError(f"{path}: capacitive_load_unit is not 1 pf")
    found = {}
    for name in THRESHOLD_NAMES + ("slew_derate_from_library",):
        values = re.findall(rf"^\s*{name}\s*:\s*([-+\d.eE]+)\s*;", head, re.MULTILINE)
        if len(values) != 1:
            raise PathError(f"{path}: {len(values)} values of {name}")
        found[name] = float(values[0])
    if found.pop("slew_derate_from_library") != 1.0:
        raise PathError(f"{path}: slew_derate_from_library is not 1")
    return {name: value / 100.0 for name, value in found.items()}


def gpio_sta(library, facts, case, folder, load=BOARD_LOAD_PF, slew=CLOCK_SLEW_NS):
    """OpenSTA's CLK to PAD delays and arrivals at OUT (ns), per edge, through the arc of facts."""
    hd = kit.hd_lib()
    if not hd.is_file():
        raise PathError(f"missing {hd}")
    env = {
        "TARNISH_HD_LIB": str(hd),
        "TARNISH_LIBERTY": str(Path(library).resolve()),
        "TARNISH_DESIGN": str(GPIO_DESIGN),
        "TARNISH_CASE": " ".join(f"{pin} {level}" for pin, level in case.items()),
        "TARNISH_SLEW": repr(float(slew)),
        "TARNISH_LOAD": repr(float(load)),
    }
    output = run_sta(GPIO_SCRIPT, env, folder)
    found = printed(output, ["sta_rise", "sta_fall", "sta_load"])
    arc = enabled_arc(output, facts["when"], facts["arcs"])
    reports = path_reports(output)

    own = facts["pad_capacitance"]
    result = {"arc": arc, "sta_load": found["sta_load"] * 1e12}
    check_load(result["sta_load"], load, max(own.values()), "PAD")
    for edge in ("rise", "fall"):
        rows = reports[edge]
        arrival = found[f"sta_{edge}"] * 1e9
        if not abs(rows["PAD"]["time"] - arrival) <= REPORT_EPS_NS + 2 * FLOAT_EPS * abs(arrival):
            raise PathError(f"report_checks ends the {edge} path at {rows['PAD']['time']} ns, "
                            f"find_timing_paths at {arrival} ns")
        if rows["gpio/PAD"]["cap"] is None:
            raise PathError(f"report_checks gives no capacitance on gpio/PAD for the {edge} path")
        check_load(rows["gpio/PAD"]["cap"], load, own[edge], "PAD")
        result[edge] = arrival
        result[f"out_{edge}"] = rows["gpio/OUT"]["time"]
        result[f"cap_{edge}"] = rows["gpio/PAD"]["cap"]
    return result


def cond_state(cond):
    """Pin levels of an OpenSTA cond, which prints a when as '((!A*B)*C)'."""
    return when_state(re.sub(r"[()]", "", cond).replace("*", "&"))


def enabled_arc(output, when, count):
    """The one OUT to PAD arc that case analysis leaves on; it must be the when's."""
    arcs = []
    for line in output.splitlines():
        if not line.startswith("arc"):
            continue
        match = re.fullmatch(r"arc ([01])(?: (\S+))?", line.strip())
        if not match:
            raise PathError(f"unparsed arc line from OpenSTA: {line!r}")
        arcs.append((match.group(1) == "1", match.group(2) or ""))
    if len(arcs) != count:
        raise PathError(f"OpenSTA lists {len(arcs)} OUT to PAD arcs, the library holds {count}")
    enabled = [cond for disabled, cond in arcs if not disabled]
    if len(enabled) != 1:
        raise PathError(f"case analysis leaves {len(enabled)} OUT to PAD arcs on: {enabled}")
    try:
        state = cond_state(enabled[0])
    except PathError:
        state = None
    if state != when_state(when):
        raise PathError(f"the OUT to PAD arc left on is {enabled[0]!r}, not {when!r}")
    return enabled[0]


def path_reports(output):
    """Rows of report_checks for the rise and fall paths, by pin; the path must be GPIO_PATH_PINS."""
    reports = {}
    for block in output.split("Startpoint:")[1:]:
        rows = report_rows(block)
        edge = {"^": "rise", "v": "fall"}[rows[-1]["mark"]]
        if edge in reports:
            raise PathError(f"report_checks gave two {edge} paths")
        expected = list("^" + ("^" if edge == "rise" else "v") * (len(GPIO_PATH_PINS) - 1))
        got = [(row["pin"], row["cell"]) for row in rows]
        if got != list(GPIO_PATH_PINS) or [row["mark"] for row in rows] != expected:
            raise PathError(f"the {edge} path runs {[(row['mark'], row['pin']) for row in rows]}, "
                            f"not through {[pin for pin, _ in GPIO_PATH_PINS]}")
        reports[edge] = {row["pin"]: row for row in rows}
    if set(reports) != {"rise", "fall"}:
        raise PathError(f"report_checks gave paths for {sorted(reports)}, expected rise and fall")
    return reports


def report_rows(block):
    """The table of one report_checks -format full path with fields cap and slew."""
    lines = block.splitlines()
    rules = [number for number, line in enumerate(lines) if re.fullmatch(r"\s*-{20,}\s*", line)]
    if len(rules) < 2:
        raise PathError("report_checks path has no table")
    rows, arrival = [], None
    for line in lines[rules[0] + 1:rules[1]]:
        words = line.split()
        try:
            numbers = [float(word) for word in words[:-3]]
        except ValueError:
            numbers = []
        if words[1:] == ["data", "arrival", "time"] and numbers:
            arrival = numbers[0]
            continue
        if len(words) < 6 or len(numbers) not in (3, 4) or words[-3] not in ("^", "v") \
                or not re.fullmatch(r"\(\S+\)", words[-1]):
            raise PathError(f"unparsed line in report_checks: {line!r}")
        cap = numbers[0] if len(numbers) == 4 else None
        slew, delay, time = numbers[-3:]
        rows.append({"pin": words[-2], "cell": words[-1][1:-1], "mark": words[-3], "cap": cap,
                     "slew": slew, "delay": delay, "time": time})
    if not rows or arrival is None or arrival != rows[-1]["time"]:
        raise PathError("report_checks path has no rows or no data arrival time matching its last row")
    return rows


def core_instance(name, cell, wiring, path):
    ports = subckt_ports(path, cell)
    unwired = [port for port in ports if port not in wiring]
    if unwired:
        raise PathError(f"{path}: {cell} port {', '.join(unwired)} has no connection")
    return f"{name} {' '.join(wiring[port] for port in ports)} {cell}"


def gpio_deck(corner, netlist, case, thresholds, models_line, load=BOARD_LOAD_PF, slew=CLOCK_SLEW_NS):
    pad = envelope.load(GPIO_CELL, corner)
    unknown = set(case) - set(pad.mode_pins())
    if unknown:
        raise PathError(f"when names pins that are not mode pins: {sorted(unknown)}")
    sources, nodes = pad_ports(pad, netlist, case, ("OUT", "PAD"))
    supplies = pad.supplies()
    if "VCCD" not in supplies:
        raise PathError(f"{GPIO_CELL}: the envelope gives no VCCD for the core cells")
    hd = kit.hd_spice()
    if not hd.is_file():
        raise PathError(f"missing {hd}")

    vccd, vpad, vout = supplies["VCCD"], pad.high("PAD"), pad.high("OUT")
    lower, upper = thresholds["slew_lower_threshold_pct_rise"], thresholds["slew_upper_threshold_pct_rise"]
    ramp = slew / (upper - lower)
    clock = ["0 0"]
    for edge in (SET_EDGE_NS, RISE_EDGE_NS, FALL_EDGE_NS):
        fall = edge + CLOCK_HIGH_NS
        clock.append(f"{edge!r}n 0 {edge + ramp!r}n {vccd} {fall!r}n {vccd} {fall + ramp!r}n 0")
    # the flop takes 0 at the first edge, 1 at the rise edge and 0 again at the fall edge
    up, down = SET_EDGE_NS + DATA_LAG_NS, RISE_EDGE_NS + DATA_LAG_NS
    data = f"0 0 {up!r}n 0 {up + ramp!r}n {vccd} {down!r}n {vccd} {down + ramp!r}n 0"

    core = {"VPWR": spice.node("VCCD"), "VPB": spice.node("VCCD"), "VGND": "0", "VNB": "0"}
    out_node, pad_node = spice.node("OUT"), spice.node("PAD")
    clock_half = thresholds["input_threshold_pct_rise"] * vccd
    measures = {}
    for edge, start, sense in (("rise", RISE_EDGE_NS, "rise"), ("fall", FALL_EDGE_NS, "fall")):
        after = f"td={start!r}n"
        # the clock rises for both edges; its slew is keyed by the PAD edge it launches
        measures[f"clock_slew_{edge}"] = (f"trig v(clk) val={lower * vccd} {after} rise=1 "
                                          f"targ v(clk) val={upper * vccd} {after} rise=1")
        measures[f"delay_{edge}"] = (f"trig v(clk) val={clock_half} {after} rise=1 targ v({pad_node}) "
                                     f"val={thresholds[f'output_threshold_pct_{sense}'] * vpad} {after} {sense}=1")
        measures[f"out_{edge}"] = (f"trig v(clk) val={clock_half} {after} rise=1 targ v({out_node}) "
                                   f"val={thresholds[f'input_threshold_pct_{sense}'] * vout} {after} {sense}=1")
        measures[f"out_before_{edge}"] = f"find v({pad_node}) at={start!r}n"

    return DECKS.get_template("gpio_path.sp").render(
        cell=GPIO_CELL, flop=FLOP, corner=corner.name, models=models_line.rstrip(),
        hd_spice=hd, netlist=Path(netlist).resolve(), temp=corner.temp, sources=sources, nodes=nodes,
        clock=" ".join(clock), data=data, load=load, measures=measures,
        flop_line=core_instance("Xlaunch", FLOP, {**core, "CLK": "clk", "D": "data", "Q": "q"}, hd),
        buffer_line=core_instance("Xdrive", BUFFER, {**core, "A": "q", "X": out_node}, hd),
        step=GPIO_STEP_NS, max_step=GPIO_MAX_STEP_NS, stop=GPIO_STOP_NS)


def gpio_spice(corner, netlist, case, thresholds, folder, load=BOARD_LOAD_PF, slew=CLOCK_SLEW_NS):
    """One ngspice run of the GPIO path: delays to PAD and OUT and the clock's slews, in ns."""
    pad = envelope.load(GPIO_CELL, corner)
    if not Path(netlist).is_file():
        raise PathError(f"missing netlist {netlist}")
    models_line = path_models(corner, netlist, folder, (FLOP, BUFFER))
    deck = gpio_deck(corner, netlist, case, thresholds, models_line, load, slew)
    log = spice.run(deck, folder, "gpio_path")
    names = [f"{kind}_{edge}" for kind in ("clock_slew", "delay", "out") for edge in ("rise", "fall")]
    found = printed(log, names + ["out_before_rise", "out_before_fall"])
    check_levels(found, pad.high("PAD"), "PAD")
    return {name: found[name] * 1e9 for name in names}


def gpio_timed_path(corner_name, library=None, netlist=None, folder=None, trace_mm=TRACE_MM):
    corner = corners.corner(corner_name)
    library = Path(library or corners.library(GPIO_CELL, corner.name))
    netlist = Path(netlist or corners.netlist(corner.name, GPIO_CELL))
    trace = "" if trace_mm == TRACE_MM else f"_{trace_mm:g}mm"
    folder = Path(folder or corners.runs("paths") / f"gpio_{corner.name}{trace}")
    if not (math.isfinite(trace_mm) and trace_mm >= 0):
        raise PathError(f"trace length {trace_mm} mm")
    load = RECEIVER_PF + trace_mm * TRACE_PF_PER_MM
    if not netlist.is_file():
        raise PathError(f"missing netlist {netlist}")
    pad = envelope.load(GPIO_CELL, corner)
    facts = gpio_facts(library, built_when(pad))
    hd_thresholds = header_thresholds(kit.hd_lib())
    if hd_thresholds != facts["thresholds"]:
        raise PathError(f"the standard cells' thresholds {hd_thresholds} differ from the pad's {facts['thresholds']}")
    case = mode_case(pad, facts["when"])

    sta = gpio_sta(library, facts, case, folder / "sta", load)
    sim = gpio_spice(corner, netlist, case, facts["thresholds"], folder / "spice", load)
    check_slews(sim, "clock", CLOCK_SLEW_NS)

    result = {"cell": GPIO_CELL, "corner": corner.name, "library": str(library), "netlist": str(netlist),
              "when": facts["when"], "arc": sta["arc"], "case": case, "slew_ns": CLOCK_SLEW_NS,
              "trace_mm": trace_mm, "load_pf": load, "pad_capacitance_pf": facts["pad_capacitance"],
              "sta_load_pf": sta["sta_load"], "bound": BOUND,
              "clock_slew_ns": {edge: sim[f"clock_slew_{edge}"] for edge in ("rise", "fall")},
              "out_ns": {edge: {"sta_ns": sta[f"out_{edge}"], "spice_ns": sim[f"out_{edge}"]}
                         for edge in ("rise", "fall")}}
    result.update(compare({edge: sta[edge] for edge in ("rise", "fall")},
                          {edge: sim[f"delay_{edge}"] for edge in ("rise", "fall")}))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.paths",
                                     description="Timed paths, SDF round trip and library reads")
    parser.add_argument("corners", nargs="*", help="corners whose path is timed")
    parser.add_argument("--cell", choices=[CELL, GPIO_CELL], default=CELL,
                        help="pad of the timed path: PAD to XRES_H_N, or CLK through OUT to PAD")
    parser.add_argument("--library", help="pad Liberty to time in place of the written one")
    parser.add_argument("--trace-mm", type=float, default=TRACE_MM,
                        help=f"length of the board trace on the GPIO's PAD (default {TRACE_MM} mm)")
    parser.add_argument("--libraries", action="store_true",
                        help="read every written and committed Liberty with OpenSTA and map padring with each")
    args = parser.parse_args(argv)
    if not args.corners and not args.libraries:
        parser.error("name a corner or --libraries")
    if args.trace_mm != TRACE_MM and args.cell != GPIO_CELL:
        parser.error(f"--trace-mm applies to {GPIO_CELL} only")

    failed = False
    if args.libraries:
        paths = written_libraries()
        read_all(paths)
        for entry in map_design(paths):
            print(f"mapped padring with {entry['library']}: {entry['cells']}")
        print(f"OpenSTA read {len(paths)} libraries with no warning")

    for name in args.corners:
        if args.cell == GPIO_CELL:
            result = gpio_timed_path(name, library=args.library, trace_mm=args.trace_mm)
        else:
            result = timed_path(name, library=args.library)
        if args.cell == CELL:
            trip = sdf_round_trip(result["library"], corners.runs("paths") / name / "sdf")
            print(f"{CELL} {name}: PAD ({SLEW_NS} ns) to XRES_H_N ({LOAD_PF} pF), when {result['when']}")
        else:
            own = result["pad_capacitance_pf"]
            print(f"{GPIO_CELL} {name}: CLK ({CLOCK_SLEW_NS} ns) through {FLOP}, {BUFFER} and OUT to PAD, "
                  f"when {result['when']}")
            print(f"  PAD load {result['load_pf']:.3f} pF on the board ({RECEIVER_PF} pF receiver, "
                  f"{result['trace_mm']} mm of trace at {TRACE_PF_PER_MM} pF/mm), {own['rise']:.6g} / "
                  f"{own['fall']:.6g} pF on the pin, {result['sta_load_pf']:.6f} pF in OpenSTA")
        print(f"  library {result['library']}")
        print(f"  {'edge':<6}{'OpenSTA ns':>12}{'ngspice ns':>12}{'error':>9}")
        for edge in ("rise", "fall"):
            row = result[edge]
            print(f"  {edge:<6}{row['sta_ns']:>12.3f}{row['spice_ns']:>12.3f}{row['error']:>9.2%}")
        if args.cell == GPIO_CELL:
            for edge in ("rise", "fall"):
                row = result["out_ns"][edge]
                print(f"  CLK to OUT {edge}: {row['sta_ns']:.3f} ns in OpenSTA, {row['spice_ns']:.3f} ns in ngspice")
        print(f"  edges paired {result['paired_ns']:.3f} ns apart in sum, crossed {result['crossed_ns']:.3f} ns")
        if args.cell == CELL:
            print(f"  SDF round trip: {trip['sdf_rise']:.4f} / {trip['sdf_fall']:.4f} ns")
        verdict = "within" if result["passed"] else "outside"
        print(f"  worst {result['worst_edge']} {result['worst_error']:.2%}, {verdict} {BOUND:.0%}")
        failed |= not result["passed"]
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PathError, spice.SpiceError, KeyError, FileNotFoundError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
