"""Write stage: one Liberty file per pad and corner from the plan and our tables."""

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import corners, kitlib
from .kitlib import SLEW_TABLES

# OpenSTA warns (1171) on the kit's default_fanout_load of 0, so we state the Liberty default of 1
DEFAULT_FANOUT_LOAD = 1.0

GRID_TOLERANCE = 1e-6
READBACK_TOLERANCE = 1e-8
READ_MARK = "tarnish-read"

# header comment line naming the netlist view
VIEW_LINE = re.compile(r"^\s*\*\s*netlist view\s*:\s*(\S+)\s*$")

PIN_ORDER = ("direction", "related_power_pin", "related_ground_pin", "function", "three_state",
             "is_pad", "signal_voltage_type", "input_voltage", "output_voltage",
             "capacitance", "rise_capacitance", "fall_capacitance",
             "max_capacitance", "max_transition", "always_on")
# pin attributes that the Liberty syntax takes unquoted
PIN_WORDS = {"input_voltage", "output_voltage"}


class LibertyError(RuntimeError):
    pass


def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"value {value!r} is not finite")
    return format(value, ".10g")


def quoted(text):
    text = str(text)
    if '"' in text or "\n" in text:
        raise LibertyError(f"string {text!r} cannot be quoted in Liberty")
    return f'"{text}"'


def simple(name, value):
    if isinstance(value, bool):
        return f"{name} : {'true' if value else 'false'} ;"
    if isinstance(value, (int, float)):
        return f"{name} : {number(value)} ;"
    return f"{name} : {quoted(value)} ;"


def integral(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float) and value.is_integer():
        return str(int(value))
    return str(value)


# table checks

def numeric(values):
    """Nested lists of JSON numbers as a float array; None when anything else is inside."""
    def plain(item):
        if isinstance(item, list):
            return all(plain(inner) for inner in item)
        return isinstance(item, (int, float)) and not isinstance(item, bool)
    if not isinstance(values, list) or not plain(values):
        return None
    try:
        return np.asarray(values, dtype=float)
    except ValueError:
        return None


def grid(values, name, what, lowest, strict_lowest):
    array = numeric(values)
    if array is None:
        raise LibertyError(f"{what}: {name} is not a list of numbers")
    if array.ndim != 1 or array.size < 1:
        raise LibertyError(f"{what}: {name} is not a one-dimensional list")
    if not np.all(np.isfinite(array)):
        raise LibertyError(f"{what}: {name} holds a value that is not finite")
    if np.any(array < lowest) or (strict_lowest and np.any(array <= lowest)):
        bound = "above" if strict_lowest else "at least"
        raise LibertyError(f"{what}: every {name} point must be {bound} {lowest}: {array.tolist()}")
    if np.any(np.diff(array) <= 0):
        raise LibertyError(f"{what}: {name} is not strictly increasing: {array.tolist()}")
    return array


def covers(ours, kit_grid):
    """True when every kit point is one of ours (our grid may hold added points)."""
    for point in kit_grid:
        if not np.any(np.abs(ours - point) <= GRID_TOLERANCE * max(abs(point), 1e-12)):
            return False
    return True


def checked_arc(arc, ours):
    """Our arc entry from the tables file, checked against the plan arc; returns arrays."""
    what = arc["id"]
    for key in ("pin", "related_pin", "timing_type", "when"):
        if key in ours and ours[key] != arc.get(key):
            raise LibertyError(f"{what}: {key} is {ours[key]!r} in the tables and {arc.get(key)!r} in the plan")
    index_1 = grid(ours.get("index_1"), "index_1", what, 0.0, True)
    index_2 = grid(ours.get("index_2"), "index_2", what, 0.0, False)
    if not covers(index_1, arc["index_1"]) or not covers(index_2, arc["index_2"]):
        raise LibertyError(f"{what}: our index grids do not hold every point of the plan's grids")

    tables = ours.get("tables")
    if not isinstance(tables, dict):
        raise LibertyError(f"{what}: no tables")
    extra = set(tables) - set(arc["tables"])
    if extra:
        raise LibertyError(f"{what}: tables {sorted(extra)} are not in the plan")
    result = {}
    for name in arc["tables"]:
        if name not in tables:
            raise LibertyError(f"{what}: {name} is missing")
        values = numeric(tables[name])
        if values is None:
            raise LibertyError(f"{what} {name}: values are not a rectangular table of numbers")
        if values.shape != (index_1.size, index_2.size):
            raise LibertyError(f"{what} {name}: shape {values.shape} does not fit the "
                               f"{index_1.size} x {index_2.size} grid")
        if not np.all(np.isfinite(values)):
            raise LibertyError(f"{what} {name}: a value is not finite")
        # delays may be negative (PAD to IN with a slow input ramp), transitions never
        if name in SLEW_TABLES and np.any(values <= 0):
            raise LibertyError(f"{what} {name}: a transition is not positive")
        result[name] = values
    return index_1, index_2, result


