"""ngspice raw file reader."""

import re
from pathlib import Path

import numpy as np

from measure.common import MeasureError, say

HEADER_LINES = 1000000
CHUNK_ROWS = 8192


class Plot:
    def __init__(self, path, name, flags, names, data):
        self.path = path
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data
        self.index = {}
        for column, label in enumerate(names):
            self.index.setdefault(node_key(label), column)
        self.time = np.array(data[:, 0], dtype=float)

    @property
    def points(self):
        return len(self.time)

    def column(self, node):
        key = node_key(node)
        if key not in self.index:
            raise MeasureError(f"{self.path.name} has no vector {node} (nor v({node}))")
        return self.index[key]

    def has(self, node):
        return node_key(node) in self.index

    def voltage(self, node):
        return np.array(self.data[:, self.column(node)], dtype=float)

    def named(self, nodes):
        return dict(zip(nodes, self.voltages(nodes)))

    def voltages(self, nodes):
        """Gather many vectors in one pass over the file, so a large raw file is read once."""
        missing = [node for node in nodes if not self.has(node)]
        if missing:
            shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
            raise MeasureError(f"{self.path.name} lacks {len(missing)} of the vectors needed: {shown}")
        columns = [self.column(node) for node in nodes]
        result = np.empty((len(columns), self.points))
        for start in range(0, self.points, CHUNK_ROWS):
            stop = min(start + CHUNK_ROWS, self.points)
            result[:, start:stop] = np.asarray(self.data[start:stop])[:, columns].T
        bad = [node for node, row in zip(nodes, result) if not np.all(np.isfinite(row))]
        if bad:
            raise MeasureError(f"{self.path.name}: {', '.join(bad[:5])} hold values that are not finite")
        return result


def node_key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", key)
    return match[1] if match else key


def read(path):
    """The single transient plot in an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    size = path.stat().st_size
    if size == 0:
        raise MeasureError(f"{path} is empty")

    # Read every plot in the file
    plots, offset = [], 0
    with path.open("rb") as handle:
        while offset < size:
            handle.seek(offset)
            plot, offset = _read_plot(path, handle, offset, size)
            plots.append(plot)

    # Pick the transient plot
    transient = [plot for plot in plots if plot.name.lower().startswith("transient")]
    if len(transient) != 1:
        found = ", ".join(plot.name for plot in plots)
        raise MeasureError(f"{path.name} must hold exactly one transient plot, and holds {len(transient)} ({found})")
    return transient[0]


def load_waves(folder):
    plot = read(folder / "waves.raw")
    say(f"read {plot.path.name}: {len(plot.names)} vectors, {plot.points} points, {plot.time[0] * 1e9:g} to {plot.time[-1] * 1e9:g} ns")
    return plot


def _read_plot(path, handle, offset, size):
    fields, names, kinds, mode, listing = {}, [], [], None, False

    # Parse the header lines
    for _ in range(HEADER_LINES):
        raw_line = handle.readline()
        if not raw_line:
            raise MeasureError(f"{path.name} ends inside a plot header at byte {offset}")
        line = raw_line.decode("latin-1").rstrip("\r\n")
        if line.strip() in ("Binary:", "Values:"):
            mode = line.strip()[:-1].lower()
            break
        if listing and line.startswith(("\t", " ")):
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise MeasureError(f"{path.name}: unreadable variable line '{line.strip()}'")
            names.append(words[1])
            kinds.append(words[2].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path.name}: not an ngspice raw file (header line '{line[:60]}')")
        fields[key.strip().lower()] = value.strip()
        listing = key.strip().lower() == "variables"
    else:
        raise MeasureError(f"{path.name}: plot header has no end")

    # Check the header fields
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path.name}: plot header lacks a number of variables or points") from None
    if count != len(names) or count < 2:
        raise MeasureError(f"{path.name}: header announces {count} variables and lists {len(names)}")
    if points < 2:
        raise MeasureError(f"{path.name}: plot '{fields.get('plotname', '')}' has {points} points")
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path.name}: plot '{fields.get('plotname', '')}' is complex, and a transient is real")
    if kinds[0] != "time":
        raise MeasureError(f"{path.name}: the first vector is {names[0]}, not time")

    # Map or parse the values
    start = handle.tell()
    if mode == "binary":
        end = start + points * count * 8
        if end > size:
            raise MeasureError(f"{path.name} is truncated: {size - start} bytes of values, {points * count * 8} announced")
        data = np.memmap(path, dtype="<f8", mode="r", offset=start, shape=(points, count))
    else:
        data, end = _ascii_values(path, handle, points, count)

    plot = Plot(path, fields.get("plotname", ""), fields.get("flags", ""), names, data)
    if not np.all(np.isfinite(plot.time)) or np.any(np.diff(plot.time) < 0):
        raise MeasureError(f"{path.name}: the time vector is not finite and rising")
    return plot, end


def _ascii_values(path, handle, points, count):
    data = np.empty((points, count))
    for point in range(points):
        for column in range(count):
            line = handle.readline().decode("latin-1")
            while line and not line.strip():
                line = handle.readline().decode("latin-1")
            words = line.split()
            if column == 0 and len(words) == 2 and words[0] == str(point):
                words = words[1:]
            if len(words) != 1:
                raise MeasureError(f"{path.name} is truncated or garbled at point {point}, vector {column}")
            try:
                data[point, column] = float(words[0])
            except ValueError:
                raise MeasureError(f"{path.name}: '{words[0]}' at point {point} is not a real number") from None
    end = handle.tell()

    # Skip the blank line that closes an ASCII plot
    while True:
        line = handle.readline()
        if not line or line.strip():
            break
        end = handle.tell()
    return data, end
