from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def pending_keys():
    keys = set()
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def listed_miss(name):
    """A failing case that stays in: it must stand on signoff/pending as miss:NAME, and fails once it passes."""
    key = f"miss:{name}"
    if key not in pending_keys():
        raise AssertionError(f"{key} is not on signoff/pending")
    return pytest.mark.xfail(strict=True, reason=f"{key}, listed on signoff/pending")
