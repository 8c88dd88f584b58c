"""Real-number model parameters from block runs."""

import math

from .data import MeasureError
from .fullscale import WINDOW_S, pd_release, settled_vout, settled_vref, single_release
from .settling import mean_over, settle_time

T_ROOM = 27.0
T_COLD = -40.0
T_HOT = 125.0

# The cubic is solved in (T - 27 C) / 100 K, which keeps the normal equations well scaled.
T_SCALE = 100.0
CUBIC_NAMES = ("vref_c0_v", "vref_c1_v_per_c", "vref_c2_v_per_c2", "vref_c3_v_per_c3")
MIN_POINTS = 8
MAX_RESIDUAL_V = 1e-3

# FS/VREF is 255 RL / (k RSET) by design, about 0.96
GAIN_LOW = 0.5
GAIN_HIGH = 1.5

PROBE_NAMES = ("vref_27", "vout_255")

# The model is compared with transistor runs at these temperatures, of which
# the fit saw only 27 C. A sweep point counts as one of them within this margin.
COMPARED_TEMPS = (T_COLD, T_ROOM, T_HOT)
TEMP_MATCH_C = 0.01

# A settling run must leave its band at least this far from the step's start
MIN_STEP_BANDS = 2.0
TAU_NAMES = ("vref_tau_ns", "vout_tau_ns")


