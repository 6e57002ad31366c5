# Split DAC: array, drivers, reference decoupling and parasitic bounds

Each side of the DAC is a split capacitor array of sky130_fd_pr__cap_mim_m3_1 units (5 x 5 um, 53.0 fF from the kit's 2 fF/um2 on a side grown by 0.15 um). The MSB array (16/8/4/2/1 units, bits 9 to 5) sits on top_m and the LSB array (bits 4 to 0) on top_l, joined by one bridge capacitor. Ten inverters between VREF and AVSS drive the bottom plates, and a bank of kit capacitors holds VREF up. The layout limits of the array are set before anything is drawn. We follow the process-oriented synthesis of the DAC by Mikhteeva and Kolesov ("Process-oriented synthesis of successive approximation analog-to-digital converters for integrated circuits", section "Process-oriented synthesis of the DAC"). The DAC model is extended with the parasitics that bend its transfer curve. Each is swept on the transistor DAC to find the largest value that keeps its share of the DNL budget, and those bounds are turned into limits on layers, spacing, length and crossings.

## Error budget and unit capacitor

The unit is set by capacitor mismatch. We budget each error term of the converter
(both sides, complementary switching) against a DNL of ±0.5 LSB at 3 sigma and an
SNDR well above 56 dB, and ask what unit area each term alone would force.

| Term | Estimate | Source | Unit area it forces |
|---|---|---|---|
| Quantization | 0.29 LSB rms | 1/sqrt(12) | none |
| kT/C, both sides at 125 C | 80 uV rms, 0.034 LSB rms | kT/C of 1.72 pF a side (32 units and 25 fF of top_m load), 56.5 uV a side | 19 um2 (about 4.3 x 4.3 um drawn) for 0.04 LSB rms |
| Comparator noise | 0.36 mV rms, 0.15 LSB rms | preamp_noise bench, .noise estimate at 125 C, worst at ff_1v98_125 (`signoff run signoff/yelcap_sar.toml`, schematic) | none, it does not scale with the unit |
| Capacitor mismatch | sigma_u 0.091 %, sigma(DNL) 0.117 LSB at code 512, 3 sigma 0.35 LSB | the kit's figure sw_mm_cmim = 4.7e-3 (sigma of the area term is 0.47 % over sqrt(W L) in um), from `models_global.spice`, section "MIM capacitor Ca CBCM data", applied in `sky130_fd_pr__cap_mim_m3_1` of `models_capacitors.spice` with W and L grown by sw_cap_mim_dw (0.15 um) | 26.5 um2 (5 x 5 um drawn) for 3 sigma of 0.36 LSB |
| Parasitics, systematic, after the bridge sizing | 0.14 LSB of DNL | the parasitic sweeps below, whose bounds the layout obeys | none while the layout keeps within the bounds |

The mismatch figure follows from the split array. The step into code 512 is the
MSB (16 units) against bits 8 to 5 (15 units) and the LSB array behind the bridge,
each MSB-side unit worth 32 LSB. One side alone has sigma(DNL) = sqrt(32) x 32 x
0.091 % = 0.165 LSB there. The converter's weights are the sums of two independent
sides, so its sigma is smaller by sqrt(2), 0.117 LSB. A Monte Carlo of the unit
draws alone (4000 draws, one side) gave 0.166 LSB, in agreement.

We confirmed the term with five fixed-seed draws of the DAC weights bench at tt,
which measures both sides with their drivers and ref_decap and sums their weights
(bench dac_weights of `signoff run signoff/yelcap_sar.toml`, extracted array,
seeds 1 to 5):

| Draw | Largest DNL, converter | Code | N side alone | P side alone |
|---|---|---|---|---|
| 1 | 0.139 LSB | 128 | 0.165 LSB | 0.113 LSB |
| 2 | 0.060 LSB | 128 | 0.069 LSB | 0.051 LSB |
| 3 | 0.013 LSB | 128 | 0.106 LSB | 0.130 LSB |
| 4 | 0.267 LSB | 512 | 0.345 LSB | 0.189 LSB |
| 5 | 0.079 LSB | 128 | 0.138 LSB | 0.119 LSB |

The row dac_mismatch_dnl holds the converter's figure at 0.5 LSB over these five
draws. Draw 4 is 2.3 sigma of the converter's 0.117 LSB at code 512. The N and P
sides often err in opposite directions at the 32nd codes, where their top_l
nodes rest at AVSS and at VREF, so their sum is closer to 1 LSB than either side.

kT/C of each top_l is sampled too when its reset switch opens, but it reaches
top_m through the bridge divided by about 32, which is 0.001 LSB. Comparator noise
is 19 % above the 0.3 mV that the plan gave it. The sum of the random terms,
sqrt(0.29^2 + 0.034^2 + 0.15^2) = 0.33 LSB rms, gives about 60.3 dB of SNR for a
tone 0.5 dB below full scale, before distortion.

## Blocks

| Block | Ports | Contents |
|---|---|---|
| dac_array | top_m top_l bot9 … bot0 avss | 62 units and the bridge, each its own instance; 48 dummies with both plates on avss (the ring, a column between the arrays, a spare in each array, one above the bridge); drawn by `layout/dac_array.py` and simulated extracted |
| dac_driver | ctl9 … ctl0 bot9 … bot0 vref avss | One inverter a bit, pfet bulk on vref; bot = VREF while ctl is low |
| ref_decap | vref avss | Ten nfet_01v8 gate capacitors (100/8 um) and eight 30 x 30 um MIM capacitors above them |

Every unit's top plate (c0, capm) faces the floating node and its bottom plate (c1, met3) faces the driver. Before the array was drawn the bridge was one MIM of 5 x 5.015 um, whose extra 0.015 um (0.155 fF) was Cu (1 + C_TS,l/(31 Cu)) - Cu for an estimated 4.8 fF on top_l. The drawn bridge is a unit MIM with a top_l met4 trim over its plate, sized from the extracted top_l load (see Extracted couplings).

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

Results with the extracted array and schematic drivers (bench dac_settle of the CI run's `signoff run signoff/yelcap_sar.toml`):

| Corner | settle_ns | vref_recover_ns | vref_recover_msb_trial_ns | msb_step_mv |
|---|---|---|---|---|
| tt | 10.62 | 11.81 | 10.89 | 581.74 |
| ss_1v62_m40 | 13.66 | 14.52 | 14.01 | 583.08 |
| ff_1v98_125 | 9.46 | 10.75 | 9.84 | 580.10 |

Every step settles within 15 ns and VREF recovers within 20 ns, with the comparator deciding 31 ns after the edge. The reference RC (25 ohm on 76 pF) is 1.9 ns. The worst steps dip VREF by up to 16 mV, and it takes about six time constants from the edge to come back within 0.12 mV.

## Parasitic sweeps

benches/dac_weights.sp holds both sides with their drivers and one ref_decap, the N side (whose top_l rests on AVSS) beside the P side (top_l on VREF, complement code). Six parasitics sit on the N side as explicit capacitors, each a parameter that defaults to 0:

| Parameter | Between | Expected action, first order |
|---|---|---|
| c_ts_l | top_l and ground | LSB array weight falls, +31/32 C/Cu LSB at every 32nd code |
| c_ts_m | top_m and ground | every weight scales, gain only |
| c_tt | top_m and top_l | LSB array weight rises, about -30 C/Cu LSB at every 32nd code |
| c_tb_m | top_m and bot5 | full weight, 1.66 fF per LSB |
| c_tb_l | top_l and bot4 | 32 times less than on top_m |
| c_bb | bot9 and bot8 | coupling through the driver impedance |

From the sampling code each bit is flipped at a clock edge and flipped back at the next. top_m is read 31 ns after each edge, when the comparator would decide, and the step into the flipped state is that bit's weight. The DNL follows from the ten weights (scripts/dac_dnl.py) with an end-point LSB. A parasitic's effect is the largest change of DNL, at any code, against the same run with every parameter at 0.

`python3 scripts/dac_sweep.py` (`make dac-rules`) runs the sweep with ngspice directly at the three corners, with the kit's continuous models and each corner's resistor and capacitor corner. It takes 90 runs, three at a time with one thread each, in build/dac_sweep/. A whole sweep took 12.4 minutes of wall time and 34 CPU-minutes. It writes layout/dac_rules.toml and the plots below.

### DNL shares

Of the 0.14 LSB of DNL that the error budget gives to parasitics, we assign:

- 0.05 LSB to the net step at every 32nd code, split as 0.025 for top_l load beyond what the bridge is sized for and 0.025 for C_TT;
- 0.03 LSB to C_TB on top_m (0.05 fF at 1.66 fF per LSB);
- 0.03 LSB to C_TB on top_l;
- 0.01 LSB each to C_BB and to C_TS on top_m;
- 0.01 LSB held in reserve.

### Bounds

The sweeps run on the schematic DAC with the wire estimates it had before the array
was drawn (6 fF on each top_m, 3.8 fF on each top_l and the 0.155 fF of bridge
trim), at tt, ss_1v62_m40 and ff_1v98_125 (`python3 scripts/dac_sweep.py`). Each
bound is the tightest of the three corners, and every one of them is set at
ff_1v98_125, where the kit's low capacitor corner makes the unit smallest against
the same parasitic.

| Parasitic | Swept (fF) | Slope at ff (LSB/fF) | Bound tt / ss / ff (fF) | Bound kept (fF) | Set by |
|---|---|---|---|---|---|
| C_TS,l beyond the bridge sizing | 0 to 3 | +0.0213 | 1.375 / 1.585 / 1.176 | 1.18 | DNL share |
| C_TT | 0 to 0.1 | -0.658 | 0.0438 / 0.0508 / 0.0378 | 0.038 | DNL share |
| C_TB, top_m to a bottom net | 0 to 0.1 | -0.828 | 0.0494 / 0.0571 / 0.0425 | 0.042 | DNL share |
| C_TB, top_l to an LSB bottom net | 0 to 3 | +0.0212 | 1.645 / 1.903 / 1.408 | 1.41 | DNL share |
| C_BB, bit 9 to bit 8 | 0 to 400 | 0 | 400 at each (not reached) | 400 | end of sweep |
| C_TS,m | 0 to 120 | +0.00002 | 81.4 / 94.6 / 69.3 | 69.3 | top_m load of 2 Cu (gain) |

The slopes at tt agree with the first-order figures of the plan (section Parasitic
bounds and layout limits): 31/32/Cu = 0.0183, 30/Cu = 0.566 and 32/Cu = 0.603 per
fF. The C_TB slope on top_m reads negative because the largest change falls at
code 64, where bit 5 is released. It is as large and positive at code 32. C_BB
changes no weight that is read 31 ns after the edge, because the drivers restore
both nets long before then. Without added parasitics the step at every 32nd code
is 0.978 LSB at tt, 0.981 at ss_1v62_m40 and 0.976 at ff_1v98_125.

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
- The sweeps were run at the three corners, and the extracted array is held against the tightest bounds in Extracted couplings below.
- C_BB did not reach its share within 400 fF, so its bound is the end of the sweep, not a crossing.
- The C_TS,m bound counts from the 24.7 fF that the bench already has on top_m (array wiring, comparator stand-in, minimum switch). The converter's pass device adds a few fF to that.

## Extracted couplings

The table lists every capacitor of the extracted array (`signoff extract signoff/dac_array.toml dac_array`, written by `python3 scripts/dac_couplings.py --write`) from a top net to a bottom net, with the kit's nominal MIM figures for the branches. Coupling that every unit of a side sees alike scales the weights only. The share of each bit is its units' part of its side's coupling, and the rest is what the bounds hold. The coupling as a part of its branch is the measure of the synthesis method ("Process-oriented synthesis of the DAC").

The bridge is a unit MIM with a top_l met4 trim over its plate. The MIM and the wiring together must give Cu (1 + C_TS,l/(31 Cu)), Cu being the mean unit with its own coupling. The trim is wiring, as C_TS,l is, so the two keep their ratio when the MIM moves with the kit's capacitor corner.

| Bit | Top net | Units | Branch (fF) | Coupling (fF) | Share (fF) | Rest (fF) | Coupling of branch (%) | Rest of branch (%) |
|---|---|---|---|---|---|---|---|---|
| 9 | top_m | 16 | 848.7 | 13.5113 | 13.5064 | +0.0049 | 1.592 | +0.0006 |
| 8 | top_m | 8 | 424.4 | 6.7449 | 6.7532 | -0.0083 | 1.589 | -0.0020 |
| 7 | top_m | 4 | 212.2 | 3.3735 | 3.3766 | -0.0031 | 1.590 | -0.0015 |
| 6 | top_m | 2 | 106.1 | 1.6861 | 1.6883 | -0.0022 | 1.589 | -0.0020 |
| 5 | top_m | 1 | 53.0 | 0.8529 | 0.8442 | +0.0087 | 1.608 | +0.0164 |
| 4 | top_l | 16 | 848.7 | 13.9373 | 13.8888 | +0.0485 | 1.642 | +0.0057 |
| 3 | top_l | 8 | 424.4 | 6.7449 | 6.9444 | -0.1995 | 1.589 | -0.0470 |
| 2 | top_l | 4 | 212.2 | 3.3763 | 3.4722 | -0.0959 | 1.591 | -0.0452 |
| 1 | top_l | 2 | 106.1 | 1.7822 | 1.7361 | +0.0461 | 1.680 | +0.0435 |
| 0 | top_l | 1 | 53.0 | 1.0688 | 0.8680 | +0.2007 | 2.015 | +0.3784 |

| Top net | Rest, all bits (fF) | To the other array's bottom nets (fF) | Total (fF) | Bound (fF) | Met |
|---|---|---|---|---|---|
| top_m | 0.0272 | 0.0000 | 0.0272 | 0.04248 | yes |
| top_l | 0.5908 | 0.0000 | 0.5908 | 1.408 | yes |

| Quantity | Value (fF) |
|---|---|
| Mean MSB unit with its own coupling | 53.889 |
| Mean LSB unit with its own coupling | 53.913 |
| C_TS,l: top_l wiring to AVSS and substrate, and 1.0 fF of reset switch | 18.457 |
| C_TT: top_m to top_l wiring | 1.4374 |
| Bridge MIM | 53.045 |
| Bridge needed, MIM and wiring | 54.483 |
| Bridge drawn, MIM and wiring | 54.482 |
