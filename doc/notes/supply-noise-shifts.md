# Supply-noise shifts

The supply-noise bench converts three DC inputs (near codes 100, 511 and 923) with
50 mV peak at 1 MHz on AVDD and a 100 mV square wave at 8 MHz on DVDD. The tone
runs at the sample rate and the square wave at half the clock, so every conversion
sees the same phase of both. We therefore name a condition by the tone's phase at
the sampling edge (0, 90, 180 or 270 degrees) and by the clock edges on which the
DVDD square wave switches (the falling ones, where the comparator decides, or the
rising ones, where the DAC switches).

For each input we bisect the two transitions of the code at its ideal centre, quiet
and then in each of the eight conditions. A noisy bisection starts from the quiet
transition +/- 0.5 LSB, the points that the half-LSB row converts, and widens by
1 LSB where both ends read on one side. Each bisection ends in a bracket 1/16 LSB
wide, and a noisy bracket lies on a grid 1/32 LSB off the quiet one, so a shift
reads +/-0.031 when the two transitions lie within about one bracket of each
other and +/-0.094 one bracket further. The tables below are written by
`make supply-noise-shifts` (`CORNER=` names another corner). The conditions are
ranked by their largest shift magnitude, ties by the sum of magnitudes over the
six transitions, then in table order; the first of a corner is the condition
that the convert bench takes with its supply noise on, and the first two are
those that the half-LSB row's mismatch draws run.

The shifts include the bench's numerical resolution. The DVDD source's edges are
breakpoints of the transient, so the quiet runs keep the edge times of the
comparator-edge conditions at zero amplitude, and a control condition,
quiet_dac_edges, moves them to the DAC's edges at zero amplitude: its shift is
numerical alone. (At chgtol 1e-14, before the converter decks took 1e-15, moving
them moved a quiet transition at typical by 0.09 to 0.28 LSB.)

## Results at tt

Run: `make supply-noise-shifts CORNER=tt` on revision 417fdc7 with local changes, finished 2026-12-22 23:01 UTC, nominal draw, schematic with the extracted DAC, the converter decks' settings (chgtol 1e-15, 2 ns step limit).
Shifts are in LSB, noisy transition minus quiet transition, each placed to 1/16 LSB, so a shift is good to
about 1/16 LSB. The quiet column gives the transition in LSB from the ideal code centre of the input.

| Input | Transition | Quiet (LSB) | tone000_comparator | tone000_dac | tone090_comparator | tone090_dac | tone180_comparator | tone180_dac | tone270_comparator | tone270_dac | quiet_dac_edges |
|---|---|---|---|---|---|---|---|---|---|---|---|
| near 100 | 90 to 91 | -0.219 | -0.031 | -0.031 | +0.094 | +0.094 | +0.094 | +0.031 | -0.094 | -0.094 | +0.031 |
| near 100 | 91 to 92 | +0.781 | -0.031 | -0.031 | +0.094 | +0.031 | +0.094 | +0.031 | -0.031 | -0.031 | +0.031 |
| near 511 | 510 to 511 | -0.469 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 |
| near 511 | 511 to 512 | +0.531 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 |
| near 923 | 931 to 932 | -0.844 | +0.031 | +0.094 | -0.031 | -0.031 | -0.031 | -0.031 | +0.031 | +0.094 | +0.031 |
| near 923 | 932 to 933 | +0.156 | +0.031 | +0.031 | -0.031 | -0.031 | -0.031 | -0.031 | +0.031 | +0.031 | -0.031 |

The largest shift is +0.094 LSB, at the transition from code 90 to 91 near 100 in condition tone090_comparator. The largest magnitude in each condition: tone000_comparator 0.031, tone000_dac 0.094, tone090_comparator 0.094, tone090_dac 0.094, tone180_comparator 0.094, tone180_dac 0.031, tone270_comparator 0.094, tone270_dac 0.094. The control without noise moved a transition by at most 0.031 LSB, the numerical part of a shift. Ranked worst: tone090_comparator, then tone180_comparator.

## Results at ss_1v62_m40

