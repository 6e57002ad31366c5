# yelcap_sar datasheet

yelcap_sar converts a differential input of ±1.2 V into a 10-bit offset-binary code
once every 16 cycles of a 16 MHz clock. It samples on the top plates of a split
capacitor DAC through bootstrapped switches and decides with a StrongARM latch
behind a resistively loaded preamplifier. The reference (1.2 V) comes from outside
and is decoupled on chip.

Every figure below comes from the CI run that the README records, `signoff run
signoff/yelcap_sar.toml` on a clean clone, unless its section names another run
(the bisected supply-noise shifts and the half-LSB rows come from make targets
outside CI), and each table says which view it comes from:

- schematic: the hand-written SPICE blocks with estimated wire loads, with the
  DAC array simulated from its extracted layout wherever it is part of the bench;
- model: the real-number model, with every parameter taken from block runs of
  the same corner and mismatch sample in that run;
- routed: the SAR logic after the kit's stock OpenROAD flow.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vinp, vinn | in | AVDD | Differential input, each 0 to 1.2 V around 0.6 V |
| vref | in | 1.2 V | Reference; decoupled on chip by ref_decap (76 pF) |
| clk | in | DVDD | 16 MHz conversion clock |
| rst_n | in | DVDD | Asynchronous reset, released on the second rising edge of clk; the converter holds while it is low |
| data9 … data0 | out | DVDD | Code of the last conversion, held until the next |
| valid | out | DVDD | High for one clock cycle at the end of every conversion, whether or not the code changed |
| avdd, avss | supply | | Analog supply, 1.62 to 1.98 V |
| dvdd, dvss | supply | | Logic and interface supply, 1.62 to 1.98 V |

## Operating conditions

| Item | Value |
|---|---|
| Resolution, rate | 10 bits, 1 MS/s |
| LSB | 2.344 mV differential (nominal, VREF/512) |
| Code | offset binary, 0 at -1.2 V, 1023 at +1.2 V nominal |
| Full scale left by the gain error | about ±1.17 V at tt (±1.1736 V, model_sndr tt) |
| Sampling capacitance, each side | 1.76 pF at tt, 2.03 pF at ss_1v62_m40, 1.52 pF at ff_1v98_125 (top_m by AC, model parameter runs) |
| Input source | up to 500 ohm per leg |
| Reference source | 1.2 V, up to 25 ohm and 2 nH |
| Reference current | 7.2 uA mean at tt and 1 MS/s (power bench) |
| Temperature | -40 to 125 C |

## Conversion timing

```
cycle     10  11  12  13  14  15 | 0   1   2   3   4   5   6   7   8   9 | 10
clk      _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
track    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________________________________|‾‾‾‾
decision                           ^   ^   ^   ^   ^   ^   ^   ^   ^   ^
                                  b9  b8  b7  b6  b5  b4  b3  b2  b1  b0
valid    ________________________________________________________________|‾|_
```

The input is tracked for six cycles (375 ns) and sampled at the rising edge of
cycle 0, when track falls. The comparator decides while clk is low in cycles 0
to 9 (b9 first) and each decision is taken at the next rising edge. At the rising
edge of cycle 10 the code is registered on data and valid is high for one cycle,
the DAC returns to mid-scale and tracking resumes.

## Reset and power-up

While rst_n is low the converter holds: both sampling switches are open, the
DAC sits at the sampling code and the boost capacitors are recharged from the
switches' filtered supply. The release is synchronised on two rising edges of
clk, and the third rising edge after rst_n rises starts the six tracking cycles,
so the first conversion samples at the ninth rising edge and its valid pulse
comes 16 cycles after the third. Every tracking phase is thus the six cycles
before a conversion and follows a hold phase, however long the reset was.

Every figure in this datasheet was run with a 16 MHz clock, so the longest
tracking phase at which they hold is the 375 ns of six cycles at 16 MHz, and
16 MHz is also the lowest clock rate they cover. The boost capacitor leaks while
the switch tracks, and at ff_1v98_125 the leak is fast enough to matter for a
slower clock. The bootstrap_long_track bench (schematic switch, run with
`signoff sim` on the tree of this datasheet) tracks for 100 us and then samples:

