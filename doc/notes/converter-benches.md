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

## Cost of a converter transient

A clean clone of main took 856 s of wall time and 108 CPU-minutes for CI on an
8-core machine, where about 12 minutes had been recorded. Two things made the
converter transients expensive.

- ngspice runs its model evaluation on two OpenMP threads unless told otherwise,
  and the converter decks never set `num_threads`. On a busy machine the second
  thread costs CPU time and saves little wall time.
- With `tran 0.5n T` and no step limit given, ngspice limited its step to the
  0.5 ns print step and took many rejected points at the logic edges.

We timed the quiet deck of supply_noise (3.6 us) and the convert deck (8.6 us, four
offsets) at tt, one process a deck, with `/usr/bin/time` (user seconds). The last
column is taken from the convert deck where it was run, else from the quiet deck.

| Settings | supply_noise quiet | convert, per deck | CPU-s per simulated us |
|---|---|---|---|
| as committed (two threads, no step limit) | 106.6 | not run | 29.6 |
| `num_threads=1`, no step limit | 67.7 | 174 to 191 | 20.9 |
| `num_threads=1`, step limit 0.25 ns | not run | 135 to 136 | 15.8 |
| `num_threads=1`, step limit 1 ns | not run | 99 to 100 | 11.6 |
| `num_threads=1`, step limit 2 ns | not run | 86 to 87 | 10.1 |
| `num_threads=1`, step limit 5 ns | 53.5 | 90 to 98 | 11.0 |
| `num_threads=1`, step limit 2 ns, reltol 1e-4 | not run | 124 to 126 | 14.5 |
| `num_threads=1`, step limit 10 ns, trtol 10 | 45.6 | 127 to 140 | 15.6 |

Every run with an explicit step limit from 0.25 ns to 5 ns, and the run with a
tenfold tighter reltol, gave the same 32 codes of the convert bench. The runs
without a step limit differed from them by one code at five of the 32 conversions
(offset -3/8 LSB at the levels of codes 192, 704 and 960, offset +3/8 LSB at those
of codes 64 and 832), all inputs within 3/8 LSB of a transition. We take the
converged codes as the reference, so the default was the less accurate setting.
trtol 10 changed no code of the supply_noise deck but cost more in the convert deck
and was dropped.

The converter decks (convert, supply_noise, overrange, power) now set
`num_threads=1` and a 2 ns step limit. That cuts the CPU time of a converter
transient from 29.6 to 10.1 CPU-seconds per simulated microsecond, about a third.

## Interpolated codes compared for equality

The first over-range deck counted a failure although its codes read 1023, 511, 0
and 511. `meas ... find code at=` interpolates between two time points, and
1023 weighted by a and by 1 - a does not always add up to exactly 1023 in floating
point, so `code_0 <> 1023` was true. The deck now compares each code with half a
code of margin.

## Supply-noise inputs at code centres

Three inputs at code centres let a disturbance of up to 1.5 LSB pass as a one-code
move. The bench now bisects, quiet, for the first transition above each ideal
code centre, over a span of 1.5 LSB down to 3/32 LSB, in five rounds of one 3.6 us
deck, and converts just above the transition at two inputs and just below it at
the third. A first version started from a 2 LSB window with a deck at each end; it
took one deck more for the same result, which cost about 5 CPU-minutes over the
nine supply-noise runs of CI.
It prints the position of each transition beside the shift, so that the mismatch
row shows its draws.

## CI past its CPU budget

With the model, the logic bench and the flow added, a clean clone took
154.0 CPU-minutes for CI (153.9 user, 1.1 system) against the budget of 120,
in 20.5 minutes of wall time. Two causes stood out.

- signoff keeps every core busy with one run each, and the command benches ran
  their decks side by side on top of that (five decks for each model run, four
  for convert), up to about 40 ngspice processes on 8 cores. The same convert
  deck took 89 CPU-seconds alone and about 122 in CI. `spicedeck.run` now runs a
  command bench's decks one after the other unless told otherwise.
