# clk_mc_ss_duty_high, second attempt: wider pull-downs with longer limiters

Circuit: the revised buffer with the shifter's pull-downs widened to W 8 um (xn, xnb) and its limiters lengthened to L 2 um (xl, xlb).

Runs: the osc bench on the schematic at ss_cold, 0.6 V, 1.98 V, R_S 60 ohm over 10 seeds, then `signoff sim signoff/sopxo.toml osc --corner ss_cold` on the extracted netlists with the shifter drawn to these sizes.

Result: on the schematic the duty sigma fell from 2.2 to 1.7 points, but the extracted run gave 43.6 to 70.2 % over the 10 samples and only 27 of 200 CLK cycles at 0.6 V, 1.62 V, R_S 60 ohm.

Cause: the larger pull-down gates and the drawn wiring on IN and INB slow the shifter's inputs, and the longer limiter slows the pull-up at 1.62 V. The shifter went back to W 4 um and L 1 um.
