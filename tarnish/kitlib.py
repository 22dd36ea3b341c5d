"""Plan stage: read a pad's shipped Liberty into build/plan/CELL.CORNER.json."""

import hashlib
import json
import math
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from . import corners, envelope, kit

DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
TIMING_TABLES = DELAY_TABLES + SLEW_TABLES
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

BUILT_TYPES = {
    "combinational", "combinational_rise", "combinational_fall",
    "three_state_enable", "three_state_enable_rise", "three_state_enable_fall",
    "three_state_disable", "three_state_disable_rise", "three_state_disable_fall",
}
CONSTRAINT_TYPES = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "skew_rising", "skew_falling", "nochange_high_high", "nochange_high_low",
    "nochange_low_high", "nochange_low_low", "min_pulse_width", "minimum_period",
}

# header attributes that describe the kit's own file or its simulator, never ours
KIT_FILE_ATTRIBUTES = {"revision", "date", "library_features"}

LIBRARY_GROUPS = {"lu_table_template", "power_lut_template", "input_voltage", "output_voltage",
                  "operating_conditions", "type", "cell"}
CELL_ATTRIBUTES = {"area", "is_macro_cell", "pad_cell", "dont_use", "dont_touch", "interface_timing"}
PIN_FIELDS = ("direction", "related_power_pin", "related_ground_pin", "function", "three_state",
              "is_pad", "signal_voltage_type", "input_voltage", "output_voltage",
              "max_capacitance", "max_transition", "always_on")
PIN_CAPACITANCE = ("capacitance", "rise_capacitance", "fall_capacitance")
PIN_CONSTRAINTS = ("min_pulse_width_high", "min_pulse_width_low", "min_period")
TIMING_FIELDS = ("related_pin", "timing_type", "timing_sense", "when", "sdf_cond")

REASONS = {
    "internal_power": "power tables are not characterised yet; the library states timing and pin capacitance only",
    "leakage_power": "leakage is not characterised yet; cell_leakage_power and the leakage_power states are not written",
    "constraint": "constraint tables are not characterised yet",
    "unselected": "not among the arcs that the pad's envelope builds so far",
}


class PlanError(RuntimeError):
    pass


def plain(value):
    """liberty-parser value to a JSON value (strings, floats, booleans)."""
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, str):
        if value == "true":
            return True
        if value == "false":
            return False
        return value
    if isinstance(value, bool):
        return value
    if isinstance(value, (int, float)):
        number = float(value)
        if not math.isfinite(number):
            raise PlanError(f"value {value!r} is not finite")
        return number
    if isinstance(value, list):
        return [plain(item) for item in value]
    return str(value)


def name_of(group):
    if len(group.args) != 1:
        raise PlanError(f"{group.group_name} group has {len(group.args)} names: {group.args}")
    return str(plain(group.args[0]))


def numbers(text, what):
    try:
        values = [float(part) for part in str(text).replace("\\", " ").split(",") if part.strip()]
    except ValueError:
        raise PlanError(f"{what}: unreadable numbers {text!r}") from None
    if not values or not all(math.isfinite(v) for v in values):
        raise PlanError(f"{what}: empty or non-finite numbers {text!r}")
    return values


def index_of(group, key, templates, what):
    texts = group.get_attributes(key)
    if not texts:
        return templates.get(name_of(group), {}).get(key)
    if len(texts) != 1 or len(texts[0]) != 1:
        raise PlanError(f"{what}: {key} is given {len(texts)} times")
    grid = numbers(plain(texts[0][0]), f"{what} {key}")
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise PlanError(f"{what}: {key} is not strictly increasing: {grid}")
    return grid


def table_values(group, what):
    rows = group.get_attributes("values")
    if len(rows) != 1:
        raise PlanError(f"{what}: {len(rows)} values attributes")
    return [numbers(plain(row), f"{what} values") for row in rows[0]]


