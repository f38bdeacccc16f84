* ideal transconductor with a trim bank named and coupled as an extraction writes it, for the model
.subckt bank XI XO T0 T1 T2 T3 T4 T5 VDD VSS
cu0 XI net_1_5_0 1p
rs0 net_1_5_0 VSS 4k
cu1 XO net_2_7_0 1p
rs1 net_2_7_0 VSS 6k
Cw0 net_1_5_0 VSS 30f
Cw1 net_1_5_0 XO 60f
Cw2 XI net_2_7_0 40f
Cw3 net_1_5_0 net_2_7_0 80f
Cw4 net_2_7_0 VDD 25f
.ends bank

.subckt sopxo_analog XI XO CLK_RAW PD VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
gm XO VSS XI VSS 2m
c1 XI VSS 5p
c2 XO VSS 5p
xbank XI XO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS bank
* dc paths only, far above any impedance at 39 MHz
rdc1 XI VSS 1e15
rdc2 XO VSS 1e15
rclk CLK_RAW VSS 1e15
.ends sopxo_analog
