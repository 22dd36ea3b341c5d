"""Own check of what signoff does not simulate, by decks apart from the characteriser's."""

import argparse
import itertools
import json
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from . import corners, envelope, kitlib, spice
from .netlist import NetlistError, subckt_ports

DECKS = Path(__file__).parent / "decks"
BOUND = 0.05
# tables driven at PAD pass within BOUND or this many seconds, whichever is looser
TIME_FLOOR_S = 2e-12

# how far from each rail the constant-current ramp is timed, as a share of the swing
END_SHARE = 0.005
# the current is set so the stated capacitance swings in this time
RAMP_S = 10e-9

# signoff's notes that name something it did not simulate
NOT_SIMULATED = re.compile(r"not simulated", re.IGNORECASE)

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9, "10ns": 1e-8, "100ns": 1e-7, "1us": 1e-6}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")
AXES = ("input_net_transition", "total_output_net_capacitance")
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

# Off-grid points, at a share of the interval in slew and in load: one in the first interval of
# both axes, where signoff's PAD items read the pad's own capacitance twice, one in the middle and
# one in the last. The shares differ between the axes, so a table read transposed gives another
# value, and none is 0.5, where the characteriser refines.
POINTS = (("first", 0.4, 0.2), ("inner", 0.3, 0.7), ("last", 0.6, 0.35))

# points of our own choosing, each at a slew and a board load in the library's units
CASES = "tests/cases/directcheck_points.toml"
CASE_KEYS = {"name", "cell", "arc", "corners", "slew", "board"}

# window of one run, in multiples of the library's own delay plus transition at the point, and
# the largest step as a share of it
WINDOW_SPAN = 4
STEPS_PER_WINDOW = 400
# the slew measured at the related pin must match the index to this share
INPUT_SLEW_SHARE = 0.01
# the output must start and end within this share of its swing from the rails
LEVEL_SHARE = 0.02


class DirectError(RuntimeError):
    pass


def render(name, **context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined)
    environment.filters.update(node=spice.node, nodes=spice.nodes)
    return environment.get_template(name).render(**context)


def name(group):
    return str(getattr(group.args[0], "value", group.args[0])).strip('"')


def library_pin(path, cell, pin):
    library = parse_liberty(Path(path).read_text())
    for group in library.get_groups("cell"):
        if name(group) != cell:
            continue
        for entry in group.get_groups("pin"):
            if name(entry) == pin:
                return entry
    raise DirectError(f"{path}: no pin {pin} in {cell}")


def stated_capacitance(path, cell, pin):
    entry = library_pin(path, cell, pin)
    found = {}
    for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
        if entry[key] is None:
            raise DirectError(f"{path}: {pin} states no {key}")
        found[key] = float(entry[key])
    return found


def literals(expression):
    """{pin: 0 or 1} of a `when` that is a conjunction of pins and negated pins."""
    levels = {}
    body = (expression or "").strip()
    if not body:
        return levels
    if re.search(r"[|^+]", body):
        raise DirectError(f"{expression!r} is not a conjunction of pins")
    for term in re.split(r"[&*]", body.replace("(", " ").replace(")", " ")):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][\w\[\]]*)\s*", term)
        if not match:
            raise DirectError(f"{expression!r}: term {term.strip()!r} is not a pin or a negated pin")
        level = 0 if match.group(1) else 1
        if levels.setdefault(match.group(2), level) != level:
            raise DirectError(f"{expression!r} asks {match.group(2)} for both levels")
    return levels


def making_true(expression):
    """The first state of the pins of EXPRESSION, counting up from all low, that makes it true."""
    pins = list(dict.fromkeys(re.findall(r"[A-Za-z_][\w\[\]]*", expression)))
    for bits in itertools.product((0, 1), repeat=len(pins)):
        state = dict(zip(pins, bits))
        if envelope.evaluate(expression, state):
            return state
    raise DirectError(f"no state of {', '.join(pins)} makes {expression!r} true")


