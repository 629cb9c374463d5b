import os
import re

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, truncated or garbled."""


class Waveforms(dict):
    """Vectors of one plot by lower-case ngspice name, with the scale in ``time``.

    ``wave["x1.n"]`` and ``wave["v(x1.n)"]`` both find ``v(x1.n)``, a branch
    current is found as ``i(vdd)`` or ``vdd#branch``, and a device current that
    ngspice writes as ``i(@m.x1[id])`` is found as ``@m.x1[id]`` too.
    """

    def __init__(self, vectors, scale, plotname, path):
        super().__init__(vectors)
        self.scale = scale
        self.plotname = plotname
        self.path = path

    @property
    def time(self):
        return self[self.scale]

    def key(self, name):
        name = name.strip().lower()
        candidates = [name]
        match = re.fullmatch(r"([vi])\((.+)\)", name)
        if match:
            kind, inner = match.groups()
            candidates.append(inner)
            if kind == "i":
                candidates.append(inner + "#branch")
        elif name.endswith("#branch"):
            candidates.append("i(" + name[: -len("#branch")] + ")")
        elif name.startswith("@"):
            candidates.append("i(" + name + ")")
        else:
            candidates.append("v(" + name + ")")
        for candidate in candidates:
            if dict.__contains__(self, candidate):
                return candidate
        return None

    def __contains__(self, name):
        return isinstance(name, str) and self.key(name) is not None

    def __getitem__(self, name):
        key = self.key(name) if isinstance(name, str) else None
        if key is None:
            raise KeyError(f"{name} is not in {self.path} (plot '{self.plotname}')")
        return dict.__getitem__(self, key)

    def get(self, name, default=None):
        key = self.key(name)
        return default if key is None else dict.__getitem__(self, key)


def read_raw(path, plotname=None):
    """Read an ngspice raw file, binary or ascii, and return one real plot.

    Without ``plotname`` the last plot whose scale is time is returned.
    """
    plots = read_plots(path)
    if plotname is not None:
        chosen = [plot for plot in plots if plot.plotname.lower() == plotname.lower()]
        if not chosen:
            raise RawFileError(f"{path}: no plot named '{plotname}'")
    else:
        chosen = [plot for plot in plots if plot.scale == "time"]
        if not chosen:
            raise RawFileError(f"{path}: no transient plot")
    return chosen[-1]


def read_plots(path):
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError as error:
        raise RawFileError(f"{path}: no such raw file") from error
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from error
    if not data:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1
    return plots


def _read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends early")
    try:
        line = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: header is not text") from error
    return line, end + 1


def _read_plot(data, position, path):
    header = {}
    names = []
    variable_count = None
    line, position = _read_line(data, position, path)
    if not line.startswith("Title:"):
        raise RawFileError(f"{path}: expected 'Title:' at byte {position - len(line) - 1}")

    while True:
        line, position = _read_line(data, position, path)
        field, _, value = line.partition(":")
        field = field.strip().lower()
        value = value.strip()
        if field == "variables" and not value:
            if variable_count is None:
                raise RawFileError(f"{path}: variables listed before their count")
            for index in range(variable_count):
                line, position = _read_line(data, position, path)
                parts = line.split()
                if len(parts) < 3 or parts[0] != str(index):
                    raise RawFileError(f"{path}: bad variable line '{line}'")
                names.append(parts[1].lower())
        elif field in ("values", "binary"):
            break
        elif field == "no. variables":
            variable_count = _count(value, field, path)
        elif field == "no. points":
            header["points"] = _count(value, field, path)
        elif field in ("title", "date", "command", "plotname", "flags", "option", "dimensions"):
            header[field] = value
        else:
            raise RawFileError(f"{path}: unexpected header line '{line}'")

    for needed in ("plotname", "flags", "points"):
        if needed not in header:
            raise RawFileError(f"{path}: header has no '{needed}'")
    if not names:
        raise RawFileError(f"{path}: header lists no variables")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated variable names")
    flags = header["flags"].lower().split()
    if "complex" in flags or "real" not in flags:
        raise RawFileError(f"{path}: only real data is read (flags '{header['flags']}')")

    points = header["points"]
    if points == 0:
        raise RawFileError(f"{path}: plot '{header['plotname']}' has no points")
    if field == "binary":
        size = points * len(names) * 8
        block = data[position:position + size]
        if len(block) < size:
            raise RawFileError(
                f"{path}: truncated, {len(block)} of {size} data bytes for {points} points")
        values = np.frombuffer(block, dtype="<f8").reshape(points, len(names)).copy()
        position += size
        if position < len(data) and not data.startswith(b"Title:", position):
            raise RawFileError(f"{path}: {len(data) - position} unexpected bytes after the data")
    else:
        values, position = _read_ascii_values(data, position, points, len(names), path)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds non-finite values")
    scale = names[0]
    if points > 1 and np.any(np.diff(values[:, 0]) < 0):
        raise RawFileError(f"{path}: scale '{scale}' is not monotonic")
    vectors = {name: values[:, index] for index, name in enumerate(names)}
    return Waveforms(vectors, scale, header["plotname"], path), position


def _count(value, field, path):
    try:
        count = int(value)
    except ValueError as error:
        raise RawFileError(f"{path}: bad '{field}' value '{value}'") from error
    if count < 0:
        raise RawFileError(f"{path}: negative '{field}'")
    return count


def _read_ascii_values(data, position, points, variable_count, path):
    next_title = data.find(b"\nTitle:", position)
    end = len(data) if next_title < 0 else next_title + 1
    try:
        tokens = data[position:end].decode("ascii").split()
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: values are not text") from error

    stride = variable_count + 1
    if len(tokens) != points * stride:
        raise RawFileError(
            f"{path}: truncated or garbled, {len(tokens)} value tokens where "
            f"{points} points need {points * stride}")
    table = np.array(tokens, dtype=object).reshape(points, stride)
    for index in range(points):
        if table[index, 0] != str(index):
            raise RawFileError(f"{path}: point {index} is numbered '{table[index, 0]}'")
    try:
        values = table[:, 1:].astype(float)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled number in values ({error})") from error
    return values.reshape(points, variable_count), end
