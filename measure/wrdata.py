"""Reader for ngspice wrdata files."""

import math
from pathlib import Path


class WrdataError(ValueError):
    """A wrdata file that is missing, empty or garbled."""


def read(path, names):
    """Return the scale and the named vectors of a wrdata file.

    The file must be written with wr_singlescale and wr_vecnames. A complex
    vector takes two columns under one name, and comes back as complex numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WrdataError(f"{path}: fewer than two data rows")

    # map names to columns
    header = lines[0]
    columns = {}
    for index, name in enumerate(header[1:], start=1):
        columns.setdefault(name, []).append(index)
    missing = [name for name in names if name not in columns]
    if missing:
        raise WrdataError(f"{path}: no column for {', '.join(missing)}")

    # parse every row
    width = len(header)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise WrdataError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WrdataError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: value not finite")
        rows.append(values)

    scale = [row[0] for row in rows]
    vectors = {}
    for name in names:
        where = columns[name]
        if len(where) == 1:
            vectors[name] = [row[where[0]] for row in rows]
        elif len(where) == 2:
            vectors[name] = [complex(row[where[0]], row[where[1]]) for row in rows]
        else:
            raise WrdataError(f"{path}: {len(where)} columns under {name}")
    return scale, vectors
