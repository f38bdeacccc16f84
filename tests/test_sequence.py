import subprocess
import sys

import numpy as np
import pytest

from sopxo import sequence
from sopxo.waves import WaveformError, write_wrdata

SUPPLY = 1.8
PERIOD = 25.641e-9
TIME = np.arange(0, 40 * PERIOD, 0.05e-9)


def square(time, period, high, start=0.0, stop=np.inf, edge=0.2e-9):
    """A clock of the given high time from start to stop, with linear edges, low outside."""
    phase = np.mod(time - start, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((high - phase) / edge + 1, 0, 1)
    wave = SUPPLY * np.minimum(rise, fall)
    return np.where((time >= start) & (time < stop), wave, 0.0)


def step(time, at, rising=True):
    level = np.clip((time - at) / 1e-9, 0, 1)
    return SUPPLY * (level if rising else 1 - level)


def record(**signals):
    columns = {"time": TIME, "vddio": np.full_like(TIME, SUPPLY)}
    columns.update(signals)
    return columns


def gated(start_cycle, stop_cycle, high=0.5 * PERIOD):
    return square(TIME, PERIOD, high, start=start_cycle * PERIOD, stop=stop_cycle * PERIOD)


# ready and the first high phase

@pytest.mark.parametrize("edges", [4, 7])
def test_ready_edges_counts_clk_raw_edges_before_ready(edges):
    clkraw = square(TIME, PERIOD, 0.5 * PERIOD, start=PERIOD)
    # ready rises 1 ns after the given edge of clk_raw
    ready = step(TIME, (edges + 0.05) * PERIOD + 1e-9)
    figures = sequence.measure(record(clkraw=clkraw, ready=ready), ["ready_edges"])
    assert figures["ready_edges"] == edges


def test_first_high_is_a_share_of_its_clk_raw_phase():
    clkraw = square(TIME, PERIOD, 0.5 * PERIOD)
    clk = gated(6, 40, high=0.45 * PERIOD)
    figures = sequence.measure(record(clkraw=clkraw, clk=clk), ["clk_first_high_pct", "clk_runts"])
    assert figures["clk_first_high_pct"] == pytest.approx(90, abs=0.3)
    assert figures["clk_runts"] == 0


def test_short_phases_of_clk_raw_itself_are_whole():
    # a clk_raw of 37 % duty, as while the buffer couplings settle, passed whole
    clkraw = square(TIME, PERIOD, 0.37 * PERIOD)
    clk = gated(6, 40, high=0.37 * PERIOD)
    figures = sequence.measure(record(clkraw=clkraw, clk=clk), ["clk_first_high_pct", "clk_runts"])
    assert figures["clk_first_high_pct"] == pytest.approx(100, abs=0.5)
    assert figures["clk_runts"] == 0


def test_short_first_pulse_is_a_runt():
    clkraw = square(TIME, PERIOD, 0.5 * PERIOD)
    clk = np.maximum(square(TIME, PERIOD, 3e-9, start=5.2 * PERIOD, stop=5.9 * PERIOD), gated(6, 40))
    figures = sequence.measure(record(clkraw=clkraw, clk=clk), ["clk_first_high_pct", "clk_runts"])
    assert figures["clk_first_high_pct"] == pytest.approx(100 * 3e-9 / (0.5 * PERIOD), abs=1)
    assert figures["clk_runts"] == 1


def test_pulse_that_never_reaches_the_rail_is_a_runt():
    clkraw = square(TIME, PERIOD, 0.5 * PERIOD)
    clk = gated(6, 40) + 0.4 * square(TIME, PERIOD, 0.5 * PERIOD, start=3 * PERIOD, stop=3.9 * PERIOD)
    assert sequence.measure(record(clkraw=clkraw, clk=clk), ["clk_runts"])["clk_runts"] == 1


# disable

def test_last_high_and_no_edge_after_en():
    clkraw = square(TIME, PERIOD, 0.5 * PERIOD)
    en = step(TIME, 20.25 * PERIOD, rising=False)
    clk = gated(2, 21, high=0.48 * PERIOD)
    pd = step(TIME, 21.5 * PERIOD)
    figures = sequence.measure(record(clkraw=clkraw, clk=clk, en=en, pd=pd),
                               ["clk_last_high_pct", "clk_edges_after_en", "pd_delay_ns", "clk_runts"])
    assert figures["clk_last_high_pct"] == pytest.approx(96, abs=0.5)
    assert figures["clk_edges_after_en"] == 0
    assert figures["pd_delay_ns"] == pytest.approx(1.25 * PERIOD * 1e9, abs=0.05)
    assert figures["clk_runts"] == 0


def test_two_edges_after_en_are_allowed():
    # en falls just ahead of the edge at 21 periods, which passes, and so does the one at 22
    clkraw = square(TIME, PERIOD, 0.5 * PERIOD)
    en = step(TIME, 20.95 * PERIOD, rising=False)
    figures = sequence.measure(record(clkraw=clkraw, clk=gated(2, 23), en=en), ["clk_edges_after_en"])
    assert figures["clk_edges_after_en"] == 0


def test_gate_that_stays_open_shows_edges_after_en():
    clkraw = square(TIME, PERIOD, 0.5 * PERIOD)
    en = step(TIME, 20.25 * PERIOD, rising=False)
    clk = gated(2, 25)
    figures = sequence.measure(record(clkraw=clkraw, clk=clk, en=en), ["clk_edges_after_en"])
    assert figures["clk_edges_after_en"] == 2


def test_frozen_clock_counts_its_last_high_from_the_record_start():
    clkraw = SUPPLY * (TIME < 30 * PERIOD)
    clk = SUPPLY * (TIME < 30 * PERIOD + 0.3e-9)
    figures = sequence.measure(record(clkraw=clkraw, clk=clk), ["clk_last_high_pct", "clk_runts"])
    assert figures["clk_last_high_pct"] == pytest.approx(100, abs=0.1)
    assert figures["clk_runts"] == 0


def test_pulse_outside_any_clk_raw_phase_is_a_runt():
    clkraw = square(TIME, PERIOD, 0.5 * PERIOD)
    clk = square(TIME, PERIOD, 2e-9, start=0.6 * PERIOD, stop=0.9 * PERIOD)
    assert sequence.measure(record(clkraw=clkraw, clk=clk), ["clk_runts"])["clk_runts"] == 1


@pytest.mark.parametrize("current", [0.25e-6, 2.5e-6])
def test_off_current_is_the_mean_over_the_tail(current):
    isupply = np.where(TIME < 20 * PERIOD, 80e-6, current)
    figures = sequence.measure(record(isupply=isupply), ["off_current_ua"], tail=10 * PERIOD)
    assert figures["off_current_ua"] == pytest.approx(current * 1e6, rel=1e-6)


# inputs that cannot be measured

def test_ready_that_never_rises_fails():
    clkraw = square(TIME, PERIOD, 0.5 * PERIOD)
    with pytest.raises(WaveformError, match="READY never rises"):
        sequence.measure(record(clkraw=clkraw, ready=np.zeros_like(TIME)), ["ready_edges"])


def test_pd_that_never_rises_fails():
    en = step(TIME, 10 * PERIOD, rising=False)
    with pytest.raises(WaveformError, match="PD does not rise"):
        sequence.measure(record(en=en, pd=np.zeros_like(TIME)), ["pd_delay_ns"])


def run(path, *options):
    return subprocess.run([sys.executable, "-m", "sopxo.sequence", str(path), *options], capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    path = tmp_path / "sequence.dat"
    clkraw = square(TIME, PERIOD, 0.5 * PERIOD, start=PERIOD)
    write_wrdata(path, {"time": TIME, "clkraw": clkraw, "ready": step(TIME, 4.05 * PERIOD + 1e-9),
                        "vddio": np.full_like(TIME, SUPPLY)})
    done = run(path, "--figure", "ready_edges")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "ready_edges = 4"


def test_command_fails_on_missing_column(tmp_path):
    path = tmp_path / "sequence.dat"
    write_wrdata(path, {"time": TIME, "clkraw": np.zeros_like(TIME), "vddio": np.full_like(TIME, SUPPLY)})
    done = run(path, "--figure", "ready_edges")
    assert done.returncode != 0 and "missing columns ready" in done.stderr and done.stdout == ""


def test_command_fails_on_garbled_record(tmp_path):
    path = tmp_path / "sequence.dat"
    path.write_text(" time clkraw ready vddio\n 0 0 0 1.8\n 1e-9 zero 0 1.8\n")
    done = run(path, "--figure", "ready_edges")
    assert done.returncode != 0 and "not a number" in done.stderr and done.stdout == ""


def test_start_leaves_out_the_first_cycles(tmp_path):
    path = tmp_path / "sequence.dat"
    clkraw = square(TIME, PERIOD, 0.5 * PERIOD)
    clk = np.maximum(square(TIME, PERIOD, 3e-9, start=0.2 * PERIOD, stop=0.9 * PERIOD), gated(6, 40))
    write_wrdata(path, {"time": TIME, "clkraw": clkraw, "clk": clk, "vddio": np.full_like(TIME, SUPPLY)})
    assert run(path, "--figure", "clk_runts").stdout.strip() == "clk_runts = 1"
    assert run(path, "--figure", "clk_runts", "--start", str(3 * PERIOD)).stdout.strip() == "clk_runts = 0"


def test_start_past_the_record_fails(tmp_path):
    path = tmp_path / "sequence.dat"
    write_wrdata(path, {"time": TIME, "clkraw": np.zeros_like(TIME), "clk": np.zeros_like(TIME),
                        "vddio": np.full_like(TIME, SUPPLY)})
    done = run(path, "--figure", "clk_runts", "--start", "1")
    assert done.returncode != 0 and "ends before" in done.stderr
