import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sopxo import settle
from sopxo.waves import WaveformError, write_wrdata

RAMP_END = 10e-6
TIME = np.linspace(0, 60e-6, 6001)


def first_order(dc, tau, start=RAMP_END):
    """Rise from 0 V towards dc with time constant tau after start, in band at start + tau ln 10."""
    return dc * (1 - np.exp(-np.clip(TIME - start, 0, None) / tau))


def piecewise(dc, points):
    """Deviation from dc as a fraction of |dc|, linear between (time, fraction) points."""
    times, fractions = zip(*points)
    return dc + abs(dc) * np.interp(TIME, times, fractions)


def columns(**signals):
    result = {"time": TIME}
    for name, (wave, dc) in signals.items():
        result[name] = wave
        result[name + "_dc"] = np.full_like(TIME, dc)
    return result


# one signal

@pytest.mark.parametrize("dc, tau", [(0.45, 2e-6), (1.2, 0.7e-6), (-0.3, 3e-6)])
def test_first_order(dc, tau):
    expected = tau * math.log(10)
    assert settle.settling_time(TIME, first_order(dc, tau), dc, RAMP_END) == pytest.approx(expected, abs=2e-9)


def test_last_entry_into_band_counts():
    # in the band at 13 us, out again from 16 us, back in for good at 21.667 us
    wave = piecewise(0.5, [(0, -1.0), (10e-6, -0.4), (13e-6, -0.1), (15e-6, 0.0),
                           (16e-6, 0.1), (19e-6, 0.3), (23e-6, 0.0)])
    assert settle.settling_time(TIME, wave, 0.5, RAMP_END) == pytest.approx(35e-6 / 3, abs=1e-12)


def test_band_is_relative_to_magnitude_of_negative_dc():
    wave = piecewise(-0.8, [(0, 1.0), (15e-6, 0.0)])
    assert settle.settling_time(TIME, wave, -0.8, RAMP_END) == pytest.approx(3.5e-6, abs=1e-12)


def test_settled_before_ramp_end():
    wave = piecewise(0.6, [(0, -1.0), (5e-6, -0.1), (8e-6, 0.0)])
    assert settle.settling_time(TIME, wave, 0.6, RAMP_END) == 0.0


def test_excursion_after_early_settling():
    wave = piecewise(0.6, [(0, -1.0), (5e-6, -0.1), (8e-6, 0.0), (12e-6, 0.1), (14e-6, 0.3), (18e-6, 0.0)])
    assert settle.settling_time(TIME, wave, 0.6, RAMP_END) == pytest.approx(20e-6 / 3, abs=1e-12)


def test_not_settled_at_end_of_record():
    wave = piecewise(0.5, [(0, -1.0), (20e-6, 0.0), (59e-6, 0.0), (60e-6, 0.2)])
    with pytest.raises(WaveformError, match="not settled"):
        settle.settling_time(TIME, wave, 0.5, RAMP_END)


def test_zero_dc_is_rejected():
    with pytest.raises(WaveformError, match="band is empty"):
        settle.settling_time(TIME, np.zeros_like(TIME), 0.0, RAMP_END)


def test_ramp_end_outside_record():
    with pytest.raises(WaveformError, match="outside the record"):
        settle.settling_time(TIME, first_order(0.5, 1e-6), 0.5, 70e-6)


# figures

