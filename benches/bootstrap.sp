Bootstrapped sampling switch: Ron, hold droop and device stress

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
* AVDD of the stress copy carries 50 mV at 1 MHz, peaking as track rises
* so that the boost capacitor is charged at the top of the tone.
Vavdd_tone avdd_tone 0 SIN({vdd} 0.05 1meg 0 0 54)

* TRACK
* High 100 ns to 475 ns of every microsecond: 375 ns of tracking, 625 ns of hold.
Vtrack track_source 0 PULSE(0 {dvdd} 100n 1n 1n 374n 1u)

* RON COPY
* The input ramps over 0 to 1.2 V within the second track phase. The ramp
* draws about 35 uA through the switch into the 1.7 pF load, and Ron is read
* from that current and the drop across the switch at every time step.
Rtrack_ron track_source track_in_ron 50
Xbuffer_ron track_in_ron 0 0 dvdd dvdd track_ron sky130_fd_sc_hd__buf_2
Vin_ron source_ron 0 PWL(0 0 1150n 0 1210n 1.22)
Rin_ron source_ron vin_ron 500
Xron vin_ron top_ron track_ron avdd 0 bootstrap_switch
Vsense_ron top_ron load_ron 0
* 1.7 pF MIM stand-in for one side of the DAC
XCload_ron load_ron 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* HOLD COPIES AT VIN 0 AND 1.2 V
* The stand-in's bottom plate steps 5 ns after sampling so that top_m sits at
* mid-scale (0.6 V) for the rest of the hold, as it does once the conversion
* has run a few bits. With top_m left on vin the pass device would see no
* drain-source voltage and the leakage would read far too low.
Rtrack_low track_source track_in_low 50
Xbuffer_low track_in_low 0 0 dvdd dvdd track_low sky130_fd_sc_hd__buf_2
Vin_low source_low 0 0
Rin_low source_low vin_low 500
Xlow vin_low top_low track_low avdd 0 bootstrap_switch
Vsense_low top_low load_low 0
XCload_low load_low bottom_low sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Rdac_low dac_low bottom_low 200
Vdac_low dac_low 0 PULSE(0 0.6 480n 1n 1n 619n 1u)

Rtrack_high track_source track_in_high 50
Xbuffer_high track_in_high 0 0 dvdd dvdd track_high sky130_fd_sc_hd__buf_2
Vin_high source_high 0 1.2
Rin_high source_high vin_high 500
Xhigh vin_high top_high track_high avdd 0 bootstrap_switch
Vsense_high top_high load_high 0
XCload_high load_high bottom_high sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Rdac_high dac_high bottom_high 200
Vdac_high dac_high 0 PULSE(0.6 0 480n 1n 1n 619n 1u)

* STRESS COPIES WITH THE AVDD TONE
* The first holds 1.2 V and is read from the second conversion on, once its
* top plate has left the operating point. The second steps from 0 to 1.2 V
* in its first hold, so its second track phase opens on a full-scale step
* (as a tone near Nyquist does): the charge rushing into the stand-in adds
* its drop across the pass device to the boosted gate-source voltage.
Rtrack_stress track_source track_in_stress 50
Xbuffer_stress track_in_stress 0 0 dvdd dvdd track_stress sky130_fd_sc_hd__buf_2
Vin_stress source_stress 0 1.2
Rin_stress source_stress vin_stress 500
Xstress vin_stress top_stress track_stress avdd_tone 0 bootstrap_switch
XCload_stress top_stress 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

Rtrack_step track_source track_in_step 50
Xbuffer_step track_in_step 0 0 dvdd dvdd track_step sky130_fd_sc_hd__buf_2
Vin_step source_step 0 PWL(0 0 600n 0 610n 1.2)
Rin_step source_step vin_step 500
Xstep vin_step top_step track_step avdd_tone 0 bootstrap_switch
XCload_step top_step 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* TOP_M CAPACITANCE COPY
* top_m is driven by a 0.6 V source for an AC reading of what the switch
* adds to the DAC top plate in hold.
Rtrack_cap track_source track_in_cap 50
Xbuffer_cap track_in_cap 0 0 dvdd dvdd track_cap sky130_fd_sc_hd__buf_2
Vin_cap source_cap 0 0.6
Rin_cap source_cap vin_cap 500
Xcap vin_cap top_cap track_cap avdd 0 bootstrap_switch
Vtop_cap top_cap 0 DC 0.6 AC 1

* Trapezoidal integration rings on the sub-nanosecond edges and would read
* as overstress.
.option method=gear

