"""Start and end conditions shared by the whole-circuit benches."""

from .data import MeasureError, read_table
from .settling import crossing, value_at

PD_HV_MARGIN_V = 0.05
VREF_OFF_V = 0.01
IDDA_OFF_A = 1e-6
FULLSCALE_LOW_V = 0.96
FULLSCALE_HIGH_V = 1.04
SAMPLE_MARGIN_S = 20e-9
RELEASE_MARGIN_S = 0.1e-6
CODE_BITS = 8
SUPPLY_SETTLED = 0.99


def load(path, extra=(), flag="ready"):
    """Read a whole-circuit record; `flag` names the column that marks a valid output."""
    columns = ["pd", flag, "vdda", "pd_hv", "vref", "idda", "vout"] + list(extra)
    table = read_table(path, columns)
    table["time"] = table["scale"]
    return table


def supply_settled(table):
    """The end of the VDDA ramp: its first crossing of 99% of its top."""
    times, vdda = table["time"], table["vdda"]
    when = crossing(times, vdda, SUPPLY_SETTLED * max(vdda), rising=True)
    if when is None:
        raise MeasureError("VDDA never reaches its level")
    return when


def logic_level(table):
    """The VDDD level, read from PD while it is held high at the start."""
    level = max(table["pd"])
    if level < 0.5:
        raise MeasureError("PD is never high")
    return level


def releases(table):
    """Times at which PD falls through half of VDDD."""
    times, pd = table["time"], table["pd"]
    half = logic_level(table) / 2
    found, start = [], None
    while True:
        when = crossing(times, pd, half, start=start, rising=False)
        if when is None:
            return found
        found.append(when)
        start = when


def first_release(table):
    """The first PD release, after a power-up with PD high, with DR6's start conditions."""
    times = table["time"]
    ramp_end = supply_settled(table)
    if value_at(times, table["pd"], ramp_end) < logic_level(table) / 2:
        raise MeasureError("PD is not high at power-up")
    found = releases(table)
    if not found:
        raise MeasureError("PD is never released")
    release = found[0]
    if release < ramp_end:
        raise MeasureError("PD is released before the supplies are up")
    # Judge the state a little before the release, since the shifters start to
    # switch while the PD edge is still on its way to the midpoint.
    before = release - RELEASE_MARGIN_S
    if before < ramp_end:
        raise MeasureError("PD is released too soon after the supplies are up")
    vdda, pd_hv = value_at(times, table["vdda"], before), value_at(times, table["pd_hv"], before)
    vref, idda = value_at(times, table["vref"], before), value_at(times, table["idda"], before)
    if pd_hv < vdda - PD_HV_MARGIN_V:
        raise MeasureError(f"before release PD_HV is {pd_hv:.3f} V with VDDA {vdda:.3f} V")
    if vref > VREF_OFF_V:
        raise MeasureError(f"before release VREF is {vref:.4f} V")
    if idda > IDDA_OFF_A:
        raise MeasureError(f"before release I(VDDA) is {1e6 * idda:.3f} uA")
    return release


def ready_rise(table, after, flag="ready"):
    when = crossing(table["time"], table[flag], logic_level(table) / 2, start=after, rising=True)
    if when is None:
        raise MeasureError(f"{flag.upper()} never rose")
    return when


def codes(table):
    """The code on the CODE pins at every sample."""
    half = logic_level(table) / 2
    bits = [table[f"code{bit}"] for bit in range(CODE_BITS)]
    return [sum((bits[bit][i] > half) << bit for bit in range(CODE_BITS)) for i in range(len(table["time"]))]


def settled_codes(table, after):
    """(code, VOUT) at the end of every code interval that ends after `after`.

    VOUT is sampled SAMPLE_MARGIN_S before the code changes, or at the end of
    the run for the last interval.
    """
    times, vout = table["time"], table["vout"]
    sequence = codes(table)
    results = []
    begin = 0
    for index in range(1, len(times) + 1):
        if index < len(times) and sequence[index] == sequence[begin]:
            continue
        end = times[index] - SAMPLE_MARGIN_S if index < len(times) else times[-1]
        if end > after and end > times[begin]:
            results.append((sequence[begin], value_at(times, vout, end)))
        begin = index
    return results


def check_fullscale(value):
    if not FULLSCALE_LOW_V <= value <= FULLSCALE_HIGH_V:
        raise MeasureError(f"output at code 255 is {value:.4f} V")
