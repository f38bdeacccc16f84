# clk_mc_ss_duty_high, third attempt: wider pull-downs alone

Circuit: the revised buffer with the shifter's pull-downs widened to W 8 um (xn, xnb) and the limiters kept at L 1 um.

Run: `signoff sim signoff/sopxo.toml osc --corner ss_cold` on the extracted netlists with the shifter drawn to these sizes, 0.6 V core, 1.98 V I/O, R_S 60 ohm, 10 fixed-seed mismatch samples, and the sustain run at 0.6 V, 1.62 V, R_S 60 ohm.

Result: 200 CLK cycles in every case of the osc bench, but 44.5 to 65.7 % over the mismatch samples, and 135 of 200 cycles in the sustain run.

Cause: the larger pull-down gates slow IN and INB. The shifter went back to W 4 um.