| Corner | Boosted gate at vin 1.2 V, 375 ns of tracking | 10 us | 100 us | Error of a 1.1 to 1.2 V step sampled after 100 us |
|---|---|---|---|---|
| tt | 2.876 V | 2.875 V | 2.865 V | -4.4 mV |
| ss_1v62_m40 | 2.721 V | 2.720 V | 2.720 V | -2.5 mV |
| ff_1v98_125 | 2.875 V | 2.420 V | 1.877 V | -2.3 mV |
| ff_1v98_125, AVDD 1.62 V | 2.593 V | 2.122 V | 1.567 V | -75.0 mV |

At fast and hot with AVDD 1.62 V the gate has fallen to the switch's local
supply after 100 us and no longer follows a rising input, so the sampled value
is 32 LSB low. Tracking phases between 375 ns and 10 us were not simulated.

VREF must not rise above AVDD, because the n-well of lsb_reset_p sits on AVDD
with its source on VREF, so AVDD must come up before VREF. The order of AVDD
and DVDD at power-up has not been simulated.
At power-up the logic's state is unknown, so rst_n must be held low until all three
supplies are in range and clk runs. The bias starts on its own within 8.6 us of
a 10 us AVDD ramp (bias_startup, ss_1v62_m40), so the first conversion should
start at least 10 us after AVDD reaches 1.62 V.

## Summary

| Figure | Limit | Result | Worst corner | View |
|---|---|---|---|---|
| Linearity after a two-point fit, typical | ±1 LSB | 0.29 LSB | tt | schematic |
| Linearity after a two-point fit, every corner | ±2 LSB | 0.29 LSB | tt | schematic |
| Code shift with supply noise | 1 LSB | 1 LSB, inputs within 3/32 LSB of a transition | tt | schematic |
| Linearity with both supplies noisy, typical (own row) | ±1 LSB | 0.11 LSB | tt | schematic |
| Linearity with both supplies noisy, every corner (own row) | ±2 LSB | 0.25 LSB | ff_1v98_125 | schematic |
| Transition shift with supply noise, bisected (make target, no limit) | none | within 3/32 LSB | every corner | schematic |
| DNL at the major carries, bisected (own rows: tt in CI, the others by make target) | ±0.5 LSB | 0.060 LSB | ff_1v98_125 | schematic, extracted DAC |
| Comparator decision for 1 mV | 8 ns | 1.29 ns | ss_1v62_m40 | schematic |
| Preamplifier input noise, .noise estimate at 125 C | 0.7 mV rms | 0.36 mV rms | ff_1v98_125 | schematic |
| DNL, five mismatch draws a corner | ±0.5 LSB | 0.30 LSB | tt | model |
| INL, five mismatch draws a corner | ±1 LSB (±0.5 stretch) | 0.29 LSB | ff_1v98_125 | model |
| SNDR, 497.8 kHz tone 0.5 dB below full scale | 56 dB (58 stretch) | 60.3 dB | ff_1v98_125 | model |
| Model against transistors, eight levels | 1 LSB | 1 LSB | tt | model, schematic |
| Total power at 1 MS/s | 200 uW | 75.1 uW | tt | schematic, routed logic |
| Offset, untrimmed (reported) | none | -0.013 to +0.115 LSB | | schematic |
| Gain error, untrimmed (reported) | none | 2.09 to 2.57 % | | schematic |
| First conversion after idle against a steady one | 1 LSB (own row) | 1 LSB, at 0 V | ff_1v98_125 | schematic |

## Transfer, DNL and INL (model)

![Model transfer](img/model_transfer.png)

![Model DNL and INL](img/model_dnl_inl.png)

The model converts a ramp of 65536 conversions from -1.3 V to +1.3 V, about 58
hits a code, and the code density gives DNL (end codes excluded) and end-point
INL. The plots are the first mismatch draw at tt (bench model_linearity, run
tt_sample_1), drawn by `python3 scripts/plot_model.py` from that run. The steps of
the INL at codes 128, 384, 640 and 896, where bit 7 changes, are that draw's
capacitor mismatch. No draw has a
missing code.

| Corner | DNL, worst of five draws | INL, worst of five draws |
|---|---|---|
| tt | 0.30 LSB | 0.24 LSB |
| ss_1v62_m40 | 0.19 LSB | 0.19 LSB |
| ff_1v98_125 | 0.27 LSB | 0.29 LSB |

