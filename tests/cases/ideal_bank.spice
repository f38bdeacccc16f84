* ideal transconductor with a trim plate on each pin, held to ground by a resistor and a capacitor, for the model
* the header gives cua, rsa and cba of the plate on xi, and cub, rsb and cbb of the one on xo
.subckt sopxo_analog XI XO CLK_RAW PD VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
gm XO VSS XI VSS 2m
c1 XI VSS 5p
c2 XO VSS 5p
cp XI XO 0.4p
cua XI PA {cua}
rsa PA VSS {rsa}
cba PA VSS {cba}
cub XO PB {cub}
rsb PB VSS {rsb}
cbb PB VSS {cbb}
* dc paths only, far above any impedance at 39 MHz
rdc1 XI VSS 1e15
rdc2 XO VSS 1e15
rclk CLK_RAW VSS 1e15
.ends sopxo_analog
