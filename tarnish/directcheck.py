"""Own check of what signoff does not simulate, by decks apart from the characteriser's."""

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from . import corners, envelope, kitlib, spice
from .netlist import NetlistError, subckt_ports

DECKS = Path(__file__).parent / "decks"
BOUND = 0.05

# how far from each rail the constant-current ramp is timed, as a share of the swing
END_SHARE = 0.005
# the current is set so the stated capacitance swings in this time
RAMP_S = 10e-9

# signoff's notes that name something it did not simulate
NOT_SIMULATED = re.compile(r"not simulated", re.IGNORECASE)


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


def held_levels(plan, env):
    """Straps, the first built arc's `when`, every other signal input low: the state of the pin runs."""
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
        log = spice.run(deck, corners.runs("directcheck") / f"{corner.name}_{spice.node(pin)}_{edge}", "pincap")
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
    """Notes naming a kind of figure that this check does not cover."""
    left = []
    for note in notes:
        listed = note.split(":", 1)[-1].replace(cell, " ")
        kinds = set(re.findall(r"[A-Za-z_]+", listed))
        if not kinds or kinds - set(covered):
            left.append(note)
    return left


def check(cell, report_path, corner_names):
    report_path = Path(report_path)
    if not report_path.is_file():
        raise DirectError(f"{report_path} is missing")
    notes = not_simulated(json.loads(report_path.read_text()))
    jobs = [(name, pin) for name in corner_names for pin in stated_pins(corners.library(cell, name), cell)]
    if not any(pin == "PAD" for _, pin in jobs):
        raise DirectError(f"{cell}: the library states no PAD capacitance")

    def one(job):
        name, pin = job
        return [dict(row, corner=name) for row in pin_capacitance(cell, name, pin=pin)]

    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        rows = [row for found in pool.map(one, jobs) for row in found]
    left = uncovered(notes, {"capacitance"}, cell)
    return rows, notes, left


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.directcheck")
    parser.add_argument("cell")
    parser.add_argument("report")
    parser.add_argument("--corners", nargs="+", default=["tt", "tt_eol10y"])
    args = parser.parse_args(argv)
    try:
        rows, notes, left = check(args.cell, args.report, args.corners)
    except (DirectError, NetlistError, spice.SpiceError, KeyError, FileNotFoundError, json.JSONDecodeError) as error:
        print(f"directcheck: {error}", file=sys.stderr)
        return 1
    print(f"signoff's notes of figures not simulated: {notes or 'none'}")
    print(f"{'corner':<10} {'figure':<22} {'library':>9} {'second':>9} {'error':>8}")
    for row in rows:
        print(f"{row['corner']:<10} {row['figure']:<22} {row['library']:9.4f} {row['second']:9.4f} {row['error']:8.2%}")
    failed = [row for row in rows if not row["passed"]]
    for note in left:
        print(f"directcheck: signoff did not simulate, and nothing here covers: {note}", file=sys.stderr)
    if failed or left:
        print("directcheck FAIL")
        return 1
    print("directcheck PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
