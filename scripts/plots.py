import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sopxo import kit, model  # noqa: E402
from sopxo.clock import clock_edges  # noqa: E402
from sopxo.waves import WaveformError, read_wrdata  # noqa: E402

CONFIG = "signoff/sopxo.toml"
LIMITS = kit.ROOT / "signoff" / "sopxo.limits.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SUPPLIES = [0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8]
CORE_RANGE = (0.6, 0.8)
RS = 60
PRELOAD = 1
PERIOD = 1 / 39e6
CLK_CYCLES = 4
RAMP_END = 10e-6
NODES = ["xi", "ng", "ba", "bb"]
SETTLE_FIGURES = ["amp_settle_us", "buffer_settle_us", "raw_edges_rest"]
DRAWN = ["sopxo_amp", "sopxo_bias", "sopxo_buffer", "sopxo_shifter", "sopxo_bank", "sopxo_guard"]
SIZE = (6, 3.5)
DPI = 100
DOC = kit.ROOT / "doc"
WORKDIR = Path("build") / "plots"
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class PlotError(RuntimeError):
    pass


def limit(row, bound):
    with open(LIMITS, "rb") as handle:
        rows = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    if row not in rows or bound not in rows[row]:
        raise PlotError(f"{LIMITS.name} has no {bound} for row {row}")
    return rows[row][bound]


def condition(pairs):
    return tuple(sorted((name, float(value)) for name, value in pairs))


def simulate(bench, corner, at=None, cores=1):
    """Figures printed by one bench at one corner, by condition, with the folder of its runs."""
    out = WORKDIR / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", str(cores),
               "--out", str(out)]
    for name, values in (at or {}).items():
        command += ["--at", f"{name}=" + ",".join(f"{step:g}" for step in values)]
    text = " ".join(command)
    print(f"== {text}", flush=True)
    done = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)

    # exit 1 also means that a row missed its limit, which the lowest supplies do by design, so
    # every figure is checked below instead
    if done.returncode not in (0, 1):
        raise PlotError(f"{text} exited {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")

    runs = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            where = condition(re.findall(r"(\w+)=(\S+)", match.group(3)))
            runs[where] = (match.group(4), dict(re.findall(r"(\w+)=([^\s,]+)", match.group(4))))
    if not runs:
        raise PlotError(f"{text} printed no run:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    result = {"command": text, "runs": runs, "folder": kit.ROOT / out / "spec" / bench}

    # signoff shortens a long line to its first figures, so a lone run's figures are read back from its log
    for where, (printed, figures) in runs.items():
        if re.search(r" and \d+ more$", printed):
            logs = sorted(result["folder"].glob("*/command.log")) + sorted(result["folder"].glob("*/post.log"))
            if len(runs) != 1 or len(logs) != 1:
                raise PlotError(f"{text} shortened its line and its log cannot be told apart")
            figures.update({name: repr(value) for name, value in kit.figures(logs[0].read_text()).items()})
    result["netlist"] = netlist(result)
    return result


def reading(result, where, name):
    key = condition(where.items())
    if key not in result["runs"]:
        shown = " ".join(f"{name}={number:g}" for name, number in key)
        raise PlotError(f"{result['command']} printed no run at {shown or 'the corner'}")
    printed, figures = result["runs"][key]
    if name not in figures or not NUMBER.fullmatch(figures[name]):
        raise PlotError(f"{result['command']}: no number for {name}, the run printed: {printed}")
    return float(figures[name])


def netlist(result):
    """Netlists of the runs in the folder, as one phrase; the drawn blocks must be extracted."""
    phrases = set()
    decks = sorted(result["folder"].glob("*/cells.spice"))
    if not decks:
        raise PlotError(f"{result['folder']}: no cells.spice")
    for deck in decks:
        cells = re.findall(r"^\* (\w+)(, extracted by Magic)?$", deck.read_text(), re.M)
        extracted = [name for name, mark in cells if mark]
        schematic = [name for name, mark in cells if not mark]
        missing = [name for name in DRAWN if name not in extracted]
        if missing:
            raise PlotError(f"{deck}: {', '.join(missing)} not from the extracted layout")
        phrases.add(f"extracted layout of {words(extracted)}, schematic of {words(schematic)}")
    if len(phrases) != 1:
        raise PlotError(f"{result['folder']}: the runs used different netlists")
    return phrases.pop()


def shared_netlist(results):
    phrases = {result["netlist"] for result in results}
    if len(phrases) != 1:
        raise PlotError(f"the corners ran on different netlists: {'; '.join(sorted(phrases))}")
    return phrases.pop()


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def data_file(result, name, columns, scale="time"):
    files = sorted(result["folder"].glob(f"*/{name}"))
    if len(files) != 1:
        raise PlotError(f"{result['folder']}: {len(files)} files {name}, exactly one is needed")
    return read_wrdata(files[0], columns, scale=scale)


def supplies(corner):
    entry = kit.corners()[corner]
    return entry["vdd"], entry["params"]["vddio"]


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}, {path.stat().st_size / 1000:.0f} kB", flush=True)


