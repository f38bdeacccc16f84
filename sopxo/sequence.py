import argparse
import sys

import numpy as np

from sopxo import runlog
from sopxo.clock import crossing_time
from sopxo.waves import WaveformError, read_wrdata, record_path

RUNT = 0.4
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


def high_widths(time, signal, supply):
    """Widths of the high pulses that both rise and fall inside the record, at half the supply."""
    ups, downs = crossings(time, signal, supply / 2, True), crossings(time, signal, supply / 2, False)
    widths = []
    for start in ups:
        later = downs[downs > start]
        if later.size:
            widths.append(later[0] - start)
    return np.array(widths)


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


def last_high(time, signal, supply):
    """Width of the last high pulse that falls inside the record; one high from the start counts from there."""
    downs = crossings(time, signal, supply / 2, False)
    if downs.size == 0:
        raise WaveformError("CLK never falls")
    ups = crossings(time, signal, supply / 2, True)
    earlier = ups[ups < downs[-1]]
    return downs[-1] - (earlier[-1] if earlier.size else time[0])


def measure(columns, names, period=None, tail=None):
    """The requested figures, as a dict of name to value."""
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
        elif name == "clk_first_high_pct":
            widths = high_widths(time, columns["clk"], supply)
            if widths.size == 0:
                raise WaveformError("CLK has no high pulse that rises and falls inside the record")
            figures[name] = 100 * widths[0] / clock_period(time, columns["clkraw"], supply, period)
        elif name == "clk_last_high_pct":
            figures[name] = 100 * last_high(time, columns["clk"], supply) / clock_period(time, columns["clkraw"], supply, period)
        elif name == "clk_runts":
            cycle = clock_period(time, columns["clkraw"], supply, period)
            short = np.count_nonzero(high_widths(time, columns["clk"], supply) < RUNT * cycle)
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
