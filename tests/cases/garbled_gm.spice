* ideal transconductor with a broken element line, for the R_N bench
.subckt sopxo XI XO CLK VDD VDDIO VSS
gm XO VSS XI {gm
c1 XI VSS 6p
.ends sopxo
