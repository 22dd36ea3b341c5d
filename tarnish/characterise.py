"""Delay, slew and pin capacitance tables of one pad at one corner, from its flat netlist."""

import argparse
import itertools
import json
import math
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import NamedTuple

import jinja2

from . import corners, envelope, kitlib, spice
from .netlist import NetlistError, subckt_ports

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

# transient accuracy: within 1% of a fixed 0.01 ns step on xres4v2; abstol as arc.sp explains
METHOD = "gear"
TRTOL = 1
RELTOL = 1e-4
ABSTOL = 1e-10
GMIN = 1e-15

# a pad's envelope may set its own reltol and device bypass, where its step-error run supports them
POLICY = {"reltol": RELTOL, "bypass": False}

# window and step policy, as multiples of the expected delay and transition
DELAY_MARGIN = 1.5
TAIL_TRANSITIONS = 5
STEPS_PER_WINDOW = 100
STEP_PER_TRANSITION = 0.1

# The largest step is sized on a window whose tail is LARGEST_STEP_TAIL transitions, whatever the
# tail that is run, and then scaled. With TAIL_TRANSITIONS at 20 and a scale of 1 it is a hundredth
# of the window run.
LARGEST_STEP_TAIL = 20
LARGEST_STEP_SCALE = 4

# refinement
REFINE_RELATIVE = 0.02
REFINE_FLOOR_S = 1.6e-12
REFINE_GROWTH = 2
GEOMETRIC_RATIO = 2

# an output is taken as switched when it starts and ends within this share of its swing
LEVEL_SHARE = 0.1

# A window cut short would measure a partial edge, so the output's last sample must be within
# this share of the swing from its end rail.
END_SHARE = 0.01

# the related pin's own slew must match the table's index to this share
INPUT_SLEW_SHARE = 0.01

MAX_SIDE_STATES = 64

# a deck split over several sessions loads the models and netlist once per part, so each part
# carries at least this many points (with the cut model file a gpiov2 load costs about half a point)
MIN_CHUNK = 6

# pin capacitance: the static current may carry at most this share of the edge's charge,
# and less than 1 aF per volt counts as no charge
STATIC_SHARE = 0.05
CHARGE_FLOOR_F = 1e-18
SHORT_OHMS = 1.0
OPEN_OHMS = 1e12


TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9, "1us": 1e-6}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}

DECKS = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "decks"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
DECKS.filters.update(node=spice.node, nodes=spice.nodes)


class CharacteriseError(RuntimeError):
    pass


# values and units

def finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise CharacteriseError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{name} is not finite: {value}")
    return value


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise CharacteriseError(f"{name} is not positive: {value}")
    return value


def check_table(table, value, label=""):
    """Delays may take any finite value; transitions must be positive."""
    name = f"{label} {table}".strip()
    if table.startswith("cell_"):
        return finite(name, value)
    return positive(name, value)


def time_scale(plan):
    unit = str(plan["header"]["attributes"].get("time_unit", "")).replace(" ", "").lower()
    if unit not in TIME_UNITS:
        raise CharacteriseError(f"time unit {unit!r} is not handled")
    return TIME_UNITS[unit]


def cap_scale(plan):
    try:
        size, unit = plan["header"]["capacitive_load_unit"]
        return float(size) * CAP_UNITS[str(unit).lower()]
    except (KeyError, TypeError, ValueError):
        raise CharacteriseError(f"capacitive load unit {plan['header'].get('capacitive_load_unit')!r} "
                                "is not handled") from None


def thresholds(plan):
    attributes = plan["header"]["attributes"]
    names = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
             "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
             "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"]
    missing = [name for name in names if name not in attributes]
    if missing:
        raise CharacteriseError(f"plan header lacks {', '.join(missing)}")
    found = {name: float(attributes[name]) / 100 for name in names}
    found["derate"] = positive("slew_derate_from_library", attributes.get("slew_derate_from_library", 1.0))
    for edge in ("rise", "fall"):
        if not 0 <= found[f"slew_lower_threshold_pct_{edge}"] < found[f"slew_upper_threshold_pct_{edge}"] <= 1:
            raise CharacteriseError(f"slew thresholds of the {edge} edge are out of order")
    return found


def ramp_time(slew, limits, edge):
    """Full 0-100% ramp of a straight edge whose table slew is SLEW. Liberty's table slew times
    slew_derate_from_library is the time between the slew thresholds."""
    span = limits[f"slew_upper_threshold_pct_{edge}"] - limits[f"slew_lower_threshold_pct_{edge}"]
    return positive("input slew", slew) * limits["derate"] / span


# grids

def bilinear(xs, ys, table, x, y):
    """Bilinear interpolation of TABLE[i][j] at (x, y), inside the grid only."""
    def bracket(axis, value):
        if not axis[0] <= value <= axis[-1]:
            raise CharacteriseError(f"{value} lies outside the grid {axis[0]} to {axis[-1]}")
        for i in range(len(axis) - 1):
            if value <= axis[i + 1]:
                return i, (value - axis[i]) / (axis[i + 1] - axis[i])
        return len(axis) - 2, 1.0

    if len(xs) < 2 or len(ys) < 2:
        raise CharacteriseError("a grid needs two points on each axis")
    i, u = bracket(xs, x)
    j, v = bracket(ys, y)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def misses(measured, predicted, floor):
    """How far interpolation misses a measured value, in units of the refinement bound."""
    return abs(measured - predicted) / max(REFINE_RELATIVE * abs(measured), floor)


