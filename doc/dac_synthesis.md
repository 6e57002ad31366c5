# Split DAC: array, drivers, reference decoupling and parasitic bounds

Each side of the DAC is a split capacitor array of sky130_fd_pr__cap_mim_m3_1 units (5 x 5 um, 53.0 fF from the kit's 2 fF/um2 on a side grown by 0.15 um). The MSB array (16/8/4/2/1 units, bits 9 to 5) sits on top_m and the LSB array (bits 4 to 0) on top_l, joined by one bridge capacitor. Ten inverters between VREF and AVSS drive the bottom plates, and a bank of kit capacitors holds VREF up. The layout limits of the array are set before anything is drawn. We follow the process-oriented synthesis of the DAC by Mikhteeva and Kolesov ("Process-oriented synthesis of successive approximation analog-to-digital converters for integrated circuits", section "Process-oriented synthesis of the DAC"). The DAC model is extended with the parasitics that bend its transfer curve. Each is swept on the transistor DAC to find the largest value that keeps its share of the DNL budget, and those bounds are turned into limits on layers, spacing, length and crossings.

## Blocks

| Block | Ports | Contents |
|---|---|---|
| dac_array | top_m top_l bot9 … bot0 avss | 62 units and the bridge, each its own instance; a ring of 36 dummies with both plates on avss; wire loads on top_m (6 fF), top_l (3.8 fF) and every bottom net (4 to 18 fF) |
| dac_driver | ctl9 … ctl0 bot9 … bot0 vref avss | One inverter a bit, pfet bulk on vref; bot = VREF while ctl is low |
| ref_decap | vref avss | Ten nfet_01v8 gate capacitors (100/8 um) and eight 30 x 30 um MIM capacitors above them |

Every unit's top plate (c0, capm) faces the floating node and its bottom plate (c1, met3) faces the driver. The bridge is one MIM of 5 x 5.015 um. The extra 0.015 um adds 0.155 fF, which is Cu (1 + C_TS,l/(31 Cu)) - Cu for C_TS,l = 4.8 fF on top_l (3.8 fF of wiring and shield in the array, about 1 fF from the reset switch).

The drivers are sized on the 16-unit bits and scaled with the load, down to minimum width:

| Units driven | pfet W (um) | nfet W (um) |
|---|---|---|
| 16 (bits 9, 4) | 12 | 2 |
| 8 (bits 8, 3) | 6 | 1 |
| 4 (bits 7, 2) | 3 | 0.5 |
| 2 (bits 6, 1) | 1.5 | 0.42 |
| 1 (bits 5, 0) | 0.75 | 0.42 |

The pfet sees only -1.2 V of gate drive while the nfet sees DVDD, so the pfet is six times wider. With a 4/2 um first cut the MSB pfet took 30 ns to settle top_m at ss_1v62_m40. The slow pull-up also let the nfets pull top_m down to -0.3 V in a mixed transition. At 12/2 um both are fixed: 12.9 ns, and top_m stays within -0.19 V to 1.29 V through every step at the three corners.

ref_decap reads 76.3 pF at 1 MHz at tt (61.8 pF of gate and 14.5 pF of MIM). An AC run of the block alone was used for this figure.

## Settling bench

benches/dac_settle.sp runs both sides with their drivers, arrays and one ref_decap on a VREF of 1.2 V behind 25 ohm and 2 nH. Every ctl comes from a kit buf_2 (P side) or inv_2 (N side) fed through 50 ohm with 1 ns edges. During reset top_m is held at 0.6 V by an nfet of the pass device's size, and top_l by a reset switch (a pfet to VREF on the P side, an nfet to AVSS on the N side). A 20 fF MIM on each top_m stands in for the preamplifier input. The codes step once a clock period: 512, 511, 512, 0, 512, 256, 512. The step to 256 is the trial that follows a low MSB decision.

| Figure | Meaning |
|---|---|
| settle_ns | Worst time, from the ctl edge, for top_m of either side to stay within 0.1 LSB (VREF/10240) of its value 61 ns after the edge |
| vref_recover_ns | Worst time for VREF to stay within the same band, over all six steps |
| vref_recover_msb_trial_ns | The same for the step from 512 to 256 |
| msb_step_mv | top_m_p step when bit 9 alone moves (512 to 0) |

Results on the schematic (`signoff sim signoff/yelcap_sar.toml dac_settle --corner CORNER`):

| Corner | settle_ns | vref_recover_ns | vref_recover_msb_trial_ns | msb_step_mv |
|---|---|---|---|---|
| tt | 10.22 | 11.41 | 10.42 | 590.31 |
| ss_1v62_m40 | 12.91 | 13.87 | 13.15 | 590.52 |
| ff_1v98_125 | 9.12 | 10.39 | 9.42 | 590.04 |

Every step settles within 15 ns and VREF recovers within 20 ns, with the comparator deciding 31 ns after the edge. The reference RC (25 ohm on 76 pF) is 1.9 ns. The worst steps dip VREF by up to 16 mV, and it takes about six time constants from the edge to come back within 0.12 mV.

## Parasitic sweeps

benches/dac_weights.sp is one side (the N side, whose top_l rests on AVSS) with its drivers, array and ref_decap. Six parasitics are explicit capacitors, each a parameter that defaults to 0:

| Parameter | Between | Expected action, first order |
|---|---|---|
| c_ts_l | top_l and ground | LSB array weight falls, +31/32 C/Cu LSB at every 32nd code |
| c_ts_m | top_m and ground | every weight scales, gain only |
| c_tt | top_m and top_l | LSB array weight rises, about -30 C/Cu LSB at every 32nd code |
| c_tb_m | top_m and bot5 | full weight, 1.66 fF per LSB |
| c_tb_l | top_l and bot4 | 32 times less than on top_m |
| c_bb | bot9 and bot8 | coupling through the driver impedance |

From the sampling code each bit is flipped at a clock edge and flipped back at the next. top_m is read 31 ns after each edge, when the comparator would decide, and the step into the flipped state is that bit's weight. The DNL follows from the ten weights (scripts/dac_dnl.py) with an end-point LSB. A parasitic's effect is the largest change of DNL, at any code, against the same run with every parameter at 0.

`python3 scripts/dac_sweep.py` runs the sweep with ngspice directly at tt (sky130.lib.spice, 1.8 V, 27 C). It takes 30 runs, two at a time with one thread each, in build/dac_sweep/. A whole sweep took 80 s of wall time. It writes layout/dac_rules.toml and the plots below.

### DNL shares

Of the 0.14 LSB of DNL that the error budget gives to parasitics, we assign:

- 0.05 LSB to the net step at every 32nd code, split as 0.025 for top_l load beyond what the bridge is sized for and 0.025 for C_TT;
- 0.03 LSB to C_TB on top_m (0.05 fF at 1.66 fF per LSB);
- 0.03 LSB to C_TB on top_l;
- 0.01 LSB each to C_BB and to C_TS on top_m;
- 0.01 LSB held in reserve.

### Bounds

All figures come from the schematic DAC at tt, run by `python3 scripts/dac_sweep.py`.

| Parasitic | Swept (fF) | Slope (LSB/fF) | Bound (fF) | Set by |
|---|---|---|---|---|
| C_TS,l beyond the bridge sizing | 0 to 3 | +0.0182 | 1.37 | DNL share |
| C_TT | 0 to 0.1 | -0.566 | 0.044 | DNL share |
| C_TB, top_m to a bottom net | 0 to 0.1 | -0.605 | 0.050 | DNL share |
| C_TB, top_l to an LSB bottom net | 0 to 3 | +0.0183 | 1.65 | DNL share |
| C_BB, bit 9 to bit 8 | 0 to 400 | 0 | 400 (not reached) | end of sweep |
| C_TS,m | 0 to 120 | +0.00001 | 81.4 | top_m load of 2 Cu (gain) |

The slopes agree with the first-order figures of the plan (section Parasitic bounds and layout limits): 31/32/Cu = 0.0183, 30/Cu = 0.566 and 32/Cu = 0.603 per fF. The C_TB slope on top_m reads negative because the largest change falls at code 64, where bit 5 is released. It is as large and positive at code 32. C_BB changes no weight that is read 31 ns after the edge, because the drivers restore both nets long before then. Without added parasitics the step at code 32 is 0.989 LSB, and the worst DNL is -0.022 LSB at code 512. The bench's top_l carries the N side's minimum reset switch, about 0.6 fF less than the 4.8 fF the bridge is sized for. The larger pfet of the P side should add about 0.5 fF more, judged from its junction area, so the two sides sit on either side of the sizing and well inside the 1.37 fF tolerance.

![C_TS,l](img/dac_sweep_c_ts_l.png) ![C_TT](img/dac_sweep_c_tt.png)
![C_TB top_m](img/dac_sweep_c_tb_m.png) ![C_TB top_l](img/dac_sweep_c_tb_l.png)
![C_BB](img/dac_sweep_c_bb.png) ![C_TS,m](img/dac_sweep_c_ts_m.png)

### Layout limits

The limits in layout/dac_rules.toml are derived from the bounds and the nominal figures of the Magic tech file. These are the met4 sidewall of 94/(s + 0.57) aF/um, the met4 to met3 and met4 to met2 overlap and fringe figures, and the 8 um side halo. Lateral coupling across layers uses Magic's own arctangent spread of an edge's fringe. We checked the formulas against Magic 8.3 extractions of small test structures (two parallel met4 strips, a met4 strip beside a met3 plate at several gaps, and a met4 bar across a met2 wire). They agreed within 2%, and tests/test_dac_dnl.py holds those figures.

| Limit | Value |
|---|---|
| Top nets | met4, over their own units only |
| Bottom nets | met2, under the array |
| Shield | grounded met4 between top_m and top_l wiring |
| top_m to top_l without a shield | only at the bridge, at most 5 um side by side, at least 10.1 um apart |
| top_l wire, 0.4 um between shields 2 um away | 76.5 aF/um, at most 68 um, and within 18 um of the length the bridge is sized for |
| top_m wire, same section | at most 1142 um |
| top_m beside a foreign met3 plate | at most 2.3 um in total at a 2 um gap, 6.8 um at 4 um, free beyond 8 um |
| top_m crossing a bottom net | none (one crossing is 39.5 aF) |
| top_l crossing an LSB bottom net | at most 20 |
| via3 cuts | 4 on every unit, the bridge and every dummy |
| Dummies | one ring, both plates grounded |
| Bridge | drawn as a unit, among grounded dummies, over a grounded met2 plate, no bottom net within 8 um |

The top_m limits are tight. A strap over a 5 um unit already sits within 4 um of its neighbour's met3 plate. Only coupling that differs from one bit to another counts, so the placement must give every bit of a side the same neighbours, or the straps must stay clear of foreign plates.

## Notes and open points

- The hold switch on top_m in dac_weights.sp is kept at minimum size. With the 5 um pass device there, its nonlinear junction read the MSB 0.13 LSB short, because bit 9 moves top_m from 0.6 V to 0.01 V while bit 8 moves it up to 0.9 V. In the converter, top_m is always at the comparator threshold when a decision is taken. That nonlinearity therefore bends the input transfer and adds no step at code 512. About 0.01 LSB of the -0.022 LSB left at code 512 still comes from these junctions, and the rest from the top_l sizing above.
- The sweeps were run at tt only. The bounds have not yet been checked at ss_1v62_m40 and ff_1v98_125, and no extracted array exists yet to hold against them.
- C_BB did not reach its share within 400 fF, so its bound is the end of the sweep, not a crossing.
- The C_TS,m bound counts from the 24.7 fF that the bench already has on top_m (array wiring, comparator stand-in, minimum switch). The converter's pass device adds a few fF to that.
