#!/usr/bin/env python3
"""Fail a run whose operating point came from ngspice's transient fallback instead of Newton."""

import os
import sys

FALLBACK = "Transient op started"


class FallbackError(Exception):
    pass


def check_log(path):
    """Raise unless the log exists, has content and shows no transient operating point."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise FallbackError(f"{path}: cannot read the simulation log ({error.strerror})") from None
    if not text.strip():
        raise FallbackError(f"{path}: the simulation log is empty")
    for number, line in enumerate(text.splitlines(), 1):
        if FALLBACK in line:
            raise FallbackError(f"{path}:{number}: the operating point fell back to a transient "
                                f"({line.strip()}); its figures are no DC solution")


def check_run(directory=None):
    directory = directory or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise FallbackError("SIGNOFF_DIR is not set")
    check_log(os.path.join(directory, "run.log"))


def main():
    try:
        check_run()
    except FallbackError as error:
        print(f"newton_op: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
