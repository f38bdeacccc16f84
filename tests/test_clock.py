import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sopxo import clock
from sopxo.waves import WaveformError, write_wrdata

CRYSTAL = 39e6
PERIOD = 1 / CRYSTAL
STEP = PERIOD / 197.3
PHASE = 0.3
VDDIO = 1.8
EDGE = 0.8e-9
LM = 6e-3
RECORD_CYCLES = 230

# default window runs from crossing 20 to crossing 220
WINDOW_START = (20 + PHASE) * PERIOD
WINDOW_STOP = (220 + PHASE) * PERIOD


def crossing(cycle):
    return (cycle + PHASE) * PERIOD


def clock_wave(time, edges):
    """CLK with linear edges, given as (50 % time, start level, end level) and starting low."""
    points, levels = [time[0]], [0.0]
    for middle, start, end in sorted(edges):
        points += [middle - EDGE / 2, middle + EDGE / 2]
        levels += [start, end]
    return np.interp(time, points, levels)


def pulse(rise, fall, high=VDDIO):
    return [(rise, 0.0, high), (fall, high, 0.0)]


def pulse_train(delay=0.37, duty=0.5, duties=None, skip=(), cycles=RECORD_CYCLES):
    edges = []
    for cycle in range(cycles - 1):
        if cycle in skip:
            continue
        rise = crossing(cycle) + delay * PERIOD
        edges += pulse(rise, rise + (duties or {}).get(cycle, duty) * PERIOD)
    return edges


def record(edges=None, cycles=RECORD_CYCLES, growth_ohm=0.0, pwr=None, rs=60.0, frequency=CRYSTAL):
    time = np.arange(round(cycles * PERIOD / STEP)) * STEP
    envelope = 2e-3 * np.exp(growth_ohm / (2 * LM) * (time - WINDOW_START))
    imot = envelope * np.sin(2 * np.pi * (frequency * time - PHASE))
    return {
        "time": time,
        "clk": clock_wave(time, pulse_train() if edges is None else edges),
        "imot": imot,
        "pwr": np.full_like(time, 120e-6) if pwr is None else pwr(time),
        "vddio": np.full_like(time, VDDIO),
        "pdrive": rs * imot ** 2,
    }


def figures(edges=None, **options):
    return clock.measure_clock(record(edges), **options)


# crystal cycles

def test_crystal_window_is_settle_plus_cycles():
    columns = record()
    boundaries = clock.crystal_window(columns["time"], columns["imot"], 20, 200)
    assert boundaries.size == 201
    assert boundaries[0] == pytest.approx(WINDOW_START, abs=1e-13)
    assert boundaries[-1] == pytest.approx(WINDOW_STOP, abs=1e-13)


def test_too_few_crystal_cycles():
    columns = record(cycles=150)
    with pytest.raises(WaveformError, match="complete crystal cycles"):
        clock.measure_clock(columns)
    assert clock.measure_clock(columns, cycles=100)["clk_cycles"] == 100


# edges

def test_edges_are_interpolated_at_half_vddio():
    columns = record(pulse(10.2e-9, 21.7e-9) + pulse(40.05e-9, 45.3e-9))
    rising, falling = clock.clock_edges(columns["time"], columns["clk"], VDDIO)
    assert rising == pytest.approx([10.2e-9, 40.05e-9], abs=1e-15)
    assert falling == pytest.approx([21.7e-9, 45.3e-9], abs=1e-15)


def test_partial_swings_give_no_edge():
    edges = (pulse(10e-9, 20e-9, high=0.85 * VDDIO) + pulse(30e-9, 50e-9)
             + [(35e-9, VDDIO, 0.15 * VDDIO), (38e-9, 0.15 * VDDIO, VDDIO)])
    columns = record(edges)
    rising, falling = clock.clock_edges(columns["time"], columns["clk"], VDDIO)
    assert rising == pytest.approx([30e-9], abs=1e-15)
    assert falling == pytest.approx([50e-9], abs=1e-15)


# clk_cycles

@pytest.mark.parametrize("delay", [0.0, 0.02, 0.37, 0.5, 0.98])
def test_one_edge_per_cycle_at_any_delay(delay):
    # alternate the edges by 3 % of a period so that a zero delay puts them on both sides of the crossings
    edges = []
    for cycle in range(RECORD_CYCLES - 1):
        rise = crossing(cycle) + (delay + 0.03 * (-1) ** cycle) * PERIOD
        edges += pulse(rise, rise + 0.5 * PERIOD)
    assert figures(edges)["clk_cycles"] == 200


