import argparse
import sys

import numpy as np

from sopxo import runlog
from sopxo.waves import WaveformError, read_wrdata, record_path

BAND = 0.1


def parse_figure(text):
    """Split 'name=signal,signal' into the figure name and its signals."""
    name, equals, signals = text.partition("=")
    signals = [signal.strip() for signal in signals.split(",") if signal.strip()]
    if not equals or not name.strip() or not signals:
        raise WaveformError(f"figure '{text}' is not of the form name=signal[,signal...]")
    return name.strip(), signals


def settling_time(time, signal, dc, ramp_end):
    """Time after ramp_end [s] from which signal stays within BAND * |dc| of dc to the end of the record."""
    if dc == 0:
        raise WaveformError("the DC bias is 0 V, so the settling band is empty")
    if not time[0] <= ramp_end <= time[-1]:
        raise WaveformError(f"ramp end {ramp_end:g} s is outside the record ({time[0]:g} s to {time[-1]:g} s)")
    width = BAND * abs(dc)
    error = signal - dc
    if abs(error[-1]) > width:
        raise WaveformError(f"not settled, {abs(error[-1]) / abs(dc):.1%} away from the DC bias at the end of the record")

    outside = np.flatnonzero(np.abs(error) > width)
    if outside.size == 0:
        return 0.0

    # entry into the band, interpolated on the edge that the signal crosses
    index = outside[-1]
    edge = np.sign(error[index]) * width
    fraction = (edge - error[index]) / (error[index + 1] - error[index])
    settled = time[index] + fraction * (time[index + 1] - time[index])
    return max(settled - ramp_end, 0.0)


def cycle_mean(time, signal, period):
    """Mean of signal over the period [s] that ends at each sample, from the first full period on.

    An oscillating node's bias is its mean over a cycle; returns (time, mean).
    """
    if not period > 0:
        raise WaveformError(f"averaging period {period:g} s is not positive")
    if time[-1] - time[0] < 2 * period:
        raise WaveformError(f"the record ({time[-1] - time[0]:g} s) is shorter than two periods of {period:g} s")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    later = time >= time[0] + period
    earlier_area = np.interp(time[later] - period, time, area)
    return time[later], (area[later] - earlier_area) / period


def final_mean(time, signal, tail):
    """Mean of signal over the last tail [s] of the record."""
    if not 0 < tail < time[-1] - time[0]:
        raise WaveformError(f"tail {tail:g} s is not inside the record ({time[-1] - time[0]:g} s)")
    start = time[-1] - tail
    inside = time > start
    points = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / tail)


def figure_time(columns, signals, ramp_end, period=None, tail=None):
    """Latest settling time [s] among signals.

    Without a period, each signal is judged against its own _dc column (the operating point). With a
    period and a tail, as on an oscillating circuit, each signal's mean over one period is judged
    against its mean over the last tail of the record, and must stay in the band for at least the tail.
    """
    times = []
    for signal in signals:
        try:
            if period is None:
                dc = float(np.median(columns[signal + "_dc"]))
                times.append(settling_time(columns["time"], columns[signal], dc, ramp_end))
            else:
                dc = final_mean(columns["time"], columns[signal], tail)
                mean_time, mean = cycle_mean(columns["time"], columns[signal], period)
                settled = settling_time(mean_time, mean, dc, ramp_end)
                # a mean that wanders in and out of the band has no bias to settle to
                if ramp_end + settled > columns["time"][-1] - tail:
                    raise WaveformError(f"not settled, in the band only for the last "
                                        f"{1e6 * (columns['time'][-1] - ramp_end - settled):.3g} us, less than the tail")
                times.append(settled)
        except WaveformError as error:
            raise WaveformError(f"{signal}: {error}") from None
    return max(times)


def edges_in_tail(time, signal, supply, window):
    """Number of full-swing transitions of signal (10 % to 90 % of supply) in the last window [s]."""
    from sopxo.clock import clock_edges

    if not 0 < window < time[-1] - time[0]:
        raise WaveformError(f"edge window {window:g} s is not inside the record ({time[-1] - time[0]:g} s)")
    if not supply > 0:
        raise WaveformError(f"supply is {supply:g} V, a positive supply is needed")
    inside = time >= time[-1] - window
    rising, falling = clock_edges(time[inside], signal[inside], supply)
    return rising.size + falling.size


def time_high(time, signal, supply):
    """Time [s] that signal spends above half of supply."""
    if not supply > 0:
        raise WaveformError(f"supply is {supply:g} V, a positive supply is needed")
    above = (signal > supply / 2).astype(float)
    return float(np.sum(np.diff(time) * (above[1:] + above[:-1]) / 2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopxo.settle",
                                     description="Settling times of the start-up bench.")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/startup.dat)")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp [s]")
    parser.add_argument("--figure", action="append", required=True, metavar="NAME=SIGNAL[,SIGNAL...]",
                        help="figure reported as the latest settling time of its signals, in us")
    parser.add_argument("--period", type=float, help="average each signal over this period [s], with --tail")
    parser.add_argument("--tail", type=float, help="judge against the mean over this last part of the record [s]")
    parser.add_argument("--edges", action="append", default=[], metavar="NAME=SIGNAL,SUPPLY",
                        help="figure reported as the number of full-swing edges of SIGNAL in the edge window")
    parser.add_argument("--high", action="append", default=[], metavar="NAME=SIGNAL,SUPPLY",
                        help="figure reported as the time in us that SIGNAL spends above half of SUPPLY")
    parser.add_argument("--edge-window", type=float, default=10e-6, help="last part of the record for --edges [s]")
    runlog.add_option(parser)
    arguments = parser.parse_args(argv)

    try:
        if (arguments.period is None) != (arguments.tail is None):
            raise WaveformError("--period and --tail go together")
        runlog.check_option(arguments.log)
        path = record_path(arguments.file, "startup.dat")
        figures = [parse_figure(text) for text in arguments.figure]
        signals = [signal for _, names in figures for signal in names]
        references = [] if arguments.period is not None else [signal + "_dc" for signal in signals]
        levels = {}
        for option, texts in (("--edges", arguments.edges), ("--high", arguments.high)):
            for text in texts:
                name, pair = parse_figure(text)
                if len(pair) != 2:
                    raise WaveformError(f"{option} '{text}' is not of the form name=signal,supply")
                levels[name] = (option, *pair)
        columns = read_wrdata(path, [*signals, *references, *(column for _, *pair in levels.values() for column in pair)])
    except (ValueError, OSError, runlog.RunLogError) as error:
        print(f"sopxo.settle: error: {error}", file=sys.stderr)
        return 2

    # a figure that cannot be measured is left unprinted, so that its row fails as not measured
    printed = 0
    for name, names in figures:
        try:
            value = figure_time(columns, names, arguments.ramp_end, arguments.period, arguments.tail)
        except WaveformError as error:
            print(f"sopxo.settle: error: no {name}: {error}", file=sys.stderr)
            continue
        print(f"{name} = {1e6 * value:.6g}")
        printed += 1

    for name, (option, signal, supply) in levels.items():
        level = float(np.median(columns[supply]))
        try:
            if option == "--edges":
                value = edges_in_tail(columns["time"], columns[signal], level, arguments.edge_window)
            else:
                value = time_high(columns["time"], columns[signal], level)
        except WaveformError as error:
            print(f"sopxo.settle: error: no {name}: {error}", file=sys.stderr)
            return 2
        print(f"{name} = {value}" if option == "--edges" else f"{name} = {1e6 * value:.6g}")
    return 0 if printed else 2


if __name__ == "__main__":
    sys.exit(main())
