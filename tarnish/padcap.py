"""PAD's own capacitance with the driver off, measured three ways beside the figure the kit states."""

import argparse
import math
import os
import re
import resource
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import characterise, corners, cost, envelope, kit, kitlib, spice
from .netlist import (JUMPER, JUMPER_SQUARES, LAYOUT_PARAMS, NetlistError, number as spice_number, read_subckts,
                      split_params, subckt_ports)

# Small signal: the figure is read at the higher frequency and the lower one must agree with it. The
# two lie a decade apart because the sweep is one point a decade (ngspice's lin sweep of two points
# gives one).
FREQUENCIES = (1e5, 1e6)
FREQUENCY_SHARE = 0.01
BIAS_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)

# partial swing, as shares of the pin's swing
BAND = (0.2, 0.8)

# the operating point must hold PAD at its bias through the 1 ohm source resistor
BIAS_MATCH_V = 1e-3

# a figure within this share of the kit's counts as near it
NEAR_SHARE = 0.05

# the kit's libraries whose stated PAD capacitance is read
KIT_CORNERS = ("tt", "ff")

# Back-annotated layout capacitors are the lines Cl<n>. The kit's own capacitor devices are X lines.
LAYOUT_CAPACITOR = re.compile(r"^Cl\d+$")
RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$", re.IGNORECASE)

COUNTS = {1: "one", 2: "two", 3: "three", 4: "four"}

CLASSES = ("supply", "ground", "signal")
CLASS_TEXT = {"supply": "supplies", "ground": "ground", "signal": "other signals"}

# The flow's two views, and two between them: the extracted netlist with its devices' drain and
# source geometry removed, and the plain netlist with the layout capacitors on PAD's net added.
VIEWS = ("extracted", "wiring", "pad_wiring", "plain")
VIEW_TEXT = {"extracted": "extracted", "wiring": "extracted less ad/as/pd/ps",
             "pad_wiring": "plain plus PAD's wiring", "plain": "plain"}
GEOMETRY = re.compile(r"\s+(?:" + "|".join(LAYOUT_PARAMS) + r")\s*=\s*\S+", re.IGNORECASE)


class PadcapError(RuntimeError):
    pass


@dataclass
class Bench:
    cell: str
    netlist: str
    models: str
    temp: float
    ports: list
    supplies: dict
    held: dict
    pad: str
    low: float
    high: float
    ramp: float
    title: str = ""
    made_from: str = ""

    @property
    def swing(self):
        return self.high - self.low


number = characterise.number


def one(found, key):
    values = found.get(key.lower(), [])
    if len(values) != 1:
        raise PadcapError(f"{key} was printed {len(values)} times, not once")
    value = values[0]
    if not math.isfinite(value):
        raise PadcapError(f"{key} is not finite: {value}")
    return value


# inputs