.save v(dvdd) v(track_ron) v(vin_ron) v(top_ron) i(vsense_ron)
.save v(track_low) v(vin_low) v(top_low) i(vsense_low) v(track_high) v(vin_high) v(top_high) i(vsense_high)
.save v(avdd_tone) v(vin_stress) v(top_stress) v(track_stress) v(vin_step) v(top_step) v(track_step)
.save v(xstress.supply) v(xstep.supply)
.save v(xstress.boost_bottom) v(xstress.boost_top) v(xstress.gate) v(xstress.gate_control) v(xstress.gate_reset) v(xstress.track_delayed) v(xstress.track_delayed2) v(xstress.track_delayed3) v(xstress.trackb) v(xstress.trackb_late)
.save v(xstep.boost_bottom) v(xstep.boost_top) v(xstep.gate) v(xstep.gate_control) v(xstep.gate_reset) v(xstep.track_delayed) v(xstep.track_delayed2) v(xstep.track_delayed3) v(xstep.trackb) v(xstep.trackb_late)
.save i(vtop_cap)

.control
* TOP_M CAPACITANCE IN HOLD
ac lin 1 1meg 1meg
let ctop_hold_ff = -imag(i(vtop_cap)) / (2 * pi * 1e6) * 1e15
print ctop_hold_ff

tran 0.1n 2.6u

* RON
meas tran ron_end when v(vin_ron)=1.2 rise=1 from=1.15u
* The offset keeps the division defined where the current is exactly zero.
let ron = (v(vin_ron) - v(top_ron)) / (i(vsense_ron) + 1e-18)
meas tran ron_max_ohm max ron from=1.151u to=ron_end
meas tran ron_min_ohm min ron from=1.151u to=ron_end

* HOLD DROOP
* The window opens at the first decision (31 ns after track falls) and closes
* at the last (594 ns). The droop is read on the second conversion, after a
* full hold and track cycle.
meas tran dvdd_level find v(dvdd) at=1n
let half = dvdd_level / 2
meas tran sample_low when v(track_low)=half fall=2
meas tran sample_high when v(track_high)=half fall=2
let first_low = sample_low + 31n
let last_low = sample_low + 594n
let first_high = sample_high + 31n
let last_high = sample_high + 594n
meas tran top_low_first find v(top_low) at=first_low
meas tran top_low_last find v(top_low) at=last_low
meas tran top_high_first find v(top_high) at=first_high
meas tran top_high_last find v(top_high) at=last_high
meas tran current_low avg i(vsense_low) from=first_low to=last_low
meas tran current_high avg i(vsense_high) from=first_high to=last_high

* SAMPLING PEDESTAL
* top_m 4 ns after track falls, before the stand-in moves, against vin.
let settled_low = sample_low + 4n
let settled_high = sample_high + 4n
let before_low = sample_low - 2n
let before_high = sample_high - 2n
meas tran held_low find v(top_low) at=settled_low
meas tran held_high find v(top_high) at=settled_high
meas tran input_low find v(vin_low) at=before_low
meas tran input_high find v(vin_high) at=before_high
let pedestal_vin0_mv = (held_low - input_low) * 1e3
let pedestal_vin12_mv = (held_high - input_high) * 1e3
print pedestal_vin0_mv pedestal_vin12_mv

* Signed figures are top_m change and current into top_m. The differential
* droop is that of a full-scale input, P leg at 1.2 V and N leg at 0 V.
let droop_vin0_mv = (top_low_last - top_low_first) * 1e3
let droop_vin12_mv = (top_high_last - top_high_first) * 1e3
let leak_vin0_na = current_low * 1e9
let leak_vin12_na = current_high * 1e9
let droop_mv = abs(droop_vin12_mv - droop_vin0_mv)
let droop_lsb = droop_mv / 2.344
let leak_na = max(abs(leak_vin0_na), abs(leak_vin12_na))
print droop_vin0_mv droop_vin12_mv leak_vin0_na leak_vin12_na
print droop_mv droop_lsb leak_na

