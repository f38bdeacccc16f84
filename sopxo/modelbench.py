"""Model bench: the model's R_N and trim range against the rn and trim benches on the same netlist, and the
model's estimates."""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sopxo import ctrlstate, kit, model, netlist, runlog, smallsignal, trim
from sopxo.waves import read_wrdata, write_wrdata

LM = 5.55427e-3
CRYSTALS = (60, 10)
OFFSETS = (1e3, 10e3, 100e3)
# XI amplitude from which CLK_RAW toggles at the slow corners (square bench, finding R1)
TOGGLE = 0.1
TOP = ".include spice/sopxo.spice"
BITS = 6
TRIM_SOURCE = re.compile(r"^vtrim(\d) (tin\d) 0 0$", re.M)


def circuit(includes, bench="rn"):
    """The rn bench deck with its include replaced by the given files."""
    deck = (kit.ROOT / "benches" / f"{bench}.sp").read_text()
    if TOP not in deck:
        raise kit.SimulationError(f"benches/{bench}.sp does not include spice/sopxo.spice")
    title, body = deck.split("\n", 1)
    # the bench's own include files by absolute path, because the decks run in scratch folders
    body = body.replace(".include benches/", f".include {kit.ROOT / 'benches'}/")
    return title, body.replace(TOP, "".join(f".include {path}\n" for path in includes).rstrip())


def flat_circuit(netlists, body):
    """Leaf elements of the bench's circuit, from the netlists that it includes."""
    subcircuits = {}
    for path in netlists:
        if not path.is_file():
            raise netlist.NetlistError(f"{path}: no such netlist")
        subcircuits.update(netlist.parse(path.read_text(), str(path))[1])
    top, _ = netlist.parse(body.split(".control")[0], "bench")
    return netlist.flatten(top, subcircuits)


def operating_point(title, body, wanted, folder, noise=True):
    """One run: the operating point with every queried value, then .noise at XO."""
    lines = smallsignal.control_lines(wanted)
    # sparse solver, because KLU breaks .noise
    noise_lines = ["option sparse", f"noise v(xo) iprobe lin 1 {model.F0} {model.F0}", "setplot noise1",
                   "let density = onoise_spectrum", 'echo "xo_noise = $&density"']
    control = "\n".join([".control", "set num_threads=1", "op", *lines, *(noise_lines if noise else []), ".endc", ".end"])
    circuit_part = body.split(".control")[0]
    output, run_folder = kit.run(f"{title}\n{circuit_part}\n{control}\n", folder)
    runlog.check_text(output, run_folder)
    return output


def poly_noise_ratio(header, resistor, temp_c, folder):
    """Noise of one poly resistor over 4kTR from its operating point; a silent resistor reads 0."""
    params = " ".join(f"{name}={value}" for name, value in resistor.params.items())
    deck = "\n".join(["poly resistor noise", f".include {header}",
                      f"xr a 0 0 {resistor.kind} {params}",
                      "* a noiseless load so that the resistor alone sets the output noise",
                      "rload a 0 1e15 noisy=0", "iin 0 a dc 0 ac 1",
                      ".control", "set num_threads=1", "option sparse", "op",
                      "let r = @r.xr.x0.rhead[resistance] + @r.xr.x0.rbody[resistance]",
                      "noise v(a) iin lin 1 1e3 1e3", "setplot noise1", "let density = onoise_spectrum",
                      'echo "poly_density = $&density"', "setplot op1", 'echo "poly_r = $&r"', ".endc", ".end"])
    output, _ = kit.run(deck + "\n", folder)
    density = kit.figure(output, "poly_density") ** 2
    resistance = kit.figure(output, "poly_r")
    return density / (4 * model.BOLTZMANN * (temp_c + 273.15) * resistance)