def table_from(results, xs, ys, name):
    try:
        return [[results[(x, y)][name] for y in ys] for x in xs]
    except KeyError as missing:
        raise CharacteriseError(f"{name}: no result at {missing}") from None


def probe(low, high, origin=0.0):
    """Where interpolation across an interval is tested: the geometric midpoint of an interval whose
    ends differ by more than GEOMETRIC_RATIO, the middle of any other. Both are taken of the
    values less ORIGIN."""
    near, far = low - origin, high - origin
    if near > 0 and far > GEOMETRIC_RATIO * near:
        return origin + math.sqrt(near * far)
    return (low + high) / 2


class Refined(NamedTuple):
    index_1: list
    index_2: list
    results: dict
    added: list
    calls: int
    missed: list


def refine(index_1, index_2, simulate, floor, expect=None, tests=True, origins=(0.0, 0.0)):
    """Simulate the grid and refine it where bilinear interpolation misses a probe.

    SIMULATE takes [((slew, load), expected)] and returns {(slew, load): {table: value}}, one
    ngspice session per call. EXPECT(point, xs, ys, results) sizes a point from the grid measured
    so far. Each interval of an axis is probed on the first and last line of the other axis; one
    that misses gains its probe, and both halves are probed in their turn, until every interval
    passes or its axis holds REFINE_GROWTH times the kit's points. Without TESTS only the grid is
    simulated. MISSED lists the intervals that still miss, worst first, as dicts. ORIGINS holds the
    value of each axis that probe() measures from.
    """
    axes = [sorted(index_1), sorted(index_2)]
    limits = [REFINE_GROWTH * len(axis) for axis in axes]
    lines = [(axes[1][0], axes[1][-1]), (axes[0][0], axes[0][-1])]
    added = [[], []]
    done = [[], []]
    missed = []
    results, calls = {}, 0

    def at(axis, value, line):
        return (value, line) if axis == 0 else (line, value)

    def run(points):
        nonlocal calls
        todo = [p for p in dict.fromkeys(points) if p not in results]
        if not todo:
            return
        calls += 1
        batch = [(p, expect(p, done[0], done[1], results) if expect else None) for p in todo]
        found = simulate(batch)
        for p in todo:
            if p not in found:
                raise CharacteriseError(f"no result for the point {p}")
            results[p] = found[p]

    def middle_of(axis, low, high):
        return probe(low, high, origins[axis])

    def worst(axis, low, high):
        """The largest miss of any table on either line, in units of the bound, and where."""
        middle = middle_of(axis, low, high)
        share = (middle - low) / (high - low)
        found = (0.0, None)
        for line in lines[axis]:
            measured = results[at(axis, middle, line)]
            below, above = results[at(axis, low, line)], results[at(axis, high, line)]
            for name in sorted(measured):
                predicted = below[name] + share * (above[name] - below[name])
                size = misses(measured[name], predicted, floor)
                if size > found[0]:
                    found = (size, {"axis": f"index_{axis + 1}", "low": low, "high": high,
                                    "point": list(at(axis, middle, line)), "table": name,
                                    "measured": measured[name], "interpolated": predicted, "excess": size})
        return found

    intervals = [list(zip(axis, axis[1:])) for axis in axes] if tests else [[], []]
    while True:
        probes = [at(axis, middle_of(axis, low, high), line)
                  for axis in (0, 1) for low, high in intervals[axis] for line in lines[axis]]
        run([(x, y) for x in axes[0] for y in axes[1]] + probes)
        done = [list(axes[0]), list(axes[1])]
        if not probes:
            break

        split = [[], []]
        for axis in (0, 1):
            failed = [found for found in (worst(axis, low, high) for low, high in intervals[axis]) if found[0] > 1]
            failed.sort(key=lambda found: found[0], reverse=True)
            room = max(limits[axis] - len(axes[axis]), 0)
            split[axis] = [(found[1]["low"], found[1]["high"]) for found in failed[:room]]
            missed += [found[1] for found in failed[room:]]
        for axis in (0, 1):
            for low, high in split[axis]:
                middle = middle_of(axis, low, high)
                axes[axis].append(middle)
                added[axis].append(middle)
            axes[axis].sort()
        intervals = [[half for low, high in split[axis]
                      for half in ((low, middle_of(axis, low, high)), (middle_of(axis, low, high), high))]
                     for axis in (0, 1)]

    missed.sort(key=lambda found: found["excess"], reverse=True)
    return Refined(axes[0], axes[1], results, [sorted(a) for a in added], calls, missed)


# pins and states

def when_levels(when):
    """{pin: 0 or 1} from a when condition that is a conjunction of pins and negated pins."""
    if not when:
        return {}
    text = when.strip()
    while text.startswith("(") and text.endswith(")"):
        text = text[1:-1].strip()
    levels = {}
    for term in text.split("&"):
        term = term.strip()
        match = re.fullmatch(r"(!?)\s*([A-Za-z_][\w\[\]]*)", term)
        if not match:
            raise CharacteriseError(f"when {when!r}: term {term!r} is not a pin or a negated pin")
        pin, level = match.group(2), 0 if match.group(1) else 1
        if levels.get(pin, level) != level:
            raise CharacteriseError(f"when {when!r} asks {pin} for both levels")
        levels[pin] = level
    return levels


