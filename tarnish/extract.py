"""The extracted view: magic's flat extraction of a pad, netgen's compare, and the back-annotation."""

import json
import math
import os
import re
import subprocess
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import kit, netlist

DECKS = Path(__file__).parent / "decks"

FET = re.compile(r"^sky130_fd_pr__(?:esd_)?[np]fet_\w+$", re.IGNORECASE)
METAL = re.compile(r"^sky130_fd_pr__res_generic_m\d$", re.IGNORECASE)
DEVICE_MODEL = re.compile(r"^sky130_fd_pr__\w+$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")


class ExtractError(RuntimeError):
    pass


@dataclass
class Layout:
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    shorted: int = 0
    zero: int = 0
    # metal resistors between two ports, which are neither shorted nor compared: (name, net, net)
    bridges: list = field(default_factory=list)


@dataclass
class Annotation:
    """What the layout adds to the schematic's devices and nets, with the counts that the report gives."""
    areas: dict
    capacitors: dict
    dropped: int = 0
    dropped_farads: float = 0.0
    zero: int = 0
    shorted: int = 0


def number(text):
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpfa])?", text.strip().lower())
    if not match:
        raise ExtractError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def logical(text):
    try:
        return netlist.logical_lines(text)
    except ValueError as error:
        raise ExtractError(str(error)) from None


# layout netlist

def read_layout(text, cell):
    """magic's flat netlist of CELL, with every metal resistor shorted but one between two ports.

    Devices are dicts of name, kind, nodes and params; capacitors are (net, net, farads). A metal
    resistor between two ports is kept apart in bridges, as the schematic keeps it, so that the two
    ports stay two nets.
    """
    ports = None
    elements = []
    for line in logical(text):
        # magic ends the line of a capacitor on a floating node with "$ **FLOATING"
        words = line.split("$", 1)[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1].lower() != cell.lower():
                raise ExtractError(f"the layout netlist holds {words[1]}, not {cell}")
            ports = [w for w in words[2:] if "=" not in w]
        elif head.startswith(".ends") or head == ".end":
            continue
        elif head.startswith("."):
            raise ExtractError(f"unexpected control line in the layout netlist: {line[:80]}")
        else:
            elements.append(words)
    if ports is None:
        raise ExtractError(f"the layout netlist has no .subckt {cell}")

    nets = netlist.NetUnion()
    find = nets.find

    def rank(net):
        # a port keeps its name, then a top-level label, then the shorter name
        return (net in ports, "/" not in net and "#" not in net, -len(net))

    layout = Layout(ports=ports)
    kept = []
    for words in elements:
        letter = words[0][0].upper()
        if letter == "R" and len(words) >= 4 and METAL.match(words[3]):
            a, b = find(words[1]), find(words[2])
            if a != b:
                if a in ports and b in ports:
                    layout.bridges.append((words[0], a, b))
                    continue
                keep, lose = (a, b) if rank(a) >= rank(b) else (b, a)
                nets.join(keep, lose)
            layout.shorted += 1
        elif letter in "XRC":
            kept.append(words)
        else:
            raise ExtractError(f"unexpected element {words[0]} in the layout netlist")

    for words in kept:
        if words[0][0].upper() == "C":
            if len(words) != 4:
                raise ExtractError(f"capacitor line {' '.join(words)[:80]} has {len(words)} fields")
            farads = number(words[3])
            if farads < 0:
                raise ExtractError(f"capacitor {words[0]} is negative ({words[3]})")
            if farads == 0:
                layout.zero += 1
                continue
            layout.capacitors.append((find(words[1]), find(words[2]), farads))
            continue
        at = next((i for i, w in enumerate(words) if i > 0 and DEVICE_MODEL.match(w)), None)
        if at is None:
            raise ExtractError(f"element {words[0]} names no kit device")
        params = {}
        for word in words[at + 1:]:
            if "=" not in word:
                raise ExtractError(f"{words[0]}: parameter {word!r} has no value")
            key, value = word.split("=", 1)
            params[key.lower()] = number(value)
        device = {"name": words[0], "kind": words[at].lower(), "nodes": [find(n) for n in words[1:at]],
                  "params": params}
        if FET.match(device["kind"]):
            if len(device["nodes"]) != 4:
                raise ExtractError(f"FET {words[0]} has {len(device['nodes'])} nodes")
            missing = [key for key in AREAS + ("w", "l") if key not in params]
            if missing:
                raise ExtractError(f"FET {words[0]} gives no {', '.join(missing)}")
            negative = [key for key in AREAS if params[key] < 0]
            if negative:
                raise ExtractError(f"FET {words[0]} has a negative {', '.join(negative)}")
        layout.devices.append(device)
    return layout