# R_N against core supply

def rn_plot():
    results, values = {}, {}
    for corner in CORNERS:
        vddio = supplies(corner)[1]
        results[corner] = simulate("rn", corner, {"vdd": SUPPLIES, "vddio": [vddio]}, cores=3)
        for vdd in SUPPLIES:
            values[(corner, vdd)] = reading(results[corner], {"vdd": vdd, "vddio": vddio}, "rn_ohm")
            print(f"rn {corner} vdd={vdd:g} vddio={vddio:g}: rn_ohm={values[(corner, vdd)]:.5g}", flush=True)

    minimum = limit("rn_0v6", "min")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(*CORE_RANGE, color="0.93", label="core supply range")
    for corner in CORNERS:
        axes.plot(SUPPLIES, [values[(corner, vdd)] for vdd in SUPPLIES], "o-", ms=3, color=COLOURS[corner],
                  label=f"{corner}, VDDIO {supplies(corner)[1]:g} V")
    axes.axhline(minimum, color="k", ls="--", lw=0.9, label=f"minimum, {minimum:g} ohm")
    axes.axhline(0, color="0.5", lw=0.6)
    axes.set(xlabel="VDD (V)", ylabel="R_N at 39 MHz (ohm)", title="Negative resistance against core supply")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "plot_rn_vdd.png")
    return results, values


# CLK waveform and duty cycle

def clk_run(corner):
    vdd, vddio = supplies(corner)

    # every condition is pinned, because the osc bench's rows would otherwise add their own sweeps
    # of supply, crystal and preload, some 28 runs at tt instead of one
    at = {"vdd": [vdd], "vddio": [vddio], "rs": [RS], "preload": [PRELOAD], "code": [32]}
    result = simulate("osc", corner, at)
    where = {name: values[0] for name, values in at.items()}
    duty = [reading(result, where, name) for name in ("duty_min_pct", "duty_max_pct")]
    return result, duty, data_file(result, "osc.dat", ["clk", "vddio"])


def clk_plot():
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = dict(zip(CORNERS, pool.map(clk_run, CORNERS)))

    figure, strips = plt.subplots(len(CORNERS), 1, figsize=SIZE, sharex=True)
    for axes, corner in zip(strips, CORNERS):
        _, duty, columns = runs[corner]
        time, clk = columns["time"], columns["clk"]
        vddio = float(np.median(columns["vddio"]))
        print(f"osc {corner}: duty_min_pct={duty[0]:.5g} duty_max_pct={duty[1]:.5g}", flush=True)

        # last cycles of the record, from a rising edge
        rising, _ = clock_edges(time, clk, vddio)
        rising = rising[rising <= time[-1] - CLK_CYCLES * PERIOD]
        if rising.size == 0:
            raise PlotError(f"osc {corner}: no CLK rising edge {CLK_CYCLES} cycles before the end of the record")
        start = rising[-1] - 0.25 * PERIOD
        window = (time >= start) & (time <= rising[-1] + CLK_CYCLES * PERIOD)
        axes.plot(1e9 * (time[window] - start), clk[window], color=COLOURS[corner], lw=1)
        axes.set_ylim(-0.3, 2.3)
        axes.set_yticks([0, vddio])
        axes.text(1.01, 0.5, f"{corner}\nduty {duty[0]:.1f} to {duty[1]:.1f} %", transform=axes.transAxes,
                  fontsize=7, va="center")
        axes.grid(alpha=0.3)
    strips[1].set_ylabel("CLK (V)")
    strips[-1].set_xlabel("time (ns)")
    strips[0].set_title(f"CLK at {supplies('tt')[0]:g} V core, R_S {RS} ohm, end of the run", fontsize=10)
    figure.tight_layout()
    figure.subplots_adjust(right=0.8)
    save(figure, "plot_clk.png")
    return runs


