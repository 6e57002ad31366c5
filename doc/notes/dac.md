# Split DAC

## Slow MSB pull-up at ss_1v62_m40

With a 4/2 um first-cut MSB driver, top_m took 30.4 ns to settle and VREF 24 ns
at ss_1v62_m40. The pfet sees only 1.2 V of gate drive, and the unbalanced pull
down also dragged top_m to -0.3 V. The 16-unit pfet is now 12 um (nfet 2 um),
scaled per bit, which settles in 12.9 ns and keeps top_m within -0.19 to 1.29 V.

## MSB weight short in the weights bench

A 5 um hold switch on top_m made the MSB read 0.13 LSB short, because its
junction capacitance is nonlinear and each bit is read over a different voltage
range. The weights bench now holds top_m with a minimum-size switch, and the
deck says why.

## A failed measure could pass

In the dac_settle loop a failed measure kept the previous edge's value. Each
result is now cleared before it is measured, so a failure stops the run.