def write_layout(path, cell, layout):
    """The layout for netgen: devices only, jumpers shorted."""
    lines = [f"* {cell}, magic's extraction with the metal resistors shorted, for netgen",
             f".subckt {cell} " + " ".join(layout.ports)]
    for device in layout.devices:
        params = " ".join(f"{key}={value:g}" for key, value in device["params"].items())
        lines.append(" ".join([device["name"]] + device["nodes"] + [device["kind"], params]).rstrip())
    lines.append(f".ends {cell}")
    Path(path).write_text("\n".join(lines) + "\n")


def device_nets(layout):
    return sorted({net for device in layout.devices for net in device["nodes"]})


def carriers(layout, driven=()):
    """Each port on no device and not driven that a bridge joins to a net that is, mapped to that net.

    Its capacitors go to that net, because a milliohm bridge with femtofarads beyond it is a node of
    about 1e-17 s, which held ngspice's time step near 0.1 ps on gpiov2's PAD_A_NOESD_H.
    """
    anchored = set(device_nets(layout)) | set(driven)
    moved = {}
    grown = True
    while grown:
        grown = False
        for _, a, b in layout.bridges:
            for near, far in ((a, b), (b, a)):
                if (near in anchored or near in moved) and far not in anchored and far not in moved:
                    moved[far] = moved.get(near, near)
                    grown = True
    return moved


def port_jumper(line, ports):
    """Whether a schematic line is a metal resistor between two different ports (PORTS in lower case)."""
    words = line.split()
    return (len(words) >= 4 and words[0][0].upper() == "R" and METAL.match(words[3]) is not None
            and words[1].lower() in ports and words[2].lower() in ports and words[1].lower() != words[2].lower())


# netgen

def read_matches(text, nets):
    """{layout net: schematic net} from the compare's list; a net netgen could not place maps to None."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) > 2:
            raise ExtractError(f"unparsed line in the net matches: {line[:80]}")
        found[words[0]] = words[1] if len(words) == 2 else None
    missing = [net for net in nets if net not in found]
    if missing:
        raise ExtractError(f"the net matches leave out {len(missing)} layout nets, first {missing[0]}")
    return found


def read_verdict(report_text, json_text):
    """netgen's result: unique match or not, property errors, and the compared counts."""
    unique = "Final result: Circuits match uniquely." in report_text
    if not unique:
        first = next((line.strip() for line in report_text.splitlines()
                      if "mismatch" in line.lower() or "do not match" in line.lower()), "no line names it")
        raise ExtractError(f"the layout does not match the schematic uniquely: {first}")
    try:
        circuits = json.loads(json_text)
    except json.JSONDecodeError as error:
        raise ExtractError(f"netgen's JSON report is not JSON: {error}") from None
    top = [c for c in circuits if "devices" in c and "nets" in c]
    if not top:
        raise ExtractError("netgen's JSON report has no compared circuit")
    last = top[-1]
    devices = [sum(count for _, count in side) for side in last["devices"]]
    return {"unique": True, "property_errors": "Property errors were found." in report_text,
            "devices": devices, "nets": list(last["nets"])}


# back-annotation

def fet_key(kind, nodes, name_of):
    drain, gate, source = (name_of(n) for n in nodes[:3])
    return kind.lower(), gate, frozenset((drain, source))