def held_levels(plan, env):
    """Straps, the first built arc's `when`, every other signal input low, and every three-state
    pad's driver off: the state of the pin runs."""
    built = [arc for arc in plan["arcs"] if arc.get("state") == "built"]
    when = {}
    if built and built[0].get("when"):
        for term in re.findall(r"!?\s*[A-Za-z_][\w\[\]]*", built[0]["when"]):
            name = term.lstrip("!").strip()
            when[name] = 0 if term.startswith("!") else 1
    levels = dict(env.straps())
    inputs = {p["name"] for p in plan["pins"] if p["direction"] == "input"}
    for pin in env.signal_pins():
        if pin in levels or pin not in inputs:
            continue
        levels[pin] = env.high(pin) * when.get(pin, 0)

    # Liberty states an inout's capacitance with its driver off
    for pad in plan["pins"]:
        if not (pad.get("is_pad") and pad.get("three_state")):
            continue
        for pin, level in making_true(pad["three_state"]).items():
            if pin not in inputs:
                raise DirectError(f"{pad['name']}: three_state names {pin}, which is no input of the plan")
            volts = env.high(pin) * level
            if pin in env.straps() and abs(env.straps()[pin] - volts) > 1e-9:
                raise DirectError(f"{pad['name']}: three_state {pad['three_state']!r} needs {pin} against its strap")
            levels[pin] = volts
    return levels


def stated_pins(path, cell):
    """Pins to which the library gives a capacitance."""
    library = parse_liberty(Path(path).read_text())
    found = []
    for group in library.get_groups("cell"):
        if name(group) == cell:
            found = [name(entry) for entry in group.get_groups("pin")
                     if entry["capacitance"] is not None]
    if not found:
        raise DirectError(f"{path}: {cell} states no pin capacitance")
    return found


def pin_capacitance(cell, corner_name, library=None, pin="PAD"):
    """Rise and fall capacitance of a pin from the time a constant current takes to swing it."""
    corner = corners.corner(corner_name)
    env = envelope.load(cell, corner)
    plan = kitlib.load(cell, corner_name)
    netlist = corners.netlist(corner.name, cell)
    library = Path(library or corners.library(cell, corner.name))
    for path in (netlist, library):
        if not path.is_file():
            raise DirectError(f"{path} is missing")
    stated = stated_capacitance(library, cell, pin)
    cap_unit = 1e-12 if plan["header"]["capacitive_load_unit"][1].lower() == "pf" else 1e-15
    cap_unit *= float(plan["header"]["capacitive_load_unit"][0])

    ports = subckt_ports(netlist, cell)
    fixed = {**env.supplies(), **held_levels(plan, env)}
    fixed = {p: v for p, v in fixed.items() if p in ports and p != pin}
    if pin in env.data["levels"]:
        high = env.high(pin)
    else:
        entry = next((p for p in plan["pins"] if p["name"] == pin), None)
        if entry is None or entry.get("related_power_pin") not in env.supplies():
            raise DirectError(f"{pin}: no level in the envelope and no related power pin with a supply")
        high = env.supplies()[entry["related_power_pin"]]
    push = stated["capacitance"] * cap_unit * high / RAMP_S
    measured = {}
    for edge in ("rise", "fall"):
        deck = current_deck(cell, corner, netlist, ports, fixed, pin, high, push, edge)
        folder = corners.runs("directcheck") / cell / f"{corner.name}_{spice.node(pin)}_{edge}"
        log = spice.run(deck, folder, "pincap")
        measured[f"{edge}_capacitance"] = swing_capacitance(log, pin, edge, push, high) / cap_unit
    rows = []
    for key in ("rise_capacitance", "fall_capacitance"):
        rows.append(judge(f"{pin} {key}", stated[key], measured[key]))
    return rows


def current_deck(cell, corner, netlist, ports, fixed, pin, high, push, edge):
    """Deck that starts PIN at one rail and times a constant current PUSH (A) swinging it to the other."""
    start, current = (0.0, push) if edge == "rise" else (high, -push)
    near_low, near_high = END_SHARE * high, (1 - END_SHARE) * high
    first, last = (near_low, near_high) if edge == "rise" else (near_high, near_low)
    return render("pincap_current.sp", cell=cell, pin=pin, corner=corner.name,
                  models=spice.models_header(corner.process), netlist=Path(netlist).resolve(), temp=corner.temp,
                  fixed=fixed, ports=ports, start=start, t0=RAMP_S / 10, t1=RAMP_S / 10 + RAMP_S / 1000,
                  current=current, step=RAMP_S / 2000, stop=3 * RAMP_S, low=first, high=last, sense=edge)


def swing_capacitance(log, pin, edge, push, high):
    """Capacitance (F) from the span that a current deck printed."""
    found = spice.values(log).get("span")
    if not found:
        raise DirectError(f"{pin} {edge}: no span measured")
    farads = push * spice.finite("span", found[-1]) / ((1 - 2 * END_SHARE) * high)
    if farads <= 0:
        raise DirectError(f"{pin} {edge}: capacitance {farads} F is not positive")
    return farads


