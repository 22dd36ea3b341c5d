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

from liberty.parser import parse_liberty

from . import corners, envelope, kit, spice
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
    return sorted(top.glob("build/lib/*/*.lib")) + sorted(top.glob("liberty/*/*.lib"))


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
        out = top / f"{number}_{library.stem}"
        out.mkdir(parents=True, exist_ok=True)
        for stale in ("yosys.log", "padring.stat.json", "padring.mapped.v"):
            (out / stale).unlink(missing_ok=True)
        env = dict(os.environ, TARNISH_HD_LIB=str(hd), TARNISH_PAD_LIB=str(library),
                   TARNISH_DESIGN=str(PADRING), TARNISH_OUT=str(out))
        result = subprocess.run([yosys, "-q", "-l", "yosys.log", "-c", str(SYNTH)], cwd=out, env=env,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        log = (out / "yosys.log").read_text() if (out / "yosys.log").is_file() else ""
        bad = complaints(log + "\n" + result.stdout + "\n" + result.stderr, YOSYS_COMPLAINT)
        if result.returncode != 0 or bad:
            detail = "; ".join(bad[:5]) or f"exit {result.returncode}"
            raise PathError(f"Yosys with {library}: {detail}")
        cells = mapped_cells(out / "padring.stat.json")
        if cells.get(CELL) != 1:
            raise PathError(f"Yosys with {library}: mapped design holds {cells.get(CELL, 0)} {CELL}")
        unmapped = [name for name in cells if name != CELL and not name.startswith("sky130_fd_sc_hd__")]
        if unmapped:
            raise PathError(f"Yosys with {library}: cells left unmapped: {', '.join(unmapped)}")
        mapped.append({"library": str(library), "cells": cells, "netlist": str(out / "padring.mapped.v")})
    return mapped


def mapped_cells(stat_path):
    try:
        stat = json.loads(Path(stat_path).read_text())
        return dict(stat["modules"]["\\padring"]["num_cells_by_type"])
    except (OSError, ValueError, KeyError) as error:
        raise PathError(f"no cell count for padring in {stat_path}: {error}") from None


# The library's view of the path

def text(value):
    return getattr(value, "value", value)


def library_facts(path):
    """Units, thresholds and the first PAD to XRES_H_N arc of one pad library."""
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
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        if library.get(name) is None:
            raise PathError(f"{path}: no {name}")
        thresholds[name] = float(library[name]) / 100.0
    derate = float(library.get("slew_derate_from_library", 1.0))
    if derate != 1.0:
        raise PathError(f"{path}: slew_derate_from_library is {derate}, expected 1")

    cells = [cell for cell in library.get_groups("cell") if text(cell.args[0]) == CELL]
    if len(cells) != 1:
        raise PathError(f"{path}: {len(cells)} cells named {CELL}")
    arc = None
    for pin in cells[0].get_groups("pin"):
        if text(pin.args[0]) != "XRES_H_N":
            continue
        for timing in pin.get_groups("timing"):
            if text(timing.get("related_pin")) == "PAD":
                arc = timing
                break
    if arc is None:
        raise PathError(f"{path}: no PAD to XRES_H_N arc")
    when = text(arc.get("when"))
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

def path_deck(corner, netlist, case, thresholds, slew=SLEW_NS, load=LOAD_PF):
    pad = envelope.load(CELL, corner)
    supplies = pad.supplies()
    straps = pad.straps()
    open_pins = set(pad.open_pins())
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
             spice.models_header(corner.process).rstrip(),
             f".include {Path(netlist).resolve()}",
             f".temp {corner.temp}",
             # with these options the adaptive step kept both delays within 0.04% of a fixed 10 ps step
             ".option method=gear trtol=1 reltol=3e-4 gmin=1e-15",
             ""]

    # supplies, straps and mode pins
    ports = subckt_ports(netlist, CELL)
    nodes = []
    for port, node in zip(ports, spice.nodes(ports)):
        if port in supplies:
            lines.append(f"V{node} {node} 0 {supplies[port]}")
        elif port in straps:
            lines.append(f"V{node} {node} 0 {straps[port]}")
        elif port in case:
            lines.append(f"V{node} {node} 0 {pad.high(port) if case[port] else 0.0}")
        elif port in open_pins:
            node = f"open_{node}"
        elif port in ("PAD", "XRES_H_N"):
            pass
        elif port in pad.signal_pins():
            # a side pin that neither the when nor the straps set is held low
            lines.append(f"V{node} {node} 0 0")
        else:
            raise PathError(f"{netlist}: port {port} has no role in the envelope")
        nodes.append(node)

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
    deck = path_deck(corner, netlist, case, thresholds, slew, load)
    log = spice.run(deck, folder, "xres_path")
    found = printed(log, ["pad_slew_rise", "pad_slew_fall", "delay_rise", "delay_fall",
                          "out_before_rise", "out_before_fall"])

    check_levels(found, pad.high("XRES_H_N"))
    return {name: found[name] * 1e9 for name in ("pad_slew_rise", "pad_slew_fall", "delay_rise", "delay_fall")}


