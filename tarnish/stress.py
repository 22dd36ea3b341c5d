"""Hot-carrier Age of every transistor of a pad under a mission profile, by the quasi-static method."""

import argparse
import csv
import functools
import math
import multiprocessing
import re
import resource
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import jinja2

from . import corners, envelope, kit, netlist, spice

DECKS = Path(__file__).parent / "decks"
SECONDS_PER_YEAR = 365.25 * 86400.0

# The table's DC lifetimes are read as typical silicon at room temperature, so H comes from
# tt at 25 C whatever the use class, and process and temperature act through Isub.
REFERENCE_PROCESS = "tt"
REFERENCE_TEMP_C = 25.0

# duty-factor windows of equations 16 and 17
DRAIN_WINDOW = 0.9
GATE_OVERDRIVE = 0.3
GATE_SPAN = 1.5
# Equation 16 multiplies the NMOS window time by 8 because Age goes as Id^-(m-1) and the drain
# current while switching is lower than under DC stress. The weighted time is capped at the cycle,
# so a device that sits in its window all cycle ages exactly as the same bias held as an idle state.
DUTY_WEIGHT = {"n": 8.0, "p": 1.0}

INTEGRAL = ("equation 4", "equation 6, W_g = 0")
WINDOW = ("equation 16", "equation 17")
LAWS = ("exponential_inverse_vds",)

PEAK = re.compile(r"Maximum ngspice program size\s*=\s*([\d.]+)\s*MB", re.IGNORECASE)
MISSING_VECTOR = re.compile(r"is not available|no such device", re.IGNORECASE)


class StressError(RuntimeError):
    pass


# profile

@dataclass(frozen=True)
class UseClass:
    name: str
    corners: tuple
    process: str
    temperature: float
    vccd: float
    vddio: float


@dataclass(frozen=True)
class IdleState:
    name: str
    share: float
    levels: dict


@dataclass
class PadUse:
    cell: str
    signal: str
    asserted_level: int
    asserted_share: float
    toggle_rate: float
    active_fraction: float
    edge: float
    source_ohm: float
    levels: dict
    loads: dict
    idle: list
    settle: float
    cycles: int
    max_step: float
    reltol: float

    @property
    def period(self):
        return 1.0 / self.toggle_rate

    @property
    def released_level(self):
        return 1 - self.asserted_level


@dataclass
class Profile:
    name: str
    lifetime_s: float
    cells: list
    corners: list
    use_classes: dict
    pads: dict

    def use_class(self, name):
        try:
            return self.use_classes[name]
        except KeyError:
            raise StressError(f"profile {self.name} has no use class {name!r}") from None

    def pad(self, cell):
        try:
            return self.pads[cell]
        except KeyError:
            raise StressError(f"profile {self.name} does not say how {cell} is used") from None


