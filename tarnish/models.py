"""Model files cut from the kit's .lib section to what a deck names."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from . import corners, kit

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
WORDS = re.compile(r"[\s=(){},'\"]+")
BIN = re.compile(r"^(.+)\.(\d+)$")
SPACED = re.compile(r"\s*=\s*")
LIMITS = ("lmin", "lmax", "wmin", "wmax")

# ngspice releases differ on a bin's edges (half-open, closed, 1 nm slack) and on whether W or W/nf
# selects, so a bin is kept when either width lies within this slack of it (metres)
EDGE_SLACK_M = 1e-9


class ModelsError(RuntimeError):
    pass


@dataclass
class Statement:
    """One SPICE statement: its first line and continuation lines, comment lines dropped."""
    lines: list

    @cached_property
    def text(self):
        return " ".join([self.lines[0]] + [line.lstrip()[1:] for line in self.lines[1:]])

    @cached_property
    def words(self):
        return [word for word in WORDS.split(self.text) if word]

    @cached_property
    def keyword(self):
        return self.lines[0].split()[0].lower()


@dataclass
class Subckt:
    name: str
    head: Statement
    body: list = field(default_factory=list)
    tail: Statement = None


def number(text):
    """A SPICE number with its scale suffix, or None where TEXT is not one."""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SUFFIX.get(suffix, 1.0)


def assignments(text):
    """{name: value text} of the name=value pairs of a statement, spaces around '=' allowed."""
    found = {}
    for match in re.finditer(r"([A-Za-z_][\w.]*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)", text):
        found[match.group(1).lower()] = match.group(2)
    return found


# reading the kit's section

def section(path, name, seen=None):
    """Physical lines of .lib section NAME of PATH, every .include and nested .lib expanded."""
    path = Path(path).resolve()
    seen = set(seen or ())
    if (path, name.lower()) in seen:
        raise ModelsError(f"section {name} of {path} includes itself")
    seen.add((path, name.lower()))
    if not path.is_file():
        raise ModelsError(f"missing model file {path}")
    lines = path.read_text(errors="replace").splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:1] and line.split()[0].lower() == ".lib" and len(line.split()) == 2
                  and line.split()[1].lower() == name.lower()), None)
    if start is None:
        raise ModelsError(f"{path} has no .lib section {name}")
    end = next((i for i in range(start + 1, len(lines))
                if lines[i].split()[:1] and lines[i].split()[0].lower() == ".endl"), None)
    if end is None:
        raise ModelsError(f"{path}: section {name} has no .endl")
    return expand(lines[start + 1:end], path.parent, seen)


def expand(lines, folder, seen):
    out = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include" and len(words) == 2:
            target = (folder / words[1].strip("\"'")).resolve()
            if target in seen:
                raise ModelsError(f"{target} includes itself")
            if not target.is_file():
                raise ModelsError(f"missing model file {target}")
            out += expand(target.read_text(errors="replace").splitlines(), target.parent, seen | {target})
        elif keyword == ".lib" and len(words) == 3:
            out += section(folder / words[1].strip("\"'"), words[2], seen)
        elif keyword in (".include", ".lib"):
            raise ModelsError(f"cannot read the line {line.strip()!r}")
        else:
            out.append(line)
    return out


def statements(lines):
    """Statements of physical lines; a '+' line continues the last statement across comment lines."""
    found = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise ModelsError(f"continuation line before any statement: {stripped[:60]!r}")
            found[-1].lines.append(line.rstrip())
        else:
            found.append(Statement([line.rstrip()]))
    return found


def structure(items):
    """Top-level statements and subckts, in their order."""
    top, current = [], None
    for item in items:
        keyword = item.keyword
        if keyword == ".subckt":
            if current is not None:
                raise ModelsError(f"subckt {item.words[1]} opens inside {current.name}")
            if len(item.words) < 2:
                raise ModelsError(f"subckt without a name: {item.lines[0]!r}")
            current = Subckt(item.words[1].lower(), item)
            top.append(current)
        elif keyword == ".ends":
            if current is None:
                raise ModelsError(f".ends outside any subckt: {item.lines[0]!r}")
            current.tail = item
            current = None
        elif current is not None:
            current.body.append(item)
        elif keyword in (".param", ".option", ".options", ".model", ".func", ".global"):
            top.append(item)
        else:
            raise ModelsError(f"unexpected statement outside a subckt: {item.lines[0][:80]!r}")
    if current is not None:
        raise ModelsError(f"subckt {current.name} has no .ends")
    return top


def scale_of(top):
    scale = 1.0
    for item in top:
        if isinstance(item, Statement) and item.keyword in (".option", ".options"):
            given = assignments(item.text).get("scale")
            if given is not None:
                scale = number(given)
                if scale is None or scale <= 0:
                    raise ModelsError(f"unreadable scale in {item.lines[0]!r}")
    return scale


# instances

def read_netlist(path, seen=()):
    """A netlist's text with its own .include lines expanded, so every X line of the deck is seen."""
    path = Path(path).resolve()
    if path in seen:
        raise ModelsError(f"{path} includes itself")
    if not path.is_file():
        raise ModelsError(f"missing netlist {path}")
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) == 2:
            out.append(read_netlist(path.parent / words[1].strip("\"'"), (*seen, path)))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def instance_words(item):
    """Words of an X line with '=' closed up, and the index of its subckt name."""
    words = SPACED.sub("=", item.text).split()
    position = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if position < 2:
        raise ModelsError(f"cannot read the instance line {item.lines[0][:80]!r}")
    return words, position - 1