The DNL figures hold the histogram's own scatter. Without mismatch, where the
weights alone give 0.011 LSB of DNL, the same ramp reads 0.19 LSB at tt
(`signoff sim signoff/yelcap_sar.toml model_linearity --corner tt --samples 0`,
run after the CI run), because the kT/C and comparator noise move each
transition and about 58 hits a code resolve it to about a tenth of an LSB.

## SNDR (model)

![Model spectrum](img/model_spectrum.png)

The model_sndr bench first converts a ramp of 16384 conversions and takes the
model's full scale from its first and last transitions. The tone, 2039 cycles in
4096 conversions (497.8 kHz), sits 0.5 dB below that full scale, because a
±1.2 V tone would clip on the gain error that the top_m load leaves. The
spectrum is coherent and has no window. The plot is the tt run.

| Corner | Full scale | Tone | SNDR | ENOB |
|---|---|---|---|---|
| tt | ±1.1736 V | 1.1079 V peak | 60.9 dB | 9.82 |
| ss_1v62_m40 | ±1.1765 V | 1.1107 V peak | 61.1 dB | 9.85 |
| ff_1v98_125 | ±1.1699 V | 1.1044 V peak | 60.3 dB | 9.72 |

The model takes its comparator noise from the preamplifier's .noise, which is an
estimate (0.25, 0.20 and 0.36 mV rms at the three corners), and its kT/C from
the top_m capacitance of the corner (48, 40 and 60 uV rms a side).

## Linearity of the transistors (schematic)

![Errors after a two-point fit](img/linearity_extracted_dac.png)

The convert bench converts eight DC levels at the centres of codes 64 + 128 k, each
at offsets of -3/8, -1/8, +1/8 and +3/8 LSB, and fits a line through the mean codes
of the first and last levels. The plot shows the error of each level's mean code
from that line at the three corners (bench convert), drawn by `python3
scripts/plot_linearity.py`.

| Corner | Largest error of a mean code | Largest single-code error | Offset | Gain error |
|---|---|---|---|---|
| tt | 0.29 LSB | 0.66 LSB | +0.114 LSB | 2.26 % |
| ss_1v62_m40 | 0.18 LSB | 0.56 LSB | +0.115 LSB | 2.09 % |
| ff_1v98_125 | 0.14 LSB | 0.51 LSB | -0.013 LSB | 2.57 % |

Each mean code carries up to 0.21 LSB of quantization from its four offsets, so
the smaller figures here are at the resolution of the bench. The largest
single-code error (`max_single_error_lsb`) is the same error taken for each of
the 32 conversions against the same line, so it also holds each conversion's
quarter-LSB offset and the quantization of one code, and it gates nothing.

## DNL at the major carries (schematic, extracted DAC)

The DNL bench (its row at tt in CI; at the other corners and in two draws by
`make dnl-margin`, outside CI for its CPU time, as the README's open items say) brackets every transition of codes 255, 256, 511, 512, 767, 768,
479 and 480 by the converter's own codes to 1/16 LSB, each round of conversions
placed from the DAC residues of the rounds before it; a width is the difference
of two bracket middles, so each is good to 1/16 LSB, and the LSB is the end-point
LSB of transitions 255 and 769. Run by `make dnl-margin` on 449778c, 2026-12-23, without mismatch (the CI run on fd540cc read the same 0.059 LSB at tt):

| Corner | 255 | 256 | 511 | 512 | 767 | 768 | 479 | 480 | Largest \|DNL\| | First against last threshold |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.000 | 1.000 | 0.941 | 1.000 | 0.941 | 1.000 | 0.941 | 1.000 | 0.059 LSB | +0.025 LSB |
| ss_1v62_m40 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 0.000 LSB | -0.000 LSB |
| ff_1v98_125 | 1.059 | 1.000 | 1.000 | 1.059 | 0.940 | 1.059 | 1.000 | 1.059 | 0.060 LSB | +0.034 LSB |

Widths read in steps of about 0.06 LSB, the width of a bracket, so a width of
1.000 says only that the code is within 1/16 LSB of one LSB wide. The last
column is the comparator's threshold at the first decision (set by transition
512) less the mean threshold at the last decision (the eight odd transitions),
each minus the mean residue of the two conversions that bracket its transition,
in LSB at top_m. It lies within 0.1 LSB at every corner, so the model keeps one
comparator offset for every decision. In the two mismatch draws at tt the
largest \|DNL\| read 0.342 LSB (code 511) and 0.084 LSB (same run). `make dnl-check` agrees with a plain
bisection of transitions 511 and 512 to 1/64 LSB within 0.026 LSB.

