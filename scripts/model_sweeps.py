#!/usr/bin/env python3
"""Model sweeps over codes, temperature and mismatch draws"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.data import MeasureError  # noqa: E402
from measure.linearity import endpoint_errors  # noqa: E402
from measure.model import parse_sweep  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
DRAWS = 200
SOURCES = ["tb/patina_ref_sweep_tb.sv", "model/patina_ref.sv", "rtl/sequencer.sv"]


def with_seed(params, seed):
    """The parameter file's text with another mismatch seed."""
    lines = [line for line in params.splitlines() if not line.startswith("mismatch_seed")]
    return "\n".join(lines + [f"mismatch_seed {seed}"]) + "\n"


def run(binary, params_path):
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}"], capture_output=True, text=True)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise MeasureError(f"sweep with {params_path} stopped:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_sweep(result.stdout)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: model_sweeps.py OUT_FOLDER MODEL_RUN_FOLDER")
    out, model_runs = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)

    # build the sweep bench from source
    binary = out / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "patina_ref_sweep_tb"]
                   + [str(ROOT / source) for source in SOURCES], check=True)

    # every code and temperature at each corner, from the model bench's parameter files
    for corner in CORNERS:
        params = model_runs / corner / f"model_params_{corner}.txt"
        if not params.is_file():
            raise SystemExit(f"model_sweeps: {params} is missing; run the model bench first")
        codes, temps = run(binary, params)
        (out / f"transfer_{corner}.csv").write_text(
            "code,vout_v,vref_v\n" + "".join(f"{code},{vout:.9f},{vref:.9f}\n" for code, (vout, vref) in enumerate(codes)))
        (out / f"temperature_{corner}.csv").write_text(
            "temp_c,vout_v,vref_v\n" + "".join(f"{temp:g},{vout:.9f},{vref:.9f}\n" for temp, (vout, vref) in temps))
        full_scale = [vout for _, (vout, _) in temps]
        print(f"model_sweeps: {corner}: full scale {min(full_scale):.5f} to {max(full_scale):.5f} V "
              f"from -40 to 125 C ({params})", flush=True)

    # mismatch draws of the units at tt
    text = (model_runs / "tt" / "model_params_tt.txt").read_text()
    rows = []
    for seed in range(1, DRAWS + 1):
        params = out / "draw.txt"
        params.write_text(with_seed(text, seed))
        codes, _ = run(binary, params)
        inl, dnl = endpoint_errors([vout / vref for vout, vref in codes])
        rows.append((seed, max(map(abs, inl)), max(map(abs, dnl))))
    (out / "mismatch_tt.csv").write_text("seed,inl_lsb,dnl_lsb\n"
                                         + "".join(f"{seed},{inl:.6f},{dnl:.6f}\n" for seed, inl, dnl in rows))
    inls = sorted(row[1] for row in rows)
    dnls = sorted(row[2] for row in rows)
    print(f"model_sweeps: {DRAWS} draws at tt: INL median {inls[DRAWS // 2]:.4f}, worst {inls[-1]:.4f} LSB; "
          f"DNL median {dnls[DRAWS // 2]:.4f}, worst {dnls[-1]:.4f} LSB", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"model_sweeps: {error}")
