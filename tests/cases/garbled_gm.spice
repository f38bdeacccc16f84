* ideal transconductor with a broken element line, for the R_N bench
.subckt sopxo_analog XI XO CLK_RAW PD VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
gm XO VSS XI {gm
c1 XI VSS 6p
.ends sopxo_analog
