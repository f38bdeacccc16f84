"""The model against closed forms, an ideal netlist and broken inputs."""
import math
from dataclasses import replace

import numpy as np
import pytest

from sopxo import kit, model, modelbench, netlist, smallsignal, trim
from sopxo.waves import read_wrdata

CASES = kit.ROOT / "tests" / "cases"
OMEGA = 2 * math.pi * model.F0


def with_gds(gm, gds, c1, c2, cp):
    """R_N of a transconductor with output conductance, from the node equations by hand."""
    y1, y2, y3 = 1j * OMEGA * c1, 1j * OMEGA * c2 + gds, 1j * OMEGA * cp
    return -((y1 + y2 + gm) / (y1 * y2 + y3 * (y1 + y2 + gm))).real


SIZES = [
    (2e-3, 1e-3, 5e-12, 5e-12, 1.2e-12, 1.5e-12),
    (1e-3, 3e-3, 5e-12, 8e-12, 0.1e-12, 1.5e-12),
    (1e-3, 3e-3, 8e-12, 5e-12, 0.1e-12, 1.5e-12),
    (20e-3, 0.0, 6e-12, 4e-12, 0.4e-12, 1.5e-12),
]


@pytest.mark.parametrize("gm_p, gm_n, c1, c2, cp, c0", SIZES)
def test_reduces_to_published_formula(gm_p, gm_n, c1, c2, cp, c0):
    # with no gds, no Rf, no device capacitance and NG tied to XI by CG alone, the model is the formula
    amp = model.Pierce(c1=c1, c2=c2, cp=cp, c0=c0, pmos=model.Transistor(gm_p, 0.0),
                       nmos=model.Transistor(gm_n, 0.0), cg=1e-12)
    expected = model.rn_published(gm_p + gm_n, c1, c2, cp + c0)
    assert amp.rn() == pytest.approx(expected, rel=1e-12)
    assert amp.gate_divider() == pytest.approx(1.0, rel=1e-15)

    alone = model.Pierce(c1=c1, c2=c2, cp=cp, c0=c0, pmos=model.Transistor(gm_p + gm_n, 0.0))
    assert alone.rn() == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("gds", [50e-6, 200e-6, 1e-3])
def test_output_conductance_follows_node_equations(gds):
    amp = model.Pierce(c1=5e-12, c2=7e-12, cp=0.2e-12, c0=1.5e-12, pmos=model.Transistor(2e-3, gds))
    expected = with_gds(2e-3, gds, 5e-12, 7e-12, 1.7e-12)
    assert amp.rn() == pytest.approx(expected, rel=1e-12)
    doubled = replace(amp, pmos=model.Transistor(2e-3, 2 * gds))
    assert abs(doubled.rn() - expected) > 0.02 * expected


def test_feedback_resistor_and_divider_lower_rn():
    amp = model.Pierce(c1=5e-12, c2=5e-12, cp=0.1e-12, c0=1.5e-12, pmos=model.Transistor(1e-3, 0.0),
                       nmos=model.Transistor(1e-3, 0.0), cg=1e-12, c_ng=0.1e-12, rg=model.Ladder.lumped(1e6))
    assert abs(amp.gate_divider()) == pytest.approx(1 / 1.1, rel=2e-3)
    feedback = model.Ladder.lumped(5e5)
    assert amp.rn() < replace(amp, c_ng=0.0, rg=model.OPEN).rn()
    assert replace(amp, rf=feedback).rn() < amp.rn()
    assert replace(amp, rg=model.OPEN).loss() == pytest.approx(0.0, abs=1e-9)
    assert amp.loss() > 0
    assert replace(amp, rf=feedback).loss() > amp.loss()


def test_lumped_quantities_are_read_back():
    amp = model.Pierce(c1=5e-12, c2=7e-12, cp=0.2e-12, c0=1.5e-12, pmos=model.Transistor(2e-3, 1e-4))
    lumped = amp.lumped()
    assert lumped["gm"] == pytest.approx(2e-3)
    assert lumped["go"] == pytest.approx(1e-4)
    assert lumped["c1"] == pytest.approx(5e-12)
    assert lumped["c2"] == pytest.approx(7e-12)
    assert lumped["cp"] == pytest.approx(1.7e-12)