* DEVICE STRESS
* Terminal nets of every MOS, in the order of the devices' names: drain,
* gate, source. Both copies are read from the second conversion on. The
* first track phase starts from the operating point, and the full-scale step
* opens the second. Each device prints its worst over both copies.
set devices = ( delay1_p delay1_n delay2_p delay2_n delay3_p delay3_n delay4_p delay4_n delay5_p delay5_n decap charge bottom_reset gate_on bottom_in control_start control_hold control_off gate_cascode gate_park gate_reset pass )
set drains = ( v(xstress.trackb) v(xstress.trackb) v(xstress.track_delayed) v(xstress.track_delayed) v(xstress.track_delayed2) v(xstress.track_delayed2) v(xstress.track_delayed3) v(xstress.track_delayed3) v(xstress.trackb_late) v(xstress.trackb_late) 0 v(xstress.boost_top) v(xstress.boost_bottom) v(xstress.gate) v(xstress.boost_bottom) v(xstress.gate_control) v(xstress.gate_control) v(xstress.gate_control) v(xstress.gate) v(xstress.gate_reset) v(xstress.gate_reset) v(vin_stress) )
set gates = ( v(track_stress) v(track_stress) v(xstress.trackb) v(xstress.trackb) v(xstress.track_delayed) v(xstress.track_delayed) v(xstress.track_delayed2) v(xstress.track_delayed2) v(xstress.track_delayed3) v(xstress.track_delayed3) v(xstress.supply) v(xstress.gate) v(xstress.trackb_late) v(xstress.gate_control) v(xstress.gate) v(track_stress) v(xstress.gate) v(track_stress) v(xstress.supply) v(xstress.trackb) v(xstress.trackb) v(xstress.gate) )
set sources = ( v(xstress.supply) 0 v(xstress.supply) 0 v(xstress.supply) 0 v(xstress.supply) 0 v(xstress.supply) 0 0 v(xstress.supply) 0 v(xstress.boost_top) v(vin_stress) v(xstress.boost_bottom) v(xstress.boost_bottom) v(xstress.supply) v(xstress.gate_reset) v(xstress.supply) 0 v(top_stress) )
set step_drains = ( v(xstep.trackb) v(xstep.trackb) v(xstep.track_delayed) v(xstep.track_delayed) v(xstep.track_delayed2) v(xstep.track_delayed2) v(xstep.track_delayed3) v(xstep.track_delayed3) v(xstep.trackb_late) v(xstep.trackb_late) 0 v(xstep.boost_top) v(xstep.boost_bottom) v(xstep.gate) v(xstep.boost_bottom) v(xstep.gate_control) v(xstep.gate_control) v(xstep.gate_control) v(xstep.gate) v(xstep.gate_reset) v(xstep.gate_reset) v(vin_step) )
set step_gates = ( v(track_step) v(track_step) v(xstep.trackb) v(xstep.trackb) v(xstep.track_delayed) v(xstep.track_delayed) v(xstep.track_delayed2) v(xstep.track_delayed2) v(xstep.track_delayed3) v(xstep.track_delayed3) v(xstep.supply) v(xstep.gate) v(xstep.trackb_late) v(xstep.gate_control) v(xstep.gate) v(track_step) v(xstep.gate) v(track_step) v(xstep.supply) v(xstep.trackb) v(xstep.trackb) v(xstep.gate) )
set step_sources = ( v(xstep.supply) 0 v(xstep.supply) 0 v(xstep.supply) 0 v(xstep.supply) 0 v(xstep.supply) 0 0 v(xstep.supply) 0 v(xstep.boost_top) v(vin_step) v(xstep.boost_bottom) v(xstep.boost_bottom) v(xstep.supply) v(xstep.gate_reset) v(xstep.supply) 0 v(top_step) )
let settled = time ge 0.9u
let vgs_max_v = 0
let vgd_max_v = 0
let vds_max_v = 0
let vgs_step_max_v = 0
let vgd_step_max_v = 0
let vds_step_max_v = 0
let index = 0
foreach device $devices
  let index = index + 1
  set i = "$&index"
  let vgs_steady = vecmax(settled * abs($gates[$i] - $sources[$i]))
  let vgd_steady = vecmax(settled * abs($gates[$i] - $drains[$i]))
  let vds_steady = vecmax(settled * abs($drains[$i] - $sources[$i]))
  let vgs_step = vecmax(settled * abs($step_gates[$i] - $step_sources[$i]))
  let vgd_step = vecmax(settled * abs($step_gates[$i] - $step_drains[$i]))
  let vds_step = vecmax(settled * abs($step_drains[$i] - $step_sources[$i]))
  let vgs = max(vgs_steady, vgs_step)
  let vgd = max(vgd_steady, vgd_step)
  let vds = max(vds_steady, vds_step)
  echo {$device}_vgs_max = $&vgs
  echo {$device}_vgd_max = $&vgd
  echo {$device}_vds_max = $&vds
  let vgs_max_v = max(vgs_max_v, vgs)
  let vgd_max_v = max(vgd_max_v, vgd)
  let vds_max_v = max(vds_max_v, vds)
  let vgs_step_max_v = max(vgs_step_max_v, vgs_step)
  let vgd_step_max_v = max(vgd_step_max_v, vgd_step)
  let vds_step_max_v = max(vds_step_max_v, vds_step)
end
print vgs_max_v vgd_max_v vds_max_v
let pass_vgs_step_max = vecmax(settled * abs(v(xstep.gate) - v(top_step)))
print pass_vgs_step_max vgs_step_max_v vgd_step_max_v vds_step_max_v
let supply_max_v = vecmax(settled * v(xstress.supply))
let supply_min_v = vecmin(v(xstress.supply) + 10 * (1 - settled))
print supply_max_v supply_min_v
.endc

.end