@pytest.mark.parametrize("first, second", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_figure_is_latest_signal(first, second):
    data = columns(xi=(first_order(0.4, first), 0.4), ng=(first_order(0.35, second), 0.35))
    expected = 3e-6 * math.log(10)
    assert settle.figure_time(data, ["xi", "ng"], RAMP_END) == pytest.approx(expected, abs=2e-9)


def test_figure_names_the_unsettled_signal():
    stuck = piecewise(0.4, [(0, -1.0), (60e-6, -0.5)])
    data = columns(xi=(first_order(0.4, 1e-6), 0.4), ng=(stuck, 0.4))
    with pytest.raises(WaveformError, match="ng: not settled"):
        settle.figure_time(data, ["xi", "ng"], RAMP_END)


@pytest.mark.parametrize("text, expected", [
    ("amp_settle_us=xi,ng", ("amp_settle_us", ["xi", "ng"])),
    ("buffer_settle_us=bin", ("buffer_settle_us", ["bin"])),
])
def test_parse_figure(text, expected):
    assert settle.parse_figure(text) == expected


@pytest.mark.parametrize("text", ["amp_settle_us", "amp_settle_us=", "=xi", "amp_settle_us=,"])
def test_parse_figure_rejects(text):
    with pytest.raises(WaveformError, match="not of the form"):
        settle.parse_figure(text)


# command line

FIGURES = ["--ramp-end", "10e-6", "--figure", "amp_settle_us=xi,ng", "--figure", "buffer_settle_us=bin"]


def write_startup(path, **signals):
    defaults = {"xi": (first_order(0.4, 2e-6), 0.4), "ng": (first_order(0.35, 1e-6), 0.35),
                "bin": (first_order(0.9, 4e-6), 0.9)}
    write_wrdata(path, columns(**{**defaults, **signals}))
    return path


def run(argv, capsys):
    status = settle.main([str(item) for item in argv])
    output = capsys.readouterr()
    return status, output.out, output.err


def test_cli_figures(tmp_path, capsys):
    path = write_startup(tmp_path / "startup.dat")
    status, out, err = run([path, *FIGURES], capsys)
    assert status == 0 and err == ""
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["amp_settle_us", "buffer_settle_us"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(2 * math.log(10), abs=1e-3)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(4 * math.log(10), abs=1e-3)


def test_cli_default_file(tmp_path, capsys, monkeypatch):
    write_startup(tmp_path / "startup.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, _ = run(FIGURES, capsys)
    assert status == 0 and out.startswith("amp_settle_us = ")


def test_cli_unsettled_signal(tmp_path, capsys):
    stuck = piecewise(0.9, [(0, -1.0), (60e-6, -0.15)])
    path = write_startup(tmp_path / "startup.dat", bin=(stuck, 0.9))
    status, out, err = run([path, *FIGURES], capsys)
    assert status == 0 and out.startswith("amp_settle_us = ") and "buffer_settle_us" not in out
    assert "no buffer_settle_us: bin: not settled" in err


def test_cli_nothing_settled(tmp_path, capsys):
    stuck = piecewise(0.9, [(0, -1.0), (60e-6, -0.15)])
    path = write_startup(tmp_path / "startup.dat", xi=(stuck, 0.9), bin=(stuck, 0.9))
    status, out, err = run([path, *FIGURES], capsys)
    assert status == 2 and out == "" and "no amp_settle_us: xi: not settled" in err


def test_cli_missing_file(tmp_path, capsys):
    status, out, err = run([tmp_path / "startup.dat", *FIGURES], capsys)
    assert status == 2 and out == "" and "no such file" in err


def test_cli_missing_dc_column(tmp_path, capsys):
    path = tmp_path / "startup.dat"
    data = columns(xi=(first_order(0.4, 2e-6), 0.4), ng=(first_order(0.35, 1e-6), 0.35), bin=(first_order(0.9, 4e-6), 0.9))
    del data["ng_dc"]
    write_wrdata(path, data)
    status, out, err = run([path, *FIGURES], capsys)
    assert status == 2 and out == "" and "missing columns ng_dc" in err


def test_cli_bad_figure(tmp_path, capsys):
    path = write_startup(tmp_path / "startup.dat")
    status, out, err = run([path, "--ramp-end", "10e-6", "--figure", "amp_settle_us"], capsys)
    assert status == 2 and out == "" and "not of the form" in err


SMALL_FILE = """\
 time xi xi_dc
 0 0 0.4
 1e-6 0.2 0.4
 2e-6 0.39 0.4
 3e-6 0.4 0.4
"""


@pytest.mark.parametrize("text, message", [
    (SMALL_FILE.replace(" 0.2 0.4", " 0.2"), "line 3 has 2 fields"),
    (SMALL_FILE.replace("0.39", "O.39"), "not a number"),
    (SMALL_FILE.replace(" 3e-6", " 1.5e-6"), "time does not increase"),
])
def test_cli_rejects_bad_files(tmp_path, capsys, text, message):
    path = tmp_path / "startup.dat"
    path.write_text(text)
    status, out, err = run([path, "--ramp-end", "1e-6", "--figure", "amp_settle_us=xi"], capsys)
    assert status == 2 and out == "" and message in err


def test_module_entry_point(tmp_path):
    path = write_startup(tmp_path / "startup.dat")
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run([sys.executable, "-m", "sopxo.settle", str(path), *FIGURES], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.startswith("amp_settle_us = 4.60")


# oscillating signals: mean over a cycle, judged against the mean at the end of the record

PERIOD = 25.641e-9
FINE = np.linspace(0, 30e-6, 300001)


def riding_sine(dc, tau, amplitude):
    """First-order rise of the mean after the ramp, with a sine of the crystal's period on top."""
    return dc * (1 - np.exp(-np.clip(FINE - RAMP_END, 0, None) / tau)) + amplitude * np.sin(2 * np.pi * FINE / PERIOD)


@pytest.mark.parametrize("dc, tau, amplitude", [(0.3, 2e-6, 0.15), (0.6, 0.5e-6, 0.3)])
def test_cycle_mean_settling(dc, tau, amplitude):
    data = {"time": FINE, "xi": riding_sine(dc, tau, amplitude)}
    # the trailing mean lags the rise by about half a period
    expected = tau * math.log(10) + PERIOD / 2
    assert settle.figure_time(data, ["xi"], RAMP_END, PERIOD, 2e-6) == pytest.approx(expected, abs=0.1 * PERIOD)


def test_reference_is_the_final_mean_not_the_operating_point():
    # mean settles to 0.33 V although the operating point said 0.30 V: 0.33 is the reference
    wave = 0.33 * (1 - np.exp(-np.clip(FINE - RAMP_END, 0, None) / 1e-6)) + 0.1 * np.sin(2 * np.pi * FINE / PERIOD)
    data = {"time": FINE, "bb": wave, "bb_dc": np.full_like(FINE, 0.30)}
    assert settle.figure_time(data, ["bb"], RAMP_END, PERIOD, 2e-6) == pytest.approx(
        1e-6 * math.log(10) + PERIOD / 2, abs=0.1 * PERIOD)


@pytest.mark.parametrize("first, second", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_cycle_mean_figure_is_latest_signal(first, second):
    data = {"time": FINE, "xi": riding_sine(0.3, first, 0.1), "ng": riding_sine(0.6, second, 0.1)}
    # the slower signal is still 0.1 % short of its final value in the tail, which moves the band by 50 ns
    assert settle.figure_time(data, ["xi", "ng"], RAMP_END, PERIOD, 2e-6) == pytest.approx(
        3e-6 * math.log(10), abs=0.1e-6)


def test_mean_that_enters_the_band_inside_the_tail_is_not_settled():
    # a slow relaxation of +-12 % about the mean, whose last entry into the band falls in the last 2 us
    wave = 0.33 + 0.04 * np.sin(2 * np.pi * (FINE - FINE[-1]) / 3.3e-6)
    data = {"time": FINE, "bb": wave}
    with pytest.raises(WaveformError, match="bb: not settled, in the band only for the last"):
        settle.figure_time(data, ["bb"], RAMP_END, PERIOD, 2e-6)


def test_final_mean_of_a_sine_is_its_offset():
    assert settle.final_mean(FINE, riding_sine(0.3, 1e-6, 0.2), 2e-6) == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("period, tail, message", [
    (0.0, 2e-6, "not positive"),
    (20e-6, 2e-6, "shorter than two periods"),
    (PERIOD, 40e-6, "not inside the record"),
])
def test_cycle_mean_rejects(period, tail, message):
    data = {"time": FINE, "xi": riding_sine(0.3, 1e-6, 0.1)}
    with pytest.raises(WaveformError, match=message):
        settle.figure_time(data, ["xi"], RAMP_END, period, tail)


def test_cli_period_needs_tail(tmp_path, capsys):
    path = write_startup(tmp_path / "startup.dat")
    status, out, err = run([path, *FIGURES, "--period", "25e-9"], capsys)
    assert status == 2 and out == "" and "go together" in err


def test_cli_period_reads_no_dc_columns(tmp_path, capsys):
    path = tmp_path / "startup.dat"
    write_wrdata(path, {"time": FINE, "xi": riding_sine(0.3, 2e-6, 0.15)})
    status, out, err = run([path, "--ramp-end", "10e-6", "--figure", "amp_settle_us=xi",
                            "--period", str(PERIOD), "--tail", "2e-6"], capsys)
    assert status == 0 and err == ""
    assert float(out.split(" = ")[1]) == pytest.approx(2 * math.log(10) + PERIOD / 2 * 1e6, abs=0.003)


# edges of a signal that must stay still with the crystal at rest

def square(edge_times, high=1.8, rise=0.2e-9):
    """0 V to high and back at each edge time, with linear edges of rise seconds."""
    level = np.zeros_like(FINE)
    for index, start in enumerate(edge_times):
        ramp = np.clip((FINE - start) / rise, 0, 1)
        level = level + (ramp if index % 2 == 0 else -ramp)
    return high * level


def test_edges_in_tail_counts_both_directions():
    clk = square([5e-6, 12e-6, 21e-6, 22e-6, 25e-6])
    assert settle.edges_in_tail(FINE, clk, 1.8, 10e-6) == 3


def test_still_signal_has_no_edges():
    assert settle.edges_in_tail(FINE, np.full_like(FINE, 1.8), 1.8, 10e-6) == 0


def test_small_ripple_is_no_edge():
    clk = 0.9 + 0.5 * np.sin(2 * np.pi * FINE / PERIOD)
    assert settle.edges_in_tail(FINE, clk, 1.8, 10e-6) == 0


@pytest.mark.parametrize("window, supply, message", [(40e-6, 1.8, "not inside the record"), (10e-6, 0.0, "positive supply")])
def test_edges_in_tail_rejects(window, supply, message):
    with pytest.raises(WaveformError, match=message):
        settle.edges_in_tail(FINE, square([25e-6]), supply, window)


def test_cli_edges(tmp_path, capsys):
    path = tmp_path / "startup.dat"
    write_wrdata(path, {"time": FINE, "xi": riding_sine(0.3, 2e-6, 0.15), "clk": square([22e-6, 23e-6]),
                        "vddio": np.full_like(FINE, 1.8)})
    status, out, err = run([path, "--ramp-end", "10e-6", "--figure", "amp_settle_us=xi", "--period", str(PERIOD),
                            "--tail", "2e-6", "--edges", "clk_edges_rest=clk,vddio"], capsys)
    assert status == 0 and out.splitlines()[-1] == "clk_edges_rest = 2"


def test_cli_edges_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "startup.dat"
    write_wrdata(path, {"time": FINE, "xi": riding_sine(0.3, 2e-6, 0.15), "vddio": np.full_like(FINE, 1.8)})
    status, out, err = run([path, "--ramp-end", "10e-6", "--figure", "amp_settle_us=xi", "--period", str(PERIOD),
                            "--tail", "2e-6", "--edges", "clk_edges_rest=clk,vddio"], capsys)
    assert status == 2 and "missing columns clk" in err


# time that a flag spends high

@pytest.mark.parametrize("edges, expected_us", [([5e-6, 12e-6], 7.0), ([21e-6, 22e-6, 25e-6], 1.0 + (FINE[-1] - 25e-6) * 1e6)])
def test_time_high(edges, expected_us):
    assert settle.time_high(FINE, square(edges), 1.8) * 1e6 == pytest.approx(expected_us, abs=1e-3)


def test_low_flag_has_no_high_time():
    assert settle.time_high(FINE, np.full_like(FINE, 0.3), 1.8) == 0.0


def test_time_high_rejects_dead_supply():
    with pytest.raises(WaveformError, match="positive supply"):
        settle.time_high(FINE, square([5e-6]), 0.0)


def test_cli_edges_and_high_together(tmp_path, capsys):
    path = tmp_path / "startup.dat"
    write_wrdata(path, {"time": FINE, "xi": riding_sine(0.3, 2e-6, 0.15), "clk": square([22e-6, 23e-6]),
                        "clkraw": square([24e-6]), "ready": square([3e-6, 5e-6]), "vddio": np.full_like(FINE, 1.8)})
    status, out, err = run([path, "--ramp-end", "10e-6", "--figure", "amp_settle_us=xi", "--period", str(PERIOD),
                            "--tail", "2e-6", "--edges", "clk_edges_rest=clk,vddio", "--edges", "raw_edges=clkraw,vddio",
                            "--high", "ready_high_us=ready,vddio"], capsys)
    lines = out.splitlines()
    assert status == 0 and lines[-3:-1] == ["clk_edges_rest = 2", "raw_edges = 1"]
    name, value = lines[-1].split(" = ")
    assert name == "ready_high_us" and float(value) == pytest.approx(2.0, abs=1e-3)


def test_cli_malformed_high_fails(tmp_path, capsys):
    path = tmp_path / "startup.dat"
    write_wrdata(path, {"time": FINE, "xi": riding_sine(0.3, 2e-6, 0.15), "ready": square([3e-6]), "vddio": np.full_like(FINE, 1.8)})
    status, out, err = run([path, "--ramp-end", "10e-6", "--figure", "amp_settle_us=xi", "--period", str(PERIOD),
                            "--tail", "2e-6", "--high", "ready_high_us=ready"], capsys)
    assert status == 2 and "not of the form" in err