## Model against transistors

The agreement bench converts the same eight levels once each on the transistors
(one convert deck at offset 0) and on the model with parameters from its own
block runs at tt.

| Level (code centre) | 64 | 192 | 320 | 448 | 576 | 704 | 832 | 960 |
|---|---|---|---|---|---|---|---|---|
| Transistors | 54 | 185 | 316 | 447 | 577 | 708 | 839 | 970 |
| Model | 54 | 185 | 316 | 447 | 578 | 708 | 839 | 970 |

The one difference of one code sits at level 576. `make resolution` places the
transistors' transition from 577 to 578 at tt 0.031 LSB above that level's
centre, and the one from 446 to 447 0.047 LSB below the centre of level 448,
each to 1/64 LSB on the converter decks' settings. Both inputs lie within a
twentieth of an LSB of a transition, so a model whose transition sits that little
to the other side reads one code apart. Before the decks ran chgtol 1e-15, the
transistors read level 448 as 446 and both levels differed. The gain of the two
agrees to about 0.1 %: the full scale of the model is ±1.1736 V at tt, and the
convert bench's gain error of 2.26 % gives ±1.1735 V.

## Comparator

| Corner | Decision for 1 mV (schematic) | Preamplifier bandwidth (schematic) | Input noise at 125 C, .noise estimate (schematic) |
|---|---|---|---|
| tt | 0.63 ns | 64.3 MHz | 0.31 mV rms |
| ss_1v62_m40 | 1.29 ns | 49.2 MHz | 0.28 mV rms |
| ff_1v98_125 | 0.43 ns | 100.3 MHz | 0.36 mV rms |

## Supply noise (schematic)

The supply_noise bench converts three DC inputs, each placed within 3/32 LSB of a
code transition by a quiet search, with 50 mV peak at 1 MHz on AVDD and a 100 mV
square wave at 8 MHz with 2 ns edges on DVDD, at two phases. The largest code
shift is 1 LSB at tt and 0 at ss_1v62_m40 and ff_1v98_125, and 1 LSB or less in
each of two mismatch draws at every corner (CI run on 4a66f54; without mismatch
the quiet search now places each transition from its first deck's residues, and
ss_1v62_m40 read 1 LSB before). Because the inputs sit
beside transitions, a shift of one code is the expected reading, so the figures
below resolve the shift itself.

The tone runs at the sample rate and the square wave at half the clock, so every
conversion sees one phase of each. `make supply-noise-shifts` bisects, to 1/16
LSB, both transitions of the code at the centre of each input, quiet and in eight
conditions: the tone at 0, 90, 180 and 270 degrees at the sampling edge, each with
the DVDD edges on the comparator's clock edges or on the DAC's. Run on revision
417fdc7 with the bench's changes, 2026-12-22, without mismatch, schematic blocks
with the extracted DAC:

| Corner | Largest shift | Transition | Condition | Quiet control | Worst condition, next |
|---|---|---|---|---|---|
| tt | +0.094 LSB | 90 to 91 | tone090_comparator | 0.031 LSB | tone090_comparator, tone180_comparator |
| ss_1v62_m40 | -0.094 LSB | 90 to 91 | tone270_dac | 0.031 LSB | tone270_dac, tone000_comparator |
| ff_1v98_125 | -0.094 LSB | 88 to 89 | tone270_comparator | 0.031 LSB | tone270_comparator, tone000_comparator |

A shift reads ±0.031 LSB when the quiet and the noisy transition lie within one
1/16 LSB bracket of each other and ±0.094 one bracket further. Every shift of
the 48 at each corner is one of these, so the supply noise moves no transition by
more than about 0.1 LSB, and the control, which moves only the DVDD source's
edges at zero amplitude, moves them by up to 0.031 LSB. The ranking of the
conditions is mostly ties at this resolution (largest magnitude, then the sum
over the six transitions, then table order). The note "Supply-noise shifts" holds
the tables of every transition and condition.

