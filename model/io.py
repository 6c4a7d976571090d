import math
from pathlib import Path

import numpy as np


class InputError(Exception):
    pass


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no file {path}")
    text = path.read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path} is empty")
    return lines


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


def read_wrdata(path, names=()):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames) as a dict of arrays."""
    lines = _lines(path)
    header = lines[0].split()
    if len(header) < 2 or header[0] != "time":
        raise InputError(f"{path}: first line is not a header starting with time")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise InputError(f"{path} line {index}: {len(fields)} fields, expected {len(header)}")
        rows.append([number(field, f"{path} line {index}") for field in fields])
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two rows")
    data = np.array(rows)
    table = {name: data[:, column] for column, name in enumerate(header)}
    if np.any(np.diff(table["time"]) < 0):
        raise InputError(f"{path}: time does not rise")
    for name in names:
        if name not in table:
            raise InputError(f"{path}: no column {name}")
    return table


def read_pairs(path):
    """name value lines as a dict of strings."""
    values = {}
    for index, line in enumerate(_lines(path), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise InputError(f"{path} line {index}: expected a name and a value")
        values[fields[0]] = fields[1]
    return values


def get_number(values, name, where):
    if name not in values:
        raise InputError(f"{where}: no {name}")
    return number(values[name], f"{where}: {name}")


def read_rows(path, kinds):
    """Whitespace-separated rows; kinds gives int, float or str for each field."""
    rows = []
    for index, line in enumerate(_lines(path), start=1):
        fields = line.split()
        if len(fields) != len(kinds):
            raise InputError(f"{path} line {index}: {len(fields)} fields, expected {len(kinds)}")
        row = []
        for kind, field in zip(kinds, fields):
            if kind is str:
                row.append(field)
            elif kind is int:
                try:
                    row.append(int(field))
                except ValueError:
                    raise InputError(f"{path} line {index}: {field!r} is not an integer") from None
            else:
                row.append(number(field, f"{path} line {index}"))
        rows.append(row)
    return rows
