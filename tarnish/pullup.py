"""Aged pull-up check of gpiov2: the aged netlist against the fresh netlist with every shift set by alter."""

import argparse
import csv
import math
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import characterise, corners, envelope, kit, kitlib, spice, stress
from .netlist import NetlistError, logical_lines, split_params, subckt_ports

CELL = "sky130_fd_io__top_gpiov2"
FRESH_CORNER = "ff"
AGED_CORNER = "ff_eol10y"
USE_CLASS = "vddio5v0"
RELATED, OUTPUT = "OUT", "PAD"
WHEN = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"

# The middle input slew of the kit's grid (ns). The load is the kit's largest board load, its last
# index less the PAD capacitance it states (551.048 - 1.048 pF in the ff library), attached as it is.
SLEW = 0.76

# Tighter than the plan's 2%, which it allows where the unfaulted agreement supports it: the aged
# netlist and the altered fresh netlist agree to 0.01 ps (4e-7) at this point, while the PMOS shifts
# of the vddio5v0 profile move the pull-up delay by only 0.35%.
RELATIVE = 0.001
ABSOLUTE_S = 2e-12

# Wrapper names are matched here rather than imported from tarnish.aged, because aged imports the
# shift stage and this check must stay apart from it.
WRAPPER_PREFIX = "tarnish_aged__"

# the printed shift must equal the one asked for
DELVTO_MATCH_V = 1e-9
MULU0_MATCH = 1e-9

TAG = "pullup"


class PullupError(RuntimeError):
    pass


# age table, read apart from the shift stage

@dataclass(frozen=True)
class Kind:
    name: str
    polarity: str
    ages: tuple
    delvto: tuple
    mobility: tuple
    delvto_range: tuple
    mulu0_range: tuple