def pin_entry(plan, name):
    for pin in plan["pins"]:
        if pin["name"] == name:
            return pin
    raise CharacteriseError(f"the plan has no pin {name}")


def rails(plan, limits, name):
    """Low and high level of a signal pin."""
    pin = pin_entry(plan, name)
    supplies = limits.supplies()
    ground = pin.get("related_ground_pin")
    low = supplies.get(ground, 0.0) if ground else 0.0
    if pin["direction"] == "output":
        power = pin.get("related_power_pin")
        if power not in supplies:
            raise CharacteriseError(f"{name}: related power pin {power} has no supply in the envelope")
        return low, supplies[power]
    return low, limits.high(name)


def roles(ports, plan, limits, arc):
    """Held levels (volts), side pins and the pins left open, for one arc."""
    supplies, straps = limits.supplies(), limits.straps()
    open_pins, signals = set(limits.open_pins()), set(limits.signal_pins())
    when = when_levels(arc.get("when"))
    related, output = arc["related_pin"], arc["pin"]
    for pin in when:
        if pin not in ports:
            raise CharacteriseError(f"{arc['id']}: when names {pin}, which is not a port")
        if pin in (related, output):
            raise CharacteriseError(f"{arc['id']}: when names the arc's own pin {pin}")
        if pin in supplies:
            raise CharacteriseError(f"{arc['id']}: when names the supply {pin}")
        if pin in straps:
            strap = straps[pin]
            level = rails(plan, limits, pin)[when[pin]]
            if abs(strap - level) > 1e-9:
                raise CharacteriseError(f"{arc['id']}: when sets {pin} against its strap level")

    holds, sides, left = {}, [], []
    for port in ports:
        if port in (related, output):
            continue
        if port in supplies:
            holds[port] = supplies[port]
        elif port in straps:
            holds[port] = straps[port]
        elif port in when:
            holds[port] = rails(plan, limits, port)[when[port]]
        elif port in open_pins:
            left.append(port)
        elif port in signals:
            if pin_entry(plan, port)["direction"] == "output":
                left.append(port)
            else:
                sides.append(port)
        else:
            raise CharacteriseError(f"{arc['id']}: port {port} is neither supply, strap, open nor signal pin "
                                    "in the envelope")
    return holds, sides, left


def side_states(sides):
    if 2 ** len(sides) > MAX_SIDE_STATES:
        raise CharacteriseError(f"{len(sides)} side pins give more than {MAX_SIDE_STATES} states")
    return [dict(zip(sides, bits)) for bits in itertools.product((0, 1), repeat=len(sides))]


def legal_states(states, when, limits):
    """The side states that the envelope's legal expression allows with the arc's `when`."""
    fixed = {pin: int(volts > 0) for pin, volts in limits.straps().items()}
    fixed.update(when_levels(when))
    kept = [state for state in states if limits.allowed({**fixed, **state})]
    if not kept:
        raise CharacteriseError(f"no side state is legal with when {when!r}")
    return kept


def slowest(states, delays):
    """The state with the largest delay; the first one on a tie."""
    if not states or len(states) != len(delays):
        raise CharacteriseError("side-state search needs one delay per state")
    best = None
    for index, delay in enumerate(delays):
        delay = finite("side-state delay", delay)
        if best is None or delay > delays[best]:
            best = index
    return states[best]


# window and step

def window(delay, transition, ramp, tail=None, step_scale=None):
    """Ramp start, stop, largest step and print step (s) of one transient, from the expected
    delay and output transition of the point and the input ramp. TAIL and STEP_SCALE stand in for
    TAIL_TRANSITIONS and LARGEST_STEP_SCALE where a cost run plays an earlier policy back."""
    tail = TAIL_TRANSITIONS if tail is None else tail
    step_scale = LARGEST_STEP_SCALE if step_scale is None else step_scale
    delay = finite("expected delay", delay)
    transition = positive("expected transition", transition)
    ramp = positive("input ramp", ramp)
    start = transition
    crossing = start + ramp / 2 + DELAY_MARGIN * max(delay, 0.0)
    edge = max(start + ramp, crossing)
    largest = step_scale * (edge + LARGEST_STEP_TAIL * transition) / STEPS_PER_WINDOW
    return {"t0": start, "t1": start + ramp, "tstop": edge + tail * transition,
            "tmax": largest, "tstep": STEP_PER_TRANSITION * transition}


# decks

def number(value):
    return f"{value:.6g}"


