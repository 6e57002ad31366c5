Bootstrapped sampling switch: boost decay over 100 us of tracking, then a sample

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* TRACK
* The long copies track from 0.1 us to 100.1 us. The short copy tracks for the
* 375 ns of a conversion and samples at the same edge, for reference.
Vtrack_long track_long_source 0 PULSE(0 {dvdd} 100n 1n 1n 99999n 200u)
Vtrack_short track_short_source 0 PULSE(0 {dvdd} 99725n 1n 1n 374n 200u)

* LONG TRACKING AT VIN 1.2 V
Rtrack_high track_long_source track_in_high 50
Xbuffer_high track_in_high 0 0 dvdd dvdd track_high sky130_fd_sc_hd__buf_2
Vin_high source_high 0 1.2
Rin_high source_high vin_high 500
Xhigh vin_high top_high track_high avdd 0 bootstrap_switch
* 1.7 pF MIM stand-in for one side of the DAC
XCload_high top_high 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* LONG TRACKING AT VIN 0.6 V
Rtrack_mid track_long_source track_in_mid 50
Xbuffer_mid track_in_mid 0 0 dvdd dvdd track_mid sky130_fd_sc_hd__buf_2
Vin_mid source_mid 0 0.6
Rin_mid source_mid vin_mid 500
Xmid vin_mid top_mid track_mid avdd 0 bootstrap_switch
XCload_mid top_mid 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* LONG TRACKING, THEN A STEP
* The input rises from 1.1 V to 1.2 V 365 ns before the sample, as after a
* change of channel. Once the boost has leaked, the gate no longer follows a
* rising input near the top of the range.
Rtrack_step track_long_source track_in_step 50
Xbuffer_step track_in_step 0 0 dvdd dvdd track_step sky130_fd_sc_hd__buf_2
Vin_step source_step 0 PWL(0 1.1 99735n 1.1 99745n 1.2)
Rin_step source_step vin_step 500
Xstep vin_step top_step track_step avdd 0 bootstrap_switch
XCload_step top_step 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* SHORT TRACKING, THEN THE SAME STEP
Rtrack_short track_short_source track_in_short 50
Xbuffer_short track_in_short 0 0 dvdd dvdd track_short sky130_fd_sc_hd__buf_2
Vin_short source_short 0 PWL(0 1.1 99735n 1.1 99745n 1.2)
Rin_short source_short vin_short 500
Xshort vin_short top_short track_short avdd 0 bootstrap_switch
XCload_short top_short 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* Gear integration, as in the other benches of the switch
.option method=gear

.save v(dvdd) v(track_high) v(vin_high) v(top_high) v(xhigh.gate) v(xhigh.supply)
.save v(track_mid) v(vin_mid) v(top_mid) v(xmid.gate)
.save v(track_step) v(vin_step) v(top_step) v(xstep.gate)
.save v(track_short) v(vin_short) v(top_short) v(xshort.gate)

.control
set num_threads=1
* The step limit acts only through the flat track phase, since the edges are
* breakpoints of their sources. Cut to 5 ns at ff_1v98_125 and AVDD 1.62 V,
* it moved the sampled errors by less than 0.06 mV and the gates by less than
* 1 mV, at seven times the CPU time.
set long_step = 50n
tran 0.1n 100.15u 0 $long_step

* GATE BEFORE THE SAMPLE
meas tran dvdd_level find v(dvdd) at=1n
let half = dvdd_level / 2
meas tran sample_high when v(track_high)=half fall=1
meas tran sample_mid when v(track_mid)=half fall=1
meas tran sample_step when v(track_step)=half fall=1
meas tran sample_short when v(track_short)=half fall=1
let before_high = sample_high - 2n
let before_mid = sample_mid - 2n
let before_step = sample_step - 2n
let before_short = sample_short - 2n
meas tran long_track_gate_v find v(xhigh.gate) at=before_high
meas tran long_track_gate_0v6_v find v(xmid.gate) at=before_mid
meas tran long_track_step_gate_v find v(xstep.gate) at=before_step
meas tran short_track_step_gate_v find v(xshort.gate) at=before_short
meas tran long_track_supply_v find v(xhigh.supply) at=before_high
meas tran gate_10us_v find v(xhigh.gate) at=10.1u
meas tran gate_50us_v find v(xhigh.gate) at=50.1u

* SAMPLED ERROR
* top_m 4 ns after track falls against vin just before it
let settled_high = sample_high + 4n
let settled_mid = sample_mid + 4n
let settled_step = sample_step + 4n
let settled_short = sample_short + 4n
meas tran held_high find v(top_high) at=settled_high
meas tran held_mid find v(top_mid) at=settled_mid
meas tran held_step find v(top_step) at=settled_step
meas tran held_short find v(top_short) at=settled_short
meas tran input_high find v(vin_high) at=before_high
meas tran input_mid find v(vin_mid) at=before_mid
meas tran input_step find v(vin_step) at=before_step
meas tran input_short find v(vin_short) at=before_short
let long_track_error_mv = (held_high - input_high) * 1e3
let long_track_error_0v6_mv = (held_mid - input_mid) * 1e3
let long_track_step_error_mv = (held_step - input_step) * 1e3
let short_track_step_error_mv = (held_short - input_short) * 1e3
print long_track_error_mv long_track_error_0v6_mv long_track_step_error_mv short_track_step_error_mv
.endc

.end
