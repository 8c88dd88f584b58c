#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import linearity  # noqa: E402
from measure.data import read_table, read_tables  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def folders(spec, bench, prefix):
    found = sorted(path for path in (spec / bench).glob(prefix + "*") if path.is_dir())
    if not found:
        raise SystemExit(f"plot_datasheet: no run folder {spec / bench / prefix}*")
    return found


def vref_plot(spec, picture, label):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        # the first folder of a corner is its lowest VDDA
        folder = folders(spec, "bandgap", corner + "_vdd_")[0]
        points = []
        for name in ("tc_cold.dat", "tc_hot.dat"):
            table = read_table(folder / name)
            temps, volts = [table[key] for key in table if key != "scale"][:2]
            points += zip(temps, volts)
        points.sort()
        axes.plot([t for t, _ in points], [1e3 * v for _, v in points], label=f"{corner} ({folder.name})")
        print(f"plot_datasheet: VREF from {folder}", flush=True)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(f"VREF against temperature, extracted core ({label})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)


def sample_inl(spec):
    """The INL that signoff measured in each linearity sample folder, by folder."""
    values = {}
    for folder in folders(spec, "linearity", "tt"):
        log = folder / "post.log"
        if not log.is_file():
            continue
        found = [float(line.split("=")[1]) for line in log.read_text().splitlines()
                 if line.startswith("inl_lsb = ")]
        if len(found) != 1:
            raise SystemExit(f"plot_datasheet: {log} gives {len(found)} INL figures")
        values[folder] = found[0]
    if not values:
        raise SystemExit("plot_datasheet: no linearity sample gave a value")
    return values


def worst_sample(spec):
    """The linearity sample folder with the largest INL that signoff measured."""
    values = sample_inl(spec)
    return max(values, key=values.get)


def linearity_plot(spec, picture, label):
    folder = worst_sample(spec)
    print(f"plot_datasheet: linearity from {folder}", flush=True)
    readings = linearity.walk_readings(
        read_tables(folder / "linearity.dat"), linearity.read_attempts(folder / "walk.dat"))
    volts = linearity.by_code(readings, lambda reading: reading.vout[2])
    ratios = linearity.by_code(readings, lambda reading: reading.ratio[2])
    inl, dnl = linearity.endpoint_errors(ratios)
    codes = list(range(len(volts)))

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.4), sharex=True)
    top.plot(codes, volts, linewidth=1)
    top.set_ylabel("VOUT (V)")
    top.set_title(f"Transfer curve, worst INL sample of 30 ({label}, {folder.name})", fontsize=9)
    middle.plot(codes, inl, linewidth=1)
    middle.set_ylabel("INL (LSB)")
    bottom.plot(codes[:-1], dnl, linewidth=1)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)


def wakeup_plot(spec, picture, label):
    folder = folders(spec, "wakeup", "tt")[0]
    print(f"plot_datasheet: wake-up from {folder}", flush=True)
    table = read_table(folder / "wakeup.dat", ["pd", "ready", "vref", "vout"])
    times = [1e6 * t for t in table["scale"]]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(times, table["pd"], label="PD")
    axes.plot(times, table["vref"], label="VREF")
    axes.plot(times, table["vout"], label="VOUT, code 255")
    axes.plot(times, table["ready"], label="READY", linestyle="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(f"Wake-up at tt from the PD-high supply ramp ({label})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)


def model_inl_plot(spec, sweeps, picture, label):
    table = sweeps / "mismatch_tt.csv"
    if not table.is_file():
        raise SystemExit(f"plot_datasheet: {table} is missing; run make model-sweeps")
    lines = table.read_text().splitlines()
    if not lines or lines[0] != "seed,inl_lsb,dnl_lsb":
        raise SystemExit(f"plot_datasheet: {table} has no header")
    model = [float(line.split(",")[1]) for line in lines[1:]]
    transistors = list(sample_inl(spec).values())
    if not model or not transistors:
        raise SystemExit("plot_datasheet: no INL of the model or of the transistors")
    print(f"plot_datasheet: model INL of {len(model)} draws from {table}, "
          f"transistor INL of {len(transistors)} samples", flush=True)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    bins = [0.005 * index for index in range(int(max(model + transistors) / 0.005) + 2)]
    axes.hist(model, bins=bins, density=True, alpha=0.6, label=f"model, {len(model)} draws")
    axes.hist(transistors, bins=bins, density=True, alpha=0.6, label=f"transistors, {len(transistors)} samples")
    axes.set_xlabel("worst |INL| of a sample (LSB)")
    axes.set_ylabel("density")
    axes.set_title(f"INL over mismatch at tt, model and transistors ({label})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_datasheet.py SPEC_FOLDER MODEL_SWEEPS_FOLDER OUT_FOLDER RUN_LABEL")
    spec, sweeps, out, label = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]
    if not spec.is_dir():
        raise SystemExit(f"plot_datasheet: {spec} is missing")
    vref_plot(spec, out / "datasheet_vref.png", label)
    linearity_plot(spec, out / "datasheet_linearity.png", label)
    wakeup_plot(spec, out / "datasheet_wakeup.png", label)
    model_inl_plot(spec, sweeps, out / "datasheet_model_inl.png", label)
    print(f"plot_datasheet: wrote four pictures in {out}", flush=True)


if __name__ == "__main__":
    main()
