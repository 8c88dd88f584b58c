"""Model parameters: VREF cubic, full-scale gain, parameter file and probe output."""

import math
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, write_table
from measure import model, model_bench
from measure.data import MeasureError, read_table
from measure.tc import join_sweeps

VREF = 1.045
GAIN = 0.9563
BASE = """# base parameters
vref_c0_v 1.05
vref_c1_v_per_c 0
vref_c2_v_per_c2 0
vref_c3_v_per_c3 0
gain 0.95
unit_sigma 0.0036
mismatch_seed 1
vref_tau_ns 371.3
vout_tau_ns 9.303
"""


def sweeps(coefficients, cold_end=-40, hot_end=125, step=1):
    cold = list(range(27, cold_end - 1, -step))
    hot = list(range(27, hot_end + 1, step))
    curve = lambda t: model.cubic(coefficients, t)
    return (cold, [curve(t) for t in cold]), (hot, [curve(t) for t in hot])


def fit(coefficients, **options):
    return model.fit_cubic(*join_sweeps(*sweeps(coefficients, **options)))


@pytest.mark.parametrize("coefficients", [
    (VREF, 2e-5, -2e-7, 3e-10),
    (VREF, -2e-5, -2e-7, 3e-10),
    (VREF, 1e-5, 2e-7, 0.0),
    (1.10, 0.0, -4e-7, -1e-9),
])
def test_cubic_returns_its_coefficients(coefficients):
    found, residual = fit(coefficients)
    for value, expected in zip(found, coefficients):
        assert value == pytest.approx(expected, rel=1e-6, abs=1e-15)
    assert residual < 1e-9


def test_slope_and_bow_keep_their_sign_and_size():
    found, _ = fit((VREF, 1.2e-5, -2.1e-7, 0.0))
    assert found[1] == pytest.approx(1.2e-5, rel=1e-3)
    assert found[2] == pytest.approx(-2.1e-7, rel=1e-3)
    flipped, _ = fit((VREF, -1.2e-5, 2.1e-7, 0.0))
    assert flipped[1] == pytest.approx(-found[1], rel=1e-6)
    assert flipped[2] == pytest.approx(-found[2], rel=1e-6)


def test_offset_is_taken_at_room_temperature():
    # A pure slope about 27 C has c0 at its 27 C value, not at 0 C
    found, _ = fit((VREF, 5e-5, 0.0, 0.0))
    assert found[0] == pytest.approx(VREF, abs=1e-9)


def test_coarse_sweep_gives_the_same_fit():
    coefficients = (VREF, 1.1e-5, -2.1e-7, 3.1e-10)
    fine, _ = fit(coefficients)
    coarse, _ = model.fit_cubic([-40, -20, 0, 27, 50, 75, 100, 125],
                                [model.cubic(coefficients, t) for t in (-40, -20, 0, 27, 50, 75, 100, 125)])
    assert coarse == pytest.approx(fine, rel=1e-6, abs=1e-15)


def test_kinked_sweep_fails():
    temps, volts = join_sweeps(*sweeps((VREF, 1e-5, -2e-7, 0.0)))
    volts = [value + (0.01 if t > 80 else 0.0) for t, value in zip(temps, volts)]
    with pytest.raises(MeasureError, match="cubic misses the sweep"):
        model.fit_cubic(temps, volts)


@pytest.mark.parametrize("options, message", [
    ({"cold_end": -20}, "cold sweep stops"),
    ({"hot_end": 100}, "hot sweep stops"),
])
def test_short_sweep_fails(options, message):
    with pytest.raises(MeasureError, match=message):
        fit((VREF, 1e-5, 0.0, 0.0), **options)


def test_too_few_or_narrow_points_fail():
    with pytest.raises(MeasureError, match="at least"):
        model.fit_cubic([-40, 27, 80, 125], [VREF] * 4)
    with pytest.raises(MeasureError, match="not -40.0 to 125.0"):
        model.fit_cubic(list(range(0, 100, 10)), [VREF] * 10)
    with pytest.raises(MeasureError, match="differ in length"):
        model.fit_cubic(list(range(-40, 126, 5)), [VREF] * 5)
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_cubic(list(range(-40, 126, 5)), [VREF] * 33 + [math.nan])


