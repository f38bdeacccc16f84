"""Voids a bench run whose operating point fell back to a transient one."""
import argparse
import os
import sys
from pathlib import Path

FALLBACK = "Transient op started"


class RunLogError(RuntimeError):
    pass


def check(path):
    path = Path(path)
    if not path.is_file():
        raise RunLogError(f"{path}: no simulator log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise RunLogError(f"{path}: the simulator log is empty")
    check_text(text, path)


def check_text(text, where):
    if FALLBACK in text:
        raise RunLogError(f"{where}: the operating point fell back to a transient, so the run is void")


def default_log():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunLogError("no log given and SIGNOFF_DIR is not set")
    return Path(folder) / "run.log"


def add_option(parser):
    """The --log option that a post step uses to void a run."""
    parser.add_argument("--log", nargs="?", const="", metavar="LOG",
                        help="void the run if the ngspice log shows a transient operating point "
                             "(default log $SIGNOFF_DIR/run.log)")


def check_option(value):
    """Check the log named by --log, if the option was given."""
    if value is not None:
        check(value or default_log())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopxo.runlog", description=__doc__)
    parser.add_argument("log", nargs="?", help="ngspice output (default $SIGNOFF_DIR/run.log)")
    arguments = parser.parse_args(argv)
    try:
        check(arguments.log or default_log())
    except RunLogError as error:
        print(f"sopxo.runlog: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
