"""Model bench: block runs, parameter fit, and the model against the transistors."""

import os
import re
import subprocess
from pathlib import Path

from . import model
from .data import MeasureError, figure, read_table, run_dir, run_main
from .settling import crossing, mean_over
from .tc import join_sweeps

ROOT = Path(__file__).resolve().parents[1]
DECKS = ("model_bandgap", "model_fullscale")
BASE_PARAMS = "model/params/tt.txt"
MODEL_SOURCES = ("model/patina_ref.sv", "rtl/sequencer.sv")
PROBE_BENCH = ("patina_ref_probe_tb", "tb/patina_ref_probe_tb.sv")
SWEEP_BENCH = ("patina_ref_sweep_tb", "tb/patina_ref_sweep_tb.sv")
END_RUNS = ((model.T_COLD, "model_fullscale_cold.dat"), (model.T_HOT, "model_fullscale_hot.dat"))
RELEASED = "v(xdut.xbg.xstart_released)"
FULLSCALE_COLUMNS = ["v(vdda)", "v(pd)", "v(vref)", "v(vout)", RELEASED, "v(code0)"]
VREF_BAND = 0.01
LSB_BANDS = 0.5
CODES = 255
DECK_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT", "ROOT")
NGSPICE_FAILURE = re.compile(r"^\s*error\b|aborted|timestep too small", re.IGNORECASE)
SIMULATION_TIMEOUT_S = 1500


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def write_deck(name, folder, values):
    """Copy a deck from benches/ into the run folder with its paths filled in."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    for key in DECK_NAMES:
        text = text.replace(f"${key}", values[key])
    left = re.search(r"\$[A-Z_]+", text)
    if left:
        raise MeasureError(f"{name}.sp: {left.group(0)} is not filled in")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def ngspice(deck, folder):
    """Run one deck in batch mode; any error in its log voids the run."""
    log = folder / f"{deck.stem}.log"
    print(f"model: running {deck.name}, log in {log}", flush=True)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=SIMULATION_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{deck.name} ran longer than {SIMULATION_TIMEOUT_S} s") from None
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if NGSPICE_FAILURE.search(line)]
    if result.returncode != 0 or failures:
        first = failures[0] if failures else f"exit code {result.returncode}"
        raise MeasureError(f"{deck.name} failed ({first}), see {log}")
    print(f"model: {deck.name} done, {cpu_seconds():.0f} CPU seconds so far", flush=True)


def cpu_seconds():
    """CPU seconds of the simulators that this bench started."""
    times = os.times()
    return times.children_user + times.children_system


def run_icarus(folder, params, bench):
    """Build one model bench in Icarus and run it on a parameter file; its output is returned."""
    top, source = bench
    built = folder / f"{top}.vvp"
    print(f"model: building {top} in {built}", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(built), "-s", top,
                             *(str(ROOT / path) for path in (source,) + MODEL_SOURCES)],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise MeasureError(f"iverilog stopped: {(result.stdout + result.stderr).strip()}")
    result = subprocess.run(["vvp", "-n", str(built), f"+params={params}"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = folder / f"{top}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise MeasureError(f"{top} stopped on {params.name}, see {log.name}")
    return result.stdout


def before_step(table):
    """The rows of a full-scale run before its code leaves 255, or all of them where it stays."""
    times = table["scale"]
    step = crossing(times, table["v(code0)"], 0.5 * max(table["v(code0)"]), rising=False)
    if step is None:
        return table, None
    return {name: [value for time, value in zip(times, column) if time < step]
            for name, column in table.items()}, step


def end_fullscale(folder):
    """VOUT and VREF at code 255 of the runs at -40 and 125 C, judged as the 27 C run is."""
    readings = {}
    for temperature, name in END_RUNS:
        table, step = before_step(read_table(folder / name, FULLSCALE_COLUMNS))
        if step is not None:
            raise MeasureError(f"{name}: the code leaves 255 at {1e6 * step:.3f} us")
        _, vout, vref, _ = model.fullscale_gain(table, RELEASED)
        readings[temperature] = (vout, vref)
    return readings


def main():
    folder = run_dir()
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    values = {"SIGNOFF_HEADER": environment("SIGNOFF_HEADER"), "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
              "PDK_ROOT": environment("PDK_ROOT"), "ROOT": str(ROOT)}

    # simulate the bandgap sweep and the analog top at -40, 27 and 125 C
    for name in DECKS:
        ngspice(write_deck(name, folder, values), folder)

    # fit the VREF cubic
    sweeps = []
    for name in ("model_cold.dat", "model_hot.dat"):
        table = read_table(folder / name, ["v(vref)"])
        sweeps.append((table["scale"], table["v(vref)"]))
    temps, volts = join_sweeps(*sweeps)
    coefficients, residual = model.fit_cubic(temps, volts)
    print(f"model: VREF cubic over {len(temps)} points, {1e6 * residual:.1f} uV largest residual", flush=True)

    # take the gain from the analog top at 27 C before its code step
    table = read_table(folder / "model_fullscale.dat", FULLSCALE_COLUMNS)
    times = table["scale"]
    before, step = before_step(table)
    if step is None:
        raise MeasureError("model_fullscale.dat: the code never steps to 0")
    release, vout, vref, gain = model.fullscale_gain(before, RELEASED)
    print(f"model: 27 C, PD released at {1e6 * release:.3f} us, start-up released once, "
          f"VOUT {vout:.6f} V and VREF {vref:.6f} V before the code step", flush=True)

    # fit the settling time constants of the same run
    vref_tau = model.settling_tau(before["scale"], before["v(vref)"], release, vref, VREF_BAND * vref)
    final = mean_over(times, table["v(vout)"], times[-1] - 0.25e-6, times[-1])
    vout_tau = model.settling_tau(times, table["v(vout)"], step, final, LSB_BANDS * vout / CODES)
    print(f"model: VREF time constant {1e9 * vref_tau:.1f} ns after the release, "
          f"VOUT {1e9 * vout_tau:.2f} ns after the step to code 0", flush=True)

    # read the full scale of the two runs that the fit never sees
    transistor_volts = {model.T_ROOM: vout}
    for temperature, (end_vout, end_vref) in end_fullscale(folder).items():
        transistor_volts[temperature] = end_vout
        print(f"model: {temperature:g} C, start-up released once, VOUT {end_vout:.6f} V "
              f"and VREF {end_vref:.6f} V", flush=True)

    # write the corner's parameters
    base = ROOT / BASE_PARAMS
    if not base.is_file():
        raise MeasureError(f"{BASE_PARAMS} is missing")
    params = folder / f"model_params_{corner}.txt"
    params.write_text(model.params_text(corner, model.read_params(base.read_text(), BASE_PARAMS), BASE_PARAMS,
                                        coefficients, residual, gain, vout, vref, vdd, (vref_tau, vout_tau)))
    print(f"model: parameters written to {params}", flush=True)

    # run the model at 27 C and over temperature
    model_vref, model_vout = model.probe_readings(run_icarus(folder, params, PROBE_BENCH))
    _, sweep_temps = model.parse_sweep(run_icarus(folder, params, SWEEP_BENCH))
    model_volts = {model.T_ROOM: model_vout}
    for temperature, _ in END_RUNS:
        model_volts[temperature] = model.sweep_fullscale(sweep_temps, temperature)
    print(f"model: {cpu_seconds():.0f} CPU seconds in the simulators", flush=True)

    # compare at each temperature
    differences, worst = model.compare_fullscale(model_volts, transistor_volts)
    print(f"model: largest difference at {worst:g} C", flush=True)
    figure("vref_v", vref)
    figure("gain", gain)
    figure("fit_residual_uv", 1e6 * residual)
    figure("fs_v", vout)
    figure("fs_model_v", model_vout)
    figure("vref_model_v", model_vref)
    for temperature in model.COMPARED_TEMPS:
        tag = model.temperature_tag(temperature)
        if temperature != model.T_ROOM:
            figure(f"fs_{tag}_v", transistor_volts[temperature])
            figure(f"fs_model_{tag}_v", model_volts[temperature])
        figure(f"fs_delta_{tag}_mv", 1e3 * abs(differences[temperature]))
    figure("fs_model_minus_transistors_mv", 1e3 * differences[worst])
    figure("fs_delta_mv", 1e3 * abs(differences[worst]))
    figure("vref_tau_ns", 1e9 * vref_tau)
    figure("vout_tau_ns", 1e9 * vout_tau)


if __name__ == "__main__":
    run_main(main)