def transient(arc, edge, slew, expected, setting, tag):
    """One transient of a point: the related pin's ramp, window and measurements."""
    sense = arc["timing_sense"]
    if sense not in ("positive_unate", "negative_unate"):
        raise CharacteriseError(f"{arc['id']}: timing sense {sense} is not handled")
    input_edge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
    low, high = setting["input_rails"]
    out_low, out_high = setting["output_rails"]
    limits = setting["thresholds"]
    scale = setting["time_scale"]
    delay_name, slew_name = EDGES[edge]
    ramp = ramp_time(slew, limits, input_edge) * scale
    span = window(expected[delay_name] * scale, expected[slew_name] * scale, ramp, **setting.get("window", {}))
    v0, v1 = (low, high) if input_edge == "rise" else (high, low)
    lower = limits[f"slew_lower_threshold_pct_{edge}"]
    upper = limits[f"slew_upper_threshold_pct_{edge}"]
    swing = out_high - out_low
    if edge == "rise":
        slew_from, slew_to = out_low + lower * swing, out_low + upper * swing
    else:
        slew_from, slew_to = out_low + upper * swing, out_low + lower * swing
    in_lower = low + limits[f"slew_lower_threshold_pct_{input_edge}"] * (high - low)
    in_upper = low + limits[f"slew_upper_threshold_pct_{input_edge}"] * (high - low)
    input_from, input_to = (in_lower, in_upper) if input_edge == "rise" else (in_upper, in_lower)
    return {
        "edge": edge, "v0": number(v0), "v1": number(v1),
        "t0": number(span["t0"]), "t1": number(span["t1"]), "tstop": number(span["tstop"]),
        "tmax": number(span["tmax"]), "tstep": number(span["tstep"]),
        "input_edge": input_edge, "output_edge": edge,
        "input_mid": number(low + limits[f"input_threshold_pct_{input_edge}"] * (high - low)),
        "output_mid": number(out_low + limits[f"output_threshold_pct_{edge}"] * swing),
        "slew_from": number(slew_from), "slew_to": number(slew_to),
        "input_from": number(input_from), "input_to": number(input_to),
        "delay": f"{tag}_{delay_name}", "transition": f"{tag}_{slew_name}", "input_slew": f"{tag}_{edge}_input",
        "start": f"{tag}_{edge}_start", "end": f"{tag}_{edge}_end",
    }


def point_entry(arc, name, slew, load, expected, setting, sides=None):
    farads = load * setting["cap_scale"] - setting.get("pad_farads", 0.0)
    positive(f"{name} load", farads)
    runs = [transient(arc, edge, slew, expected, setting, name) for edge in ("rise", "fall")]
    return {"name": name, "slew": number(slew), "load": number(load), "farads": number(farads),
            "sides": sides or [], "runs": runs}


def render_arc(setting, points, title):
    first = points[0]["farads"] if points else "1e-15"
    tolerances = setting.get("policy", POLICY)
    return DECKS.get_template("arc.sp").render(
        title=title, models=spice.cut_models(setting["cell"], setting["corner"]).strip(), netlist=setting["netlist"],
        temp=number(setting["temp"]), method=METHOD, trtol=TRTOL, reltol=number(tolerances["reltol"]),
        bypass=tolerances["bypass"], abstol=number(ABSTOL), gmin=number(GMIN), cell=setting["cell"],
        ports=setting["ports"],
        holds=[{"pin": p, "volts": number(v)} for p, v in setting["holds"].items()],
        sides=[{"pin": p, "volts": number(v)} for p, v in setting["side_volts"].items()],
        related=setting["related"], output=setting["output"], low=number(setting["input_rails"][0]),
        high=number(setting["input_rails"][1]), first_load=first, points=points, counts=setting.get("counts", False))


def read_point(log, name, setting, slew=None):
    """The four table values of one point from the log, checked, in library units."""
    found = spice.values(log)
    out_low, out_high = setting["output_rails"]
    swing = out_high - out_low
    values = {}
    for edge, (delay_name, slew_name) in EDGES.items():
        for key in (delay_name, slew_name, f"{edge}_input", f"{edge}_start", f"{edge}_end"):
            if len(found.get(f"{name}_{key}".lower(), [])) != 1:
                raise CharacteriseError(f"point {name}: {key} was not measured exactly once")
        start = finite(f"{name} {edge} start", found[f"{name}_{edge}_start".lower()][0])
        end = finite(f"{name} {edge} end", found[f"{name}_{edge}_end".lower()][0])
        begin, finish = (out_low, out_high) if edge == "rise" else (out_high, out_low)
        if abs(start - begin) > LEVEL_SHARE * swing or abs(end - finish) > LEVEL_SHARE * swing:
            raise CharacteriseError(f"point {name}: the output did not {edge} from rail to rail "
                                    f"({start:.3g} V to {end:.3g} V)")
        if abs(end - finish) > END_SHARE * swing:
            raise CharacteriseError(f"point {name}: the output did not settle at its rail after the {edge} "
                                    f"({end:.4g} V at the end of the window, rail {finish:.4g} V)")
        scale = setting["time_scale"]
        derate = setting["thresholds"]["derate"]
        if slew is not None:
            at_pin = found[f"{name}_{edge}_input".lower()][0] / derate / scale
            if not abs(at_pin - slew) <= INPUT_SLEW_SHARE * slew:
                raise CharacteriseError(f"point {name}: the {edge} run's input slew at the pin is {at_pin:.4g}, "
                                        f"not {slew:.4g}")
        values[delay_name] = check_table(delay_name, found[f"{name}_{delay_name}".lower()][0] / scale, name)
        values[slew_name] = check_table(slew_name, found[f"{name}_{slew_name}".lower()][0] / derate / scale, name)
    return values


