import filecmp
import shutil
import subprocess
import sys

import numpy as np
import pytest

from arete_ref.waveform import DataError, read_scalars, read_table


def test_columns_by_name(cases):
    table = read_table(cases / "garbled" / "good.dat", "temp-sweep", ["vr1", "vref"])
    np.testing.assert_allclose(table["temp-sweep"], [0.0, 35.0, 70.0])
    np.testing.assert_allclose(table["vref"], [0.6, 0.601, 0.602])
    np.testing.assert_allclose(table["vr1"], [0.054] * 3)


def test_case_layout(cases):
    table = read_table(cases / "wake_first_order" / "wake.dat", "time",
                       ["vref", "en", "vdd", "vr1"])
    assert len(table["time"]) < 300
    assert np.ptp(np.diff(table["time"])) > 1e-6


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "not found"),
    ("empty.dat", "empty"),
    ("header_only.dat", "need at least"),
    ("no_column.dat", "missing column"),
    ("wrong_scale.dat", "scale column"),
    ("short_row.dat", "2 fields"),
    ("long_row.dat", "4 fields"),
    ("text_field.dat", "not a number"),
    ("nan.dat", "non-finite"),
    ("inf.dat", "non-finite"),
    ("repeat_scale.dat", "not strictly increasing"),
    ("descending.dat", "descending"),
    ("one_row.dat", "need at least 2"),
    ("inner_blank.dat", "0 fields"),
])
def test_bad_table(cases, name, message):
    with pytest.raises(DataError, match=message):
        read_table(cases / "garbled" / name, "temp-sweep", ["vref", "vr1"])


def test_transient_row_count(cases):
    assert len(read_table(cases / "garbled" / "ten_rows.dat", "time", ["vref"])["time"]) == 10
    with pytest.raises(DataError, match="need at least 10"):
        read_table(cases / "garbled" / "nine_rows.dat", "time", ["vref"])


def test_scalars(cases):
    values = read_scalars(cases / "garbled" / "op_good.txt", ["vref_dc", "vr1_dc"])
    assert values == {"vref_dc": 0.6012, "vr1_dc": 0.0538}


@pytest.mark.parametrize("name, message", [
    ("op_missing.txt", "not found"),
    ("op_missing_key.txt", "missing key"),
    ("op_repeated_key.txt", "repeated key"),
    ("op_bad_line.txt", "cannot parse"),
    ("op_bad_value.txt", "not a number"),
    ("op_nan.txt", "non-finite"),
])
def test_bad_scalars(cases, name, message):
    with pytest.raises(DataError, match=message):
        read_scalars(cases / "garbled" / name, ["vref_dc", "vr1_dc"])


def test_cases_regenerate_exactly(cases, tmp_path):
    copy = tmp_path / "cases"
    copy.mkdir()
    shutil.copy(cases / "make_cases.py", copy)
    subprocess.run([sys.executable, "make_cases.py"], cwd=copy, check=True)

    generated = sorted(path.relative_to(copy) for path in copy.rglob("*")
                       if path.is_file() and path.name != "make_cases.py")
    committed = sorted(path.relative_to(cases) for path in cases.rglob("*")
                       if path.is_file() and path.suffix != ".py" and path.name != "README.md"
                       and "__pycache__" not in path.parts
                       and path.relative_to(cases).parts[0] != "trim")
    assert generated == committed
    for path in generated:
        assert filecmp.cmp(copy / path, cases / path, shallow=False), path