def test_ideal_netlist_gives_known_answer(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.6\n.param vddio=1.8\n")
    result = modelbench.run(header, [CASES / "ideal_gm_gds.spice"], tmp_path)
    expected = with_gds(2e-3, 0.2e-3, 6e-12, 6e-12, 0.4e-12 + 1.5e-12)
    assert result.figures["rn_model_ohm"] == pytest.approx(expected, rel=1e-6)
    assert result.figures["rn_ohm"] == pytest.approx(expected, rel=1e-3)
    assert result.figures["rn_error_pct"] < 0.1
    assert result.amp.c1 == pytest.approx(6e-12)
    assert result.amp.g2 == pytest.approx(0.2e-3)
    assert result.amp.c0 == pytest.approx(1.5e-12)
    # the output resistor's own noise, 4kT/gds, shaped by the pin network, reaches XO
    assert 0 < result.noise_density < 4 * model.BOLTZMANN * 300.15 / 0.2e-3


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError, match="unbalanced"):
        netlist.parse((CASES / "garbled_gm.spice").read_text(), "garbled_gm.spice")


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.6\n.param vddio=1.8\n")
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        modelbench.run(header, [CASES / "nothing_here.spice"], tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "no operating-point values"),
    ("No. of Data Rows : 1\n", "no operating-point values"),
    ("@m.xa.m1[gm] = \n", "unreadable"),
    ("@m.xa.m1[gm] = 1.2e-3x\n", "unreadable"),
    ("@m.xa.m1[gm] = nan\n", "unreadable"),
    ("@m.xa.m1[gm] = 1e-3\n@m.xa.m1[gm] = 2e-3\n", "printed twice"),
])
def test_garbled_operating_point_fails(text, message):
    with pytest.raises(smallsignal.OpDataError, match=message):
        smallsignal.read_values(text)


def test_sheet_resistance_is_read_from_the_model_card():
    text = ("sheet m.xa.m1\n BSIM4v5 models\n      model    xa:nlowvt_model.22\n\n        rsh    465.775\n\n"
            "@m.xa.m1[gm] = 2e-4\n")
    assert smallsignal.read_values(text) == {"sheet m.xa.m1": 465.775, "@m.xa.m1[gm]": 2e-4}
    with pytest.raises(smallsignal.OpDataError, match="unreadable model line"):
        smallsignal.read_values("rsh 465.775\n")
    with pytest.raises(smallsignal.OpDataError, match="unreadable model line"):
        smallsignal.read_values("sheet m.xa.m1\nrsh four\n")


def test_diffusion_resistance_degenerates_gm():
    leaf = netlist.flatten(*netlist.parse("xa xo xi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35\n"))[0]
    data = {"gm": 1e-3, "gds": 1e-4, "gmbs": 2e-4, "nrs": 0.1, "nrd": 0.1, "rsh": 100.0, "id": 1e-4,
            "cgg": 0.0, "cgso": 0.0, "cgdo": 0.0, "cgbo": 0.0, "cgd": 0.0, "cdg": 0.0, "cdd": 0.0,
            "capbd": 0.0, "capbs": 0.0}
    classify = {"xi": "xi", "xo": "xo"}.get
    gate, drain, source, bulk, device = smallsignal.mosfet(leaf, data, classify)
    assert (gate, drain, source, bulk) == ("xi", "xo", None, None)
    # 10 ohm each side: 1 + 1.2e-3 * 10 + 1e-4 * 20
    assert device.gm == pytest.approx(1e-3 / 1.014)
    assert device.gds == pytest.approx(1e-4 / 1.014)


def test_missing_operating_point_value_fails():
    leaves = netlist.flatten(*netlist.parse("gm xo 0 xi 0 2m\nc1 xi 0 5p\n"))
    wanted = smallsignal.queries(leaves, smallsignal.Nodes())
    values = smallsignal.read_values("@gm[gain] = 2e-3\n")
    with pytest.raises(smallsignal.OpDataError, match=r"no value for @c1\[capacitance\]"):
        smallsignal.pierce(leaves, values, wanted)


def test_unknown_element_on_a_pin_fails():
    leaves = netlist.flatten(*netlist.parse("d1 xi 0 dmodel\nc1 xi 0 5p\n"))
    wanted = smallsignal.queries(leaves, smallsignal.Nodes())
    with pytest.raises(smallsignal.OpDataError, match="no view"):
        smallsignal.pierce(leaves, {"@c1[capacitance]": 5e-12}, wanted)