def top_run_rows(full_scale, vref, end, step, releases=1, code_step=None):
    """Rows of a top-level run: ramp with PD high, release at 7 us, VREF and VOUT settling after it.

    Each row is time, VDDA, PD, VREF, VOUT, the start-up latch and CODE0,
    which steps to code 0 at code_step where one is given.
    """
    rows = []
    for index in range(int(round(end / step)) + 1):
        t = index * step
        vdda = 3.3 * min(1.0, t / 2e-6)
        pd = 1.2 * min(1.0, t / 2e-6) if t < 7e-6 else 0.0
        vref_now = 0.0 if t < 7.5e-6 else vref * (1 - math.exp(-(t - 7.5e-6) / 0.4e-6))
        vout_now = 0.0 if t < 9e-6 else full_scale * (1 - math.exp(-(t - 9e-6) / 0.3e-6))
        released = vdda if t >= 8e-6 else 0.0
        if releases == 2 and 8.5e-6 <= t < 8.7e-6:
            released = 0.0
        code = 0.0 if code_step is not None and t >= code_step else 1.2 * min(1.0, t / 2e-6)
        rows.append([t, vdda, pd, vref_now, vout_now, released, code])
    return rows


def full_scale_table(path, full_scale=GAIN * VREF, vref=VREF, releases=1, end=17e-6, step=20e-9):
    """A full-scale run without its code column."""
    rows = [row[:-1] for row in top_run_rows(full_scale, vref, end, step, releases)]
    write_table(path, ["time", "v(vdda)", "v(pd)", "v(vref)", "v(vout)", "released"], rows)
    return read_table(path)


def test_gain_is_full_scale_over_vref(tmp_path):
    release, vout, vref, gain = model.fullscale_gain(full_scale_table(tmp_path / "run.dat"), "released")
    assert release == pytest.approx(7e-6, abs=2e-8)
    assert vout == pytest.approx(GAIN * VREF, rel=1e-6)
    assert vref == pytest.approx(VREF, rel=1e-6)
    assert gain == pytest.approx(GAIN, rel=1e-6)


def test_gain_follows_vout_not_its_inverse(tmp_path):
    _, _, _, low = model.fullscale_gain(full_scale_table(tmp_path / "low.dat", full_scale=0.9), "released")
    _, _, _, high = model.fullscale_gain(full_scale_table(tmp_path / "high.dat", full_scale=1.1), "released")
    assert low == pytest.approx(0.9 / VREF, rel=1e-6)
    assert high == pytest.approx(1.1 / VREF, rel=1e-6)


def test_output_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError, match="outside 0.5 to 1.5"):
        model.fullscale_gain(full_scale_table(tmp_path / "run.dat", full_scale=0.01), "released")


def test_second_start_up_release_fails(tmp_path):
    with pytest.raises(MeasureError, match="released 2 times"):
        model.fullscale_gain(full_scale_table(tmp_path / "run.dat", releases=2), "released")


def test_run_cut_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="after the PD release"):
        model.fullscale_gain(full_scale_table(tmp_path / "run.dat", end=12e-6), "released")


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(vref)\n0 1.0\n1e-9 abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(garbled)


def written(coefficients=(VREF, 2e-5, -1e-7, 1e-9), gain=GAIN, base=BASE):
    text = model.params_text("tt", model.read_params(base, "base.txt"), "base.txt", coefficients, 60e-6, gain,
                             gain * VREF, VREF, 3.3)
    return text, model.read_params(text, "written.txt")


def test_parameter_file_takes_the_fit_and_keeps_the_rest():
    text, values = written()
    assert float(values["vref_c0_v"]) == pytest.approx(VREF, rel=1e-9)
    assert float(values["vref_c1_v_per_c"]) == pytest.approx(2e-5, rel=1e-9)
    assert float(values["vref_c2_v_per_c2"]) == pytest.approx(-1e-7, rel=1e-9)
    assert float(values["vref_c3_v_per_c3"]) == pytest.approx(1e-9, rel=1e-9)
    assert float(values["gain"]) == pytest.approx(GAIN, rel=1e-9)
    assert values["unit_sigma"] == "0.0036"
    assert values["mismatch_seed"] == "1"
    assert values["vref_tau_ns"] == "371.3"
    assert values["vout_tau_ns"] == "9.303"
    assert "Kept from base.txt" in text


