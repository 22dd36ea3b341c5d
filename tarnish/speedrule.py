"""Equation 13 (the speed rule) for the PAD driver of a pad, beside the delay shift of its characterised tables."""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import aged, characterise, corners, envelope, kitlib, netlist, report, spice, stress

# "Simulation of CMOS Circuit Degradation due To Hot-Carrier Effects", section V, equation 13
NMOS_FACTOR = 8.0
PMOS_FACTOR = 4.0

# |Vds| of the linear drain current, whose |Vgs| is the corner's VDDIO
LINEAR_VDS = 0.1

# the output arc whose delay the rule predicts
RELATED = "OUT"
OUTPUT = "PAD"
WHEN = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"

# a driver gate is on above this share of VDDIO and off below the other
ON_SHARE = 0.9
OFF_SHARE = 0.1

RESISTOR = re.compile(r"^sky130_fd_pr__res_", re.IGNORECASE)
# elements that carry no DC current between their nodes
PASSIVE = re.compile(r"^sky130_fd_pr__(cap_|diode_)", re.IGNORECASE)

CURRENT = re.compile(r"^\s*i\(v([fs])(\d+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*@m\.xs(\d+)\.\w+\[(delvto|mulu0)\]\s*=\s*(\S+)\s*$", re.IGNORECASE)
KIT_DELVTO = re.compile(r"^\s*kd(\d+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class SpeedRuleError(RuntimeError):
    pass


# equation 13

# The paper's dI is a drain current loss, as in equation 9, so with our signed change (shifted minus
# fresh, over fresh) a current loss slows the pad and the PMOS current gain of the age table speeds it up.
def delay_change(nmos_change, pmos_change):
    return -(nmos_change / NMOS_FACTOR + pmos_change / PMOS_FACTOR)


def current_change(fresh, shifted):
    """Summed current of devices in parallel, fresh and shifted, and its relative change."""
    if not fresh:
        raise SpeedRuleError("no device to sum")
    if set(fresh) != set(shifted):
        missing = sorted(set(fresh) ^ set(shifted))
        raise SpeedRuleError(f"fresh and shifted currents differ in devices: {', '.join(missing[:5])}")
    for name in fresh:
        for label, value in (("fresh", fresh[name]), ("shifted", shifted[name])):
            if not math.isfinite(value) or value <= 0:
                raise SpeedRuleError(f"{name}: {label} linear current {value} A is not positive")
    before = math.fsum(fresh.values())
    after = math.fsum(shifted[name] for name in fresh)
    return before, after, (after - before) / before


# connectivity

@dataclass
class Candidate:
    fet: stress.Fet
    pad_side: str
    other: str
    verdict: str = ""
    reason: str = ""
    gate: dict = field(default_factory=dict)


def read_circuit(netlist_path, devices_path):
    """FETs and resistors of a flat netlist; any other element of unknown kind stops the run."""
    netlist_path, devices_path = Path(netlist_path), Path(devices_path)
    for path in (netlist_path, devices_path):
        if not path.is_file():
            raise SpeedRuleError(f"no file {path}")
    try:
        fets = stress.read_fets(netlist_path, devices_path)
        rows = netlist.read_devices(devices_path)
    except (stress.StressError, ValueError, KeyError) as error:
        raise SpeedRuleError(f"cannot read the devices: {error}") from None
    for row in rows:
        if row.get("polarity") not in ("n", "p") or netlist.FET_KINDS.get(row["kind"].lower()) != row["polarity"]:
            raise SpeedRuleError(f"{row['name']}: polarity {row.get('polarity')!r} unknown or unlike its kind "
                                 f"{row['kind']}")

    resistors = []
    for line in netlist.logical_lines(netlist_path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head.startswith("."):
            continue
        nodes, _ = netlist.split_params(words[1:])
        if head[0] == "r" and len(nodes) >= 2:
            resistors.append((words[0], nodes[0], nodes[1]))
        elif head[0] == "x" and len(nodes) >= 3:
            model = nodes[-1]
            if model.lower() in netlist.FET_KINDS or PASSIVE.match(model):
                continue
            if not RESISTOR.match(model):
                raise SpeedRuleError(f"{words[0]}: element of unknown kind {model}")
            resistors.append((words[0], nodes[0], nodes[1]))
        elif head[0] not in "cd":
            raise SpeedRuleError(f"{netlist_path}: cannot read the line {line[:80]}")
    return fets, resistors


def pad_group(resistors, pad, rails):
    """PAD and every net joined to it through resistors alone; a supply rail never joins."""
    links = {}
    for _, a, b in resistors:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    group, todo = {pad}, [pad]
    while todo:
        for other in links.get(todo.pop(), ()):
            if other not in group and other not in rails:
                group.add(other)
                todo.append(other)
    return group


def classify(fets, group, rails, ties):
    """Every FET with drain or source on the PAD group, sorted into clamps, non-drivers and candidates.

    RAILS and TIES map a supply or tie net to its level in volts. A clamp's gate sits on one of
    them at its off level; a gate held on in every mode stops the run.
    """
    levels = {**rails, **ties}
    top = max(rails.values())
    found = []
    for fet in fets:
        drain, gate, source, _ = fet.nodes
        if drain not in group and source not in group:
            continue
        pad_side, other = (drain, source) if drain in group else (source, drain)
        entry = Candidate(fet=fet, pad_side=pad_side, other=other)
        found.append(entry)
        if gate in levels:
            off = levels[gate] <= 0.0 if fet.polarity == "n" else levels[gate] >= top
            if not off:
                raise SpeedRuleError(f"{fet.name}: its gate on {gate} ({levels[gate]:g} V) holds it on in every mode")
            entry.verdict, entry.reason = "clamp", f"gate on {gate}, never on in this mode"
        elif other in group:
            entry.verdict, entry.reason = "not a driver", "drain and source both on the PAD net"
        elif other not in rails:
            entry.verdict, entry.reason = "not a driver", f"other side on {other}, not a supply rail"
        elif (rails[other] > 0) != (fet.polarity == "p"):
            entry.verdict, entry.reason = "not a driver", f"{'NMOS' if fet.polarity == 'n' else 'PMOS'} to {other}"
        else:
            entry.verdict = "candidate"
    return found


def decide(candidates, gates, pad_volts, pull_down, vdd):
    """Taken or held off, from each candidate's Vgs with OUT low and high.

    GATES maps a device name to {level: Vgs}, PAD_VOLTS maps the OUT level to the PAD voltage, and
    PULL_DOWN is the OUT level at which PAD is pulled low.
    """
    pull_up = 1 - pull_down
    if not (pad_volts[pull_down] <= OFF_SHARE * vdd and pad_volts[pull_up] >= ON_SHARE * vdd):
        raise SpeedRuleError(f"PAD sits at {pad_volts[pull_down]:.4g} V and {pad_volts[pull_up]:.4g} V, "
                             "so the mode does not drive it rail to rail")
    for entry in candidates:
        if entry.verdict != "candidate":
            continue
        name = entry.fet.name
        if name not in gates or set(gates[name]) != {0, 1}:
            raise SpeedRuleError(f"{name}: no gate voltage in both OUT states")
        entry.gate = dict(gates[name])
        sign, pulls = (1.0, pull_down) if entry.fet.polarity == "n" else (-1.0, pull_up)
        on, off = sign * entry.gate[pulls], sign * entry.gate[1 - pulls]
        if on >= ON_SHARE * vdd and off <= OFF_SHARE * vdd:
            entry.verdict = "taken"
            entry.reason = f"gate drive {abs(entry.gate[pulls]):.3f} V while PAD is pulled {'low' if sign > 0 else 'high'}"
        elif on <= OFF_SHARE * vdd and off <= OFF_SHARE * vdd:
            entry.verdict = "off"
            entry.reason = (f"held off in this mode, gate drive {abs(entry.gate[0]):.3f} V with {RELATED} low and "
                            f"{abs(entry.gate[1]):.3f} V with {RELATED} high")
        else:
            raise SpeedRuleError(f"{name}: Vgs {entry.gate[0]:.4g} V with OUT low and {entry.gate[1]:.4g} V with "
                                 "OUT high is neither a driver nor off")
    taken = [e for e in candidates if e.verdict == "taken"]
    for polarity, label in (("n", "NMOS"), ("p", "PMOS")):
        if not any(e.fet.polarity == polarity for e in taken):
            raise SpeedRuleError(f"no {label} device drives PAD in this mode")
    return taken


# mode check: gate voltages of the candidates with OUT held low and high

def net_node(net, ports):
    by_name = {p.lower(): p for p in ports}
    if net.lower() in by_name:
        return spice.node(by_name[net.lower()])
    if net == "0":
        return "0"
    return f"xdut.{net}".lower()


def mode_setting(cell, fresh, plan, arc, side_state):
    limits = envelope.load(cell, fresh)
    path = corners.netlist(fresh.name, cell)
    ports = netlist.subckt_ports(path, cell)
    try:
        holds, sides, _ = characterise.roles(ports, plan, limits, arc)
        missing = [pin for pin in sides if pin not in side_state]
        if missing:
            raise SpeedRuleError(f"the tables give no side state for {', '.join(missing)}")
        for pin in sides:
            holds[pin] = characterise.rails(plan, limits, pin)[int(side_state[pin])]
        low, high = characterise.rails(plan, limits, RELATED)
    except characterise.CharacteriseError as error:
        raise SpeedRuleError(str(error)) from None
    return dict(path=path, ports=ports, holds=holds, levels=(low, high))


def mode_deck(cell, fresh, setting, candidates):
    ports = setting["ports"]
    lines = [f"* {cell}: PAD driver gates with {RELATED} held low and high, {WHEN}",
             spice.models_header(fresh.process).strip(), f".include {setting['path']}", f".temp {fresh.temp:g}",
             f"Xdut {' '.join(spice.nodes(ports))} {cell}"]
    for pin, volts in setting["holds"].items():
        lines.append(f"V{spice.node(pin)} {spice.node(pin)} 0 dc {volts:.6g}")
    lines.append(f"Vrelated {spice.node(RELATED)} 0 dc {setting['levels'][0]:.6g}")

    control = [".control", "set numdgt=8"]
    for level, volts in enumerate(setting["levels"]):
        control += [f"alter Vrelated dc = {volts:.6g}", "op", f"let pad_{level} = v({spice.node(OUTPUT)})",
                    f"print pad_{level}"]
        for index, entry in enumerate(candidates):
            _, gate, source, _ = entry.fet.nodes
            control.append(f"let gate_{level}_{index} = v({net_node(gate, ports)}) - v({net_node(source, ports)})")
        names = [f"gate_{level}_{index}" for index in range(len(candidates))]
        control += [f"print {' '.join(names[start:start + 10])}" for start in range(0, len(names), 10)]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_mode(log, candidates):
    found = spice.values(log)
    pad_volts, gates = {}, {}
    for level in (0, 1):
        values = found.get(f"pad_{level}", [])
        if len(values) != 1:
            raise SpeedRuleError(f"the mode check printed {len(values)} PAD voltages for OUT level {level}")
        pad_volts[level] = values[0]
        for index, entry in enumerate(candidates):
            values = found.get(f"gate_{level}_{index}", [])
            if len(values) != 1 or not math.isfinite(values[0]):
                raise SpeedRuleError(f"{entry.fet.name}: no gate voltage for OUT level {level}")
            gates.setdefault(entry.fet.name, {})[level] = values[0]
    return pad_volts, gates


# linear drain current, fresh and shifted

def instance(label, drain, gate, fet):
    params = " ".join(f"{key}={value}" for key, value in fet.params.items())
    return f"x{label} {drain} {gate} 0 0 {fet.kind} {params} m={fet.multiplier:g}"


def linear_deck(fets, shifts, process, temp, vdd):
    """One deck: every device twice, the second with the kit's delvto read first and the shift added."""
    lines = [f"* linear drain current at |Vgs| = {vdd:g} V, |Vds| = {LINEAR_VDS:g} V, fresh and shifted, {process}",
             spice.models_header(process).strip(), f".temp {temp:g}",
             f"vgn gn 0 {vdd:.6g}", f"vdn dn 0 {LINEAR_VDS:.6g}",
             f"vgp gp 0 {-vdd:.6g}", f"vdp dp 0 {-LINEAR_VDS:.6g}"]
    control = [".control", "set numdgt=12"]
    for index, fet in enumerate(fets):
        if fet.polarity not in ("n", "p"):
            raise SpeedRuleError(f"{fet.name}: unknown polarity {fet.polarity!r}")
        drain, gate = ("dn", "gn") if fet.polarity == "n" else ("dp", "gp")
        lines += [f"vf{index} {drain} df{index} 0", instance(f"f{index}", f"df{index}", gate, fet),
                  f"vs{index} {drain} ds{index} 0", instance(f"s{index}", f"ds{index}", gate, fet)]
        delvto, mulu0 = shifts[fet.name.lower()]
        device = f"@m.xs{index}.{stress.inner_device(fet.kind)}"
        control += [f"let kd{index} = {device}[delvto]", f"print kd{index}",
                    f"alter {device}[delvto] = kd{index} + {delvto:.15g}",
                    f"alter {device}[mulu0] = {mulu0:.15g}",
                    f"print {device}[delvto] {device}[mulu0]"]
    control.append("op")
    probes = [f"i(v{side}{index})" for index in range(len(fets)) for side in "fs"]
    control += [f"print {' '.join(probes[start:start + 20])}" for start in range(0, len(probes), 20)]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_linear(log, fets, shifts):
    """Fresh and shifted currents by device name, each positive in the device's own sense."""
    def reading(text, line):
        try:
            return float(text)
        except ValueError:
            raise SpeedRuleError(f"unreadable number in the current log: {line.strip()}") from None

    currents, kit_delvto, parameters = {}, {}, {}
    for line in log.splitlines():
        match = CURRENT.match(line)
        if match:
            currents[(match.group(1).lower(), int(match.group(2)))] = reading(match.group(3), line)
            continue
        match = PARAMETER.match(line)
        if match:
            parameters[(int(match.group(1)), match.group(2).lower())] = reading(match.group(3), line)
            continue
        match = KIT_DELVTO.match(line)
        if match:
            kit_delvto[int(match.group(1))] = reading(match.group(2), line)

    fresh, shifted = {}, {}
    for index, fet in enumerate(fets):
        delvto, mulu0 = shifts[fet.name.lower()]
        try:
            raw = (currents[("f", index)], currents[("s", index)])
            kit, set_delvto, set_mulu0 = kit_delvto[index], parameters[(index, "delvto")], parameters[(index, "mulu0")]
        except KeyError:
            raise SpeedRuleError(f"{fet.name}: the current log lacks its readings") from None
        if abs(set_delvto - (kit + delvto)) > 1e-12 or abs(set_mulu0 - mulu0) > 1e-12:
            raise SpeedRuleError(f"{fet.name}: delvto {set_delvto!r} and mulu0 {set_mulu0!r} after the alter, "
                                 f"expected {kit + delvto!r} and {mulu0!r}")
        # the drain source sits between the bias and the drain, so an NMOS draws a positive current
        sign = 1.0 if fet.polarity == "n" else -1.0
        fresh[fet.name], shifted[fet.name] = sign * raw[0], sign * raw[1]
        for label, value in (("fresh", fresh[fet.name]), ("shifted", shifted[fet.name])):
            if not math.isfinite(value) or value <= 0:
                raise SpeedRuleError(f"{fet.name}: {label} linear current {value} A is zero or of the wrong sign")
    return fresh, shifted


def shift_rows(fets, rows, path):
    """(delvto, mulu0) of every device from the shift stage's rows; a missing or unlike row stops the run."""
    shifts = {}
    for fet in fets:
        row = rows.get(fet.name.lower())
        if row is None:
            raise SpeedRuleError(f"{fet.name} has no row in {path}")
        if row["kind"].lower() != fet.kind.lower():
            raise SpeedRuleError(f"{fet.name} is {fet.kind} in the netlist but {row['kind']} in {path}")
        shifts[fet.name.lower()] = (row["delvto"], row["mulu0"])
    return shifts


def check_aged_netlist(path, fets, shifts):
    """The aged netlist that the aged tables came from must carry the same shift on every device."""
    path = Path(path)
    if not path.is_file():
        raise SpeedRuleError(f"no aged netlist {path}")
    lines = {}
    for line in aged.joined_lines(path.read_text()):
        words = line.split()
        if words and words[0][:1] in "xX":
            lines[words[0].lower()] = words
    for fet in fets:
        words = lines.get(fet.name.lower())
        if words is None:
            raise SpeedRuleError(f"{fet.name} is not in {path}")
        _, params = netlist.split_params(words[1:])
        delvto, mulu0 = shifts[fet.name.lower()]
        if aged.wrapper_name(fet.kind).lower() in (word.lower() for word in words):
            try:
                written = (float(params["dvth"]), float(params["mulu0"]))
            except (KeyError, ValueError):
                raise SpeedRuleError(f"{fet.name}: no readable dvth and mulu0 in {path}") from None
        elif fet.kind.lower() in (word.lower() for word in words):
            written = (0.0, 1.0)
        else:
            raise SpeedRuleError(f"{fet.name} is neither {fet.kind} nor its wrapper in {path}")
        if not (math.isclose(written[0], delvto, rel_tol=1e-9, abs_tol=1e-18)
                and math.isclose(written[1], mulu0, rel_tol=1e-9)):
            raise SpeedRuleError(f"{fet.name}: {path} carries dvth {written[0]:.9g} and mulu0 {written[1]:.9g}, "
                                 f"the shifts {delvto:.9g} and {mulu0:.9g}")


def linear_currents(fets, shifts, process, temp, vdd, folder):
    missing = [fet.name for fet in fets if fet.name.lower() not in shifts]
    if missing:
        raise SpeedRuleError(f"no shift for {', '.join(missing[:5])}")
    log = spice.run(linear_deck(fets, shifts, process, temp, vdd), folder, "linear")
    return read_linear(log, fets, shifts)


# characterised tables

def read_tables(path):
    path = Path(path)
    if not path.is_file():
        raise SpeedRuleError(f"no tables file {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SpeedRuleError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("arcs"), list):
        raise SpeedRuleError(f"{path} has no list of arcs")
    return data


def find_arc(tables, path):
    """The one OUT to PAD arc of the strong push-pull mode, checked for shape and values."""
    want = characterise.when_levels(WHEN)
    chosen = []
    for arc in tables["arcs"]:
        try:
            if arc["related_pin"] == RELATED and arc["pin"] == OUTPUT and \
                    characterise.when_levels(arc.get("when")) == want:
                chosen.append(arc)
        except (KeyError, TypeError, characterise.CharacteriseError) as error:
            raise SpeedRuleError(f"{path}: unreadable arc entry ({error})") from None
    if len(chosen) != 1:
        raise SpeedRuleError(f"{path}: {len(chosen)} arcs {RELATED} to {OUTPUT} with when {WHEN}")
    arc = chosen[0]
    try:
        slews = [float(x) for x in arc["index_1"]]
        loads = [float(x) for x in arc["index_2"]]
        for name in ("cell_rise", "cell_fall"):
            table = arc["tables"][name]
            if len(table) != len(slews) or any(len(row) != len(loads) for row in table):
                raise SpeedRuleError(f"{path}: {name} is not {len(slews)} x {len(loads)}")
            if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for row in table for v in row):
                raise SpeedRuleError(f"{path}: {name} holds a value that is not a positive number")
        added = [float(x) for x in arc.get("added", {}).get("index_1", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise SpeedRuleError(f"{path}: unreadable arc {arc.get('id')} ({error})") from None
    if not slews or not loads or not all(map(math.isfinite, slews + loads)):
        raise SpeedRuleError(f"{path}: empty or unreadable index of arc {arc.get('id')}")
    return arc


def position(axis, value, what):
    for index, entry in enumerate(axis):
        if math.isclose(float(entry), value, rel_tol=1e-9, abs_tol=0.0):
            return index
    raise SpeedRuleError(f"{what} {value:g} is not on the grid")


def delay_points(fresh_arc, aged_arc, fresh_pad=0.0, aged_pad=0.0):
    """cell_rise, cell_fall and their mean at the middle slew, lightest and largest load. The two
    corners' indexes hold the same board loads plus each corner's own PAD capacitance."""
    added = {float(x) for x in fresh_arc.get("added", {}).get("index_1", [])}
    kit_slews = sorted(float(x) for x in fresh_arc["index_1"] if float(x) not in added)
    slew = kit_slews[len(kit_slews) // 2]
    loads = [float(x) - fresh_pad for x in fresh_arc["index_2"]]
    rows = []
    for label, load in (("lightest", min(loads)), ("largest", max(loads))):
        row = dict(label=label, slew=slew, load=load + fresh_pad)
        for name, arc, pad in (("fresh", fresh_arc, fresh_pad), ("aged", aged_arc, aged_pad)):
            i = position(arc["index_1"], slew, f"{name} slew")
            j = position([float(x) - pad for x in arc["index_2"]], load, f"{name} board load")
            row[name] = {table: float(arc["tables"][table][i][j]) for table in ("cell_rise", "cell_fall")}
            row[name]["tp"] = (row[name]["cell_rise"] + row[name]["cell_fall"]) / 2
        row["change"] = {key: row["aged"][key] / row["fresh"][key] - 1 for key in ("cell_rise", "cell_fall", "tp")}
        rows.append(row)
    return rows


def largest_shift(shifts):
    """The device whose mobility moves most, with its (delvto, mulu0)."""
    name = max(sorted(shifts), key=lambda key: abs(shifts[key][1] - 1))
    return name, shifts[name]


# the whole measurement

def inputs(cell, fresh, aged_corner, use_class):
    paths = dict(netlist=corners.netlist(fresh.name, cell), aged_netlist=corners.netlist(aged_corner.name, cell),
                 devices=corners.devices(cell),
                 shifts=corners.shifts(cell, use_class), fresh_tables=corners.tables(cell, fresh.name),
                 aged_tables=corners.tables(cell, aged_corner.name), plan=corners.plan(cell, fresh.name))
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise SpeedRuleError(f"missing input {', '.join(missing)}")
    return paths


def plan_arc(plan, path):
    want = characterise.when_levels(WHEN)
    try:
        found = [arc for arc in plan["arcs"] if arc["related_pin"] == RELATED and arc["pin"] == OUTPUT
                 and characterise.when_levels(arc.get("when")) == want]
    except (KeyError, TypeError, characterise.CharacteriseError) as error:
        raise SpeedRuleError(f"{path}: unreadable arc list ({error})") from None
    if len(found) != 1:
        raise SpeedRuleError(f"{path}: {len(found)} arcs {RELATED} to {OUTPUT} with when {WHEN}")
    sense = found[0].get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        raise SpeedRuleError(f"{path}: arc {found[0]['id']} has timing sense {sense!r}")
    return found[0]


def measure(cell, fresh_name, aged_name, use_class, folder=None):
    try:
        fresh, aged_corner = corners.corner(fresh_name), corners.corner(aged_name, use_class)
    except KeyError as error:
        raise SpeedRuleError(str(error)) from None
    if fresh.aged or not aged_corner.aged or fresh.base != aged_corner.base:
        raise SpeedRuleError(f"{aged_name} is not the aged corner of {fresh_name}")
    folder = Path(folder) if folder else corners.runs("speedrule") / f"{cell}.{fresh_name}.{aged_name}"
    paths = inputs(cell, fresh, aged_corner, use_class)

    read = {name: read_tables(paths[name]) for name in ("fresh_tables", "aged_tables")}
    tables, pads = {}, {}
    for name, data in read.items():
        tables[name] = find_arc(data, paths[name])
        pads[name] = (data.get("pins", {}).get(OUTPUT) or {}).get("capacitance")
        if isinstance(pads[name], bool) or not isinstance(pads[name], (int, float)) or not pads[name] > 0:
            raise SpeedRuleError(f"{paths[name]}: no capacitance of {OUTPUT}")
    points = delay_points(tables["fresh_tables"], tables["aged_tables"], pads["fresh_tables"], pads["aged_tables"])
    try:
        rows = aged.read_shifts(paths["shifts"])
        plan = kitlib.load(cell, fresh.name)
    except (aged.AgedError, FileNotFoundError, json.JSONDecodeError) as error:
        raise SpeedRuleError(str(error)) from None
    arc = plan_arc(plan, paths["plan"])

    fets, resistors = read_circuit(paths["netlist"], paths["devices"])
    try:
        limits = envelope.load(cell, fresh)
        rails = limits.supplies()
        ties = {pin: 0.0 if value == "0" else max(rails.values())
                for pin, value in limits.data.get("functions", {}).items() if value in ("0", "1")}
    except (FileNotFoundError, KeyError) as error:
        raise SpeedRuleError(str(error)) from None
    group = pad_group(resistors, OUTPUT, rails)
    found = classify(fets, group, rails, ties)
    candidates = [entry for entry in found if entry.verdict == "candidate"]
    if not candidates:
        raise SpeedRuleError(f"no FET of {cell} can drive {OUTPUT}")

    setting = mode_setting(cell, fresh, plan, arc, tables["fresh_tables"].get("side_state", {}))
    log = spice.run(mode_deck(cell, fresh, setting, candidates), folder, "mode")
    pad_volts, gates = read_mode(log, candidates)
    pull_down = 0 if arc["timing_sense"] == "positive_unate" else 1
    taken = decide(found, gates, pad_volts, pull_down, fresh.vddio)

    fets_taken = [entry.fet for entry in taken]
    shifts = shift_rows(fets_taken, rows, paths["shifts"])
    check_aged_netlist(paths["aged_netlist"], fets_taken, shifts)
    fresh_currents, shifted_currents = linear_currents(fets_taken, shifts, fresh.process, fresh.temp, fresh.vddio,
                                                       folder)

    sums = {}
    for polarity in ("n", "p"):
        names = [fet.name for fet in fets_taken if fet.polarity == polarity]
        sums[polarity] = current_change({n: fresh_currents[n] for n in names},
                                        {n: shifted_currents[n] for n in names})
    predicted = delay_change(sums["n"][2], sums["p"][2])
    largest = {"driver": largest_shift({fet.name: shifts[fet.name.lower()] for fet in fets_taken}),
               "pad": largest_shift({row["name"]: (row["delvto"], row["mulu0"]) for row in rows.values()})}
    return dict(largest=largest, shifted_devices=len(rows), cell=cell, fresh=fresh, aged=aged_corner, use_class=use_class, devices=found, taken=taken,
                pad_volts=pad_volts, shifts=shifts, currents=(fresh_currents, shifted_currents), sums=sums,
                predicted=predicted, points=points, arc=tables["fresh_tables"].get("id", "?"), folder=folder,
                vdd=fresh.vddio)


# report

ORDER = {"taken": 0, "off": 1, "clamp": 2, "not a driver": 3}


def device_rows(devices):
    groups = {}
    for entry in devices:
        fet = entry.fet
        key = (ORDER.get(entry.verdict, 9), fet.polarity, entry.verdict, entry.reason, fet.nodes[1], fet.kind,
               fet.w, fet.l, fet.nf, fet.multiplier)
        groups.setdefault(key, []).append(fet.name)
    rows = []
    for key, names in sorted(groups.items()):
        _, _, verdict, reason, gate, kind, w, l, nf, m = key
        label = names[0] if len(names) == 1 else os.path.commonprefix(names) + "*"
        rows.append(f"| {label} | {len(names)} | {kind.replace('sky130_fd_pr__', '')} | {w:g} | {l:g} | {nf} | "
                    f"{m:g} | {gate} | {verdict} | {reason} |")
    return rows


def shown(path):
    path = Path(path)
    return str(path.relative_to(corners.root())) if path.is_relative_to(corners.root()) else str(path)


def markdown(result, command):
    sums, vdd = result["sums"], result["vdd"]
    lines = [f"Generated by `{command}` at commit {report.commit()}.", "",
             f"# Speed rule of {result['cell']}, {result['fresh'].name} against {result['aged'].name}", "",
             "Equation 13 of \"Simulation of CMOS Circuit Degradation due To Hot-Carrier Effects\" (section V, "
             "Speed Rule) predicts the propagation delay change of an inverter from the linear drain current "
             "change of its devices: dtp/tp = (1/8) dIDn/IDn + (1/4) dIDp/IDp. The paper's dI is a current loss, "
             "so with the signed change (shifted minus fresh, over fresh) we evaluate "
             "dtp/tp = -(1/8) dIDn/IDn - (1/4) dIDp/IDp. A drain current loss slows the pad and the PMOS current "
             "gain of the age table speeds it up. The rule is reported here only and never judged.", "",
             f"We apply it to the PAD driver in the mode of the arc {RELATED} to {OUTPUT} with "
             f"when `{WHEN}`, with the shifts of use class {result['use_class']}.", "",
             "## PAD driver devices", "",
             f"Devices are found from the netlist's connectivity: drain or source on {OUTPUT} or on a net joined "
             f"to it through resistors only. One operating point with {RELATED} low and one with {RELATED} high, "
             "the pad held in the arc's mode and side state, give each remaining device's gate voltage. PAD sat at "
             f"{result['pad_volts'][0]:.4f} V and {result['pad_volts'][1]:.4f} V. A device is taken when its gate "
             f"drive (the magnitude of Vgs) is above {ON_SHARE:g} VDDIO while it pulls and below {OFF_SHARE:g} "
             "VDDIO otherwise, and left out when it stays below that in both states. Any other gate voltage stops "
             "the run.", "",
             "Devices that share a gate net, geometry and verdict stand in one row, named by their common "
             "prefix.", "",
             "| Devices | Count | Kind | W (um) | L (um) | nf | m | Gate | Verdict | Why |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    lines += device_rows(result["devices"])

    fresh_currents, shifted_currents = result["currents"]
    lines += ["", "## Linear drain current", "",
              f"Each taken device is simulated at |Vgs| = {vdd:g} V and |Vds| = {LINEAR_VDS:g} V "
              f"({result['fresh'].process}, {result['fresh'].temp:g} C), once as the kit device and once with the "
              "kit's delvto read first and its shift added, and mulu0 set, by `alter`, all in one ngspice deck. "
              "The taken devices of one polarity are in parallel, so their currents are summed. The aged netlist "
              f"of {result['aged'].name} carries exactly these shifts on every taken device.", "",
              "| Polarity | Devices | Fresh (mA) | Shifted (mA) | dID/ID |", "|---|---|---|---|---|"]
    for polarity, label in (("n", "NMOS"), ("p", "PMOS")):
        count = sum(1 for e in result["taken"] if e.fet.polarity == polarity)
        before, after, change = sums[polarity]
        lines.append(f"| {label} | {count} | {before * 1e3:.9f} | {after * 1e3:.9f} | {change:+.4e} |")

    points = result["points"]
    lines += ["", "## Prediction against the characterised tables", "",
              f"Equation 13 gives dtp/tp = {result['predicted']:+.4e}, the sum of an NMOS term of "
              f"{-sums['n'][2] / NMOS_FACTOR:+.4e} and a PMOS term of {-sums['p'][2] / PMOS_FACTOR:+.4e}. "
              f"The simulated change is read from the "
              f"characterised tables of both corners at the middle slew of the kit grid ({points[0]['slew']:g} ns), "
              "at the lightest load and at the largest, where the PAD driver sets the delay. tp is the mean of "
              "cell_rise and cell_fall.", "",
              "| Load (pF) | Table | Fresh (ns) | Aged (ns) | Change |", "|---|---|---|---|---|"]
    for row in points:
        for key in ("cell_rise", "cell_fall", "tp"):
            lines.append(f"| {row['load']:g} | {key} | {row['fresh'][key]:.10g} | {row['aged'][key]:.10g} | "
                         f"{row['change'][key]:+.4e} |")
    driver, pad = result["largest"]["driver"], result["largest"]["pad"]
    lines += ["", "At VDDIO 3.3 V use the 5 V devices of the PAD driver reach very small Ages, so their shifts and "
              "the predicted change are tiny. The figures above are given as measured, to the precision of the run.",
              "", "The prediction and the table changes do not measure the same thing. Equation 13 sees the PAD "
              "driver alone, while the "
              f"aged netlist shifts all {result['shifted_devices']} devices of the pad, the predrivers and level "
              "shifters on the OUT to PAD path among them. The largest mobility change is:", "",
              "| Devices | Device | delvto (V) | mulu0 - 1 |", "|---|---|---|---|",
              f"| PAD driver | {driver[0]} | {driver[1][0]:.4e} | {driver[1][1] - 1:+.4e} |",
              f"| whole pad | {pad[0]} | {pad[1][0]:.4e} | {pad[1][1] - 1:+.4e} |", "",
              "The characteriser's step error has been measured on xres4v2 only (doc/method.rst, Window and time "
              "step), not on this arc, so the table changes are not split here into ageing and step error.", "",
              f"Run folder: {shown(result['folder'])}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.speedrule",
                                     description="Equation 13 for the PAD driver against the aged tables.")
    parser.add_argument("cell")
    parser.add_argument("fresh")
    parser.add_argument("aged")
    parser.add_argument("--use-class", required=True)
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    command = f"python3 -m tarnish.speedrule {args.cell} {args.fresh} {args.aged} --use-class {args.use_class}"
    if args.report:
        command += f" --report {args.report}"
    try:
        result = measure(args.cell, args.fresh, args.aged, args.use_class)
    except (SpeedRuleError, spice.SpiceError, netlist.NetlistError, stress.StressError, aged.AgedError,
            OSError, KeyError, ValueError) as error:
        print(f"speedrule: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    text = markdown(result, command)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
        print(args.report)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
