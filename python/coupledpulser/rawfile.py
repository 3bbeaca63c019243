"""Reader for ngspice rawfiles (binary and ASCII, real data)."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"no vector {name!r} in plot {self.name!r}; it has {', '.join(self.vectors)}") from None


def read(path):
    """The first plot of a rawfile. A short, garbled or complex file raises RawFileError."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    plots = _plots(data, path)
    if not plots:
        raise RawFileError(f"{path}: no plot in the file")
    return plots[0]


def _plots(data, path):
    plots, position = [], 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def _line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: the header ends early")
    try:
        return data[position:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: the header is not text at byte {position}") from None


def _plot(data, position, path):
    header = {}
    while True:
        line, position = _line(data, position, path)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            names = []
            count = _count(header, "no. variables", path)
            for _ in range(count):
                line, position = _line(data, position, path)
                fields = line.split()
                if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                    raise RawFileError(f"{path}: variable line {line!r} is garbled")
                names.append(fields[1].lower())
            header["variables"] = names
        elif not _ or not key:
            raise RawFileError(f"{path}: header line {line!r} is garbled")
        else:
            header[key] = value.strip()
    for needed in ("plotname", "flags", "no. variables", "no. points", "variables"):
        if needed not in header:
            raise RawFileError(f"{path}: the header has no {needed!r}")
    if "complex" in header["flags"].lower():
        raise RawFileError(f"{path}: complex data is not read here")
    names = header["variables"]
    points = _count(header, "no. points", path)
    if points < 2:
        raise RawFileError(f"{path}: {points} points is no waveform")
    if key == "binary":
        size = points * len(names) * 8
        block = data[position:position + size]
        if len(block) < size:
            raise RawFileError(f"{path}: truncated, {len(block) // (8 * len(names))} of {points} points present")
        table = np.frombuffer(block, dtype="<f8").reshape(points, len(names))
        position += size
    else:
        table, position = _ascii(data, position, points, len(names), path)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: the data holds values that are not finite")
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    return Plot(header.get("title", ""), header["plotname"], vectors), position


def _count(header, key, path):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: {key!r} is missing or not a number") from None
    if value < 1:
        raise RawFileError(f"{path}: {key!r} is {value}")
    return value


def _ascii(data, position, points, width, path):
    text = data[position:].decode("ascii", errors="replace").split()
    table = np.empty((points, width))
    index = 0
    for point in range(points):
        if index >= len(text) or text[index] != str(point):
            raise RawFileError(f"{path}: truncated or garbled at point {point} of {points}")
        for column in range(width):
            try:
                table[point, column] = float(text[index + 1 + column])
            except (IndexError, ValueError):
                raise RawFileError(f"{path}: truncated or garbled at point {point} of {points}") from None
        index += 1 + width
    return table, len(data)
