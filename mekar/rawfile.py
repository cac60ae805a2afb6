"""Reader for ngspice raw files, binary and ascii."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class RawPlot:
    title: str
    plotname: str
    complex: bool
    scale_name: str
    vectors: dict = field(default_factory=dict)

    @property
    def scale(self):
        return self.vectors[self.scale_name]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"no vector {name!r} in plot {self.plotname!r}; it has {list(self.vectors)}")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors

    def keys(self):
        return self.vectors.keys()


def read_raw(path, plotname=None):
    """Read one plot of an ngspice raw file, by the start of its Plotname if the file holds several."""
    plots = read_raw_plots(path)
    if plotname is None:
        if len(plots) > 1:
            raise RawFileError(
                f"{path} holds {len(plots)} plots {[p.plotname for p in plots]}; name one")
        return plots[0]
    found = [p for p in plots if p.plotname.lower().startswith(plotname.lower())]
    if len(found) != 1:
        raise RawFileError(
            f"{path}: {len(found)} plots match {plotname!r} among {[p.plotname for p in plots]}")
    return found[0]


def read_raw_plots(path):
    """Read every plot of an ngspice raw file.

    Vector names are lower case. A complex plot's vectors are complex except
    its scale (frequency), which is returned real.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error}") from None
    if not data.strip():
        raise RawFileError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = read_plot(data, position, path)
        plots.append(plot)
    return plots


def next_line(data, position, path, header=True):
    end = data.find(b"\n", position)
    if end < 0:
        if header:
            raise RawFileError(f"{path} ends inside a header")
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def read_plot(data, position, path):
    # header
    header = {}
    names = []
    while True:
        line, position = next_line(data, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()
        if key == "variables":
            count = header_int(header, "no. variables", path)
            for index in range(count):
                line, position = next_line(data, position, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"{path}: garbled variable line {line!r}, expected index {index}")
                names.append(fields[1].lower())

    if "title" not in header or "plotname" not in header:
        raise RawFileError(f"{path}: a plot header lacks its Title or Plotname line")
    count = header_int(header, "no. variables", path)
    points = header_int(header, "no. points", path)
    if len(names) != count or count < 1:
        raise RawFileError(f"{path}: header lists {len(names)} variables, not {count}")
    if len(set(names)) != count:
        raise RawFileError(f"{path}: repeated vector names in {names}")
    if points < 1:
        raise RawFileError(f"{path}: plot {header['plotname']!r} holds no points")
    flags = header.get("flags", "").lower().split()
    if "unpadded" in flags or not ({"real", "complex"} & set(flags)):
        raise RawFileError(f"{path}: unsupported Flags {header.get('flags')!r}")
    is_complex = "complex" in flags

    # data
    if kind == "binary":
        width = 2 if is_complex else 1
        size = points * count * width * 8
        if len(data) - position < size:
            raise RawFileError(
                f"{path} is truncated: plot {header['plotname']!r} needs {size} bytes "
                f"of data, the file has {len(data) - position}")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        values = values.reshape(points, count, width)
        table = values[:, :, 0] + 1j * values[:, :, 1] if is_complex else values[:, :, 0].copy()
        position += size
    else:
        table, position = read_values(data, position, points, count, is_complex, path)

    if not np.all(np.isfinite(table[:, 1:])) or not np.all(np.isfinite(table[:, 0].real)):
        raise RawFileError(f"{path}: plot {header['plotname']!r} holds NaN or infinite values")
    rest = data[position:].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: unexpected data after plot {header['plotname']!r}")

    vectors = {name: table[:, index] for index, name in enumerate(names)}

    # ngspice writes an AC plot's frequency as complex, and its -r batch file
    # leaves the imaginary half uninitialised, so we keep the real part only
    if is_complex:
        vectors[names[0]] = vectors[names[0]].real.copy()
    return RawPlot(header["title"], header["plotname"], is_complex, names[0], vectors), position


def header_int(header, key, path):
    try:
        return int(header[key])
    except KeyError:
        raise RawFileError(f"{path}: header has no {key!r} line") from None
    except ValueError:
        raise RawFileError(f"{path}: header line {key!r} is not a count: {header[key]!r}") from None


def read_values(data, position, points, count, is_complex, path):
    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        tokens = []
        while len(tokens) < count + 1:
            if position >= len(data):
                raise RawFileError(
                    f"{path} is truncated: ascii data ends in point {point} of {points}")
            line, position = next_line(data, position, path, header=False)
            tokens += line.split()
        if len(tokens) != count + 1 or tokens[0] != str(point):
            raise RawFileError(f"{path}: garbled ascii data at point {point}: {tokens[:3]}")
        for index, token in enumerate(tokens[1:]):
            table[point, index] = parse_value(token, is_complex, path)
    return table, position


def parse_value(token, is_complex, path):
    try:
        if is_complex:
            real, imag = token.split(",")
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        kind = "complex" if is_complex else "real"
        raise RawFileError(f"{path}: garbled {kind} value {token!r}") from None
