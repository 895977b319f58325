import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.wrdata import MeasureError, read_wrdata


def data_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def load(name):
    return read_wrdata(data_path(name))


def format_number(value):
    return np.format_float_positional(value, precision=7, unique=False, fractional=False, trim="0")


def emit(figures):
    """Print every figure as `name = number`, or none of them if any is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {format_number(value)}")


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(text)
    return value


def positive_int(text):
    value = int(text)
    if value <= 0:
        raise ValueError(text)
    return value


def run(main, program, argv=None):
    try:
        main(argv)
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0