def test_resistor_chain_is_merged():
    text = ("r1 xi n1 100k\nr2 n1 n2 200k\nr3 n2 xo 200k\nr4 ng n3 1meg\nr5 n3 nb 1meg\n"
            "m1 nb nb 0 0 nmodel\n")
    leaves = netlist.flatten(*netlist.parse(text))
    resistors = [(leaf.nodes[0], leaf.nodes[1], float(leaf.value.replace("k", "e3").replace("meg", "e6")), 1e-15, 2e-15)
                 for leaf in leaves if leaf.kind == "r"]
    chains = {chain.nodes[0]: chain for chain in smallsignal.merged_resistors(leaves, resistors, {"xi", "xo", "ng"})}
    assert sorted(chains) == ["ng", "xi"]
    assert chains["xi"].nodes == ["xi", "n1", "n2", "xo"]
    assert chains["xi"].resistances == [1e5, 2e5, 2e5]
    assert chains["xi"].capacitances == pytest.approx([1e-15, 3e-15, 3e-15, 2e-15])
    assert chains["ng"].nodes == ["ng", "n3", "nb"]
    ladder = chains["xi"].ladder("xo")
    assert ladder.resistances == (2e5, 2e5, 1e5) and ladder.capacitances[0] == pytest.approx(2e-15)


def uniform_line(resistance, capacitance):
    """Input and transfer admittance of a uniform RC line, by hand."""
    theta = np.sqrt(1j * OMEGA * resistance * capacitance)
    return theta / (resistance * np.tanh(theta)), theta / (resistance * np.sinh(theta))


def test_ladder_two_port():
    # one segment with half of its capacitance at each end is its own pi network
    y11, y12, y22 = model.Ladder((1e5,), (5e-15, 5e-15)).two_port()
    assert y12 == pytest.approx(-1e-5)
    assert y11 == pytest.approx(1e-5 + 1j * OMEGA * 5e-15)
    assert y22 == pytest.approx(y11)

    # many fine segments approach the uniform line, which passes little at this length
    count = 400
    shunts = (50e-15 / count,) + (100e-15 / count,) * (count - 1) + (50e-15 / count,)
    y11, y12, _ = model.Ladder((1e7 / count,) * count, shunts).two_port()
    inward, through = uniform_line(1e7, 100e-15)
    assert y11 == pytest.approx(inward, rel=1e-3)
    assert -y12 == pytest.approx(through, rel=1e-3)
    assert abs(y12) < 0.05 * abs(y11)

    assert model.OPEN.two_port() == (0.0, 0.0, 0.0)
    assert model.OPEN.resistance == math.inf
    assert model.Ladder((1e5, 2e5), (0, 0, 0)).reversed().resistances == (2e5, 1e5)


def test_leeson_floor_and_resonator_corner():
    floor = model.leeson(1e-16, 0.1, 1e4, 1e9)
    assert floor == pytest.approx(10 * math.log10(1e-16 / 0.01), abs=1e-6)
    corner = model.F0 / (2 * 1e4)
    assert model.leeson(1e-16, 0.1, 1e4, corner) == pytest.approx(floor + 10 * math.log10(2), abs=1e-6)
    assert model.leeson(1e-16, 0.1, 1e4, 1e9, flicker_corner=1e9) == pytest.approx(floor + 10 * math.log10(2))


def test_startup_tau():
    assert model.startup_tau(5.55427e-3, 460.0, 60.0) == pytest.approx(2 * 5.55427e-3 / 400.0)
    assert model.startup_tau(5.55427e-3, 50.0, 60.0) == math.inf


def test_compression_limits():
    assert model.compression(1e-4) == pytest.approx(1.0, rel=1e-6)
    assert model.compression(200.0) == pytest.approx(2 / 200.0, rel=0.01)
    assert np.all(np.diff(model.compression(np.linspace(0.1, 20, 50))) < 0)


def test_flicker_corner():
    frequencies = np.logspace(1, 8, 71)
    density = 1e-22 * (1 + 2e4 / frequencies)
    assert model.flicker_corner(frequencies, density) == pytest.approx(2e4, rel=0.02)
    assert model.flicker_corner(frequencies, np.full(71, 1e-22)) == 0.0
    with pytest.raises(ValueError):
        model.flicker_corner(frequencies, 1e-22 * (1 + 1e9 / frequencies))