@dataclass(frozen=True)
class Instance:
    name: str
    subckt: str
    values: tuple  # (name, value text) pairs of the instance line


def instances(text, names=None):
    """X lines of a netlist text: name, subckt and parameters. With NAMES, only lines inside the
    subckts so named and the top level are read, which keeps a cell library to the cells a deck uses."""
    found, keep = [], True
    for item in statements(text.splitlines()):
        keyword = item.keyword
        if keyword == ".subckt":
            keep = names is None or item.text.split()[1].lower() in names
            continue
        if keyword == ".ends":
            keep = True
            continue
        if not keep or keyword[:1] != "x":
            continue
        words, subckt = instance_words(item)
        found.append(Instance(words[0], words[subckt].lower(),
                              tuple(assignments(" ".join(words[subckt + 1:])).items())))
    return found


def used_subckts(text, roots):
    """Names of the subckts of TEXT reached from ROOTS through its own X lines."""
    bodies = {}
    current = None
    for item in statements(text.splitlines()):
        keyword = item.keyword
        if keyword == ".subckt":
            current = item.text.split()[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[:1] == "x":
            words, subckt = instance_words(item)
            bodies[current].append(words[subckt].lower())
    found, todo = set(), [root.lower() for root in roots]
    while todo:
        name = todo.pop()
        if name in found or name not in bodies:
            continue
        found.add(name)
        todo += bodies[name]
    return found


# bins

def bin_limits(card):
    given = assignments(card.text)
    limits = {}
    for key in LIMITS:
        if key not in given:
            return None
        value = number(given[key])
        if value is None:
            return None
        limits[key] = value
    return limits


def inside(value, low, high):
    return low - EDGE_SLACK_M <= value <= high + EDGE_SLACK_M


def holds(limits, length, widths):
    """Whether a bin may hold a device; a bin whose limits cannot be read holds every device."""
    if limits is None:
        return True
    return (inside(length, limits["lmin"], limits["lmax"])
            and any(inside(width, limits["wmin"], limits["wmax"]) for width in widths))


def device_geometry(subckt, instance, scale):
    """Length and the two candidate widths (metres) with which ngspice may bin an instance."""
    defaults = {}
    for word, value in assignments(subckt.head.text).items():
        defaults[word] = value
    for item in subckt.body:
        if item.keyword == ".param":
            defaults.update(assignments(item.text))
    given = dict(defaults)
    given.update(dict(instance.values))
    values = {}
    for key, fallback in (("l", None), ("w", None), ("nf", "1")):
        text = given.get(key, fallback)
        value = number(text) if text is not None else None
        if value is None or value <= 0:
            raise ModelsError(f"{instance.name}: cannot read {key} = {text!r} of {subckt.name}")
        values[key] = value
    length, width = values["l"] * scale, values["w"] * scale
    return length, {width, width / values["nf"]}


def binned_device(subckt):
    """Family name of the binned model that the subckt's own M line names, where it passes l and w straight."""
    for item in subckt.body:
        words = item.text.split()
        if words and words[0][:1].lower() == "m" and len(words) > 5:
            given = {key: value.replace(" ", "") for key, value in assignments(item.text).items()}
            if given.get("l") == "{l}" and given.get("w") == "{w}":
                return words[5].lower()
            return None
    return None


# cut

@dataclass
class Cut:
    text: str
    bins_kept: int
    bins_total: int
    subckts: list


def cut(process, texts, extra=(), roots=None, library=None):
    """The kit's .lib section PROCESS cut to what TEXTS (netlists) and EXTRA instances name.

    Every .param and .option is kept in its order, with the subckts and models reached from the
    netlists' X lines. Inside a FET subckt, only the model bins into which some instance falls are kept.
    ROOTS maps a text's index to the subckts of it that a deck uses, where a text is a cell library.
    """
    library = Path(library or kit.models_lib())
    top = structure(statements(section(library, process)))
    scale = scale_of(top)
    subckts = {item.name: item for item in top if isinstance(item, Subckt)}

    # instances of kit subckts, from every netlist
    wanted = []
    for index, text in enumerate(texts):
        names = None
        if roots and index in roots:
            names = used_subckts(text, roots[index])
        wanted += [entry for entry in instances(text, names) if entry.subckt in subckts]
    for entry in extra:
        if entry.subckt not in subckts:
            raise ModelsError(f"{entry.name}: {entry.subckt} is not a subckt of the kit's models")
        wanted.append(entry)
    if not wanted:
        raise ModelsError("the netlists name no subckt of the kit's models")

    # subckts and models reached; a netlist's own R, C and D lines name top-level models
    kept, todo = set(), sorted({entry.subckt for entry in wanted})
    named = {word.lower() for text in texts for word in WORDS.split(text) if word}
    nested = set()
    while todo:
        name = todo.pop()
        if name in kept:
            continue
        kept.add(name)
        for item in subckts[name].body:
            for word in item.words[1:] if item.keyword != ".model" else []:
                word = word.lower()
                if word in subckts:
                    nested.add(word)
                    if word not in kept:
                        todo.append(word)
                named.add(word)
                match = BIN.match(word)
                if match:
                    named.add(match.group(1))

    # bins of each FET subckt; one that a kit subckt instantiates keeps every bin, because the
    # geometry of that instance is the kit's own expression
    used = {name: [entry for entry in wanted if entry.subckt == name] for name in kept}
    drop, total = set(), 0
    for name in sorted(kept):
        subckt = subckts[name]
        family = binned_device(subckt)
        cards = [item for item in subckt.body if item.keyword == ".model"
                 and BIN.match(item.words[1].lower()) and BIN.match(item.words[1].lower()).group(1) == family]
        total += len(cards)
        if not family or not cards or name in nested:
            continue
        limits = {id(card): bin_limits(card) for card in cards}
        shapes = [device_geometry(subckt, entry, scale) for entry in used[name]]
        for entry, (length, widths) in zip(used[name], shapes):
            if not any(holds(limits[id(card)], length, widths) for card in cards):
                raise ModelsError(f"{entry.name}: {name} at L = {length * 1e6:g} um, W = "
                                  f"{max(widths) * 1e6:g} um falls in no bin of the kit's {family}")
        for card in cards:
            if not any(holds(limits[id(card)], length, widths) for length, widths in shapes):
                drop.add(id(card))

    out = []
    for item in top:
        if isinstance(item, Subckt):
            if item.name not in kept:
                continue
            out += item.head.lines
            for statement in item.body:
                if id(statement) not in drop:
                    out += statement.lines
            out += item.tail.lines
        elif item.keyword == ".model":
            name = item.words[1].lower()
            family = BIN.match(name)
            if name in named or (family and family.group(1) in named):
                out += item.lines
        else:
            out += item.lines
    header = [f"* {library.name} section {process}, cut by tarnish.models to {len(kept)} subckts and "
              f"{total - len(drop)} of {total} bin cards",
              "* generated at build time from the kit's own text; never edited or committed"]
    return Cut("\n".join(header + out) + "\n", total - len(drop), total, sorted(kept))


def write(path, process, texts, extra=(), roots=None):
    result = cut(process, texts, extra, roots)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(result.text)
    return result


def write_cell(cell, base):
    """The cut model file of a pad's flat netlists at a timing corner's process.

    Every view of the corner shares one cut, so it is cut to the bins of each view's netlist that exists.
    """
    corner = corners.corner(base)
    netlists = [corners.netlist(corner.name, cell, view_) for view_ in corners.VIEWS]
    found = [path for path in netlists if path.is_file()]
    if not found:
        raise ModelsError(f"no netlist {corners.netlist(corner.name, cell)}; run prepare first")
    return write(corners.models(cell, corner.name), corner.process, [read_netlist(path) for path in found])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.models",
                                     description="Cut the kit's model section to what a netlist names")
    parser.add_argument("process")
    parser.add_argument("netlist", nargs="+")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        result = write(args.output, args.process, [Path(p).read_text() for p in args.netlist])
    except (ModelsError, OSError) as error:
        print(f"models: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: {len(result.subckts)} subckts, {result.bins_kept} of {result.bins_total} bin cards")
    return 0


if __name__ == "__main__":
    sys.exit(main())
