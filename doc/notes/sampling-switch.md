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

## Device stress

The switch runs from its own filtered supply (net `supply`), a 200 kohm
res_high_po from AVDD into a 4 pF nfet decoupling device. With AVDD at
1.98 V and its 50 mV tone, AVDD itself reaches the 2.03 V stress limit, so
every rail-to-rail edge that overshot by a few millivolts put a device over
it. The filter takes out the tone (corner near 200 kHz), and at
ff_1v98_125 the leakage of the switch drops about 0.1 V more across the
resistor. The supply still sags by up to 60 mV while the boost capacitor
recharges at the start of each hold, which costs about 6 ohm of Ron at
ss_1v62_m40.

On a full-scale input step the inrush current into the DAC makes a drop
across the pass device, and the released bottom plate adds it to the boosted
gate. The plate is therefore released slowly: the last delay stage pulls
down through a weak long device into a 35 fF MIM load, so trackb_late falls
over about 8 ns at tt and the plate follows vin only after top_m has caught
up. The boost capacitor stays at 0.5 pF because, with the slow release, the
boost (94% of supply) plus what is left of the step drop keeps the pass
device at 1.73 V at ff_1v98_125. A smaller capacitor is not needed for the
stress limit and would only raise Ron.

The bench reads the stress of every device from the second conversion on,
in both the copy held at 1.2 V and the copy that opens its second track
phase on a full-scale step, and the row figures are the worst of both.

| Corner | Ron (ohm) | Droop (LSB) | Vgs (V) | Vgd (V) | Vds (V) | Pass Vgs on the step (V) |
|---|---|---|---|---|---|---|
| tt | 188.3 | 0.0002 | 1.891 | 1.837 | 1.892 | 1.706 |
| ss_1v62_m40 | 205.9 | 0.00004 | 1.713 | 1.809 | 1.949 | 1.561 |
| ff_1v98_125 | 255.9 | 0.065 | 1.989 | 1.991 | 1.951 | 1.734 |

These are schematic figures from the bootstrap bench. The worst device at
ff_1v98_125 is the first delay inverter, between track (driven from DVDD at
1.98 V) and its own output dipping below AVSS.

The bench steps at 0.1 ns at most. A scratch run of the two stress copies at
0.02 ns reads up to 2.005 V at ff_1v98_125 (control_start, as the gate
charges). On the old circuit a step of 0.01 ns read up to 2.11 V where the
bench read 2.06 V, so a circuit with less margin should be checked at the
finer step too.

## N-side reset gate on VREF

lsb_reset_n takes rstb, the same kit inverter output that drives
lsb_reset_p, and inverts it with a minimum inverter on VREF, so the reset
gate swings only to 1.2 V. Driven from DVDD, its gate against top_l_n, which
dips slightly below AVSS, reached 2.04 V at ff_1v98_125. With 1.2 V of gate
drive the minimum device still settles in 118 ns at ss_1v62_m40. The
inverter draws charge from VREF only when lsb_rst rises, half a clock after
track.

| Corner | lsb_reset_n settle (ns) | lsb_reset_p settle (ns) | Reset n gate to drain (V) |
|---|---|---|---|
| tt | 81.1 | 67.9 | 1.277 |
| ss_1v62_m40 | 118.1 | 87.1 | 1.300 |
| ff_1v98_125 | 62.0 | 57.5 | 1.241 |

In the converter deck for top_l (schematic, codes 31, 64 and 287) the largest
gate-to-channel voltage of any top-node switch is 1.829 V at tt and 1.931 V
at ff_1v98_125, now set by lsb_reset_p. The inverter's own nfet sees rstb
against AVSS, 2.027 V at ff_1v98_125, as every kit cell on DVDD does.

## Stress fixes tried

Figures are schematic. Attempts 1 to 3 were scratch runs of the two stress
copies alone, attempt 4 is the bootstrap bench.

| Attempt | Change | Result at ff_1v98_125 unless noted |
|---|---|---|
| 0 | circuit before these fixes | Vgs 2.060, Vgd 2.098, Vds 2.060 V; pass Vgs 2.206 V on the step |
| 1 | filtered supply, slow plate release | 2.001 V at 0.1 ns steps, but 2.028 V at 0.02 ns (control_start, as the plate dipped 47 mV below AVSS); Ron 206 ohm at ss_1v62_m40 |
| 2 | bottom_reset 4 to 8 um | 2.006 V at 0.02 ns, but gate_on Vds 2.006 V at tt as the plate was grounded late at the hold start |
| 3 | release load removed, or delay5_p 4 and 8 um | without the MIM load trackb_late was kicked by the plate (delay5_p Vds 2.22 V at tt); a wider delay5_p left gate_on at 2.003 V at tt |
| 4 | gate_reset 1 to 0.6 um, delay5_p 4 um (kept) | 1.991 V, and at most 1.949 V at tt and ss_1v62_m40 |

The slower gate fall (about 0.5 ns) lets boost_top follow the gate down
before the plate is grounded, as in the note on the order of the hold start.

## Ron over 300 ohm hot at low supply

The crossing runs (ff, 125 C, AVDD 1.62 V) read 321 ohm with a 5 um pass device,
against 256 ohm at ff_1v98_125. Hot and at the lowest AVDD the filtered supply
gives the least boost, and the leakage of the switch drops most across the filter
resistor. The pass device is now 6 um wide: 243 ohm at that crossing, 195 ohm at
ff_1v98_125 and 170 ohm at ss_1v62_m40, with droop 0.019 LSB at ff_1v98_125
(`signoff sim signoff/yelcap_sar.toml bootstrap`, schematic). The crossing is kept
as the row sample_switch_ron_hot_low.