The half-LSB rows (`make noise-margin`, outside CI for their CPU time, as the
README's open items say) convert each of the bench's three transitions 0.5 LSB
below and above it in all eight conditions without mismatch and in the two
worst of the corner in each of two draws. On revision d6e74c5, 2026-12-22, and
again in `make noise-margin-signoff` on 57495f4, no code moved at any corner or
draw, so no shift passes half an LSB either way.

The convert bench with both disturbances on at each corner's worst condition
(`convert_noise`) holds linearity with noisy supplies (CI runs on clean clones
of 7b958de, 362e47e and 4a66f54, equal; the quiet column is the convert bench of the same runs):

| Corner | Condition | Largest error of a mean code | Quiet (convert) |
|---|---|---|---|
| tt | tone090_comparator | 0.11 LSB | 0.29 LSB |
| ss_1v62_m40 | tone270_dac | 0.18 LSB | 0.18 LSB |
| ff_1v98_125 | tone270_comparator | 0.25 LSB | 0.14 LSB |

## First conversion after idle (schematic)

The idle_first bench starts the converter from its operating point with rst_n
low and the clock stopped, the state that a long reset ends in, with each input
resting at another level. It releases reset, converts the input twice and
compares the first code with the second. At ff_1v98_125 with AVDD 1.62 V the
+1.15 V conversion follows 50 us of the logic's reset state, so that a switch
left tracking in reset would leak its boost.

| Corner | +1.15 V, first and steady | 0 V | -1.15 V |
|---|---|---|---|
| tt | 1013, 1013 | 512, 512 | 10, 10 |
| ss_1v62_m40 | 1012, 1012 | 512, 512 | 11, 11 |
| ff_1v98_125 | 1015, 1015 | 512, 511 | 8, 8 |
| ff_1v98_125, AVDD 1.62 V, 50 us of reset before +1.15 V | 1015, 1015 | 512, 511 | 8, 8 |

The 0 V input sits on the transition between codes 511 and 512, so a one-code
difference there is the expected reading. The largest Vgs, Vgd and Vds of both
sampling switches in that first conversion read 2.025, 2.024 and 1.999 V at
worst, at the converter decks' 2 ns step limit, which does not resolve the
peaks of fast edges, so they are reported only. The switch's stress rows come
from bootstrap_stress, which resolves them.

## Power at tt and 1 MS/s

| Part | Power | View |
|---|---|---|
| AVDD (sampling switches, comparator, bias) | 16.8 uW | schematic |
| VREF (DAC switching, from the 1.2 V source) | 8.6 uW | schematic |
| DVDD (kit interface cells) | 2.8 uW | schematic |
| SAR logic | 46.9 uW | routed |
| Total | 75.1 uW | |

The supplies are averaged over two whole conversions of the power bench. The logic
runs in d_cosim and draws no current there, so its share is OpenSTA's figure on
the routed netlist of the stock flow with its SPEF, at the typical Liberty, with
the activity of eight whole conversions from a gate-level Icarus run of that
netlist.

## SAR logic (routed)

| Figure | Limit | Result |
|---|---|---|
| Worst setup slack, slow and fast corners, 5 % derate | 0 | 5.05 ns (fast) |
| Worst hold slack, slow and fast corners, 5 % derate | 0 | 0.101 ns (fast) |
| Routing, antenna, slew, capacitance and fanout violations | 0 | 0 |
| Self-checking bench around the model, failed checks | 0 | 0 of 168476 |
| Outputs unknown after reset (Icarus) | 0 | 0 |

The flow places 183 sky130_fd_sc_hd cells on a core of 63.9 x 62.6 um. The worst
setup slack is the bound on rst_n, and the worst hold slack is the removal check
of the synchronised reset.

## DAC layout (extracted)

![DAC array](img/dac_array.png)

One side of the split DAC, drawn by `layout/dac_array.py` from the limits in
`layout/dac_rules.toml`, is 118.4 x 78.3 um (9270 um²). The converter holds two,
so the DAC takes 18 540 um² before any spacing between the sides, and the
logic's routed core adds 63.9 x 62.6 um (4000 um²). Its own configuration,
`signoff/dac_array.toml`, ends in SIGNOFF PASS: DRC and LVS clean, DNL of the
extracted array 0.014 to 0.019 LSB and the step at every 32nd code within 0.981
to 0.996 LSB. Five mismatch draws of the DAC weights bench on the extracted array
read 0.013 to 0.267 LSB of DNL at tt.
