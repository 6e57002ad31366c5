Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and got only the specification and the plan. Each finding below names the case
that broke the plan, the fix taken into the plan, and the test or run that covers
it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - top_l sampled the input and then followed its own LSB bottom plates. At the
       centre of code 31 top_l_p fell to -1.11 V and top_l_n rose to 2.31 V, so
       the off switches conducted and charge was lost.
     - critical
     - The input is sampled on top_m only. lsb_reset_p holds top_l_p on VREF and
       lsb_reset_n holds top_l_n on AVSS while tracking, closing half a cycle after
       the DAC returns to the sampling code.
     - ``benches/dr1_top_l.sp`` converts the centres of codes 31, 64 and 287 on
       the whole transistor converter and prints the lowest top_l_p, the highest
       top_l_n and the largest gate voltage of each top-node switch against either
       channel terminal. Rows ``dr1_top_l_p_low`` (at least -0.1 V),
       ``dr1_top_l_n_high`` (at most 1.3 V) and ``dr1_switch_vgd`` (at most 2.03 V)
       hold it at tt and ff_1v98_125. lsb_reset_n's gate once reached 2.040 V
       against top_l_n at ff_1v98_125 (DR11).
   * - DR2
     - One noiseless conversion per level puts quantization into the two-point
       fit. An ideal converter with gain 1023/1024 and +0.1 LSB offset reads
       0.86 LSB.
     - major
     - Each level is converted at -3/8, -1/8, +1/8 and +3/8 LSB, and the fit and
       the limit use the mean code of each level. The largest single-code error is
       printed beside it.
     - ``tests/test_linearity.py``: the ideal case reads 0.107 LSB with four
       offsets and 0.857 LSB with one, a planted 1 LSB step at one level reads
       1.0 LSB, and garbled or missing codes fail. The convert bench runs the four
       offsets side by side.
   * - DR3
     - A full-scale tone clips on the gain error that the top_m parasitic leaves,
       so SNDR reads 32.7 dB at 2 Cu.
     - major
     - The SNDR tone sits 0.5 dB below the full scale that the model measures at
       that corner, and the SNDR script refuses a record that reaches code 0 or
       1023.
     - ``scripts/sndr.py`` and its tests: a converter of gain 0.941 gives
       32.5 dB at ±1.2 V (the review's 32.7 dB is a continuous clip at 0.941;
       the quantised converter clips at the centres of codes 0 and 1023, 511.5
       LSB from mid-scale, which gives 32.5 dB) and the record is refused, and
       61.5 dB at -0.5 dBFS of its own range. The model_sndr bench measures the
       model's full scale on a ramp at each corner and sets its tone 0.5 dB
       below it (row ``model_sndr`` at every corner).
   * - DR4
     - The bridge's met3 plate belongs to top_m. One neighbouring bottom-net edge
       or one met2 crossing under it couples 0.24 to 0.75 fF into top_m at full
       weight, 5 to 15 times what DNL allows.
     - major
     - The bridge sits among grounded dummies over a grounded met2 plate, with no
       bottom net beside or beneath it, and top_m to any bottom net is bounded at
       0.05 fF in total.
     - The bound and the rules that follow from it are in
       ``layout/dac_rules.toml``, from the parasitic sweeps, and
       ``layout/dac_array.py`` draws the bridge so. ``scripts/dac_couplings.py``
       lists every extracted capacitor from top_m or top_l to a bottom net against
       its bound (top_m 0.027 fF against 0.042 fF). The planted fault
       ``bottom_net_under_bridge`` routes bot9 under the bridge, reads 0.19 to
       0.25 LSB of DNL and fails the row ``dac_array_dnl`` (at most 0.14 LSB)
       at every corner.
   * - DR5
     - About 4.8 fF on top_l to substrate shifts every 32nd code by +0.088 LSB,
       above a plain 3 fF bound.
     - minor
     - The bridge is sized from the top_l parasitic, Cb = Cu (1 + C_TS,l/(31 Cu)),
       and the bound applies to the net step at every 32nd code, 1 ± 0.05 LSB.
     - The drawn bridge is a unit MIM with a top_l met4 trim sized from the
       extracted top_l load (54.482 fF drawn against 54.483 fF needed). The rows
       ``dac_array_split_step_low`` and ``dac_array_split_step_high`` of the
       array's own configuration hold the step at every 32nd code of the
       extracted array within 0.95 to 1.05 LSB at three corners (0.981 to
       0.996 LSB).
   * - DR6
     - A stress rule taken between any two terminals fails the boosted gate
       against its grounded bulk (3.07 V at ff_1v98_125), which is sound.
     - minor
     - Vgs, Vgd and Vds stay at or below 2.03 V; gate to bulk is exempt while the
       channel is inverted.
     - ``benches/bootstrap.sp`` runs with vin at 1.2 V and with a full-scale
       step, both with the 50 mV AVDD tone, and prints the largest Vgs, Vgd and
       Vds of every device of the switch at each corner, held at 2.03 V by rows of
       the project's own (DR10).
   * - DR7
     - The droop allowance (0.25 LSB) exceeded the switch's whole budget, and the
       model took no leakage.
     - minor
     - Droop is at most 0.1 LSB at ff_1v98_125 from the first decision to the
       last, and the leakage against vin goes to the model.
     - ``benches/bootstrap.sp`` prints the droop from 31 ns to 594 ns after
       sampling and the leakage behind it, at vin of 0 and 1.2 V, and the row
       ``sample_switch_droop`` holds it at 0.1 LSB (0.065 LSB at ff_1v98_125 in
       the first whole run). The bootstrap bench also reads the leakage at 0.6 V,
       and the model takes all three as a table and applies the droop from the
       sampling instant to each decision (rows ``model_dnl``, ``model_inl`` and
       ``model_sndr``).
   * - DR8
     - The CI time budget left out the planted faults and the serial build.
     - minor
     - Faults and build are in the run-time table, and each fault aims at the
       cheapest row that catches it.
     - The README records the wall and CPU time of the last whole CI run on a
       clean clone (DR16). Four faults run in CI, each aimed at a short row: the
       comparator fault at comparator_resolve, the layout fault at the DAC
       array's own row, the bridge drawn two units wide at model_sndr (three
       runs of the model) and the late trial bit at logic_bench.

