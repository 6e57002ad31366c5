# Real-number model

The model, `model/yelcap_sar_model.sv`, computes the two DAC top plates in real
numbers and drives the real `rtl/sar_logic.sv` cycle for cycle, so the model and
the transistor converter share one controller. It runs in Verilator
(`verilator --binary --timing`), built by `make model`, with one seeded xorshift
generator for every noise draw. Each model bench first simulates the blocks whose
figures the model takes, at its own corner and mismatch sample, and writes them to
a parameter file that the model reads. Nothing in the model is a circuit number.

## Equations

Per side x (P or N), with vin_x the leg's input:

| Effect | Equation in the model | Parameter from |
|---|---|---|
| Tracking | d top/dt = (vin_x - top) / tau, tau = (source_ohm + Ron(vin_x)) ctop_x, solved exactly over the last 40 ns of tracking | Ron against vin: bootstrap bench, input ramp |
| Pedestal | held_x = top at the sampling edge + pedestal(vin_x) | bootstrap bench, hold copies at 0, 0.6 and 1.2 V |
| kT/C | held_x += N(0, sqrt(k T / ctop_x)) | ctop_x (below) and the corner's temperature |
| Charge redistribution | top_x = held_x - sum_k weight_x_k (ctl_x_k - ctl_x_k at sampling) | DAC weights bench, both sides, extracted array |
| Comparator input charge | top_x -= charge_x(vin_x) / ctop_x from the first decision on | input-charge bench, one run at +1.2 V |
| Droop | top_x += leak(vin_x) (t - t_sample) / ctop_x | bootstrap bench, hold copies |
| Decision | comp = top_p - top_n + offset + N(0, noise) > 0 | offset: comparator offset deck; noise: preamplifier .noise (an estimate) |

## Top-plate load

The DAC weights bench loads each top_m with stand-ins (a 3 x 3 um MIM for the
comparator and a minimum hold switch), because the real pass device's nonlinear
junctions would bend its weights. The converter carries the sampling switch and
an estimated 3 fF of wire instead, and the comparator's charge enters the model
as a table of its own. The weights bench therefore also reads the total
capacitance on each top_m by an AC current at its operating point, and the
stand-ins alone on a separate copy. The model's top-plate capacitance is

    ctop_x = C_bench,x - C_standin + C_switch + C_wire

with C_switch the bootstrap bench's reading of the switch in hold and C_wire the
value of Cw_top_m_p in `spice/yelcap_sar.spice`, and every weight is scaled by
C_bench,x / ctop_x. At tt that is 1777.2 fF less 20.2 fF plus 4.5 fF and 3 fF,
so the weights rise by 0.72 %. Without that scaling the model's gain would differ
from the converter's by as much, which works out at 3 LSB at the outer levels of
the agreement bench (computed, not run).

## Approximations

- The input-charge bench reads the comparator's charge as the difference between
  a top node with the comparator and a reference node without it, at the last
  decision, times the 1.7 pF of its stand-in. The model divides that charge by its
  own ctop, which differs from the stand-in by the kit's capacitor corner. The
  part linear in the input is a gain of about 0.4 %, so the error is near 0.04 %
  of gain at the fast and slow capacitor corners and nil at tt.
- The charge is applied in full from the first decision. The decisions that set
  the code happen with both top plates near the common mode, where the table was
  read.
- The charge bench runs once, at +1.2 V, which puts the P leg at 1.2 V and the N
  leg at 0 V. The legs are the same circuit, so each leg's table takes the other
  leg's reading at the other end, and is a straight line between 0 and 1.2 V.
  The charge bench's own sweep shows its residual after that line within
  0.023 LSB at every corner, and its part even in the input cancels between the
  legs. The comparator's mismatch reaches the model through its offset alone.
- The pedestal is read on a 1.7 pF stand-in and used in volts.
- The comparator offset is found by a bisection of ten halvings over ±40 mV,
  each a single decision from the operating point, so it is resolved to 0.08 mV
  and holds no kickback or memory of earlier decisions. The model applies that
  one offset to every decision. In the converter the first decision comes 31 ns
  after the preamplifier's tail clamp opens; the DNL bench compares its
  threshold with the last decision's within one run without mismatch and finds
  them within 0.03 LSB of each other at every corner (the note on the converter
  benches, "DNL at the major carries"), under the 0.1 LSB at which the model
  would take the difference as an offset of its first decision, so the model
  has none.
- Comparator noise is the preamplifier's input-referred `.noise` over 1 kHz to
  10 GHz, which ngspice cannot give for the clocked latch. It is an estimate and
  is printed as one.
- The integration window of 40 ns must span 25 time constants; the model refuses
  a parameter file where source_ohm plus the largest Ron exceeds about 940 ohm.

## Benches

| Bench | Model runs | Figure |
|---|---|---|
| model_linearity | ramp of 65536 conversions from -1.3 to +1.3 V, about 58 hits a code; the input moves once a clock period, since the model takes it as linear between changes | DNL and INL from the code density, end codes excluded, end-point INL |
| model_sndr | ramp of 16384 conversions for the full scale, then 4096 conversions of a tone of 2039 cycles (497.8 kHz), 0.5 dB below that full scale | SNDR, coherent, no window |
| agreement | the eight DC levels of the convert bench at their code centres, once each, beside one transistor convert deck | largest code difference |

Each run prints every parameter with its unit, the load figures behind the
weight scaling and the kT/C of each side before its figures.
