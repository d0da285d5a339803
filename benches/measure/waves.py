"""Reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames."""
import math
import sys


class MeasureError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: repeated column name in {names}")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: not a number: {field}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    return columns


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"no column {name} (have {', '.join(table)})")


def interpolate(times, values, at):
    if at < times[0] or at > times[-1]:
        raise MeasureError(f"time {at} outside {times[0]}..{times[-1]}")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[low]
    share = (at - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def report(name, value):
    print(f"{name} = {value:.6g}")


def cli(main):
    """Run a script's main and turn a measurement error into a message and exit status 1."""
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