Run: `make supply-noise-shifts CORNER=ss_1v62_m40` on revision 417fdc7 with local changes, finished 2026-12-22 23:02 UTC, nominal draw, schematic with the extracted DAC, the converter decks' settings (chgtol 1e-15, 2 ns step limit).
Shifts are in LSB, noisy transition minus quiet transition, each placed to 1/16 LSB, so a shift is good to
about 1/16 LSB. The quiet column gives the transition in LSB from the ideal code centre of the input.

| Input | Transition | Quiet (LSB) | tone000_comparator | tone000_dac | tone090_comparator | tone090_dac | tone180_comparator | tone180_dac | tone270_comparator | tone270_dac | quiet_dac_edges |
|---|---|---|---|---|---|---|---|---|---|---|---|
| near 100 | 90 to 91 | -0.844 | -0.031 | -0.031 | +0.031 | +0.031 | +0.031 | +0.031 | -0.031 | -0.094 | -0.031 |
| near 100 | 91 to 92 | +0.156 | -0.031 | -0.031 | +0.031 | -0.031 | +0.031 | -0.031 | -0.031 | -0.094 | -0.031 |
| near 511 | 510 to 511 | -0.469 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 |
| near 511 | 511 to 512 | +0.469 | +0.031 | +0.031 | +0.031 | +0.031 | +0.031 | +0.031 | +0.031 | +0.031 | +0.031 |
| near 923 | 931 to 932 | -0.156 | +0.031 | +0.031 | -0.031 | -0.031 | -0.031 | -0.031 | +0.031 | +0.031 | -0.031 |
| near 923 | 932 to 933 | +0.844 | -0.031 | +0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | +0.031 | -0.031 |

The largest shift is -0.094 LSB, at the transition from code 90 to 91 near 100 in condition tone270_dac. The largest magnitude in each condition: tone000_comparator 0.031, tone000_dac 0.031, tone090_comparator 0.031, tone090_dac 0.031, tone180_comparator 0.031, tone180_dac 0.031, tone270_comparator 0.031, tone270_dac 0.094. The control without noise moved a transition by at most 0.031 LSB, the numerical part of a shift. Ranked worst: tone270_dac, then tone000_comparator.

## Results at ff_1v98_125

Run: `make supply-noise-shifts CORNER=ff_1v98_125` on revision 417fdc7 with local changes, finished 2026-12-22 23:01 UTC, nominal draw, schematic with the extracted DAC, the converter decks' settings (chgtol 1e-15, 2 ns step limit).
Shifts are in LSB, noisy transition minus quiet transition, each placed to 1/16 LSB, so a shift is good to
about 1/16 LSB. The quiet column gives the transition in LSB from the ideal code centre of the input.

| Input | Transition | Quiet (LSB) | tone000_comparator | tone000_dac | tone090_comparator | tone090_dac | tone180_comparator | tone180_dac | tone270_comparator | tone270_dac | quiet_dac_edges |
|---|---|---|---|---|---|---|---|---|---|---|---|
| near 100 | 88 to 89 | -0.969 | -0.031 | -0.031 | +0.094 | +0.094 | +0.094 | +0.031 | -0.094 | -0.094 | +0.031 |
| near 100 | 89 to 90 | +0.031 | -0.094 | -0.031 | -0.031 | +0.031 | +0.031 | +0.031 | -0.094 | -0.031 | -0.031 |
| near 511 | 510 to 511 | -0.469 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 |
| near 511 | 511 to 512 | +0.531 | +0.031 | +0.031 | +0.031 | -0.031 | -0.031 | -0.031 | +0.031 | +0.031 | +0.031 |
| near 923 | 933 to 934 | -0.031 | +0.031 | +0.031 | -0.031 | -0.031 | -0.031 | -0.031 | +0.031 | +0.031 | +0.031 |
| near 923 | 934 to 935 | +0.969 | +0.031 | +0.031 | -0.031 | -0.031 | -0.031 | -0.031 | +0.031 | +0.031 | -0.031 |

The largest shift is -0.094 LSB, at the transition from code 88 to 89 near 100 in condition tone270_comparator. The largest magnitude in each condition: tone000_comparator 0.094, tone000_dac 0.031, tone090_comparator 0.094, tone090_dac 0.094, tone180_comparator 0.094, tone180_dac 0.031, tone270_comparator 0.094, tone270_dac 0.094. The control without noise moved a transition by at most 0.031 LSB, the numerical part of a shift. Ranked worst: tone270_comparator, then tone000_comparator.