def failing_point(log):
    current = None
    for line in log.splitlines():
        if line.startswith("point "):
            current = line.strip()
        elif spice.ERROR.match(line):
            return current
    return None


def even_runs(points, parts):
    """PARTS runs of the points in order, as even as the count allows."""
    size, extra = divmod(len(points), parts)
    found, start = [], 0
    for index in range(parts):
        end = start + size + (1 if index < extra else 0)
        found.append(points[start:end])
        start = end
    return found


def chunks(points, parts):
    """PARTS runs of at least MIN_CHUNK points each (fewer where there are fewer points), in order."""
    parts = max(1, min(int(parts), len(points) // MIN_CHUNK or 1))
    return [chunk for chunk in even_runs(points, parts) if chunk]


def run_decks(setting, points, folder, name, title, parts=1):
    """The points split over PARTS ngspice sessions side by side, each in its own run folder."""
    split = chunks(points, parts)
    if len(split) == 1:
        return run_deck(setting, points, folder, name, title)
    with ThreadPoolExecutor(max_workers=len(split)) as pool:
        found = pool.map(lambda item: run_deck(setting, item[1], Path(folder) / f"{name}_{item[0]}",
                                               name, f"{title}, part {item[0] + 1} of {len(split)}"),
                         enumerate(split))
        merged = {}
        for part in found:
            merged.update(part)
    return merged


def run_deck(setting, points, folder, name, title):
    deck = render_arc(setting, points, title)
    try:
        log = spice.run(deck, folder, name)
    except spice.SpiceError as error:
        path = Path(folder) / f"{name}.log"
        where = failing_point(path.read_text()) if path.is_file() else None
        raise CharacteriseError(f"{setting['arc_id']}: {error}" + (f" (at {where})" if where else "")) from None
    return {point["name"]: read_point(log, point["name"], setting, float(point["slew"])) for point in points}


# one arc

def expected_from_kit(arc, point):
    slew, load = point
    kit = arc.get("kit") or {}
    missing = [name for name in TABLES if name not in kit]
    if missing:
        raise CharacteriseError(f"{arc['id']}: the plan gives no kit {', '.join(missing)} to size windows from")
    return {name: bilinear(arc["index_1"], arc["index_2"], kit[name], slew, load) for name in TABLES}


def expected_for(arc, point, xs, ys, results):
    """Expected values of a point: bilinear on the grid measured so far, else the kit's table."""
    if len(xs) >= 2 and len(ys) >= 2:
        try:
            return {name: bilinear(xs, ys, table_from(results, xs, ys, name), *point) for name in TABLES}
        except CharacteriseError:
            pass
    return expected_from_kit(arc, point)


def policy(limits):
    """Transient tolerances of a pad: its envelope's [characterise] table over POLICY."""
    given = limits.data.get("characterise", {})
    unknown = sorted(set(given) - set(POLICY))
    if unknown:
        raise CharacteriseError(f"{limits.cell}: unknown characterise settings {unknown}")
    reltol = given.get("reltol", POLICY["reltol"])
    if isinstance(reltol, bool) or not isinstance(reltol, (int, float)) or not 0 < reltol <= 1e-2:
        raise CharacteriseError(f"{limits.cell}: reltol {reltol!r} is not a number above 0 and at most 0.01")
    bypass = given.get("bypass", POLICY["bypass"])
    if not isinstance(bypass, bool):
        raise CharacteriseError(f"{limits.cell}: bypass {bypass!r} is not true or false")
    return {"reltol": float(reltol), "bypass": bypass}


def arc_setting(job):
    plan, arc, corner = job["plan"], job["arc"], corners.corner(job["corner"])
    limits = envelope.load(job["cell"], corner)
    ports = subckt_ports(job["netlist"], job["cell"])
    for pin in (arc["related_pin"], arc["pin"]):
        if pin not in ports:
            raise CharacteriseError(f"{arc['id']}: {pin} is not a port of {job['cell']}")
    holds, sides, _ = roles(ports, plan, limits, arc)
    output = pin_entry(plan, arc["pin"])
    setting = {
        "arc_id": arc["id"], "cell": job["cell"], "corner": corner.name, "netlist": str(job["netlist"]),
        "process": corner.process,
        "temp": corner.temp, "ports": ports, "holds": holds, "sides": sides,
        "side_volts": {pin: rails(plan, limits, pin)[0] for pin in sides},
        "related": arc["related_pin"], "output": arc["pin"],
        "input_rails": rails(plan, limits, arc["related_pin"]), "output_rails": rails(plan, limits, arc["pin"]),
        "thresholds": thresholds(plan), "time_scale": time_scale(plan), "cap_scale": cap_scale(plan),
        "limits": limits, "plan": plan, "policy": policy(limits),
    }
    if output.get("is_pad"):
        # tables driven at PAD are indexed by the total net capacitance
        setting["pad_farads"] = positive("PAD capacitance", job["pad_capacitance"]) * setting["cap_scale"]
    setting["parts"] = max(1, int(job.get("parts", 1)))
    return setting


def pad_arc(arc, plan, own):
    """ARC with our index of a table driven at a pad: the kit's board loads plus OWN, our stated pad
    capacitance. The deck attaches the index less OWN, which is exactly the board load, and the kit's
    values of the arc, read on this index, are the kit's at the same board load."""
    if not pin_entry(plan, arc["pin"]).get("is_pad"):
        return arc
    try:
        index = kitlib.pad_index(arc["index_2"], kitlib.kit_pad_capacitance(plan, arc["pin"]),
                                 positive("PAD capacitance", own))
    except kitlib.PlanError as error:
        raise CharacteriseError(f"{arc['id']}: {error}") from None
    return {**arc, "index_2": index}


def side_search(arc, setting, folder):
    """Slowest state of the side pins at the grid's centre point."""
    states = legal_states(side_states(setting["sides"]), arc.get("when"), setting["limits"])
    if len(states) == 1:
        return states[0], None
    slew = arc["index_1"][len(arc["index_1"]) // 2]
    load = arc["index_2"][len(arc["index_2"]) // 2]
    expected = expected_from_kit(arc, (slew, load))
    points = []
    for index, state in enumerate(states):
        sides = [{"pin": pin, "volts": number(rails(setting["plan"], setting["limits"], pin)[level])}
                 for pin, level in state.items()]
        points.append(point_entry(arc, f"s{index}", slew, load, expected, setting, sides))
    found = run_decks(setting, points, folder, "side", f"{setting['cell']} {arc['id']} side-state search",
                      setting.get("parts", 1))
    delays = [max(found[f"s{k}"]["cell_rise"], found[f"s{k}"]["cell_fall"]) for k in range(len(states))]
    return slowest(states, delays), {"point": [slew, load], "delays": delays}


def apply_side_state(setting, state):
    for pin, level in state.items():
        setting["side_volts"][pin] = rails(setting["plan"], setting["limits"], pin)[level]


def characterise_arc(job):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    folder = Path(job["folder"])
    setting = arc_setting(job)
    arc = pad_arc(job["arc"], job["plan"], job.get("pad_capacitance"))

    state, search = side_search(arc, setting, folder)
    apply_side_state(setting, state)

    decks = itertools.chain(["grid"], (f"refine{number}" for number in itertools.count(1)))

    def simulate(batch):
        name = next(decks)
        points, names = [], {}
        for index, (point, expected) in enumerate(batch):
            label = f"p{index}"
            names[label] = point
            points.append(point_entry(arc, label, point[0], point[1], expected, setting))
        found = run_decks(setting, points, folder, name, f"{setting['cell']} {arc['id']} {name}",
                          setting.get("parts", 1))
        return {names[label]: values for label, values in found.items()}

    floor = REFINE_FLOOR_S / setting["time_scale"]
    # A load index driven at a pad is our PAD capacitance plus the kit's board loads, so its probes
    # are taken on the board loads, which every corner of the pad shares.
    origin = job["pad_capacitance"] if "pad_farads" in setting else 0.0
    index_1, index_2, results, added, _, missed = refine(
        arc["index_1"], arc["index_2"], simulate, floor,
        expect=lambda point, xs, ys, found: expected_for(arc, point, xs, ys, found), tests=job.get("refine", True),
        origins=(0.0, origin))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)
    fields = ("id", "pin", "related_pin", "timing_type", "timing_sense", "when", "sdf_cond")
    entry = {key: arc.get(key) for key in fields}
    entry.update({
        "side_state": state, "index_1": index_1, "index_2": index_2,
        "tables": {name: table_from(results, index_1, index_2, name) for name in arc["tables"]},
        "added": {"index_1": added[0], "index_2": added[1]},
        "missed": missed,
        "cpu_s": round(cpu, 1),
    })
    if search:
        entry["side_search"] = search
    return entry, round(time.time() - wall, 1)


# pin capacitance

def capacitance_pins(plan):
    """Pins whose capacitance is measured: inputs, pads and the analog pins the kit gives one."""
    chosen = []
    for pin in plan["pins"]:
        if pin["direction"] == "output" or not pin.get("has_capacitance"):
            continue
        if pin["direction"] == "input" or pin.get("is_pad") or pin.get("signal_voltage_type") == "analog":
            chosen.append(pin["name"])
    return chosen


def chosen_pins(plan, chosen=None):
    """The capacitance pins of the plan, or those of them in CHOSEN, in plan order."""
    names = capacitance_pins(plan)
    if chosen is None:
        return names
    unknown = [name for name in chosen if name not in names]
    if unknown or not chosen:
        raise CharacteriseError(f"no capacitance is measured on {unknown or 'an empty list'}")
    return [name for name in names if name in chosen]


def capacitance_rails(plan, limits, name):
    if name in limits.signal_pins():
        return rails(plan, limits, name)
    pin = pin_entry(plan, name)
    supplies = limits.supplies()
    power, ground = pin.get("related_power_pin"), pin.get("related_ground_pin")
    if power not in supplies:
        raise CharacteriseError(f"{name}: related power pin {power} has no supply in the envelope")
    return supplies.get(ground, 0.0), supplies[power]


def capacitance_state(plan, limits, ports):
    """Levels held during the capacitance runs: straps, the first built arc's when, other signal pins low."""
    built = built_arcs(plan)
    when = when_levels(built[0].get("when")) if built else {}
    supplies, straps, signals = limits.supplies(), limits.straps(), limits.signal_pins()
    levels = {}
    for port in ports:
        if port in supplies:
            continue
        if port in straps:
            levels[port] = straps[port]
        elif port in when:
            levels[port] = rails(plan, limits, port)[when[port]]
        elif port in signals and pin_entry(plan, port)["direction"] != "output":
            levels[port] = rails(plan, limits, port)[0]

    # a three-state pad is measured with its driver off, as Liberty states an inout's capacitance
    for pin in plan["pins"]:
        if pin.get("is_pad") and pin.get("three_state"):
            for name, level in when_levels(pin["three_state"]).items():
                if name not in levels:
                    raise CharacteriseError(f"{pin['name']}: three_state names {name}, which no source holds")
                levels[name] = rails(plan, limits, name)[level]
    return levels


def capacitance_ramp(plan, pin):
    """A slow edge: the pin's own largest transition, else the library default."""
    limit = pin.get("max_transition") or plan["header"]["attributes"].get("default_max_transition")
    if limit is None:
        raise CharacteriseError(f"{pin['name']}: no largest transition to ramp with")
    return positive(f"{pin['name']} max transition", limit)


def render_pincap(job, corner, ports, supplies, levels, measured):
    driven = dict(levels)
    for entry in measured:
        driven.setdefault(entry["pin"], float(entry["rest"]))
    return DECKS.get_template("pincap.sp").render(
        title=f"{job['cell']} {corner.name} pin capacitance", models=spice.cut_models(job["cell"], corner.name).strip(),
        netlist=str(job["netlist"]), temp=number(corner.temp), method=METHOD, trtol=TRTOL, reltol=RELTOL,
        cell=job["cell"], ports=ports,
        supplies=[{"pin": p, "volts": number(v)} for p, v in supplies.items() if p in ports],
        pins=[{"pin": p, "volts": number(v), "ohms": number(OPEN_OHMS if p not in levels else SHORT_OHMS)}
              for p, v in driven.items()],
        measured=measured, short=number(SHORT_OHMS), open=number(OPEN_OHMS))


def pin_capacitance(job):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    plan, corner = job["plan"], corners.corner(job["corner"])
    limits = envelope.load(job["cell"], corner)
    ports = subckt_ports(job["netlist"], job["cell"])
    levels = capacitance_state(plan, limits, ports)
    scale = time_scale(plan)
    limits_ = thresholds(plan)

    measured = []
    for name in chosen_pins(plan, job.get("pins")):
        if name not in ports:
            raise CharacteriseError(f"{name} is not a port of {job['cell']}")
        low, high = capacitance_rails(plan, limits, name)
        ramp = ramp_time(capacitance_ramp(plan, pin_entry(plan, name)), limits_, "rise") * scale
        t0 = ramp / 10
        runs = [{"tag": capacitance_tag(name, edge), "v0": number(v0), "v1": number(v1), "t0": number(t0),
                 "t1": number(t0 + ramp), "tstop": number(t0 + 2 * ramp), "span": number(2 * ramp),
                 "tmax": number(ramp / 50), "tstep": number(ramp / 500)}
                for edge, v0, v1 in (("rise", low, high), ("fall", high, low))]
        measured.append({"pin": name, "rest": levels.get(name, low), "open": name not in levels,
                         "runs": runs, "swing": high - low})
    for entry in measured:
        entry["rest"] = number(entry["rest"])

    deck = render_pincap(job, corner, ports, limits.supplies(), levels, measured)
    try:
        log = spice.run(deck, job["folder"], "pincap")
    except spice.SpiceError as error:
        raise CharacteriseError(f"pin capacitance: {error}") from None
    pins, left_out = read_capacitances(log, measured, plan, cap_scale(plan))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return pins, left_out, round((used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime), 1)


def capacitance_tag(pin, edge):
    return f"{spice.node(pin)}_{edge}".lower()


def charge(found, tag):
    """Charge through the pin's source over the edge, less what the static current carries,
    and that static charge."""
    keys = [f"{tag}_{key}" for key in ("charge", "static_start", "static_end", "span")]
    for key in keys:
        if len(found.get(key, [])) != 1:
            raise CharacteriseError(f"{tag}: {key} was not measured exactly once")
    total, first, last, span = (finite(key, found[key][0]) for key in keys)
    static = (first + last) / 2 * span
    return total - static, static


def read_capacitances(log, measured, plan, cap_unit):
    """Rise, fall and mean capacitance of each pin (library units). An analog pin whose charge is
    no capacitance is left out with the reason; any other pin stops the stage."""
    found = spice.values(log)
    pins, left_out = {}, {}
    for entry in measured:
        name, swing = entry["pin"], entry["swing"]
        positive(f"{name} swing", swing)
        figures, reason = {}, None
        for edge in ("rise", "fall"):
            moved, static = charge(found, capacitance_tag(name, edge))
            # the source's current reads negative while it charges the pin
            farads = -moved / swing if edge == "rise" else moved / swing
            if abs(moved) / swing <= CHARGE_FLOOR_F:
                reason = f"the {edge} edge moves no charge ({farads:.3g} F)"
            elif abs(static) > STATIC_SHARE * abs(moved):
                reason = (f"static current carries {abs(static / moved):.3g} times the {edge} charge, "
                          "so charge over swing is no capacitance")
            elif farads <= 0:
                reason = f"the {edge} edge gives {farads:.3g} F"
            if reason:
                break
            figures[f"{edge}_capacitance"] = farads / cap_unit
        if reason:
            if pin_entry(plan, name).get("signal_voltage_type") != "analog":
                raise CharacteriseError(f"{name}: {reason}")
            left_out[name] = reason
            continue
        rise, fall = figures["rise_capacitance"], figures["fall_capacitance"]
        pins[name] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}
    return pins, left_out


# corner

def built_arcs(plan):
    return [arc for arc in plan["arcs"] if arc.get("state") == "built"]


def characterise(cell, corner_name, workers, view_=None, refine=True):
    """Tables of CELL at one corner from the netlist of a view. Without REFINE the tables keep the
    kit's own grid."""
    corner = corners.corner(corner_name)
    view_ = corners.view(cell, view_)
    plan = kitlib.load(cell, corner.name)
    path = corners.netlist(corner.name, cell, view_)
    if not path.is_file():
        raise FileNotFoundError(f"no {view_} netlist for {cell} at {corner.name} ({path})")
    arcs = built_arcs(plan)
    if not arcs:
        raise CharacteriseError(f"the plan of {cell} at {corner.name} builds no arc")
    out = corners.tables(cell, corner.name, view_)
    out.unlink(missing_ok=True)
    runs = corners.runs("characterise") / view_ / corner.name
    label = f"characterise {cell} {corner.name} ({view_} view{'' if refine else ', kit grid'})"
    print(f"{label}: run folder {runs}", file=sys.stderr, flush=True)

    base = {"cell": cell, "corner": corner.name, "plan": plan, "netlist": str(path.resolve())}
    wall = time.time()
    entries, pins, left_out, cpu_pins = {}, {}, {}, 0.0
    with ProcessPoolExecutor(max_workers=max(int(workers), 1)) as pool:
        pad_driven = any(pin_entry(plan, arc["pin"]).get("is_pad") for arc in arcs)
        pad_capacitance = None
        if pad_driven:
            # tables driven at PAD wait for PAD's own capacitance; the other pins run beside the arcs
            pad = next(pin["name"] for pin in plan["pins"] if pin.get("is_pad"))
            others = [name for name in capacitance_pins(plan) if name != pad]
            pins, left_out, cpu_pins = pin_capacitance({**base, "folder": str(runs / "pincap_pad"), "pins": [pad]})
            pad_capacitance = pins[pad]["capacitance"]
            capacitance = (pool.submit(pin_capacitance, {**base, "folder": str(runs / "pincap"), "pins": others})
                           if others else None)
        else:
            capacitance = pool.submit(pin_capacitance, {**base, "folder": str(runs / "pincap")})
        # with fewer arcs than workers, each arc's decks are split over the spare workers
        parts = max(1, int(workers) // len(arcs))
        futures = {pool.submit(characterise_arc, {**base, "arc": arc, "folder": str(runs / arc["id"]),
                                                  "pad_capacitance": pad_capacitance, "parts": parts,
                                                  "refine": bool(refine)}): arc["id"]
                   for arc in arcs}
        done = 0
        try:
            for future in as_completed(futures):
                entry, seconds = future.result()
                entries[futures[future]] = entry
                done += 1
                print(f"  [{done}/{len(arcs)}] {entry['id']}: {entry['cpu_s']} CPU s, {seconds} s, "
                      f"added {len(entry['added']['index_1'])}+{len(entry['added']['index_2'])}, "
                      f"{len(entry['missed'])} intervals missed with the axis full", file=sys.stderr, flush=True)
        except BaseException:
            # a failed table stops the corner, so arcs not started yet are dropped
            for future in futures:
                future.cancel()
            raise
        if capacitance is not None:
            found, missed, cpu = capacitance.result()
            pins, left_out, cpu_pins = {**pins, **found}, {**left_out, **missed}, cpu_pins + cpu

    result = {
        "cell": cell, "corner": corner.name, "view": view_, "refined": bool(refine),
        "netlist": str(path.relative_to(corners.root())) if path.is_relative_to(corners.root()) else str(path),
        "plan": str(corners.plan(cell, corner.name).relative_to(corners.root())),
        "arcs": [entries[arc["id"]] for arc in arcs],
        "pins": pins, "pins_not_measured": left_out,
        "cpu_s": {"arcs": round(sum(e["cpu_s"] for e in entries.values()), 1), "pins": cpu_pins},
        "wall_s": round(time.time() - wall, 1),
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{label}: {out}, {result['cpu_s']['arcs'] + cpu_pins:.0f} CPU s, "
          f"{result['wall_s']:.0f} s", file=sys.stderr, flush=True)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.characterise",
                                     description="Characterise one pad at one corner from its flat netlist.")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--view", choices=corners.VIEWS, default=None, help="netlist view (default: the cell's own)")
    parser.add_argument("--kit-grid", action="store_true", help="the kit's own grid, without refinement")
    args = parser.parse_args(argv)
    try:
        characterise(args.cell, args.corner, args.workers, args.view, refine=not args.kit_grid)
    except (CharacteriseError, NetlistError, spice.SpiceError, FileNotFoundError, KeyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
