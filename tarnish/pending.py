"""The list of unmet figures: read it, and fail when an accuracy check stands on it as a miss."""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^(\S+)\s{2,}(\S.*)$")

# what a row says of its part, by the start of its reason
KINDS = {
    "not built yet": "unbuilt",
    "not measured yet": "unbuilt",
    "next release": "unbuilt",
    "tool:": "tool",
    "miss:": "miss",
}

# signoff's accuracy checks and our own, by the CHECK field of NAME:CHECK:ITEM in any case
ACCURACY = {"arcs", "reference", "rebuilt", "spec",
            "kitcompare", "directcheck", "paths", "timedpath", "playback", "pullup", "ties", "capacitance"}


class PendingError(RuntimeError):
    pass


def kind(reason):
    """unbuilt, tool or miss, from the words the reason starts with; None for any other start."""
    lowered = reason.lower()
    for start, name in KINDS.items():
        if lowered.startswith(start):
            return name
    return None


def rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: not a row (key, two spaces, reason): {line!r}")
        key, reason = match.group(1), match.group(2).strip()
        if kind(reason) is None:
            starts = ", ".join(repr(start) for start in KINDS)
            raise PendingError(f"{path}:{number}: {key}: the reason must start with one of {starts}")
        found.append((key, reason))
    return found


def check_name(key):
    parts = key.split(":")
    return parts[1].lower() if len(parts) >= 2 else ""


def accuracy_rows(found):
    """Rows that state a measured miss of an accuracy check."""
    return [(key, reason) for key, reason in found if kind(reason) == "miss" and check_name(key) in ACCURACY]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        found = rows(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    bad = accuracy_rows(found)
    for key, reason in bad:
        print(f"pending: accuracy check {key} stands on the list as a miss: {reason}", file=sys.stderr)
    counts = {name: sum(kind(reason) == name for _, reason in found) for name in ("unbuilt", "tool", "miss")}
    print(f"{path}: {len(found)} rows ({counts['unbuilt']} not built, {counts['tool']} tool, "
          f"{counts['miss']} measured misses), {len(bad)} accuracy checks among the misses")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