def drain_noise(header, groups, folder):
    """Drain-current noise of all the amplifier's fingers, one finger of each kind simulated at its
    own operating point, from 10 Hz to 100 MHz."""
    total = None
    for kind, fingers in groups.items():
        if not fingers:
            raise kit.SimulationError(f"the amplifier has no {kind} fingers")
        leaf, data = fingers[0]
        params = " ".join(f"{name}={value}" for name, value in leaf.params.items())
        deck = "\n".join([f"{kind} drain noise", f".include {header}",
                          f"vd d 0 {data['vds']}", f"vg g 0 dc {data['vgs']} ac 1", f"vb b 0 {data['vbs']}",
                          "vsense d dm 0", f"xm dm g 0 b {leaf.kind} {params}",
                          "* a noiseless current-to-voltage sense", "hsense out 0 vsense 1",
                          ".control", "set num_threads=1", "option sparse", "op",
                          "noise v(out) vg dec 10 10 1e8", "setplot noise1",
                          "set wr_singlescale", "wrdata drain.dat onoise_spectrum", ".endc", ".end"])
        _, run_folder = kit.run(deck + "\n", folder)
        rows = [line.split() for line in (run_folder / "drain.dat").read_text().splitlines() if line.strip()]
        try:
            frequencies = [float(row[0]) for row in rows]
            density = [len(fingers) * float(row[1]) ** 2 for row in rows]
        except (IndexError, ValueError) as error:
            raise kit.SimulationError(f"{run_folder}/drain.dat is not a noise table: {error}")
        if len(frequencies) < 20:
            raise kit.SimulationError(f"{run_folder}/drain.dat holds {len(frequencies)} points")
        total = density if total is None else [a + b for a, b in zip(total, density)]
    return frequencies, total


def estimates(amp, rn, temp_c, vdd, noise_density, corner):
    """Start-up, amplitude and phase-noise estimates from the model, by crystal R_S."""
    figures = {}
    start = model.thermal_amplitude(LM, amp.c1, temp_c)
    for rs in CRYSTALS:
        figures[f"estimate_tau_rs{rs}_us"] = model.startup_tau(LM, rn, rs) * 1e6
        # from thermal noise, the slowest start; a supply step kicks the crystal higher
        figures[f"estimate_ready_rs{rs}_us"] = model.ready_time(LM, rn, rs, start, TOGGLE, ctrlstate.edges()) * 1e6
        point = model.running_point(amp, rs, temp_c, vdd)
        if point is None:
            raise kit.SimulationError(f"the model gives no running amplitude with R_S {rs} ohm")
        amplitude, xo_amplitude = point
        q_loaded = model.loaded_q(LM, rs, amp.loss())
        figures[f"estimate_xi_amplitude_rs{rs}_v"] = amplitude
        figures[f"estimate_xo_amplitude_rs{rs}_v"] = xo_amplitude
        figures[f"estimate_q_loaded_rs{rs}"] = q_loaded
        for offset in OFFSETS:
            name = f"estimate_pn_{int(offset / 1e3)}k_rs{rs}_dbc"
            figures[name] = model.leeson(noise_density, xo_amplitude, q_loaded, offset, flicker_corner=corner)
    figures["estimate_xo_noise_nv"] = math.sqrt(noise_density) * 1e9
    figures["estimate_flicker_corner_khz"] = corner / 1e3
    return figures


def set_code(body, code):
    """The trim bench's circuit with its trim sources set to a code."""
    bits = sorted(int(bit) for bit, _ in TRIM_SOURCE.findall(body))
    if bits != list(range(BITS)):
        raise kit.SimulationError(f"benches/trim.sp must hold the trim sources vtrim0 to vtrim{BITS - 1} at 0 V")

    def source(match):
        return f"vtrim{match[1]} {match[2]} 0 {{vddio}}" if code >> int(match[1]) & 1 else match[0]

    return TRIM_SOURCE.sub(source, body)


def trim_ends(title, body, netlists, folder, nodes):
    """The model at the lowest code, every bit off, and at the top code, every bit on."""
    ends = []
    for code in (0, trim.CODES - 1):
        circuit_part = set_code(body.split(".control")[0], code)
        leaves = flat_circuit(netlists, circuit_part)
        wanted = smallsignal.queries(leaves, nodes)
        output = operating_point(title, circuit_part, wanted, folder, noise=False)
        ends.append(smallsignal.pierce(leaves, smallsignal.read_values(output), wanted, nodes))
    return ends


def trim_bench(title, body, folder):
    """Reactance and R_N at every code from the trim bench's own run."""
    output, run_folder = kit.run(f"{title}\n{body}", folder)
    runlog.check_text(output, run_folder)
    columns = read_wrdata(run_folder / "trim.dat", ("rn", "x"), scale="code")
    return columns["code"], columns["rn"], columns["x"]


@dataclass
class Result:
    amp: model.Pierce
    fingers: dict
    figures: dict
    noise_density: float
    feedback_resistor: netlist.Element


