import argparse
import sys

import numpy as np

from sopxo import runlog
from sopxo.waves import WaveformError, read_wrdata, record_path

COLUMNS = ("clk", "imot", "pwr", "vddio", "pdrive")


def crossing_time(time, signal, index, level):
    """Time where signal passes level between samples index and index + 1."""
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_crossings(time, signal, level=0.0):
    index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    return crossing_time(time, signal, index, level)


def crystal_window(time, imot, settle, cycles):
    """Boundaries of the measurement window, cycles + 1 rising zero crossings of imot."""
    crossings = rising_crossings(time, imot)
    needed = settle + cycles + 1
    if crossings.size < needed:
        raise WaveformError(f"the record holds {max(crossings.size - 1, 0)} complete crystal cycles, "
                            f"{settle} skipped + {cycles} measured are needed")
    return crossings[settle:needed]


def clock_edges(time, clk, vddio):
    """Rising and falling 50 % times of CLK transitions that swing from 10 % to 90 % of vddio."""
    low, middle, high = 0.1 * vddio, 0.5 * vddio, 0.9 * vddio
    level = np.where(clk < low, -1, np.where(clk > high, 1, 0))
    outside = np.flatnonzero(level)
    turns = np.flatnonzero(np.diff(level[outside]))

    rising, falling = [], []
    for start, stop in zip(outside[turns], outside[turns + 1]):
        # a glitch can cross 50 % more than once, so take the last crossing before the swing completes
        segment = clk[start:stop]
        if level[stop] > 0:
            index = start + np.flatnonzero(segment < middle)[-1]
            rising.append(crossing_time(time, clk, index, middle))
        else:
            index = start + np.flatnonzero(segment > middle)[-1]
            falling.append(crossing_time(time, clk, index, middle))
    return np.array(rising), np.array(falling)


def count_clock_cycles(boundaries, rising):
    """Number of crystal cycles in the window that hold exactly one CLK rising edge."""
    cycles = boundaries.size - 1
    period = (boundaries[-1] - boundaries[0]) / cycles
    inside = rising[(rising >= boundaries[0]) & (rising < boundaries[-1])]
    if inside.size == 0:
        return 0

    # mean edge phase
    # the mean is taken on the unit circle because edges close to a crystal crossing wrap around
    cycle = np.searchsorted(boundaries, inside, side="right") - 1
    phase = (inside - boundaries[cycle]) / np.diff(boundaries)[cycle]
    edge_phase = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)

    # move the boundaries half a period away from the edges
    # the move is always backwards so the window never needs data past its last crossing
    fraction = (edge_phase + 0.5) % 1.0
    shifted = boundaries - ((1.0 - fraction) % 1.0) * period

    cycle = np.searchsorted(shifted, rising, side="right") - 1
    cycle = cycle[(cycle >= 0) & (cycle < cycles)]
    edges_per_cycle = np.bincount(cycle, minlength=cycles)
    return int(np.count_nonzero(edges_per_cycle == 1))


def duty_cycles(rising, falling, start, stop):
    """Duty cycle of every complete CLK period that begins inside [start, stop)."""
    duties = []
    for edge, next_edge in zip(rising[:-1], rising[1:]):
        if not start <= edge < stop:
            continue
        fall = falling[(falling > edge) & (falling < next_edge)]
        if fall.size:
            duties.append((fall[0] - edge) / (next_edge - edge))
    return np.array(duties)


