# Converter benches

## AVDD at 0 V in the transient

The first whole-converter run read code 0 at every level. The AVDD source was
written as `dc {vdd} sin(0 ...)`, and ngspice takes the sine's offset, not the
DC value, in a transient, so AVDD sat at 0 V with only the tone on it. The
source is now `sin({vdd} {avdd_tone} 1meg ...)`.

## Expression measures under a restricted save

`.meas ... max par('abs(...)')` failed with "no such vector" because the deck
saves only the nodes it needs and the expression vector is not among them. The
switch stress figures of the DR1 deck are now computed in the control block
with `let` and `meas` on the saved nodes.

## The transient ran twice

With both a `.tran` card and `run` in the control block, ngspice in batch mode
ran the whole transient twice. The benches that read codes in a control block
now give the analysis there (`tran 0.5n ...`) and have no `.tran` card.
