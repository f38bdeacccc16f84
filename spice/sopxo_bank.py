"""Types out spice/sopxo_bank.spice, the load-trim bank: 63 alike units a pin, one switch and one holder a bit."""
from pathlib import Path

UNIT = 3.385
SWITCH_WIDTH = 0.42
PINS = {"A": "XI", "B": "XO"}


def diffusion(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def bank():
    lines = ["* written by spice/sopxo_bank.py; edit that script and run it again",
             ".subckt sopxo_bank XI XO T0 T1 T2 T3 T4 T5 VDD VSS",
             "",
             "* unit capacitors",
             "* 25 fF of cap_mim_m3_1, 3.385 um square with the kit's 0.15 um edge growth",
             "* Each bit has one switch and one holder whatever its width, so an off plate's residue does not scale",
             "* with the bit: the carries into the upper bits step by about 1.6 units, and the bank stays monotonic",
             "* only while that residue is positive."]
    for side, pin in PINS.items():
        for bit in range(6):
            for unit in range(2 ** bit):
                lines.append(f"xc{side.lower()}{bit}_{unit} {pin} P{side}{bit} sky130_fd_pr__cap_mim_m3_1 w={UNIT} l={UNIT}")
    lines += ["",
              "* switches, gate at the trim bit's vddio level",
              "* 0.42 um of nfet_01v8 per unit: 1.8 to 3.3 kohm, so the whole bank on adds under 4 ohm a pin",
              "* to the series loss the crystal sees"]
    for side in PINS:
        for bit in range(6):
            width = SWITCH_WIDTH * 2 ** bit
            lines.append(f"xs{side.lower()}{bit} P{side}{bit} T{bit} VSS VSS sky130_fd_pr__nfet_01v8 w={width:.4g} l=0.15 "
                         + diffusion(width))
    lines += ["",
              "* plate holders",
              "* An off unit's plate would float on the switch junction and pump itself up on the pin's swing.",
              "* A weak pMOS whose gate is the same bit holds it at vdd, so every junction stays reverse-biased,",
              "* and it is off with its unit on, so it draws no current. L 4 um gives 0.4 to 12 Mohm across corners,",
              "* far above an 800 fF unit's 5 kohm at 39 MHz. A plate just opened recharges through its holder in",
              "* 60 to 200 us at ss_cold, so the code is set before the oscillator starts.",
              "* At 0.8 V with R_S 10 ohm the pin swings past both rails and the off plates' junctions conduct",
              "* at the peaks by up to about 0.3 V, which costs a few ohm of series loss."]
    for side in PINS:
        for bit in range(6):
            lines.append(f"xh{side.lower()}{bit} P{side}{bit} T{bit} VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 "
                         + diffusion(0.42))
    lines += [".ends sopxo_bank", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_name("sopxo_bank.spice").write_text(bank())
