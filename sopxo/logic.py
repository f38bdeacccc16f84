"""Runs the ctrl's Icarus testbench and prints its failed checks, unknown outputs and checks made."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "sopxo_ctrl.sv"
CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
         / "libs.ref" / "sky130_fd_sc_hd" / "verilog")
TOP = "sopxo_ctrl_tb"
NAMES = ("logic_failures", "logic_unknown", "logic_checks")
LINE = re.compile(r"^(\w+) = (\d+)$")


class LogicError(RuntimeError):
    pass


def figures(text):
    """The three figures, each on a line of its own exactly once."""
    found = {}
    for line in text.splitlines():
        first = re.match(r"\s*(\w+)", line)
        if not first or first.group(1) not in NAMES:
            continue
        match = LINE.match(line.strip())
        if not match:
            raise LogicError(f"garbled {first.group(1)} line")
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise LogicError(f"the bench printed no {', '.join(missing)}")
    return found


def sources():
    files = sorted(BENCH.glob("*.sv")) + [RTL, CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
    absent = [str(path) for path in files if not path.is_file()]
    if absent:
        raise LogicError(f"missing {', '.join(absent)}")
    return [str(path) for path in files]


def simulate(folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # the kit's functional models without power pins
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", TOP,
                               "-o", str(folder / "logic.vvp")] + sources(),
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed (exit {compiled.returncode}), see {folder / 'compile.log'}")

    run = subprocess.run(["vvp", "-n", "logic.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "logic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed (exit {run.returncode}), see {folder / 'logic.log'}")
    return figures(run.stdout)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise LogicError("no folder given and SIGNOFF_DIR is not set")
        found = simulate(folder)
    except LogicError as error:
        print(f"sopxo.logic: error: {error}", file=sys.stderr)
        return 2
    for name in NAMES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
