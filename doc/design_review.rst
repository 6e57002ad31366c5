Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and got only the specification and the plan. Each finding below names the case
that broke the plan, the fix taken into the plan, and the test or run that covers
it now. Where the covering part is not built yet, the row says so, and the part
stands in ``signoff/pending``.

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
       hold it at tt and ff_1v98_125. In the first whole run top_l stayed within
       0.06 to 1.12 V, but lsb_reset_n's gate against top_l_n reached 2.040 V at
       ff_1v98_125, so ``dr1_switch_vgd`` is open.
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
     - Not built yet. It comes with the real-number model and its SNDR script,
       which carry the tests named in the review (gain 0.941 gives 32.7 dB at
       ±1.2 V and is refused, and 61.5 dB at -0.5 dBFS of its own range).
   * - DR4
     - The bridge's met3 plate belongs to top_m. One neighbouring bottom-net edge
       or one met2 crossing under it couples 0.24 to 0.75 fF into top_m at full
       weight, 5 to 15 times what DNL allows.
     - major
     - The bridge sits among grounded dummies over a grounded met2 plate, with no
       bottom net beside or beneath it, and top_m to any bottom net is bounded at
       0.05 fF in total.
     - The bound and the rules that follow from it are in
       ``layout/dac_rules.toml``, from the parasitic sweeps. The listing of
       extracted top-to-bottom capacitors and the planted layout fault come with
       the drawn array, which is not drawn yet.
   * - DR5
     - About 4.8 fF on top_l to substrate shifts every 32nd code by +0.088 LSB,
       above a plain 3 fF bound.
     - minor
     - The bridge is sized from the top_l parasitic, Cb = Cu (1 + C_TS,l/(31 Cu)),
       and the bound applies to the net step at every 32nd code, 1 ± 0.05 LSB.
     - The schematic bridge is sized from the estimated top_l load, and the sweep
       of C_TS on top_l and C_TT in ``scripts/dac_sweep.py`` writes the net step
       into ``layout/dac_rules.toml``. The run on the extracted array at each
       corner comes with the drawn array.
   * - DR6
     - A stress rule taken between any two terminals fails the boosted gate
       against its grounded bulk (3.07 V at ff_1v98_125), which is sound.
     - minor
     - Vgs, Vgd and Vds stay at or below 2.03 V; gate to bulk is exempt while the
       channel is inverted.
     - ``benches/bootstrap.sp`` runs with vin at 1.2 V and the 50 mV AVDD tone and
       prints the largest Vgs, Vgd and Vds of every device of the switch, at each
       corner, held at 2.03 V by rows of the project's own. At ff_1v98_125 the
       delay inverters and the bottom-plate reset device read 2.06 V (Vgs and Vds)
       and 2.10 V (Vgd), so those rows are open.
   * - DR7
     - The droop allowance (0.25 LSB) exceeded the switch's whole budget, and the
       model took no leakage.
     - minor
     - Droop is at most 0.1 LSB at ff_1v98_125 from the first decision to the
       last, and the leakage against vin goes to the model.
     - ``benches/bootstrap.sp`` prints the droop from 31 ns to 594 ns after
       sampling and the leakage behind it, at vin of 0 and 1.2 V, and the row
       ``sample_switch_droop`` holds it at 0.1 LSB (0.065 LSB at ff_1v98_125 in
       the first whole run). The model that takes the leakage is not built yet.
   * - DR8
     - The CI time budget left out the planted faults and the serial build.
     - minor
     - Faults and build are in the run-time table, and each fault aims at the
       cheapest row that catches it.
     - The README records the wall and CPU time of the first whole CI run
       (2.5 minutes, without faults, model or layout). The planted faults are not
       built yet.
