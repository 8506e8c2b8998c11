"""Reading ngspice wrdata files and timing their edges."""

import math
import os
from pathlib import Path


class WaveError(ValueError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def read(path, names):
    """Columns of a wrdata file as {name: (times, values)}; wrdata repeats time before each vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    times, columns = [], [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) for value in numbers):
            raise WaveError(f"{path}:{number}: nan")
        times.append(numbers[0])
        for column, value in zip(columns, numbers[1::2]):
            column.append(value)
    if len(times) < 2:
        raise WaveError(f"{path} holds no waveform")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return {name: (times, column) for name, column in zip(names, columns)}


def read_table(path, columns, least_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames as numpy arrays by name.

    The first line must name exactly the expected columns, time first.
    """
    import numpy

    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise WaveError(f"{path} does not start with the columns {' '.join(columns)}")
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path} is garbled: {error}") from None
    if data.shape[0] < least_rows or data.shape[1] != len(columns):
        raise WaveError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise WaveError(f"{path} holds values that are not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path} has a first column that does not rise")
    return {name: data[:, k] for k, name in enumerate(columns)}


def crossings(times, values, level, rising=True, start=None):
    """Interpolated times where the signal crosses level in the given direction."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        crossed = before < 0 <= after if rising else before > 0 >= after
        if crossed:
            when = times[k - 1] + (times[k] - times[k - 1]) * before / (before - after)
            if start is None or when >= start:
                found.append(when)
    return found


def first_after(edges, when):
    for edge in edges:
        if edge > when:
            return edge
    return None


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time."""
    if not times[0] <= when <= times[-1]:
        raise WaveError(f"{when:.4g} s lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def read_raw(path):
    """Vectors of an ngspice binary raw file (one real plot) as {name: list of floats}."""
    import numpy

    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields, names, inside = {}, [], False
    for line in header:
        if inside:
            words = line.split()
            if len(words) >= 2 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            inside = False
        if line.startswith("Variables:"):
            inside = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise WaveError(f"{path} holds a complex plot")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path} has no variable or point count") from None
    if count != len(names) or points < 2:
        raise WaveError(f"{path}: {len(names)} names for {count} variables, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise WaveError(f"{path} is cut short")
    table = numpy.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise WaveError(f"{path} holds nan or inf")
    return {name: table[:, k].tolist() for k, name in enumerate(names)}