def test_running_point_holds_xo_inside_the_rails():
    amp = model.Pierce(c1=5e-12, c2=5e-12, cp=0.05e-12, c0=1.5e-12, pmos=model.Transistor(2e-3, 0.0, id=100e-6),
                       nmos=model.Transistor(2e-3, 0.0, id=100e-6), cg=1e-12)
    xi, xo = model.running_point(amp, 60.0, 27.0, 0.6)
    assert xo == pytest.approx(0.3)
    assert xi == pytest.approx(0.3 / abs(model.driven(amp, model.running_amplitude(amp, 60.0, 27.0), 27.0).xo_over_xi()))
    assert model.running_point(replace(amp, pmos=model.Transistor(1e-6, 0.0, id=1e-7),
                                       nmos=model.Transistor(0.0, 0.0, id=1e-7)), 60.0, 27.0, 0.6) is None


# load-trim bank

def with_plates(gm, c1, c2, cp, *plates):
    """R_N and series-form load of a transconductor whose pins carry plates (pin, units, resistance,
    capacitance to ground), from the node equations by hand."""
    y = {"xi": 1j * OMEGA * c1, "xo": 1j * OMEGA * c2}
    for pin, units, resistance, to_ground in plates:
        series, ground = 1j * OMEGA * units, 1 / resistance + 1j * OMEGA * to_ground
        y[pin] += series * ground / (series + ground)
    y3 = 1j * OMEGA * cp
    z = (y["xi"] + y["xo"] + gm) / (y["xi"] * y["xo"] + y3 * (y["xi"] + y["xo"] + gm))
    return -z.real, -1 / (OMEGA * z.imag)


def write_header(tmp_path, text=".param vdd=0.6\n.param vddio=1.8\n", **params):
    header = tmp_path / "header.spice"
    header.write_text(text + "".join(f".param {name}={value}\n" for name, value in params.items()))
    return header


PLATES = [
    {"cua": 1e-12, "rsa": 4e3, "cba": 0.2e-12, "cub": 0.3e-12, "rsb": 10e3, "cbb": 0.05e-12},
    {"cua": 0.3e-12, "rsa": 10e3, "cba": 0.05e-12, "cub": 1e-12, "rsb": 4e3, "cbb": 0.2e-12},
]


@pytest.mark.parametrize("params", PLATES)
def test_plate_branch_follows_node_equations(tmp_path, params):
    result = modelbench.run(write_header(tmp_path, **params), [CASES / "ideal_bank.spice"], tmp_path)
    plates = [("xi", params["cua"], params["rsa"], params["cba"]), ("xo", params["cub"], params["rsb"], params["cbb"])]
    rn, load = with_plates(2e-3, 5e-12, 5e-12, 1.9e-12, *plates)
    assert result.figures["rn_model_ohm"] == pytest.approx(rn, rel=1e-6)
    assert result.figures["rn_ohm"] == pytest.approx(rn, rel=1e-3)
    assert result.figures["load_model_pf"] == pytest.approx(1e12 * load, rel=1e-6)
    assert result.figures["load_pf"] == pytest.approx(1e12 * load, rel=1e-3)
    assert [plate.pin for plate in result.amp.plates] == ["xi", "xo"]
    for plate, (_, units, resistance, to_ground) in zip(result.amp.plates, plates):
        assert (plate.c_pin, 1 / plate.g, plate.c) == pytest.approx((units, resistance, to_ground))
    assert result.amp.c1 == pytest.approx(5e-12)

    # a plate taken as grounded, or with its switch resistance doubled, is far off
    grounded = with_plates(2e-3, 5e-12 + params["cua"], 5e-12 + params["cub"], 1.9e-12)
    doubled = with_plates(2e-3, 5e-12, 5e-12, 1.9e-12, ("xi", params["cua"], 2 * params["rsa"], params["cba"]), plates[1])
    for other in (grounded, doubled):
        assert abs(other[0] - rn) > 0.01 * rn and abs(other[1] - load) > 0.005 * load


def test_plate_branch_in_series():
    plate = model.Plate("pa", "xi", 1e-12, g=1 / 4e3, c=0.2e-12)
    units, ground = 1j * OMEGA * 1e-12, 1 / 4e3 + 1j * OMEGA * 0.2e-12
    assert plate.branch() == pytest.approx(units * ground / (units + ground), rel=1e-12)
    amp = model.Pierce(c1=5e-12, c2=5e-12, cp=0.4e-12, c0=1.5e-12, pmos=model.Transistor(2e-3, 0.0), plates=(plate,))
    alone = model.Pierce(c1=5e-12, c2=5e-12, cp=0.4e-12, c0=1.5e-12, pmos=model.Transistor(2e-3, 0.0))
    expected = alone.pins()
    expected[0, 0] += plate.branch()
    assert amp.pins() == pytest.approx(expected, rel=1e-12)


