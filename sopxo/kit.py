"""SKY130 corner headers and ngspice runs for the make targets that sweep outside sign-off."""
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
COMBINED = PDK / "libs.tech" / "combined"
STDCELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def corners(limits=ROOT / "signoff" / "sopxo.limits.toml"):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner, vdd=None, vddio=None, stdcells=False, seed=None):
    """Corner header; a seed switches the kit's mismatch models on with that ngspice seed."""
    process = corner["process"]
    res = {"typical": "nom", None: "nom"}.get(corner.get("res"), corner.get("res"))
    cap = {"typical": "nom", None: "nom"}.get(corner.get("cap"), corner.get("cap"))
    rescap = f"res_{corner.get('res', 'typical')}__cap_{corner.get('cap', 'typical')}"
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
             f".include {COMBINED}/continuous/parameters_res_{res}.spice",
             f".include {COMBINED}/continuous/parameters_cap_{cap}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rescap}.spice",
              f".include {COMBINED}/rescap/{rescap}__lin.spice",
              f".option seed={1 if seed is None else seed}",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd'] if vdd is None else vdd}",
              f".param vddio={corner.get('params', {}).get('vddio', 1.8) if vddio is None else vddio}"]
    if stdcells:
        lines.append(f".include {STDCELLS}")
    return "\n".join(lines) + "\n"


CELLS = ("sopxo_amp", "sopxo_bias", "sopxo_caps", "sopxo_bank", "sopxo_buffer", "sopxo_shifter", "sopxo_guard")


def bench_body(name):
    """A bench deck with the project's subcircuits written in, without its title line and .end."""
    deck = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    if ".include spice/sopxo.spice" not in deck:
        raise SimulationError(f"benches/{name}.sp does not include spice/sopxo.spice")
    spice = ROOT / "spice"
    cells = "".join((spice / f"{cell}.spice").read_text() for cell in CELLS)
    deck = deck.replace(".include spice/sopxo.spice", cells + (spice / "sopxo.spice").read_text())

    # other project files are written in too, because the deck runs in a scratch folder
    while included := re.findall(r"^\.include ((?:benches|build)/\S+)$", deck, re.M):
        for name in included:
            deck = deck.replace(f".include {name}", (ROOT / name).read_text())
    return deck.replace(".end\n", "").rstrip() + "\n"


def run(deck, workdir):
    """Run one ngspice deck in batch mode in a fresh folder; return its output and the folder."""
    os.makedirs(workdir, exist_ok=True)
    folder = tempfile.mkdtemp(dir=workdir)
    Path(folder, "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*(Error|error)\b|simulation interrupted", output, re.M):
        raise SimulationError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return output, Path(folder)


def figures(output):
    return {name: float(value) for name, value in FIGURE.findall(output)}


def figure(output, name):
    """The one value printed as 'name = number'; raises unless it is there exactly once and finite."""
    values = [float(value) for found, value in FIGURE.findall(output) if found == name]
    if len(values) != 1:
        raise SimulationError(f"expected one '{name} = number' line, found {len(values)}")
    if values[0] != values[0] or abs(values[0]) == float("inf"):
        raise SimulationError(f"{name} is not a finite number")
    return values[0]
