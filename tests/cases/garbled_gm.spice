* ideal transconductor with a broken element line, for the R_N bench
.subckt sopxo XI XO CLK VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
gm XO VSS XI {gm
c1 XI VSS 6p
.ends sopxo
