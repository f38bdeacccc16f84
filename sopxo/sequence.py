import argparse
import sys

import numpy as np

from sopxo import runlog
from sopxo.clock import crossing_time
from sopxo.waves import WaveformError, read_wrdata, record_path

RUNT = 0.8
FIGURES = ("ready_edges", "clk_first_high_pct", "clk_last_high_pct", "clk_runts", "clk_edges_after_en",
           "pd_delay_ns", "off_current_ua")
COLUMNS = {"ready_edges": ("clkraw", "ready"), "clk_first_high_pct": ("clk", "clkraw"),
           "clk_last_high_pct": ("clk", "clkraw"), "clk_runts": ("clk", "clkraw"),
           "clk_edges_after_en": ("clk", "clkraw", "en"), "pd_delay_ns": ("en", "pd"), "off_current_ua": ("isupply",)}


def crossings(time, signal, level, rising):
    """Times where signal passes level upwards (rising) or downwards."""
    if rising:
        index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    else:
        index = np.flatnonzero((signal[:-1] > level) & (signal[1:] <= level))
    return np.array([crossing_time(time, signal, i, level) for i in index])


def high_pulses(time, signal, supply):
    """(start, stop) of each high pulse that falls inside the record, at half the supply; a pulse that is high
    when the record begins starts there."""
    ups, downs = crossings(time, signal, supply / 2, True), crossings(time, signal, supply / 2, False)
    starts = list(ups) if signal[0] < supply / 2 else [time[0], *ups]
    pulses = []
    for start in starts:
        later = downs[downs > start]
        if later.size:
            pulses.append((start, later[0]))
    return pulses


def shares(time, clk, clkraw, supply):
    """Each CLK high pulse's width over that of the CLK_RAW high phase around its middle, with the pulse.

    A pulse with no CLK_RAW phase around it has a share of 0.
    """
    phases = high_pulses(time, clkraw, supply)
    found = []
    for start, stop in high_pulses(time, clk, supply):
        middle = (start + stop) / 2
        around = [(rise, fall) for rise, fall in phases if rise <= middle <= fall]
        share = (stop - start) / (around[0][1] - around[0][0]) if around else 0.0
        found.append((start, stop, share))
    return found


def partial_excursions(signal, supply):
    """Excursions from below 10 % of the supply back below it that never reach 90 %."""
    low, high = 0.1 * supply, 0.9 * supply
    count, above, reached = 0, signal[0] > low, signal[0] > high
    for value in signal[1:]:
        if not above and value > low:
            above, reached = True, False
        if above:
            reached = reached or value > high
            if value < low:
                count += 0 if reached else 1
                above = False
    return count


def clock_period(time, clkraw, supply, fallback):
    """Mean period of clk_raw from its rising edges, or the fallback where it has fewer than two."""
    rising = crossings(time, clkraw, supply / 2, True)
    if rising.size >= 2:
        return (rising[-1] - rising[0]) / (rising.size - 1)
    if fallback is None:
        raise WaveformError("clk_raw has fewer than two rising edges and no --period was given")
    return fallback


def first_crossing(time, signal, level, rising, name):
    found = crossings(time, signal, level, rising)
    if found.size == 0:
        raise WaveformError(f"{name} never {'rises' if rising else 'falls'} through {level:g} V")
    return found[0]


def measure(columns, names, period=None, tail=None):
    """The requested figures, as a dict of name to value.

    A whole high phase of CLK is one of CLK_RAW passed through the gate, so first and last are given as a share
    of the CLK_RAW phase they come from, and a runt is a pulse under RUNT of it or one short of the rail.
    """
    time = columns["time"]
    supply = float(np.median(columns["vddio"]))
    if not supply > 0:
        raise WaveformError(f"vddio is {supply:g} V, a positive supply is needed")
    middle = supply / 2
    figures = {}
    for name in names:
        if name == "ready_edges":
            ready = first_crossing(time, columns["ready"], middle, True, "READY")
            edges = crossings(time, columns["clkraw"], middle, True)
            figures[name] = int(np.count_nonzero(edges < ready))
        elif name in ("clk_first_high_pct", "clk_last_high_pct"):
            pulses = shares(time, columns["clk"], columns["clkraw"], supply)
            if not pulses:
                raise WaveformError("CLK has no high pulse that falls inside the record")
            figures[name] = 100 * pulses[0 if name == "clk_first_high_pct" else -1][2]
        elif name == "clk_runts":
            pulses = shares(time, columns["clk"], columns["clkraw"], supply)
            short = sum(share < RUNT for _, _, share in pulses)
            figures[name] = int(short + partial_excursions(columns["clk"], supply))
        elif name == "clk_edges_after_en":
            # the gate's enable follows READY at the next rising edge, so an EN fall just ahead of an edge still
            # lets that edge and the next one through
            cycle = clock_period(time, columns["clkraw"], supply, period)
            fall = first_crossing(time, columns["en"], middle, False, "EN")
            edges = crossings(time, columns["clk"], middle, True)
            figures[name] = int(np.count_nonzero(edges > fall + 2 * cycle))
        elif name == "pd_delay_ns":
            fall = first_crossing(time, columns["en"], middle, False, "EN")
            rises = crossings(time, columns["pd"], middle, True)
            later = rises[rises > fall]
            if later.size == 0:
                raise WaveformError("PD does not rise after EN falls")
            figures[name] = 1e9 * (later[0] - fall)
        elif name == "off_current_ua":
            if tail is None or not 0 < tail < time[-1] - time[0]:
                raise WaveformError("off_current_ua needs a --tail inside the record")
            inside = time >= time[-1] - tail
            span = time[-1] - time[inside][0]
            figures[name] = 1e6 * np.trapezoid(columns["isupply"][inside], time[inside]) / span
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopxo.sequence",
                                     description="READY, CLK and PD figures of the enable, ready and disable benches.")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/sequence.dat)")
    parser.add_argument("--figure", action="append", required=True, choices=FIGURES)
    parser.add_argument("--period", type=float, help="clk_raw period [s] where the record holds fewer than two edges")
    parser.add_argument("--tail", type=float, help="last part of the record [s] for off_current_ua")
    parser.add_argument("--start", type=float, default=0.0,
                        help="judge the record from this time [s], after the first cycles of a started state")
    runlog.add_option(parser)
    arguments = parser.parse_args(argv)

    try:
        runlog.check_option(arguments.log)
        if arguments.period is not None and not arguments.period > 0:
            raise WaveformError(f"--period must be positive, got {arguments.period:g}")
        required = {"vddio", *(column for name in arguments.figure for column in COLUMNS[name])}
        columns = read_wrdata(record_path(arguments.file, "sequence.dat"), sorted(required))
        later = columns["time"] >= arguments.start
        if np.count_nonzero(later) < 2:
            raise WaveformError(f"the record ends before --start {arguments.start:g} s")
        figures = measure({name: values[later] for name, values in columns.items()}, arguments.figure,
                          arguments.period, arguments.tail)
    except (ValueError, OSError, runlog.RunLogError) as error:
        print(f"sopxo.sequence: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