def read_table(group, templates, what):
    """One timing table: ("grid", index_1, index_2, values) or ("scalar", value)."""
    if name_of(group) == "scalar":
        rows = table_values(group, what)
        if len(rows) != 1 or len(rows[0]) != 1:
            raise PlanError(f"{what}: scalar table holds {rows}")
        return ("scalar", rows[0][0])
    template = name_of(group)
    if template not in templates:
        raise PlanError(f"{what}: template {template} is not defined")
    if templates[template]["variables"] != DELAY_VARIABLES:
        raise PlanError(f"{what}: template {template} has variables {templates[template]['variables']}, "
                        f"not {DELAY_VARIABLES}")
    index_1 = index_of(group, "index_1", templates, what)
    index_2 = index_of(group, "index_2", templates, what)
    if index_1 is None or index_2 is None:
        raise PlanError(f"{what}: only two-dimensional tables are handled")
    rows = table_values(group, what)
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        shape = [len(row) for row in rows]
        raise PlanError(f"{what}: values rows {shape} do not fit a {len(index_1)} x {len(index_2)} grid")
    return ("grid", index_1, index_2, rows)


def read_templates(library):
    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = name_of(group)
        entry = {"variables": (plain(group.get("variable_1")), plain(group.get("variable_2")))}
        for key in ("index_1", "index_2"):
            texts = group.get_attributes(key)
            if texts:
                entry[key] = numbers(plain(texts[0][0]), f"template {name} {key}")
        templates[name] = entry
    return templates


# header