def checked_capacitance(pin, entry):
    if not isinstance(entry, dict) or "capacitance" not in entry:
        raise LibertyError(f"pin {pin}: capacitance is missing from the tables")
    if ("rise_capacitance" in entry) != ("fall_capacitance" in entry):
        raise LibertyError(f"pin {pin}: rise_capacitance and fall_capacitance must come together")
    unknown = set(entry) - {"capacitance", "rise_capacitance", "fall_capacitance"}
    if unknown:
        raise LibertyError(f"pin {pin}: unknown entries {sorted(unknown)}")
    result = {}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if key not in entry:
            continue
        value = entry[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise LibertyError(f"pin {pin}: {key} {value!r} is not a positive number")
        result[key] = float(value)
    return result


# text

def table_text(name, template, index_1, index_2, values, indent):
    rows = [", ".join(number(v) for v in row) for row in values]
    lines = [f"{indent}{name} ({template}) {{",
             f'{indent}  index_1 ("{", ".join(number(v) for v in index_1)}") ;',
             f'{indent}  index_2 ("{", ".join(number(v) for v in index_2)}") ;']
    body = f', \\\n{indent}    '.join(f'"{row}"' for row in rows)
    lines.append(f"{indent}  values ( \\\n{indent}    {body} \\\n{indent}  ) ;")
    lines.append(f"{indent}}}")
    return lines


def template_name(shape):
    return f"tarnish_delay_{shape[0]}x{shape[1]}"


def header_lines(plan, library_name, templates, defines):
    header = plan["header"]
    lines = [f"library ({library_name}) {{"]
    lines.append(f'  technology ("{header.get("technology") or "cmos"}") ;')
    lines.append("  " + simple("delay_model", header["delay_model"]))
    for define in defines:
        lines.append(f"  define ({define}, pin, string) ;")

    for name, value in header["attributes"].items():
        if name == "default_fanout_load":
            continue
        lines.append("  " + simple(name, value))
    lines.append("  " + simple("default_fanout_load", DEFAULT_FANOUT_LOAD))
    scale, unit = header["capacitive_load_unit"]
    lines.append(f"  capacitive_load_unit ({number(scale)}, {unit}) ;")
    for name, volts in header["voltage_map"]:
        lines.append(f"  voltage_map ({name}, {number(volts)}) ;")

    conditions = dict(header["operating_conditions"])
    name = conditions.pop("name")
    lines.append(f"  operating_conditions ({quoted(name)}) {{")
    lines += ["    " + simple(key, value) if key != "tree_type" else f"    tree_type : {value} ;"
              for key, value in conditions.items()]
    lines.append("  }")
    lines.append("  " + simple("default_operating_conditions", header["default_operating_conditions"]))

    for kind in ("input_voltage", "output_voltage"):
        for group, values in header[kind].items():
            lines.append(f"  {kind} ({group}) {{")
            lines += [f"    {key} : {number(value)} ;" for key, value in values.items()]
            lines.append("  }")
    for type_name, values in header.get("types", {}).items():
        lines.append(f"  type ({type_name}) {{")
        lines += [f"    {key} : {integral(value)} ;" for key, value in values.items()]
        lines.append("  }")

    for shape in sorted(templates):
        lines.append(f"  lu_table_template ({template_name(shape)}) {{")
        lines.append("    variable_1 : input_net_transition ;")
        lines.append("    variable_2 : total_output_net_capacitance ;")
        lines.append(f'    index_1 ("{", ".join(str(i + 1) for i in range(shape[0]))}") ;')
        lines.append(f'    index_2 ("{", ".join(str(i + 1) for i in range(shape[1]))}") ;')
        lines.append("  }")
    return lines


def pin_lines(pin, function, capacitance, arcs, indent):
    lines = [f"{indent}pin ({quoted(pin['name'])}) {{"]
    values = dict(pin)
    values["function"] = function
    values.update(capacitance or {})
    for key in PIN_ORDER:
        value = values.get(key)
        if value is None:
            continue
        if key in PIN_WORDS:
            lines.append(f"{indent}  {key} : {value} ;")
        else:
            lines.append(f"{indent}  " + simple(key, value))

    for arc, (index_1, index_2, tables) in arcs:
        lines.append(f"{indent}  timing () {{")
        for key in ("related_pin", "timing_type", "timing_sense", "when", "sdf_cond"):
            if arc.get(key) is not None:
                lines.append(f"{indent}    " + simple(key, arc[key]))
        template = template_name((index_1.size, index_2.size))
        for name in arc["tables"]:
            lines += table_text(name, template, index_1, index_2, tables[name], indent + "    ")
        # A disabled output floats and has no edge, so the kit's scalar transitions of a disable
        # arc are written as the scalar zero that marks this. OpenSTA warns (1210) when they are left out.
        if arc["timing_type"].startswith("three_state_disable"):
            for name in arc.get("kit_scalar", {}):
                if name in SLEW_TABLES:
                    lines += [f"{indent}    {name} (scalar) {{", f'{indent}      values ("0") ;', f"{indent}    }}"]
        lines.append(f"{indent}  }}")
    lines.append(f"{indent}}}")
    return lines


def pad_grid(arc, pins, capacitances):
    """The plan arc with the grid that our tables must hold: for a table driven at a pad, the kit's
    board loads plus our stated pad capacitance."""
    pin = pins.get(arc["pin"]) or {}
    if not pin.get("is_pad"):
        return arc
    own = (capacitances.get(arc["pin"]) or {}).get("capacitance")
    try:
        kit = kitlib.kit_pad_capacitance({"pins": [pin]}, arc["pin"])
        if own is None:
            raise kitlib.PlanError(f"the tables state no capacitance of {arc['pin']}")
        return {**arc, "index_2": kitlib.pad_index(arc["index_2"], kit, own)}
    except kitlib.PlanError as error:
        raise LibertyError(f"{arc['id']}: {error}") from None


def pad_limit(pin, capacitance, arcs):
    """The pin with a pad's max_capacitance at the kit's largest board load: the kit's value less the
    kit's stated pad capacitance plus ours, as our index of a table driven at the pad is. Every such
    table's last index must lie within it."""
    limit = pin.get("max_capacitance")
    if not pin.get("is_pad") or limit is None:
        return pin
    kit = (pin.get("kit_capacitance") or {}).get("capacitance")
    own = (capacitance or {}).get("capacitance")
    if kit is None or own is None:
        raise LibertyError(f"pin {pin['name']}: max_capacitance needs the kit's and our own capacitance "
                           f"(kit {kit!r}, ours {own!r})")
    shifted = float(limit) - float(kit) + float(own)
    for arc, (_, index_2, _) in arcs:
        if float(index_2[-1]) > shifted * (1 + GRID_TOLERANCE):
            raise LibertyError(f"{arc['id']}: last index {float(index_2[-1]):g} lies above {pin['name']}'s "
                               f"max_capacitance {shifted:g}")
    return {**pin, "max_capacitance": shifted}


def comment_lines(cell, corner_name, plan, notes, view_):
    lines = ["/*", f" * {cell} at {corner_name}, generated by tarnish.liberty.",
             f" * Header facts from {plan['source']['file']} (sha256 {plan['source']['sha256']}).",
             " * Timing tables and pin capacitances are our own ngspice measurements.",
             f" * netlist view : {view_}"]
    for note in notes:
        for line in str(note).splitlines():
            if "*/" in line:
                raise LibertyError(f"a note holds a comment end: {line!r}")
            lines.append(f" * {line}".rstrip())
    lines.append(" */")
    return lines


def render(cell, corner_name, plan, tables, functions, library_name, notes):
    if plan.get("cell") != cell or tables.get("cell") != cell:
        raise LibertyError(f"plan ({plan.get('cell')}) and tables ({tables.get('cell')}) are not for {cell}")
    if plan.get("corner") != corner_name or tables.get("corner") != corner_name:
        raise LibertyError(f"plan ({plan.get('corner')}) and tables ({tables.get('corner')}) "
                           f"are not for {corner_name}")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", library_name):
        raise LibertyError(f"library name {library_name!r} is not a plain identifier")
    view_ = tables.get("view")
    if view_ not in corners.VIEWS:
        raise LibertyError(f"the tables of {cell} at {corner_name} record no netlist view ({view_!r})")

    pins = {pin["name"]: pin for pin in plan["pins"]}
    unknown = (set(functions) | set(tables.get("pins", {}))) - set(pins)
    if unknown:
        raise LibertyError(f"functions or capacitances name pins that the plan does not have: {sorted(unknown)}")

    ours = {}
    for arc in tables.get("arcs", []):
        if arc.get("id") in ours:
            raise LibertyError(f"arc {arc.get('id')} is given twice in the tables")
        ours[arc.get("id")] = arc
    built = [arc for arc in plan["arcs"] if arc["state"] == "built"]
    if not built:
        raise LibertyError(f"the plan of {cell} has no built arc")
    capacitances = {name: checked_capacitance(name, entry) for name, entry in tables.get("pins", {}).items()}
    per_pin, templates = {}, set()
    for arc in built:
        if arc["id"] not in ours:
            raise LibertyError(f"built arc {arc['id']} is missing from the tables")
        checked = checked_arc(pad_grid(arc, pins, capacitances), ours[arc["id"]])
        templates.add((checked[0].size, checked[1].size))
        per_pin.setdefault(arc["pin"], []).append((arc, checked))
    stray = set(ours) - {arc["id"] for arc in built}
    if stray:
        raise LibertyError(f"the tables hold arcs that the plan does not build: {sorted(stray)}")

    defines = ["signal_voltage_type"] if any(pin.get("signal_voltage_type") for pin in plan["pins"]) else []

    lines = comment_lines(cell, corner_name, plan, notes, view_)
    lines += header_lines(plan, library_name, templates, defines)
    lines.append(f"  cell ({quoted(cell)}) {{")
    for key, value in plan["cell_attributes"].items():
        lines.append("    " + simple(key, value))
    for pg in plan["pg_pins"]:
        lines.append(f"    pg_pin ({quoted(pg['name'])}) {{")
        lines += [f"      " + simple(key, value) for key, value in pg.items() if key != "name"]
        lines.append("    }")

    def one_pin(pin, indent):
        function = functions.get(pin["name"]) or pin.get("function")
        arcs = per_pin.get(pin["name"], [])
        pin = pad_limit(pin, capacitances.get(pin["name"]), arcs)
        return pin_lines(pin, function, capacitances.get(pin["name"]), arcs, indent)

    buses = {bus["name"]: bus for bus in plan.get("buses", [])}
    written_buses = set()
    for pin in plan["pins"]:
        bus = pin.get("bus")
        if bus is None:
            lines += one_pin(pin, "    ")
            continue
        if bus in written_buses:
            continue
        written_buses.add(bus)
        lines.append(f"    bus ({bus}) {{")
        for key, value in buses[bus]["attributes"].items():
            lines.append(f"      {key} : {value} ;")
        for member in plan["pins"]:
            if member.get("bus") == bus:
                lines += one_pin(member, "      ")
        lines.append("    }")
    lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n", per_pin, capacitances


# read back

def readback(text, cell, per_pin, capacitances):
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"liberty-parser cannot read the written file: {error}") from None
    cells = [g for g in library.get_groups("cell") if g.args and str(getattr(g.args[0], "value", g.args[0])) == cell]
    if len(cells) != 1:
        raise LibertyError(f"the written file holds {len(cells)} cells named {cell}")
    pins = {}
    for group in cells[0].groups:
        members = group.groups if group.group_name == "bus" else [group]
        for member in members:
            if member.group_name == "pin":
                pins[str(getattr(member.args[0], "value", member.args[0]))] = member

    for name, expected in capacitances.items():
        for key, value in expected.items():
            read = pins[name].get(key)
            if read is None or not math.isclose(float(read), value, rel_tol=READBACK_TOLERANCE):
                raise LibertyError(f"pin {name}: {key} reads back as {read}, written {value}")

    for name, arcs in per_pin.items():
        groups = pins[name].get_groups("timing")
        if len(groups) != len(arcs):
            raise LibertyError(f"pin {name}: {len(groups)} timing groups read back, {len(arcs)} written")
        for group, (arc, (index_1, index_2, tables)) in zip(groups, arcs):
            related = group.get("related_pin")
            if related is None or related.value != arc["related_pin"]:
                raise LibertyError(f"{arc['id']}: related_pin reads back as {related}")
            for table in arc["tables"]:
                read = group.get_group(table)
                for key, expected in (("index_1", index_1), ("index_2", index_2), ("values", tables[table])):
                    got = read.get_array(key)
                    if got.size != np.size(expected) or not np.allclose(got.reshape(np.shape(expected)), expected,
                                                                        rtol=READBACK_TOLERANCE, atol=0):
                        raise LibertyError(f"{arc['id']} {table}: {key} does not read back as written")


