Bootstrapped sampling switch: device stress with the AVDD tone and a full-scale step

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
* AVDD of the stress copy carries 50 mV at 1 MHz, peaking as track rises
* so that the boost capacitor is charged at the top of the tone.
Vavdd_tone avdd_tone 0 SIN({vdd} 0.05 1meg 0 0 54)

* TRACK
* High 100 ns to 475 ns of every microsecond: 375 ns of tracking, 625 ns of hold.
Vtrack track_source 0 PULSE(0 {dvdd} 100n 1n 1n 374n 1u)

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

* Trapezoidal integration rings on the sub-nanosecond edges and would read
* as overstress.
.option method=gear

* Peaks come from sub-nanosecond edges, so the truncation error is held tight
* as well as the step. Tightening all three fourfold moves no printed figure by
* more than 1.5 mV at tt, ss or ff; the step limit alone needed 1.56 ps, at
* fifteen times the CPU time.
.option trtol=0.25 reltol=2.5e-5

.save v(dvdd)
.save v(avdd_tone) v(vin_stress) v(top_stress) v(track_stress) v(vin_step) v(top_step) v(track_step)
.save v(xstress.supply) v(xstep.supply)
.save v(xstress.boost_bottom) v(xstress.boost_top) v(xstress.gate) v(xstress.gate_control) v(xstress.gate_reset) v(xstress.track_delayed) v(xstress.track_delayed2) v(xstress.track_delayed3) v(xstress.trackb) v(xstress.trackb_late)
.save v(xstep.boost_bottom) v(xstep.boost_top) v(xstep.gate) v(xstep.gate_control) v(xstep.gate_reset) v(xstep.track_delayed) v(xstep.track_delayed2) v(xstep.track_delayed3) v(xstep.trackb) v(xstep.trackb_late)

.control
set num_threads=1
tran 0.1n 2.6u 0 25p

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
