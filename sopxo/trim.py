"""Frequency offset of the bench crystal against its load, and the trim bench's figures."""
import argparse
import math
import sys

import numpy as np

from sopxo import runlog
from sopxo.clock import format_figure
from sopxo.waves import WaveformError, read_wrdata, record_path

F0 = 39e6
MOTIONAL_C = 3e-15
SHUNT_C = 1.5e-12
RATED_LOAD = 4e-12
CODES = 64


def load_capacitance(reactance, frequency=F0):
    """Series-form load that a reactance across the motional branch stands for, C = -1 / (w x)."""
    reactance = np.asarray(reactance, dtype=float)
    if np.any(reactance >= 0):
        raise WaveformError("the load reactance must be capacitive (negative)")
    return -1 / (2 * math.pi * frequency * reactance)


def offset_ppm(load, motional=MOTIONAL_C, rated=SHUNT_C + RATED_LOAD):
    """Offset from the crystal's frequency at its rated load, f = fs sqrt(1 + Cm / C_L)."""
    load = np.asarray(load, dtype=float)
    return 1e6 * (np.sqrt((1 + motional / load) / (1 + motional / rated)) - 1)


def trim_figures(codes, rn, reactance):
    """Range, least and largest step, and R_N at the code ends, from one row per code in order."""
    codes = np.asarray(codes, dtype=float)
    if codes.size != CODES or np.any(codes != np.arange(CODES)):
        raise WaveformError(f"the record must hold codes 0 to {CODES - 1} in order, one row each")
    offset = offset_ppm(load_capacitance(reactance))

    # frequency falls as the code adds capacitance, so each step is the fall from one code to the next
    steps = offset[:-1] - offset[1:]
    return {
        "trim_range_ppm": offset[0] - offset[-1],
        "trim_step_min_ppm": steps.min(),
        "trim_step_max_ppm": steps.max(),
        "trim_step_max_code": int(np.argmax(steps)),
        "freq_low_ppm": offset[0],
        "freq_middle_ppm": offset[CODES // 2],
        "freq_top_ppm": offset[-1],
        "load_low_pf": 1e12 * load_capacitance(reactance[0]),
        "load_top_pf": 1e12 * load_capacitance(reactance[-1]),
        "rn_low_ohm": float(rn[0]),
        "rn_top_ohm": float(rn[-1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopxo.trim",
                                     description="Trim range and steps from the trim bench's record.")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/trim.dat)")
    runlog.add_option(parser)
    arguments = parser.parse_args(argv)

    try:
        runlog.check_option(arguments.log)
        path = record_path(arguments.file, "trim.dat")
        columns = read_wrdata(path, ("rn", "x"), scale="code")
        figures = trim_figures(columns["code"], columns["rn"], columns["x"])
    except (ValueError, OSError, runlog.RunLogError) as error:
        print(f"sopxo.trim: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