Repairs after the first landing
-------------------------------

The first whole transistor converter showed the cases below. Each repair that
changed the design is listed with its failing case, the fix and the run that
covers it. The preamplifier change (DR9) changed the architecture, so it was
reviewed as the plan was, before it was built, by a reviewer who had no part in
it and got only the specification, the plan and the change. That review worked
the change in ngspice at the worst corners and the supply crossings and found
the two cases DR18 and DR19; everything else it worked (the cancellation, the
timing of the clamp against the sampling switch, settling before the first
decision, the latch common mode at the first decision, kickback, headroom,
power and start-up) held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR9
     - The preamplifier's outputs sat at their rails through tracking for any
       input beyond about ±0.15 V and balanced only at the last decisions, so the
       input pair's gate charge on top_m differed between sampling and the last
       decision by input and sign. The converter read +0.57 LSB at code 192 and
       -0.57 LSB at code 832 at tt, and a 1 LSB step across mid-scale at
       ff_1v98_125. A first version of the charge bench (150 ns of tracking)
       read 0.50 LSB at tt and 0.56 LSB at ff_1v98_125 after a two-point fit.
     - major
     - While tracking, an nfet clamps the preamplifier's tail to AVSS, so both
       input devices are off at the sampling instant for every input. The
       remaining charge difference is linear in the input, a gain error.
     - ``benches/preamp_charge.sp`` measures the charge taken from each top_m
       between sampling and the last decision against input; the row
       ``preamp_input_charge`` holds it at 0.1 LSB at every corner (0.010, 0.016
       and 0.014 LSB at tt, ss_1v62_m40 and ff_1v98_125). The convert rows show
       the converter: 0.36 LSB at tt, 0.11 LSB at ss_1v62_m40 and 0.14 LSB at ff_1v98_125 on the extracted array, of which up to 0.21 LSB is the quantization that four offsets leave. The aim of 0.3 LSB is missed at tt.
   * - DR10
     - At ff_1v98_125 the delay inverters and the bottom-plate reset device of
       the sampling switch overshot 2.03 V (2.06 V Vgs and Vds, 2.10 V Vgd), and a
       full-scale input step drove the pass device to 2.21 V Vgs, which no row
       held.
     - major
     - The switch runs from a local supply filtered from AVDD (200 kohm and
       4 pF), its boost plate is released slowly so that the step no longer lifts
       the gate, and the stress figures include the step case. The boost
       capacitor stays at 0.5 pF, sized by this limit.
     - Rows ``sample_switch_vgs``, ``sample_switch_vgd`` and
       ``sample_switch_vds`` at every corner: 1.989 V Vgs, 1.991 V Vgd and 1.952 V Vds at ff_1v98_125, the worst corner.
   * - DR11
     - lsb_reset_n's gate, driven from DVDD at 1.98 V, reached 2.040 V against
       top_l_n dipping below AVSS at ff_1v98_125.
     - minor
     - The gate is driven by a minimum inverter on VREF and swings to 1.2 V.
     - Row ``dr1_switch_vgd``: 1.839 V at ff_1v98_125.
   * - DR12
     - bias_startup read its 90% point from the start of a 10 us ramp, so its
       8.9 us at ss_1v62_m40 was mostly the ramp.
     - minor
     - The locked figure stays. The bench also starts the core from forced zero
       current and from a 100 ns ramp and prints the time after the supply
       settles.
     - ``benches/bias_startup.sp``: 0.09 to 0.11 us from forced zero current and
       0.05 to 0.15 us after the 100 ns ramp at the three corners.
   * - DR13
     - The supply-noise inputs sat at code centres, so a disturbance of up to
       1.5 LSB passed as a 1 LSB move.
     - major
     - The bench bisects to 3/32 LSB for the first code transition above each
       input's code centre and converts there, two inputs just above a transition
       and one just below, so a move of two codes needs at most 1.125 LSB.
     - Row ``supply_noise`` at every corner: 1 LSB at tt and ff_1v98_125, the
       limit, and 0 at ss_1v62_m40. Each shift is one code at an input within
       1/8 LSB of its transition.
   * - DR14
     - With perfectly matched halves the supply-noise bench could not show poor
       supply rejection of an offset.
     - major
     - A row of the project's own runs the same bench with fixed-seed mismatch
       draws, each draw the same for its quiet and noisy conversions. signoff
       takes two draws at the least.
     - Row ``supply_noise_mismatch``: at most 1 LSB in every draw at the three
       corners (0 in one draw at tt).
   * - DR15
     - Nothing converted inputs beyond full scale.
     - minor
     - A deck converts +1.3 V and -1.3 V differential, one leg 50 mV beyond each
       rail, and a mid-scale input after each.
     - Row ``overrange``: no failure at the three corners.
   * - DR16
     - CI took 856 s of wall time and 108 CPU-minutes, and a converter transient
       about 26 CPU-seconds per simulated microsecond. ngspice ran two threads,
       and its default step limit was both slower and less accurate than an
       explicit one.
     - major
     - The converter decks run one thread with a 2 ns step limit, which gives the
       codes of a 0.25 ns limit at about a third of the former CPU time. The
       stress deck of DR1 keeps a 0.25 ns limit.
     - The converter benches' note records the timings. The last whole CI run
       on a clean clone took 16.6 minutes of wall time and 104.3 CPU-minutes on
       8 cores.
   * - DR17
     - The project had no error budget fixing the unit capacitor.
     - minor
     - The DAC synthesis note holds the budget. Mismatch sets the unit; the 5 x
       5 um unit gives 3 sigma of 0.35 LSB of DNL at mid-scale for the two sides
       together.
     - Row ``dac_mismatch_dnl`` holds the transistor DAC's DNL over five draws at
       0.5 LSB (0.013 to 0.267 LSB on the extracted array).
   * - DR18
     - Review of DR9: with the clamp gate on DVDD (1.98 V and its 100 mV square
       wave), its Vgs and Vgd reached 2.08 V against the clamped tail.
     - minor
     - The clamp is driven by two inverters on AVDD that follow track, with a
       small capacitor on the last so that the clamp opens about 1 ns after the
       sampling switches.
     - A scratch run at AVDD 2.03 V and DVDD 2.08 V read the clamp's gate at
       2.030 V against its drain, with an overshoot to 2.038 V on the rising edge
       of its drive. No row holds it (see the open points).
   * - DR19
     - Review of DR9: with a leg at -50 mV and AVDD at 1.98 V with its tone, the
       clamped pair's gate sat 2.08 V below its n-well across a depleted channel,
       outside the gate-to-bulk exemption.
     - minor
     - The pair has its own n-well, held one threshold below AVDD by an nfet
       follower, so the gate-to-well voltage stays near 1.6 V while tracking.
       Tying the well to the tail instead made the input charge error 0.23 LSB.
     - ``benches/preamp_charge.sp`` and the comparator benches run with the
       follower at every corner.
   * - DR20
     - The crossing runs read the sampling switch's Ron at 321 ohm at ff, 125 C
       and AVDD 1.62 V, where the filtered supply gives the least boost.
     - minor
     - The pass device is 6 um wide.
     - Row ``sample_switch_ron_hot_low`` (ff, AVDD 1.62 V): 243 ohm.