def annotate(layout, matches, devices, driven=()):
    """Junction areas of each schematic FET and the capacitors between schematic nets.

    DEVICES are the schematic's FETs (flat name, kind, nodes, w, m) before the repairs. DRIVEN names the
    ports that a deck ties to a supply or a signal; a capacitor to a net that is neither one of them nor
    on a device floats in the deck and is dropped. The layout's
    areas at a net are shared among the schematic lines on the same gate, drain and source nets of the
    same kind by w times m, and each line carries its share divided by its m, because ngspice
    multiplies ad, as, pd and ps by m.
    """
    # netgen matched the pin lists by name, and a port on no device is not among the compared nets
    ports = set(layout.ports)

    def name_of(net):
        found = matches.get(net) or (net if net in ports else None)
        if found is None:
            raise ExtractError(f"layout net {net} has no schematic name")
        return found

    owners = {}
    for net, other in sorted(matches.items()):
        if other is not None and owners.setdefault(other, net) != net:
            raise ExtractError(f"layout nets {owners[other]} and {net} both take the schematic's {other}")

    # sums by math.fsum, because magic writes the same elements in another order from run to run
    parts = defaultdict(lambda: defaultdict(lambda: ([], [])))
    for device in layout.devices:
        if not FET.match(device["kind"]):
            continue
        key = fet_key(device["kind"], device["nodes"], name_of)
        drain, source = name_of(device["nodes"][0]), name_of(device["nodes"][2])
        params = device["params"]
        for net, area, perimeter in ((drain, params["ad"], params["pd"]), (source, params["as"], params["ps"])):
            parts[key][net][0].append(area)
            parts[key][net][1].append(perimeter)
    pools = {key: {net: [math.fsum(areas), math.fsum(perimeters)] for net, (areas, perimeters) in nets.items()}
             for key, nets in parts.items()}

    groups = defaultdict(list)
    for device in devices:
        groups[fet_key(device.kind, device.nodes, lambda n: n)].append(device)
    unmatched = [key for key in pools if key not in groups]
    if unmatched:
        kind, gate, pair = unmatched[0]
        raise ExtractError(f"layout {kind} on gate {gate} and {' and '.join(sorted(pair))} has no schematic device")

    areas = {}
    for key, members in groups.items():
        if key not in pools:
            raise ExtractError(f"schematic device {members[0].flat} ({members[0].kind}) has no layout match")
        weight = sum(d.w * d.m for d in members)
        if weight <= 0:
            raise ExtractError(f"schematic devices from {members[0].flat} have no width")
        for device in members:
            share = device.w * device.m / weight / device.m
            drain, source = device.nodes[0], device.nodes[2]
            if drain == source:
                both = pools[key][drain]
                values = [both[0] / 2, both[0] / 2, both[1] / 2, both[1] / 2]
            else:
                values = [pools[key][drain][0], pools[key][source][0], pools[key][drain][1], pools[key][source][1]]
            areas[device.flat] = dict(zip(AREAS, (share * value for value in values)))

    moved = carriers(layout, driven)
    reached = set(device_nets(layout)) | set(driven)
    capacitors = defaultdict(list)
    dropped, dropped_farads, shorted = 0, [], 0
    for a, b, farads in layout.capacitors:
        a, b = moved.get(a, a), moved.get(b, b)
        # coupling between two nets that a shorted jumper or a bridge made one
        if a == b:
            shorted += 1
            continue
        if a not in reached or b not in reached:
            dropped += 1
            dropped_farads.append(farads)
            continue
        first, second = sorted((name_of(a), name_of(b)))
        if first == second:
            raise ExtractError(f"capacitor between {a} and {b}, which are both the schematic's {first}")
        capacitors[(first, second)].append(farads)
    return Annotation(areas=areas, capacitors={pair: math.fsum(values) for pair, values in capacitors.items()},
                      dropped=dropped, dropped_farads=math.fsum(dropped_farads), zero=layout.zero, shorted=shorted)


