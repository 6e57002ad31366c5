# First conversion after idle

## Failure

Until the reset was changed to hold the converter, reset left both sampling
switches tracking. A tracking switch's boost capacitor leaks through the devices
that sit at zero Vgs with vin across them, and at ff, 125 C and AVDD 1.62 V the
boosted gate falls to the switch's local supply within about 50 us. After a long
reset the first conversion then samples a rising input late: after 50 us of
reset, +1.15 V read 997 against a steady 1016.

## Fix

Reset and the two synchroniser cycles after its release hold the converter:
track is low, the DAC sits at the sampling code and the boost capacitors
recharge from the filtered supply. The third rising edge after the release opens
the six tracking cycles, so every tracking phase follows a hold phase, whatever
the length of the reset.

## Bench

`benches/idle_first.sp`, run by `scripts/idle_bench.py`, starts from the
operating point with rst_n low and the clock stopped. ngspice 45 falls back to a
transient operating point when gmin and source stepping fail, and says so only in
a note, so the bench fails on that note. d_cosim gives the logic no state in the
operating point (every output is low, which is the hold state), so a reset that
left the switches tracking would not show from there. The +1.15 V deck at ff,
125 C and AVDD 1.62 V therefore gives the logic one clock edge at 10 ns, which
loads its reset state, stops the clock for 50 us and only then releases reset.

The fault `tests/faults/track_in_reset.patch` restores the old reset. It read
19 LSB on the hot-low row in the CI runs of a7e27db and f3241a8. With the stop shortened to
30 us, the same fault read 1 LSB (1016 against 1015) and passed, so 50 us stays.

The bench took 5.2 CPU-minutes over its four conditions (tt, ss_1v62_m40,
ff_1v98_125 and the hot-low crossing) on an otherwise idle 8-core machine, with
the decks at the converter board's settings. The 50 us stop costs little, since
the circuit is static through it; the twelve conversions of 2.25 us carry most
of the time.
