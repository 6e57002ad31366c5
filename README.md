# yelcap_sar

yelcap_sar is a 10-bit, 1 MS/s differential successive-approximation ADC macro on
SKY130 (sky130A) for the telemetry channel of a power-management chip. It samples
vinp and vinn (each 0 to 1.2 V around 0.6 V, so ±1.2 V differential) on the top
plates of a split capacitor DAC through bootstrapped switches, resolves one bit per
cycle of a 16 MHz clock with a StrongARM comparator behind a resistively loaded
preamplifier, and returns offset-binary codes (0 at -1.2 V, 1023 at +1.2 V). The
1.2 V reference comes from outside and is decoupled on chip with kit capacitors.

The split DAC is synthesised for its process before it is drawn. Its parasitics
(top plate to substrate, top to bottom wiring, bottom to bottom, and the coupling
across the bridge) are swept in ngspice on the transistor DAC, and the largest value
of each that keeps its share of the DNL budget becomes a layout limit in
`layout/dac_rules.toml`. The sweeps run at the three corners and each bound is the
tightest of them. `layout/dac_array.py` draws the array with klayout.db from those
limits, and the array is checked with DRC and LVS, extracted and simulated inside
the converter. The method, the error budget and the bounds are described in
`doc/dac_synthesis.md`.

Every analog block is hand-written SPICE on the kit's devices. The SAR control is
synthesisable SystemVerilog, simulated inside ngspice through d_cosim (Verilator),
with transistor-level sky130_fd_sc_hd cells on DVDD between the logic's bridges and
the analog blocks.

## Block diagram

```
 vinp ──[bootstrap_switch]──── top_m_p ──┐                       pbias ◄─[bias_gm]
 vref ──[lsb_reset_p]───────── top_l_p ──┤ dac_array P            │
        [dac_driver P]─── bot_p[9:0] ────┘ (5+5, bridge)          │
                                                  top_m_p ──►[preamp]──►[strongarm]── comp ──┐
 vinn ──[bootstrap_switch]──── top_m_n ──┐        top_m_n ──►    ▲            ▲ comp_clk       │
 avss ──[lsb_reset_n]───────── top_l_n ──┤ dac_array N                        │                │
        [dac_driver N]─── bot_n[9:0] ────┘                clk ─►[kit cells]─►[sar_logic]◄──────┘
 vref ──[ref_decap]   (VREF rail of both drivers and lsb_reset_p)   track, lsb_rst, ctl_p, ctl_n
                                                                   data[9:0], valid ──► pins
```

## Results

All figures below come from the `signoff run signoff/yelcap_sar.toml` of the CI
run recorded under Sign-off, on a clean clone of this tree, with every block
simulated from its schematic (hand-written SPICE with estimated wire loads) except
the DAC array, which is simulated from its extracted layout in every bench that
includes it. signoff labels these rows "on the schematic" because the other blocks
are. The real-number model is not built yet, so no figure is from the model.

| Row | Limit | Result | Corner of the worst | Bench | View |
|---|---|---|---|---|---|
| Linearity after a two-point fit, typical | ±1 LSB | 0.36 LSB | tt | convert | schematic, extracted DAC |
| Linearity after a two-point fit, every corner | ±2 LSB | 0.36 LSB | tt | convert | schematic, extracted DAC |
| Offset, untrimmed (reported) | none | -0.013 to +0.115 LSB | | convert | schematic, extracted DAC |
| Gain error, untrimmed (reported) | none | 2.09 to 2.57 % | | convert | schematic, extracted DAC |
| Code shift with supply noise | 1 LSB | 1 LSB | tt and ff_1v98_125 (0 at ss_1v62_m40) | supply_noise | schematic, extracted DAC |
| Comparator decision for 1 mV | 8 ns | 1.29 ns | ss_1v62_m40 | comparator | schematic |
| Preamplifier input noise, .noise estimate at 125 C | 0.7 mV rms | 0.36 mV rms | ff_1v98_125 | preamp_noise | schematic |
| Bias start-up after a 10 us ramp | 10 us | 8.6 us | ss_1v62_m40 | bias_startup | schematic |
| Total power at 1 MS/s | 200 uW | 55.1 uW | tt | power | schematic, extracted DAC, plus OpenSTA estimate of the logic |
| Model DNL, INL, SNDR and agreement | | not built | | | model |
| Logic bench, reset test and flow | | not built | | | |