def judge(name, stated, measured, bound=BOUND):
    if measured == 0:
        raise DirectError(f"{name}: second method gave zero")
    error = (stated - measured) / measured
    return {"figure": name, "library": stated, "second": measured, "error": error, "passed": abs(error) <= bound}


# tables driven at PAD

def text(value):
    return str(getattr(value, "value", value)).strip('"')


def compact(when):
    return re.sub(r"\s+", "", when or "").replace("*", "&")


def library_cell(library, cell):
    found = [group for group in library.get_groups("cell") if name(group) == cell]
    if len(found) != 1:
        raise DirectError(f"the library holds {len(found)} cells named {cell}")
    return found[0]


def library_units(library):
    """Seconds per time unit, farads per capacitance unit, and the thresholds as shares."""
    if library["time_unit"] is None or library["capacitive_load_unit"] is None:
        raise DirectError("the library states no time or capacitive load unit")
    time_unit = text(library["time_unit"]).replace(" ", "").lower()
    if time_unit not in TIME_UNITS:
        raise DirectError(f"time unit {time_unit!r} is not handled")
    try:
        size, unit = library["capacitive_load_unit"]
        cap_unit = float(size) * CAP_UNITS[text(unit).lower()]
    except (TypeError, ValueError, KeyError):
        raise DirectError(f"capacitive load unit {library['capacitive_load_unit']!r} is not handled") from None
    limits = {}
    for key in THRESHOLDS:
        if library[key] is None:
            raise DirectError(f"the library states no {key}")
        limits[key] = float(library[key]) / 100
    derate = library["slew_derate_from_library"]
    limits["derate"] = 1.0 if derate is None else float(derate)
    if not limits["derate"] > 0:
        raise DirectError(f"slew derate {limits['derate']} is not positive")
    for edge in ("rise", "fall"):
        if not 0 <= limits[f"slew_lower_threshold_pct_{edge}"] < limits[f"slew_upper_threshold_pct_{edge}"] <= 1:
            raise DirectError(f"slew thresholds of the {edge} edge are out of order")
    return TIME_UNITS[time_unit], cap_unit, limits