def number_of(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PullupError(f"{where} is not a number: {value!r}")
    return float(value)


def bounds(where, value):
    if not isinstance(value, list) or len(value) != 2:
        raise PullupError(f"{where} must be [low, high]")
    low, high = (number_of(where, v) for v in value)
    if low > high:
        raise PullupError(f"{where} has its low end above its high end")
    return low, high


def same_sign(where, values):
    if all(v == 0.0 for v in values):
        return
    if not (all(v > 0 for v in values) or all(v < 0 for v in values)):
        raise PullupError(f"{where} changes sign or is zero in some sets, so no power law fits")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise PullupError(f"no age table {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PullupError(f"{path} does not read as TOML: {error}") from None
    entries = data.get("kind")
    if not isinstance(entries, dict) or not entries:
        raise PullupError(f"{path} holds no [kind.\"NAME\"] tables")

    table = {}
    for name, entry in entries.items():
        where = f"{path.name} kind {name}"
        if not isinstance(entry, dict):
            raise PullupError(f"{where} is not a table")
        if entry.get("polarity") not in ("n", "p"):
            raise PullupError(f"{where}: polarity must be n or p")
        sets = entry.get("sets")
        if not isinstance(sets, list) or len(sets) < 2:
            raise PullupError(f"{where}: needs two sets or more")
        ages, delvto, mobility = [], [], []
        for count, item in enumerate(sets, start=1):
            if not isinstance(item, dict) or set(item) != {"age", "delvto", "mulu0"}:
                raise PullupError(f"{where} set {count} must give age, delvto and mulu0")
            ages.append(number_of(f"{where} set {count} age", item["age"]))
            delvto.append(number_of(f"{where} set {count} delvto", item["delvto"]))
            mobility.append(number_of(f"{where} set {count} mulu0", item["mulu0"]) - 1.0)
        if ages[0] <= 0 or any(later <= earlier for earlier, later in zip(ages, ages[1:])):
            raise PullupError(f"{where}: set ages must be positive and rise")
        same_sign(f"{where} delvto", delvto)
        same_sign(f"{where} mulu0 - 1", mobility)
        if name.lower() in table:
            raise PullupError(f"{where} is listed twice")
        table[name.lower()] = Kind(name, entry["polarity"], tuple(ages), tuple(delvto), tuple(mobility),
                                   bounds(f"{where} delvto_range", entry.get("delvto_range")),
                                   bounds(f"{where} mulu0_range", entry.get("mulu0_range")))
    return table


def power_law(age, ages, values):
    """Value at AGE on the line through the two sets around it in log value against log Age;
    outside the table the two nearest sets give the line."""
    if values[0] == 0.0:
        return 0.0
    upper = 1
    while upper < len(ages) - 1 and ages[upper] < age:
        upper += 1
    lower = upper - 1
    exponent = math.log(values[upper] / values[lower]) / math.log(ages[upper] / ages[lower])
    return values[lower] * (age / ages[lower]) ** exponent


def kind_shift(kind, age):
    """(delvto, mulu0) of a device of KIND at AGE, before its range check."""
    if age == 0:
        return 0.0, 1.0
    return power_law(age, kind.ages, kind.delvto), 1.0 + power_law(age, kind.ages, kind.mobility)


def device_shift(table, name, kind_name, age):
    kind = table.get(kind_name.lower())
    if kind is None:
        raise PullupError(f"{name}: the age table does not list {kind_name}")
    if not (math.isfinite(age) and age >= 0):
        raise PullupError(f"{name}: Age {age!r} is not a number of at least 0")
    delvto, mulu0 = kind_shift(kind, age)
    low, high = kind.delvto_range
    if not low <= delvto <= high:
        raise PullupError(f"{name} ({kind.name}, Age {age:g}): delvto {delvto:.6g} V leaves [{low:g}, {high:g}]")
    low, high = kind.mulu0_range
    if not low <= mulu0 <= high:
        raise PullupError(f"{name} ({kind.name}, Age {age:g}): mulu0 {mulu0:.6g} leaves [{low:g}, {high:g}]")
    return delvto, mulu0


def read_ages(path):
    path = Path(path)
    if not path.is_file():
        raise PullupError(f"no Age file {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"name", "kind", "age"} - set(reader.fieldnames or [])
        if missing:
            raise PullupError(f"{path} lacks the columns {', '.join(sorted(missing))}")
        rows, seen = [], set()
        for line, row in enumerate(reader, start=2):
            name, kind = (row["name"] or "").strip(), (row["kind"] or "").strip()
            if not name or not kind:
                raise PullupError(f"{path} line {line}: no name or kind")
            if name.lower() in seen:
                raise PullupError(f"{path}: {name} is listed twice")
            seen.add(name.lower())
            try:
                age = float(row["age"])
            except (TypeError, ValueError):
                raise PullupError(f"{path} line {line}: Age {row['age']!r} does not read as a number") from None
            rows.append({"name": name, "kind": kind, "age": age})
    if not rows:
        raise PullupError(f"{path} lists no device")
    return rows


def shifted_devices(rows, table):
    """Every device with a shift, as the alter block needs it."""
    devices = []
    for row in rows:
        delvto, mulu0 = device_shift(table, row["name"], row["kind"], row["age"])
        if delvto == 0.0 and mulu0 == 1.0:
            continue
        devices.append({"name": row["name"], "kind": row["kind"], "delvto": delvto, "mulu0": mulu0})
    return devices


# alter block

def alter_entries(devices, instance="xdut"):
    entries = []
    for device in devices:
        try:
            inner = stress.inner_device(device["kind"])
        except stress.StressError as error:
            raise PullupError(str(error)) from None
        entries.append({"name": device["name"], "path": f"@m.{instance}.{device['name'].lower()}.{inner}",
                        "delvto": f"{device['delvto']:.12g}", "mulu0": f"{device['mulu0']:.12g}"})
    return entries


def check_alters(found, entries):
    """Each altered device must print its own shift back: delvto less the kit's, and mulu0."""
    for index, entry in enumerate(entries):
        for key in (f"shift_delvto_{index}", f"shift_mulu0_{index}"):
            if len(found.get(key, [])) != 1:
                raise PullupError(f"{entry['name']}: {key} was not printed exactly once")
        delvto = found[f"shift_delvto_{index}"][0]
        mulu0 = found[f"shift_mulu0_{index}"][0]
        if abs(delvto - float(entry["delvto"])) > DELVTO_MATCH_V:
            raise PullupError(f"{entry['name']}: delvto moved by {delvto:.9g} V, not {entry['delvto']} V")
        if abs(mulu0 / float(entry["mulu0"]) - 1) > MULU0_MATCH:
            raise PullupError(f"{entry['name']}: mulu0 reads {mulu0:.9g}, not {entry['mulu0']}")


# aged netlist

def repointed_devices(path):
    """{flat name: kit kind} of every device that the aged netlist re-points to a wrapper."""
    path = Path(path)
    if not path.is_file():
        raise PullupError(f"no aged netlist {path}")
    found = {}
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0][:1].lower() != "x":
            continue
        nodes, _ = split_params(words[1:])
        model = nodes[-1] if nodes else ""
        if model.lower().startswith(WRAPPER_PREFIX):
            found[words[0].lower()] = model[len(WRAPPER_PREFIX):]
    return found


def compare_devices(devices, repointed):
    """Altered and re-pointed devices must be the same set, of the same kinds."""
    altered = {device["name"].lower(): device["kind"] for device in devices}
    problems = []
    only_altered = sorted(set(altered) - set(repointed))
    only_repointed = sorted(set(repointed) - set(altered))
    if only_altered:
        problems.append(f"altered but not re-pointed: {', '.join(only_altered[:5])}")
    if only_repointed:
        problems.append(f"re-pointed but not altered: {', '.join(only_repointed[:5])}")
    for name in sorted(set(altered) & set(repointed)):
        if altered[name].lower() != repointed[name].lower():
            problems.append(f"{name} is {altered[name]} in the Age file but wraps {repointed[name]}")
    return problems


# libraries

def library_cell(path, cell):
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PullupError(f"{path} does not parse as Liberty: {error}") from None
    found = [group for group in library.get_groups("cell") if group.args and kitlib.plain(group.args[0]) == cell]
    if len(found) != 1:
        raise PullupError(f"{path} holds {len(found)} cells named {cell}")
    return library, found[0]


def cell_pins(group):
    pins = [kitlib.read_pin(pin)[0] for pin in group.get_groups("pin")]
    for bus in group.get_groups("bus"):
        pins += [kitlib.read_pin(pin, kitlib.name_of(bus))[0] for pin in bus.get_groups("pin")]
    return pins


def load_unit(library, path):
    for attribute in library.attributes:
        if attribute.name == "capacitive_load_unit":
            size, unit = attribute.value
            scale = {"ff": 1e-15, "pf": 1e-12}.get(str(kitlib.plain(unit)).lower())
            if scale is None:
                break
            return float(size) * scale
    raise PullupError(f"{path} states no capacitive_load_unit in ff or pf")


def plain_when(text):
    text = " ".join(str(text or "").split())
    while text.startswith("(") and text.endswith(")"):
        text = text[1:-1].strip()
    return text


def kit_arc(path, cell=CELL, related=RELATED, pin=OUTPUT, when=WHEN, slew=SLEW):
    """Header, pins, the arc's expected delay and transition at SLEW and the grid's largest load, that
    load and the board load it stands for, from the kit's Liberty of the corner."""
    path = Path(path)
    library, group = library_cell(path, cell)
    try:
        header = kitlib.read_header(library)
        templates = kitlib.read_templates(library)
        pins = cell_pins(group)
    except kitlib.PlanError as error:
        raise PullupError(f"{path}: {error}") from None

    found = []
    for entry in group.get_groups("pin"):
        if kitlib.name_of(entry) != pin:
            continue
        for timing in entry.get_groups("timing"):
            if kitlib.plain(timing["related_pin"]) == related and plain_when(kitlib.plain(timing["when"])) == when:
                found.append(timing)
    if len(found) != 1:
        raise PullupError(f"{path}: {len(found)} arcs from {related} to {pin} when {when}")
    timing = found[0]

    expected, largest = {}, set()
    for name in ("cell_rise", "rise_transition"):
        tables = timing.get_groups(name)
        if len(tables) != 1:
            raise PullupError(f"{path}: the arc has {len(tables)} {name} tables")
        try:
            shape, index_1, index_2, values = kitlib.read_table(tables[0], templates, name)
        except (kitlib.PlanError, ValueError) as error:
            raise PullupError(f"{path}: {name}: {error}") from None
        rows = [i for i, value in enumerate(index_1) if abs(value - slew) <= 1e-9]
        if len(rows) != 1:
            raise PullupError(f"{path}: {name} has no input slew {slew} in {index_1}")
        expected[name] = values[rows[0]][-1]
        largest.add(index_2[-1])
    if len(largest) != 1:
        raise PullupError(f"{path}: the arc's tables end at different loads {sorted(largest)}")
    plan = {"pins": pins}
    try:
        board = kitlib.board_loads([largest.pop()], kitlib.kit_pad_capacitance(plan, pin))[0]
    except kitlib.PlanError as error:
        raise PullupError(f"{path}: {error}") from None
    sense = str(kitlib.plain(timing["timing_sense"]))
    return {"header": header, "pins": pins, "timing_sense": sense, "expected": expected,
            "index": index_2[-1], "board": board}


# deck

def gpiov2_setting(kit_path, netlist):
    """Levels, ramp, load and window of the arc at the aged corner, shared by every deck. The deck
    attaches the kit's largest board load."""
    corner = corners.corner(AGED_CORNER, USE_CLASS)
    limits = envelope.load(CELL, corner)
    arc = kit_arc(kit_path)
    plan = {"header": arc["header"], "pins": arc["pins"]}
    entry = {"id": f"{RELATED}_to_{OUTPUT}", "related_pin": RELATED, "pin": OUTPUT, "when": WHEN,
             "timing_sense": arc["timing_sense"]}
    try:
        ports = subckt_ports(netlist, CELL)
        holds, sides, _ = characterise.roles(ports, plan, limits, entry)
        state = {pin: 0 for pin in sides}
        characterise.legal_states([state], WHEN, limits)
        for pin in sides:
            holds[pin] = characterise.rails(plan, limits, pin)[0]
        setting = {
            "cell": CELL, "corner": corner.name, "process": corner.process, "temp": corner.temp, "ports": ports,
            "holds": holds,
            "related": RELATED, "output": OUTPUT, "slew": SLEW, "sense": arc["timing_sense"],
            "input_rails": characterise.rails(plan, limits, RELATED),
            "output_rails": characterise.rails(plan, limits, OUTPUT),
            "thresholds": characterise.thresholds(plan), "time_scale": characterise.time_scale(plan),
        }
        setting["farads"] = characterise.positive("board load", arc["board"] * characterise.cap_scale(plan))
        setting["kit_index"] = arc["index"]
        setting["run"] = characterise.transient(entry, "rise", SLEW, arc["expected"], setting, TAG)
    except (characterise.CharacteriseError, NetlistError, KeyError) as error:
        raise PullupError(f"deck setting: {error}") from None
    return setting


def render(setting, netlist, alters, title):
    number = characterise.number
    return characterise.DECKS.get_template("pullup.sp").render(
        title=title, models=spice.cut_models(setting["cell"], setting["corner"]).strip(),
        netlist=str(Path(netlist).resolve()),
        temp=number(setting["temp"]), method=characterise.METHOD, trtol=characterise.TRTOL,
        reltol=characterise.RELTOL, abstol=number(characterise.ABSTOL), gmin=number(characterise.GMIN),
        cell=setting["cell"], ports=setting["ports"],
        holds=[{"pin": pin, "volts": number(volts)} for pin, volts in setting["holds"].items()],
        related=setting["related"], output=setting["output"], farads=number(setting["farads"]),
        run=setting["run"], alters=alters)


def read_run(log, setting, alters):
    """cell_rise (s) of one run, after checking the edge, the input slew and every alter."""
    found = spice.values(log)
    run = setting["run"]
    names = {key: run[key].lower() for key in ("delay", "transition", "input_slew", "start", "end")}
    for key, name in names.items():
        if len(found.get(name, [])) != 1:
            raise PullupError(f"{name} was not printed exactly once as a number")
    check_alters(found, alters)

    low, high = setting["output_rails"]
    swing = high - low
    start, end = found[names["start"]][0], found[names["end"]][0]
    if abs(start - low) > characterise.LEVEL_SHARE * swing or abs(end - high) > characterise.LEVEL_SHARE * swing:
        raise PullupError(f"{setting['output']} did not rise from rail to rail ({start:.4g} V to {end:.4g} V)")
    if abs(end - high) > characterise.END_SHARE * swing:
        raise PullupError(f"{setting['output']} did not settle at its rail ({end:.4g} V at the end of the window, "
                          f"rail {high:g} V)")
    limits = setting["thresholds"]
    slew = found[names["input_slew"]][0] * limits["derate"] / setting["time_scale"]
    if not abs(slew - setting["slew"]) <= characterise.INPUT_SLEW_SHARE * setting["slew"]:
        raise PullupError(f"the input slew at {setting['related']} is {slew:.4g}, not {setting['slew']:g}")
    delay = found[names["delay"]][0]
    if not (math.isfinite(delay) and delay > 0):
        raise PullupError(f"cell_rise {delay!r} s is not a positive number")
    return delay


def simulate(setting, netlist, alters, folder, title):
    try:
        log = spice.run(render(setting, netlist, alters, title), folder, TAG)
    except spice.SpiceError as error:
        raise PullupError(str(error)) from None
    return read_run(log, setting, alters)


# verdict

def verdict(aged, reference, relative=RELATIVE, absolute=ABSOLUTE_S):
    """(pass, difference, relative difference) of the aged delay against the reference."""
    for label, value in (("aged", aged), ("reference", reference)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise PullupError(f"the {label} delay {value!r} is not a number")
    if reference == 0:
        raise PullupError("the reference delay is zero")
    difference = aged - reference
    share = difference / abs(reference)
    return abs(share) <= relative or abs(difference) <= absolute, difference, share


# check

def check(table_path=None, unshifted=True, out=print):
    root = corners.root()
    aged_netlist = corners.netlist(AGED_CORNER, CELL)
    fresh_netlist = corners.netlist(FRESH_CORNER, CELL)
    ages = corners.age(CELL, USE_CLASS)
    table_path = Path(table_path or root / "tests" / "cases" / "age_table.toml")
    for path in (aged_netlist, fresh_netlist, ages, table_path):
        if not path.is_file():
            raise PullupError(f"{path} is missing")

    try:
        kit_path = kit.kit_lib(CELL, FRESH_CORNER)
    except (KeyError, FileNotFoundError, RuntimeError) as error:
        raise PullupError(f"kit Liberty: {error}") from None

    devices = shifted_devices(read_ages(ages), read_table(table_path))
    repointed = repointed_devices(aged_netlist)
    out(f"devices altered: {len(devices)} ({ages.name}, {table_path.name})")
    out(f"devices re-pointed in the aged netlist: {len(repointed)} ({aged_netlist.relative_to(root)})")
    problems = compare_devices(devices, repointed)
    if problems:
        raise PullupError("altered and re-pointed devices differ: " + "; ".join(problems))
    if not devices:
        raise PullupError("no device is shifted, so the check would compare two fresh netlists")

    setting = gpiov2_setting(kit_path, fresh_netlist)
    alters = alter_entries(devices)
    out(f"arc: {CELL} {RELATED} to {OUTPUT} rise when {WHEN}, corner {AGED_CORNER} ({USE_CLASS} shifts)")
    out(f"load: {setting['farads'] * 1e12:.4f} pF on PAD, the kit's largest board load ({setting['kit_index']:g} pF "
        f"index less the PAD capacitance that {Path(kit_path).name} states); input slew {SLEW:g} ns")

    folder = corners.runs("pullup")
    jobs = [("aged", aged_netlist, []), ("altered", fresh_netlist, alters)]
    if unshifted:
        jobs.append(("unshifted", fresh_netlist, []))
    titles = {"aged": "aged netlist", "altered": "fresh netlist, every shift set by alter",
              "unshifted": "fresh netlist, no shift"}

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, setting, netlist, entries, folder / name,
                                     f"{CELL} pull-up at {AGED_CORNER}: {titles[name]}")
                   for name, netlist, entries in jobs}
        delays = {name: future.result() for name, future in futures.items()}
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)

    passed, difference, share = verdict(delays["aged"], delays["altered"])
    for name, label in (("aged", "aged netlist"), ("altered", "fresh netlist altered")):
        out(f"cell_rise, {label}: {delays[name] * 1e9:.6f} ns ({(folder / name).relative_to(root)})")
    out(f"difference: {difference * 1e12:+.4f} ps ({100 * share:+.4f}%), bound {100 * RELATIVE:g}% or "
        f"{ABSOLUTE_S * 1e12:g} ps")
    if unshifted:
        moved = delays["altered"] - delays["unshifted"]
        out(f"cell_rise, fresh netlist unshifted: {delays['unshifted'] * 1e9:.6f} ns; the shifts move it by "
            f"{moved * 1e12:+.2f} ps ({100 * moved / delays['unshifted']:+.3f}%)")
    else:
        out("cell_rise, fresh netlist unshifted: not run (--skip-unshifted)")
    out(f"ngspice CPU time: {cpu:.1f} s in {len(jobs)} runs")
    if not passed:
        out(f"pull-up check FAIL: the delays differ by {difference * 1e12:+.1f} ps ({100 * share:+.3f}%), "
            f"past {100 * RELATIVE:g}% and {ABSOLUTE_S * 1e12:g} ps")
        return False
    out("pull-up check PASS")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.pullup",
                                     description="Aged pull-up check of gpiov2 at ff_eol10y.")
    parser.add_argument("--table", default=None, help="age table (default tests/cases/age_table.toml)")
    parser.add_argument("--skip-unshifted", action="store_true",
                        help="leave out the run of the fresh netlist with no shift")
    parser.add_argument("--report", help="write what the check printed to this Markdown file as well")
    args = parser.parse_args(argv)
    lines = []

    def out(text):
        lines.append(text)
        print(text, flush=True)

    try:
        passed = check(args.table, not args.skip_unshifted, out=out)
    except (RuntimeError, OSError, ValueError, KeyError) as error:
        out(f"pull-up check FAIL: {error}")
        passed = False
    if args.report:
        from .report import commit
        command = "python3 -m tarnish.pullup " + " ".join(argv if argv is not None else sys.argv[1:])
        text = [f"# Aged pull-up check of {CELL}", "", f"Made by `{command.strip()}` at commit {commit()}.", "",
                "```"] + lines + ["```", ""]
        Path(args.report).write_text("\n".join(text))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
