"""Width sweep of the Pierce amplifier: R_N against supply and width, VDDmin against width.

Writes doc/sweep.md and doc/sweep.png. Run by `make sweep`; it is not part of CI.
"""
import re
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sopxo import kit, netlist, smallsignal  # noqa: E402

RS = 60.0
SUPPLIES = np.round(np.arange(0.20, 1.801, 0.025), 3)
PLAIN_WIDTHS = [0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000]
SPLIT_WIDTHS = [25, 50, 100, 150, 200, 300, 400, 800, 1600]
CHOSEN_WIDTH = 300
WORKDIR = kit.ROOT / "build" / "sweep"
BIAS = kit.ROOT / "spice" / "sopxo_bias.spice"
# in the plain inverter both devices have their gate on xi, so the model's pmos term holds the two
NODES = smallsignal.Nodes(xi="xi", xo="xo", ng="ng", coupled=(), shunt="c0")
CORNER_COLOURS = {"tt": "C1", "ss_cold": "C2", "ff_hot": "C3"}

LOADS = """
xc1 xi 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc2 xo 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
c0 xi xo 1.5p
iprobe xo xi dc 0 ac 1
"""


def fet(name, drain, gate, source, model, width, length):
    """Parallel fingers of at most 50 um, the widest the kit's model bins take."""
    count = int(np.ceil(width / 50))
    finger = width / count
    junction = 0.29 * finger
    return "".join(
        f"{name}{index} {drain} {gate} {source} {source} sky130_fd_pr__{model} w={finger:g} l={length:g} "
        f"ad={junction:g} as={junction:g} pd={2 * finger + 0.58:g} ps={2 * finger + 0.58:g}\n"
        for index in range(count))


def plain_inverter(width):
    # equal gate area: the pmos cannot go below l 0.35 um
    return (fet("xn", "xo", "xi", "0", "nfet_01v8_lvt", width, 0.15)
            + fet("xp", "xo", "xi", "vdd", "pfet_01v8_lvt", max(width * 0.15 / 0.35, 0.42), 0.35)
            + "xrf xi xo 0 sky130_fd_pr__res_high_po w=0.35 l=500.6\n")


def split_amplifier(width):
    # product bias and nmos, pmos width swept; the mirror fixes the current
    spice = kit.ROOT / "spice"
    return (f".include {spice}/sopxo_bias.spice\n"
            "vvddio vddio 0 {vddio}\n"
            "xbias xi xo ng nbias ncm vddio 0 sopxo_bias\n"
            "xcg xi ng sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3\n"
            + fet("xn", "xo", "ng", "0", "nfet_01v8_lvt", 24, 0.5)
            + fet("xp", "xo", "xi", "vdd", "pfet_01v8_lvt", width, 0.35))


def model_queries(circuit):
    top, _ = netlist.parse(circuit + LOADS, "sweep deck")
    leaves = netlist.flatten(top, netlist.parse(BIAS.read_text(), str(BIAS))[1])
    wanted = smallsignal.queries(leaves, NODES)

    return leaves, wanted


def model_rn(output, leaves, wanted, where):
    """The model's R_N at each supply, from the operating point printed after its marker."""
    sections = re.split(r"^model point (\d+)\n", output, flags=re.M)
    indices = [int(index) for index in sections[1::2]]
    if indices != list(range(len(SUPPLIES))):
        raise kit.SimulationError(f"{where}: {len(indices)} model points of {len(SUPPLIES)} in the output")
    rn = []
    for vdd, section in zip(SUPPLIES, sections[2::2]):
        try:
            values = smallsignal.read_values(section)
            rn.append(smallsignal.pierce(leaves, values, wanted, NODES).rn())
        except smallsignal.OpDataError as error:
            raise kit.SimulationError(f"{where}, {vdd:g} V: {error}") from None
        if not np.isfinite(rn[-1]):
            raise kit.SimulationError(f"{where}, {vdd:g} V: the model's R_N is not a number")
    return np.array(rn)


