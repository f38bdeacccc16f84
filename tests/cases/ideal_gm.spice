* ideal transconductor in the place of the oscillator, for the R_N bench
.param gm=2m c1=6p c2=6p cp=0.4p
.subckt sopxo_analog XI XO CLK_RAW PD VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
gm XO VSS XI VSS {gm}
c1 XI VSS {c1}
c2 XO VSS {c2}
cp XI XO {cp}
* dc paths only, far above any impedance at 39 MHz
rdc1 XI VSS 1e15
rdc2 XO VSS 1e15
rclk CLK_RAW VSS 1e15
.ends sopxo_analog
