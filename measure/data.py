"""Reading of ngspice wrdata tables."""

import math
import os
from pathlib import Path


class MeasureError(Exception):
    """A bench result that cannot give a figure."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, columns=None):
    """Return a dict of named float columns from a wrdata file.

    The first line must be the header that `set wr_vecnames` writes. With
    `columns`, those names must be present; the first column is always
    returned under the key "scale" as well.
    """
    tables = read_tables(path, columns)
    if len(tables) != 1:
        raise MeasureError(f"{Path(path).name}: {len(tables)} header lines, one expected")
    return tables[0]


def read_tables(path, columns=None):
    """Return the tables that wrdata appended to one file, each under its own header line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path.name}: no data rows")
    if _is_number(lines[0][1][0]):
        raise MeasureError(f"{path.name}: no header line")

    # split at each header line
    blocks = []
    for number, fields in lines:
        if not _is_number(fields[0]):
            blocks.append((fields, []))
        else:
            blocks[-1][1].append((number, fields))

    tables = []
    for header, body in blocks:
        if not body:
            raise MeasureError(f"{path.name}: no data rows under header {len(tables) + 1}")
        rows = []
        for number, fields in body:
            if len(fields) != len(header):
                raise MeasureError(f"{path.name}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path.name}:{number}: not a number: {' '.join(fields)}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path.name}:{number}: not finite: {' '.join(fields)}")
            rows.append(values)
        table = {name: [row[index] for row in rows] for index, name in enumerate(header)}
        table["scale"] = [row[0] for row in rows]
        for name in columns or ():
            if name not in table:
                raise MeasureError(f"{path.name}: no column {name}")
        tables.append(table)
    return tables


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_main(function):
    """Run a post-script body; any MeasureError ends it with exit code 1."""
    try:
        function()
    except MeasureError as error:
        print(f"error: {error}", flush=True)
        raise SystemExit(1)