@pytest.mark.parametrize("skip, expected", [({77}, 199), ({20, 140}, 198), ({219}, 199), ({19, 220}, 200)])
def test_missing_edges(skip, expected):
    assert figures(pulse_train(skip=skip))["clk_cycles"] == expected


def test_runt_pulse_counts_as_missing():
    edges = pulse_train(skip={90})
    rise = crossing(90) + 0.37 * PERIOD
    edges += pulse(rise, rise + 0.5 * PERIOD, high=0.85 * VDDIO)
    assert figures(edges)["clk_cycles"] == 199


def test_twice_the_crystal_rate():
    edges = []
    for cycle in range(RECORD_CYCLES - 1):
        for half in (0.0, 0.5):
            rise = crossing(cycle) + (0.1 + half) * PERIOD
            edges += pulse(rise, rise + 0.25 * PERIOD)
    result = figures(edges)
    assert result["clk_cycles"] == 0
    assert result["duty_min_pct"] == pytest.approx(50, abs=1e-6)


def test_dead_clock():
    columns = record([])
    boundaries = clock.crystal_window(columns["time"], columns["imot"], 20, 200)
    assert clock.count_clock_cycles(boundaries, np.array([])) == 0
    with pytest.raises(WaveformError, match="no complete CLK period"):
        clock.measure_clock(columns)


def test_clock_stuck_high():
    with pytest.raises(WaveformError, match="no complete CLK period"):
        figures([(5e-9, 0.0, VDDIO)])


# duty

@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_steady_duty(duty):
    result = figures(pulse_train(duty=duty))
    assert result["duty_min_pct"] == pytest.approx(100 * duty, abs=1e-6)
    assert result["duty_max_pct"] == pytest.approx(100 * duty, abs=1e-6)


@pytest.mark.parametrize("low_cycle, high_cycle", [(60, 150), (150, 60)])
def test_duty_extremes(low_cycle, high_cycle):
    # cycles 5 and 222 lie outside the window and must not count
    duties = {5: 0.2, 222: 0.9, low_cycle: 0.44, high_cycle: 0.57}
    result = figures(pulse_train(duties=duties))
    assert result["duty_min_pct"] == pytest.approx(44, abs=1e-6)
    assert result["duty_max_pct"] == pytest.approx(57, abs=1e-6)


def test_duty_uses_periods_starting_in_window():
    duties = {19: 0.3, 219: 0.7}
    result = figures(pulse_train(delay=0.1, duties=duties))
    assert result["duty_min_pct"] == pytest.approx(50, abs=1e-6)
    assert result["duty_max_pct"] == pytest.approx(70, abs=1e-6)


# power

def test_power_is_window_average():
    def pwr(time):
        ripple = 60e-6 * np.sin(4 * np.pi * CRYSTAL * time + 0.4)
        surge = np.where(time < 10 * PERIOD, 5e-3, 0.0)
        return 100e-6 + 2.0 * time + ripple + surge

    columns = record(pwr=pwr)
    expected = 1e6 * (100e-6 + 2.0 * (WINDOW_START + WINDOW_STOP) / 2)
    assert clock.measure_clock(columns)["power_uw"] == pytest.approx(expected, rel=1e-4)


# drive level

@pytest.mark.parametrize("rs", [10.0, 60.0])
def test_drive_level_of_a_known_current(rs):
    # 2 mA peak of sine through rs dissipates rs * (2 mA)^2 / 2
    result = clock.measure_clock(record(rs=rs))
    assert result["drive_uw"] == pytest.approx(1e6 * rs * 2e-3 ** 2 / 2, rel=1e-3)


def test_drive_level_follows_the_window():
    columns = record()
    columns["pdrive"] = np.where(columns["time"] < WINDOW_START - PERIOD, 1.0, columns["pdrive"])
    assert clock.measure_clock(columns)["drive_uw"] == pytest.approx(120, rel=1e-3)


# frequency

@pytest.mark.parametrize("offset_ppm", [40.0, -25.0, 0.0, 180.0])
def test_frequency_offset_of_a_known_sine(offset_ppm):
    frequency = CRYSTAL * (1 + offset_ppm * 1e-6)
    columns = record(pulse_train(cycles=RECORD_CYCLES - 2), frequency=frequency)
    result = clock.measure_clock(columns, nominal=CRYSTAL)
    assert result["freq_ppm"] == pytest.approx(offset_ppm, abs=0.05)


def test_frequency_offset_against_another_nominal():
    result = clock.measure_clock(record(), nominal=CRYSTAL * (1 + 100e-6))
    assert result["freq_ppm"] == pytest.approx(-100.0 / (1 + 100e-6), abs=0.05)


def test_frequency_only_with_nominal():
    assert "freq_ppm" not in figures()


