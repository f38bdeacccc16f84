# Design failures

Each entry gives what failed, its cause and the fix.

## Plain self-biased inverter at 0.6 V

The reproduction of the published sweep (doc/sweep.md, schematic, tt) gave at most 198 ohm of R_N at 0.6 V, and that only at 5 mm of gate and 80 uA. Cause: the inverter biases itself at its trip point, where the nMOS runs about 0.2 V below its 0.60 V threshold, and its current follows the sum of both thresholds, which moves by a factor of 70 or more between ss_cold and ff_hot. Fix: split DC bias (doc/porting.md), with the nMOS current set by a mirror from VDDIO.

## Sweep widths beyond the model bins

The first sweep stopped with "could not find a valid modelname" at W of 2000 um. Cause: the kit's models are binned, and no bin covers a single device that wide. Fix: the sweep writes wide devices as parallel fingers of at most 50 um, as the product netlists do.

## CLK duty of the split-biased buffer

The buffer holds the first stage's pMOS gate (BINP) with a charge pump. Its source is always on, and its sink of twice the reference current is switched by the buffer's own INB, so the pump output rests where the charge at the sink gates balances. The osc bench on the schematic gives 46.5 to 48.1 % at tt, but 39.96 % at ss_cold with 0.6 V core, 1.98 V I/O and R_S 60 ohm, and 38.8 % in one of the ten mismatch samples at tt. Cause: the loop balances charge at the sink gates rather than at CLK, so the skew that the IN/INB aligner leaves, about 2.8 ns at ss_cold, is outside the loop, and the pump's ratio devices of 0.42 by 0.5 um mismatch by about 9 % per sigma. Fix: not found yet. The rows clk_duty_low and clk_mc_duty_low stand in signoff/pending. Four other pumps were simulated on the osc bench (schematic) and failed as below, so the product keeps this one.

| Pump | Result | Cause |
|---|---|---|
| Sink switched from CLK through a core-domain inverter | 50 to 54 % at tt with mismatch, 25 to 33 % at ss_cold, 61 to 68 % at 0.8 V, 157 of 200 cycles at ss_cold, 0.8 V | the sensing inverter sees CLK from the 1.8 V domain, and its trip point moves with the core supply and corner |
| Pump run from VDDIO with a 1.8 V switch and W 8, L 2 um sinks | duty 36 to 80 % across corners, about 12 uA and 110 uW | the thick switch is slow at 0.6 V drive, and its current spends most of the power budget |
| Sinks of W 2, L 4 um with pMOS of W 8, L 1 um | 32 to 46 % | charge sharing on the long sink gates, 80 mV of ripple on the pump output |
| Wider sink-gate drivers | 45.7 % at tt, 35 % at ss_cold | faster sink edges moved the balance point further from CLK's duty |

A pump that takes equal source and sink currents differentially from IN and INB, with ratio devices of 20 um^2 or more, is the next candidate.

## Buffer duty loop with no crystal signal

With the crystal at rest, the startup bench (schematic, tt) shows CLK toggling 73 times in the last 10 us and BINP swinging from 0.294 to 0.367 V. Cause: the pump, the inverter chain and the sink switch form a loop with an integrator and high gain, which relaxes at about 3.6 MHz when no clock holds it. Fix: not built. A preset of the pump output and a CLK gate released by an amplitude detector or an edge count are planned with the pump above. The row startup_buffer stands in signoff/pending.