Idle state and bench resolution
-------------------------------

The cases DR21 to DR23 were found on the converter after the model landed, by
running its benches beyond the conditions of their rows. The plan's sections on
idle and bench resolution were reviewed in the plan's second and third review
rounds before this was built; the findings M3 and M4 of the second round are
kept here with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR21
     - Reset left the converter tracking, and a tracking switch's boost
       capacitor leaks through the devices that sit at Vgs = 0 with vin across
       them. At ff, 125 C and AVDD 1.62 V the boosted gate reached the local
       supply within about 50 us, and after 50 us of reset the first conversion
       of +1.15 V read 997 against a steady 1016.
     - major
     - Reset and the two synchroniser cycles after its release hold: track low,
       the DAC at the sampling code, the boost capacitors recharging. The third
       rising edge after the release starts the six tracking cycles, so every
       tracking phase follows a hold phase.
     - Bench ``idle_first`` starts from the idle operating point (rst_n low,
       clock stopped), fails on an operating point that fell back to a
       transient, and converts +1.15 V, 0 V and -1.15 V after inputs that
       rested elsewhere, each twice. Rows ``idle_first_code`` and
       ``idle_first_code_hot_low`` hold the first code within 1 LSB of the
       steady one, and six stress rows hold both sampling switches at 2.03 V in
       that first conversion. The fault ``track_in_reset`` restores the old
       reset and fails the hot-low row (19 LSB in the CI runs of a7e27db and f3241a8). The bench
       ``bootstrap_long_track`` reports the boosted gate and the sampled error
       after 100 us of tracking at every corner.
   * - DR22
     - The converter decks did not resolve their transitions. With ngspice's
       default tolerances and a 2 ns step limit, a transition next to level 576
       moved by 0.063 LSB at tt and 0.082 LSB at ss_1v62_m40 when every
       tolerance and the step limit were tightened fourfold, and the codes of
       two bisections were not monotonic in the input.
     - major
     - The converter decks run with chgtol 1e-15 from the converter board,
       which holds every bisected transition at the three corners within one
       bracket (1/64 LSB) of its fourfold-tightened value.
     - ``make resolution`` and its table in ``doc/notes/converter-benches.md``,
       which also says which bench runs which setting.
   * - DR23
     - The sampling switch's stress bench read its largest Vgs at ff_1v98_125
       as 1.989 V at a 0.1 ns step and 2.005 V at 0.02 ns, and its largest Vds
       at ss_1v62_m40 as 1.948 V against 2.013 V at 0.39 ps, so its figures
       against 2.03 V depended on the step (finding N5 of the plan's third
       review round).
     - major
     - The bench runs a 25 ps step limit with trtol 0.25 and reltol 2.5e-5,
       whose fourfold tightening moves no printed figure by more than 1.5 mV.
       The 1.989 V was the first delay inverter, not the pass device, which
       peaks at 1.72 V.
     - Rows ``sample_switch_vgs``, ``sample_switch_vgd`` and
       ``sample_switch_vds`` at the three corners; the study in
       ``doc/notes/converter-benches.md``.
   * - M3
     - The benches that resolve an eighth of an LSB would cost about 310
       CPU-minutes at the settings of the time, three times the whole CI.
     - major
     - The bisected supply-noise shifts (``make supply-noise-shifts``) and the
       resolution study (``make resolution``) run outside CI and are recorded.
       The supply-noise shift is checked by converting each noise condition at
       each quiet transition +/- 0.5 LSB (the supply-noise bench with
       ``--half-lsb``), but at chgtol 1e-15 that costs about 44 CPU-minutes,
       which with the linearity rows with noise (about 20, in CI) would take CI
       to about 165 of its 150. Its rows run by ``make noise-margin`` and stay
       open in ``signoff/pending``. The first conversion after idle starts
       from the idle operating point (DR21).
     - The section "CPU time of the supply-noise rows" of the note on the
       converter benches, with the three attempts at a cheaper conversion;
       ``make noise-margin-signoff`` on 57495f4 (SIGNOFF PASS: no code moved
       at any corner or draw, and the fault ``top_m_along_avdd`` caught, 2
       codes at ff_1v98_125); ``time bash .ci/run`` on a clean clone, recorded
       in the README.
   * - M4
     - Identical codes under fourfold tightening fail by chance, since a code
       near a transition flips for any numerical shift larger than its distance
       from it.
     - major
     - Convergence is judged on bisected transitions, each moving by less than
       1/32 LSB under fourfold tightening, with the sixteen codes of each
       bisection monotonic in the input.
     - ``make resolution`` (DR22).

