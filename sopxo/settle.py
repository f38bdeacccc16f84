import argparse
import os
import sys
from pathlib import Path

import numpy as np

from sopxo import runlog
from sopxo.waves import WaveformError, read_wrdata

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


def figure_time(columns, signals, ramp_end):
    """Latest settling time [s] among signals, each judged against its own _dc column."""
    times = []
    for signal in signals:
        try:
            times.append(settling_time(columns["time"], columns[signal], float(np.median(columns[signal + "_dc"])),
                                       ramp_end))
        except WaveformError as error:
            raise WaveformError(f"{signal}: {error}") from None
    return max(times)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopxo.settle",
                                     description="Settling times of the start-up bench.")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/startup.dat)")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp [s]")
    parser.add_argument("--figure", action="append", required=True, metavar="NAME=SIGNAL[,SIGNAL...]",
                        help="figure reported as the latest settling time of its signals, in us")
    parser.add_argument("--log", nargs="?", const="", metavar="LOG",
                        help="void the run if the ngspice log shows a transient operating point "
                             "(default log $SIGNOFF_DIR/run.log)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.log is not None:
            runlog.check(arguments.log or runlog.default_log())
        if arguments.file:
            path = Path(arguments.file)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "startup.dat"
        else:
            raise WaveformError("no file given and SIGNOFF_DIR is not set")
        figures = [parse_figure(text) for text in arguments.figure]
        signals = [signal for _, names in figures for signal in names]
        columns = read_wrdata(path, [*signals, *(signal + "_dc" for signal in signals)])
        results = [(name, 1e6 * figure_time(columns, names, arguments.ramp_end)) for name, names in figures]
    except (ValueError, OSError, runlog.RunLogError) as error:
        print(f"sopxo.settle: error: {error}", file=sys.stderr)
        return 2

    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
