"""Endpoint INL and DNL over all codes."""

import math

from .data import MeasureError, figure, read_tables, run_dir, run_main

BITS = 8
CODES = 2 ** BITS
# A run of one code shorter than this is a code passed on the way between two
# holds, while the bits of a carry move one after another (3 ns apart).
PASSING = 50e-9
# Settling is judged from the output at the end of a hold and 50 and 100 ns
# earlier: the error left at the reading, extrapolated from the ratio of the
# last two changes, must stay under SETTLED_LSB. A last change under
# NOISE_LSB that does not decay counts as the error left: under ngspice's own
# step control the tails ring and creep by up to 0.002 LSB over 50 ns.
SETTLE_WINDOW = 50e-9
SETTLED_LSB = 0.05
NOISE_LSB = 0.005
# VREF at a reading must be up, and smooth from reading to reading within an
# attempt: its second difference stays under VREF_STEP_V (0.0025 LSB at code
# 255). Its drift after the start-up gives about 1 uV.
VREF_MIN_V = 0.9
VREF_STEP_V = 10e-6
# Attempts of one sample must start from the same die: VREF at one instant of
# their first holds agrees within SAME_DIE_V. A sample drawn again would differ
# by millivolts.
SAME_DIE_V = 100e-6
# The reading of code c ends at its hold's end, when bit 0 starts to move.
BIT0_DELAY = 10e-9


class Reading:
    """A hold's end: its code, the time, and VOUT and VREF at the end and one and two windows earlier."""

    def __init__(self, code, end, vout, vref):
        self.code, self.end, self.vout, self.vref = code, end, vout, vref

    @property
    def ratio(self):
        return [vout / vref for vout, vref in zip(self.vout, self.vref)]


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


def pin_level(tables, bits=BITS):
    """The highest level any CODE pin reaches in any of the tables."""
    level = max(max(table[f"code{bit}"]) for table in tables for bit in range(bits))
    if level < 0.5:
        raise MeasureError("no code pin is ever high")
    return level


def pin_codes(table, bits=BITS, level=None):
    """The code on the CODE pins at every sample, each pin against half its high level.

    A walk in attempts passes the level of the whole walk, since an attempt
    that stopped in the hold of code 0 never raises a pin."""
    columns = [table[f"code{bit}"] for bit in range(bits)]
    if level is None:
        level = pin_level([table], bits)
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


def hold_readings(times, codes, columns, window=SETTLE_WINDOW):
    """A Reading for each hold, in walk order, of the named columns (vout, vref).

    A hold is a run of samples with one code. Its reading is its last sample,
    which the bench places just before the next code's edge. A run shorter
    than PASSING is skipped, and so is a last run too short to judge, which a
    stop cut short; any other hold must span two windows.
    """
    readings = []
    begin = 0
    for index in range(1, len(codes) + 1):
        if index < len(codes) and codes[index] == codes[begin]:
            continue
        last = index - 1
        span = times[last] - times[begin]
        final = index == len(codes)
        if span >= PASSING and not (final and span < 2 * window):
            if span < 2 * window:
                raise MeasureError(f"code {codes[begin]} at {1e6 * times[begin]:.3f} us lasts "
                                   f"{1e9 * span:.1f} ns, too short to judge its settling")
            values = {}
            for name, column in columns.items():
                values[name] = [_at(times, column, begin, times[last] - 2 * window),
                                _at(times, column, begin, times[last] - window), column[last]]
            readings.append(Reading(codes[begin], times[last], values["vout"], values["vref"]))
        begin = index
    if not readings:
        raise MeasureError(f"no code is held for {1e9 * PASSING:.0f} ns")
    return readings


def by_code(readings, value, codes=CODES):
    """value(reading) indexed by code value, each code exactly once."""
    found = {}
    for reading in readings:
        if reading.code in found:
            raise MeasureError(f"code {reading.code} is held twice, again at {1e6 * reading.end:.3f} us")
        found[reading.code] = value(reading)
    missing = [code for code in range(codes) if code not in found]
    if missing:
        raise MeasureError(f"{len(missing)} codes missing, first {missing[0]}")
    return [found[code] for code in range(codes)]


def residual(series):
    """The change still to come after the last of three equally spaced values of a settling.

    A geometric decay is extrapolated. A tail that changes sign rings about
    its final value, which ngspice's own step control shows where the loose
    one damps it, and the larger of its two changes bounds what is left. A
    tail that keeps its direction without decaying is a drift, unbounded.
    """
    earliest, earlier, last = series
    first_change, last_change = earlier - earliest, last - earlier
    if last_change == 0:
        return 0.0
    if first_change == 0:
        return math.inf
    ratio = last_change / first_change
    if ratio < 0:
        return max(abs(first_change), abs(last_change))
    if ratio >= 1:
        return math.inf
    return abs(last_change) * ratio / (1 - ratio)


def unsettled(readings, value, lsb, limit=SETTLED_LSB, noise=NOISE_LSB):
    """The reading with the largest error left, as (code, LSB); fails above the limit.

    value(reading) gives the three values of a reading.
    """
    worst_code, worst_left = None, -1.0
    for reading in readings:
        series = value(reading)
        left = residual(series) / lsb
        if left == math.inf and abs(series[2] - series[1]) / lsb <= noise:
            left = abs(series[2] - series[1]) / lsb
        if left > worst_left:
            worst_code, worst_left = reading.code, left
    if worst_left > limit:
        raise MeasureError(f"code {worst_code} still moves: {worst_left:.4f} LSB left at the end of its hold")
    return worst_code, worst_left