@pytest.mark.parametrize("base, message", [
    (BASE + "gain\n", "expected `name value`"),
    (BASE + "extra 1 2\n", "expected `name value`"),
    (BASE.replace("371.3", "fast"), "vref_tau_ns is not a number"),
    (BASE + "unit_sigma 0.01\n", "unit_sigma given twice"),
    (BASE.replace("gain 0.95\n", ""), "has no gain"),
])
def test_bad_base_file_fails(base, message):
    with pytest.raises(MeasureError, match=message):
        written(base=base)


PROBE = """patina_ref: parameters from p.txt, unit sigma 0.3600 %, seed 1
probe: vref_27 1.045341000
probe: vout_255 0.999731881
probe: vout_1 0.003927851
"""


def test_probe_output_is_read():
    assert model.probe_readings(PROBE) == (1.045341, 0.999731881)


@pytest.mark.parametrize("output, message", [
    ("", "printed no vref_27"),
    (PROBE.replace("probe: vout_255 0.999731881\n", ""), "printed no vout_255"),
    (PROBE + "probe: vout_255 0.9\n", "vout_255 twice"),
    (PROBE.replace("0.999731881", "nan"), "vout_255 = nan"),
    (PROBE.replace("0.999731881", "x1"), "not a number"),
    (PROBE.replace("probe: vref_27 1.045341000", "probe: vref_27"), "not understood"),
])
def test_bad_probe_output_fails(output, message):
    with pytest.raises(MeasureError, match=message):
        model.probe_readings(output)


def test_model_reads_the_written_file(tmp_path):
    """The written file drives the Icarus model to c0 times the gain at code 255."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog and vvp) is not on PATH")
    coefficients = (1.04, 1.5e-5, -2e-7, 3e-10)
    text, _ = written(coefficients, gain=0.97, base=BASE.replace("unit_sigma 0.0036", "unit_sigma 0"))
    params = tmp_path / "params.txt"
    params.write_text(text)
    built = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(built), "-s", "patina_ref_probe_tb",
                    "tb/patina_ref_probe_tb.sv", "model/patina_ref.sv", "rtl/sequencer.sv"], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(built), f"+params={params}"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    vref, vout = model.probe_readings(result.stdout)
    assert vref == pytest.approx(1.04, abs=1e-7)
    assert vout == pytest.approx(1.04 * 0.97, abs=1e-7)


def exponential(tau, start=1e-6, initial=1.0, final=0.0, end=2e-6, step=1e-9):
    times = [index * step for index in range(int(round(end / step)) + 1)]
    values = [initial if time < start else final + (initial - final) * math.exp(-(time - start) / tau)
              for time in times]
    return times, values


def test_settling_tau_of_a_known_step():
    print("model fit: time constant of a first-order step, falling and rising")
    for tau in (9.3e-9, 18.6e-9, 371e-9):
        times, values = exponential(tau, end=1e-6 + 12 * tau)
        assert model.settling_tau(times, values, 1e-6, 0.0, 1 / 510) == pytest.approx(tau, rel=0.02)
    times, values = exponential(50e-9, initial=0.0, final=1.045)
    assert model.settling_tau(times, values, 1e-6, 1.045, 0.01045) == pytest.approx(50e-9, rel=0.02)


def test_settling_tau_tells_a_factor_of_two():
    print("model fit: a step twice as slow reads twice the time constant")
    fast = model.settling_tau(*exponential(10e-9), 1e-6, 0.0, 1 / 510)
    slow = model.settling_tau(*exponential(20e-9), 1e-6, 0.0, 1 / 510)
    assert slow / fast == pytest.approx(2.0, rel=0.03)


def test_settling_tau_needs_a_step():
    print("model fit: no step, an unsettled step and a bad band fail")
    times, values = exponential(10e-9, initial=0.001)
    with pytest.raises(MeasureError, match="under 2 bands"):
        model.settling_tau(times, values, 1e-6, 0.0, 1 / 510)
    times, values = exponential(1e-6)
    with pytest.raises(MeasureError, match="outside"):
        model.settling_tau(times, values, 1e-6, 0.0, 1 / 510)
    with pytest.raises(MeasureError, match="ends before"):
        model.settling_tau(times, values, 5e-6, 0.0, 1 / 510)
    with pytest.raises(MeasureError, match="positive"):
        model.settling_tau(times, values, 1e-6, 0.0, 0.0)


def test_params_text_writes_fitted_time_constants():
    print("model fit: the time constants of the run replace the base's")
    base = model.read_params(BASE, "base.txt")
    text = model.params_text("ff_hot", base, "base.txt", (1.05, 0, 0, 0), 60e-6, 0.956, 1.0, 1.045, 3.6,
                             (250e-9, 12e-9))
    values = model.read_params(text, "out.txt")
    assert float(values["vref_tau_ns"]) == pytest.approx(250.0)
    assert float(values["vout_tau_ns"]) == pytest.approx(12.0)
    assert values["unit_sigma"] == "0.0036"
    assert text.count("vref_tau_ns") == 1


def bench_record(path, full_scale=GAIN * VREF, vref=VREF, end=17e-6, code_step=None, step=20e-9):
    """A record of the model bench's top run at code 255, with a step to code 0 where asked."""
    write_table(path, ["time"] + model_bench.FULLSCALE_COLUMNS,
                top_run_rows(full_scale, vref, end, step, code_step=code_step))


