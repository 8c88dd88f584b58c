"""Reading of the model's sweep log."""

import sys
from pathlib import Path

import pytest

from measure.data import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_sweeps  # noqa: E402


def sweep_log(codes=range(256), extra=""):
    lines = ["patina_ref: parameters from x"]
    lines += [f"code {code} {0.004 * code:.9f} 1.045000000" for code in codes]
    lines += ["temp -40.0 0.998000000 1.043000000", "temp 125.0 0.999000000 1.044000000"]
    return "\n".join(lines) + "\n" + extra


def test_sweep_is_read_by_code_and_temperature():
    codes, temps = model_sweeps.parse_sweep(sweep_log(codes=reversed(range(256))))
    assert codes[7] == pytest.approx((0.028, 1.045))
    assert [temp for temp, _ in temps] == [-40.0, 125.0]
    assert temps[0][1] == pytest.approx((0.998, 1.043))


def test_missing_code_fails():
    with pytest.raises(MeasureError, match="1 codes missing, first 200"):
        model_sweeps.parse_sweep(sweep_log(codes=[code for code in range(256) if code != 200]))


@pytest.mark.parametrize("line", ["code 3 nan 1.0", "code 3 0.01", "temp x 1.0 1.0", "code 3 0.01 1.0 9"])
def test_garbled_line_fails(line):
    with pytest.raises(MeasureError, match="sweep line"):
        model_sweeps.parse_sweep(sweep_log(extra=line + "\n"))


def test_no_temperature_fails():
    text = "\n".join(line for line in sweep_log().splitlines() if not line.startswith("temp"))
    with pytest.raises(MeasureError, match="no temperature point"):
        model_sweeps.parse_sweep(text)


def test_seed_is_replaced_once():
    text = model_sweeps.with_seed("gain 0.95\nmismatch_seed 1\nunit_sigma 0.003\n", 17)
    assert text.count("mismatch_seed") == 1 and "mismatch_seed 17" in text and "gain 0.95" in text
