"""ngspice raw file reader"""

from pathlib import Path

import numpy as np

KNOWN_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables",
              "no. points", "option", "variables"}


class RawFileError(ValueError):
    pass


def _header(data, path):
    """Split the header lines off the data block"""
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file (no Title line)")
    lines = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before Binary: or Values:")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            return lines, line[:-1].lower(), position
        lines.append(line)


def _parse_header(lines, path):
    fields = {}
    names = []
    in_variables = False
    for line in lines:
        if in_variables and line[:1] in ("\t", " "):
            tokens = line.split()
            if len(tokens) < 3 or not tokens[0].isdigit():
                raise RawFileError(f"{path}: bad variable line {line!r}")
            if int(tokens[0]) != len(names):
                raise RawFileError(f"{path}: variables out of order at {line!r}")
            names.append(tokens[1].lower())
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key == "dimensions":
            raise RawFileError(f"{path}: multi-dimensional plots not supported")
        if not colon or key not in KNOWN_KEYS:
            raise RawFileError(f"{path}: unknown header line {line!r}")
        in_variables = key == "variables"
        if key in ("command", "option"):
            continue
        if key in fields:
            raise RawFileError(f"{path}: repeated header field {key!r}")
        fields[key] = value.strip()

    # Check the shape fields
    for key in ("flags", "no. variables", "no. points", "variables"):
        if key not in fields:
            raise RawFileError(f"{path}: header lacks {key!r}")
    if fields["flags"].split() != ["real"]:
        raise RawFileError(f"{path}: flags {fields['flags']!r} not supported, real data only")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: bad variable or point count") from None
    if count < 1 or points < 0 or count != len(names):
        raise RawFileError(f"{path}: {len(names)} variables listed, header says {count}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated variable names")
    return names, points


def _binary_values(block, count, points, path):
    size = 8 * count * points
    if len(block) < size:
        raise RawFileError(f"{path}: truncated, {len(block)} of {size} data bytes")
    if len(block) > size:
        if b"Plotname:" in block[size:]:
            raise RawFileError(f"{path}: several plots in one file, not supported")
        raise RawFileError(f"{path}: {len(block) - size} bytes after the data")
    return np.frombuffer(block, dtype="<f8", count=count * points).reshape(points, count)


def _ascii_values(block, count, points, path):
    text = block.decode("latin-1")
    if "Plotname:" in text:
        raise RawFileError(f"{path}: several plots in one file, not supported")
    tokens = text.split()
    size = (count + 1) * points
    if len(tokens) < size:
        raise RawFileError(f"{path}: truncated, {len(tokens)} of {size} values")
    if len(tokens) > size:
        raise RawFileError(f"{path}: {len(tokens) - size} values after the data")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise RawFileError(f"{path}: unreadable number in the values") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: point indices out of order")
    return table[:, 1:]


def read(path):
    """Return the vectors of a real, single-plot raw file by lower-case name"""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file {path}")
    data = path.read_bytes()
    lines, kind, position = _header(data, path)
    names, points = _parse_header(lines, path)
    block = data[position:]
    if kind == "binary":
        table = _binary_values(block, len(names), points, path)
    else:
        table = _ascii_values(block, len(names), points, path)
    return {name: table[:, i].copy() for i, name in enumerate(names)}
