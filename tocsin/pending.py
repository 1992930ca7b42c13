import re
import sys
from pathlib import Path

ACCURACY_CHECKS = ("spec", "arcs", "reference")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(ValueError):
    """The pending list cannot be read, or holds a row it must never hold."""


def read_rows(text, source="signoff/pending"):
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{source}:{number}: a row is a key and a reason: {line!r}")
        rows.append((match.group(1), match.group(2)))
    return rows


def accuracy_rows(rows):
    """Rows that hold an accuracy check open: a spec row, or arcs or reference of a configuration."""
    found = []
    for key, reason in rows:
        parts = key.split(":")
        if len(parts) >= 2 and parts[0] != "release" and parts[1] in ACCURACY_CHECKS:
            found.append(key)
    return found


def check(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: file is missing")
    rows = read_rows(path.read_text(), str(path))
    held = accuracy_rows(rows)
    if held:
        raise PendingError(f"{path}: accuracy checks stand on the list: {', '.join(held)}")
    return rows


if __name__ == "__main__":
    try:
        rows = check(sys.argv[1] if len(sys.argv) > 1 else "signoff/pending")
    except PendingError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    print(f"{len(rows)} pending rows, none holds an accuracy check")