# The stimulus each run must have had

def check_levels(found, vout):
    """XRES_H_N must sit at its rail before each PAD edge, or the run timed some other event."""
    if not found["out_before_rise"] < LEVEL_SHARE * vout:
        raise PathError(f"XRES_H_N is {found['out_before_rise']} V before the rising PAD edge")
    if not found["out_before_fall"] > (1 - LEVEL_SHARE) * vout:
        raise PathError(f"XRES_H_N is {found['out_before_fall']} V before the falling PAD edge")


def check_pad_slews(sim, slew=SLEW_NS):
    for edge in ("rise", "fall"):
        value = sim[f"pad_slew_{edge}"]
        if not abs(value - slew) <= PAD_SLEW_SHARE * slew:
            raise PathError(f"PAD {edge} slew in ngspice is {value} ns, not {slew} ns")


def check_load(sta_load, load=LOAD_PF):
    if not abs(sta_load - load) <= LOAD_TOLERANCE_PF:
        raise PathError(f"OpenSTA's load on XRES_H_N is {sta_load} pF, not the {load} pF that ngspice attaches")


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


def timed_path(corner_name, library=None, netlist=None, folder=None):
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
    errors = {}
    for edge in ("rise", "fall"):
        error = relative_error(sta[f"sta_{edge}"], sim[f"delay_{edge}"])
        result[edge] = {"sta_ns": sta[f"sta_{edge}"], "spice_ns": sim[f"delay_{edge}"], "error": error}
        errors[edge] = error
    edge, error = worst(errors)
    paired, crossed = pairing({e: sta[f"sta_{e}"] for e in ("rise", "fall")},
                              {e: sim[f"delay_{e}"] for e in ("rise", "fall")})
    result.update(worst_edge=edge, worst_error=error, paired_ns=paired, crossed_ns=crossed,
                  passed=within(error))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.paths",
                                     description="Timed path, SDF round trip and library reads for xres4v2")
    parser.add_argument("corners", nargs="*", help="corners whose PAD to XRES_H_N path is timed")
    parser.add_argument("--library", help="pad Liberty to time in place of the written one")
    parser.add_argument("--libraries", action="store_true",
                        help="read every written and committed Liberty with OpenSTA and map padring with each")
    args = parser.parse_args(argv)
    if not args.corners and not args.libraries:
        parser.error("name a corner or --libraries")

    failed = False
    if args.libraries:
        paths = written_libraries()
        read_all(paths)
        for entry in map_design(paths):
            print(f"mapped padring with {entry['library']}: {entry['cells']}")
        print(f"OpenSTA read {len(paths)} libraries with no warning")

    for name in args.corners:
        result = timed_path(name, library=args.library)
        trip = sdf_round_trip(result["library"], corners.runs("paths") / name / "sdf")
        print(f"{CELL} {name}: PAD ({SLEW_NS} ns) to XRES_H_N ({LOAD_PF} pF), when {result['when']}")
        print(f"  library {result['library']}")
        print(f"  {'edge':<6}{'OpenSTA ns':>12}{'ngspice ns':>12}{'error':>9}")
        for edge in ("rise", "fall"):
            row = result[edge]
            print(f"  {edge:<6}{row['sta_ns']:>12.3f}{row['spice_ns']:>12.3f}{row['error']:>9.2%}")
        print(f"  edges paired {result['paired_ns']:.3f} ns apart in sum, crossed {result['crossed_ns']:.3f} ns")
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
