"""Real-number model: known outputs from a parameter file, and files that must be refused."""

import shutil
import subprocess

import pytest

from conftest import ROOT

SOURCES = ["tb/patina_ref_probe_tb.sv", "model/patina_ref.sv", "rtl/sequencer.sv"]
NOMINAL = {
    "vref_c0_v": "1.05",
    "vref_c1_v_per_c": "2e-05",
    "vref_c2_v_per_c2": "-1e-07",
    "vref_c3_v_per_c3": "1e-09",
    "gain": "0.95",
    "unit_sigma": "0",
    "mismatch_seed": "1",
    "vref_tau_ns": "371.3",
    "vout_tau_ns": "9.303",
}


def cubic(temperature):
    offset = temperature - 27.0
    return 1.05 + 2e-5 * offset - 1e-7 * offset ** 2 + 1e-9 * offset ** 3


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """The probe bench, compiled once."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog and vvp) is not on PATH")
    built = tmp_path_factory.mktemp("probe") / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(built), "-s", "patina_ref_probe_tb", *SOURCES],
                   cwd=ROOT, check=True)
    return built


def run(probe, folder, lines):
    path = folder / "params.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return subprocess.run(["vvp", "-n", str(probe), f"+params={path}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def readings(probe, folder, values=None, extra=()):
    values = dict(NOMINAL, **(values or {}))
    result = run(probe, folder, ["# probe parameters"] + [f"{name} {value}" for name, value in values.items()]
                 + list(extra))
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("probe: "):
            name, value = line.split()[1:]
            found[name] = float(value)
    return found


def test_nominal_die_follows_its_equations(probe, tmp_path):
    found = readings(probe, tmp_path)
    for temperature in (27, -40, 125):
        assert found[f"vref_{temperature}"] == pytest.approx(cubic(temperature), abs=1e-7)
    full_scale = 0.95 * 1.05
    assert found["vout_255"] == pytest.approx(full_scale, abs=1e-7)
    for bit in range(8):
        assert found[f"vout_{1 << bit}"] == pytest.approx(full_scale * (1 << bit) / 255, abs=1e-7)
    assert found["vout_pd"] == 0.0
    assert found["vref_pd"] == 0.0


def test_temperature_terms_keep_their_signs(probe, tmp_path):
    found = readings(probe, tmp_path, {"vref_c1_v_per_c": "-2e-05", "vref_c3_v_per_c3": "-1e-09"})
    offset = 125.0 - 27.0
    expected = 1.05 - 2e-5 * offset - 1e-7 * offset ** 2 - 1e-9 * offset ** 3
    assert found["vref_125"] == pytest.approx(expected, abs=1e-7)
    assert found["vref_125"] < found["vref_27"]


def test_unit_mismatch_is_drawn_from_the_seed(probe, tmp_path):
    first = readings(probe, tmp_path, {"unit_sigma": "0.01", "mismatch_seed": "7"})
    again = readings(probe, tmp_path, {"unit_sigma": "0.01", "mismatch_seed": "7"})
    other = readings(probe, tmp_path, {"unit_sigma": "0.01", "mismatch_seed": "8"})
    assert first == again
    assert first["vout_1"] != other["vout_1"]

    # The bits add up to code 255, and one unit lies within 5 sigma of its share
    assert sum(first[f"vout_{1 << bit}"] for bit in range(8)) == pytest.approx(first["vout_255"], abs=1e-8)
    nominal_unit = 0.95 * 1.05 / 255
    assert first["vout_1"] != pytest.approx(nominal_unit, abs=1e-9)
    assert abs(first["vout_1"] / nominal_unit - 1) < 0.05


@pytest.mark.parametrize("lines, message", [
    (None, "cannot open parameter file"),
    (["gain 0.95x"], "expected `name value`"),
    (["gain"], "expected `name value`"),
    (["gain abc"], "expected `name value`"),
    (["gain 0.95", "gain 0.96"], "gain given twice"),
    (["offset_v 0.01"], "unknown parameter offset_v"),
    (["mismatch_seed 1.5"], "not a whole number"),
    (["gain -0.95"], "must be positive"),
])
def test_bad_files_stop_the_run(probe, tmp_path, lines, message):
    if lines is None:
        result = subprocess.run(["vvp", "-n", str(probe), f"+params={tmp_path / 'absent.txt'}"], cwd=ROOT,
                                capture_output=True, text=True, timeout=120)
    else:
        names = {line.split()[0] for line in lines}
        base = [f"{name} {value}" for name, value in NOMINAL.items() if name not in names]
        result = run(probe, tmp_path, base + lines)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "probe:" not in result.stdout


def test_missing_parameter_stops_the_run(probe, tmp_path):
    result = run(probe, tmp_path, [f"{name} {value}" for name, value in NOMINAL.items() if name != "vout_tau_ns"])
    assert result.returncode != 0
    assert "no value for vout_tau_ns" in result.stdout + result.stderr