def opensta(path, library_name, cell):
    sta = shutil.which("sta")
    if not sta:
        raise LibertyError("OpenSTA (sta) is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "read.tcl"
        script.write_text(f"read_liberty {{{Path(path).resolve()}}}\n"
                          f"puts \"{READ_MARK} [llength [get_lib_cells {{{library_name}/{cell}}}]]\"\n")
        try:
            result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                    capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise LibertyError(f"OpenSTA did not finish reading {Path(path).name} in 300 s") from None
    output = (result.stdout + result.stderr).splitlines()
    problems = [line for line in output if line.strip() and line.strip() != f"{READ_MARK} 1"]
    if result.returncode != 0 or problems or f"{READ_MARK} 1" not in output:
        shown = "\n".join(problems) or f"exit status {result.returncode}, no read mark"
        raise LibertyError(f"OpenSTA does not read {Path(path).name} cleanly:\n{shown}")


def header_view(path):
    """The netlist view that a library's header comment names, or None."""
    with open(path) as handle:
        for line in handle:
            found = VIEW_LINE.match(line)
            if found:
                return found.group(1)
            if line.strip() == "*/" or line.lstrip().startswith("library"):
                return None
    return None


def write(cell, corner_name, plan, tables, functions, library_name, out_path, notes=()):
    """Write, read back and keep one Liberty file; raises LibertyError and keeps nothing on a problem."""
    # Drop the library of an earlier run first. The STA and signoff steps glob build/lib, so a stale
    # file left after any failure below would be read as this run's.
    out_path = Path(out_path)
    out_path.unlink(missing_ok=True)

    try:
        text, per_pin, capacitances = render(cell, corner_name, plan, tables, functions or {}, library_name, notes)
    except KeyError as missing:
        raise LibertyError(f"{cell} at {corner_name}: the plan or tables hold no {missing}") from None
    readback(text, cell, per_pin, capacitances)

    out_path.parent.mkdir(parents=True, exist_ok=True)
    trial = out_path.with_name(out_path.name + ".trial")
    trial.write_text(text)
    try:
        opensta(trial, library_name, cell)
    except Exception:
        os.replace(trial, out_path.with_name(out_path.name + ".rejected"))
        raise
    os.replace(trial, out_path)
    return out_path
