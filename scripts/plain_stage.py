"""The plain AC-coupled, self-biased inverter as the buffer's first stage, driven at XI's running amplitude.

Prints the swing of the stage and of the inverter after it. Run by `make plain-stage`; kept for doc/failures.md.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sopxo import kit  # noqa: E402

STAGE = """
vvdd vdd 0 {vdd}

* xi as the osc bench shows it at ss_cold, 0.6 V: 0.32 V about 0.3 V, through 1 kohm into 5 pF
vsig source 0 sin(0.3 0.32 39e6)
rsource source xi 1k
cxi xi 0 5p

* coupling, self-bias and the stage
xcc xi bin sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xrb bin out 0 sky130_fd_pr__res_high_po w=0.35 l=1003
xn out bin 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out bin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98

* next inverter
xn2 next out 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 next out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98
cnext next 0 5f

.options method=trap
.control
set num_threads=1
tran 20p 8u 0 20p
meas tran out_min min v(out) from=6u to=8u
meas tran out_max max v(out) from=6u to=8u
meas tran next_min min v(next) from=6u to=8u
meas tran next_max max v(next) from=6u to=8u
echo "out_min = $&out_min"
echo "out_max = $&out_max"
echo "next_min = $&next_min"
echo "next_max = $&next_max"
.endc
"""


def main():
    corners = kit.corners()
    for name in ("ss_cold", "tt"):
        output = kit.run("* plain first stage\n" + kit.header(corners[name]) + STAGE + ".end\n",
                         kit.ROOT / "build" / "plain_stage")[0]
        values = {key: kit.figure(output, key) for key in ("out_min", "out_max", "next_min", "next_max")}
        print(f"{name}: stage {values['out_min']:.3f} to {values['out_max']:.3f} V, "
              f"next inverter {values['next_min']:.3f} to {values['next_max']:.3f} V")


if __name__ == "__main__":
    main()
