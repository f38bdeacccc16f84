import math

import numpy as np
import pytest

from sopxo import trim
from sopxo.waves import WaveformError, write_wrdata

OMEGA = 2 * math.pi * trim.F0
CODES = np.arange(64)


def reactance(load):
    return -1 / (OMEGA * np.asarray(load))


def by_hand(load):
    # f / f_rated - 1 with f = fs sqrt(1 + Cm / C), Cm 3 fF, rated at C0 + 4 pF = 5.5 pF
    return 1e6 * (math.sqrt(1 + 3e-15 / load) / math.sqrt(1 + 3e-15 / 5.5e-12) - 1)


# frequency against load

def test_rated_load_has_no_offset():
    assert trim.offset_ppm(5.5e-12) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("load", [2.5e-12, 3.434e-12, 8e-12])
def test_offset_by_hand(load):
    assert trim.offset_ppm(load) == pytest.approx(by_hand(load), rel=1e-9)


def test_smaller_load_pulls_up():
    assert trim.offset_ppm(3e-12) > trim.offset_ppm(4e-12) > 0 > trim.offset_ppm(6e-12)


def test_load_from_reactance():
    # 3.434 pF at 39 MHz is -1188 ohm
    assert trim.load_capacitance(-1188.4) == pytest.approx(3.434e-12, rel=1e-3)
    assert trim.load_capacitance(reactance(2e-12)) == pytest.approx(2e-12, rel=1e-12)


def test_inductive_reactance_fails():
    with pytest.raises(WaveformError, match="capacitive"):
        trim.load_capacitance([-1200.0, 15.0])


# trim figures

def linear_bank(step=25e-15, first=3e-12):
    load = first + step * CODES
    return load, np.full(64, 300.0) - CODES, reactance(load)


def test_figures_of_a_linear_bank():
    load, rn, x = linear_bank()
    result = trim.trim_figures(CODES, rn, x)
    assert result["trim_range_ppm"] == pytest.approx(by_hand(load[0]) - by_hand(load[-1]), rel=1e-9)
    assert result["trim_step_max_ppm"] == pytest.approx(by_hand(load[0]) - by_hand(load[1]), rel=1e-9)
    assert result["trim_step_min_ppm"] == pytest.approx(by_hand(load[-2]) - by_hand(load[-1]), rel=1e-9)
    assert result["trim_step_max_code"] == 0
    assert result["rn_low_ohm"] == 300.0 and result["rn_top_ohm"] == 237.0
    assert result["load_low_pf"] == pytest.approx(3.0) and result["load_top_pf"] == pytest.approx(4.575)


def test_doubled_unit_doubles_the_range():
    # small units, where the offset is close to linear in the load
    single = trim.trim_figures(CODES, *linear_bank(step=1e-15)[1:])["trim_range_ppm"]
    double = trim.trim_figures(CODES, *linear_bank(step=2e-15)[1:])["trim_range_ppm"]
    assert double == pytest.approx(2 * single, rel=0.05)
    assert double > 1.9 * single


@pytest.mark.parametrize("worst", [5, 40])
def test_a_reversed_step_is_the_least(worst):
    load, rn, _ = linear_bank()
    load[worst + 1] = load[worst] - 5e-15
    result = trim.trim_figures(CODES, rn, reactance(load))
    assert result["trim_step_min_ppm"] < 0
    assert result["trim_step_min_ppm"] == pytest.approx(by_hand(load[worst]) - by_hand(load[worst + 1]), rel=1e-9)


@pytest.mark.parametrize("large", [3, 50])
def test_the_largest_step_is_found_in_both_orders(large):
    load, rn, _ = linear_bank()
    load[large + 1:] += 60e-15
    result = trim.trim_figures(CODES, rn, reactance(load))
    assert result["trim_step_max_code"] == large
    assert result["trim_step_max_ppm"] == pytest.approx(by_hand(load[large]) - by_hand(load[large + 1]), rel=1e-9)


@pytest.mark.parametrize("codes", [CODES[::-1], np.arange(63), np.delete(np.arange(65), 10)])
def test_codes_out_of_order_or_missing_fail(codes):
    load, rn, x = linear_bank()
    with pytest.raises(WaveformError, match="codes 0 to 63"):
        trim.trim_figures(codes, rn[:codes.size], x[:codes.size])


# command line

def write_record(path, load):
    write_wrdata(path, {"code": CODES, "rn": np.full(64, 250.0), "x": reactance(load)})


def test_cli_prints_figures(tmp_path, capsys):
    path = tmp_path / "trim.dat"
    write_record(path, linear_bank()[0])
    assert trim.main([str(path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["trim_range_ppm"]) == pytest.approx(by_hand(3e-12) - by_hand(3e-12 + 63 * 25e-15), rel=1e-5)
    assert out["trim_step_max_code"] == "0"


@pytest.mark.parametrize("damage", ["header", "row", "text", "empty"])
def test_cli_garbled_record_fails(tmp_path, capsys, damage):
    path = tmp_path / "trim.dat"
    write_record(path, linear_bank()[0])
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("x", "reactance")
    elif damage == "row":
        lines[20] = " ".join(lines[20].split()[:2])
    elif damage == "text":
        lines[7] = lines[7].replace(lines[7].split()[2], "-1.2e3ohm")
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    assert trim.main([str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "sopxo.trim: error" in captured.err


def test_cli_missing_record(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main([]) == 2
    assert trim.main([str(tmp_path / "absent.dat")]) == 2
    assert "no such file" in capsys.readouterr().err
