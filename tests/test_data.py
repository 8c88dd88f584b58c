"""Reading of bench tables."""

import pytest

from conftest import CASES, write_table
from measure.data import MeasureError, read_table, run_dir


def test_reads_named_columns(tmp_path):
    write_table(tmp_path / "a.dat", ["time", "v(vref)"], [[0, 1.0], [1e-6, 1.05]])
    table = read_table(tmp_path / "a.dat", ["v(vref)"])
    assert table["scale"] == [0, 1e-6]
    assert table["v(vref)"] == [1.0, 1.05]


@pytest.mark.parametrize("name, message", [
    ("absent.dat", "missing"),
    ("garbled.dat", "not a number"),
    ("no_header.dat", "no header"),
    ("short_row.dat", "fields"),
    ("nan.dat", "not finite"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / name)


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "a.dat", ["time", "vref"], [[0, 1.0], [1, 1.0]])
    with pytest.raises(MeasureError, match="no column vout"):
        read_table(tmp_path / "a.dat", ["vout"])


def test_run_folder_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        run_dir()
