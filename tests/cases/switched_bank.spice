* ideal transconductor with six binary trim bits of 100 fF units and kit switches, for the trim curve
.subckt sopxo_analog XI XO CLK_RAW PD VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
gm XO VSS XI VSS 2m
c1 XI VSS 5p
c2 XO VSS 5p
cp XI XO 0.4p
* one switch finger of 1 um and a 1 Gohm holder to vdd per unit
cu0 XI P0 100f
xs0 P0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rh0 P0 VDD 1e9
cu1 XI P1 200f
xs1 P1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rh1 P1 VDD 1e9
cu2 XI P2 400f
xs2 P2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rh2 P2 VDD 1e9
cu3 XI P3 800f
xs3 P3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
rh3 P3 VDD 1e9
cu4 XI P4 1600f
xs4 P4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
rh4 P4 VDD 1e9
cu5 XI P5 3200f
xs5 P5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
rh5 P5 VDD 1e9
* dc paths only, far above any impedance at 39 MHz
rdc1 XI VSS 1e15
rdc2 XO VSS 1e15
rclk CLK_RAW VSS 1e15
.ends sopxo_analog
