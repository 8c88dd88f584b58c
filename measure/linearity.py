"""Endpoint INL and DNL over all codes."""

import math
from pathlib import Path

from .data import MeasureError, figure, run_dir, run_main

CODES = 256


def endpoint_errors(volts):
    """Return (INL, DNL) lists in LSB against the line through both end codes."""
    if len(volts) < 3:
        raise MeasureError("too few codes")
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if lsb <= 0:
        raise MeasureError(f"output does not rise with code (LSB {lsb} V)")
    inl = [(v - (volts[0] + code * lsb)) / lsb for code, v in enumerate(volts)]
    dnl = [(volts[code + 1] - volts[code]) / lsb - 1 for code in range(len(volts) - 1)]
    return inl, dnl


def worst(values):
    """The value of largest magnitude, kept with its sign."""
    return max(values, key=abs)


def read_codes(path, codes=CODES):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    found = {}
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    for number, fields in enumerate(lines, start=1):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue
            raise MeasureError(f"{path.name}:{number}: not a number: {' '.join(fields)}") from None
        if len(values) != 2:
            raise MeasureError(f"{path.name}:{number}: expected code and output")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}:{number}: not finite: {' '.join(fields)}")
        code = int(round(values[0]))
        if abs(values[0] - code) > 1e-6 or not 0 <= code < codes:
            raise MeasureError(f"{path.name}:{number}: bad code {values[0]}")
        if code in found:
            raise MeasureError(f"{path.name}:{number}: code {code} twice")
        found[code] = values[1]
    missing = [code for code in range(codes) if code not in found]
    if missing:
        raise MeasureError(f"{path.name}: {len(missing)} codes missing, first {missing[0]}")
    return [found[code] for code in range(codes)]


def main():
    volts = read_codes(run_dir() / "linearity.dat")
    inl, dnl = endpoint_errors(volts)
    print(f"linearity: full scale {volts[-1] - volts[0]:.6f} V, "
          f"worst INL {worst(inl):+.4f} LSB, worst DNL {worst(dnl):+.4f} LSB", flush=True)
    figure("inl_lsb", max(abs(value) for value in inl))
    figure("dnl_lsb", max(abs(value) for value in dnl))


if __name__ == "__main__":
    run_main(main)