- Several decks spent time that no figure used. The converter decks ran 350 ns
  past the valid pulse of their last conversion, the bootstrap bench simulated a
  second conversion and a capacitance copy that only its AC reading needs, the
  DAC settling bench stepped at 20 ps, the DR1 deck at 0.25 ns, and the model's
  ramp moved its input every 0.25 ns although the model takes it as linear
  between changes.

We compared every changed bench with its earlier setting before taking it:

| Change | Figures | CPU |
|---|---|---|
| KLU in the converter decks | convert codes equal at tt and ff_1v98_125; at ss_1v62_m40 one code of 32 moved (level 64 at -1/8 LSB, 54 against 55), which moves the linearity figure there from 0.21 to 0.11 LSB | 89 s against 99 s a convert deck |
| Converter decks end 50 ns after the last valid pulse | codes read at the same valid pulse | 8 % of supply_noise, 3.5 % of convert |
| DAC settling at a 0.1 ns limit | settling times within 2 ps at every corner | 10 s against 31 s a run |
| DR1 deck at a 1 ns limit | largest Vgd 1.6 mV higher at ff_1v98_125 | 48 s against 80 s a run |
| Bootstrap bench reads the first conversion | Ron and droop equal, pedestals within 0.16 mV | 11 s against 15 s a run |
| Model ramp moves once a clock period | codes equal | 1.3 s against 8.2 s |

Tried and dropped: reltol of 2e-3 (25 % faster, but four of the eight convert
codes moved by one), abstol of 1e-10 (slower, one code moved), gear integration
in the convert deck (117 s against 89 s), and a looser reltol in the DAC weights
bench (5 % faster, not worth the change). The next clean clone took 132.9
CPU-minutes with the first cause fixed and KLU, and 104.6 CPU-minutes (16.1
minutes of wall time) with all of the above. A second clean clone of the same
tree took 89.2 CPU-minutes and 14.1 minutes, with the same figures, so a run's
CPU time moves by about 15 % from one run to the next.

## Step limit at the slow and fast corners

The 2 ns step limit was first compared with 0.25 ns at tt only. After the latch
misread of the comparator offset deck, we ran the convert bench at ss_1v62_m40 and
ff_1v98_125 with a 0.25 ns limit as well (`signoff sim`, KLU, schematic blocks and
the extracted DAC) and compared its 32 codes a corner with those of the CI run.
Two codes a corner differ by one: at ff_1v98_125 level 704 at -3/8 LSB (708
against 709) and level 576 at -1/8 LSB (578 against 577), at ss_1v62_m40 level 64
at -1/8 LSB (55 against 54) and level 576 at +1/8 LSB (578 against 577). Each of
these inputs has a neighbouring offset, a quarter LSB away, that reads the other
code, so the inputs lie within a quarter LSB of a transition, and the bench
resolves the transitions to about that. The linearity figure reads 0.18 LSB at
both corners with 0.25 ns, against 0.14 and 0.11 LSB with 2 ns, far inside the
2 LSB limit. The CI decks keep 2 ns.

## Resolution of the converter decks

A code near a transition flips for any numerical shift larger than its distance
from it, so the converter decks are judged on bisected transitions, never on
codes. `make resolution` (`scripts/resolution_study.py`, bench `resolution` of
`benches/resolution.toml`, deck `benches/resolution.sp`) converts one DC input a
deck: reset in hold, six tracking cycles and ten decisions, 1.25 us. At each
corner it first converts eight inputs a quarter LSB apart around the centres of
codes 448 and 576 and centres a window of one LSB on the step nearest each. Then,
for each setting, two rounds of eight decks side by side narrow each window
eightfold a round, to 1/64 LSB, and the sixteen codes of each bisection must rise
monotonically with the input. A setting passes when, at every corner, both of its
transitions sit within 1/32 LSB of those of the same setting with every tolerance
and the step limit tightened fourfold. The settings (`scripts/numerics.py`) are
tried in turn until one passes:

