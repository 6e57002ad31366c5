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

A real-number SystemVerilog model (`model/`, run in Verilator) drives the same
`rtl/sar_logic.sv` cycle for cycle. Its bit weights, top_m load, switch resistance,
pedestal and leakage, comparator offset, noise and input charge come from block
runs that each model bench makes at its own corner and mismatch sample, and the
model's codes give DNL, INL and SNDR. `doc/notes/model.md` gives its equations.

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
run recorded under Sign-off, on a clean clone of this tree. The view column says
where each comes from:

- schematic: every block simulated from its hand-written SPICE with estimated
  wire loads, except the DAC array, which is simulated from its extracted layout
  in every bench that includes it (signoff labels these rows "on the schematic"
  because the other blocks are);
- model: the real-number model (Verilator), whose parameters come from block runs
  of the same corner and mismatch sample in that run;
- routed: the SAR logic after the kit's stock OpenROAD flow.

| Row | Limit | Result | Corner of the worst | Bench | View |
|---|---|---|---|---|---|
| Linearity after a two-point fit, typical | ±1 LSB | 0.29 LSB | tt | convert | schematic |
| Linearity after a two-point fit, every corner | ±2 LSB | 0.29 LSB | tt | convert | schematic |
| Offset, untrimmed (reported) | none | -0.013 to +0.115 LSB | | convert | schematic |
| Gain error, untrimmed (reported) | none | 2.09 to 2.57 % | | convert | schematic |
| Code shift with supply noise | 1 LSB | 1 LSB | tt (0 at ss_1v62_m40 and ff_1v98_125) | supply_noise | schematic |
| Linearity with both supplies noisy, typical (own row) | ±1 LSB | 0.11 LSB | tt | convert_noise | schematic |
| Linearity with both supplies noisy, every corner (own row) | ±2 LSB | 0.25 LSB | ff_1v98_125 | convert_noise | schematic |
| DNL at the major carries, typical (own row) | ±0.5 LSB | 0.059 LSB | tt | dnl | schematic |
| Comparator decision for 1 mV | 8 ns | 1.29 ns | ss_1v62_m40 | comparator | schematic |
| Preamplifier input noise, .noise estimate at 125 C | 0.7 mV rms | 0.36 mV rms | ff_1v98_125 | preamp_noise | schematic |
| Bias start-up after a 10 us ramp | 10 us | 8.56 us | ss_1v62_m40 | bias_startup | schematic |
| Total power at 1 MS/s | 200 uW | 75.1 uW | tt | power | schematic, routed logic |
| DNL, five mismatch draws a corner | ±0.5 LSB | 0.30 LSB | tt | model_linearity | model |
| INL, five mismatch draws a corner | ±1 LSB | 0.29 LSB | ff_1v98_125 | model_linearity | model |
| INL, stretch | ±0.5 LSB | 0.29 LSB, met | ff_1v98_125 | model_linearity | model |
| SNDR, tone 0.5 dB below the model's full scale | 56 dB | 60.3 dB | ff_1v98_125 | model_sndr | model |
| SNDR, stretch | 58 dB | 60.3 dB, met | ff_1v98_125 | model_sndr | model |
| Model against transistors, eight levels | 1 LSB | 1 LSB | tt | agreement | model and schematic |
| Logic bench, failed checks | 0 | 0 | | logic | RTL with the model |
| Outputs unknown after reset, Icarus | 0 | 0 | | logic | RTL |
| Worst setup slack, slow and fast, 5 % derate | 0 | 5.05 ns | fast | flow | routed |
| Worst hold slack, slow and fast, 5 % derate | 0 | 0.101 ns | fast | flow | routed |
| Routing and antenna violations | 0 | 0 | | flow | routed |
| First conversion after idle against a steady one (own row) | 1 LSB | 1 LSB | ff_1v98_125 (0 at tt and ss_1v62_m40) | idle_first | schematic |
| The same at ff, 125 C, AVDD 1.62 V, after 50 us of reset (own row) | 1 LSB | 1 LSB | ff_1v98_125 | idle_first | schematic |

