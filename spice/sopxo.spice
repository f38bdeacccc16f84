.subckt sopxo XI XO CLK VDD VDDIO VSS
xamp XI XO NG VDD VSS sopxo_amp
xbias XI XO NG NBIAS VDDIO VSS sopxo_bias
xcaps XI XO NG BIN VSS sopxo_caps
.ends sopxo