def test_end_runs_are_read_at_their_own_temperature(tmp_path):
    print("model bench: the cold and hot records keep their temperatures")
    bench_record(tmp_path / "model_fullscale_cold.dat", full_scale=0.990, vref=1.040)
    bench_record(tmp_path / "model_fullscale_hot.dat", full_scale=1.010, vref=1.050)
    readings = model_bench.end_fullscale(tmp_path)
    assert sorted(readings) == [-40.0, 125.0]
    assert readings[-40.0] == pytest.approx((0.990, 1.040), rel=1e-6)
    assert readings[125.0] == pytest.approx((1.010, 1.050), rel=1e-6)


@pytest.mark.parametrize("absent", ["model_fullscale_cold.dat", "model_fullscale_hot.dat"])
def test_missing_end_run_fails(tmp_path, absent):
    print(f"model bench: no {absent}")
    for name in ("model_fullscale_cold.dat", "model_fullscale_hot.dat"):
        if name != absent:
            bench_record(tmp_path / name)
    with pytest.raises(MeasureError, match=f"{absent}: missing"):
        model_bench.end_fullscale(tmp_path)


def test_garbled_end_run_fails(tmp_path):
    print("model bench: a garbled hot record")
    bench_record(tmp_path / "model_fullscale_cold.dat")
    shutil.copy(CASES / "garbled.dat", tmp_path / "model_fullscale_hot.dat")
    with pytest.raises(MeasureError, match="model_fullscale_hot.dat:3: not a number"):
        model_bench.end_fullscale(tmp_path)


def test_end_run_that_leaves_code_255_fails(tmp_path):
    print("model bench: an end run must hold code 255 to its end")
    bench_record(tmp_path / "model_fullscale_cold.dat", code_step=16e-6)
    bench_record(tmp_path / "model_fullscale_hot.dat")
    with pytest.raises(MeasureError, match="leaves 255 at 15.990 us"):
        model_bench.end_fullscale(tmp_path)


def test_end_run_cut_short_fails(tmp_path):
    print("model bench: an end run that stops 2 us after the release")
    shutil.copy(CASES / "model_fullscale_cut.dat", tmp_path / "model_fullscale_cold.dat")
    bench_record(tmp_path / "model_fullscale_hot.dat")
    with pytest.raises(MeasureError, match="after the PD release"):
        model_bench.end_fullscale(tmp_path)


