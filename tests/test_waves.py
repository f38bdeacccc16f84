import numpy as np
import pytest

from sopxo.waves import WaveformError, read_wrdata, write_wrdata

NGSPICE_TEXT = """\
 time            v(a)            v(b)            imot           
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 2.00000000e-12  4.90088434e-04  9.78220428e-07 -4.89110214e-07 
 4.00000000e-12  9.80176751e-04  2.93270851e-06 -9.77244042e-07 
"""


def write_text(tmp_path, text):
    path = tmp_path / "waves.dat"
    path.write_text(text)
    return path


def test_reads_ngspice_layout(tmp_path):
    columns = read_wrdata(write_text(tmp_path, NGSPICE_TEXT), ["imot", "v(a)"])
    assert list(columns) == ["time", "v(a)", "v(b)", "imot"]
    assert np.array_equal(columns["time"], [0.0, 2e-12, 4e-12])
    assert columns["imot"][2] == -9.77244042e-07
    assert columns["v(b)"][1] == 9.78220428e-07


def test_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    written = {"time": time, "clk": np.sin(1e7 * time), "vddio": np.full_like(time, 1.8)}
    path = tmp_path / "round.dat"
    write_wrdata(path, written)
    columns = read_wrdata(path, ["clk", "vddio"])
    for name, values in written.items():
        assert np.allclose(columns[name], values, rtol=1e-8, atol=0)


def test_blank_lines_are_skipped(tmp_path):
    columns = read_wrdata(write_text(tmp_path, "\n time x\n\n 0 1\n 1 2\n\n"), ["x"])
    assert np.array_equal(columns["x"], [1.0, 2.0])


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat", [])


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write_text(tmp_path, text), [])


def test_no_header(tmp_path):
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(write_text(tmp_path, " 0 1\n 1 2\n 2 3\n"), [])


def test_time_column_is_required(tmp_path):
    with pytest.raises(WaveformError, match="missing columns time"):
        read_wrdata(write_text(tmp_path, " t x\n 0 1\n 1 2\n"), ["x"])


def test_missing_required_column(tmp_path):
    with pytest.raises(WaveformError, match="missing columns pwr"):
        read_wrdata(write_text(tmp_path, NGSPICE_TEXT), ["imot", "pwr"])


def test_duplicate_column(tmp_path):
    with pytest.raises(WaveformError, match="duplicate columns x"):
        read_wrdata(write_text(tmp_path, " time x x\n 0 1 1\n 1 2 2\n"), [])


@pytest.mark.parametrize("row", [" 3e-12 1 2", " 3e-12 1 2 3 4"])
def test_wrong_field_count(tmp_path, row):
    text = NGSPICE_TEXT.replace(" 4.00000000e-12", row + "\n 4.00000000e-12")
    with pytest.raises(WaveformError, match="line 4 has . fields, header has 4"):
        read_wrdata(write_text(tmp_path, text), [])


def test_non_numeric_value(tmp_path):
    text = NGSPICE_TEXT.replace("9.78220428e-07", "9.78220428x-07")
    with pytest.raises(WaveformError, match=r"line 3, column v\(b\): '9.78220428x-07' is not a number"):
        read_wrdata(write_text(tmp_path, text), [])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_value(tmp_path, value):
    text = NGSPICE_TEXT.replace("-4.89110214e-07", value)
    with pytest.raises(WaveformError, match="column imot.*not finite"):
        read_wrdata(write_text(tmp_path, text), [])


@pytest.mark.parametrize("time", ["1.00000000e-12", "2.00000000e-12"])
def test_time_must_increase(tmp_path, time):
    text = NGSPICE_TEXT.replace(" 4.00000000e-12", " " + time)
    with pytest.raises(WaveformError, match="line 4: time does not increase"):
        read_wrdata(write_text(tmp_path, text), [])


@pytest.mark.parametrize("rows", [0, 1])
def test_too_few_rows(tmp_path, rows):
    text = "".join(NGSPICE_TEXT.splitlines(keepends=True)[:rows + 1])
    with pytest.raises(WaveformError, match=f"{rows} data rows"):
        read_wrdata(write_text(tmp_path, text), [])


def test_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)
