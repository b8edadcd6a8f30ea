import math


def read_table(path, names):
    """Read an ngspice wrdata file into a dict of equal-length columns.

    wrdata writes an x column before every vector, so a file of n vectors has
    2n columns; the first x column is kept as "time" (or the sweep variable).
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: no data")

    width = 2 * len(names)
    columns = {"time": []}
    columns.update({name: [] for name in names})
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise ValueError(f"{path}:{number}: not a finite number")
        columns["time"].append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    return columns


def value_at(times, values, instant):
    """Linear interpolation of a sampled signal at one instant."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("need two or more samples of equal length")
    if instant < times[0] or instant > times[-1]:
        raise ValueError(f"instant {instant} lies outside {times[0]} to {times[-1]}")
    for index in range(1, len(times)):
        if times[index] >= instant:
            start, end = times[index - 1], times[index]
            if end == start:
                return values[index]
            share = (instant - start) / (end - start)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossings(times, values, level, rising):
    """Instants where a sampled signal crosses a level in one direction."""
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def peak_before(times, values, instant):
    """Largest sample of a signal up to an instant."""
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    picked = [value for time, value in zip(times, values) if time <= instant]
    if not picked:
        raise ValueError(f"no sample before {instant}")
    return max(picked)
