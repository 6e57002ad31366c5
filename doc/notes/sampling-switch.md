# Sampling switch and top_l resets

## Boost plate dragged below AVSS

Charging the gate pulled the floating bottom plate of the boost capacitor to
-0.2 V before its input-side switch turned on. The plate is now held on AVSS
for five gate delays after track rises.

## Cascode over 2 V at ss_1v62_m40

The gate-reset cascode's floating source sat a threshold below AVDD, which put
2.08 V across it. A small pfet now parks that node on AVDD while tracking, and
the cascode is six times wider than the reset device.

## Order of the hold start

Grounding the plate early pulled vin while the pass device still conducted, and
grounding it late with a fast gate fall left vin + AVDD across the gate-drive
pfet (2.2 V). The gate now falls through the cascode, slowly enough for the
boosted node to follow it down, and the plate is released after five stages.

## Ringing read as overstress

With trapezoidal integration the sub-nanosecond edges rang and read up to
120 mV of false overstress. The switch benches use `.option method=gear`.

## P-side reset too slow

With a standard pfet, whose gate swings only to VREF, lsb_reset_p took 170 ns
to settle at tt. A pfet_01v8_lvt settles in 87 ns at ss_1v62_m40 and adds 40%
less capacitance to top_l.

## Stress still above 2.03 V at ff_1v98_125

With vin at 1.2 V and the AVDD tone at its peak, the delay inverters and the
bottom-plate reset device overshoot the 2.03 V line by 10 to 70 mV on fast
edges, and on a full-scale input step the pass device sees 2.21 V of Vgs for
under 1 ns. The rows stay open in the pending list. A 0.22 pF boost capacitor
gave 2.08 V on the step at a Ron of 223 ohm, so the boost size needs a decision
against the plan's 0.5 pF.
