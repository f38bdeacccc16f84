"""The R_N bench measured on an ideal transconductor whose R_N follows the closed form."""
import math
import subprocess

import pytest

from sopxo import kit

CRYSTAL_SHUNT = 1.5e-12
OMEGA = 2 * math.pi * 39e6


def closed_form(gm, c1, c2, cp):
    return gm * c1 * c2 / ((gm * cp) ** 2 + OMEGA ** 2 * (c1 * c2 + cp * c2 + cp * c1) ** 2)


def bench_on(case, tmp_path, **params):
    deck = (kit.ROOT / "benches" / "rn.sp").read_text()
    include = ".include spice/sopxo.spice"
    assert include in deck
    deck = deck.replace(include, f".include {kit.ROOT / 'tests' / 'cases' / case}")
    deck = deck.replace(".include benches/", f".include {kit.ROOT / 'benches'}/")
    overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
    title, body = deck.split("\n", 1)
    deck = f"{title}\n.param vdd=0.6\n.param vddio=1.8\n{body.replace('.control', overrides + '.control', 1)}"
    return kit.run(deck, tmp_path)[0]


@pytest.mark.parametrize("gm, c1, c2, cp", [
    (2e-3, 6e-12, 6e-12, 0.4e-12),
    (30e-3, 6e-12, 6e-12, 0.4e-12),
    (4e-3, 5e-12, 8e-12, 0.1e-12),
    (4e-3, 8e-12, 5e-12, 0.1e-12),
])
def test_rn_matches_closed_form(tmp_path, gm, c1, c2, cp):
    output = bench_on("ideal_gm.spice", tmp_path, gm=gm, c1=c1, c2=c2, cp=cp)
    expected = closed_form(gm, c1, c2, cp + CRYSTAL_SHUNT)
    assert kit.figure(output, "rn_ohm") == pytest.approx(expected, rel=0.01)


def test_rn_peaks_and_falls_with_gm(tmp_path):
    rising = kit.figure(bench_on("ideal_gm.spice", tmp_path, gm=2e-3), "rn_ohm")
    falling = kit.figure(bench_on("ideal_gm.spice", tmp_path, gm=60e-3), "rn_ohm")
    assert rising > 0 and falling > 0
    assert closed_form(2e-3, 6e-12, 6e-12, 1.9e-12) > closed_form(60e-3, 6e-12, 6e-12, 1.9e-12)
    assert rising > falling


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(kit.SimulationError):
        output = bench_on("garbled_gm.spice", tmp_path)
        kit.figure(output, "rn_ohm")


@pytest.mark.parametrize("output", [
    "",
    "rn_ohm = \n",
    "rn_ohm = nan\n",
    "rn_ohm = 312.5\nrn_ohm = 298.1\n",
    "rn = 312.5\n",
])
def test_garbled_output_fails(output):
    with pytest.raises(kit.SimulationError):
        kit.figure(output, "rn_ohm")