def test_extracted_plates_with_couplings(tmp_path):
    result = modelbench.run(write_header(tmp_path), [CASES / "bank_with_extraction_names.spice"], tmp_path)
    first, second = "xdut.xbank.net_1_5_0", "xdut.xbank.net_2_7_0"

    # each plate hangs from the pin with the larger capacitance, whichever pin that is
    assert [(plate.name, plate.pin, plate.c_pin) for plate in result.amp.plates] == [(first, "xi", 1e-12), (second, "xo", 1e-12)]
    assert [plate.c for plate in result.amp.plates] == pytest.approx([30e-15, 25e-15])
    assert sorted(result.amp.links) == [(first, second, 80e-15), (first, "xo", 60e-15), (second, "xi", 40e-15)]

    assert result.figures["rn_model_ohm"] == pytest.approx(result.figures["rn_ohm"], rel=1e-5)
    assert result.figures["load_model_pf"] == pytest.approx(result.figures["load_pf"], rel=1e-5)
    uncoupled = replace(result.amp, links=())
    assert abs(uncoupled.rn() - result.figures["rn_ohm"]) > 0.01 * result.figures["rn_ohm"]



def test_capacitor_on_one_net_is_left_out(tmp_path):
    case = tmp_path / "dummy_bank.spice"
    text = (CASES / "bank_with_extraction_names.spice").read_text()
    case.write_text(text.replace("Cw4 net_2_7_0 VDD 25f\n", "Cw4 net_2_7_0 VDD 25f\ncdummy XO XO 25f\n"))
    assert "cdummy" in case.read_text()
    plain = modelbench.run(write_header(tmp_path), [CASES / "bank_with_extraction_names.spice"], tmp_path / "plain")
    dummy = modelbench.run(write_header(tmp_path), [case], tmp_path / "dummy")
    assert dummy.figures["rn_model_ohm"] == pytest.approx(plain.figures["rn_model_ohm"], rel=1e-9)
    assert dummy.figures["load_model_pf"] == pytest.approx(plain.figures["load_model_pf"], rel=1e-9)


def test_trim_range_of_a_known_bank(tmp_path):
    header = write_header(tmp_path, kit.header(kit.corners()["tt"]))
    figures, curves = modelbench.trim_run(header, [CASES / "switched_bank.spice"], tmp_path)

    # ideal switches on 100 fF units, which leave out the 2 % that the switches' parasitics take
    ideal = np.array([with_plates(2e-3, 5e-12 + code * 100e-15, 5e-12, 1.9e-12)[1] for code in range(64)])
    known = trim.offset_ppm(ideal[0]) - trim.offset_ppm(ideal[-1])
    assert figures["trim_range_model_ppm"] == pytest.approx(known, rel=0.03)
    assert figures["trim_range_ppm"] == pytest.approx(known, rel=0.03)
    assert figures["trim_range_error_pct"] < 0.05
    assert np.diff(curves["load_model"]) == pytest.approx(1e12 * np.diff(ideal), rel=0.03)
    assert np.max(np.abs(curves["offset_model"] - curves["offset"])) < 0.05
    written = read_wrdata(tmp_path / "trim_model.dat", ("offset_model", "offset"), scale="code")
    assert written["offset_model"] == pytest.approx(curves["offset_model"], rel=1e-6)


def plate(name, bit, g, c):
    return model.Plate(name, "xi", 100e-15, g=g, c=c, bit=bit)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_code_takes_each_plate_from_its_own_bit(first, second):
    low = model.Pierce(c1=5e-12, c2=5e-12, cp=0.0, c0=1.5e-12, pmos=model.Transistor(2e-3, 0.0),
                       plates=(plate("pa", first, 1e-6, 5e-15), plate("pb", second, 1e-6, 9e-15)))
    top = replace(low, plates=(plate("pa", first, 1e-2, 1e-15), plate("pb", second, 2e-3, 3e-15)))
    for code in range(4):
        chosen = model.at_code(low, top, code).plates
        assert chosen[0] == (top if code >> first & 1 else low).plates[0]
        assert chosen[1] == (top if code >> second & 1 else low).plates[1]


