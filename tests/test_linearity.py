"""Endpoint INL and DNL."""

import pytest

from measure import linearity
from measure.data import MeasureError


def write_codes(path, volts, order=None):
    codes = order if order is not None else range(len(volts))
    lines = ["code vout"] + [f"{code} {volts[code]:.12g}" for code in codes]
    path.write_text("\n".join(lines) + "\n")


def test_bow_gives_known_inl():
    bow = 0.8
    volts = [0.004 * (code + 4 * bow * code * (255 - code) / 255 ** 2) for code in range(256)]
    inl, dnl = linearity.endpoint_errors(volts)
    assert max(abs(value) for value in inl) == pytest.approx(bow * 4 * 127 * 128 / 255 ** 2, rel=1e-9)
    assert inl[0] == pytest.approx(0, abs=1e-12) and inl[255] == pytest.approx(0, abs=1e-12)
    assert linearity.worst(inl) > 0


def test_step_gives_known_dnl():
    volts = [code + (0.5 if code >= 128 else 0.0) for code in range(256)]
    inl, dnl = linearity.endpoint_errors(volts)
    lsb = 1 + 0.5 / 255
    assert dnl[127] == pytest.approx(1.5 / lsb - 1, rel=1e-9)
    assert dnl[0] == pytest.approx(1 / lsb - 1, rel=1e-9)


def test_worst_keeps_sign_in_both_orders():
    assert linearity.worst([0.3, -0.5]) == -0.5
    assert linearity.worst([-0.5, 0.3]) == -0.5
    assert linearity.worst([0.5, -0.3]) == 0.5
    assert linearity.worst([-0.3, 0.5]) == 0.5


def test_falling_output_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        linearity.endpoint_errors([1.0 - 0.004 * code for code in range(256)])


def test_codes_in_any_order(tmp_path):
    volts = [0.004 * code for code in range(256)]
    write_codes(tmp_path / "l.dat", volts, order=list(range(255, -1, -1)))
    assert linearity.read_codes(tmp_path / "l.dat") == pytest.approx(volts, rel=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "codes missing"),
    (lambda lines: lines + ["17 0.068"], "twice"),
    (lambda lines: lines[:5] + ["3.5 0.01"] + lines[6:], "bad code"),
    (lambda lines: lines[:5] + ["4 x"] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + ["4 nan"] + lines[6:], "not finite"),
])
def test_bad_code_files_fail(tmp_path, edit, message):
    volts = [0.004 * code for code in range(256)]
    write_codes(tmp_path / "l.dat", volts)
    lines = (tmp_path / "l.dat").read_text().splitlines()
    (tmp_path / "l.dat").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasureError, match=message):
        linearity.read_codes(tmp_path / "l.dat")


def test_main_prints_both_figures(run_folder, capsys):
    volts = [0.004 * (code + (0.5 if code >= 128 else 0.0)) for code in range(256)]
    write_codes(run_folder / "linearity.dat", volts)
    linearity.main()
    out = capsys.readouterr().out
    lsb = 1 + 0.5 / 255
    assert float(out.split("dnl_lsb = ")[1].split()[0]) == pytest.approx(1.5 / lsb - 1, rel=1e-5)
    assert float(out.split("inl_lsb = ")[1].split()[0]) == pytest.approx(128.5 / lsb - 128, rel=1e-5)


def test_main_fails_without_data(run_folder):
    with pytest.raises(MeasureError, match="missing"):
        linearity.main()