def check_sums(layout, matches, devices, annotation, driven=()):
    """Stop when the annotation loses area or capacitance that the layout holds.

    Per schematic net and kind, ad times m plus as times m over the lines must equal the layout's drain
    and source area there, and per net the capacitance kept must equal the layout's on the nets that
    map to it, less what was dropped.
    """
    ports = set(layout.ports)
    name_of = lambda net: matches.get(net) or (net if net in ports else None)
    layout_area = defaultdict(float)
    for device in layout.devices:
        if FET.match(device["kind"]):
            layout_area[(device["kind"], name_of(device["nodes"][0]))] += device["params"]["ad"]
            layout_area[(device["kind"], name_of(device["nodes"][2]))] += device["params"]["as"]
    ours = defaultdict(float)
    for device in devices:
        found = annotation.areas[device.flat]
        ours[(device.kind.lower(), device.nodes[0])] += found["ad"] * device.m
        ours[(device.kind.lower(), device.nodes[2])] += found["as"] * device.m
    for key in set(layout_area) | set(ours):
        if abs(layout_area[key] - ours[key]) > 1e-9 * max(1.0, layout_area[key]):
            raise ExtractError(f"{key[0]} on {key[1]}: the lines carry {ours[key]:.6g} um2 of ad and as times m, "
                               f"the layout {layout_area[key]:.6g}")

    moved = carriers(layout, driven)
    reached = set(device_nets(layout)) | set(driven)
    layout_net = defaultdict(float)
    for a, b, farads in layout.capacitors:
        a, b = moved.get(a, a), moved.get(b, b)
        if a != b and a in reached and b in reached:
            layout_net[name_of(a)] += farads
            layout_net[name_of(b)] += farads
    kept = defaultdict(float)
    for (a, b), farads in annotation.capacitors.items():
        kept[a] += farads
        kept[b] += farads
    for net in set(layout_net) | set(kept):
        if abs(layout_net[net] - kept[net]) > 1e-6 * max(layout_net[net], 1e-18):
            raise ExtractError(f"net {net}: {kept[net]:.6g} F kept against the layout's {layout_net[net]:.6g} F")


def capacitor_lines(capacitors):
    return [f"Cl{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(sorted(capacitors.items()))]


# tools

def run_tool(command, folder, log, what):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env={**os.environ, "TERM": "dumb"})
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-5:]
        raise ExtractError(f"{what} exited with status {done.returncode}: {' | '.join(tail)}")


def magic_counts(log_text):
    """Errors and warnings that magic totals over the extraction."""
    counts = {}
    for kind in ("errors", "warnings"):
        found = re.findall(rf"^Total of (\d+) {kind}", log_text, re.MULTILINE)
        counts[kind] = int(found[-1]) if found else 0
    if "exttospice finished." not in log_text:
        raise ExtractError("magic's log does not say that ext2spice finished")
    return counts