The linearity figure is the largest error of the mean code of each of eight DC
levels, each converted at four offsets a quarter LSB apart, which leaves up to
0.21 LSB of quantization in each mean. Every converter deck runs with chgtol
1e-15, the setting that `make resolution` found to hold its transitions within
1/64 LSB (`doc/notes/converter-benches.md`); under ngspice's default chgtol, as
before, linearity had read 0.36 LSB at tt. The one-LSB differences of the first
conversion after idle are at the 0 V input, which sits on the transition
between codes 511 and 512. The supply-noise inputs sit within 3/32 LSB
of a code transition, so a one-code shift, at the limit, is the expected reading.
`make supply-noise-shifts` resolves the shift itself: bisected to 1/16 LSB at six
transitions in eight noise conditions (the AVDD tone at four phases of the
sampling edge, the DVDD edges on the comparator's or the DAC's clock edges), no
transition moved by more than 3/32 LSB at any corner (run on 417fdc7 with the
bench's changes, schematic with the extracted DAC). The linearity rows with
noise run the convert bench with both disturbances at each corner's worst
condition from that run.
The logic's share of the power is OpenSTA's figure on the routed netlist of the
flow with its SPEF, at the typical Liberty, with the activity of eight whole
conversions at 1 MS/s from a gate-level run; the logic draws no current in the
converter's transient, where it runs in d_cosim. The datasheet, `doc/datasheet.md`,
gives the curves, the per-corner tables and the agreement codes.

Rows of the project's own are in `signoff/yelcap_sar.toml`: the DR1 excursion
case, device stress of the sampling switch (with a full-scale step) and of the
top_l resets, Ron (also hot at 1.62 V), droop, settling and bandwidth budgets,
the preamplifier's input charge, over-range inputs, supply noise with mismatch
draws at every corner, the DNL of the transistor DAC over five mismatch
draws, the first conversion after idle (its code against a steady one, and
the sampling switches' stress in it), also at ff, 125 C and AVDD 1.62 V after
50 us of reset, and linearity with both supplies noisy at every corner. The drawn array has its own configuration, `signoff/dac_array.toml`,
which ends in SIGNOFF PASS: DRC and LVS clean, DNL of the extracted array
0.014 to 0.019 LSB against the parasitic share of 0.14 LSB, and the step at every
32nd code within 0.981 to 0.996 LSB. Six planted faults run in CI (`tests/faults/`):
a comparator latch at long channel, a bottom net routed under the bridge, a bridge
entered two units wide (it takes the model's SNDR to 38 dB), a SAR trial bit set
one cycle late, a reset that leaves the converter tracking, and bit 9's pull-up
in the DAC driver drawn 1.2 um wide for 12, which leaves code 256 missing. One
more, top_m_p drawn along the AVDD strap, runs outside CI with the rows it is
aimed at.

Open items (`signoff/pending`): the half-LSB supply-noise rows, which convert
each supply-noise transition 0.5 LSB below and above it in all eight noise
conditions without mismatch and in the two worst with each mismatch draw, cost
about 44 CPU-minutes and run outside CI (`benches/noise_margin.toml`, `make
noise-margin`). Their fault, top_m_p drawn along the AVDD strap, is aimed at
them and so is not run in CI either. `make noise-margin-signoff` on 57495f4,
every row and fault of both configurations, ended in SIGNOFF PASS: no code
moved at any corner or draw, and the fault moved 2 codes at ff_1v98_125 and 1
at tt while the specification's supply-noise row read 0. The DNL row at the
major carries, which brackets every transition of codes 255, 256, 511, 512, 767,
768, 479 and 480 on the transistor converter to 1/16 LSB, runs in CI at tt with
its fault (0.059 LSB; the fault reads 1.0 LSB, code 256 missing). The same limit at
ss_1v62_m40 and ff_1v98_125 and in two draws at tt runs outside CI
(`benches/dnl_margin.toml`, `make dnl-margin`): at the three corners with the
fault the bench took about 23 CPU-minutes of a CI run that reached 170 of its
150. On 449778c those rows read 0.000 and 0.060 LSB at ss_1v62_m40 and
ff_1v98_125 and 0.342 and 0.084 LSB in the two draws, within 0.5.

## Setting up and running

The machine must already hold ngspice 45 (with vlnggen and its d_cosim shim),
Verilator, Yosys, OpenSTA, OpenROAD with OpenROAD-flow-scripts, Icarus Verilog,
Magic, netgen, KLayout, the `signoff` command and the sky130A PDK. `scripts/setup.sh`
installs make, g++ and the Python packages of `requirements.txt`, and stops if any
tool is missing. It reads three variables from the environment:

| Variable | Must point to |
|---|---|
| `PDK_ROOT` | the folder that holds `sky130A` |
| `FLOW_HOME` | the `flow` folder of OpenROAD-flow-scripts (with its `Makefile`) |
| `PYTHON_EXE` | a Python whose `klayout.db` module draws the DAC array (default `python3`) |

Then, as root:

```
bash scripts/setup.sh && make convert    # set up, then convert the eight levels at typical and print the codes
make check                               # the Python tests, then signoff run on every configuration in signoff/
```

`make` builds the logic's d_cosim library, the DAC array's GDS, and the
real-number model and its logic bench (Verilator) in `build/`.
`make convert` then runs the convert bench at tt through `signoff sim`, with its
four decks side by side (about 2 minutes on 8 cores), and prints the figures,
then the codes of each offset, the mean codes and the errors after the fit from
the bench's log. Three longer runs stay outside CI and record their results:
`make dac-rules` reruns the parasitic sweeps at the three corners (about
12 minutes) and rewrites `layout/dac_rules.toml` and its plots, and
`make crossings` runs every block bench at the crossings of the specification's
ranges and writes `doc/notes/crossings.md`, and `make resolution` bisects the
converter's transitions next to levels 448 and 576 at three corners under each
numerical setting and its fourfold tightening (about 26 minutes on 8 cores), which
chose the converter decks' settings (`doc/notes/converter-benches.md`).
`make supply-noise-shifts` bisects the supply-noise shifts at the three corners
(about 33 minutes on 8 cores) and writes `doc/notes/supply-noise-shifts.md`;
`make noise-margin` runs the half-LSB rows at the three corners with their
draws (about 17 minutes), and `make noise-margin-signoff` runs every row and
fault of both configurations, that fault too (54 minutes). `make dnl-margin`
runs the DNL rows of `benches/dnl_margin.toml` at the three corners and in two
mismatch draws at tt (about 10 minutes on 8 cores), `make dnl-margin-signoff`
every row and fault of that configuration, and `make dnl-check` compares the DNL
bench with a plain bisection of transitions 511 and 512. `make plots` redraws the datasheet's
curves from the last whole signoff run.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's
machines; it is not part of this repository. It runs the benches at the corners of
`signoff/yelcap_sar.limits.toml` and holds each figure to the specification, and
for the drawn array (`signoff/dac_array.toml`) it also checks DRC, LVS and the
extraction. Only a run whose last line is SIGNOFF PASS is signed off. Both
configurations now end in SIGNOFF PASS.

CI (`.ci/run`) installs the system and Python packages, builds the logic library,
the DAC array's GDS and the model, runs `make check` and prints `signoff/pending`.
Its last whole run, `time bash .ci/run` on a fresh clone of commit fd540cc
beside `../shared`, with an empty HOME and CI=true on an 8-core machine, took
24.0 minutes of wall time (1440 s by its own count) and 134.9 minutes of CPU
time (133.3 user and 1.6 system, all processes), and both configurations ended
in SIGNOFF PASS, with the DNL row at tt and its fault. The run before it, on
4a66f54 without them, took 20.5 minutes and 127.4 CPU-minutes. Every figure of
that report equals that of the run on 362e47e
(19.3 minutes, 121.5 CPU-minutes) but three: the largest Vgs and Vgd of the
first conversion after idle at tt, 1.9072 and 1.9241 V against 1.9069 and
1.9238 V (the largest at any corner unchanged at 2.0254 and 2.0244 V), and the
total power, 75.111 against 75.112 uW. Those runs start from the idle operating
point and moved with the shim's repair (`doc/notes/converter-benches.md`,
"Logic outputs that d_cosim dropped"); the supply-noise row still reads 1 LSB,
now at tt alone. A run on 934e7d6 with the DNL rows at the three corners and
their fault in CI took 28.9 minutes and 170 CPU-minutes, and every converter
bench of it took 25 to 30 % more wall time than on 362e47e, so those rows run
outside CI. Runs of the same benches have varied by about 15 % in CPU time. In
the last run the spec rows of `signoff run signoff/yelcap_sar.toml` took 980 s
of wall time, its five faults 413 s and `signoff run signoff/dac_array.toml`
about 20 s. Most of the CPU time goes to the
converter transients (supply_noise with its mismatch draws, then convert and
convert_noise, idle_first, agreement, overrange, dr1_top_l and power) and to the fifteen
model_linearity runs, each of which simulates its own block decks. The
idle_first bench alone took 5.2 CPU-minutes over its four conditions on an
otherwise idle machine. On a 2-core machine the same CPU time gives about 65 to
75 minutes of wall time. The commit after fd540cc changes only documents.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One block a file; `comparator.spice` and `yelcap_sar.spice` on top |
| `benches/` | ngspice decks; `converter_board.sp` is the board around the macro |
| `rtl/` | `sar_logic.sv` and its d_cosim wrapper `sar_cosim.sv` |
| `model/` | Real-number model, its command-line top, the logic bench, the reset test, `model.mk` |
| `flow/` | ORFS configuration, SDC and the flow script of sar_logic |
| `scripts/` | Python: command benches, fit, DNL, INL and SNDR, model parameters, power, DAC sweeps, plots |
| `layout/` | `dac_array.py` (klayout.db), and `dac_rules.toml`, generated by `scripts/dac_sweep.py` |
| `signoff/` | The locked limits, `yelcap_sar.toml`, `dac_array.toml`, `pending` |
| `tests/` | Python tests, `cases/` (own inputs), `fixtures/`, `faults/` |
| `doc/` | Datasheet, design review, DAC synthesis, design notes |