| Setting | Step limit, reltol, vntol, abstol, chgtol |
|---|---|
| ci | 2 ns, 1e-3, 1e-6, 1e-12, 1e-14 (ngspice's defaults with the 2 ns limit, which the decks ran before) |
| chg15 | as ci, with chgtol 1e-15 |
| ci/4, chg15/4 | every tolerance and the step limit four times tighter |

We ran `make resolution` on 2026-12-22, on the tree of commit d81830b, with the
schematic blocks and the extracted DAC. It took 26 minutes of wall time and 145 CPU-minutes on 8 cores,
and stopped at chg15, the first setting that passed. Transitions in LSB above
the centre of code 511.5, each the middle of its last bracket of 1/64 LSB (level
448 sits at -63.5 and level 576 at +64.5):

| Corner | Level | ci | ci/4 | Move | chg15 | chg15/4 | Move |
|---|---|---|---|---|---|---|---|
| tt | 448 | -63.531, not monotonic | -63.547 | +0.016 | -63.547 | -63.547 | 0 |
| tt | 576 | +64.594 | +64.531 | +0.063 | +64.531 | +64.531 | 0 |
| ss_1v62_m40 | 448 | -63.672 | -63.656 | -0.016 | -63.656 | -63.656 | 0 |
| ss_1v62_m40 | 576 | +64.691, not monotonic | +64.609 | +0.082 | +64.609 | +64.609 | 0 |
| ff_1v98_125 | 448 | -63.375 | -63.375 | 0 | -63.375 | -63.375 | 0 |
| ff_1v98_125 | 576 | +64.359 | +64.375 | -0.016 | +64.391 | +64.391 | 0 |

- ci fails. Two transitions move by 0.063 and 0.082 LSB under fourfold
  tightening, and two bisections are not monotonic: at tt the codes of level
  448 alternate between 446 and 447 over 0.11 LSB, and at ss_1v62_m40 those of
  level 576 over 0.03 LSB.
- chg15 passes. Its transitions equal those of chg15/4 to the bracket at every
  corner, all twelve bisections are monotonic, and they equal those of ci/4
  but for one bracket (1/64 LSB) at ff_1v98_125, level 576. Tightening the
  charge tolerance alone does what tightening everything fourfold does.

CPU time per simulated microsecond, from the same runs with eight to eleven
ngspice processes on the 8 cores, so each figure is high by up to a third:

| Setting | tt | ss_1v62_m40 | ff_1v98_125 |
|---|---|---|---|
| ci | 7.7 | 6.9 | 7.7 |
| ci/4 | 14.3 | 15.6 | 15.8 |
| chg15 | 10.2 | 13.8 | 16.2 |
| chg15/4 | 20.4 | 30.1 | 31.4 |

Every converter deck now runs chg15: `benches/converter_board.sp` sets chgtol
1e-15, and the decks keep their 2 ns step limit (dr1_top_l its 1 ns). That covers
convert, agreement, supply_noise with its mismatch draws, overrange, power and
dr1_top_l through the board, and idle_first, which has a board of its own, sets
the same chgtol in its control block. The resolution deck overrides the board in
its control block with each setting it tries. The convert bench at tt with
chg15 took 105 CPU-seconds a deck of 8.3 us with four decks side by side (about
12.6 CPU-seconds per simulated microsecond), against 89 seconds alone with ci.

### The agreement bench on the new setting

The datasheet had explained the model's one-code differences at levels 448 and
576 by transitions within a quarter LSB of those inputs. With chg15 the study
places the transistor converter's transitions at tt 0.047 LSB below the centre
of level 448 (446 to 447) and 0.031 LSB above that of level 576 (577 to 578),
each to 1/64 LSB. The agreement bench converts both centres at offset 0, so the
transistors read 447 and 577 there, each input less than a twentieth of an LSB
from its transition. A model whose transition lies a twentieth of an LSB to the
other side reads one code apart, so the explanation holds, and more tightly
than before.

### The sampling switch's stress bench

The stress bench of the sampling switch (`benches/bootstrap_stress.sp`) reads
the peak |Vgs|, |Vgd| and |Vds| of every device, 66 figures and their three
maxima, which the sample_switch rows hold at 2.03 V. It had run gear with a
0.1 ns step limit and ngspice's default tolerances. We judged it like the
converter decks, asking every printed figure to move by less than 5 mV when the
settings are tightened fourfold, and ran it through scratch copies with
`signoff sim` on 2026-12-22. With the step limit alone:

| Step limit | tt: vgs, vgd, vds max | ss_1v62_m40 | ff_1v98_125 | Largest move of any figure to the next step | CPU-s a corner |
|---|---|---|---|---|---|
| 0.1 ns | 1.891, 1.841, 1.891 V | 1.713, 1.802, 1.948 V | 1.990, 1.999, 1.952 V | 119 mV | 6 |
| 25 ps | 1.894, 1.852, 1.894 V | 1.730, 1.810, 1.978 V | 2.006, 2.013, 1.955 V | 66 mV | 22 |
| 6.25 ps | 1.894, 1.878, 1.943 V | 1.738, 1.811, 2.007 V | 2.003, 2.003, 1.955 V | 12 mV | 85 |
| 1.5625 ps | 1.894, 1.882, 1.948 V | 1.740, 1.811, 2.013 V | 2.003, 2.003, 1.955 V | 1.2 mV | 346 to 380 |
| 0.39 ps | 1.894, 1.882, 1.948 V | 1.740, 1.811, 2.013 V | 2.003, 2.003, 1.955 V | | 1578 to 1653 |

The step limit alone passes at 1.5625 ps, at about 1100 CPU-seconds for the
three corners. Because the peaks come from sub-nanosecond edges, we tightened
the truncation-error control with the step instead:

| Setting | Step limit, trtol, reltol | Largest move of any figure under fourfold tightening | Largest difference from 0.39 ps | CPU-s a corner |
|---|---|---|---|---|
| a | 0.1 ns, 1, 1e-4 | 11.2 mV (delay chain); the three maxima 4.4 mV | 5.4 mV (the maxima) | 7 to 9 |
| a/4 | 25 ps, 0.25, 2.5e-5 | 1.45 mV | 1.8 mV | 25 to 28 |
| a/16 | 6.25 ps, 0.0625, 6.25e-6 | | | 93 to 96 |

The bench now runs a/4, the cheapest setting whose every figure passes, with
gear integration as before. Its maxima are those of 0.39 ps within 2 mV at
every corner. The old setting had understated them. The highest figure is now
|Vds| of gate_cascode in the step copy at ss_1v62_m40, 2.013 V, 65 mV above its
old reading and 17 mV below the limit. The largest |Vgs| at ff_1v98_125 is
2.003 V, in the first delay inverter, whose gate is the buf_2 on DVDD
overshooting 1.98 V. The pass device itself peaks at 1.72 V of |Vgs| there, so
the 1.989 V read earlier at 0.1 ns was never the pass device.


## CPU time of the supply-noise rows

The supply-noise bench in CI runs nine times (three corners, each without
mismatch and with two draws). Each run bisects its three transitions in five
quiet decks and converts its inputs in two noisy decks: 21 conversions, 22.75 us
of transient. `signoff sim signoff/yelcap_sar.toml supply_noise` at the three
corners side by side (nine runs on 8 cores, 2026-12-22, revision 417fdc7) took
790, 818 and 796 CPU-seconds a corner, 40 CPU-minutes in all, about 11.7
CPU-seconds per simulated microsecond.

The half-LSB rows add, at each corner, one deck of six conversions (6.25 us)
for each of the eight noise conditions without mismatch, and two such decks to
each draw: 150 us and 75 us of transient, about 44 CPU-minutes at the same
rate. The convert bench with supply noise adds four decks of 8.3 us at each
corner, about 20 CPU-minutes. The last CI run took 101.9 CPU-minutes, so both
would take CI to about 165 against its budget of 150. The half-LSB rows alone
would take it to about 146, and a fault aimed at them reruns the bench at the
three corners without mismatch, about 43 CPU-minutes more.

Three ways to make the half-LSB conversions cheaper were tried or costed:

1. The integration and step control. On a 1.3 us slice of the quiet
   supply-noise deck at tt, four copies side by side, trapezoidal integration
   (the decks' setting) took 14.3 CPU-seconds, gear 20.7, gear with maxord=2
   16.1, and `bypass=1` 42.1 (four times the time points, a third of them
   rejected). Together with the step limits and trtol of "Cost of a converter
   transient" and the gear and reltol runs of "CI past its CPU budget", no
   setting was cheaper than the one that "Resolution of the converter decks"
   chose.
2. Fewer transients. A deck holds one condition's six conversions after 0.25 us
   of reset and tracking, 4 % of its length, which is all that sharing a
   transient between conditions could save.
3. Fewer conversions. The quiet search is already shared with the
   specification's row, and each draw runs only the two worst conditions. One
   condition a draw would save about 7 CPU-minutes, which still leaves CI at
   about 139 CPU-minutes with the half-LSB rows and without their fault or the
   linearity rows with noise.

The linearity rows with supply noise (`convert_noise`) therefore run in CI, and
the half-LSB rows run outside it, in `benches/noise_margin.toml`, by `make
noise-margin`; `signoff/pending` keeps them open. `make supply-noise-shifts`
(about 33 minutes of wall time on 8 cores, nine decks side by side) bisects the
shifts themselves (the note "Supply-noise shifts").

## A slip between the two supply-noise limits

A fault for the half-LSB row must move a transition by more than half an LSB
under supply noise while the specification's row, which reads whole codes beside
each transition, still passes. We tried four slips on patched copies of the tree
at d6e74c5 with `signoff sim benches/noise_margin.toml supply_noise_half --corner
tt --samples 0` (2026-12-22, nominal draw):

| Slip | Quiet transitions (LSB from the code centres) | supply_noise, whole codes | half_lsb_moves |
|---|---|---|---|
| none (make noise-margin) | +0.797, +0.516, +0.141 | 1 | 0 |
| top_m_p's 30 um of met4 over the DVDD rail: 3 fF to DVDD for 3 fF to AVSS | +0.797, +0.516, +0.141 | 1 | 0 |
| the same over 150 um: 15 fF to DVDD | +0.234, +0.516, +0.703 | 1 | 0 |
| the preamplifier's clamp drive (both inverters) on DVDD and DVSS | +0.797, +0.516, +0.141 | 1 | 0 |
| top_m_p 150 um along the AVDD strap: 15 fF to AVDD | +0.234, +0.516, +0.703 | 0 | 1: 89 to 90 moved down in tone270_comparator |

The DVDD square wave moved no code half an LSB from a transition even through 15
fF onto one top plate; why was not isolated. The AVDD tone through the same 15 fF
did, in one of the eight conditions, while the specification's row read no shift.
That slip is the fault `top_m_along_avdd` of `benches/noise_margin.toml`. It is
aimed at the half-LSB row, which runs outside CI. With `--only faults`,
signoff's faults check first reruns every row of the configuration one at a
time for its clean figures, so `make noise-margin-signoff` runs the whole
configuration instead. On 57495f4 (2026-12-23, 54 minutes of wall time on 8
cores: spec 1624 s, faults 1564 s) it ended in SIGNOFF PASS: the half-LSB rows
moved no code, and the fault moved 2 codes at ff_1v98_125 (88 to 89 down in
tone270_comparator and tone270_dac), 1 at tt (89 to 90 down in
tone270_comparator) and none at ss_1v62_m40, while the specification's row read
0 at all three.

## DNL at the major carries

The eight levels of the linearity rows avoid the major carries, and the model's
DNL takes its comparator offset from a steadily clocked comparator. The DNL bench
(`scripts/dnl_bench.py`, deck `benches/dnl.sp`, rows `dnl_major_carries_typical`
and `dnl_major_carries_corners`) measures the widths of codes 255, 256, 511,
512, 767, 768, 479 and 480 on the whole transistor converter with the extracted
DAC, at the board's settings (chgtol 1e-15, 2 ns step limit).

- Each transition is bracketed by the converter's own codes: a conversion that
  reads k or more lies above transition k, one that reads less lies below, and
  every bracket ends at most 1/16 LSB wide (planned at 0.95 of that, since the
  LSB that judges it is measured at the end). A width is the difference of two
  bracket middles, good to 1/16 LSB. The LSB is the end-point LSB of
  transitions 255 and 769.
- The residue that top_m holds 0.75 ns before the comparator fires in each
  cycle only places the transitions. The first round converts each transition's
  prior, (k - 512) times an LSB recorded for the corner. From the residue of the
  cycle that sets a transition, with the comparator's threshold taken as zero
  without mismatch (the middle of its bounds with mismatch), the next round
  converts one input a full bracket from a conversion that lies within half a
  bracket of the placed transition, or two inputs half a bracket either side of
  it. All of a round's conversions are one deck.
- A conversion whose residues stray more than 16 LSB from its own code's trial
  levels on an ideal DAC fails the bench (see the next section).
- The bench also compares the comparator's threshold at the first decision,
  minus the mean cycle-0 residue of the two conversions that bracket transition
  512, with that of the last decision, the same for the eight odd transitions.

### The check against a plain bisection

`make dnl-check` runs the bench at tt without mismatch beside `dnl_plain`, which
converts both ends of a window of +/- 1 LSB about transitions 511 and 512 and then
halves each bracket once a deck, to 1/64 LSB or less, and compares the two. Run on
c9e2d63 with the fix of 7bd072b (2026-12-23, schematic blocks with the extracted
DAC):

| Transition | DNL bench | Plain bisection | Difference |
|---|---|---|---|
| 511 | -2.22362 mV | -2.28099 mV | +0.0250 LSB |
| 512 | -0.06798 mV | -0.00895 mV | -0.0258 LSB |

The bench's brackets are 0.059 LSB wide and the plain ones 0.008 LSB, so both
transitions agree within their brackets, and within the 1/16 LSB that the check
asks. The plain bisection took 18 conversions in 8 decks (190 CPU-seconds), the
bench 24 in 2 (235 CPU-seconds) for all twelve transitions.

### Cost, and the draws outside CI

A conversion costs about 10 CPU-seconds per simulated microsecond alone at every
corner (12 conversions, 12.25 us: 122, 123 and 117 CPU-seconds at tt, ss_1v62_m40
and ff_1v98_125), and a deck adds 0.25 us to its conversions. Every transition
needs at least two conversions, one either side within 1/16 LSB, so a run costs
at least 24 conversions. Measured with `signoff sim` at one corner a run, several
runs side by side on 8 cores (2026-12-23):

| Bench as it was | Run | Conversions | Decks | CPU-seconds |
|---|---|---|---|---|
| resolution planned from each round's placed LSB | tt | 43 | 3 | 425 |
| the same | ff_1v98_125 | 35 | 4 | 349 |
| resolution held for the whole search | tt | 31 | 2 | 331 |
| the same | ss_1v62_m40 | 33 | 2 | 355 |
| first round at the corner's recorded LSB | tt | 24 and 25 | 2 and 3 | 235 to 286 |
| the same, mismatch draws 1 and 2 | tt | 85 and 87 | 5 | 888 and 909 |
| with a threshold round for the draws | tt, draws 1 and 2 | 48 and 52 | 3 and 4 | 509 and 559 |

Three attempts made the bench cheaper: holding the planned resolution through
the search, so that a bracket planned in one round is not judged too wide in the
next; a first round at an LSB recorded for each corner, so that most transitions
close with one more conversion; and, for the draws, a second round that places
one conversion a transition at thresholds spread across the bounds that the first
round's decisions put on the comparator's offset, which a draw moves by more than
an LSB. Beside them, the supply-noise bench's quiet search is now placed from its
first deck's residues without mismatch, which saves three of its five search
decks in each of the three runs without mismatch.

In the CI run on a clean clone of 934e7d6 the bench ran at the three corners and
its fault `msb_driver_narrow` reran the typical row: 340, 351 and about 250
CPU-seconds (the ff run stopped on a dropped logic output, see the next section)
and 412 for the fault, about 23 CPU-minutes, and CI took 170 CPU-minutes
against its 150 (28.9 minutes of wall time). Every converter bench of that run
took 25 to 30 % more wall time than in the run on 362e47e, so CI without the
DNL bench would have been near its limit too. The typical row and its fault
therefore run in CI, where the run on fd540cc took 134.9 CPU-minutes in all, and the
rows at ss_1v62_m40 and ff_1v98_125 and the draws run outside it, in
`benches/dnl_margin.toml`: `make dnl-margin` runs every DNL row at its corners
and draws, `make dnl-margin-signoff` every row and fault of that configuration.
`signoff/pending` keeps those open with their figures.

`make dnl-margin` on 449778c (2026-12-23, the repaired shim, five runs side by
side on 8 cores):

| Run | Largest \|DNL\| | Worst code | First against last threshold | Conversions | Decks | CPU-seconds |
|---|---|---|---|---|---|---|
| tt | 0.059 LSB | 479 (511 and 767 alike) | +0.025 LSB | 24 | 2 | 271 |
| ss_1v62_m40 | 0.000 LSB | none | -0.000 LSB | 24 | 2 | 276 |
| ff_1v98_125 | 0.060 LSB | 767 | +0.034 LSB | 24 | 2 | 272 |
| tt, draw 1 | 0.342 LSB | 511 | -0.002 LSB | 48 | 3 | 514 |
| tt, draw 2 | 0.084 LSB | 255 | +0.032 LSB | 52 | 4 | 556 |

Every row passes its 0.5 LSB. The widths read in steps of about 0.06 LSB, the
width of a bracket: at ss_1v62_m40 every bracket fell on the same side of the
recorded LSB's grid, so every width reads 1.000 and the DNL 0.000, which says
only that each code is within 1/16 LSB of an LSB wide. The first decision's
threshold lies within 0.04 LSB of the last decisions' at every corner, under
the 0.1 LSB at which the model would take an offset of its first decision.

## Logic outputs that d_cosim dropped

Under signoff, decks of the DNL bench gave a first conversion whose code its own
residues contradict: at ss_1v62_m40 an input at about -589.9 mV read 438 where
its residues follow the trial path of 255 (216.7 LSB apart), and at
ff_1v98_125 an input at -587.4 mV read 0 (384.1 LSB apart). The residue of the
second cycle already sat 378 LSB from every code's level, so the DAC held no code
at all. In one ss deck four later conversions were wrong too.

Each wrong deck gave the same wrong conversion every time it ran under signoff,
and the right one in every run by hand, so the cause was sought in how ngspice
was started. On the ff deck (2026-12-23, each run 24 conversions):

| ngspice run as | Code of conversion 0 |
|---|---|
| `signoff sim` (bench, twice) | 0 |
| by hand in another folder, the deck copied there: bare, with signoff's start-up file, with its environment (OMP_NUM_THREADS, OPENBLAS_NUM_THREADS, TMPDIR), with stdin closed, through Python's subprocess | 254 |
| by hand, in the run folder, the deck named by its absolute path | 0 |
| by hand, in another folder, the same absolute path | 0 |
| by hand, in the run folder, the deck named relative to it | 254 |
| by hand, copies at paths of the same length and 8 characters longer | 254 |

So the result followed the paths that the deck and its run folder carry, not
their length, the folder's files or the environment, and only at the first
conversions of a deck. That pointed at memory that ngspice never initialises.
d_cosim, the code model that runs the logic, keeps the outputs it last sent in
XSPICE event memory that it allocates without clearing, and sends a new output
value only where it differs from that memory. Where the memory happened to hold
the new value, a logic output's first change was dropped, and the DAC or the
data pins kept the low level that d_cosim's initialisation gives them. What the
memory holds depends on what was allocated before it, which the paths move.

The project builds ngspice's Verilator shim with changes (`rtl/cosim_shim.sed`,
applied by the Makefile), and its first step now sends every output low, the
level the nodes already have, so that d_cosim's memory agrees with them before
the logic's own values follow. In the clean clone of the CI run on 934e7d6, the
supply-noise deck at ff_1v98_125 that had read 0, 438 and 934 read the same
again when run in its run folder as signoff runs it, and 90, 511 and 935 with
the repaired shim, in the same folder; its other decks read the same codes
either way. `spicedeck.run` also names every deck relative to the folder it
runs in. The DNL bench keeps its check of each conversion's residues against
its own code's trial levels on an ideal DAC (within 16 LSB; gain, offset and
bit errors leave 3.7 LSB at most): a deck that fails it runs once more under
another name and is printed as `decks_run_again`, and a second failure fails
the bench. The other converter benches read codes only and carry no such check.
