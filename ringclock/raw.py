import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BLANK = re.compile(rb"\s*")


class RawFileError(Exception):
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
            raise KeyError(f"no vector {name} in plot '{self.name}' (has {', '.join(self.vectors)})") from None


def read(path, plot=None):
    """Vectors of one plot as {lower-case name: array}.

    plot is an index or a plot name such as 'transient analysis'. Without it the file must hold exactly one plot.
    """
    plots = read_plots(path)
    if plot is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: holds {len(plots)} plots, name the one to read")
        return plots[0].vectors
    if isinstance(plot, str):
        chosen = [each for each in plots if each.name.lower() == plot.lower()]
        if len(chosen) != 1:
            raise RawFileError(f"{path}: {len(chosen)} plots named '{plot}'")
        return chosen[0].vectors
    try:
        return plots[plot].vectors
    except IndexError:
        raise RawFileError(f"{path}: no plot {plot} among {len(plots)}") from None


def read_plots(path):
    """Every plot of a raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error

    plots = []
    offset = BLANK.match(data).end()
    while offset < len(data):
        plot, offset = _read_plot(data, offset, path)
        plots.append(plot)
        offset = BLANK.match(data, offset).end()
    if not plots:
        raise RawFileError(f"{path}: empty file")
    return plots


def _line(data, offset, path):
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{path}: header ends at byte {len(data)} before its data")
    return data[offset:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, offset, path):
    header = {}
    names = []
    start = offset

    # header
    while True:
        line, offset = _line(data, offset, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key or (not header and key != "title"):
            raise RawFileError(f"{path}: garbled header line {line[:60]!r} in the plot at byte {start}")
        if key in ("binary", "values"):
            break
        if key == "variables":
            for index in range(_count(header, "no. variables", path)):
                line, offset = _line(data, offset, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"{path}: garbled variable line {line[:60]!r}, expected variable {index}")
                names.append(fields[1].lower())
            continue
        header[key] = value.strip()

    # checks
    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    flags = header.get("flags", "").lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: flags {header.get('flags')!r} name neither real nor complex, or both")
    if "plotname" not in header or len(names) != count or count < 1:
        raise RawFileError(f"{path}: garbled header of the plot at byte {start}")
    if len(set(names)) != count:
        raise RawFileError(f"{path}: repeated vector names in plot '{header['plotname']}'")
    is_complex = "complex" in flags

    # point data
    if key == "binary":
        width = count * (16 if is_complex else 8)
        if offset + points * width > len(data):
            raise RawFileError(f"{path}: truncated, plot '{header['plotname']}' holds "
                               f"{(len(data) - offset) // width} of {points} points")
        table = np.frombuffer(data, dtype="<f8", count=points * width // 8, offset=offset)
        offset += points * width
        if is_complex:
            table = table.reshape(points, count, 2)
            table = table[:, :, 0] + 1j * table[:, :, 1]
        else:
            table = table.reshape(points, count)
    else:
        table, offset = _read_values(data, offset, points, count, is_complex, header["plotname"], path)

    vectors = {name: np.array(table[:, index]) for index, name in enumerate(names)}
    if is_complex and not np.any(vectors[names[0]].imag):
        vectors[names[0]] = vectors[names[0]].real
    return Plot(header["title"], header["plotname"], vectors), offset


def _count(header, key, path):
    try:
        number = int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: garbled header, '{key}' is {header.get(key)!r}") from None
    if number < 0:
        raise RawFileError(f"{path}: garbled header, '{key}' is {number}")
    return number


def _read_values(data, offset, points, count, is_complex, plotname, path):
    tokens = []
    while len(tokens) < points * (count + 1):
        end = data.find(b"\n", offset)
        end = len(data) if end < 0 else end
        if offset >= len(data) or data[offset:end].startswith(b"Title:"):
            raise RawFileError(f"{path}: truncated, plot '{plotname}' holds "
                               f"{len(tokens) // (count + 1)} of {points} points")
        tokens += data[offset:end].split()
        offset = end + 1
    if len(tokens) != points * (count + 1):
        raise RawFileError(f"{path}: plot '{plotname}' has stray values after its last point")

    rows = [tokens[row * (count + 1):(row + 1) * (count + 1)] for row in range(points)]
    try:
        if any(int(row[0]) != index for index, row in enumerate(rows)):
            raise ValueError("point index out of order")
        if is_complex:
            table = [[_complex(value) for value in row[1:]] for row in rows]
        else:
            table = [[float(value) for value in row[1:]] for row in rows]
    except ValueError as error:
        raise RawFileError(f"{path}: unreadable values in plot '{plotname}' ({error})") from None
    return np.array(table, dtype=complex if is_complex else float).reshape(points, count), offset


def _complex(text):
    real, imaginary = text.split(b",")
    return complex(float(real), float(imaginary))
