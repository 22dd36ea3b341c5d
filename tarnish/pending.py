"""The list of unmet figures: read it, and fail when an accuracy check stands on it."""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^(\S+)\s{2,}(\S.*)$")

# signoff's accuracy checks and our own; none of these may be pending
ACCURACY = {"arcs", "reference", "kitcompare", "directcheck", "paths", "playback", "pullup"}


class PendingError(RuntimeError):
    pass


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
        found.append((match.group(1), match.group(2).strip()))
    return found


def accuracy_rows(found):
    bad = []
    for key, reason in found:
        parts = key.split(":")
        if len(parts) >= 2 and parts[1] in ACCURACY:
            bad.append((key, reason))
    return bad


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
        print(f"pending: accuracy check {key} stands on the list: {reason}", file=sys.stderr)
    print(f"{path}: {len(found)} rows, {len(bad)} accuracy checks among them")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
