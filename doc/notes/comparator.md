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
still gives 31 ns at the half levels. The cause was not isolated. The input
charge bench stopped the same way on a first clock edge at 201.25 ns, so its
clock edges sit on whole nanoseconds.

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

## Input charge changed with the input

While tracking, the preamplifier outputs sat at their rails for any input
beyond about ±0.15 V, and near the common mode only at the last decisions. The
gate charge of the input pair on top_m was therefore different at the sampling
instant and at the last decision, by input and by sign, which matches the odd
linearity error of the converter at tt and the step across mid-scale at
ff_1v98_125.

The preamplifier now has a `track` input. While track is high, an nfet holds
the tail within a few mV of AVSS and takes the mirror current, so both input
devices are off at the sampling instant for every input. The clamp is driven
by two inverters on AVDD and opens about 1 ns after the sampling switches are
off. The tail then rises on the mirror current and the outputs reach their
common mode well before the first decision.

The preamp_charge bench integrates the current each comparator input takes
from its 1.7 pF top node, from the moment its pass device is off to the rising
clock edge of the tenth decision, for 11 differential inputs from -1.2 V to
+1.2 V. The differential charge, after a two-point fit through the end inputs,
is divided by 1.7 pF and the LSB (2.4 V/1024). Schematic, signoff sim, one run
a corner:

| Corner | Before | After |
|---|---|---|
| tt | 0.503 LSB | 0.0097 LSB |
| ss_1v62_m40 | 0.049 LSB | 0.016 LSB |
| ff_1v98_125 | 0.560 LSB | 0.014 LSB |

The whole converter at tt (schematic, signoff sim convert) now reads 0.36 LSB
after the fit, largest at code 832, against ±0.57 LSB before.

The before figures come from the first version of the bench (150 ns of
tracking, pass device taken as off when its gate reaches top_m), since the
final bench needs the track pin. The worst residuals before the change sat at
±0.6 V (tt and ff) and ±0.3 V (ss).

## Pair n-well on the clamped tail

To keep the gate-to-well voltage of the clamped pair within 2.03 V for a leg
at -50 mV, we first tied the pair's n-well to the tail. The charge error at tt
then rose to 0.23 LSB: with the well on the clamped tail, the off channel
accumulates above about 0.7 V of input, and its capacitance grew from 11 fF
to 26 fF per device across the input range. The pair now has its own n-well,
pulled up to a threshold below AVDD by an nfet follower. The channel stays
depleted while tracking, and the gate-to-well voltage is at most 1.6 V there.
The follower only pulls up, so the rising tail kicks the well to near AVDD
during a conversion (2.09 V at ff_1v98_125 with AVDD at 2.03 V), when the
device with the low gate is inverted.

## Clamp drive above AVDD

With long devices setting the delay (l=4 in the second inverter, then in the
first), the clamp gate kicked to 2.09 V at tt and trackb to -0.54 V, through
the gate overlap of those devices. With minimum inverters alone, the clamp
opened about 0.2 ns before the pass devices were off at ff_1v98_125. The inverters
are now minimum size and the delay comes from a 35 fF MIM on each of trackb
and the clamp gate.

With AVDD held at 2.03 V, DVDD at 2.08 V and a leg at -50 mV (ff_1v98_125,
scratch run of the charge bench), the clamp's gate-to-drain voltage is at most
2.030 V, but its gate still overshoots to 2.038 V when trackb rises and trackb
to 2.035 V when track rises. The first inverter's nfet sees track at DVDD
(2.08 V) on its gate, as the input inverter of the sampling switch does.

## Sampling instant at a 0 V leg

A leg at 0 V never takes its pass-device gate below top_m, so the crossing at
zero gate-source voltage was not found. The bench takes the pass device as off
when its gate is 0.15 V above top_m.

## Start-up from the degenerate point

The bias_startup row reads the 90% point from the start of the 10 us ramp. The
bench also starts a copy with the core forced to zero current (`.ic`, pbias on
AVDD) on a settled supply, and a copy on a 100 ns ramp. Both overshoot once
the kick device fires, so their time is the last moment the tail current lies
outside 10% of its final value, counted from when the supply has settled.
Schematic, signoff sim:

| Corner | 10 us ramp, from its start | Forced zero current | 100 ns ramp, after its end |
|---|---|---|---|
| tt | 7.42 us | 0.107 us | 0.045 us |
| ss_1v62_m40 | 8.56 us | 0.103 us | 0.125 us |
| ff_1v98_125 | 6.44 us | 0.090 us | 0.145 us |

## Input charge that moved with the step limit

The input-charge bench first integrated the current into each comparator input.
At tt that integral moved with the step limit (0.80 fC at the -1.2 V input with
20 ps, 1.42 fC with 0.1 ns, 1.24 fC with 0.2 ns), because the kickback spikes of
ten decisions are summed into it. The bench now carries reference legs (the same
switches, stand-ins and DAC steps without the comparator, from a track buffer of
their own) and reads the charge as the difference of the two top nodes 1 ns
before the tenth decision, times the 1.7 pF of the stand-in. That is what the
converter sees. Its figure against the step limit, signoff sim, schematic, CPU
time of one corner:

| Step limit | tt | ss_1v62_m40 | ff_1v98_125 | CPU |
|---|---|---|---|---|
| 0.5 ns | 0.114 (erratic) | not run | not run | 37 s |
| 0.2 ns | 0.0033 | 0.086 | 0.0064 | 68 s |
| 0.1 ns | 0.0041 | 0.023 | 0.017 | 133 s |
| 0.05 ns | 0.021 | not run | not run | 210 s |
| 0.02 ns | 0.0049 | not run | not run | 471 s |

At 0.2 ns the residual at ss_1v62_m40 jumped at one input (-0.9 V), a numerical
point rather than a smooth curve, so the bench runs at 0.1 ns, where every
corner gives a smooth residual. The figure does not settle to better than about
0.02 LSB, well inside the row's 0.1 LSB.

## Latch misread at a coarse step

A first comparator offset deck ramped the input over 49 decisions with a step
limit of 0.2 ns. At ff_1v98_125 the latch took 10 mV of input for the wrong sign
in runs of ten and fifteen decisions, and at 0.5 ns it did so at tt too. With a
20 ps step the same decision is right: the preamplifier output and the latch
drains move the right way, and only the coarse integration of the first 0.3 ns of
regeneration lost the sign. The offset deck now bisects over ten single decisions
from the operating point with a 50 ps limit, which reads 0.04 mV nominal at every
corner and costs about 7 CPU-seconds. The converter decks keep their 2 ns limit,
because their codes were compared at tt with 0.25 ns and agree. At ss_1v62_m40
and ff_1v98_125 two of the 32 codes of each corner differ between the two
limits (see the converter bench notes), each at an input within a quarter LSB of
its transition.