def test_window_average_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert clock.window_average(time, 2 * time, 0.5, 3.5) == pytest.approx(4.0)


# growth

@pytest.mark.parametrize("growth_ohm", [150.0, -80.0, 0.0])
def test_growth_resistance(growth_ohm):
    columns = record(growth_ohm=growth_ohm)
    result = clock.measure_clock(columns, lm=LM)
    assert result["growth_ohm"] == pytest.approx(growth_ohm, abs=0.01 * abs(growth_ohm) + 0.5)


def test_growth_only_with_lm():
    assert "growth_ohm" not in figures()


# command line

def run(argv, capsys):
    status = clock.main([str(item) for item in argv])
    output = capsys.readouterr()
    return status, output.out, output.err


def parse(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.fixture(scope="module")
def osc_file(tmp_path_factory):
    duties = {40: 0.47, 100: 0.53}
    path = tmp_path_factory.mktemp("osc") / "osc.dat"
    write_wrdata(path, record(pulse_train(duties=duties), growth_ohm=90.0))
    return path


def test_cli_figures(osc_file, capsys):
    status, out, err = run([osc_file], capsys)
    assert status == 0 and err == ""
    assert out.splitlines()[0] == "clk_cycles = 200"
    result = parse(out)
    assert list(result) == ["clk_cycles", "duty_min_pct", "duty_max_pct", "power_uw", "drive_uw"]
    assert result["duty_min_pct"] == pytest.approx(47, abs=1e-4)
    assert result["duty_max_pct"] == pytest.approx(53, abs=1e-4)
    assert result["power_uw"] == pytest.approx(120, rel=1e-5)
    # the envelope grows as exp(growth / (2 LM) t), so the power over the window is up by (e^aT - 1) / aT
    rate = 90.0 / LM * (WINDOW_STOP - WINDOW_START)
    assert result["drive_uw"] == pytest.approx(120 * math.expm1(rate) / rate, rel=1e-3)


def test_cli_frequency(osc_file, capsys):
    status, out, _ = run([osc_file, "--nominal", CRYSTAL * (1 - 50e-6)], capsys)
    assert status == 0
    assert parse(out)["freq_ppm"] == pytest.approx(50.0 / (1 - 50e-6), abs=0.05)


def test_cli_bad_nominal(osc_file, capsys):
    status, out, err = run([osc_file, "--nominal", 0], capsys)
    assert status == 2 and out == "" and "--nominal" in err


def test_cli_growth_and_window(osc_file, capsys):
    status, out, _ = run([osc_file, "--lm", LM, "--settle", 50, "--cycles", 100], capsys)
    assert status == 0
    result = parse(out)
    assert result["clk_cycles"] == 100
    assert result["duty_min_pct"] == pytest.approx(50, abs=1e-4)
    assert result["duty_max_pct"] == pytest.approx(53, abs=1e-4)
    assert result["growth_ohm"] == pytest.approx(90, abs=1.5)


def test_cli_default_file(osc_file, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(osc_file.parent))
    status, out, _ = run([], capsys)
    assert status == 0
    assert "clk_cycles = 200" in out


def test_cli_without_file_or_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, out, err = run([], capsys)
    assert status == 2 and out == "" and "SIGNOFF_DIR" in err


def test_cli_missing_file(tmp_path, capsys):
    status, out, err = run([tmp_path / "osc.dat"], capsys)
    assert status == 2 and out == "" and "no such file" in err


def test_cli_too_few_cycles(osc_file, capsys):
    status, out, err = run([osc_file, "--settle", 30], capsys)
    assert status == 2 and out == "" and "crystal cycles" in err


def test_cli_dead_clock(tmp_path, capsys):
    path = tmp_path / "osc.dat"
    write_wrdata(path, record([]))
    status, out, err = run([path], capsys)
    assert status == 2 and out == "" and "CLK" in err


def test_cli_bad_lm(osc_file, capsys):
    status, out, _ = run([osc_file, "--lm", -1e-3], capsys)
    assert status == 2 and out == ""


SMALL_FILE = """\
 time clk imot pwr vddio pdrive
 0e-9 0 -1e-3 1e-4 1.8 6e-5
 1e-9 0 1e-3 1e-4 1.8 6e-5
 2e-9 1.8 -1e-3 1e-4 1.8 6e-5
"""


@pytest.mark.parametrize("text, message", [
    (SMALL_FILE.replace(" pwr", ""), "missing columns pwr"),
    (SMALL_FILE.replace(" pdrive", ""), "missing columns pdrive"),
    (SMALL_FILE.replace("1e-3 1e-4 1.8 6e-5\n 2e-9", "1e-3 1.8 6e-5\n 2e-9"), "line 3 has 5 fields"),
    (SMALL_FILE.replace(" 6e-5\n 2e-9", " nan\n 2e-9"), "not finite"),
    (SMALL_FILE.replace(" 6e-5\n 2e-9 1.8", " 6e-5\n 2e-9 1.8V"), "not a number"),
    (SMALL_FILE.replace(" 2e-9", " 0.5e-9"), "time does not increase"),
])
def test_cli_rejects_bad_files(tmp_path, capsys, text, message):
    path = tmp_path / "osc.dat"
    path.write_text(text)
    status, out, err = run([path], capsys)
    assert status == 2 and out == "" and message in err


def test_module_entry_point(osc_file):
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run([sys.executable, "-m", "sopxo.clock", str(osc_file)], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0 and "clk_cycles = 200" in done.stdout
    done = subprocess.run([sys.executable, "-m", "sopxo.clock", str(osc_file.parent / "absent.dat")], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == "" and "error" in done.stderr


# trapezoidal lag

def test_trapezoidal_lag_of_even_steps():
    time = np.arange(0, 200 * PERIOD, 50e-12)
    lag = clock.trapezoidal_lag(time, 10 * PERIOD, 190 * PERIOD, CRYSTAL)
    assert lag == pytest.approx((2 * np.pi * CRYSTAL * 50e-12) ** 2 / 12, rel=1e-9)


def test_trapezoidal_lag_weights_each_step_by_its_cube():
    # half the window at 50 ps and half at 100 ps: (h1^3 + h2^3) / (h1 + h2) per pair of equal spans
    first = np.arange(0, 100 * PERIOD, 50e-12)
    time = np.concatenate((first, first[-1] + np.arange(1, round(100 * PERIOD / 100e-12) + 1) * 100e-12))
    lag = clock.trapezoidal_lag(time, time[0], time[-1], CRYSTAL)
    omega = 2 * np.pi * CRYSTAL
    spans = (first[-1] - first[0], time[-1] - first[-1])
    expected = omega ** 2 / 12 * (spans[0] * 50e-12 ** 2 + spans[1] * 100e-12 ** 2) / sum(spans)
    assert lag == pytest.approx(expected, rel=1e-6)


def test_trapezoidal_correction_raises_the_frequency_by_the_lag():
    columns = record(pulse_train(cycles=RECORD_CYCLES - 2))
    plain = clock.measure_clock(columns, nominal=CRYSTAL)
    corrected = clock.measure_clock(columns, nominal=CRYSTAL, trapezoidal=True)
    lag = (2 * np.pi * CRYSTAL * STEP) ** 2 / 12
    assert corrected["trap_ppm"] == pytest.approx(1e6 * lag, rel=1e-6)
    assert corrected["freq_ppm"] - plain["freq_ppm"] == pytest.approx(1e6 * lag, rel=1e-3)


def ringdown(tmp_path, step):
    from sopxo import kit

    deck = (Path(__file__).parent / "cases" / "ringdown.spice").read_text()
    output, folder = kit.run(deck.replace(".param step=50p", f".param step={step}"), tmp_path)
    return folder / "ringdown.dat"


@pytest.mark.parametrize("step", ["50p", "100p"])
def test_ringdown_reads_the_analytic_frequency(tmp_path, step):
    lm, cm, load = 5.55427e-3, 3e-15, 5.5e-12
    analytic = 1 / (2 * np.pi * math.sqrt(lm * cm * load / (cm + load)))
    path = ringdown(tmp_path, step)
    done = subprocess.run([sys.executable, "-m", "sopxo.clock", str(path), "--settle", "5", "--cycles", "100",
                           "--nominal", str(analytic), "--trapezoidal"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    assert abs(figures["freq_ppm"]) < 0.5
    # uncorrected, the same record reads (w h)^2 / 12 low
    assert figures["trap_ppm"] == pytest.approx((2 * np.pi * analytic * float(step[:-1]) * 1e-12) ** 2 / 12 * 1e6, rel=0.01)


def test_garbled_ringdown_record_fails(tmp_path):
    path = ringdown(tmp_path, "50p")
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, "-m", "sopxo.clock", str(path), "--settle", "5", "--cycles", "100",
                           "--nominal", "39e6", "--trapezoidal"], capture_output=True, text=True)
    assert done.returncode != 0 and "not a number" in done.stderr and done.stdout == ""


def test_trapezoidal_needs_nominal(tmp_path):
    path = tmp_path / "osc.dat"
    write_wrdata(path, record())
    done = subprocess.run([sys.executable, "-m", "sopxo.clock", str(path), "--trapezoidal"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "needs --nominal" in done.stderr
