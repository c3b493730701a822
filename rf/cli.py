"""Shared parts of the post scripts of the sign-off benches."""

import math
import os
import sys

from rf.readers import RfError


def signoff_dir():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise RfError("SIGNOFF_DIR is not set")
    return directory


def figure(name, value, digits=4):
    if not math.isfinite(value):
        raise RfError(f"{name} is {value}, not a finite number")
    return f"{name} = {value:.{digits}f}"


def run(main):
    """Run a post script, turning any failure into one 'error:' line and exit code 1."""
    try:
        lines = main()
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        if not isinstance(error, (RfError, OSError)):
            message = f"{type(error).__name__}: {message}"
        print(f"error: {message}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