def test_room_run_is_cut_at_its_code_step(tmp_path):
    print("model bench: the 27 C window ends where the code steps to 0")
    bench_record(tmp_path / "run.dat", end=18.5e-6, code_step=17e-6)
    before, step = model_bench.before_step(read_table(tmp_path / "run.dat"))
    assert step == pytest.approx(17e-6, abs=2e-8)
    assert max(before["scale"]) < step
    assert model.fullscale_gain(before, model_bench.RELEASED)[1] == pytest.approx(GAIN * VREF, rel=1e-6)


TEMPS = (-40.0, 27.0, 125.0)


@pytest.mark.parametrize("order", [TEMPS, tuple(reversed(TEMPS))])
def test_worst_temperature_is_picked_in_either_order(order):
    print(f"model bench: worst of three temperatures, listed as {order}")
    transistors = {temperature: 1.0 for temperature in order}
    cold = {-40.0: 1.002, 27.0: 1.0005, 125.0: 1.001}
    hot = {-40.0: 1.001, 27.0: 1.0005, 125.0: 0.997}
    differences, worst = model.compare_fullscale({t: cold[t] for t in order}, transistors, order)
    assert worst == -40.0
    assert differences[-40.0] == pytest.approx(2e-3, abs=1e-12)
    assert differences[27.0] == pytest.approx(0.5e-3, abs=1e-12)
    differences, worst = model.compare_fullscale({t: hot[t] for t in order}, transistors, order)
    assert worst == 125.0
    assert differences[125.0] == pytest.approx(-3e-3, abs=1e-12)


def test_difference_is_model_minus_transistors():
    print("model bench: the sign of the difference")
    differences, worst = model.compare_fullscale({-40.0: 1.0, 27.0: 1.0, 125.0: 1.0},
                                                 {-40.0: 1.0, 27.0: 0.996, 125.0: 1.0})
    assert worst == 27.0
    assert differences[27.0] == pytest.approx(4e-3, abs=1e-12)


@pytest.mark.parametrize("model_volts, transistor_volts, message", [
    ({-40.0: 1.0, 27.0: 1.0}, {-40.0: 1.0, 27.0: 1.0, 125.0: 1.0}, "no model full scale at 125 C"),
    ({-40.0: 1.0, 27.0: 1.0, 125.0: 1.0}, {27.0: 1.0, 125.0: 1.0}, "no transistor full scale at -40 C"),
    ({-40.0: 1.0, 27.0: math.nan, 125.0: 1.0}, {-40.0: 1.0, 27.0: 1.0, 125.0: 1.0}, "model full scale at 27 C is nan"),
])
def test_missing_or_bad_temperature_fails(model_volts, transistor_volts, message):
    print(f"model bench: {message}")
    with pytest.raises(MeasureError, match=message):
        model.compare_fullscale(model_volts, transistor_volts)


def sweep_text(temps=(-40.0, 125.0)):
    lines = [f"code {code} {0.0039 * code:.9f} 1.045000000" for code in range(256)]
    lines += [f"temp {temperature:.1f} {1.0 + temperature * 1e-5:.9f} {1.04 + temperature * 1e-5:.9f}"
              for temperature in temps]
    return "\n".join(lines) + "\n"


def test_sweep_gives_vout_at_each_end():
    print("model bench: the model's full scale at -40 and 125 C from the sweep")
    _, temps = model.parse_sweep(sweep_text((-40.0, -35.0, 120.0, 125.0)))
    assert model.sweep_fullscale(temps, -40.0) == pytest.approx(1.0 - 40e-5, abs=1e-12)
    assert model.sweep_fullscale(temps, 125.0) == pytest.approx(1.0 + 125e-5, abs=1e-12)


def test_sweep_without_an_end_fails():
    print("model bench: a sweep that stops short of 125 C")
    _, temps = model.parse_sweep(sweep_text((-40.0, 120.0)))
    with pytest.raises(MeasureError, match="0 points at 125 C"):
        model.sweep_fullscale(temps, 125.0)


def test_temperature_tags():
    print("model bench: figure names of the temperatures")
    assert [model.temperature_tag(temperature) for temperature in TEMPS] == ["m40", "27", "125"]
    with pytest.raises(MeasureError, match="no whole degree"):
        model.temperature_tag(12.5)