def _get(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise StressError(f"{where}: no {key}")
    return table[key]


def _number(table, key, where, low=None, high=None, above=None):
    value = _get(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StressError(f"{where}: {key} is not a number ({value!r})")
    if above is not None and not value > above:
        raise StressError(f"{where}: {key} = {value} must be above {above}")
    if low is not None and value < low:
        raise StressError(f"{where}: {key} = {value} is below {low}")
    if high is not None and value > high:
        raise StressError(f"{where}: {key} = {value} is above {high}")
    return float(value)


def _logic(value, where):
    if isinstance(value, bool) or value not in (0, 1):
        raise StressError(f"{where}: logic level must be 0 or 1, not {value!r}")
    return int(value)


def _use_class(name, data):
    where = f"use class {name}"
    supplies = _get(data, "supplies", where)
    process = _get(data, "process", where)
    if process not in corners.BASE:
        raise StressError(f"{where}: unknown process {process!r}")
    listed = _get(data, "corners", where)
    for base in listed:
        if base not in corners.BASE:
            raise StressError(f"{where}: unknown timing corner {base!r}")
    return UseClass(name=name, corners=tuple(listed), process=process,
                    temperature=_number(data, "temperature_c", where, low=-273.15),
                    vccd=_number(supplies, "vccd", where, above=0),
                    vddio=_number(supplies, "vddio", where, above=0))


def _pad_use(cell, data):
    where = f"use of {cell}"
    signal = _get(data, "signal", where)
    levels = {pin: _logic(v, f"{where}, level of {pin}") for pin, v in data.get("levels", {}).items()}
    if signal in levels:
        raise StressError(f"{where}: {signal} is both the use signal and a static level")
    loads = {pin: _number(data["loads"], pin, f"{where}, loads", above=0) for pin in data.get("loads", {})}
    stress = _get(data, "stress", where)
    pad = PadUse(
        cell=cell, signal=signal,
        asserted_level=_logic(_get(data, "asserted_level", where), where),
        asserted_share=_number(data, "asserted_share", where, above=0, high=1),
        toggle_rate=_number(data, "toggle_rate_hz", where, above=0),
        active_fraction=_number(data, "active_fraction", where, low=0, high=1),
        edge=_number(data, "edge_s", where, above=0),
        source_ohm=_number(data, "source_ohm", where, above=0),
        levels=levels, loads=loads, idle=[],
        settle=_number(stress, "settle_s", f"{where}, stress", low=0),
        cycles=int(_number(stress, "cycles", f"{where}, stress", low=1)),
        max_step=_number(stress, "max_step_s", f"{where}, stress", above=0),
        reltol=_number(stress, "reltol", f"{where}, stress", above=0, high=0.01))
    low_time = pad.asserted_share * pad.period
    if pad.edge >= low_time or pad.edge >= pad.period - low_time:
        raise StressError(f"{where}: a {pad.edge:g} s edge does not fit a {pad.period:g} s cycle "
                          f"asserted for {pad.asserted_share:g} of it")
    if pad.cycles != _get(stress, "cycles", where):
        raise StressError(f"{where}: cycles must be a whole number")

    # idle states: one may leave out its share and take what the others leave
    states, open_shares = [], []
    driven = {signal, *levels}
    for index, item in enumerate(data.get("idle", [])):
        name = _get(item, "name", f"{where}, idle state {index + 1}")
        here = f"{where}, idle state {name}"
        state_levels = {pin: _logic(v, f"{here}, {pin}") for pin, v in _get(item, "levels", here).items()}
        for pin in state_levels:
            if pin not in driven:
                raise StressError(f"{here}: {pin} is not driven by the use pattern or its levels")
        if signal not in state_levels:
            raise StressError(f"{here}: no level for {signal}")
        share = _number(item, "share", here, low=0, high=1) if "share" in item else None
        if share is None:
            open_shares.append(name)
        states.append([name, share, state_levels])
    if len(open_shares) > 1:
        raise StressError(f"{where}: idle states {', '.join(open_shares)} all leave out their share")
    given = sum(s[1] for s in states if s[1] is not None)
    rest = 1.0 - pad.active_fraction - given
    if rest < -1e-12:
        raise StressError(f"{where}: active fraction and idle shares add up to {1.0 - rest:g} of the lifetime")
    for state in states:
        if state[1] is None:
            state[1] = max(rest, 0.0)
    pad.idle = [IdleState(name, share, levels_) for name, share, levels_ in states]
    return pad


def load_profile(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no mission profile at {path}")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    where = f"profile {path.name}"
    classes = {name: _use_class(name, item) for name, item in _get(data, "use_class", where).items()}
    pads = {cell: _pad_use(cell, item) for cell, item in data.get("pad", {}).items()}
    profile = Profile(name=_get(data, "name", where),
                      lifetime_s=_number(data, "lifetime_years", where, above=0) * SECONDS_PER_YEAR,
                      cells=list(_get(data, "cells", where)), corners=list(_get(data, "corners", where)),
                      use_classes=classes, pads=pads)
    for cell in profile.cells:
        profile.pad(cell)
    served = {}
    for use in classes.values():
        for base in use.corners:
            if base in served:
                raise StressError(f"{where}: corner {base} is in use classes {served[base]} and {use.name}")
            served[base] = use.name
    for base in profile.corners:
        if base not in served:
            raise StressError(f"{where}: corner {base} is in no use class")
    return profile


# age table

@dataclass(frozen=True)
class Kind:
    name: str
    polarity: str
    exponent: float
    vgs: float
    vds: float
    lifetime_s: float
    law: str
    b_v: float

    def acceleration(self, vds):
        """Lifetime at the reference |Vds| over lifetime at |vds|; 0 at vds = 0."""
        vds = abs(vds)
        if vds == 0:
            return 0.0
        return math.exp(-self.b_v * (1.0 / vds - 1.0 / self.vds))

    def lifetime(self, vds):
        factor = self.acceleration(vds)
        return math.inf if factor == 0 else self.lifetime_s / factor


def _kinds(data):
    if "kind" in data and isinstance(data["kind"], dict):
        return data["kind"]
    return {name: item for name, item in data.items() if isinstance(item, dict) and "polarity" in item}


def load_age_table(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no age table at {path}")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    kinds = {}
    for name, item in _kinds(data).items():
        where = f"age table, {name}"
        polarity = _get(item, "polarity", where)
        if polarity not in ("n", "p"):
            raise StressError(f"{where}: polarity {polarity!r} is neither n nor p")
        reference = _get(item, "reference", where)
        law = _get(item, "acceleration", where)
        if _get(law, "law", f"{where}, acceleration") not in LAWS:
            raise StressError(f"{where}: unknown acceleration law {law['law']!r}")
        kinds[name] = Kind(
            name=name, polarity=polarity,
            exponent=_number(item, "m", where, above=0),
            vgs=abs(_number(reference, "vgs", f"{where}, reference")),
            vds=abs(_number(reference, "vds", f"{where}, reference")),
            lifetime_s=_number(item, "dc_lifetime_s", where, above=0),
            law=law["law"], b_v=_number(law, "b_v", f"{where}, acceleration", above=0))
        if kinds[name].vds == 0:
            raise StressError(f"{where}: reference vds is zero")
    if not kinds:
        raise StressError(f"{path} lists no device kinds")
    return kinds


def kind_of(table, name):
    try:
        return table[name]
    except KeyError:
        raise StressError(f"the age table does not list {name}") from None


# devices

@dataclass
class Fet:
    name: str
    kind: str
    polarity: str
    nodes: list
    params: dict
    w: float
    l: float
    nf: int
    multiplier: float

    @property
    def geometry(self):
        return (self.kind, self.w, self.l, self.nf)

    @property
    def width(self):
        # the kit's w already spans every finger, and ngspice's currents include m
        return self.w * self.multiplier


@functools.lru_cache(maxsize=None)
def _inner_names(models):
    names, current = {}, None
    for line in Path(models).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
        elif head == ".ends":
            current = None
        elif current and head.startswith("m") and current not in names:
            names[current] = head
    return names


def inner_device(kind):
    """Name of the BSIM4 instance inside the kit's subcircuit of a device kind."""
    names = _inner_names(str(kit.models_fet()))
    try:
        return names[kind.lower()]
    except KeyError:
        raise StressError(f"{kind} has no subcircuit with a MOSFET in {kit.models_fet()}") from None


def read_fets(netlist_path, devices_path):
    """FETs of the flat netlist, in the order of CELL.devices.csv, checked against it."""
    found = {}
    for line in netlist.logical_lines(Path(netlist_path).read_text()):
        words = line.split()
        if words[0][0] not in "xX":
            continue
        nodes, params = netlist.split_params(words[1:])
        model = nodes[-1].lower()
        if model not in netlist.FET_KINDS:
            continue
        found[words[0].lower()] = (words[0], nodes[:-1], model, params)
    rows = netlist.read_devices(devices_path)
    if len(rows) != len(found):
        raise StressError(f"{netlist_path} has {len(found)} FETs, {devices_path} lists {len(rows)}")
    fets = []
    for row in rows:
        try:
            name, nodes, model, params = found[row["name"].lower()]
        except KeyError:
            raise StressError(f"{row['name']} of {devices_path} is not in {netlist_path}") from None
        if model != row["kind"].lower():
            raise StressError(f"{name}: {model} in the netlist, {row['kind']} in {devices_path}")
        keep = {k: v for k, v in params.items() if k != "m"}
        fets.append(Fet(name=name, kind=model, polarity=netlist.FET_KINDS[model], nodes=nodes, params=keep,
                        w=row["w_um"], l=row["l_um"], nf=row["nf"], multiplier=row["m"]))
    return fets


# decks

def _num(value):
    return f"{float(value):.10g}"


@functools.lru_cache(maxsize=None)
def _templates():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters["num"] = _num
    environment.filters["node"] = spice.node
    return environment


def render(name, **context):
    return _templates().get_template(name).render(**context)


# geometry and H

@dataclass
class Reference:
    kind: str
    w: float
    l: float
    nf: int
    label: str
    ids: float = 0.0
    isub: float = 0.0
    ig: float = 0.0
    method: str = ""
    h: float = 0.0


def choose_method(polarity, has_isub, has_ig):
    """Method of one device, by what its model gives at the reference DC stress of its kind."""
    if polarity == "n":
        return "equation 4" if has_isub else "equation 16"
    if polarity != "p":
        raise StressError(f"unknown polarity {polarity!r}")
    if has_isub:
        return "equation 6" if has_ig else "equation 6, W_g = 0"
    return "equation 5" if has_ig else "equation 17"


def references(fets):
    found = {}
    for fet in fets:
        if fet.geometry not in found:
            found[fet.geometry] = (Reference(*fet.geometry, label=f"g{len(found) + 1}"), fet.params)
    return found


def geometry_deck(cell, fets, table):
    geometries = []
    for reference, params in references(fets).values():
        kind = kind_of(table, reference.kind)
        sign = 1.0 if kind.polarity == "n" else -1.0
        geometries.append(dict(
            label=reference.label, kind=reference.kind, w=reference.w, l=reference.l, nf=reference.nf,
            params=" ".join(f"{k}={v}" for k, v in params.items()),
            path=f"m.x{reference.label}.{inner_device(reference.kind)}",
            vd=sign * kind.vds, vg=sign * kind.vgs))
    return render("geometry.sp", cell=cell, models=spice.cut_models(cell, REFERENCE_PROCESS).strip(),
                  temperature=REFERENCE_TEMP_C, geometries=geometries)


def _one(values, name):
    found = values.get(name.lower())
    if not found:
        raise StressError(f"no {name} line in the ngspice log")
    if len(found) != 1:
        raise StressError(f"{len(found)} {name} lines in the ngspice log")
    return spice.finite(name, found[0])


def read_geometry(log, fets, table):
    """H of each geometry, from its own Ids and Isub at the reference DC stress of its kind."""
    if MISSING_VECTOR.search(log):
        raise StressError("the geometry deck asked for a device or vector that ngspice does not have")
    values = spice.values(log)
    found = {}
    for key, (reference, _) in references(fets).items():
        kind = kind_of(table, reference.kind)
        reference.ids = _one(values, f"ids_{reference.label}")
        reference.isub = _one(values, f"isub_{reference.label}")
        reference.ig = _one(values, f"ig_{reference.label}")
        if reference.ids <= 0:
            raise StressError(f"{reference.kind} w={reference.w} l={reference.l} carries no current "
                              "at its reference stress")
        reference.method = choose_method(kind.polarity, reference.isub > 0, reference.ig > 0)
        if reference.method in INTEGRAL:
            # equation 4 solved for H with Age = 1 at the DC lifetime; the deck ran m = 1
            reference.h = (reference.ids / reference.w * (reference.isub / reference.ids) ** kind.exponent
                           * kind.lifetime_s)
        found[key] = reference
    return found


# stress deck

@dataclass
class Entry:
    fet: Fet
    kind: Kind
    method: str
    h: float
    key: str
    path: str

    @property
    def integral(self):
        return self.method in INTEGRAL

    @property
    def wh(self):
        return self.fet.width * self.h

    @property
    def scale(self):
        # equations 16 and 17: Age per cycle = weighted window time / lifetime at the device's own
        # largest |Vds|; exp(b / Vref) / lifetime here, exp(-b / Vmax) in the deck
        return math.exp(self.kind.b_v / self.kind.vds) / self.kind.lifetime_s

    @property
    def weight(self):
        return DUTY_WEIGHT[self.kind.polarity]

    def context(self):
        return dict(name=self.fet.name, key=self.key, path=self.path, method=self.method,
                    polarity=self.kind.polarity, integral=self.integral, exponent=self.kind.exponent,
                    wh=self.wh if self.integral else 0.0, scale=0.0 if self.integral else self.scale,
                    weight=self.weight, b=self.kind.b_v)


def entries(fets, found, table, instance=""):
    result = []
    for fet in fets:
        kind = kind_of(table, fet.kind)
        if kind.polarity != fet.polarity:
            raise StressError(f"{fet.name}: the age table gives {fet.kind} polarity {kind.polarity}")
        reference = found[fet.geometry]
        if reference.method not in INTEGRAL + WINDOW:
            raise StressError(f"{fet.name}: {reference.method} needs gate current, which the stress deck "
                              "does not save and the age table gives no H for")
        prefix = f"m.{instance}." if instance else "m."
        result.append(Entry(fet=fet, kind=kind, method=reference.method, h=reference.h, key=fet.name.lower(),
                            path=f"{prefix}{fet.name.lower()}.{inner_device(fet.kind)}"))
    return result


@dataclass
class Timing:
    start: float
    stop: float
    step: float

    @property
    def store(self):
        # ngspice stores from the first accepted point at or after tstart, so storage opens one step
        # early and meas interpolates the cycle's own start
        return max(0.0, self.start - self.step)


def timing(pad):
    start = pad.settle + (pad.cycles - 1) * pad.period
    return Timing(start=start, stop=start + pad.period, step=pad.max_step)


def pad_waveform(pad, high):
    """PWL points of the use signal: released, then each cycle asserts it in its middle."""
    released = high * pad.released_level
    asserted = high * pad.asserted_level
    lead = (1.0 - pad.asserted_share) * pad.period / 2.0
    points = [(0.0, released)]
    for cycle in range(pad.cycles):
        fall = pad.settle + cycle * pad.period + lead
        rise = fall + pad.asserted_share * pad.period
        points += [(fall, released), (fall + pad.edge, asserted), (rise, asserted), (rise + pad.edge, released)]
    points.append((timing(pad).stop, released))
    return points


def connections(ports, env, pad):
    """Source, drive, load or nothing for every port; a port with no role stops the deck."""
    roles = {}

    def take(pin, role):
        if pin not in ports:
            raise StressError(f"{pad.cell} has no pin {pin} ({role})")
        if pin in roles:
            raise StressError(f"{pin} is both {roles[pin]} and {role}")
        roles[pin] = role

    sources = []
    for pin, volts in env.supplies().items():
        take(pin, "supply")
        sources.append(dict(pin=pin, volts=volts))
    for pin, volts in env.straps().items():
        take(pin, "strap")
        sources.append(dict(pin=pin, volts=volts))
    for pin, level in pad.levels.items():
        take(pin, "static level")
        sources.append(dict(pin=pin, volts=level * env.high(pin)))
    take(pad.signal, "use signal")
    high = env.high(pad.signal)
    drives = [dict(pin=pad.signal, ohms=pad.source_ohm, idle=high * pad.released_level,
                   points=pad_waveform(pad, high))]
    loads = []
    for pin, picofarads in pad.loads.items():
        take(pin, "load")
        loads.append(dict(pin=pin, farads=picofarads * 1e-12))
    for pin in env.open_pins():
        take(pin, "open")
    missing = [p for p in ports if p not in roles]
    if missing:
        raise StressError(f"{pad.cell}: no role in the envelope or profile for {', '.join(missing)}")
    return sources, drives, loads


def idle_context(pad, env):
    states = []
    for index, state in enumerate(pad.idle):
        levels = dict(pad.levels)
        levels[pad.signal] = pad.released_level
        levels.update(state.levels)
        states.append(dict(name=state.name, tag=f"i{index + 1}",
                           levels=[(pin, level * env.high(pin)) for pin, level in levels.items()]))
    return states


def stress_deck(cell, netlist_path, ports, env, use, pad, items, circuit=None):
    sources, drives, loads = connections(ports, env, pad)
    window = timing(pad)
    if circuit is None:
        circuit = [f"Xpad {' '.join(spice.nodes(ports))} {cell}"]
    return render("stress.sp", cell=cell, use_class=use.name, models=spice.cut_models(cell, use.process).strip(),
                  netlist=str(netlist_path) if netlist_path else "", temperature=use.temperature,
                  sources=sources, drives=drives, loads=loads, circuit=circuit,
                  devices=[e.context() for e in items], idle=idle_context(pad, env),
                  step=window.step, store=window.store, start=window.start, stop=window.stop,
                  cycle=window.stop - window.start, reltol=pad.reltol,
                  drain_window=DRAIN_WINDOW, gate_overdrive=GATE_OVERDRIVE, gate_span=GATE_SPAN)


# results

def dc_rate(entry, ids=0.0, isub=0.0, vgs=0.0, vds=0.0, vth=0.0):
    """Age per second of one device held at a DC operating point."""
    kind = entry.kind
    if entry.integral:
        ids, isub = abs(ids), abs(isub)
        if ids == 0 or isub == 0:
            return 0.0
        exponent = kind.exponent * math.log(isub) + (1.0 - kind.exponent) * math.log(ids)
        if exponent > 700:
            raise StressError(f"{entry.fet.name}: Isub^m Ids^(1-m) = e^{exponent:.0f} at an idle point")
        return math.exp(exponent) / entry.wh
    if vds == 0:
        return 0.0
    # at a DC point the device's largest |Vds| is its own, so the drain window always holds
    gate = vgs - vds if vds < 0 else vgs
    if kind.polarity == "n":
        inside = gate > vth + GATE_OVERDRIVE
    else:
        inside = vth < gate < vth + GATE_SPAN
    if not inside:
        return 0.0
    # DC stress: the AC factor of equation 16 does not apply
    return kind.acceleration(vds) / kind.lifetime_s


@dataclass
class DeviceAge:
    entry: Entry
    per_cycle: float
    max_vds: float
    window: float = math.nan
    idle_rates: list = field(default_factory=list)
    active: float = 0.0
    idle: float = 0.0

    @property
    def age(self):
        return self.active + self.idle


def read_stress(log, items, idle_states):
    """Per-device Age per cycle, largest |Vds| and idle Age rates from the stress deck's log."""
    if MISSING_VECTOR.search(log):
        raise StressError("the stress deck asked for a device or vector that ngspice does not have")
    values = spice.values(log)
    ages = [name for name in values if name.startswith("age_")]
    if len(ages) != len(items) or sum(len(values[n]) for n in ages) != len(items):
        raise StressError(f"{sum(len(values[n]) for n in ages)} Age lines in the ngspice log "
                          f"for {len(items)} devices")
    results = []
    for entry in items:
        per_cycle = _one(values, f"age_{entry.key}")
        if per_cycle < 0:
            raise StressError(f"{entry.fet.name}: negative Age per cycle {per_cycle}")
        result = DeviceAge(entry=entry, per_cycle=per_cycle, max_vds=_one(values, f"vmax_{entry.key}"))
        if not entry.integral:
            result.window = _one(values, f"win_{entry.key}")
        for index in range(len(idle_states)):
            tag = f"i{index + 1}"
            vds = _one(values, f"{tag}_vds_{entry.key}")
            if entry.integral:
                rate = dc_rate(entry, ids=_one(values, f"{tag}_ids_{entry.key}"),
                               isub=_one(values, f"{tag}_isub_{entry.key}"))
            else:
                rate = dc_rate(entry, vgs=_one(values, f"{tag}_vgs_{entry.key}"), vds=vds,
                               vth=_one(values, f"{tag}_vth_{entry.key}"))
            result.idle_rates.append(rate)
        results.append(result)
    return results


def end_of_life(results, profile, pad):
    """Age = cycles per lifetime * active fraction * Age per cycle + sum of idle share * lifetime * rate."""
    cycles = profile.lifetime_s * pad.toggle_rate * pad.active_fraction
    for result in results:
        result.active = cycles * result.per_cycle
        result.idle = sum(state.share * profile.lifetime_s * rate
                          for state, rate in zip(pad.idle, result.idle_rates, strict=True))
    return results


def points_stored(log):
    return int(_one(spice.values(log), "points"))


def program_peak_mb(log):
    found = PEAK.findall(log)
    return float(found[-1]) if found else math.nan


# measured run

def _counted(deck, folder, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, cpu, after.ru_maxrss * 1024


def run_measured(deck, folder, name):
    """Run one deck from a fresh worker process, so its peak resident memory is ngspice's own."""
    with multiprocessing.get_context("fork").Pool(1) as pool:
        return pool.apply(_counted, (deck, str(folder), name))


# stage

@dataclass
class StressRun:
    cell: str
    use: UseClass
    profile: Profile
    results: list
    references: dict
    cpu_geometry: float
    cpu_stress: float
    peak_bytes: int
    program_peak_mb: float
    points: int
    folder: Path
    csv_path: Path = None
    summary_path: Path = None

    @property
    def stated_bytes(self):
        # five saved vectors per device and the time vector, 8 bytes a point
        return 8 * (5 * len(self.results) + 1) * self.points


def run(cell, class_name, profile_path, table_path, envelope_data=None, write=True):
    profile = load_profile(profile_path)
    use = profile.use_class(class_name)
    pad = profile.pad(cell)
    table = load_age_table(table_path)
    netlist_path = corners.netlist(use.process, cell)
    devices_path = corners.devices(cell)
    for path in (netlist_path, devices_path):
        if not path.is_file():
            raise StressError(f"{path} is missing; run prepare for {cell} at {use.process} first")
    fets = read_fets(netlist_path, devices_path)
    supplies = SimpleNamespace(vccd=use.vccd, vddio=use.vddio)
    env = (envelope.Envelope(envelope_data, supplies) if envelope_data is not None
           else envelope.load(cell, supplies))
    folder = corners.runs("stress") / f"{cell}.{class_name}"

    log, cpu_geometry, _ = run_measured(geometry_deck(cell, fets, table), folder / "geometry", "geometry")
    found = read_geometry(log, fets, table)

    items = entries(fets, found, table, instance="xpad")
    deck = stress_deck(cell, netlist_path.resolve(), netlist.subckt_ports(netlist_path, cell), env, use, pad, items)
    log, cpu_stress, peak = run_measured(deck, folder / "stress", "stress")
    results = end_of_life(read_stress(log, items, pad.idle), profile, pad)

    outcome = StressRun(cell=cell, use=use, profile=profile, results=results, references=found,
                        cpu_geometry=cpu_geometry, cpu_stress=cpu_stress, peak_bytes=peak,
                        program_peak_mb=program_peak_mb(log), points=points_stored(log), folder=folder)
    if write:
        outcome.csv_path = write_csv(corners.age(cell, class_name), results)
        outcome.summary_path = write_summary(corners.age(cell, class_name).with_suffix(".md"), outcome, pad)
    return outcome


def largest(results, count=10):
    return sorted(results, key=lambda r: r.age, reverse=True)[:count]


COLUMNS = ["name", "kind", "polarity", "method", "age", "max_vds", "age_per_cycle", "age_active", "age_idle",
           "w_um", "l_um", "nf", "m", "h"]


def write_csv(path, results):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(COLUMNS)
        for r in results:
            fet = r.entry.fet
            out.writerow([fet.name, fet.kind, fet.polarity, r.entry.method, f"{r.age:.6e}", f"{r.max_vds:.6g}",
                          f"{r.per_cycle:.6e}", f"{r.active:.6e}", f"{r.idle:.6e}", f"{fet.w:g}", f"{fet.l:g}",
                          fet.nf, f"{fet.multiplier:g}", f"{r.entry.h:.6e}" if r.entry.integral else ""])
    return path


def write_summary(path, outcome, pad):
    results = outcome.results
    counts = {}
    for r in results:
        counts[r.entry.method] = counts.get(r.entry.method, 0) + 1
    use = outcome.use
    lines = [f"# Hot-carrier Age of {outcome.cell}, use class {use.name}", "",
             f"Profile {outcome.profile.name}: {outcome.profile.lifetime_s / SECONDS_PER_YEAR:g} years, "
             f"VCCD {use.vccd:g} V, VDDIO {use.vddio:g} V, {use.temperature:g} C, {use.process} models. "
             f"{pad.signal} toggles at {pad.toggle_rate:g} Hz for {pad.active_fraction:g} of the lifetime; "
             + ", ".join(f"idle state {s.name} for {s.share:.6g}" for s in pad.idle) + ". "
             "Age 1 is the DC lifetime criterion of the age table, which is an assumption, not measured data.",
             "", "## Methods", "",
             "Each device takes its method from what its model gives at the reference DC stress of its kind "
             "(\"Simulation of CMOS Circuit Degradation due To Hot-Carrier Effects\", sections II and V).", "",
             "| Method | Devices |", "|---|---|"]
    lines += [f"| {method} | {count} |" for method, count in sorted(counts.items())]
    lines += [f"| total | {len(results)} |", "", "## Largest Ages", "",
              "| Device | Kind | Method | Age | Active | Idle | Largest abs(Vds) (V) |", "|---|---|---|---|---|---|---|"]
    for r in largest(results):
        lines.append(f"| {r.entry.fet.name} | {r.entry.fet.kind} | {r.entry.method} | {r.age:.3e} | "
                     f"{r.active:.3e} | {r.idle:.3e} | {r.max_vds:.3f} |")
    lines += ["", "## Stress deck", "",
              "| Figure | Value |", "|---|---|",
              f"| CPU time, geometry deck | {outcome.cpu_geometry:.1f} s |",
              f"| CPU time, stress deck | {outcome.cpu_stress:.1f} s |",
              f"| Points stored (last cycle) | {outcome.points} |",
              f"| Saved vectors, stated | {outcome.stated_bytes / 2**20:.1f} MiB |",
              f"| Peak resident memory, measured | {outcome.peak_bytes / 2**20:.1f} MiB |",
              f"| Peak program size reported by ngspice | {outcome.program_peak_mb:.1f} MB |",
              f"| Run folder | {outcome.folder} |", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.stress",
                                     description="Hot-carrier Age of every transistor of a pad")
    parser.add_argument("cell")
    parser.add_argument("use_class")
    parser.add_argument("--profile", default=str(corners.root() / "profiles" / "eol10y.toml"))
    parser.add_argument("--table", default=str(corners.root() / "tests" / "cases" / "age_table.toml"))
    args = parser.parse_args(argv)
    try:
        outcome = run(args.cell, args.use_class, args.profile, args.table)
    except (StressError, spice.SpiceError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    top = largest(outcome.results, 1)[0]
    print(f"{outcome.csv_path}\n{outcome.summary_path}")
    print(f"largest Age {top.age:.3e} ({top.entry.fet.name}); CPU {outcome.cpu_geometry:.1f} s geometry, "
          f"{outcome.cpu_stress:.1f} s stress; peak memory {outcome.peak_bytes / 2**20:.0f} MiB; "
          f"runs in {outcome.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
