.subckt sopxo XI XO CLK VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xcore XI XO XO CLK VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sopxo_core
.ends sopxo

* xf is the feedback resistor's xo end, a separate port only so that the stability bench can break the loop
.subckt sopxo_core XI XO XF CLK VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xamp XI XO NG VDD VSS sopxo_amp
xbias XI XF NG NBIAS NCM VDDIO VSS sopxo_bias
xcaps XI XO NG BA BB VSS sopxo_caps
xbank XI XO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS sopxo_bank
xbuffer BA BB IN INB VDD VSS NBIAS NCM sopxo_buffer
xshifter IN INB CLK VDDIO VSS sopxo_shifter

* estimated wire loads
* 0.1 fF/um of met2 over substrate with fringe, by route length; xi and xo also run to the pins
cwxi XI VSS 30f
cwxo XO VSS 30f
cwxixo XI XO 5f
cwng NG VSS 5f
cwba BA VSS 5f
cwbb BB VSS 5f
cwnbias NBIAS VSS 10f
cwin IN VSS 5f
cwinb INB VSS 5f
cwclk CLK VSS 5f
.ends sopxo_core
