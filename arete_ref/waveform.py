import math
import os

import numpy as np


class DataError(ValueError):
    pass


SWEEP_SCALES = ("temp-sweep", "v-sweep")
TRANSIENT_SCALE = "time"


def _parse_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: non-finite value '{text}'")
    return value


def read_table(path, scale, columns):
    """Read a wrdata file and return the scale and the named columns as arrays."""
    name = os.fspath(path)
    try:
        with open(name, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise DataError(f"{name}: file not found") from None
    except UnicodeDecodeError:
        raise DataError(f"{name}: not a text file") from None

    # trailing blank lines only
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise DataError(f"{name}: empty file")

    header = lines[0].split()
    if not header:
        raise DataError(f"{name}: blank header line")
    if len(set(header)) != len(header):
        raise DataError(f"{name}: repeated column name in header")
    if header[0] != scale:
        raise DataError(f"{name}: scale column is '{header[0]}', expected '{scale}'")
    missing = [column for column in columns if column not in header]
    if missing:
        raise DataError(f"{name}: missing column(s) {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise DataError(
                f"{name}:{number}: {len(fields)} fields, header has {len(header)}")
        rows.append([_parse_float(field, f"{name}:{number}") for field in fields])

    least = 10 if scale == TRANSIENT_SCALE else 2
    if len(rows) < least:
        raise DataError(f"{name}: {len(rows)} data rows, need at least {least}")

    data = np.array(rows, dtype=float)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        if scale in SWEEP_SCALES and np.all(steps < 0):
            raise DataError(f"{name}: descending sweep, only ascending is accepted")
        row = int(np.argmax(steps <= 0)) + 3
        raise DataError(f"{name}:{row}: scale '{scale}' is not strictly increasing")

    table = {scale: data[:, 0]}
    for column in columns:
        table[column] = data[:, header.index(column)]
    return table


def read_scalars(path, keys):
    """Read an operating-point file of 'key = value' lines."""
    name = os.fspath(path)
    try:
        with open(name, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise DataError(f"{name}: file not found") from None
    except UnicodeDecodeError:
        raise DataError(f"{name}: not a text file") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        key, sign, text = line.partition("=")
        key = key.strip()
        text = text.strip()
        if not sign or not key or len(key.split()) != 1 or not text:
            raise DataError(f"{name}:{number}: cannot parse '{line.strip()}'")
        if key in values:
            raise DataError(f"{name}:{number}: repeated key '{key}'")
        values[key] = _parse_float(text, f"{name}:{number}")

    missing = [key for key in keys if key not in values]
    if missing:
        raise DataError(f"{name}: missing key(s) {', '.join(missing)}")
    return {key: values[key] for key in keys}