def test_ends_with_other_plates_fail():
    low = model.Pierce(c1=5e-12, c2=5e-12, cp=0.0, c0=1.5e-12, plates=(plate("pa", 0, 1e-6, 5e-15),))
    with pytest.raises(ValueError, match="different trim plates"):
        model.at_code(low, replace(low, plates=(plate("pb", 0, 1e-2, 1e-15),)), 1)
    with pytest.raises(ValueError, match="no trim bit switches it"):
        unswitched = replace(low, plates=(plate("pa", None, 1e-6, 5e-15),))
        model.at_code(unswitched, replace(low, plates=(plate("pa", None, 1e-2, 1e-15),)), 1)


def fake_values(wanted):
    return {expression: 1e-15 for group in wanted.values() for expression in group.values()}


@pytest.mark.parametrize("text, message", [
    ("cu xi pa 1p\nd1 pa 0 dmodel\n", "no view"),
    ("cu xi pa 1p\nr1 pa xo 1k\n", "a resistor joins"),
    ("cu xi pa 1p\nm1 pa xo 0 0 nmodel\n", "no view"),
    ("v1 vdd 0 0.6\ncu xi pa 1p\nxs pa trim0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
     "xh pa trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4\n", "switched by trim bits"),
    ("cu xi pa 1p\nxs pa xi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "not an amplifier device"),
])
def test_plate_the_model_cannot_see_fails(text, message):
    leaves = netlist.flatten(*netlist.parse("c1 xi 0 5p\n" + text))
    wanted = smallsignal.queries(leaves, smallsignal.Nodes())
    with pytest.raises(smallsignal.OpDataError, match=message):
        smallsignal.pierce(leaves, fake_values(wanted), wanted)


def test_plates_are_found_by_structure():
    text = ("v1 vdd 0 0.6\nc1 xi 0 5p\ncw xi vdd 10f\nc0 xi xo 1.5p\ncu xi pa 1p\ncv xo pb 1p\nrs pb 0 1k\n"
            "r1 xi n1 100k\nr2 n1 xo 100k\ncr xi n1 2f\nct xo trim2 0.1f\nrt trim2 0 1k\n")
    leaves = netlist.flatten(*netlist.parse(text))
    assert smallsignal.plates(leaves, smallsignal.Nodes()) == {"pa", "pb"}


def test_trim_without_a_bank_fails(tmp_path):
    with pytest.raises(kit.SimulationError, match="no trim bit switches a plate"):
        modelbench.trim_run(write_header(tmp_path), [CASES / "ideal_gm_gds.spice"], tmp_path)


def test_trim_bench_without_its_sources_fails():
    body = (kit.ROOT / "benches" / "trim.sp").read_text().replace("vtrim3 tin3 0 0", "vtrim3 tin3 0 1.8")
    with pytest.raises(kit.SimulationError, match="vtrim0 to vtrim5"):
        modelbench.set_code(body, 5)
    assert "vtrim0 tin0 0 {vddio}" in modelbench.set_code((kit.ROOT / "benches" / "trim.sp").read_text(), 5)
    assert "vtrim1 tin1 0 0\n" in modelbench.set_code((kit.ROOT / "benches" / "trim.sp").read_text(), 5)


def test_thermal_amplitude_of_the_bench_crystal():
    # sqrt(kT / Lm) at 300.15 K is 0.863 nA, through 5 pF at 39 MHz 0.704 uV
    assert model.thermal_amplitude(5.55427e-3, 5e-12, 27.0) == pytest.approx(0.7045e-6, rel=1e-3)


def test_ready_time_is_growth_then_count():
    # tau = 2 Lm / (360 - 60) = 37.03 us, ln(0.1 / 1e-6) = 11.513, and 2048 edges at 39 MHz are 52.51 us
    expected = 2 * 5.55427e-3 / 300 * math.log(1e5) + 2048 / 39e6
    assert model.ready_time(5.55427e-3, 360.0, 60.0, 1e-6, 0.1, 2048) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(478.9e-6, rel=1e-3)


def test_ready_time_without_gain_never_comes():
    assert model.ready_time(5.55427e-3, 50.0, 60.0, 1e-6, 0.1, 2048) == math.inf