def extract(cell, folder):
    """magic's flat netlist of CELL in FOLDER, and magic's error and warning counts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{cell}.layout.spice"
    output.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(Template((DECKS / "extract.tcl").read_text()).substitute(
        cell=cell, folder=str(folder), output=str(output)))
    rc = kit.pdk() / "libs.tech/magic" / f"{kit.pdk().name}.magicrc"
    log = folder / "magic.log"
    run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], folder, log, "magic")
    if not output.is_file():
        raise ExtractError(f"magic wrote no {output}")
    return output.read_text(), magic_counts(log.read_text(errors="replace"))


def compare(cell, layout, schematic, folder, tag="compare", leave_out=None):
    """netgen's verdict on LAYOUT against the SCHEMATIC text, and the schematic name of each layout net.

    LEAVE_OUT names a device kind taken out of both sides first.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if leave_out:
        layout = Layout(ports=layout.ports, devices=[d for d in layout.devices if d["kind"] != leave_out])
        schematic = "\n".join(line for line in schematic.splitlines()
                              if leave_out not in (w.lower() for w in line.split())) + "\n"
    layout_path, schematic_path = folder / f"{tag}.layout.spice", folder / f"{tag}.schematic.spice"
    write_layout(layout_path, cell, layout)
    schematic_path.write_text(schematic)
    nets = device_nets(layout)
    (folder / f"{tag}.nets").write_text("\n".join(nets) + "\n")
    report, matches = folder / f"{tag}.out", folder / f"{tag}.matches"
    for stale in (report, matches, report.with_suffix(".json")):
        stale.unlink(missing_ok=True)
    script = folder / f"{tag}.tcl"
    script.write_text(Template((DECKS / "compare.tcl").read_text()).substitute(
        layout=str(layout_path), schematic=str(schematic_path), cell=cell,
        setup=str(kit.pdk() / "libs.tech/netgen" / f"{kit.pdk().name}_setup.tcl"),
        report=str(report), nets=str(folder / f"{tag}.nets"), matches=str(matches)))
    run_tool(["netgen", "-batch", "source", str(script)], folder, folder / f"{tag}.log", "netgen")
    for path in (report, report.with_suffix(".json"), matches):
        if not path.is_file():
            raise ExtractError(f"netgen wrote no {path}")
    verdict = read_verdict(report.read_text(errors="replace"), report.with_suffix(".json").read_text())
    return verdict, read_matches(matches.read_text(), nets)


def schematic_elements(schematic):
    """(name, kind, nodes, params) of each device line of a flat schematic netlist."""
    found = []
    for line in logical(schematic):
        words = line.split()
        if words[0].startswith("."):
            continue
        at = next((i for i, w in enumerate(words) if i > 0 and DEVICE_MODEL.match(w)), None)
        if at is None:
            continue
        params = {}
        for word in words[at + 1:]:
            name, _, value = word.partition("=")
            try:
                params[name.lower()] = number(value)
            except ExtractError:
                continue
        found.append((words[0], words[at].lower(), words[1:at], params))
    return found


def chains(elements, named):
    """Series chains of two-terminal devices through nets not in NAMED.

    ELEMENTS are (kind, nodes, params). Returns (first end, last end, [(kind, w, l) from the first end],
    [inner nets from the first end]) for each chain whose inner nets touch nothing but two chain devices.
    """
    touches = defaultdict(list)
    for index, (kind, nodes, params) in enumerate(elements):
        for position, net in enumerate(nodes):
            touches[net].append((index, position))

    def inner(net):
        ends = touches[net]
        return (net not in named and len(ends) == 2 and all(position < 2 for _, position in ends)
                and not FET.match(elements[ends[0][0]][0]) and not FET.match(elements[ends[1][0]][0]))

    found, seen = [], set()
    for start in list(touches):
        if start in seen or not inner(start):
            continue

        # walk to one end, then collect the chain from there
        net, came = start, touches[start][0][0]
        while inner(net):
            index = next(i for i, _ in touches[net] if i != came)
            nodes = elements[index][1]
            net, came = (nodes[1] if nodes[0] == net else nodes[0]), index
            if net == start:
                break
        if inner(net):
            continue
        first, steps, nets = net, [], []
        index = came
        while True:
            kind, nodes, params = elements[index]
            steps.append((kind, round(params.get("w", 0.0), 4), round(params.get("l", 0.0), 4)))
            net = nodes[1] if nodes[0] == net else nodes[0]
            if not inner(net):
                break
            nets.append(net)
            seen.add(net)
            index = next(i for i, _ in touches[net] if i != index)
        found.append((first, net, steps, nets))
    return found