The linearity figure is the largest error of the mean code of each of eight DC
levels, each converted at four offsets a quarter LSB apart, which leaves up to
0.21 LSB of quantization in each mean. The supply-noise inputs sit within 1/8 LSB
of a code transition, so a one-code shift, at the limit, is the expected reading. The largest single-code error, the codes themselves and the fitted
errors are printed by the convert bench and plotted in `doc/datasheet.md`.

Rows of the project's own are in `signoff/yelcap_sar.toml`: the DR1 excursion
case, device stress of the sampling switch (with a full-scale step) and of the
top_l resets, Ron (also hot at 1.62 V), droop, settling and bandwidth budgets,
the preamplifier's input charge, over-range inputs, supply noise with mismatch
draws at every corner, and the DNL of the transistor DAC over five mismatch
draws. The drawn array has its own configuration, `signoff/dac_array.toml`,
which ends in SIGNOFF PASS: DRC and LVS clean, DNL of the extracted array
0.014 to 0.019 LSB against the parasitic share of 0.14 LSB, and the step at every
32nd code within 0.981 to 0.996 LSB. Every unmet row and every part not built yet
is listed, with its reason and best figure, in `signoff/pending`.

## Setting up and running

On a fresh machine of the project's kind (the EDA tools and sky130A under
`$PDK_ROOT` come with it), as root:

```
bash scripts/setup.sh && make convert    # set up, then convert the eight levels at typical and print the codes
make check                               # the Python tests, then signoff run on every configuration in signoff/
```

`make` builds the logic's d_cosim library and the DAC array's GDS in `build/`.
`make convert` then runs the convert bench at tt through `signoff sim`; the codes of
each offset, the mean codes and the errors after the fit are printed with the
figures. Two longer runs stay outside CI and record their results:
`make dac-rules` reruns the parasitic sweeps at the three corners (about
12 minutes) and rewrites `layout/dac_rules.toml` and its plots, and
`make crossings` runs every block bench at the crossings of the specification's
ranges and writes `doc/notes/crossings.md`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's
machines; it is not part of this repository. It runs the benches at the corners of
`signoff/yelcap_sar.limits.toml` and holds each figure to the specification, and
for the drawn array (`signoff/dac_array.toml`) it also checks DRC, LVS and the
extraction. Only a
run whose last line is SIGNOFF PASS is signed off. The tree now ends in SIGNOFF OPEN,
because the rows in `signoff/pending` are still open.

CI (`.ci/run`) installs the system and Python packages, builds the logic library
and the DAC array's GDS, runs `make check` and prints `signoff/pending`. Its last
whole run, `time bash .ci/run` on a fresh clone with an empty HOME and CI=true on an
8-core machine, took 16.6 minutes of wall time (995 s by its own count) and
104.3 minutes of CPU time (103.8 user and 0.5 system, all processes). Of that,
`signoff run signoff/dac_array.toml` took about 40 s and the spec rows of
`signoff run signoff/yelcap_sar.toml` most of the rest, mostly in the converter
benches (convert, supply_noise with its mismatch draws, overrange, dr1_top_l and
power). That run has two planted faults and the extracted array, but no model,
logic bench or flow yet, which will add to it. On a 2-core machine the same CPU
time gives nearly an hour of wall time.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One block a file; `comparator.spice` and `yelcap_sar.spice` on top |
| `benches/` | ngspice decks; `converter_board.sp` is the board around the macro |
| `rtl/` | `sar_logic.sv` and its d_cosim wrapper `sar_cosim.sv` |
| `scripts/` | Python: command benches, fit, power, DAC sweeps, plots |
| `layout/` | `dac_array.py` (klayout.db), and `dac_rules.toml`, generated by `scripts/dac_sweep.py` |
| `signoff/` | The locked limits, `yelcap_sar.toml`, `dac_array.toml`, `pending` |
| `tests/` | Python tests, `cases/` (own inputs), `fixtures/`, `faults/` |
| `doc/` | Datasheet, design review, DAC synthesis, design notes |