def find_timing(library, cell, arc):
    """The library's timing group of a plan arc, or None."""
    pins = [entry for entry in library_cell(library, cell).get_groups("pin") if name(entry) == arc["pin"]]
    if not pins:
        return None
    found = []
    for timing in pins[0].get_groups("timing"):
        kind = text(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
        when = text(timing["when"]) if timing["when"] is not None else ""
        if (text(timing["related_pin"]) == arc["related_pin"] and kind == arc["timing_type"]
                and compact(when) == compact(arc.get("when"))):
            found.append(timing)
    if len(found) > 1:
        raise DirectError(f"{arc['id']}: the library states {len(found)} timing groups for it")
    return found[0] if found else None


def axis(group, key, where):
    try:
        values = [float(value) for value in group.get_array(key).ravel()]
    except Exception as error:
        raise DirectError(f"{where}: no {key} ({error})") from None
    if len(values) < 2 or any(not math.isfinite(v) for v in values) or any(b <= a for a, b in zip(values, values[1:])):
        raise DirectError(f"{where}: {key} is not a rising list of two or more numbers")
    return values


def library_arc(library, cell, arc):
    """The tables of a plan arc as the library states them: {table: (index_1, index_2, values)}."""
    timing = find_timing(library, cell, arc)
    if timing is None:
        raise DirectError(f"the library states no {arc['related_pin']} to {arc['pin']} {arc['timing_type']} "
                          f"arc when {arc.get('when')!r} ({arc['id']})")
    sense = text(timing["timing_sense"]) if timing["timing_sense"] is not None else None
    if sense != arc["timing_sense"]:
        raise DirectError(f"{arc['id']}: the library states timing sense {sense}, the plan {arc['timing_sense']}")
    templates = {name(group): group for group in library.get_groups("lu_table_template")}
    tables = {}
    for table in arc["tables"]:
        groups = timing.get_groups(table)
        where = f"{arc['id']} {table}"
        if len(groups) != 1:
            raise DirectError(f"{arc['id']}: the library states {len(groups)} {table} tables")
        group = groups[0]
        template = templates.get(name(group))
        if template is None:
            raise DirectError(f"{where}: no template {name(group)}")
        axes = (text(template["variable_1"]), text(template["variable_2"]))
        if axes != AXES:
            raise DirectError(f"{where}: axes {axes}, not {AXES}")
        index_1, index_2 = axis(group, "index_1", where), axis(group, "index_2", where)
        try:
            values = group.get_array("values")
        except Exception as error:
            raise DirectError(f"{where}: no values ({error})") from None
        if values.shape != (len(index_1), len(index_2)) or not all(map(math.isfinite, values.ravel())):
            raise DirectError(f"{where}: values of shape {values.shape} on a {len(index_1)}x{len(index_2)} grid")
        tables[table] = (index_1, index_2, values.tolist())
    return tables


def bilinear(index_1, index_2, values, x, y):
    """values[i][j] at (x, y), along straight lines between the neighbouring points; inside the grid only."""
    def interval(axis_, value):
        for k in range(len(axis_) - 1):
            if axis_[k] <= value <= axis_[k + 1]:
                return k, (value - axis_[k]) / (axis_[k + 1] - axis_[k])
        raise DirectError(f"{value} lies outside {axis_[0]} to {axis_[-1]}")

    i, u = interval(index_1, x)
    j, v = interval(index_2, y)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def off_grid(index_1, index_2):
    """(label, slew, load) of the points checked, off the grid in both axes."""
    points = []
    for label, *shares in POINTS:
        at = []
        for grid, share in zip((index_1, index_2), shares):
            k = {"first": 0, "last": len(grid) - 2}.get(label, (len(grid) - 2) // 2)
            at.append(grid[k] + share * (grid[k + 1] - grid[k]))
        points.append((label, *at))
    return points


def case_points(cell, corner_name, path=None):
    """{arc id: [(name, slew, board load)]} of the case points for CELL at CORNER_NAME."""
    path = Path(path) if path else corners.root() / CASES
    if not path.is_file():
        raise DirectError(f"{path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("point")
    except tomllib.TOMLDecodeError as error:
        raise DirectError(f"{path}: {error}") from None
    if not isinstance(entries, list):
        raise DirectError(f"{path} holds no [[point]] list")
    found, names = {}, set()
    for number, entry in enumerate(entries, 1):
        where = f"{path} point {number}"
        if set(entry) != CASE_KEYS:
            raise DirectError(f"{where}: keys {sorted(entry)}, not {sorted(CASE_KEYS)}")
        if entry["name"] in names or not re.fullmatch(r"[A-Za-z]\w*", str(entry["name"])):
            raise DirectError(f"{where}: name {entry['name']!r} is not a plain word used once")
        names.add(entry["name"])
        slew, board = entry["slew"], entry["board"]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in (slew, board)):
            raise DirectError(f"{where}: slew {slew!r} and board {board!r} must be positive numbers")
        if not isinstance(entry["corners"], list) or not entry["corners"]:
            raise DirectError(f"{where}: corners must be a list of corner names")
        if entry["cell"] == cell and corner_name in entry["corners"]:
            found.setdefault(entry["arc"], []).append((entry["name"], float(slew), float(board)))
    return found


def pad_arcs(plan):
    """Built arcs whose output is a pad pin."""
    pads = {pin["name"] for pin in plan["pins"] if pin.get("is_pad")}
    return [arc for arc in plan["arcs"] if arc.get("state") == "built" and arc["pin"] in pads]


def side_state(cell, corner_name, arc):
    """State of the side pins (pin -> 0 or 1) that the characterised tables record as the slowest."""
    path = corners.tables(cell, corner_name)
    if not path.is_file():
        raise DirectError(f"{path} is missing")
    entries = [entry for entry in json.loads(path.read_text()).get("arcs", []) if entry.get("id") == arc["id"]]
    if len(entries) != 1:
        raise DirectError(f"{path}: {len(entries)} entries for {arc['id']}")
    state = entries[0].get("side_state")
    if not isinstance(state, dict):
        raise DirectError(f"{path}: {arc['id']} records no side state")
    return state


def arc_levels(ports, plan, env, arc, state):
    """Volts of every held port of one arc: supplies, straps, the when pins and the side pins."""
    supplies, straps, open_pins = env.supplies(), env.straps(), set(env.open_pins())
    directions = {pin["name"]: pin["direction"] for pin in plan["pins"]}
    when = literals(arc.get("when"))
    for pin in when:
        if pin not in ports or pin in (arc["related_pin"], arc["pin"]) or pin in supplies:
            raise DirectError(f"{arc['id']}: when names {pin}, which is no side port of the cell")
        if pin in straps and abs(straps[pin] - env.high(pin) * when[pin]) > 1e-9:
            raise DirectError(f"{arc['id']}: when sets {pin} against its strap")

    held, sides = {}, []
    for port in ports:
        if port in (arc["related_pin"], arc["pin"]):
            continue
        if port in supplies:
            held[port] = supplies[port]
        elif port in straps:
            held[port] = straps[port]
        elif port in when:
            held[port] = env.high(port) * when[port]
        elif port in open_pins or directions.get(port) == "output":
            continue
        elif port in env.signal_pins() and directions.get(port) == "input":
            sides.append(port)
        else:
            raise DirectError(f"{arc['id']}: port {port} is neither supply, strap, open pin, output nor signal input")

    missing = [pin for pin in sides if pin not in state]
    if missing:
        raise DirectError(f"{arc['id']}: the tables record no side state of {', '.join(missing)}")
    strange = [pin for pin in state if pin not in sides or state[pin] not in (0, 1)]
    if strange:
        raise DirectError(f"{arc['id']}: the recorded side state {state} sets {', '.join(strange)}, "
                          "which is no side pin at 0 or 1")
    for pin in sides:
        held[pin] = env.high(pin) * state[pin]
    return held


def rails(plan, env, pin):
    entry = next((p for p in plan["pins"] if p["name"] == pin), None)
    if entry is None:
        raise DirectError(f"the plan has no pin {pin}")
    return env.supplies().get(entry.get("related_ground_pin"), 0.0), env.high(pin)


def number(value):
    return f"{value:.7g}"


def level(low, high, share):
    return low + share * (high - low)


def arc_runs(arc, tables, points, units, related_rails, output_rails, pad_farads, largest_step=None):
    """One run per point and output edge: the related pin's ramp, the load outside the pad,
    the window, and the levels timed."""
    time_unit, cap_unit, limits = units
    if arc["timing_type"] != "combinational":
        raise DirectError(f"{arc['id']}: timing type {arc['timing_type']} is not handled here yet")
    if arc["timing_sense"] not in ("positive_unate", "negative_unate"):
        raise DirectError(f"{arc['id']}: timing sense {arc['timing_sense']} is not handled")
    in_low, in_high = related_rails
    out_low, out_high = output_rails
    runs = []
    for label, slew, load in points:
        farads = load * cap_unit - pad_farads
        if farads <= 0:
            raise DirectError(f"{arc['id']} {label}: load {load:g} is not above the stated PAD capacitance")
        for edge, (delay_table, transition_table) in EDGE_TABLES.items():
            if delay_table not in tables and transition_table not in tables:
                continue
            if delay_table not in tables or transition_table not in tables:
                raise DirectError(f"{arc['id']}: the {edge} edge lacks its delay or its transition table")
            in_edge = edge if arc["timing_sense"] == "positive_unate" else ("fall" if edge == "rise" else "rise")
            delay = bilinear(*tables[delay_table], slew, load) * time_unit
            transition = bilinear(*tables[transition_table], slew, load) * time_unit
            if not transition > 0:
                raise DirectError(f"{arc['id']} {label}: the library's {transition_table} is not positive")
            span = limits[f"slew_upper_threshold_pct_{in_edge}"] - limits[f"slew_lower_threshold_pct_{in_edge}"]
            # a library slew times the derate is the time between the slew thresholds
            ramp = slew * time_unit * limits["derate"] / span
            start = ramp / 4
            stop = start + ramp + WINDOW_SPAN * (max(delay, 0.0) + transition)

            in_lower = level(in_low, in_high, limits[f"slew_lower_threshold_pct_{in_edge}"])
            in_upper = level(in_low, in_high, limits[f"slew_upper_threshold_pct_{in_edge}"])
            out_lower = level(out_low, out_high, limits[f"slew_lower_threshold_pct_{edge}"])
            out_upper = level(out_low, out_high, limits[f"slew_upper_threshold_pct_{edge}"])
            rising_in, rising_out = in_edge == "rise", edge == "rise"
            runs.append({
                "tag": f"{label}_{edge}", "label": label, "edge": edge, "slew": slew, "load": load,
                "delay_table": delay_table, "transition_table": transition_table,
                "farads": number(farads),
                "v0": number(in_low if rising_in else in_high), "v1": number(in_high if rising_in else in_low),
                "t0": number(start), "t1": number(start + ramp), "stop": number(stop),
                "step": number(largest_step or stop / STEPS_PER_WINDOW),
                "in_edge": in_edge, "out_edge": edge,
                "in_mid": number(level(in_low, in_high, limits[f"input_threshold_pct_{in_edge}"])),
                "in_begin": number(in_lower if rising_in else in_upper),
                "in_end": number(in_upper if rising_in else in_lower),
                "out_mid": number(level(out_low, out_high, limits[f"output_threshold_pct_{edge}"])),
                "out_begin": number(out_lower if rising_out else out_upper),
                "out_end": number(out_upper if rising_out else out_lower),
                "from": out_low if rising_out else out_high, "to": out_high if rising_out else out_low,
            })
    return runs


def read_runs(log, runs, units):
    """{(label, table): value in library units} from the log of an arc deck."""
    time_unit, _, limits = units
    found = spice.values(log)
    measured = {}
    for run in runs:
        figures = {}
        for key in ("delay", "transition", "input", "first", "last"):
            values = found.get(f"{run['tag']}_{key}".lower(), [])
            if len(values) != 1:
                raise DirectError(f"run {run['tag']}: {key} was printed {len(values)} times, not once")
            if not math.isfinite(values[0]):
                raise DirectError(f"run {run['tag']}: {key} is {values[0]}")
            figures[key] = values[0]
        swing = abs(run["to"] - run["from"])
        if abs(figures["first"] - run["from"]) > LEVEL_SHARE * swing or \
                abs(figures["last"] - run["to"]) > LEVEL_SHARE * swing:
            raise DirectError(f"run {run['tag']}: the output went from {figures['first']:.4g} V to "
                              f"{figures['last']:.4g} V, not from rail to rail")
        at_pin = figures["input"] / limits["derate"] / time_unit
        if not abs(at_pin - run["slew"]) <= INPUT_SLEW_SHARE * run["slew"]:
            raise DirectError(f"run {run['tag']}: the related pin's slew is {at_pin:.4g}, not {run['slew']:.4g}")
        if not figures["transition"] > 0:
            raise DirectError(f"run {run['tag']}: transition {figures['transition']:.4g} s is not positive")
        measured[run["label"], run["delay_table"]] = figures["delay"] / time_unit
        measured[run["label"], run["transition_table"]] = figures["transition"] / limits["derate"] / time_unit
    return measured


def judge_time(figure, library, measured, time_unit, bound=BOUND, floor=TIME_FLOOR_S):
    """Library against ngspice, within BOUND of ngspice's value or FLOOR seconds."""
    difference = library - measured
    allowed = max(bound * abs(measured), floor / time_unit)
    return {"figure": figure, "library": library, "second": measured, "difference": difference,
            "error": difference / abs(measured) if measured else math.inf, "excess": abs(difference) / allowed,
            "passed": abs(difference) <= allowed}


def signoff_names(arc, tables):
    """The names under which signoff's arcs check lists this arc's edges."""
    base = f"{arc['related_pin']}-{arc['pin']}" + (f"@{compact(arc.get('when'))}" if compact(arc.get("when")) else "")
    names = set()
    for edge, (delay_table, _) in EDGE_TABLES.items():
        if delay_table in tables:
            names |= {f"{base}/{edge}", f"{base}~{arc['timing_sense'][:3]}/{edge}"}
    return names


def arc_deck(cell, corner, netlist, ports, held, arc, runs):
    return render("direct_arc.sp", cell=cell, arc=arc["id"], corner=corner.name, output=arc["pin"],
                  related=arc["related_pin"], models=spice.models_header(corner.process).strip(),
                  netlist=Path(netlist).resolve(), temp=corner.temp, ports=ports,
                  held={pin: number(volts) for pin, volts in held.items()}, runs=runs)


def arc_check(cell, corner_name, library=None, largest_step=None, cases=None):
    """Every built table driven at PAD that the library states, against ngspice off the grid and
    at the case points of CASES (a path; the project's own file when None).

    Returns the rows, the signoff names of the arcs checked, and the built arcs the library leaves out."""
    corner = corners.corner(corner_name)
    plan = kitlib.load(cell, corner.name)
    arcs = pad_arcs(plan)
    if not arcs:
        raise DirectError(f"the plan of {cell} at {corner.name} builds no arc driven at a pad")
    library = Path(library or corners.library(cell, corner.name))
    netlist = corners.netlist(corner.name, cell)
    for path in (library, netlist):
        if not path.is_file():
            raise DirectError(f"{path} is missing")
    parsed = parse_liberty(library.read_text())
    units = library_units(parsed)
    env = envelope.load(cell, corner)
    ports = subckt_ports(netlist, cell)

    # every table driven at a pad must belong to a built arc, or nothing here would check it
    timings = {id(found): arc for arc in arcs if (found := find_timing(parsed, cell, arc)) is not None}
    pads = {pin["name"] for pin in plan["pins"] if pin.get("is_pad")}
    for pin in library_cell(parsed, cell).get_groups("pin"):
        for timing in pin.get_groups("timing") if name(pin) in pads else []:
            if id(timing) not in timings:
                raise DirectError(f"{library}: {name(pin)} has a timing group from {text(timing['related_pin'])} "
                                  "that the plan does not build")

    chosen = case_points(cell, corner.name, cases)
    strays = sorted(set(chosen) - {arc["id"] for arc in arcs if find_timing(parsed, cell, arc) is not None})
    if strays:
        raise DirectError(f"case points name {', '.join(strays)}, which {library} does not state as a built "
                          "arc driven at a pad")

    rows, names, left_out = [], set(), []
    for arc in arcs:
        if find_timing(parsed, cell, arc) is None:
            left_out.append(arc["id"])
            continue
        tables = library_arc(parsed, cell, arc)
        grids = {(tuple(index_1), tuple(index_2)) for index_1, index_2, _ in tables.values()}
        if len(grids) != 1:
            raise DirectError(f"{arc['id']}: the tables lie on {len(grids)} different grids")
        points = off_grid(*map(list, grids.pop()))
        stated = stated_capacitance(library, cell, arc["pin"])["capacitance"]
        pad_farads = stated * units[1]
        # a case point's index is its board load plus the stated PAD capacitance, as OpenSTA reads it
        points += [(label, slew, board + stated) for label, slew, board in chosen.get(arc["id"], [])]
        held = arc_levels(ports, plan, env, arc, side_state(cell, corner.name, arc))
        runs = arc_runs(arc, tables, points, units, rails(plan, env, arc["related_pin"]),
                        rails(plan, env, arc["pin"]), pad_farads, largest_step)
        deck = arc_deck(cell, corner, netlist, ports, held, arc, runs)
        log = spice.run(deck, corners.runs("directcheck") / cell / f"{corner.name}_{spice.node(arc['id'])}", "arc")
        measured = read_runs(log, runs, units)
        for (label, table), value in measured.items():
            slew, load = next((x, y) for tag, x, y in points if tag == label)
            stated = bilinear(*tables[table], slew, load)
            row = judge_time(f"{arc['id']} {table}", stated, value, units[0])
            rows.append(dict(row, kind="arc", arc=arc["id"], table=table, point=label, slew=slew, load=load,
                             difference_ps=row["difference"] * units[0] / 1e-12))
        names |= signoff_names(arc, tables)
    if not rows:
        raise DirectError(f"{library} states none of the arcs driven at a pad that the plan builds "
                          f"({', '.join(left_out)})")
    return rows, names, left_out


def not_simulated(report):
    """Notes of signoff's arcs check that name a kind of figure it did not simulate."""
    checks = report.get("checks")
    if not isinstance(checks, dict) or "arcs" not in checks:
        raise DirectError("signoff's report has no arcs check")
    arcs = checks["arcs"]
    if arcs.get("status") not in ("pass", "fail"):
        raise DirectError(f"signoff's arcs check did not decide: {arcs.get('status')}")
    return [note for note in arcs.get("notes", []) if NOT_SIMULATED.search(note)]


def uncovered(notes, covered, cell):
    """Notes naming a figure that this check does not cover. COVERED holds kinds (leakage) and
    names as signoff lists them (capacitance/PAD, OUT-PAD@(!OE_N&SLOW)/rise)."""
    left = []
    for note in notes:
        listed = note.split(":", 1)[1] if ":" in note else ""
        if not listed.strip():
            left.append(note)
            continue
        # a list that signoff cut short ends in "X and 3 more", which matches nothing covered
        for item in listed.split(","):
            named = re.sub(r"\s+", "", item.replace(cell, " "))
            kinds = set(re.findall(r"[A-Za-z_]+", named))
            if named not in covered and not (kinds and kinds <= set(covered)):
                left.append(note)
                break
    return left


def measure(cell, corner_names, workers=None, pins=None):
    """Pin capacitances (PINS, or every pin that the library states one for) and the tables driven
    at PAD at each corner, without signoff's report.

    Returns the rows, the names of what was checked (as signoff lists them) and the built arcs
    that a library leaves out."""
    jobs = []
    for corner_name in corner_names:
        if pad_arcs(kitlib.load(cell, corner_name)):
            jobs.append((corner_name, None))
    for corner_name in corner_names:
        stated = stated_pins(corners.library(cell, corner_name), cell)
        unknown = [pin for pin in pins or [] if pin not in stated]
        if unknown:
            raise DirectError(f"the library of {corner_name} states no capacitance for {', '.join(unknown)}")
        jobs += [(corner_name, pin) for pin in pins or stated]
    if not any(pin == "PAD" for _, pin in jobs):
        raise DirectError(f"{cell}: the library states no PAD capacitance")

    def one(job):
        corner_name, pin = job
        if pin is None:
            rows, names, left_out = arc_check(cell, corner_name)
            return [dict(row, corner=corner_name) for row in rows], names, [(corner_name, arc) for arc in left_out]
        rows = [dict(row, corner=corner_name, kind="capacitance")
                for row in pin_capacitance(cell, corner_name, pin=pin)]
        return rows, {f"capacitance/{pin}"}, []

    rows, covered, left_out = [], set(), []
    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        for found, names, missing in pool.map(one, jobs):
            rows += found
            covered |= names
            left_out += missing
    return rows, covered, left_out


def check(cell, report_path, corner_names, workers=None, pins=None):
    report_path = Path(report_path)
    if not report_path.is_file():
        raise DirectError(f"{report_path} is missing")
    notes = not_simulated(json.loads(report_path.read_text()))
    rows, covered, left_out = measure(cell, corner_names, workers, pins)
    return rows, notes, uncovered(notes, covered, cell), left_out


def worst(rows):
    """The arc row furthest past, or nearest to, its bound."""
    timed = [row for row in rows if row["kind"] == "arc"]
    return max(timed, key=lambda row: row["excess"]) if timed else None


def print_rows(rows):
    pins = [row for row in rows if row["kind"] == "capacitance"]
    arcs = [row for row in rows if row["kind"] == "arc"]
    if pins:
        print(f"{'corner':<10} {'figure':<22} {'library':>9} {'second':>9} {'error':>8}")
        for row in pins:
            print(f"{row['corner']:<10} {row['figure']:<22} {row['library']:9.4f} {row['second']:9.4f} "
                  f"{row['error']:8.2%}")
    if arcs:
        print(f"{'corner':<10} {'arc':<14} {'point':<6} {'slew':>8} {'load':>9} {'table':<16} "
              f"{'library':>10} {'ngspice':>10} {'error':>8} {'error ps':>9}")
        for row in arcs:
            print(f"{row['corner']:<10} {row['arc']:<14} {row['point']:<6} {row['slew']:8.4g} {row['load']:9.4g} "
                  f"{row['table']:<16} {row['library']:10.5g} {row['second']:10.5g} {row['error']:8.2%} "
                  f"{row['difference_ps']:9.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.directcheck")
    parser.add_argument("cell")
    parser.add_argument("report", nargs="?", help="signoff's report.json")
    parser.add_argument("--corner", action="append", dest="corners",
                        help="a corner to check, repeated for more (tt and tt_eol10y when none is given)")
    parser.add_argument("--pin", action="append", dest="pins",
                        help="a pin whose capacitance is measured, repeated for more (every pin the library "
                             "states one for when none is given)")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs side by side (all cores)")
    parser.add_argument("--without-report", action="store_true",
                        help="measure only, for a cell that signoff has not judged yet; never a pass")
    args = parser.parse_args(argv)
    corner_names = args.corners or ["tt", "tt_eol10y"]
    if bool(args.report) == args.without_report:
        parser.error("give signoff's report.json, or --without-report and no report")
    try:
        if args.without_report:
            rows, covered, left_out = measure(args.cell, corner_names, args.workers, args.pins)
            notes, left = None, []
        else:
            rows, notes, left, left_out = check(args.cell, args.report, corner_names, args.workers, args.pins)
    except (DirectError, NetlistError, spice.SpiceError, KeyError, FileNotFoundError, json.JSONDecodeError) as error:
        print(f"directcheck: {error}", file=sys.stderr)
        return 1
    if notes is None:
        print("signoff's report was not read")
    else:
        print(f"signoff's notes of figures not simulated: {notes or 'none'}")
    print_rows(rows)
    for corner_name, arc in left_out:
        print(f"directcheck: {arc} is built but not in the library of {corner_name}, so not checked")
    failed = [row for row in rows if not row["passed"]]
    found = worst(rows)
    if found:
        print(f"worst arc figure: {found['corner']} {found['figure']} at {found['point']}, "
              f"{found['error']:.2%} ({found['difference_ps']:.2f} ps)")
    for note in left:
        print(f"directcheck: signoff did not simulate, and nothing here covers: {note}", file=sys.stderr)
    if failed or left:
        if found and not found["passed"]:
            print(f"directcheck: {found['corner']} {found['figure']} at {found['point']} is past "
                  f"{BOUND:.0%} and {TIME_FLOOR_S / 1e-12:g} ps: {found['error']:.2%}", file=sys.stderr)
        print("directcheck FAIL")
        return 1
    if notes is None:
        print("directcheck INCOMPLETE: every figure is within bound, but signoff's notes were not matched")
        return 2
    print("directcheck PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
