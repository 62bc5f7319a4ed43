"""The open items of signoff/pending, where our own checks list a miss that does not fail CI."""

import re
from pathlib import Path

from .kit import ROOT

PENDING = ROOT / "signoff" / "pending"
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def rows(path=PENDING):
    """{key: reason} of every row; a row without a reason, or a key given twice, is refused."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = ROW.match(text)
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {text!r}")
        if match[1] in found:
            raise PendingError(f"{path}:{number}: {match[1]} is listed twice")
        found[match[1]] = match[2]
    return found


def verdict(key, passed, path=PENDING):
    """(exit status, line) of an own check: a failure listed under key is a miss that passes CI,
    and a listed key under which nothing fails must be removed."""
    reason = rows(path).get(key)
    if passed and reason is None:
        return 0, None
    if passed:
        return 1, f"nothing fails under the pending row {key}: remove the row"
    if reason is None:
        return 1, None
    return 0, f"MISS listed in signoff/pending as {key}: {reason}"
