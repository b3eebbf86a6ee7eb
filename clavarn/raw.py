from pathlib import Path

import numpy as np


class RawError(Exception):
    """The raw file is truncated, garbled or not what was asked for."""


class _Plot:
    def __init__(self, name, vectors):
        self.name = name
        self.vectors = vectors


def read_raw(path, plot=None) -> dict[str, np.ndarray]:
    """Return the vectors of one plot of an ngspice raw file, keyed by their
    lower-case names ('time', 'v(out)', 'i(vsense)').

    A file that holds several plots needs ``plot``, matched against the
    plotname without regard to case. The scale of a complex plot (frequency)
    is returned as real when its imaginary part is zero.
    """
    plots = _parse(Path(path).read_bytes(), str(path))

    if plot is None:
        if len(plots) > 1:
            names = ", ".join(repr(item.name) for item in plots)
            raise RawError(f"{path}: holds several plots ({names}), name one")
        return plots[0].vectors

    chosen = [item for item in plots if item.name.lower() == plot.lower()]
    if len(chosen) != 1:
        raise RawError(f"{path}: {len(chosen)} plots named {plot!r}")
    return chosen[0].vectors


def _parse(data, where):
    if not data.strip():
        raise RawError(f"{where}: empty file")
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _parse_plot(data, position, where)
        plots.append(plot)
    return plots


def _next_line(data, position, where):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        line = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{where}: header is not text") from None
    return line.rstrip("\r"), end + 1


def _parse_plot(data, position, where):
    header = {}
    names = []
    encoding = None

    # HEADER
    while encoding is None:
        if position >= len(data):
            raise RawError(f"{where}: header ends before the data")
        line, position = _next_line(data, position, where)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{where}: bad header line {line!r}")
        key = key.strip().lower()
        if key in ("binary", "values"):
            encoding = key
        elif key == "variables":
            count = _header_int(header, "no. variables", where)
            first = value.strip()
            for index in range(count):
                if index == 0 and first:
                    entry = first
                else:
                    entry, position = _next_line(data, position, where)
                fields = entry.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawError(f"{where}: bad variable line {entry!r}")
                names.append(fields[1].lower())
        else:
            header[key] = value.strip()

    # LAYOUT
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawError(f"{where}: header has no {key!r} line")
    count = _header_int(header, "no. variables", where)
    points = _header_int(header, "no. points", where)
    if len(names) != count or count < 1:
        raise RawError(f"{where}: {len(names)} variables listed, {count} declared")
    if len(set(names)) != len(names):
        raise RawError(f"{where}: repeated variable names")
    if points < 1:
        raise RawError(f"{where}: no points")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawError(f"{where}: unknown flags {header['flags']!r}")
    if "unpadded" in flags:
        raise RawError(f"{where}: unpadded plots are not supported")

    # DATA
    if encoding == "binary":
        table, position = _binary(data, position, points, count, is_complex, where)
    else:
        table, position = _ascii(data, position, points, count, is_complex, where)

    vectors = {name: table[:, column] for column, name in enumerate(names)}
    scale = vectors[names[0]]
    if is_complex and not np.any(scale.imag):
        vectors[names[0]] = scale.real.copy()
    return _Plot(header["plotname"], vectors), position


def _header_int(header, key, where):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{where}: bad or missing {key!r} line") from None


def _binary(data, position, points, count, is_complex, where):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if len(data) - position < size:
        raise RawError(
            f"{where}: data holds {len(data) - position} bytes, header needs {size}"
        )
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).copy(), position + size


def _ascii(data, position, points, count, is_complex, where):
    tokens = []
    while position < len(data):
        line, after = _next_line(data, position, where)
        stripped = line.strip()
        if stripped and stripped[0].isalpha() and ":" in stripped:
            break
        tokens.extend(stripped.split())
        position = after

    per_point = count + 1
    if len(tokens) != points * per_point:
        raise RawError(
            f"{where}: {len(tokens)} values where {points} points need {points * per_point}"
        )
    rows = [tokens[start:start + per_point] for start in range(0, len(tokens), per_point)]
    dtype = complex if is_complex else float
    table = np.empty((points, count), dtype=dtype)
    for index, row in enumerate(rows):
        if row[0] != str(index):
            raise RawError(f"{where}: point {index} is numbered {row[0]!r}")
        try:
            table[index] = [_number(text, is_complex) for text in row[1:]]
        except ValueError:
            raise RawError(f"{where}: unreadable value in point {index}") from None
    return table, position


def _number(text, is_complex):
    if not is_complex:
        return float(text)
    real, comma, imag = text.partition(",")
    if not comma:
        raise ValueError(text)
    return complex(float(real), float(imag))