def name_series_nets(layout, matches, schematic):
    """Schematic names for the inner nets of series chains, which netgen merges away before matching.

    A layout chain takes the names of the schematic chain between the same two named nets with the same
    kinds, widths and lengths in order; a chain with no such twin keeps its nets unnamed.
    """
    named = {net for net, other in matches.items() if other}
    two_terminal = lambda kind: not FET.match(kind)
    layout_chains = chains([(d["kind"], d["nodes"], d["params"]) for d in layout.devices if two_terminal(d["kind"])],
                           named)
    elements = [(kind, nodes, params) for _, kind, nodes, params in schematic_elements(schematic)
                for _ in range(max(1, int(round(params.get("m", 1.0))))) if two_terminal(kind)]
    schematic_chains = chains(elements, set(matches.values()) - {None})

    result = dict(matches)
    used = set()
    for first, last, steps, nets in layout_chains:
        ends = (matches[first], matches[last])
        for number_, (other_first, other_last, other_steps, other_nets) in enumerate(schematic_chains):
            if number_ in used:
                continue
            if (other_first, other_last) == ends and other_steps == steps:
                names = other_nets
            elif (other_last, other_first) == ends and other_steps[::-1] == steps:
                names = other_nets[::-1]
            else:
                continue
            used.add(number_)
            result.update(zip(nets, names))
            break
    return result


def require_names(matches):
    """Stop on a layout net that neither netgen nor the chain naming could name."""
    unnamed = sorted(net for net, other in matches.items() if not other)
    if unnamed:
        raise ExtractError(f"layout net {unnamed[0]} has no schematic name ({len(unnamed)} unnamed in all)")


def twins(layout, matches, schematic, kind):
    """Layout devices of KIND with no schematic device of equal W and L on the same nets, and the reverse.

    A two-terminal device's ends are taken in either order; m on a schematic line counts as that many
    devices.
    """
    def key(nodes, params):
        ends = frozenset(nodes[:2]) if not FET.match(kind) else (nodes[1], frozenset((nodes[0], nodes[2])))
        return ends, tuple(nodes[2:]) if not FET.match(kind) else (), round(params["w"], 4), round(params["l"], 4)

    layout_side = defaultdict(int)
    for device in layout.devices:
        if device["kind"] == kind:
            nodes = [matches.get(n) for n in device["nodes"]]
            if None in nodes:
                return [f"{device['name']} lies on a net with no schematic name"]
            layout_side[key(nodes, device["params"])] += 1
    schematic_side = defaultdict(int)
    for _, found_kind, nodes, params in schematic_elements(schematic):
        if found_kind == kind:
            schematic_side[key(nodes, params)] += int(round(params.get("m", 1.0)))
    missing = []
    for found, count in layout_side.items():
        if schematic_side.get(found, 0) != count:
            missing.append(f"{count} layout {kind} at W {found[2]:g} L {found[3]:g} against "
                           f"{schematic_side.get(found, 0)} in the schematic")
    for found, count in schematic_side.items():
        if found not in layout_side:
            missing.append(f"{count} schematic {kind} at W {found[2]:g} L {found[3]:g} with no layout twin")
    return missing


def explain_properties(cell, layout, schematic, folder, matches):
    """The device kind behind netgen's property errors, or an error naming what stays unexplained.

    netgen 1.5 reports that property errors were found but names no device. Each kind is taken out of
    both sides in turn; a kind whose removal clears the errors, and whose every device has a twin of
    equal W and L on the same nets, explains them.
    """
    kinds = sorted({d["kind"] for d in layout.devices}, key=lambda k: (bool(FET.match(k)), k))
    for kind in kinds:
        verdict, _ = compare(cell, layout, schematic, folder, tag=f"without_{kind}", leave_out=kind)
        if verdict["property_errors"]:
            continue
        missing = twins(layout, matches, schematic, kind)
        if missing:
            raise ExtractError(f"netgen's property errors lie in {kind}, and {missing[0]}")
        count = sum(1 for d in layout.devices if d["kind"] == kind)
        return {"kind": kind, "devices": count,
                "text": f"netgen reports property errors but names no device. With the {count} {kind} devices "
                        f"taken out of both sides the netlists match with no property errors, and each of those "
                        f"devices has a schematic twin of equal W and L on the same nets, so the errors come "
                        f"from netgen's merging of that kind and not from a difference in the devices."}
    raise ExtractError("netgen reports property errors that no single device kind explains")