def bits_changed(readings):
    """The largest number of code bits that change between successive holds."""
    codes = [reading.code for reading in readings]
    return max(bin(a ^ b).count("1") for a, b in zip(codes, codes[1:]))


def vref_checked(readings, attempt):
    """Fails on a reading with VREF down, or a step of VREF from one reading to the next."""
    for reading in readings:
        if reading.vref[2] < VREF_MIN_V:
            raise MeasureError(f"attempt {attempt}: VREF is {reading.vref[2]:.4f} V at code {reading.code}")
    values = [reading.vref[2] for reading in readings]
    for index in range(1, len(values) - 1):
        step = values[index + 1] - 2 * values[index] + values[index - 1]
        if abs(step) > VREF_STEP_V:
            raise MeasureError(f"attempt {attempt}: VREF steps by {1e6 * step:.1f} uV at code "
                               f"{readings[index].code}")


class Attempt:
    """One walk of walk.dat: its number, first code, walk start, hold, end and planned end."""

    def __init__(self, number, first, start, hold, end, stop):
        self.number, self.first, self.start, self.hold, self.end, self.stop = number, first, start, hold, end, stop

    @property
    def stopped(self):
        return self.end < self.stop - 1e-9

    def scheduled_end(self, code):
        """When the hold of code ends, as bit 0 starts to move towards the next code."""
        return self.start + (code - self.first + 1) * self.hold + BIT0_DELAY


def read_attempts(path):
    """The attempts that walk.dat lists."""
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = ["attempt", "first", "start", "hold", "end", "stop"]
    if not lines or lines[0] != header:
        raise MeasureError(f"{path.name}: no header line '{' '.join(header)}'")
    attempts = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}:{number}: not six numbers: {' '.join(fields)}")
        attempt, first, start, hold, end, stop = values
        if hold <= 0:
            raise MeasureError(f"{path.name}:{number}: hold of {hold} s")
        attempts.append(Attempt(int(attempt), int(first), start, hold, end, stop))
    if not attempts:
        raise MeasureError(f"{path.name}: no attempt")
    return attempts


def walk_readings(tables, attempts):
    """The readings of every attempt, merged, with any hold that a stop cut short dropped."""
    if len(tables) != len(attempts):
        raise MeasureError(f"{len(tables)} records for {len(attempts)} attempts")
    same_time = attempts[0].start + attempts[0].hold
    level = pin_level(tables)
    readings, die_vref = [], []
    for table, attempt in zip(tables, attempts):
        times = table["scale"]
        if abs(times[-1] - attempt.end) > 1e-9:
            raise MeasureError(f"attempt {attempt.number} ends at {1e6 * times[-1]:.4f} us, "
                               f"walk.dat says {1e6 * attempt.end:.4f} us")
        holds = hold_readings(times, pin_codes(table, level=level), {"vout": table["vout"], "vref": table["vref"]})

        # the pins read code 0 until the bench's VDDD is up
        while holds and holds[0].code == 0 and attempt.first != 0:
            holds.pop(0)
        if not holds or holds[0].code != attempt.first:
            found = holds[0].code if holds else None
            raise MeasureError(f"attempt {attempt.number} holds code {found} first, "
                               f"walk.dat says {attempt.first}")

        # a hold that a stop cut short has no settled reading
        if attempt.stopped and abs(holds[-1].end - attempt.scheduled_end(holds[-1].code)) > 1e-9:
            holds.pop()
        if not holds or holds[0].end < same_time:
            raise MeasureError(f"attempt {attempt.number} stopped at {1e6 * attempt.end:.4f} us, "
                               f"before its first hold ended")
        vref_checked(holds, attempt.number)
        die_vref.append(_at(times, table["vref"], 0, same_time))
        readings += holds

    spread = max(die_vref) - min(die_vref)
    if spread > SAME_DIE_V:
        raise MeasureError(f"VREF at {1e6 * same_time:.2f} us differs by {1e3 * spread:.3f} mV between "
                           f"attempts, so they did not simulate the same die")
    return readings


def main():
    folder = run_dir()
    attempts = read_attempts(folder / "walk.dat")
    tables = read_tables(folder / "linearity.dat", ["vout", "vref"] + [f"code{bit}" for bit in range(BITS)])
    readings = walk_readings(tables, attempts)
    ratios = by_code(readings, lambda reading: reading.ratio[2])
    volts = by_code(readings, lambda reading: reading.vout[2])
    inl, dnl = endpoint_errors(ratios)
    volt_inl, volt_dnl = endpoint_errors(volts)
    code, left = unsettled(readings, lambda reading: reading.ratio, (ratios[-1] - ratios[0]) / (CODES - 1))
    volt_code, volt_left = unsettled(readings, lambda reading: reading.vout, (volts[-1] - volts[0]) / (CODES - 1),
                                     limit=math.inf)
    print(f"linearity: {len(attempts)} attempt(s) from codes {[attempt.first for attempt in attempts]}, "
          f"{len(readings)} holds, at most {bits_changed(readings)} bits change a step", flush=True)
    print(f"linearity: settling left at most {left:.4f} LSB against VREF (code {code}) and "
          f"{volt_left:.4f} LSB in volts (code {volt_code})", flush=True)
    print(f"linearity: full scale {volts[-1] - volts[0]:.6f} V; against VREF, worst INL "
          f"{worst(inl):+.4f} LSB, worst DNL {worst(dnl):+.4f} LSB; in volts, worst INL "
          f"{worst(volt_inl):+.4f} LSB, worst DNL {worst(volt_dnl):+.4f} LSB", flush=True)
    figure("inl_lsb", max(abs(value) for value in inl))
    figure("dnl_lsb", max(abs(value) for value in dnl))


if __name__ == "__main__":
    run_main(main)
