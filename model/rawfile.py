"""ngspice raw files (`write FILE vectors`), binary or ASCII, real or complex, one or more plots."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

# the header lines that ngspice writes, in its spelling
KEYS = ("Title", "Date", "Command", "Option", "Plotname", "Flags", "No. Variables", "No. Points",
        "Dimensions")
FLAGS = ("real", "complex")


class RawFileError(Exception):
    pass


class Vectors(dict):
    """name -> array; a name that is not there raises RawFileError."""

    def __init__(self, where, items):
        super().__init__(items)
        self.where = where

    def __missing__(self, name):
        raise RawFileError(f"{self.where} has no vector {name}; it holds {', '.join(self)}")


@dataclass
class Plot:
    name: str
    axis: str
    vectors: Vectors = field(repr=False)


@dataclass
class Header:
    name: str
    flags: str
    names: list
    points: int


def _scan(path, data):
    """Check every plot's header and the extent of its data; spicelib decodes the values."""
    headers = []
    at = 0
    while at < len(data):
        start = at
        fields = {}
        names = []
        kind = None
        while kind is None:
            end = data.find(b"\n", at)
            if end < 0:
                raise RawFileError(f"{path}: truncated: plot {len(headers) + 1} ends inside its "
                                   f"header (byte {start})")
            line = data[at:end].decode("latin-1").rstrip("\r")
            at = end + 1
            if line in ("Binary:", "Values:"):
                kind = line
            elif line == "Variables:":
                fields["Variables"] = ""
            elif "Variables" in fields:
                parts = line.split()
                if len(parts) < 3 or parts[0] != str(len(names)):
                    raise RawFileError(f"{path}: garbled header: variable line {line!r}")
                names.append(parts[1])
            else:
                key, colon, value = line.partition(":")
                if not colon or key not in KEYS:
                    raise RawFileError(f"{path}: garbled header: unknown line {line!r}")
                fields[key] = value.strip()
        where = f"{path}: plot {len(headers) + 1}"
        for key in ("Plotname", "Flags", "No. Variables", "No. Points", "Variables"):
            if key not in fields:
                raise RawFileError(f"{where}: garbled header: no {key}")
        counts = {}
        for key in ("No. Variables", "No. Points"):
            if not fields[key].isdigit():
                raise RawFileError(f"{where}: garbled header: {key} {fields[key]!r} is no number")
            counts[key] = int(fields[key])
        if fields["Flags"] not in FLAGS:
            raise RawFileError(f"{where}: garbled header: unknown flag {fields['Flags']!r}")
        if "Dimensions" in fields:
            raise RawFileError(f"{where}: multi-dimensional plot (Dimensions: {fields['Dimensions']}) "
                               f"is not read")
        if counts["No. Variables"] != len(names):
            raise RawFileError(f"{where}: garbled header: No. Variables {counts['No. Variables']} "
                               f"but {len(names)} variables listed")
        points = counts["No. Points"]
        if points == 0 or not names:
            raise RawFileError(f"{where}: {fields['Plotname']} holds no points")
        complex_ = fields["Flags"] == "complex"
        if kind == "Binary:":
            size = points * len(names) * (16 if complex_ else 8)
            if len(data) - at < size:
                got = (len(data) - at) // ((16 if complex_ else 8) * len(names))
                raise RawFileError(f"{where}: truncated: {fields['Plotname']} has {got} of "
                                   f"{points} points in its binary block")
            at += size
        else:
            at = _scan_values(where, data, at, fields["Plotname"], len(names), points, complex_)
        headers.append(Header(fields["Plotname"], fields["Flags"], names, points))
    if not headers:
        raise RawFileError(f"{path}: empty file")
    return headers


def _scan_values(where, data, at, plotname, count, points, complex_):
    """Every ASCII value complete, its line ended: a cut inside the last value would still parse."""
    for point in range(points):
        for k in range(count):
            end = data.find(b"\n", at)
            if end < 0:
                raise RawFileError(f"{where}: truncated: {plotname} ends inside point {point} "
                                   f"of {points}")
            line = data[at:end].decode("latin-1")
            at = end + 1
            if k == 0:
                index, _, line = line.strip().partition("\t")
                if index != str(point):
                    if not index:
                        raise RawFileError(f"{where}: truncated: {plotname} has {point} of "
                                           f"{points} points")
                    raise RawFileError(f"{where}: garbled data: point {index!r} where {point} "
                                       f"was due")
            parts = line.strip().split(",")
            try:
                values = [float(part) for part in parts]
            except ValueError:
                values = []
            if len(values) != (2 if complex_ else 1):
                raise RawFileError(f"{where}: garbled data: {line.strip()!r} at point {point}")
        end = data.find(b"\n", at)
        if end < 0 or data[at:end].strip():
            raise RawFileError(f"{where}: truncated: {plotname} point {point} is not closed")
        at = end + 1
    return at


def read(path):
    """Every plot of an ngspice raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")
    headers = _scan(path, path.read_bytes())
    # binary files are decoded only for the traces asked for, and the axis with them; without
    # traces_to_read the axis of a binary plot is never read ("does not have an axis")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise RawFileError(f"{path}: spicelib could not read it: {error}") from error
    if len(raw.plots) != len(headers):
        raise RawFileError(f"{path}: spicelib read {len(raw.plots)} plots of {len(headers)}")
    plots = []
    for number, (header, data) in enumerate(zip(headers, raw.plots), start=1):
        where = f"{path}: plot {number} ({header.name})"
        if data.get_trace_names() != header.names:
            raise RawFileError(f"{where}: spicelib read vectors {data.get_trace_names()}")
        vectors = {}
        for k, name in enumerate(header.names):
            wave = np.array(data.get_trace(name).get_wave(0))
            if len(wave) != header.points:
                raise RawFileError(f"{where}: {name} has {len(wave)} of {header.points} points")
            if header.flags == "real":
                wave = wave.real.astype(float)
            elif k == 0 and not np.any(wave.imag):
                # ngspice writes the frequency axis of an AC plot as complex with no imaginary part
                wave = wave.real.astype(float)
            else:
                wave = wave.astype(complex)
            vectors[name] = wave
        plots.append(Plot(header.name, header.names[0], Vectors(where, vectors)))
    return plots


def read_plot(path, plotname=None):
    """The one plot of that name, or the file's only plot."""
    plots = read(path)
    names = [plot.name for plot in plots]
    if plotname is None:
        if len(plots) != 1:
            raise RawFileError(f"{path} holds {len(plots)} plots ({', '.join(names)}); name one")
        return plots[0]
    chosen = [plot for plot in plots if plot.name == plotname]
    if len(chosen) != 1:
        raise RawFileError(f"{path} holds {len(chosen)} plots named {plotname!r} "
                           f"(plots: {', '.join(names)})")
    return chosen[0]
