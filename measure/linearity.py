"""Endpoint INL and DNL over all codes."""

from .data import MeasureError, figure, read_tables, run_dir, run_main

BITS = 8
CODES = 2 ** BITS
# A hold must end with its output moving less than this over its last 50 ns.
# The slowest hold seen at tt, the carry into code 192 of a Gray walk, moved
# 0.03 LSB there, and the binary walk's carry into code 128 0.005 LSB.
SETTLED_LSB = 0.05
SETTLE_WINDOW = 50e-9
# Attempts of one sample must start from the same die: VREF at the end of
# each attempt's first hold agrees within this. A sample drawn again would
# differ by millivolts.
SAME_DIE_V = 100e-6


def endpoint_errors(volts):
    """Return (INL, DNL) lists in LSB against the line through both end codes."""
    if len(volts) < 3:
        raise MeasureError("too few codes")
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if lsb <= 0:
        raise MeasureError(f"output does not rise with code (LSB {lsb})")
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


def _at(times, values, begin, when):
    """The value at time `when`, interpolated between samples begin onwards."""
    index = begin
    while times[index + 1] < when:
        index += 1
    span = times[index + 1] - times[index]
    if span <= 0:
        return values[index + 1]
    return values[index] + (values[index + 1] - values[index]) * (when - times[index]) / span


def hold_readings(times, codes, values, window=SETTLE_WINDOW):
    """(code, last value, value `window` earlier, hold end) for each hold, in walk order.

    A hold is a run of samples with one code. Its reading is its last sample,
    which the bench places just before the next code's edge. A run shorter
    than the window is a code passed on the way between two holds, while the
    bits of a carry move one after another, and is skipped.
    """
    readings = []
    begin = 0
    for index in range(1, len(codes) + 1):
        if index < len(codes) and codes[index] == codes[begin]:
            continue
        last = index - 1
        if times[last] - times[begin] >= window:
            earlier = _at(times, values, begin, times[last] - window)
            readings.append((codes[begin], values[last], earlier, times[last]))
        begin = index
    if not readings:
        raise MeasureError(f"no code is held for {1e9 * window:.0f} ns")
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
    """The reading that moved most over its settling window, as (code, LSB); fails above the limit."""
    code, moved = max(((code, abs(value - earlier) / lsb) for code, value, earlier, _ in readings),
                      key=lambda item: item[1])
    if moved > limit:
        raise MeasureError(f"code {code} still moves by {moved:.4f} LSB at the end of its hold")
    return code, moved


def bits_changed(readings):
    """The largest number of code bits that change between successive holds."""
    codes = [reading[0] for reading in readings]
    return max(bin(a ^ b).count("1") for a, b in zip(codes, codes[1:]))


def read_attempts(path):
    """(attempt, first code, end time, planned end) for each attempt that walk.dat lists."""
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["attempt", "first", "end", "stop"]:
        raise MeasureError(f"{path.name}: no header line 'attempt first end stop'")
    attempts = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            attempt, first, end, stop = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: not four numbers: {' '.join(fields)}") from None
        attempts.append((int(attempt), int(first), end, stop))
    if not attempts:
        raise MeasureError(f"{path.name}: no attempt")
    return attempts


def walk_readings(tables, attempts):
    """Readings of VOUT/VREF from every attempt, with the hold that each stopped attempt cut off dropped.

    Returns (readings, VOUT readings, VREF at the end of each attempt's first hold).
    """
    if len(tables) != len(attempts):
        raise MeasureError(f"{len(tables)} records for {len(attempts)} attempts")
    ratio_readings, vout_readings, first_vref = [], [], []
    for table, (attempt, first, end, stop) in zip(tables, attempts):
        times = table["scale"]
        if abs(times[-1] - end) > 1e-9:
            raise MeasureError(f"attempt {attempt} ends at {1e6 * times[-1]:.4f} us, "
                               f"walk.dat says {1e6 * end:.4f} us")
        codes = pin_codes(table)
        ratio = [vout / vref for vout, vref in zip(table["vout"], table["vref"])]
        ratio_holds = hold_readings(times, codes, ratio)
        vout_holds = hold_readings(times, codes, table["vout"])
        vref_holds = hold_readings(times, codes, table["vref"])
        # the pins read code 0 until the bench's VDDD is up
        lead = 0
        while lead < len(ratio_holds) and ratio_holds[lead][0] == 0 and first != 0:
            lead += 1
        ratio_holds, vout_holds, vref_holds = ratio_holds[lead:], vout_holds[lead:], vref_holds[lead:]
        if not ratio_holds or ratio_holds[0][0] != first:
            found = ratio_holds[0][0] if ratio_holds else None
            raise MeasureError(f"attempt {attempt} holds code {found} first, walk.dat says {first}")
        # a hold still running when the attempt stopped has no settled reading
        if end < stop - 1e-9 and ratio_holds[-1][3] >= times[-1]:
            ratio_holds, vout_holds = ratio_holds[:-1], vout_holds[:-1]
        ratio_readings += ratio_holds
        vout_readings += vout_holds
        first_vref.append(vref_holds[0][1])
    spread = max(first_vref) - min(first_vref)
    if spread > SAME_DIE_V:
        raise MeasureError(f"VREF at the first hold differs by {1e3 * spread:.3f} mV between attempts, "
                           f"so they did not simulate the same die")
    return ratio_readings, vout_readings, first_vref


def main():
    folder = run_dir()
    attempts = read_attempts(folder / "walk.dat")
    tables = read_tables(folder / "linearity.dat", ["vout", "vref"] + [f"code{bit}" for bit in range(BITS)])
    readings, vout_readings, _ = walk_readings(tables, attempts)
    ratios = by_code(readings)
    volts = by_code(vout_readings)
    inl, dnl = endpoint_errors(ratios)
    code, moved = unsettled(readings, (ratios[-1] - ratios[0]) / (CODES - 1))
    volt_inl, volt_dnl = endpoint_errors(volts)
    print(f"linearity: {len(attempts)} attempt(s) from codes {[attempt[1] for attempt in attempts]}, "
          f"{len(readings)} holds, at most {bits_changed(readings)} bits change a step, "
          f"code {code} moved most at the end of its hold ({moved:.4f} LSB)", flush=True)
    print(f"linearity: full scale {volts[-1] - volts[0]:.6f} V; against VREF, worst INL "
          f"{worst(inl):+.4f} LSB, worst DNL {worst(dnl):+.4f} LSB; in volts, worst INL "
          f"{worst(volt_inl):+.4f} LSB, worst DNL {worst(volt_dnl):+.4f} LSB", flush=True)
    figure("inl_lsb", max(abs(value) for value in inl))
    figure("dnl_lsb", max(abs(value) for value in dnl))


if __name__ == "__main__":
    run_main(main)