def run(header, netlists, folder, nodes=smallsignal.Nodes()):
    """The rn bench and the model on the same netlists; the model, its fingers, figures and XO noise."""
    folder = Path(folder)
    netlists = [Path(path) for path in netlists]
    title, body = circuit([Path(header)] + netlists)
    leaves = flat_circuit(netlists, body)
    wanted = smallsignal.queries(leaves, nodes)

    output, run_folder = kit.run(f"{title}\n{body}", folder)
    runlog.check_text(output, run_folder)
    rn = kit.figure(output, "rn_ohm")

    op_output = operating_point(title, body, wanted, folder)
    values = smallsignal.read_values(op_output)
    amp = smallsignal.pierce(leaves, values, wanted, nodes)
    groups = smallsignal.fingers(leaves, values, wanted, nodes)
    rn_model = amp.rn()
    lumped = amp.lumped()
    figures = {"rn_model_ohm": rn_model, "rn_ohm": rn, "rn_error_pct": 100 * abs(rn_model - rn) / abs(rn),
               "model_gm_ms": lumped["gm"] * 1e3, "model_go_us": lumped["go"] * 1e6,
               "model_c1_pf": lumped["c1"] * 1e12, "model_c2_pf": lumped["c2"] * 1e12,
               "model_cp_pf": lumped["cp"] * 1e12, "model_gate_divider": abs(amp.gate_divider()),
               "model_rf_kohm": amp.rf.resistance / 1e3,
               "model_rn_published_ohm": model.rn_published(lumped["gm"], lumped["c1"], lumped["c2"], lumped["cp"]),
               "load_model_pf": 1e12 * trim.load_capacitance(amp.impedance().imag), "load_pf": kit.figure(output, "load_pf")}
    poly = [leaf for leaf in leaves if smallsignal.is_poly(leaf) and nodes.xi in leaf.nodes[:2]]
    return Result(amp, groups, figures, kit.figure(op_output, "xo_noise") ** 2, poly[0] if poly else None)


def trim_run(header, netlists, folder, nodes=smallsignal.Nodes()):
    """The model's trim curve, combined from the lowest and the top code, beside the trim bench's on the
    same netlists; the figures and the curves by code, which also go to trim_model.dat."""
    folder = Path(folder)
    netlists = [Path(path) for path in netlists]
    title, body = circuit([Path(header)] + netlists, bench="trim")
    low, top = trim_ends(title, body, netlists, folder, nodes)
    if all(plate.bit is None for plate in low.plates):
        raise kit.SimulationError("no trim bit switches a plate, so the model has no trim curve")

    codes = np.arange(trim.CODES)
    impedance = np.array([model.at_code(low, top, code).impedance() for code in codes])
    bench_codes, bench_rn, bench_x = trim_bench(title, body, folder)
    range_model = trim.trim_figures(codes, -impedance.real, impedance.imag)["trim_range_ppm"]
    range_bench = trim.trim_figures(bench_codes, bench_rn, bench_x)["trim_range_ppm"]
    load, bench_load = trim.load_capacitance(impedance.imag), trim.load_capacitance(bench_x)
    curves = {"code": codes, "offset_model": trim.offset_ppm(load), "offset": trim.offset_ppm(bench_load),
              "load_model": 1e12 * load, "load": 1e12 * bench_load}
    write_wrdata(folder / "trim_model.dat", curves)
    figures = {"trim_range_model_ppm": range_model, "trim_range_ppm": range_bench,
               "trim_range_error_pct": 100 * abs(range_model - range_bench) / abs(range_bench),
               "load_model_combined_pf": curves["load_model"][trim.CODES // 2]}
    return figures, curves


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopxo.modelbench", description=__doc__)
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp_c, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"sopxo.modelbench: error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        netlists = [cells, kit.ROOT / "spice" / "sopxo.spice"]
        result = run(header, netlists, folder)
        figures = result.figures
        figures.update(trim_run(header, netlists, folder)[0])
        if result.feedback_resistor is None:
            raise kit.SimulationError("no poly resistor reaches XI, so the resistor noise check has nothing to run")
        ratio = poly_noise_ratio(header, result.feedback_resistor, temp_c, folder)
        if not 0.8 < ratio < 1.25:
            raise kit.SimulationError(f"a res_high_po makes {ratio:.3f} of its 4kTR noise, so .noise is not trusted")
        figures["poly_noise_ratio"] = ratio
        corner = model.flicker_corner(*drain_noise(header, result.fingers, folder))
        figures.update(estimates(result.amp, figures["rn_model_ohm"], temp_c, vdd, result.noise_density, corner))
    except (kit.SimulationError, netlist.NetlistError, smallsignal.OpDataError, runlog.RunLogError, ValueError) as error:
        print(f"sopxo.modelbench: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
