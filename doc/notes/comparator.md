# Comparator

## Regular PMOS had no headroom

The pfet_01v8 at L of 0.5 um and more has a threshold near 1 V in the kit's
models, so the bias mirror and the preamplifier pair starved the tail below
1.8 V. The mirror units and the input pair are now pfet_01v8_lvt.

## Start-up branch held the core at a false point

With the pull-up of the start-up branch gated from AVSS it drew 0.5 to 0.7 uA
and held the core at pbias 0.63 V with a current that rose with the supply. Its
gate now sits on the core's NMOS gate node, which cuts it to about 67 nA once
the core runs, and the pull-down is stronger (w=2, l=0.5).

## Timestep too small on the clock edge

ngspice stopped at the falling edge of a 30.25 ns clock pulse driven through
50 ohm into a kit buffer. The comparator bench uses a 30 ns pulse width, which
still gives 31 ns at the half levels. The cause was not isolated.

## Noise before the band limit

The preamplifier read 0.41 mV rms at 125 C without a band limit. A 9.2 fF MIM
on each output halves the bandwidth (still above 40 MHz at ss_1v62_m40) and
brings the estimate to 0.30 mV.

## Gain below the plan

The lvt input pair gives about 12 to 13 of gain per volt of output common mode
at 3 uA, so a gain of 8 would need 0.65 V of output common mode at tt and 0.9 V
at ff_1v98_125, where the pair leaves saturation. The preamplifier is set at
0.5 V and a gain of 5.5, and the latch has a PMOS input pair to suit that
common mode. The comparator still resolves 1 mV in 1.3 ns at ss_1v62_m40.
