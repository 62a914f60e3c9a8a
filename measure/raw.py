"""Reader for ngspice ASCII raw files."""

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    """One plot of a raw file. Names may repeat (ngspice repeats some noise source names)."""

    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.data = data

    def __getitem__(self, name):
        columns = [index for index, each in enumerate(self.names) if each == name]
        if len(columns) != 1:
            raise RawError(f"plot {self.name}: {len(columns)} vectors named {name}")
        return self.data[:, columns[0]]

    def columns(self):
        return [(name, self.data[:, index]) for index, name in enumerate(self.names)]


def read_raw(path):
    """Return {plot name: Plot} for every plot of an ASCII raw file."""
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error

    plots = {}
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header = {}
        names = []
        index += 1
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
            plotname = header["Plotname"]
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: bad plot header near line {index}") from error
        complex_data = "complex" in header.get("Flags", "")

        # variable table
        index += 1
        for _ in range(count):
            fields = lines[index].split("\t")
            fields = [field for field in fields if field != ""]
            if len(fields) < 3:
                raise RawError(f"{path}: bad variable line {index + 1}")
            names.append(fields[1].strip())
            index += 1
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise RawError(f"{path}: no Values section for plot {plotname}")
        index += 1

        # values, one number a line, the first prefixed by the point index
        data = np.empty((points, count), dtype=complex if complex_data else float)
        for point in range(points):
            for variable in range(count):
                while index < len(lines) and not lines[index].strip():
                    index += 1
                if index >= len(lines):
                    raise RawError(f"{path}: plot {plotname} ends after {point} of {points} points")
                text = lines[index].split()
                index += 1
                if variable == 0:
                    if len(text) != 2 or int(text[0]) != point:
                        raise RawError(f"{path}: bad point index at line {index}")
                    text = text[1:]
                if len(text) != 1:
                    raise RawError(f"{path}: bad value at line {index}")
                try:
                    if complex_data:
                        real, imag = text[0].split(",")
                        data[point, variable] = complex(float(real), float(imag))
                    else:
                        data[point, variable] = float(text[0])
                except ValueError as error:
                    raise RawError(f"{path}: bad number at line {index}") from error
        plots[plotname] = Plot(plotname, names, data)
    if not plots:
        raise RawError(f"{path}: no plot found")
    return plots


def read_columns(path, count=None):
    """Read a wrdata file (x y pairs, one line a point) into a 2D array."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RawError(f"cannot read {path}: {error}") from error
    if data.size == 0:
        raise RawError(f"{path}: no data")
    if count is not None and data.shape[1] != count:
        raise RawError(f"{path}: {data.shape[1]} columns, expected {count}")
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: a value is not finite")
    return data


def drop_repeated_times(data):
    """Rows of a wrdata record with each repeated time point kept once, the last of its run.

    ngspice writes a time point more than once where breakpoints meet. A time that goes back fails."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[0] < 2:
        raise RawError("the record has fewer than two rows")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise RawError("time goes back in the record")
    keep = np.append(step > 0, True)
    return data[keep]
