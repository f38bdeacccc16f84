* ideal transconductor with a known output conductance, for the model
.param gm=2m gds=0.2m c1=6p c2=6p cp=0.4p
.subckt sopxo_analog XI XO CLK_RAW PD VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
gm XO VSS XI VSS {gm}
rds XO VSS {1 / gds}
c1 XI VSS {c1}
c2 XO VSS {c2}
cp XI XO {cp}
* dc paths only, far above any impedance at 39 MHz
rdc1 XI VSS 1e15
rclk CLK_RAW VSS 1e15
.ends sopxo_analog
