from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    complex: bool
    names: list
    types: list
    vectors: dict = field(repr=False)

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(f"plot '{self.plotname}' has no vector {name}") from None

    @property
    def scale(self):
        return self.vectors[self.names[0].lower()]


_REQUIRED = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")
_OPTIONAL = ("Date", "Command", "Option", "Dimensions")


def read_raw(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        try:
            plot, position = _read_plot(content, position)
        except RawError as error:
            raise RawError(f"{path}: plot {len(plots) + 1}: {error}") from None
        plots.append(plot)

    if not plots:
        raise RawError(f"{path}: no plot in file")
    return plots


def _next_line(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    line = content[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _read_plot(content, position):
    header = {}
    line, position = _next_line(content, position)
    if not line.startswith("Title:"):
        raise RawError(f"expected 'Title:', found {line[:40]!r}")

    # header
    while True:
        key, colon, value = line.partition(":")
        key = key.strip()
        if key == "Variables" and colon and not value.strip():
            break
        if key not in _REQUIRED + _OPTIONAL or not colon:
            raise RawError(f"garbled header line {line[:60]!r}")
        if key in _REQUIRED and key in header:
            raise RawError(f"header line '{key}' repeated")
        header[key] = value.strip()
        if position >= len(content):
            raise RawError("header ends before 'Variables:'")
        line, position = _next_line(content, position)

    missing = [key for key in _REQUIRED if key not in header]
    if missing:
        raise RawError(f"header lacks {', '.join(missing)}")

    flags = header["Flags"].lower().split()
    if flags not in (["real"], ["complex"]):
        raise RawError(f"unsupported flags '{header['Flags']}'")
    is_complex = flags == ["complex"]

    try:
        variable_count = int(header["No. Variables"])
        point_count = int(header["No. Points"])
    except ValueError:
        raise RawError("garbled variable or point count") from None
    if variable_count < 1 or point_count < 0:
        raise RawError(f"bad counts: {variable_count} variables, {point_count} points")

    # variable table
    names, types = [], []
    for index in range(variable_count):
        if position >= len(content):
            raise RawError("variable table is cut short")
        line, position = _next_line(content, position)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawError(f"garbled variable line {line[:60]!r}")
        names.append(parts[1])
        types.append(parts[2])
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise RawError("repeated vector name")

    line, position = _next_line(content, position)
    if line == "Binary:":
        data, position = _binary_values(content, position, variable_count, point_count, is_complex)
    elif line == "Values:":
        data, position = _ascii_values(content, position, variable_count, point_count, is_complex)
    else:
        raise RawError(f"expected 'Binary:' or 'Values:', found {line[:40]!r}")

    if not np.all(np.isfinite(data)):
        raise RawError("data holds NaN or infinite values")

    vectors = {name: data[:, column] for column, name in enumerate(lowered)}
    plot = Plot(header["Title"], header["Plotname"], is_complex, names, types, vectors)
    return plot, position


def _binary_values(content, position, variable_count, point_count, is_complex):
    width = 16 if is_complex else 8
    size = point_count * variable_count * width
    if len(content) - position < size:
        raise RawError(
            f"binary data is truncated: {len(content) - position} bytes of {size}"
        )
    values = np.frombuffer(content, dtype="<f8", count=size // 8, offset=position).copy()
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    end = position + size

    rest = content[end:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise RawError("unexpected bytes after the binary data")
    return values.reshape(point_count, variable_count), end + (len(rest) - len(rest.lstrip()))


def _ascii_values(content, position, variable_count, point_count, is_complex):
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    text = content[position:end]
    if point_count and not text.endswith(b"\n"):
        raise RawError("ascii data is truncated: last line is not terminated")
    tokens = text.decode("latin-1").split()

    expected = point_count * (variable_count + 1)
    if len(tokens) < expected:
        raise RawError(f"ascii data is truncated: {len(tokens)} fields of {expected}")
    if len(tokens) > expected:
        raise RawError(f"ascii data has {len(tokens) - expected} fields too many")

    table = np.array(tokens, dtype=object).reshape(point_count, variable_count + 1)
    if point_count and list(table[:, 0]) != [str(index) for index in range(point_count)]:
        raise RawError("ascii point indices are out of sequence")

    try:
        if is_complex:
            pairs = [item.split(",") for item in table[:, 1:].ravel()]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError
            parts = np.array(pairs, dtype=float)
            values = parts[:, 0] + 1j * parts[:, 1]
        else:
            values = table[:, 1:].ravel().astype(float)
    except ValueError:
        raise RawError("garbled ascii value") from None
    return values.reshape(point_count, variable_count), end