def read_header(library):
    defined = {define.attribute_name for define in library.defines}
    attributes, kit_only = {}, []
    voltage_map, capacitive_load_unit, technology, default_conditions = [], None, None, None
    for attribute in library.attributes:
        name, value = attribute.name, attribute.value
        if name == "voltage_map":
            voltage_map.append([str(plain(value[0])), plain(value[1])])
        elif name == "capacitive_load_unit":
            capacitive_load_unit = [plain(value[0]), str(plain(value[1]))]
        elif name == "technology":
            technology = str(plain(value[0]))
        elif name == "default_operating_conditions":
            default_conditions = str(plain(value))
        elif name in defined or name in KIT_FILE_ATTRIBUTES:
            kit_only.append(name)
        elif isinstance(value, list):
            raise PlanError(f"library attribute {name} is a complex attribute the plan does not handle")
        else:
            attributes[name] = plain(value)

    for required in ("time_unit", "voltage_unit", "current_unit", "delay_model",
                     "input_threshold_pct_rise", "input_threshold_pct_fall",
                     "output_threshold_pct_rise", "output_threshold_pct_fall",
                     "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                     "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        if required not in attributes:
            raise PlanError(f"library has no {required}")
    if capacitive_load_unit is None:
        raise PlanError("library has no capacitive_load_unit")
    delay_model = attributes.pop("delay_model")

    conditions = {}
    for group in library.get_groups("operating_conditions"):
        conditions[name_of(group)] = {a.name: plain(a.value) for a in group.attributes}
    if default_conditions is None and len(conditions) == 1:
        default_conditions = next(iter(conditions))
    if default_conditions not in conditions:
        raise PlanError(f"default operating conditions {default_conditions!r} not among {list(conditions)}")

    def voltage_groups(kind):
        return {name_of(g): {a.name: plain(a.value) for a in g.attributes} for g in library.get_groups(kind)}

    types = {name_of(g): {a.name: plain(a.value) for a in g.attributes} for g in library.get_groups("type")}

    return {
        "library": name_of(library),
        "technology": technology,
        "delay_model": delay_model,
        "attributes": attributes,
        "capacitive_load_unit": capacitive_load_unit,
        "voltage_map": voltage_map,
        "operating_conditions": {"name": default_conditions, **conditions[default_conditions]},
        "default_operating_conditions": default_conditions,
        "input_voltage": voltage_groups("input_voltage"),
        "output_voltage": voltage_groups("output_voltage"),
        "types": types,
        "kit_only": sorted(kit_only),
    }


# pins and timing groups

def read_pin(group, bus=None):
    """Pin entry and the pin-level constraints (minimum pulse widths) it states."""
    name = name_of(group)
    found, capacitance, constraints = {}, {}, []
    for attribute in group.attributes:
        key = attribute.name
        if key in PIN_FIELDS:
            found[key] = plain(attribute.value)
        elif key in PIN_CAPACITANCE:
            capacitance[key] = plain(attribute.value)
        elif key in PIN_CONSTRAINTS:
            constraints.append({"id": f"{name}_{key}", "pin": name, "related_pin": None, "timing_type": key,
                                "tables": [], "state": "not built yet", "reason": REASONS["constraint"]})
        else:
            raise PlanError(f"pin {name}: attribute {key} is not handled")
    pin = {"name": name, **{key: found.get(key) for key in PIN_FIELDS}}
    if pin["always_on"] is None:
        pin["always_on"] = False
    pin["has_capacitance"] = bool(capacitance)
    pin["kit_capacitance"] = capacitance or None
    pin["bus"] = bus
    return pin, constraints


def read_timing(group, pin):
    fields = {key: None for key in TIMING_FIELDS}
    for attribute in group.attributes:
        if attribute.name not in TIMING_FIELDS:
            raise PlanError(f"pin {pin}: timing attribute {attribute.name} is not handled")
        fields[attribute.name] = plain(attribute.value)
    if fields["related_pin"] is None:
        raise PlanError(f"pin {pin}: timing group without related_pin")
    if fields["timing_type"] is None:
        fields["timing_type"] = "combinational"
    for key in ("when", "sdf_cond"):
        if fields[key] is not None:
            fields[key] = fields[key].strip()
    return fields, [(table.group_name, table) for table in group.groups]


def arc_entry(fields, tables, pin, templates, what):
    entry = {"id": what, "pin": pin, **fields}
    names = [name for name, _ in tables]
    unknown = [name for name in names if name not in TIMING_TABLES]
    if unknown:
        raise PlanError(f"{what}: tables {unknown} are not handled")
    if len(set(names)) != len(names):
        raise PlanError(f"{what}: a table is given twice")

    grids, kit_values, scalars = None, {}, {}
    for name, table in tables:
        read = read_table(table, templates, f"{what} {name}")
        if read[0] == "scalar":
            scalars[name] = read[1]
            continue
        _, index_1, index_2, values = read
        if grids is None:
            grids = (index_1, index_2)
        elif grids != (index_1, index_2):
            raise PlanError(f"{what}: {name} has other index grids than the first table")
        kit_values[name] = values

    entry["tables"] = [name for name in names if name in kit_values]
    entry["index_1"], entry["index_2"] = grids if grids else (None, None)
    entry["kit"] = kit_values
    if scalars:
        entry["kit_scalar"] = scalars
    if fields["timing_type"] in BUILT_TYPES and kit_values:
        entry["state"], entry["reason"] = "built", ""
    elif not kit_values:
        entry["state"], entry["reason"] = "not built yet", "the kit states no delay or slew table on a grid"
    else:
        entry["state"] = "not built yet"
        entry["reason"] = f"timing type {fields['timing_type']} is not characterised yet"
    return entry


def constraint_entry(fields, tables, pin, ident):
    return {"id": ident, "pin": pin, **fields, "tables": [name for name, _ in tables],
            "state": "not built yet", "reason": REASONS["constraint"]}


def read_cell(library, cell, templates):
    found = [g for g in library.get_groups("cell") if g.args and str(plain(g.args[0])) == cell]
    if len(found) != 1:
        raise PlanError(f"library {name_of(library)} holds {len(found)} cells named {cell}")
    group = found[0]

    attributes, leakage = {}, 0
    for attribute in group.attributes:
        if attribute.name in CELL_ATTRIBUTES:
            attributes[attribute.name] = plain(attribute.value)
        elif attribute.name == "cell_leakage_power":
            leakage += 1
        else:
            raise PlanError(f"cell attribute {attribute.name} is not handled")

    pg_pins, pin_groups, buses, internal_power = [], [], [], 0
    for sub in group.groups:
        kind = sub.group_name
        if kind == "pg_pin":
            entry = {"name": name_of(sub)}
            entry.update({a.name: plain(a.value) for a in sub.attributes})
            pg_pins.append(entry)
        elif kind == "pin":
            pin_groups.append((sub, None))
        elif kind == "bus":
            bus_name = name_of(sub)
            buses.append({"name": bus_name, "attributes": {a.name: plain(a.value) for a in sub.attributes}})
            for inner in sub.groups:
                if inner.group_name != "pin":
                    raise PlanError(f"bus {bus_name}: group {inner.group_name} is not handled")
                pin_groups.append((inner, bus_name))
        elif kind == "leakage_power":
            leakage += 1
        else:
            raise PlanError(f"cell group {kind} is not handled")

    pins, arcs, constraints, pair_count, constraint_count = [], [], [], {}, {}
    for sub, bus in pin_groups:
        pin, pin_constraints = read_pin(sub, bus)
        pins.append(pin)
        constraints.extend(pin_constraints)
        for inner in sub.groups:
            if inner.group_name == "internal_power":
                internal_power += 1
                continue
            if inner.group_name != "timing":
                raise PlanError(f"pin {pin['name']}: group {inner.group_name} is not handled")
            fields, tables = read_timing(inner, pin["name"])
            related = fields["related_pin"]
            names = {name for name, _ in tables}
            if fields["timing_type"] in CONSTRAINT_TYPES or names & set(CONSTRAINT_TABLES):
                ident = f"{related}_to_{pin['name']}_{fields['timing_type']}"
                count = constraint_count.get(ident, 0)
                constraint_count[ident] = count + 1
                if count:
                    ident = f"{ident}_{count}"
                constraints.append(constraint_entry(fields, tables, pin["name"], ident))
                continue
            count = pair_count.get((related, pin["name"]), 0)
            pair_count[(related, pin["name"])] = count + 1
            arcs.append(arc_entry(fields, tables, pin["name"], templates, f"{related}_to_{pin['name']}_{count}"))

    not_built = []
    if internal_power:
        not_built.append({"group": "internal_power", "count": internal_power, "state": "not built yet",
                          "reason": REASONS["internal_power"]})
    if leakage:
        not_built.append({"group": "leakage_power", "count": leakage, "state": "not built yet",
                          "reason": REASONS["leakage_power"]})
    return attributes, pg_pins, buses, pins, arcs, constraints, not_built


def read(path, cell):
    """Plan body from one Liberty file; raises PlanError on anything it cannot place."""
    path = Path(path)
    data = path.read_bytes()
    try:
        library = parse_liberty(data.decode("utf-8"))
    except Exception as error:
        raise PlanError(f"{path.name}: Liberty does not parse: {error}") from None
    if library.group_name != "library":
        raise PlanError(f"{path.name}: top group is {library.group_name}, not library")
    for group in library.groups:
        if group.group_name not in LIBRARY_GROUPS:
            raise PlanError(f"{path.name}: library group {group.group_name} is not handled")

    templates = read_templates(library)
    header = read_header(library)
    attributes, pg_pins, buses, pins, arcs, constraints, not_built = read_cell(library, cell, templates)

    names = {pin["name"] for pin in pins}
    for arc in arcs + constraints:
        for name in str(arc["related_pin"] or "").split():
            if name not in names:
                raise PlanError(f"{arc['id']}: related pin {name} is not a pin of {cell}")
    if not arcs:
        raise PlanError(f"{path.name}: {cell} has no timing arc")

    return {
        "source": {"file": path.name, "sha256": hashlib.sha256(data).hexdigest()},
        "header": header,
        "cell_attributes": attributes,
        "pg_pins": pg_pins,
        "buses": buses,
        "pins": pins,
        "arcs": arcs,
        "constraints": constraints,
        "not_built": not_built,
    }


def selection(cell):
    """The envelope's [[build]] entries (related_pin, pin, when), or None where it builds every arc."""
    path = envelope.HERE / f"{cell}.toml"
    if not path.is_file():
        return None
    with path.open("rb") as handle:
        entries = tomllib.load(handle).get("build")
    if entries is None:
        return None
    chosen = []
    for entry in entries:
        if set(entry) != {"related_pin", "pin", "when"}:
            raise PlanError(f"{path.name}: a build entry needs related_pin, pin and when, not {sorted(entry)}")
        chosen.append((entry["related_pin"], entry["pin"], " ".join(entry["when"].split())))
    return chosen


def select(arcs, chosen):
    """Keep built only the arcs that CHOSEN names; each entry must match exactly one built arc."""
    if chosen is None:
        return arcs

    def key(arc):
        return (arc["related_pin"], arc["pin"], " ".join(unwrap(arc.get("when") or "").split()))

    for wanted in chosen:
        found = [arc for arc in arcs if key(arc) == wanted and arc["state"] == "built"]
        if len(found) != 1:
            raise PlanError(f"the build entry {wanted} matches {len(found)} arcs of a built type")
    for arc in arcs:
        if arc["state"] == "built" and key(arc) not in chosen:
            arc["state"], arc["reason"] = "not built yet", REASONS["unselected"]
    return arcs


def unwrap(text):
    text = text.strip()
    while text.startswith("(") and text.endswith(")"):
        text = text[1:-1].strip()
    return text


def plan(cell, corner_name, source=None):
    """Write build/plan/CELL.CORNER.json from the shipped Liberty of the corner's timing corner."""
    corner = corners.corner(corner_name)
    out = corners.plan(cell, corner.name)
    out.unlink(missing_ok=True)

    path = Path(source) if source else kit.kit_lib(cell, corner.base)
    if not path.is_file():
        raise FileNotFoundError(path)
    body = read(path, cell)
    select(body["arcs"], selection(cell))
    result = {"cell": cell, "corner": corner.name, "base_corner": corner.base, **body}

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    return result


def load(cell, corner_name):
    path = corners.plan(cell, corner_name)
    if not path.is_file():
        raise FileNotFoundError(f"no plan for {cell} at {corner_name} ({path}); run the plan stage first")
    return json.loads(path.read_text())


# load on PAD

def kit_pad_capacitance(plan, name):
    """The capacitance that the kit's library states on the pad pin NAME, in its load unit."""
    pins = [pin for pin in plan.get("pins", []) if pin.get("name") == name]
    if len(pins) != 1 or not pins[0].get("is_pad"):
        raise PlanError(f"the plan has no pad pin {name}")
    value = (pins[0].get("kit_capacitance") or {}).get("capacitance")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PlanError(f"{name}: the kit states no positive capacitance ({value!r})")
    return float(value)


def board_loads(kit_index, kit_capacitance):
    """The board loads of a table driven at a pad: each of the kit's indexes, which are total net
    capacitance, less the kit's stated pad capacitance."""
    loads = []
    for index in kit_index:
        if not math.isfinite(index) or index < kit_capacitance:
            raise PlanError(f"kit index {index!r} lies below the kit's own pad capacitance {kit_capacitance:g}")
        loads.append(index - kit_capacitance)
    return loads


def pad_index(kit_index, kit_capacitance, own_capacitance):
    """Our index of a table driven at a pad: the board load of each kit index plus our own stated pad
    capacitance, so that OpenSTA, which adds the pin's capacitance to the board load, reads our table
    and the kit's at the same board load."""
    if not math.isfinite(own_capacitance) or own_capacitance <= 0:
        raise PlanError(f"our pad capacitance {own_capacitance!r} is not positive")
    return [load + own_capacitance for load in board_loads(kit_index, kit_capacitance)]