def window_average(time, values, start, stop):
    """Trapezoidal time average of values over [start, stop]."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, values), points) / (stop - start)


def cycle_amplitudes(time, imot, boundaries):
    """Half the peak-to-peak imot inside each crystal cycle of the window."""
    index = np.searchsorted(time, boundaries)
    amplitudes = np.array([np.ptp(imot[first:last]) / 2 for first, last in zip(index[:-1], index[1:])])
    if np.any(amplitudes <= 0):
        raise WaveformError("imot has a crystal cycle with zero amplitude")
    return amplitudes


def growth_resistance(time, imot, boundaries, lm):
    """Net negative resistance from the imot envelope, 2 Lm d(ln A)/dt."""
    amplitudes = cycle_amplitudes(time, imot, boundaries)
    middle = (boundaries[:-1] + boundaries[1:]) / 2
    slope = np.polyfit(middle - middle.mean(), np.log(amplitudes), 1)[0]
    return 2 * lm * slope


def frequency_offset(boundaries, nominal, lag=0.0):
    """Offset of the mean crystal frequency over the window from nominal, in ppm, with a fractional lag taken out."""
    frequency = (boundaries.size - 1) / (boundaries[-1] - boundaries[0]) / (1 - lag)
    return 1e6 * (frequency / nominal - 1)


def trapezoidal_lag(time, start, stop, frequency):
    """Fraction by which the trapezoidal rule slows a resonator over [start, stop].

    A step h turns the phase by 2 atan(w h / 2), short of w h by (w h)^3 / 12, so over the window the
    frequency reads low by (w^2 / 12) sum(h^3) / sum(h), from the record's own steps.
    """
    edges = time[(time >= start) & (time <= stop)]
    if edges.size < 2:
        raise WaveformError("the window holds fewer than two time points")
    steps = np.diff(edges)
    omega = 2 * np.pi * frequency
    return omega ** 2 / 12 * np.sum(steps ** 3) / np.sum(steps)


def measure_clock(columns, settle=20, cycles=200, lm=None, nominal=None, trapezoidal=False):
    """All figures of the oscillator bench, as an ordered dict of name to value.

    With trapezoidal, the record is taken as one of ngspice's trapezoidal rule, and freq_ppm has its lag removed.
    """
    if settle < 1:
        raise WaveformError("at least one crystal cycle must be skipped, because the cycle boundaries "
                            "for counting can move up to one period before the window")
    if cycles < 1:
        raise WaveformError("the window must hold at least one crystal cycle")
    time, clk, imot, pwr, pdrive = (columns[name] for name in ("time", "clk", "imot", "pwr", "pdrive"))
    vddio = float(np.median(columns["vddio"]))
    if vddio <= 0:
        raise WaveformError(f"vddio is {vddio:g} V, a positive supply is needed")

    boundaries = crystal_window(time, imot, settle, cycles)
    start, stop = boundaries[0], boundaries[-1]
    rising, falling = clock_edges(time, clk, vddio)
    duties = duty_cycles(rising, falling, start, stop)
    if duties.size == 0:
        raise WaveformError("no complete CLK period starts inside the window")

    figures = {
        "clk_cycles": count_clock_cycles(boundaries, rising),
        "duty_min_pct": 100 * duties.min(),
        "duty_max_pct": 100 * duties.max(),
        "power_uw": 1e6 * window_average(time, pwr, start, stop),
        "drive_uw": 1e6 * window_average(time, pdrive, start, stop),
    }
    if nominal is not None:
        lag = 0.0
        if trapezoidal:
            lag = trapezoidal_lag(time, start, stop, (boundaries.size - 1) / (stop - start))
            figures["trap_ppm"] = 1e6 * lag
        figures["freq_ppm"] = frequency_offset(boundaries, nominal, lag)
    if lm is not None:
        figures["growth_ohm"] = growth_resistance(time, imot, boundaries, lm)
    return figures


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopxo.clock",
                                     description="CLK count, duty cycle, power, drive level, frequency and growth of the oscillator bench.")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/osc.dat)")
    parser.add_argument("--settle", type=int, default=20, help="crystal cycles skipped before the window")
    parser.add_argument("--cycles", type=int, default=200, help="crystal cycles in the window")
    parser.add_argument("--lm", type=float, help="motional inductance [H], reports growth_ohm")
    parser.add_argument("--nominal", type=float,
                        help="crystal frequency at its rated load [Hz], reports freq_ppm")
    parser.add_argument("--trapezoidal", action="store_true",
                        help="remove the trapezoidal rule's lag from freq_ppm, from the record's steps")
    runlog.add_option(parser)
    arguments = parser.parse_args(argv)

    try:
        runlog.check_option(arguments.log)
        path = record_path(arguments.file, "osc.dat")
        if arguments.lm is not None and not arguments.lm > 0:
            raise WaveformError(f"--lm must be positive, got {arguments.lm:g}")
        if arguments.nominal is not None and not arguments.nominal > 0:
            raise WaveformError(f"--nominal must be positive, got {arguments.nominal:g}")
        if arguments.trapezoidal and arguments.nominal is None:
            raise WaveformError("--trapezoidal corrects freq_ppm, so it needs --nominal")
        figures = measure_clock(read_wrdata(path, COLUMNS), arguments.settle, arguments.cycles, arguments.lm,
                                arguments.nominal, arguments.trapezoidal)
    except (ValueError, OSError, runlog.RunLogError) as error:
        print(f"sopxo.clock: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