DNL at the major carries
------------------------

The linearity rows' eight levels avoid the major carries, so a missing code at
512 read only 0.43 LSB through their two-point fit. The plan's third review
round found that residues alone cannot see the comparator (N1) and that
mismatch draws differ between decks (N4). Neither led to a change of the
circuit: the rows below are benches and the runs that cover the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR24
     - No row measured DNL on transistors. A pull-up of bit 9 drawn 1.2 um
       wide instead of 12 um leaves code 256 missing (DNL -1 at tt) while the
       linearity row reads 0.36 LSB and passes.
     - major
     - Bench ``dnl`` brackets every transition of codes 255, 256, 511, 512,
       767, 768, 479 and 480 by the converter's codes to 1/16 LSB, each round
       placed from the DAC residues of the rounds before it. Rows
       ``dnl_major_carries_typical`` (tt) and ``dnl_major_carries_corners``
       (ss_1v62_m40, ff_1v98_125) hold the largest \|DNL\| at 0.5 LSB. The
       typical row and its fault run in CI; the other corners and the draws
       run outside it (``benches/dnl_margin.toml``, ``make dnl-margin``),
       since at the three corners with the fault the bench took about 23
       CPU-minutes of a CI run that reached 170 of its 150.
     - The fault ``msb_driver_narrow`` (that pull-up at 1.2 um) fails the
       typical row in CI (code 256 missing, 1.0 LSB in the run on fd540cc); on a
       patched copy the convert bench read 0.36 LSB. ``make dnl-check``
       agrees with a plain bisection within 0.026 LSB. The section "DNL at the
       major carries" of ``doc/notes/converter-benches.md``.
   * - DR25
     - Under signoff, decks of the DNL bench at ss_1v62_m40 and ff_1v98_125,
       and in one CI run the supply-noise deck at ff_1v98_125 (a 90 LSB shift),
       converted a first input to a code that its own residues contradict by
       hundreds of LSB, the same every time in the same folder. d_cosim keeps
       the outputs it last sent in event memory it never clears and sends only
       values that differ from it, so a logic output's first change could be
       dropped, depending on what the deck's paths had left in that memory.
     - major
     - The shim's first step sends every output low, the level the nodes
       start at (``rtl/cosim_shim.sed``). ``spicedeck.run`` names each deck
       relative to its folder. The DNL bench checks every conversion's
       residues against its own code's trial levels, runs a deck that fails
       once more under another name and prints it, and fails on a second
       failure. The other converter benches read codes only (open point
       below).
     - The section "Logic outputs that d_cosim dropped" of
       ``doc/notes/converter-benches.md``: the CI run's supply-noise deck read
       0, 438 and 934 again in its own folder and 90, 511 and 935 with the
       repaired shim; tests
       ``test_a_deck_that_disagrees_once_runs_again_and_says_so`` and
       ``test_a_deck_that_disagrees_twice_fails``; the figure
       ``dnl.decks_run_again`` of each run.
   * - N1
     - A DNL read from residues alone cannot see a first decision whose
       threshold differs from the later ones.
     - critical
     - The residue only places each transition; the converter's codes bracket
       it. The bench compares the first decision's threshold with the last
       decisions' within one run without mismatch at each corner.
     - The rows above; ``first_last_difference_lsb`` of bench ``dnl``, within
       0.1 LSB at every corner (the note on the converter benches), so the
       model keeps one comparator offset for every decision.
   * - N4
     - The kit draws mismatch once per device in netlist order, so a seed gives
       other samples in another deck.
     - major
     - The first and last thresholds are compared within one run without
       mismatch, whose decks share one netlist. The mismatch draws of the DNL
       row stand on their own.
     - ``first_last_difference_lsb`` at the three corners without mismatch;
       ``make dnl-margin``.

