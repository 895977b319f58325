import re
from pathlib import Path

from measure.wrdata import MeasureError

VALUES_FILE = Path("cells/romvane_values.sp")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


def spice_number(text):
    """A SPICE number with an optional scale suffix (80p, 0.5n, 24e9)."""
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_values(path=VALUES_FILE):
    """Every `.param name=value` of a parameter list, as floats.

    Only plain numbers are accepted: an expression, a repeated name or a line
    that is neither a comment nor a .param is an error, so the model never
    guesses at a value."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the parameter list {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() != ".param" or len(words) < 2:
            raise MeasureError(f"{path}:{number}: not a .param line: {line!r}")
        for word in words[1:]:
            match = ASSIGNMENT.match(word)
            if not match:
                raise MeasureError(f"{path}:{number}: cannot read {word!r} as name=value")
            name = match.group(1).lower()
            if name in values:
                raise MeasureError(f"{path}:{number}: {name} is given twice")
            try:
                values[name] = spice_number(match.group(2))
            except MeasureError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if not values:
        raise MeasureError(f"{path} holds no .param")
    return values


def require(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the parameter list lacks {', '.join(missing)}")
    return {name: values[name] for name in names}
