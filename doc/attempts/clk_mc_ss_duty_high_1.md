# clk_mc_ss_duty_high, first attempt: the revised buffer

Circuit: the squaring buffer as built (four-unit tail, loads of two units a side, 12.6 um driver pMOS, pair gates at NCM 13.6 kohm up the reference) with the shifter's W 4 um pull-downs and L 1 um limiters.

Run: `signoff sim signoff/sopxo.toml osc --corner ss_cold`, extracted amplifier, bias, buffer and shifter, 0.6 V core, 1.98 V I/O, R_S 60 ohm, 10 fixed-seed mismatch samples, 20 settling cycles and 200 measured.

Result: 52.1 to 55.0 % without mismatch and 44.1 to 60.54 % over the samples, the highest in sample 10. The row's limit is 60 %.

Cause: XO clips and lags the inverse of XI, so the common mode of BA and BB differs by 77 mV between the two crossings, which puts about 3 points into the first stage, and the shifter's pull-downs in weak inversion add 1.5 points of sigma.
