# Design failures

Each entry gives what failed, its cause and the fix.

## Plain self-biased inverter at 0.6 V

The reproduction of the published sweep (doc/sweep.md, schematic, tt) gave at most 198 ohm of R_N at 0.6 V, and that only at 5 mm of gate and 80 uA. Cause: the inverter biases itself at its trip point, where the nMOS runs about 0.2 V below its 0.60 V threshold, and its current follows the sum of both thresholds, which moves by a factor of 70 or more between ss_cold and ff_hot. Fix: split DC bias (doc/porting.md), with the nMOS current set by a mirror from VDDIO.

## Sweep widths beyond the model bins

The first sweep stopped with "could not find a valid modelname" at W of 2000 um. Cause: the kit's models are binned, and no bin covers a single device that wide. Fix: the sweep writes wide devices as parallel fingers of at most 50 um, as the product netlists do.