Open points
-----------

- The stress limit of 2.03 V is AVDD at its highest with its tone. Gates driven
  straight from DVDD, which reaches 2.08 V with its square wave, are not covered
  by it: the first inverter of the sampling switch and of the clamp drive, and
  every kit cell on DVDD. No row holds them, and the plan does not say which
  limit applies there.
- Several readings depend on the simulator's step control more than their rows
  allow for at a glance. The sampling pedestal moves by up to 1.3 mV between gear
  and trapezoidal integration at ff_1v98_125, the input-charge residual does not
  settle below about 0.02 LSB as the step limit shrinks, and a comparator alone
  misread 10 mV at a 0.2 ns step limit. The benches keep the settings whose
  figures were compared (``doc/notes/comparator.md``). The converter decks'
  settings are judged on bisected transitions at levels 448 and 576 only
  (DR22); other levels were not bisected.
- d_cosim dropped first output changes where its uncleared memory happened to
  hold the new value (DR25); the shim now sends every output low first. The
  convert, supply-noise, overrange and power benches read codes only and would
  not notice a dropped output; before the repair their figures had been equal
  from one CI run to the next, and one CI run read a 90 LSB supply-noise shift
  from it.
- The model takes the comparator's input charge from one run at +1.2 V and fills
  each leg's table from the other leg, and refers the charge to the 1.7 pF of the
  charge bench's stand-in. Both are approximations of the model, listed in
  ``doc/notes/model.md``; the agreement bench reads 1 LSB, at its limit, at two
  levels whose inputs lie within a quarter LSB of a transition.
- CI took 134.9 CPU-minutes and 24.0 minutes of wall time on a clean clone of
  fd540cc with the DNL row at tt and its fault (127.4 and 20.5 on 4a66f54 without them, 121.5 and 19.3 on 362e47e, 101.9 and 16.1 on f3241a8 before the
  linearity rows with supply noise). The half-LSB supply-noise rows and their fault, about 44
  CPU-minutes and more, do not fit within 150 and run outside CI (M3), and
  so do the DNL rows at ss_1v62_m40 and ff_1v98_125 and the draws, which with
  the typical row and its fault took CI to 170 CPU-minutes in a run on 934e7d6
  (DR24). The idle_first bench took 5.2 CPU-minutes over its four conditions on
  an idle machine, above the 5 minutes it was planned at. Its 50 us of reset at
  ff, 125 C and AVDD 1.62 V cannot be shortened to 30 us, where a switch left
  tracking in reset no longer moves the first code, and its twelve conversions
  carry the rest.
