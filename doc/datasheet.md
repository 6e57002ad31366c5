# yelcap_sar datasheet

yelcap_sar converts a differential input of ±1.2 V into a 10-bit offset-binary code
once every 16 cycles of a 16 MHz clock. This page gives the pins, the operating
conditions and the conversion timing, and the curves behind the results table of the
README. Every figure here comes from the schematic blocks (hand-written SPICE with
estimated wire loads) in the signoff run named with it, with the DAC array
simulated from its extracted layout. Nothing is from the model yet.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vinp, vinn | in | AVDD | Differential input, each 0 to 1.2 V around 0.6 V |
| vref | in | 1.2 V | Reference; decoupled on chip by ref_decap (76 pF) |
| clk | in | DVDD | 16 MHz conversion clock |
| rst_n | in | DVDD | Asynchronous reset, released on the second rising edge of clk |
| data9 … data0 | out | DVDD | Code of the last conversion, held until the next |
| valid | out | DVDD | High for one clock cycle when data changes |
| avdd, avss | supply | | Analog supply, 1.62 to 1.98 V |
| dvdd, dvss | supply | | Logic and interface supply, 1.62 to 1.98 V |

## Operating conditions

| Item | Value |
|---|---|
| Resolution, rate | 10 bits, 1 MS/s |
| LSB | 2.344 mV differential |
| Input source | up to 500 ohm per leg |
| Reference source | 1.2 V, up to 25 ohm and 2 nH |
| Temperature | -40 to 125 C |

## Conversion timing

A conversion takes 16 clock cycles. The input is tracked for six cycles (375 ns)
and sampled at the rising edge of cycle 0, when track falls. The comparator decides
while clk is low in cycles 0 to 9, and each decision is taken at the next rising
edge. At the rising edge of cycle 10 the code is registered on data and valid is
high for one cycle, the DAC returns to mid-scale and tracking resumes. The first
conversion samples at the eighth rising edge of clk after rst_n rises.

## Linearity

![Errors after a two-point fit](img/linearity_extracted_dac.png)

The convert bench converts eight DC levels at the centres of codes 64 + 128 k, each
at offsets of -3/8, -1/8, +1/8 and +3/8 LSB, and fits a line through the mean codes
of the first and last levels. The plot shows the error of each level's mean code
from that line at the three corners of `signoff run signoff/yelcap_sar.toml`
(bench convert) in the CI run that the README records. It is drawn by `python3 scripts/plot_linearity.py` from that run.

| Corner | Largest error of a mean code | Largest single-code error | Offset | Gain error |
|---|---|---|---|---|
| tt | 0.36 LSB | 0.73 LSB | -0.011 LSB | 2.23 % |
| ss_1v62_m40 | 0.21 LSB | 0.59 LSB | +0.115 LSB | 2.09 % |
| ff_1v98_125 | 0.14 LSB | 0.51 LSB | -0.013 LSB | 2.57 % |

Each mean code carries up to 0.21 LSB of quantization from its four offsets, so
the smaller figures here are at the resolution of the bench.

The full scale is a little below ±1.2 V because the top_m parasitic (the extracted
wiring, the sampling switch and the comparator input) is not part of any bit
weight. That shows as gain error, which is reported and not bound.

## Power

At tt and 1 MS/s, from the power bench of the same run (schematic blocks with
the extracted DAC), averaged over two whole conversions:

| Part | Power |
|---|---|
| AVDD (sampling switches, comparator, bias) | 16.8 uW |
| VREF (DAC switching, from the 1.2 V source) | 8.6 uW |
| DVDD (kit interface cells) | 2.8 uW |
| SAR logic, OpenSTA estimate | 26.9 uW |
| Total | 55.1 uW |

The logic runs in d_cosim and draws no current in the transient, so its share is
an OpenSTA estimate on a Yosys netlist of sar_logic (106 sky130_fd_sc_hd cells,
typical corner) at 16 MHz, with the activity of one conversion from a gate-level
Icarus run.
