"""Endpoint INL and DNL over all codes."""

from .data import MeasureError, figure, read_table, run_dir, run_main

BITS = 8
CODES = 2 ** BITS
# A hold must end with its output moving less than this over its last 50 ns.
# The slowest hold seen at tt, the carry into code 192 of a Gray walk, moved
# 0.03 LSB there, and the binary walk's carry into code 128 0.005 LSB.
SETTLED_LSB = 0.05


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


def pin_codes(table, bits=BITS):
    """The code on the CODE pins at every sample, each pin against half its high level."""
    columns = [table[f"code{bit}"] for bit in range(bits)]
    level = max(max(column) for column in columns)
    if level < 0.5:
        raise MeasureError("no code pin is ever high")
    half = level / 2
    return [sum((columns[bit][index] > half) << bit for bit in range(bits))
            for index in range(len(table["scale"]))]


def hold_readings(times, codes, vout):
    """(code, last value, value one sample earlier, hold end) for each hold, in walk order.

    A hold is a run of samples with one code. Its reading is its last sample,
    which the bench places just before the next code's edge.
    """
    readings = []
    begin = 0
    for index in range(1, len(codes) + 1):
        if index < len(codes) and codes[index] == codes[begin]:
            continue
        last = index - 1
        if last == begin:
            raise MeasureError(f"code {codes[begin]} at {1e6 * times[begin]:.3f} us lasts one sample")
        readings.append((codes[begin], vout[last], vout[last - 1], times[last]))
        begin = index
    return readings


def by_code(readings, codes=CODES):
    """Readings indexed by code value, each code exactly once."""
    found = {}
    for code, value, _, when in readings:
        if code in found:
            raise MeasureError(f"code {code} is held twice, again at {1e6 * when:.3f} us")
        found[code] = value
    missing = [code for code in range(codes) if code not in found]
    if missing:
        raise MeasureError(f"{len(missing)} codes missing, first {missing[0]}")
    return [found[code] for code in range(codes)]


def unsettled(readings, lsb, limit=SETTLED_LSB):
    """The reading that moved most over its last sample, as (code, LSB); fails above the limit."""
    code, moved = max(((code, abs(value - earlier) / lsb) for code, value, earlier, _ in readings),
                      key=lambda item: item[1])
    if moved > limit:
        raise MeasureError(f"code {code} still moves by {moved:.4f} LSB at the end of its hold")
    return code, moved


def bits_changed(readings):
    """The largest number of code bits that change between successive holds."""
    codes = [reading[0] for reading in readings]
    return max(bin(a ^ b).count("1") for a, b in zip(codes, codes[1:]))


def main():
    table = read_table(run_dir() / "linearity.dat", ["vout"] + [f"code{bit}" for bit in range(BITS)])
    readings = hold_readings(table["scale"], pin_codes(table), table["vout"])
    volts = by_code(readings)
    inl, dnl = endpoint_errors(volts)
    lsb = (volts[-1] - volts[0]) / (CODES - 1)
    code, moved = unsettled(readings, lsb)
    print(f"linearity: {len(readings)} holds, at most {bits_changed(readings)} bits change a step, "
          f"code {code} moved most at the end of its hold ({moved:.4f} LSB)", flush=True)
    print(f"linearity: full scale {volts[-1] - volts[0]:.6f} V, "
          f"worst INL {worst(inl):+.4f} LSB, worst DNL {worst(dnl):+.4f} LSB", flush=True)
    figure("inl_lsb", max(abs(value) for value in inl))
    figure("dnl_lsb", max(abs(value) for value in dnl))


if __name__ == "__main__":
    run_main(main)
