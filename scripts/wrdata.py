"""Reading of ngspice ``wrdata`` files, shared by the measurement scripts.

ngspice writes each vector beside its own scale, so ``wrdata FILE a b`` gives
the columns scale, a, scale, b: whitespace-separated numbers, no header.
"""

import math
import re

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class WrdataError(ValueError):
    """The file is not a wrdata file of the expected shape."""


def read_lines(path):
    """The lines of a text file; WrdataError when it can't be read as text."""
    try:
        with open(path, "r", encoding="ascii") as handle:
            return handle.read().splitlines()
    except OSError as exc:
        raise WrdataError(f"cannot read {path}: {exc.strerror or exc}") from None
    except UnicodeDecodeError:
        raise WrdataError(f"{path} is not a text file") from None


def read_wrdata(path, ncols):
    """Read an ngspice wrdata file of exactly ``ncols`` numeric columns.

    Returns an array of shape (rows, ncols). Blank lines are allowed only
    before and after the data (a blank line inside marks a second sweep).
    Every field must be a finite decimal number. Raises WrdataError on a
    missing, garbled or misshapen file, naming the first line at fault.
    """
    lines = read_lines(path)
    filled = [i for i, line in enumerate(lines) if line.strip()]
    if not filled:
        raise WrdataError(f"{path} holds no data")
    first, last = filled[0], filled[-1]
    if len(filled) != last - first + 1:
        lineno = next(i for i in range(first, last + 1)
                      if not lines[i].strip()) + 1
        raise WrdataError(f"{path}:{lineno}: blank line inside the data "
                           "(more than one sweep in the file)")
    body = lines[first:last + 1]
    try:
        data = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError as exc:
        data = None
        reason = str(exc)
    if data is not None and data.shape[1] == ncols:
        bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
        if bad.size == 0:
            return data
        reason = "a value that is not a finite number"
        body, first = body[bad[0]:], first + int(bad[0])
    # Name the first line at fault.
    for offset, line in enumerate(body):
        fields = line.split()
        where = f"{path}:{first + offset + 1}"
        if len(fields) != ncols:
            raise WrdataError(f"{where}: {len(fields)} columns, expected "
                               f"{ncols}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise WrdataError(f"{where}: not a number: {field!r}")
            if not math.isfinite(float(field)):
                raise WrdataError(f"{where}: {field!r} overflows a double")
    raise WrdataError(f"{path}: {reason}")