def fit_cubic(temps, volts, t_ref=T_ROOM):
    """Least-squares cubic of VREF in (T - t_ref): coefficients c0 to c3 and the largest residual."""
    if len(temps) != len(volts):
        raise MeasureError("temperature and voltage lists differ in length")
    if len(set(temps)) < MIN_POINTS:
        raise MeasureError(f"{len(set(temps))} temperatures, at least {MIN_POINTS} needed for the cubic")
    if min(temps) > T_COLD + 0.01 or max(temps) < T_HOT - 0.01:
        raise MeasureError(f"sweep covers {min(temps)} to {max(temps)} C, not {T_COLD} to {T_HOT} C")
    if not all(math.isfinite(value) for value in list(temps) + list(volts)):
        raise MeasureError("sweep holds a value that is not finite")

    # build the normal equations
    powers = [[((t - t_ref) / T_SCALE) ** k for k in range(4)] for t in temps]
    matrix = [[sum(row[i] * row[j] for row in powers) for j in range(4)] for i in range(4)]
    right = [sum(row[i] * v for row, v in zip(powers, volts)) for i in range(4)]

    # solve by elimination with partial pivoting
    for column in range(4):
        pivot = max(range(column, 4), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-12:
            raise MeasureError("the temperatures do not determine a cubic")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        right[column], right[pivot] = right[pivot], right[column]
        for r in range(column + 1, 4):
            share = matrix[r][column] / matrix[column][column]
            for c in range(column, 4):
                matrix[r][c] -= share * matrix[column][c]
            right[r] -= share * right[column]
    scaled = [0.0] * 4
    for r in range(3, -1, -1):
        scaled[r] = (right[r] - sum(matrix[r][c] * scaled[c] for c in range(r + 1, 4))) / matrix[r][r]

    coefficients = [value / T_SCALE ** k for k, value in enumerate(scaled)]
    residual = max(abs(cubic(coefficients, t, t_ref) - v) for t, v in zip(temps, volts))
    if residual > MAX_RESIDUAL_V:
        raise MeasureError(f"the cubic misses the sweep by {1e3 * residual:.3f} mV, "
                           f"more than {1e3 * MAX_RESIDUAL_V:.1f} mV")
    return coefficients, residual


def cubic(coefficients, temperature, t_ref=T_ROOM):
    offset = temperature - t_ref
    c0, c1, c2, c3 = coefficients
    return c0 + offset * (c1 + offset * (c2 + offset * c3))


def fullscale_gain(table, released_column):
    """VOUT, VREF and their ratio, as means over the last window of a full-scale run at code 255."""
    times = table["scale"]
    release = pd_release(times, table["v(pd)"], table["v(vdda)"])
    single_release(table[released_column], table["v(vdda)"])
    settled_vref(times, table["v(vref)"])
    vout = settled_vout(times, table["v(vout)"])
    vref = mean_over(times, table["v(vref)"], times[-1] - WINDOW_S, times[-1])
    gain = vout / vref
    if not GAIN_LOW <= gain <= GAIN_HIGH:
        raise MeasureError(f"FS/VREF is {gain:.4f} (VOUT {vout:.5f} V, VREF {vref:.5f} V), "
                           f"outside {GAIN_LOW} to {GAIN_HIGH}")
    return release, vout, vref, gain


def settling_tau(times, values, start, final, band):
    """First-order time constant of a step from `start`: the time it takes to
    stay within `band` of `final`, over ln(step / band)."""
    if band <= 0:
        raise MeasureError("settling band must be positive")
    index = next((i for i, time in enumerate(times) if time >= start), None)
    if index is None:
        raise MeasureError(f"the record ends before the step at {1e6 * start:.3f} us")
    step = abs(values[index] - final)
    if step < MIN_STEP_BANDS * band:
        raise MeasureError(f"the step at {1e6 * start:.3f} us moves {step:.3g}, "
                           f"under {MIN_STEP_BANDS:g} bands of {band:.3g}")
    return settle_time(times, values, final, band, start) / math.log(step / band)


def read_params(text, source):
    """The `name value` pairs of a parameter file, in their order."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{source}:{number}: expected `name value`")
        name, value = fields
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{source}:{number}: {name} is not a number: {value}") from None
        if not math.isfinite(number_value):
            raise MeasureError(f"{source}:{number}: {name} is not finite")
        if name in values:
            raise MeasureError(f"{source}:{number}: {name} given twice")
        values[name] = value
    return values


def params_text(corner, base, base_source, coefficients, residual, gain, vout, vref, vdd, taus=None):
    """A parameter file for the model: the fitted terms, and every other term of the base as it stands."""
    fitted = CUBIC_NAMES + ("gain",) + (TAU_NAMES if taus else ())
    missing = [name for name in fitted if name not in base]
    if missing:
        raise MeasureError(f"{base_source} has no {', '.join(missing)}, so it is no model parameter file")
    kept = [name for name in base if name not in fitted]
    lines = [
        f"# PATINA-REF model parameters, corner {corner}, from the model bench",
        "",
        f"# VREF cubic fit in (T - 27 C), bandgap at {vdd:g} V from -40 to 125 C, extracted core "
        f"({1e6 * residual:.0f} uV largest residual)",
    ]
    lines += [f"{name} {value:.9g}" for name, value in zip(CUBIC_NAMES, coefficients)]
    lines += [
        "",
        f"# FS/VREF of the analog top at code 255 and 27 C ({vout:.6f} V at code 255, VREF {vref:.6f} V)",
        f"gain {gain:.9g}",
    ]
    if taus:
        vref_tau, vout_tau = taus
        lines += [
            "",
            "# VREF time constant of the same run, VREF within 1% of final after the PD release",
            f"vref_tau_ns {1e9 * vref_tau:.6g}",
            "",
            "# VOUT time constant of the same run, VOUT within 0.5 LSB of final after a step from code 255 to 0",
            f"vout_tau_ns {1e9 * vout_tau:.6g}",
        ]
    lines += [
        "",
        f"# Kept from {base_source}, since the model bench runs no block that sets them",
    ]
    lines += [f"{name} {base[name]}" for name in kept]
    return "\n".join(lines) + "\n"


def probe_readings(output):
    """VREF at 27 C and VOUT at code 255 from the model probe's output."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("probe: "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"model probe line not understood: {line}")
        name, value = fields[1:]
        if name not in PROBE_NAMES:
            continue
        if name in found:
            raise MeasureError(f"model probe printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"model probe gave {name} = {value}, not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"model probe gave {name} = {value}")
    for name in PROBE_NAMES:
        if name not in found:
            raise MeasureError(f"model probe printed no {name}")
    return found["vref_27"], found["vout_255"]


def parse_sweep(text):
    """(codes, temperatures) from a sweep log: VOUT and VREF at each of the 256 codes and each temperature."""
    codes, temps = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] not in ("code", "temp"):
            continue
        try:
            key, vout, vref = float(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise MeasureError(f"sweep line {number}: not a number: {line}") from None
        if len(fields) != 4 or not all(math.isfinite(value) for value in (key, vout, vref)):
            raise MeasureError(f"sweep line {number}: garbled: {line}")
        (codes if fields[0] == "code" else temps)[key] = (vout, vref)
    missing = [code for code in range(256) if float(code) not in codes]
    if missing:
        raise MeasureError(f"sweep: {len(missing)} codes missing, first {missing[0]}")
    if not temps:
        raise MeasureError("sweep: no temperature point")
    return [codes[float(code)] for code in range(256)], sorted(temps.items())


def sweep_fullscale(temps, temperature):
    """VOUT at code 255 of the sweep's point at `temperature`."""
    found = [vout for point, (vout, _) in temps if abs(point - temperature) <= TEMP_MATCH_C]
    if len(found) != 1:
        raise MeasureError(f"sweep: {len(found)} points at {temperature:g} C, one expected")
    return found[0]


def temperature_tag(temperature):
    """A figure name's part for a temperature: m40, 27, 125."""
    if temperature != round(temperature):
        raise MeasureError(f"{temperature} C is no whole degree")
    return f"m{-round(temperature)}" if temperature < 0 else f"{round(temperature)}"


def compare_fullscale(model_volts, transistor_volts, temps=COMPARED_TEMPS):
    """Model minus transistors at each temperature, and the temperature where it is largest in size."""
    differences = {}
    for temperature in temps:
        for source, volts in (("model", model_volts), ("transistor", transistor_volts)):
            if temperature not in volts:
                raise MeasureError(f"no {source} full scale at {temperature:g} C")
            if not math.isfinite(volts[temperature]):
                raise MeasureError(f"{source} full scale at {temperature:g} C is {volts[temperature]}")
        differences[temperature] = model_volts[temperature] - transistor_volts[temperature]
    worst = max(temps, key=lambda temperature: abs(differences[temperature]))
    return differences, worst
