.subckt sopxo XI XO CLK READY EN VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xcore XI XO XO CLK_RAW PD VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sopxo_core
xguard EN ON ON_HOLD VDD VDDIO VSS sopxo_guard
xctrl CLK_RAW ON ON_HOLD CLK READY PD VDDIO VSS sopxo_ctrl
cwclkraw CLK_RAW VSS 5f
cwon ON VSS 5f
cwonhold ON_HOLD VSS 5f
cwpd PD VSS 10f
.ends sopxo

* the ctrl reduced to the cells that still switch once READY is up, as the osc and startup benches carry it
.subckt sopxo_running XI XO CLK READY EN VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xcore XI XO XO CLK_RAW PD VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sopxo_core
xguard EN ON ON_HOLD VDD VDDIO VSS sopxo_guard
xctrl CLK_RAW ON ON_HOLD CLK READY PD VDDIO VSS sopxo_ctrl_clock
cwclkraw CLK_RAW VSS 5f
cwon ON VSS 5f
cwonhold ON_HOLD VSS 5f
cwpd PD VSS 10f
.ends sopxo_running

* the analog blocks alone, with pd and clk_raw as pins, for the small-signal benches
.subckt sopxo_analog XI XO CLK_RAW PD VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xcore XI XO XO CLK_RAW PD VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sopxo_core
.ends sopxo_analog

* xf is the feedback resistor's xo end, a separate port only so that the stability bench can break the loop
.subckt sopxo_core XI XO XF CLK_RAW PD VDD VDDIO VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xamp XI XO NG VDD VSS sopxo_amp
xbias XI XF NG NBIAS NCM PD PDB VDDIO VSS sopxo_bias
xcaps XI XO NG BA BB VSS sopxo_caps
xbank XI XO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS sopxo_bank
xbuffer BA BB IN INB VDD VSS NBIAS NCM PD PDB VDDIO sopxo_buffer
xshifter IN INB CLK_RAW PD VDDIO VSS sopxo_shifter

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
cwpdb PDB VSS 10f
.ends sopxo_core