def supply_sweep(job):
    kind, corner_name, width = job
    corner = kit.corners()[corner_name]
    circuit = plain_inverter(width) if kind == "plain" else split_amplifier(width)
    leaves, wanted = model_queries(circuit)
    prints = "".join(line + "\n" for line in smallsignal.control_lines(wanted))
    control = "".join(
        f"alter vvdd dc = {vdd}\nop\nlet iq = -i(vvdd)\n"
        f'echo "iq_{index} = $&iq"\n'
        f'echo "model point {index}"\n{prints}'
        f"ac lin 1 39e6 39e6\nlet rn = -real(v(xi) - v(xo))\n"
        f'echo "rn_{index} = $&rn"\n'
        for index, vdd in enumerate(SUPPLIES))
    deck = ("* amplifier width sweep\n" + kit.header(corner) + "vvdd vdd 0 0.6\n" + circuit + LOADS
            + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")
    output = kit.run(deck, WORKDIR)[0]
    values = kit.figures(output)
    rn = np.array([values[f"rn_{index}"] for index in range(len(SUPPLIES))])
    current = np.array([values[f"iq_{index}"] for index in range(len(SUPPLIES))])
    model = model_rn(output, leaves, wanted, f"{kind} amplifier, {width:g} um, {corner_name}")
    return job, rn, current, model


def vdd_min(rn):
    """Lowest supply at which R_N reaches R_S, interpolated; nan if never."""
    above = np.nonzero(rn >= RS)[0]
    if len(above) == 0:
        return np.nan
    first = above[0]
    if first == 0:
        return SUPPLIES[0]
    low, high = rn[first - 1], rn[first]
    return SUPPLIES[first - 1] + (RS - low) / (high - low) * (SUPPLIES[first] - SUPPLIES[first - 1])


def fit_inverse(width, vmin):
    return curve_fit(lambda w, a, b: a / w + b, width, vmin)[0]


def fit_log(width, vmin):
    return curve_fit(lambda w, c, d: c * np.log10(w) + d, width, vmin)[0]


def plain_fits(vmin):
    """a/W + b up to 5 um, c log10(W) + d from 10 um to the lowest VDDmin."""
    widths = np.array(PLAIN_WIDTHS, dtype=float)
    valid = ~np.isnan(vmin)
    turn = int(np.nanargmin(vmin))
    small = valid & (widths <= 5)
    large = valid & (widths >= 10) & (np.arange(len(widths)) <= turn)
    return (*fit_inverse(widths[small], vmin[small]), *fit_log(widths[large], vmin[large]))


def main():
    corner_names = list(kit.corners())
    jobs = [("plain", "tt", width) for width in PLAIN_WIDTHS]
    jobs += [("split", name, width) for name in corner_names for width in SPLIT_WIDTHS]
    # one job at a time, because the widest plain inverters print thousands of queries at every point
    with Pool(3) as pool:
        results = {job: (rn, current, model)
                   for job, rn, current, model in pool.map(supply_sweep, jobs, chunksize=1)}

    at_06 = int(np.argmin(abs(SUPPLIES - 0.6)))
    plain = {width: results[("plain", "tt", width)] for width in PLAIN_WIDTHS}
    plain_vmin = np.array([vdd_min(plain[width][0]) for width in PLAIN_WIDTHS])
    model_vmin = np.array([vdd_min(plain[width][2]) for width in PLAIN_WIDTHS])
    a, b, c, d = plain_fits(plain_vmin)
    model_fit = plain_fits(model_vmin)

    lines = ["# Amplifier width sweep", "",
             "Generated by scripts/sweep.py (`make sweep`) from ngspice .op and .ac runs at 39 MHz on the "
             "schematic netlists, with 5 pF MIM load capacitors, a 1.5 pF crystal shunt capacitance and "
             f"R_S = {RS:g} ohm. Nothing here is extracted. The sweeps follow the sizing method of "
             "\"0.35V, 4.1 uW, 39MHz Crystal Oscillator in 40nm CMOS\", Sections 2.3 to 2.5.", "",
             "The model columns come from the Python model of the amplifier (sopxo.model), built at every supply "
             "point from the operating point of the same ngspice run, so the model and the transistors are "
             "compared at the same bias on the schematic netlists. The model holds each poly resistor as its kit "
             "model draws it, with half of its substrate capacitance at each end, and degenerates each device's gm "
             "and gds by its source and drain diffusion resistances (rsh times nrs and nrd).", "",
             "## Plain self-biased inverter, tt, 27 C", "",
             "nfet_01v8_lvt at L 0.15 um of width W, pfet_01v8_lvt at L 0.35 um with the same gate area, "
             "biased at its own trip point through the 500 kohm feedback resistor.", "",
             "| W (um) | R_N at 0.6 V (ohm) | model R_N at 0.6 V (ohm) | current at 0.6 V (uA) | peak R_N/R_S "
             "| VDDmin (V) | model VDDmin (V) |",
             "|---|---|---|---|---|---|---|"]
    for width, vmin, vmin_model in zip(PLAIN_WIDTHS, plain_vmin, model_vmin):
        rn, current, model = plain[width]
        lines.append(f"| {width:g} | {rn[at_06]:.0f} | {model[at_06]:.0f} | {current[at_06] * 1e6:.2f} | "
                     f"{rn.max() / RS:.2f} | {volts(vmin)} | {volts(vmin_model)} |")
    lines += ["", f"Fits of VDDmin: a/W + b with a = {a:.3f} V um and b = {b:.3f} V for W up to 5 um, "
              f"c log10(W) + d with c = {c:.3f} V and d = {d:.3f} V from 10 um to the minimum.", "",
              "The same fits made on the model's VDDmin give a = {:.3f} V um, b = {:.3f} V, c = {:.3f} V and "
              "d = {:.3f} V.".format(*model_fit), ""]

    lines += ["## Split-bias amplifier, current fixed by the mirror", "",
              "The product bias block and nMOS (24 um at L 0.5 um), with the pMOS width swept.", "",
              "| W_p (um) | " + " | ".join(f"R_N {name} (ohm) | model R_N {name} (ohm)" for name in corner_names)
              + " | " + " | ".join(f"VDDmin {name} (V)" for name in corner_names) + " |",
              "|---|" + "---|" * (3 * len(corner_names))]
    split_vmin = {}
    differences = []
    for width in SPLIT_WIDTHS:
        rn_cells, vmin_cells = [], []
        for name in corner_names:
            rn, current, model = results[("split", name, width)]
            split_vmin[(name, width)] = vdd_min(rn)
            rn_cells.append(f"{rn[at_06]:.0f} | {model[at_06]:.0f}")
            differences.append((100 * (model[at_06] - rn[at_06]) / abs(rn[at_06]), width, name))
            vmin = split_vmin[(name, width)]
            vmin_cells.append(f"<= {vmin:.3f}" if vmin == SUPPLIES[0] else f"{vmin:.3f}")
        lines.append(f"| {width:g} | " + " | ".join(rn_cells) + " | " + " | ".join(vmin_cells) + " |")
    largest, width, name = max(differences, key=lambda item: abs(item[0]))
    lines += ["", f"The largest difference between the model's R_N at 0.6 V and the transistors' is {largest:+.1f} % "
              f"(W_p = {width:g} um, {name}).", "",
              f"The product uses W_p = {CHOSEN_WIDTH} um.", ""]
    (kit.ROOT / "doc" / "sweep.md").write_text("\n".join(lines))
    plot(results, (plain_vmin, model_vmin), ((a, b, c, d), model_fit), corner_names, split_vmin)
    print("\n".join(lines))


def volts(vmin):
    return "none" if np.isnan(vmin) else f"{vmin:.3f}"


def plot(results, vmins, fits, corner_names, split_vmin):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(13, 4))
    for width in (1, 10, 100, 1000):
        left.plot(SUPPLIES, results[("plain", "tt", width)][0] / RS, label=f"plain {width:g} um")
    for name in corner_names:
        left.plot(SUPPLIES, results[("split", name, CHOSEN_WIDTH)][0] / RS, "--",
                  label=f"split {CHOSEN_WIDTH} um, {name}")
    left.axhline(1, color="grey", lw=0.8)
    left.axhline(180 / RS, color="grey", lw=0.8, ls=":")
    left.set(xlabel="VDD (V)", ylabel="R_N / R_S", title="R_N / R_S against supply")
    left.legend(fontsize=7)

    widths = np.array(PLAIN_WIDTHS, dtype=float)
    plain_vmin, model_vmin = vmins
    middle.semilogx(widths, plain_vmin, "s", color="C0", label="plain, tt")
    middle.semilogx(widths, model_vmin, "-", color="C0", lw=1, label="plain, tt, model")
    dense = np.logspace(np.log10(widths[0]), np.log10(widths[-1]), 100)
    narrow, wide = dense[dense <= 3], dense[dense >= 3]
    for (a, b, c, d), colour, source in zip(fits, ("k", "C4"), ("", "model ")):
        middle.semilogx(narrow, a / narrow + b, "--", color=colour, lw=0.8, label=f"{source}a/W + b")
        middle.semilogx(wide, c * np.log10(wide) + d, ":", color=colour, lw=0.8, label=f"{source}c log W + d")
    for name in corner_names:
        middle.semilogx(SPLIT_WIDTHS, [split_vmin[(name, width)] for width in SPLIT_WIDTHS], "o",
                        color=CORNER_COLOURS[name], ms=3, label=f"split, {name}")
    middle.set(xlabel="W (um)", ylabel="VDDmin (V)", title="VDDmin against width", ylim=(0.2, 1.8))
    middle.legend(fontsize=7)

    at_06 = int(np.argmin(abs(SUPPLIES - 0.6)))
    lowest = 0.0
    for name in corner_names:
        colour = CORNER_COLOURS[name]
        rn, _, model = zip(*(results[("split", name, width)] for width in SPLIT_WIDTHS))
        right.semilogx(SPLIT_WIDTHS, [curve[at_06] for curve in rn], "o", color=colour, ms=4, label=name)
        right.semilogx(SPLIT_WIDTHS, [curve[at_06] for curve in model], "-", color=colour, lw=1,
                       label=f"{name}, model")
        lowest = min(lowest, *(curve[at_06] for curve in rn + model))
    right.axhline(180, color="grey", lw=0.8, ls=":")
    right.axvline(CHOSEN_WIDTH, color="grey", lw=0.8)
    right.set(xlabel="W_p (um)", ylabel="R_N (ohm)", title="Split bias, 0.6 V", ylim=(1.2 * lowest, None))
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(kit.ROOT / "doc" / "sweep.png", dpi=80)


if __name__ == "__main__":
    main()