# start-up of the bias nodes

# drawn from the records of a sign-off run, so that the plot shows the run that the datasheet's rows cite
def startup_record(folder, corner):
    run = folder / "spec" / "startup" / corner
    for name in ("startup.dat", "post.log"):
        if not (run / name).is_file():
            raise PlotError(f"{run}: no {name}")
    figures = kit.figures((run / "post.log").read_text())
    missing = [name for name in SETTLE_FIGURES if name not in figures]
    if missing:
        raise PlotError(f"{run / 'post.log'}: no {', '.join(missing)}")
    return {name: figures[name] for name in SETTLE_FIGURES}, read_wrdata(run / "startup.dat", NODES)


def startup_plot(folder):
    runs = {corner: startup_record(folder, corner) for corner in CORNERS}
    print(f"startup netlist: {netlist({'folder': folder / 'spec' / 'startup'})}", flush=True)

    figure, grid = plt.subplots(2, 2, figsize=SIZE, sharex=True)
    for axes, node in zip(grid.flat, NODES):
        for corner in CORNERS:
            columns = runs[corner][1]
            axes.plot(1e6 * columns["time"], columns[node], color=COLOURS[corner], lw=0.8, label=corner)
        axes.axvline(1e6 * RAMP_END, color="0.5", ls="--", lw=0.7)
        axes.set_ylabel(f"{node.upper()} (V)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    for corner in CORNERS:
        print(f"startup {corner}: " + " ".join(f"{name}={number:.5g}" for name, number in runs[corner][0].items()),
              flush=True)
    for axes in grid[-1]:
        axes.set_xlabel("time (us)", fontsize=8)
    grid[0, 0].legend(fontsize=7)
    figure.suptitle(f"Bias nodes at start-up, supplies ramped over {1e6 * RAMP_END:g} us", fontsize=10)
    figure.tight_layout()
    save(figure, "plot_startup.png")
    return runs


# drawn blocks

def layout_plot():
    pictures = {}
    for block in DRAWN:
        path = DOC / f"layout_{block}.png"
        if not path.is_file():
            raise PlotError(f"{path} is missing, run make layout and layout/png.py")
        pictures[block] = image.imread(path)

    # the wide blocks are stacked on the left, the tall ones stand beside them, and the bank's two arrays on the right
    figure, panels = plt.subplot_mosaic([["sopxo_amp", "sopxo_bias", "sopxo_buffer", "sopxo_bank"],
                                         ["sopxo_shifter", "sopxo_guard", "sopxo_buffer", "sopxo_bank"]],
                                        figsize=(SIZE[0] + 3, SIZE[1]), width_ratios=[2.6, 0.8, 1.2, 3.0])
    for block, picture in pictures.items():
        panels[block].imshow(picture, interpolation="antialiased")
        panels[block].set_title(block, fontsize=8)
        panels[block].axis("off")
    figure.tight_layout()

    # quantized to a palette, because the stipples of the drawings make a full-colour png of about 120 kB
    figure.canvas.draw()
    picture = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB").quantize(64)
    plt.close(figure)
    path = DOC / "layout_sopxo_core.png"
    picture.save(path, optimize=True)
    print(f"wrote doc/layout_sopxo_core.png, {path.stat().st_size / 1000:.0f} kB", flush=True)


# phase-noise estimate

CRYSTALS = (60, 10)
OFFSETS = np.logspace(2, 6, 81)
ESTIMATES = ["estimate_xo_noise_nv", "estimate_flicker_corner_khz"]


def noise_plot():
    results, figures = {}, {}
    for corner in CORNERS:
        results[corner] = simulate("model", corner)
        names = ESTIMATES + [f"estimate_{kind}_rs{rs}{unit}" for rs in CRYSTALS
                             for kind, unit in (("xo_amplitude", "_v"), ("q_loaded", ""))]
        names += [f"estimate_pn_{offset}k_rs{rs}_dbc" for rs in CRYSTALS for offset in (1, 10, 100)]
        names += ["rn_model_ohm", "rn_ohm", "rn_error_pct"]
        figures[corner] = {name: reading(results[corner], {}, name) for name in names}

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = figures[corner]
        for rs, style in zip(CRYSTALS, ("-", "--")):
            # the curve is Leeson's formula on the bench's printed estimates; the dots are the bench's own
            curve = [model.leeson((values["estimate_xo_noise_nv"] * 1e-9) ** 2, values[f"estimate_xo_amplitude_rs{rs}_v"],
                                  values[f"estimate_q_loaded_rs{rs}"], offset,
                                  flicker_corner=values["estimate_flicker_corner_khz"] * 1e3) for offset in OFFSETS]
            axes.semilogx(OFFSETS, curve, style, color=COLOURS[corner], lw=1, label=f"{corner}, R_S {rs} ohm")
            axes.semilogx([1e3, 1e4, 1e5], [values[f"estimate_pn_{offset}k_rs{rs}_dbc"] for offset in (1, 10, 100)],
                          "o", ms=3, color=COLOURS[corner])
    axes.set(xlabel="offset from 39 MHz (Hz)", ylabel="L (dBc/Hz)",
             title="Phase noise, estimate from the model and .noise (Leeson)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save(figure, "plot_phase_noise.png")
    return results, figures


# trim curve

TRIM_FIGURES = ["trim_range_model_ppm", "trim_range_ppm", "trim_range_error_pct", "load_model_pf", "load_pf"]


def trim_plot(results):
    """Frequency offset against trim code from the model benches' runs, the model's curve over the
    trim bench's points."""
    figures, curves = {}, {}
    for corner in CORNERS:
        figures[corner] = {name: reading(results[corner], {}, name) for name in TRIM_FIGURES}
        curves[corner] = data_file(results[corner], "trim_model.dat", ["offset_model", "offset"], scale="code")
        print(f"trim {corner}: " + " ".join(f"{name}={value:.5g}" for name, value in figures[corner].items()), flush=True)
    used = shared_netlist(results.values())

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        code = curves[corner]["code"]
        axes.plot(code, curves[corner]["offset"], "o", ms=2.5, mfc="none", mew=0.7, color=COLOURS[corner],
                  label=f"{corner}, trim bench")
        axes.plot(code, curves[corner]["offset_model"], "-", lw=1, color=COLOURS[corner], label=f"{corner}, model")
    axes.axhline(0, color="0.5", lw=0.6)
    axes.set(xlabel="trim code", ylabel="offset from 4 pF load (ppm)", title="Frequency offset against trim code")
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"model bench, {used}", fontsize=5.5, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "plot_trim.png")
    return results, figures


# generated table

def write_table(rn, clk, noise, trimmed, sequence):
    rn_results, rn_values = rn
    vddio = {corner: f"{supplies(corner)[1]:g} V" for corner in CORNERS}
    lines = [
        "# Datasheet plots", "",
        "Generated by scripts/plots.py (`make plots`) from `signoff sim signoff/sopxo.toml`, one call for each "
        "bench and corner. The corners are the specification's, and every run uses the I/O supply of its corner "
        f"({', '.join(f'{vddio[corner]} at {corner}' for corner in CORNERS)}).", "",
        "plot_startup.png is drawn by `make datasheet` from the records of the sign-off run that the datasheet's "
        "tables come from, and its figures are the startup rows there.", "",
        "| Plot | Bench | Corners | Supplies and conditions | Netlist |",
        "|---|---|---|---|---|",
        f"| plot_rn_vdd.png | rn | {', '.join(CORNERS)} | VDD {SUPPLIES[0]:g} to {SUPPLIES[-1]:g} V in steps of "
        f"0.05 V, probe at 39 MHz | {shared_netlist(rn_results.values())} |",
        f"| plot_clk.png | osc | {', '.join(CORNERS)} | VDD {supplies('tt')[0]:g} V, R_S {RS} ohm, crystal preloaded "
        f"at its running current, the last {CLK_CYCLES} cycles of the run | {shared_netlist(run[0] for run in clk.values())} |",
        f"| plot_trim.png | model | {', '.join(CORNERS)} | VDD {supplies('tt')[0]:g} V, every trim code, no board "
        f"capacitance | {shared_netlist(trimmed[0].values())} |",
        f"| plot_sequence.png | ready, disable | tt | VDD {supplies('tt')[0]:g} V, R_S {RS} ohm, the whole ctrl at "
        f"transistor level; READY with the counter set four edges short, EN falling with the crystal running and "
        f"with CLK_RAW frozen high | {shared_netlist(sequence)} |",
        "", "layout_sopxo_core.png places the drawings of the six blocks side by side (layout_sopxo_amp.png, "
        "layout_sopxo_bias.png, layout_sopxo_buffer.png, layout_sopxo_shifter.png, layout_sopxo_bank.png and "
        "layout_sopxo_guard.png). "
        "Each is scaled to its own frame, so the blocks are not drawn to a common scale.",
        "", "## R_N against core supply", "",
        f"The dashed line in the plot is the {limit('rn_0v6', 'min'):g} ohm minimum of the rows at 0.6 and 0.8 V.", "",
        "| VDD (V) | " + " | ".join(f"{corner} (ohm)" for corner in CORNERS) + " |",
        "|---" * (len(CORNERS) + 1) + "|"]
    lines += [f"| {vdd:g} | " + " | ".join(f"{rn_values[(corner, vdd)]:.1f}" for corner in CORNERS) + " |"
              for vdd in SUPPLIES]

    lines += ["", "## CLK duty cycle", "",
              "Each figure is the lowest or highest duty cycle of the 200 crystal cycles that follow 60 settling "
              "cycles.", "",
              "| Corner | VDDIO | Lowest duty (%) | Highest duty (%) |", "|---|---|---|---|"]
    lines += [f"| {corner} | {vddio[corner]} | {clk[corner][1][0]:.2f} | {clk[corner][1][1]:.2f} |"
              for corner in CORNERS]

    noise_results, estimates = noise
    lines += ["", "## Phase-noise estimate", "",
              f"plot_phase_noise.png comes from the model bench ({shared_netlist(noise_results.values())}) at each "
              "corner. It is an estimate: Leeson's formula with the amplifier's noise at XO at 39 MHz from .noise, "
              "the model's running XO amplitude, the crystal's loaded Q and the drain-noise flicker corner of the "
              "amplifier's devices. ngspice has no periodic noise analysis, so no figure here is simulated "
              "phase noise.", "",
              "| Corner | R_S (ohm) | XO noise (nV/rtHz) | XO amplitude (V) | loaded Q | flicker corner (kHz) | "
              "1 kHz (dBc/Hz) | 10 kHz (dBc/Hz) | 100 kHz (dBc/Hz) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        values = estimates[corner]
        for rs in CRYSTALS:
            lines.append(f"| {corner} | {rs} | {values['estimate_xo_noise_nv']:.2f} | "
                         f"{values[f'estimate_xo_amplitude_rs{rs}_v']:.3f} | {values[f'estimate_q_loaded_rs{rs}']:.0f} | "
                         f"{values['estimate_flicker_corner_khz']:.0f} | "
                         + " | ".join(f"{values[f'estimate_pn_{offset}k_rs{rs}_dbc']:.1f}" for offset in (1, 10, 100))
                         + " |")
    trim_results, trim_figures = trimmed
    lines += ["", "## Trim curve", "",
              "plot_trim.png comes from the model bench at each corner. The points are the trim bench's run on the "
              "same netlist, and the curve is the model's, combined bit by bit from the operating points at the "
              "lowest and the top code. The offset is the crystal's from its frequency at a 4 pF load, and the "
              "load at the middle code is in series form.", "",
              "| Corner | Range, model (ppm) | Range, transistors (ppm) | Error (%) | Load at code 32, model (pF) | "
              "Load at code 32, transistors (pF) |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        values = trim_figures[corner]
        lines.append(f"| {corner} | {values['trim_range_model_ppm']:.2f} | {values['trim_range_ppm']:.2f} | "
                     f"{values['trim_range_error_pct']:.2f} | {values['load_model_pf']:.4f} | {values['load_pf']:.4f} |")
    (DOC / "plots.md").write_text("\n".join(lines) + "\n")
    print("wrote doc/plots.md", flush=True)


# enable, ready and disable

TRACES = [("en", "EN"), ("pd", "PD"), ("clkraw", "CLK_RAW"), ("clk", "CLK"), ("ready", "READY")]


def record(result, folder_pattern):
    files = sorted(result["folder"].glob(f"{folder_pattern}/sequence.dat"))
    if len(files) != 1:
        raise PlotError(f"{result['folder']}: {len(files)} records {folder_pattern}/sequence.dat, exactly one is needed")
    return read_wrdata(files[0], ["clk", "clkraw", "ready", "vddio"])


def sequence_plot():
    ready = simulate("ready", "tt")
    disable = simulate("disable", "tt", {"frozen": [0, 1]}, cores=2)
    panels = [("READY rising, counter set four edges short", record(ready, "*"), (0, 400e-9), 1e9, "ns"),
              ("EN falling, crystal running", record(disable, "*frozen_0*"), (150e-9, 400e-9), 1e9, "ns"),
              ("EN falling, CLK_RAW frozen high", record(disable, "*frozen_1*"), (0.2e-6, 2.0e-6), 1e6, "us")]
    figure, columns = plt.subplots(1, 3, figsize=(9, 3.5), sharey=True)
    for axes, (title, data, (start, stop), scale, unit) in zip(columns, panels):
        time, vddio = data["time"], float(np.median(data["vddio"]))
        window = (time >= start) & (time <= stop)
        for row, (name, label) in enumerate(TRACES):
            if name not in data:
                continue
            axes.plot(scale * time[window], data[name][window] / vddio - 1.4 * row, lw=0.8, color="k")
        axes.set_title(title, fontsize=8)
        axes.set_xlabel(f"time ({unit})", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    columns[0].set_yticks([-1.4 * row + 0.5 for row in range(len(TRACES))], [label for _, label in TRACES], fontsize=8)
    figure.suptitle(f"Enable sequence at tt, whole ctrl at transistor level, {ready['netlist']}", fontsize=8)
    figure.tight_layout()
    save(figure, "plot_sequence.png")
    return ready, disable


def main(argv):
    try:
        # the start-up plot from a sign-off run's folder, as make datasheet draws it
        if len(argv) == 2 and argv[0] == "startup":
            startup_plot(Path(argv[1]))
            return 0

        # the enable sequence alone, for a quick redraw of its timing diagram
        if argv == ["sequence"]:
            sequence_plot()
            return 0

        rn = rn_plot()
        clk = clk_plot()
        noise = noise_plot()
        trimmed = trim_plot(noise[0])
        sequence = sequence_plot()
        layout_plot()
        write_table(rn, clk, noise, trimmed, sequence)
    except (PlotError, WaveformError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