def input_copy(source, folder):
    """A copy of SOURCE in FOLDER, so that every session of the run reads the same file."""
    source, folder = Path(source), Path(folder)
    if not source.is_file():
        raise PadcapError(f"{source} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / source.name
    shutil.copyfile(source, copy)
    return copy


def pad_pin(plan):
    pads = [pin["name"] for pin in plan["pins"] if pin.get("is_pad")]
    if len(pads) != 1:
        raise PadcapError(f"the plan has {len(pads)} pad pins, not one")
    return pads[0]


def bench(cell, corner_name, view, folder):
    """The testbench of CELL's pad pin in one netlist view, with the driver off as the capacitance
    stage holds it. Netlist and models are read from copies in FOLDER."""
    corner = corners.corner(corner_name)
    if view not in VIEWS:
        raise PadcapError(f"unknown view {view!r}; views are {', '.join(VIEWS)}")
    plan = kitlib.load(cell, corner.name)
    limits = envelope.load(cell, corner)

    pad = pad_pin(plan)
    netlist, made_from = view_netlist(cell, corner.name, view, pad, Path(folder) / "inputs")
    models_line = spice.cut_models(cell, corner.name).strip()
    models = input_copy(models_line.split(None, 1)[1], Path(folder) / "inputs")
    ports = subckt_ports(netlist, cell)
    if pad not in ports:
        raise PadcapError(f"{pad} is not a port of {cell}")
    levels = characterise.capacitance_state(plan, limits, ports)
    low, high = characterise.capacitance_rails(plan, limits, pad)
    entry = characterise.pin_entry(plan, pad)
    ramp = characterise.ramp_time(characterise.capacitance_ramp(plan, entry), characterise.thresholds(plan),
                                  "rise") * characterise.time_scale(plan)
    supplies = {pin: volts for pin, volts in limits.supplies().items() if pin in ports}
    return Bench(cell=cell, netlist=str(netlist.resolve()), models=f".include {models.resolve()}",
                 temp=corner.temp, ports=ports, supplies=supplies,
                 held={pin: volts for pin, volts in levels.items() if pin != pad},
                 pad=pad, low=low, high=high, ramp=ramp,
                 title=f"{cell} {corner.name} {view} {pad} capacitance", made_from=made_from)


def view_netlist(cell, corner_name, view, pad, folder):
    """The netlist of VIEW, copied into FOLDER and altered there where the view asks for it, and
    what it was made from."""
    source = "plain" if view in ("plain", "pad_wiring") else "extracted"
    path = corners.netlist(corner_name, cell, source)
    shown = path.relative_to(corners.root()) if path.is_relative_to(corners.root()) else path
    netlist = input_copy(path, folder)
    made_from = f"{shown}, the flow's {source} view"
    if view == "wiring":
        text, removed = without_geometry(netlist.read_text())
        if not removed:
            raise PadcapError(f"{netlist} has no device with ad, as, pd or ps")
        netlist.write_text(text)
        made_from = (f"the extracted view with its {removed} ad, as, pd and ps parameters removed, so that the "
                     "devices take the plain view's defaults")
    elif view == "pad_wiring":
        layout = input_copy(corners.netlist(corner_name, cell, "extracted"), folder / "extracted")
        text, added = with_pad_wiring(netlist.read_text(), layout.read_text(), cell, pad)
        netlist.write_text(text)
        made_from = f"the plain view with the {added} layout capacitors on PAD's net taken from the extracted view"
    return netlist, made_from


def without_geometry(text):
    """TEXT with ad, as, pd and ps taken off every device line, so that the devices take the defaults
    of the plain netlist, and the number of parameters removed."""
    lines, removed = [], 0
    for line in text.splitlines():
        if line[:1] in "XxMm":
            line, count = GEOMETRY.subn("", line)
            removed += count
        lines.append(line)
    return "\n".join(lines) + "\n", removed


def with_pad_wiring(text, layout, cell, pad):
    """The schematic TEXT of CELL with the layout capacitors of LAYOUT that touch PAD's net, and
    their number."""
    schematic = read_subckts(text).get(cell.lower())
    extracted = read_subckts(layout).get(cell.lower())
    if schematic is None or extracted is None:
        raise PadcapError(f"both netlists must define {cell}")
    known = set(schematic.ports)
    for line in schematic.lines:
        known.update(split_params(line.split()[1:])[0])
    group, _ = pad_nets(extracted.lines, pad)
    added = []
    for line in extracted.lines:
        words = line.split()
        if not LAYOUT_CAPACITOR.match(words[0]) or not set(words[1:3]) & group:
            continue
        unknown = [net for net in words[1:3] if net not in known]
        if unknown:
            raise PadcapError(f"{words[0]} ends on {unknown[0]}, which the schematic netlist lacks")
        added.append(line)
    if not added:
        raise PadcapError(f"the layout netlist has no capacitor on {pad}")

    lines = text.splitlines()
    opened = closed = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", cell.lower()]:
            opened = index
        elif opened is not None and words[:1] == [".ends"]:
            closed = index
            break
    if closed is None:
        raise PadcapError(f"the schematic netlist does not close {cell}")
    return "\n".join(lines[:closed] + added + lines[closed:]) + "\n", len(added)


# deck

def bias_points(bench):
    points = [{"tag": f"bias{index}", "share": share, "volts": bench.low + share * bench.swing, "ac": True}
              for index, share in enumerate(BIAS_SHARES)]
    points += [{"tag": "band_low", "share": BAND[0], "volts": bench.low + BAND[0] * bench.swing, "ac": False},
               {"tag": "band_high", "share": BAND[1], "volts": bench.low + BAND[1] * bench.swing, "ac": False}]
    return points


def edge_runs(bench):
    ramp, t0 = bench.ramp, bench.ramp / 10
    band_low, band_high = (bench.low + share * bench.swing for share in BAND)
    runs = []
    for edge, v0, v1 in (("rise", bench.low, bench.high), ("fall", bench.high, bench.low)):
        start, end = (band_low, band_high) if edge == "rise" else (band_high, band_low)
        runs.append({"edge": edge, "tag": characterise.capacitance_tag(bench.pad, edge), "sense": edge,
                     "v0": number(v0), "v1": number(v1), "t0": number(t0), "t1": number(t0 + ramp),
                     "tstop": number(t0 + 2 * ramp), "span": number(2 * ramp), "tmax": number(ramp / 50),
                     "tstep": number(ramp / 500), "band_from": number(start), "band_to": number(end)})
    return runs


def render(bench):
    if bench.swing <= 0:
        raise PadcapError(f"{bench.pad} swings from {bench.low} V to {bench.high} V")
    points = [dict(point, volts=number(point["volts"])) for point in bias_points(bench)]
    return characterise.DECKS.get_template("padcap.sp").render(
        title=bench.title or f"{bench.cell} {bench.pad} capacitance", models=bench.models, netlist=bench.netlist,
        temp=number(bench.temp), method=characterise.METHOD, trtol=characterise.TRTOL,
        reltol=characterise.RELTOL, cell=bench.cell, ports=bench.ports,
        supplies=[{"pin": pin, "volts": number(volts)} for pin, volts in bench.supplies.items()],
        held=[{"pin": pin, "volts": number(volts)} for pin, volts in bench.held.items()],
        pad=bench.pad, low=number(bench.low), short=number(characterise.SHORT_OHMS), points=points,
        low_frequency=number(FREQUENCIES[0]), high_frequency=number(FREQUENCIES[1]), runs=edge_runs(bench))


# log

def edge_farads(moved, static, volts, edge):
    """Capacitance of one edge from the charge through the pad's source. The source's current reads
    negative while it charges the pin."""
    farads = -moved / volts if edge == "rise" else moved / volts
    if abs(moved) / volts <= characterise.CHARGE_FLOOR_F:
        raise PadcapError(f"the {edge} edge moves no charge ({farads:.3g} F)")
    if abs(static) > characterise.STATIC_SHARE * abs(moved):
        raise PadcapError(f"static current carries {abs(static / moved):.3g} times the {edge} charge")
    if farads <= 0:
        raise PadcapError(f"the {edge} edge gives {farads:.3g} F")
    return farads


def small_signal(found, bench):
    rows = []
    for point in bias_points(bench):
        if not point["ac"]:
            continue
        tag = point["tag"]
        held = one(found, f"{tag}_volts")
        if abs(held - point["volts"]) > BIAS_MATCH_V:
            raise PadcapError(f"{tag}: {bench.pad} sits at {held:.6g} V, not {point['volts']:.6g} V")
        for key, asked in zip(("low_hz", "high_hz"), FREQUENCIES):
            given = one(found, f"{tag}_{key}")
            if abs(given - asked) > 1e-6 * asked:
                raise PadcapError(f"{tag}: the analysis ran at {given:.6g} Hz, not {asked:.6g} Hz")
        farads, check = one(found, f"{tag}_high"), one(found, f"{tag}_low")
        if farads <= 0 or check <= 0:
            raise PadcapError(f"{tag}: small-signal capacitance is not positive ({check:.4g} F, {farads:.4g} F)")
        if abs(check - farads) > FREQUENCY_SHARE * farads:
            raise PadcapError(f"{tag}: {check:.4g} F at {FREQUENCIES[0]:g} Hz and {farads:.4g} F at "
                              f"{FREQUENCIES[1]:g} Hz differ by more than {FREQUENCY_SHARE:.0%}")
        rows.append({"share": point["share"], "volts": point["volts"], "farads": farads, "check": check,
                     "current": one(found, f"{tag}_current")})
    return rows


def swing_figures(found, bench):
    """Full-swing and band capacitance of both edges and their means (F)."""
    currents = {"band_low": one(found, "band_low_current"), "band_high": one(found, "band_high_current")}
    band_volts = (BAND[1] - BAND[0]) * bench.swing
    full, band = {}, {}
    for run in edge_runs(bench):
        edge, tag = run["edge"], run["tag"]
        moved, static = characterise.charge(found, tag)
        full[edge] = edge_farads(moved, static, bench.swing, edge)

        start, end = one(found, f"{tag}_band_start"), one(found, f"{tag}_band_end")
        if end <= start:
            raise PadcapError(f"{tag}: the band ends at {end:.6g} s, before it starts at {start:.6g} s")
        first, last = ("band_low", "band_high") if edge == "rise" else ("band_high", "band_low")
        moved, static = characterise.charge({f"{tag}_band_charge": [one(found, f"{tag}_band_charge")],
                                             f"{tag}_band_static_start": [currents[first]],
                                             f"{tag}_band_static_end": [currents[last]],
                                             f"{tag}_band_span": [end - start]}, f"{tag}_band")
        band[edge] = edge_farads(moved, static, band_volts, edge)
    for edges in (full, band):
        edges["mean"] = (edges["rise"] + edges["fall"]) / 2
    return full, band


def read(log, bench):
    found = spice.values(log)
    full, band = swing_figures(found, bench)
    return {"small_signal": small_signal(found, bench), "full": full, "band": band}


def measure(bench, folder, name="padcap"):
    """One ngspice session: the figures, its CPU time, load and transient time points."""
    deck = render(bench)
    load = os.getloadavg()[0]
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = spice.run(deck, folder, name)
    except spice.SpiceError as error:
        raise PadcapError(f"{bench.title}: {error}") from None
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        counted = cost.counts(log)
    except cost.CostError as error:
        raise PadcapError(f"{bench.title}: {error}") from None
    result = read(log, bench)
    result.update(cpu_s=(used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime),
                  load=(load + os.getloadavg()[0]) / 2, **counted)
    return result


# layout wiring on the pad net

def pad_nets(lines, pad):
    """Nets joined to PAD by metal jumpers, and the nets one other resistor beyond them."""
    jumpers, resistors = [], []
    for line in lines:
        words = line.split()
        nodes, params = split_params(words[1:])
        if len(nodes) not in (3, 4) or not RESISTOR.match(nodes[-1]):
            continue
        ends = (nodes[0], nodes[1])
        if JUMPER.match(nodes[-1]):
            width, length = spice_number(params.get("w", "0")), spice_number(params.get("l", "0"))
            if width > 0 and length / width <= JUMPER_SQUARES:
                jumpers.append(ends)
                continue
        resistors.append(ends)

    group, grown = {pad}, True
    while grown:
        grown = False
        for first, second in jumpers:
            if (first in group) != (second in group):
                group |= {first, second}
                grown = True
    behind = {net for ends in resistors if set(ends) & group for net in ends} - group
    return group, behind


def wiring(text, cell, pad, supplies):
    """Layout capacitance on PAD's net (F), per net of the group and class of the other net. A
    capacitor with both ends on the group moves no charge and is kept apart, as is the wiring of
    the nets that PAD reaches through its resistors."""
    subckts = read_subckts(text)
    if cell.lower() not in subckts:
        raise PadcapError(f"the netlist defines no subcircuit {cell}")
    lines = subckts[cell.lower()].lines
    group, behind = pad_nets(lines, pad)
    nets = {net: dict.fromkeys(CLASSES, 0.0) for net in sorted(group, key=lambda net: (net != pad, net))}
    counts = dict.fromkeys(nets, 0)
    inside, beyond, found = 0.0, 0.0, 0
    for line in lines:
        words = line.split()
        if not LAYOUT_CAPACITOR.match(words[0]):
            continue
        if len(words) != 4:
            raise PadcapError(f"layout capacitor line {line!r} is not name, two nets and a value")
        try:
            farads = spice_number(words[3])
        except ValueError:
            raise PadcapError(f"layout capacitor {words[0]} has no value: {words[3]!r}") from None
        found += 1
        first, second = words[1], words[2]
        if first in group and second in group:
            inside += farads
        elif first in group or second in group:
            net, other = (first, second) if first in group else (second, first)
            if other in supplies:
                kind = "ground" if supplies[other] == 0 else "supply"
            else:
                kind = "signal"
            nets[net][kind] += farads
            counts[net] += 1
        elif (first in behind) != (second in behind):
            beyond += farads
    if not found:
        raise PadcapError(f"{cell} has no layout capacitor Cl<n>")
    total = sum(sum(row.values()) for row in nets.values())
    return {"nets": nets, "counts": counts, "inside": inside, "behind": sorted(behind), "beyond": beyond,
            "total": total, "capacitors": found}


# kit

def stated_capacitance(path, cell, pin):
    """The capacitance that a shipped Liberty file states on PIN, in farads."""
    library = parse_liberty(Path(path).read_text())
    units = [attribute.value for attribute in library.attributes if attribute.name == "capacitive_load_unit"]
    if len(units) != 1 or len(units[0]) != 2:
        raise PadcapError(f"{Path(path).name} states no single capacitive_load_unit")
    size, name = units[0]
    unit = characterise.cap_scale({"header": {"capacitive_load_unit": [kitlib.plain(size), str(kitlib.plain(name))]}})
    groups = [group for group in library.get_groups("cell") if kitlib.name_of(group) == cell]
    if len(groups) != 1:
        raise PadcapError(f"{Path(path).name} has {len(groups)} cells {cell}")
    pins = [group for group in groups[0].get_groups("pin") if kitlib.name_of(group) == pin]
    if len(pins) != 1:
        raise PadcapError(f"{Path(path).name}: {cell} has {len(pins)} pins {pin}")
    value = pins[0].get_attribute("capacitance")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise PadcapError(f"{Path(path).name}: {pin} states no positive capacitance ({value!r})")
    return float(value) * unit


# comparison

def nearest(candidates, target):
    """The (label, value) of CANDIDATES closest to TARGET; the first one on a tie."""
    best = None
    for label, value in candidates:
        if best is None or abs(value - target) < abs(best[1] - target):
            best = (label, value)
    if best is None:
        raise PadcapError("no figure to compare")
    return best


def figures(result):
    """Every figure of one view as (label, farads), in report order."""
    rows = [("full swing", result["full"]["mean"]), ("20-80% swing", result["band"]["mean"])]
    rows += [(f"small signal at {row['volts']:.4g} V", row["farads"]) for row in result["small_signal"]]
    return rows


# report

def pf(farads):
    return f"{farads * 1e12:.4f}"


def stated(farads):
    return f"{farads * 1e12:.7g}"


def share(value, reference):
    return f"{(value - reference) / reference:+.1%}"


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def held_text(bench):
    high = [pin for pin, volts in bench.held.items() if volts > 0]
    return (f"The pins held high are {listed(high)}, and every other held pin is low." if high
            else "Every held pin is low.")


def report_text(cell, corner_name, command, results, split, kit_values, commit):
    tt, ff = kit_values["tt"], kit_values["ff"]
    views = [view for view in VIEWS if view in results]
    first = results[views[0]]
    lines = [f"# PAD capacitance of {cell}", "",
             f"Made by `{command}` at commit {commit}.", ""]

    count = COUNTS.get(len(views), len(views))
    intro = (f"The kit's {kit.KIT_LIB[cell]['tt']} states {stated(tt)} pF on PAD, read from the file at run time. "
             f"PAD is measured here at {corner_name} with its output driver off, in the pin state that the "
             f"capacitance stage holds, on {count} netlists and by three methods, to find which of them gives the "
             f"kit's figure. {first['held_text']}")
    if "extracted" in results and "plain" in results:
        intro += (f" The capacitance stage's own method (full swing below) gives "
                  f"{pf(results['extracted']['full']['mean'])} pF on the extracted view and "
                  f"{pf(results['plain']['full']['mean'])} pF on the plain view.")
    lines += [
        intro + " Each netlist runs in one ngspice session with one thread.", "",
        "## Netlists", "",
        "| Netlist | Made from |",
        "| --- | --- |"]
    for view in views:
        lines.append(f"| {VIEW_TEXT[view]} | {results[view]['made_from']} |")
    lines.append("")

    swing = first["swing"]
    lines += [
        "## Methods", "",
        "| Method | Measurement |",
        "| --- | --- |",
        f"| Full swing | The capacitance stage's method: a {first['ramp'] * 1e9:.4g} ns ramp on PAD from rail to "
        f"rail ({swing:.3g} V) and back, charge through PAD's source less the static current, over the swing, "
        "mean of both edges |",
        f"| 20-80% swing | The same transients, with the charge taken only while PAD crosses {BAND[0]:.0%} to "
        f"{BAND[1]:.0%} of the swing, less the static current at the band's ends from operating points, over "
        f"{(BAND[1] - BAND[0]) * swing:.3g} V, mean of both edges |",
        f"| Small signal | `.ac` at a DC bias on PAD, C = Im(I)/(2 pi f V) with I the current into PAD, at "
        f"{FREQUENCIES[1] / 1e6:g} MHz. The {FREQUENCIES[0] / 1e3:g} kHz figure must agree within "
        f"{FREQUENCY_SHARE:.0%}, and it does at every bias in every netlist |",
        ""]

    lines += ["## Figures", "",
              "| Figure (pF) | " + " | ".join(VIEW_TEXT[view] for view in views) + " |",
              "| --- |" + " ---: |" * len(views)]
    for key, label in (("full", "full swing"), ("band", "20-80% swing")):
        for edge in ("rise", "fall", "mean"):
            lines.append(f"| {label}, {edge} | " + " | ".join(pf(results[v][key][edge]) for v in views) + " |")
    for index, row in enumerate(first["small_signal"]):
        lines.append(f"| small signal at {row['volts']:.4g} V | "
                     + " | ".join(pf(results[v]["small_signal"][index]["farads"]) for v in views) + " |")
    lines += ["", f"The kit's tt library states {stated(tt)} pF and its ff library {stated(ff)} pF "
              f"({share(ff, tt)}). Nothing was simulated at ff.", ""]

    if split:
        lines += layout_section(split)
    if all(view in results for view in ("extracted", "plain")) and split:
        lines += difference_section(results, split)
    lines += kit_section(results, views, tt, ff)
    lines += cost_section(results, views)
    return "\n".join(lines)


def layout_section(split):
    totals = {kind: sum(sums[kind] for sums in split["nets"].values()) for kind in CLASSES}
    lines = ["## Layout wiring on PAD", "",
             f"The extracted netlist holds {split['capacitors']} layout capacitors. The table sums those with one "
             f"end on PAD's net, which is PAD and {listed(n for n in split['nets'] if n != 'PAD')} (joined to it "
             "by metal jumpers), by the class of the other end.", "",
             "| Net | " + " | ".join(f"{CLASS_TEXT[kind]} (pF)" for kind in CLASSES) + " | total (pF) | capacitors |",
             "| --- |" + " ---: |" * (len(CLASSES) + 2)]
    for net, sums in split["nets"].items():
        lines.append(f"| {net} | " + " | ".join(pf(sums[kind]) for kind in CLASSES)
                     + f" | {pf(sum(sums.values()))} | {split['counts'][net]} |")
    lines.append("| both | " + " | ".join(pf(totals[kind]) for kind in CLASSES)
                 + f" | {pf(split['total'])} | {sum(split['counts'].values())} |")
    text = []
    bare = [net for net, count in split["counts"].items() if not count]
    if bare:
        text.append(f"{listed(bare)} carries no layout capacitor of its own in this netlist.")
    if split["inside"]:
        text.append(f"The {pf(split['inside'])} pF between the joined nets is left out, because both of its ends "
                    "move together.")
    text.append(f"PAD also reaches {len(split['behind'])} nets through its resistors, and their own wiring to the "
                f"rest of the pad adds {pf(split['beyond'])} pF that is not in the table.")
    return lines + ["", " ".join(text), ""]


def difference_section(results, split):
    extracted, plain = results["extracted"], results["plain"]
    lines = ["## What the layout adds", "",
             "The remainder is the extracted figure less the plain one, less the wiring on PAD's net from the "
             "table above. It is the estimate of what the layout's ad, as, pd and ps add to the junctions of "
             "PAD's devices."]
    measured = [view for view in ("wiring", "pad_wiring") if view in results]
    if measured:
        lines[-1] += (" The last columns measure the same shares directly: the extracted netlist less its "
                      "geometry gives the junction share, and the plain netlist with PAD's wiring gives the "
                      "wiring share.")
    header = "| Figure (pF) | extracted less plain | remainder |"
    rule = "| --- | ---: | ---: |"
    if "wiring" in results:
        header += " extracted less the netlist without geometry |"
        rule += " ---: |"
    if "pad_wiring" in results:
        header += " plain with PAD's wiring less plain |"
        rule += " ---: |"
    lines += ["", header, rule]
    for index, (label, ext) in enumerate(figures(extracted)):
        pln = figures(plain)[index][1]
        row = f"| {label} | {pf(ext - pln)} | {pf(ext - pln - split['total'])} |"
        if "wiring" in results:
            row += f" {pf(ext - figures(results['wiring'])[index][1])} |"
        if "pad_wiring" in results:
            row += f" {pf(figures(results['pad_wiring'])[index][1] - pln)} |"
        lines.append(row)
    lines.append("")
    if "wiring" in results:
        ext, geometry = extracted["full"]["mean"], extracted["full"]["mean"] - results["wiring"]["full"]["mean"]
        remainder = ext - plain["full"]["mean"] - split["total"]
        lines += [f"At full swing the remainder ({pf(remainder)} pF) is {remainder / geometry:.1f} times the "
                  f"junction share that is measured directly ({pf(geometry)} pF). The difference is wiring on "
                  "nets other than PAD's, such as the nets behind PAD's resistors, which loads PAD too, so the "
                  "remainder overstates the junction share.", ""]
    return lines


def kit_section(results, views, tt, ff):
    labelled = [(view, f"{VIEW_TEXT[view]}, {label}", value)
                for view in views for label, value in figures(results[view])]
    name, value = nearest([(name, value) for _, name, value in labelled], tt)
    best = next(view for view, label, _ in labelled if label == name)
    near = [(label, figure) for _, label, figure in labelled if abs(figure - tt) <= NEAR_SHARE * tt]

    lines = ["## Against the kit", "",
             "| Netlist | smallest (pF) | largest (pF) | nearest the kit (pF) | against the kit |",
             "| --- | ---: | ---: | ---: | ---: |"]
    for view in views:
        values = [figure for _, figure in figures(results[view])]
        label, closest = nearest(figures(results[view]), tt)
        lines.append(f"| {VIEW_TEXT[view]} | {pf(min(values))} | {pf(max(values))} | {pf(closest)} ({label}) | "
                     f"{share(closest, tt)} |")
    text = f"Of the {len(labelled)} figures, the nearest to the kit's {stated(tt)} pF is {name}, {pf(value)} pF."
    if near:
        text += (f" Within {NEAR_SHARE:.0%} of the kit lie "
                 + listed(f"{label} ({share(figure, tt)})" for label, figure in near) + ".")
    else:
        text += f" None lies within {NEAR_SHARE:.0%} of the kit."
    lines += ["", text, ""]
    return lines + support_section(results, views, tt, ff, best, name, value)


def support_section(results, views, tt, ff, best, name, value):
    spans = {view: [figure for _, figure in figures(results[view])] for view in views}
    widest = max((max(values) - min(values)) / min(values) for values in spans.values())
    steps = [abs(results[above]["full"]["mean"] - results[below]["full"]["mean"])
             for above, below in zip(views, views[1:])]
    inside = [view for view in views if min(spans[view]) <= tt <= max(spans[view])]

    text = f"Within one netlist the methods and biases spread by at most {widest:.0%} of its smallest figure"
    if steps:
        text += (f", while the full-swing figure moves by {pf(min(steps))} to {pf(max(steps))} pF from one netlist "
                 "to the next")
    text += ". "
    if inside:
        text += f"The kit's figure lies within the spread of {listed(VIEW_TEXT[view] for view in inside)}. "
    else:
        text += ("The kit's figure lies outside the spread of every netlist, so no choice of method or bias "
                 "explains it. ")
    for view in ("extracted", "plain"):
        if view in spans:
            text += (f"The {view} view gives {pf(min(spans[view]))} to {pf(max(spans[view]))} pF "
                     f"({share(min(spans[view]), tt)} to {share(max(spans[view]), tt)}). ")
    lines = ["## What the figures support", "", text.strip(), ""]

    if best == "pad_wiring":
        result = results[best]
        lines += ["The figures fit best a kit netlist that carries the layout capacitance on PAD's own net but "
                  "neither the wiring of the rest of the pad nor the layout's drain and source geometry. In that "
                  f"netlist the {name.split(', ', 1)[1]} lies {share(value, tt)} from the kit's figure, the full "
                  f"swing {share(result['full']['mean'], tt)} and the 20-80% swing "
                  f"{share(result['band']['mean'], tt)}. "
                  "This is not proof, because the kit's netlist and measurement setup are not known to the project.",
                  ""]
    else:
        lines += [f"The nearest netlist is {VIEW_TEXT[best]}, and the figures do not single out how the kit's "
                  "figure was made.", ""]
    direction = "below" if ff < tt else "above"
    lines += [f"The kit's ff figure lies {abs(ff - tt) / tt:.1%} {direction} its tt figure. The ff corner was not "
              "simulated, because the plan stage stops at the ccsn_first_stage groups of the kit's ff library of "
              "gpiov2, so no ff plan gives the pin state. Also not tried: the aged corners, PAD with the driver "
              "on, pin states other than the capacitance stage's, biases outside the rails, and frequencies above "
              f"{FREQUENCIES[1] / 1e6:g} MHz.", ""]
    return lines


def cost_section(results, views):
    lines = ["## Cost", "",
             "| Netlist | transient time points | transient iterations | ngspice CPU (s) | CPU against plain "
             "| machine load (1 min) |",
             "| --- | ---: | ---: | ---: | ---: | ---: |"]
    base = results.get("plain", results[views[-1]])["cpu_s"]
    for view in views:
        result = results[view]
        lines.append(f"| {VIEW_TEXT[view]} | {result['timepoints']} | {result['iterations']} | "
                     f"{result['cpu_s']:.1f} | {result['cpu_s'] / base:.1f} | {result['load']:.1f} |")
    points = [results[view]["timepoints"] for view in views]
    lines += ["", f"The time points cover both edges and lie between {min(points)} and {max(points)} in every "
              "netlist, so the CPU ratio comes from the cost of each point, which the layout capacitors raise. "
              "Every session also runs seven operating "
              "points and five small-signal sweeps of two frequencies. The sessions ran two at a time on a "
              "machine shared with the rest of the flow, and the load column gives the 1-minute load average "
              "beside each session's CPU seconds.", ""]
    return lines


# command

def measure_view(cell, corner_name, view, folder):
    item = bench(cell, corner_name, view, folder)
    result = measure(item, folder)
    result.update(ramp=item.ramp, swing=item.swing, held_text=held_text(item), made_from=item.made_from,
                  supplies=item.supplies, pad=item.pad)
    return result


def run(cell, corner_name, views, workers, out=print):
    folder = corners.runs("padcap")
    corner = corners.corner(corner_name)
    # one process per session, so that each session's CPU time is its own child's
    with ProcessPoolExecutor(max_workers=max(1, min(int(workers), 2))) as pool:
        futures = {view: pool.submit(measure_view, cell, corner.name, view, folder / view) for view in views}
        results = {view: future.result() for view, future in futures.items()}

    split = None
    if "extracted" in results:
        text = (folder / "extracted" / "inputs" / f"{cell}.sp").read_text()
        split = wiring(text, cell, results["extracted"]["pad"], results["extracted"]["supplies"])
    pad = results[views[0]]["pad"]
    kit_values = {name: stated_capacitance(kit.kit_lib(cell, name), cell, pad) for name in KIT_CORNERS}

    for view, result in results.items():
        out(f"{view}: full swing {pf(result['full']['mean'])} pF, 20-80% {pf(result['band']['mean'])} pF, "
            "small signal " + ", ".join(pf(row["farads"]) for row in result["small_signal"]) + " pF, "
            f"{result['timepoints']} time points, {result['cpu_s']:.1f} CPU s at load {result['load']:.1f}")
    if split:
        out(f"layout wiring on PAD's net {pf(split['total'])} pF, behind its resistors {pf(split['beyond'])} pF")
    out(f"kit: tt {pf(kit_values['tt'])} pF, ff {pf(kit_values['ff'])} pF")
    return results, split, kit_values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.padcap",
                                     description="PAD capacitance of a pad by several methods, beside the kit's.")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--views", nargs="+", choices=VIEWS, default=list(VIEWS))
    parser.add_argument("--workers", type=int, default=2, help="ngspice sessions side by side (at most 2)")
    parser.add_argument("--report", help="Markdown report to write")
    args = parser.parse_args(argv)
    try:
        results, split, kit_values = run(args.cell, args.corner, args.views, args.workers)
        if args.report:
            from .report import commit
            command = "python3 -m tarnish.padcap " + " ".join(argv if argv is not None else sys.argv[1:])
            Path(args.report).write_text(report_text(args.cell, args.corner, command, results, split, kit_values,
                                                     commit()))
            print(f"padcap: {args.report}")
    except (PadcapError, characterise.CharacteriseError, NetlistError, spice.SpiceError, kitlib.PlanError,
            OSError, KeyError, ValueError) as error:
        print(f"padcap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
