Bootstrapped sampling switch: Ron, hold droop, pedestal and top_m load

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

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

* HOLD COPIES AT VIN 0, 0.6 AND 1.2 V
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

* The mid-scale copy holds 0.6 V, so its stand-in stays where it is.
Rtrack_mid track_source track_in_mid 50
Xbuffer_mid track_in_mid 0 0 dvdd dvdd track_mid sky130_fd_sc_hd__buf_2
Vin_mid source_mid 0 0.6
Rin_mid source_mid vin_mid 500
Xmid vin_mid top_mid track_mid avdd 0 bootstrap_switch
Vsense_mid top_mid load_mid 0
XCload_mid load_mid 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* TOP_M CAPACITANCE COPY
* top_m is driven by a 0.6 V source for an AC reading of what the switch
* adds to the DAC top plate in hold.
* Its track is held low, so the copy stays in hold and costs the transient
* little.
Vtrack_cap track_hold 0 0
Rtrack_cap track_hold track_in_cap 50
Xbuffer_cap track_in_cap 0 0 dvdd dvdd track_cap sky130_fd_sc_hd__buf_2
Vin_cap source_cap 0 0.6
Rin_cap source_cap vin_cap 500
Xcap vin_cap top_cap track_cap avdd 0 bootstrap_switch
Vtop_cap top_cap 0 DC 0.6 AC 1

* Gear integration, as in the stress bench, because trapezoidal integration
* rings on the sub-nanosecond edges.
.option method=gear

.save v(dvdd) v(track_ron) v(vin_ron) v(top_ron) i(vsense_ron)
.save v(track_low) v(vin_low) v(top_low) i(vsense_low) v(track_high) v(vin_high) v(top_high) i(vsense_high)
.save v(track_mid) v(vin_mid) v(top_mid) i(vsense_mid)
.save i(vtop_cap)

.control
set num_threads=1
* TOP_M CAPACITANCE IN HOLD
ac lin 1 1meg 1meg
let ctop_hold_ff = -imag(i(vtop_cap)) / (2 * pi * 1e6) * 1e15
print ctop_hold_ff

* The Ron ramp ends at 1.21 us.
tran 0.1n 1.22u

* RON
meas tran ron_end when v(vin_ron)=1.2 rise=1 from=1.15u
* The offset keeps the division defined where the current is exactly zero.
let ron = (v(vin_ron) - v(top_ron)) / (i(vsense_ron) + 1e-18)
meas tran ron_max_ohm max ron from=1.151u to=ron_end
meas tran ron_min_ohm min ron from=1.151u to=ron_end
* Ron against the input, for the model
meas tran ron_0v1_ohm find ron when v(vin_ron)=0.1 rise=1 from=1.15u
meas tran ron_0v3_ohm find ron when v(vin_ron)=0.3 rise=1 from=1.15u
meas tran ron_0v5_ohm find ron when v(vin_ron)=0.5 rise=1 from=1.15u
meas tran ron_0v7_ohm find ron when v(vin_ron)=0.7 rise=1 from=1.15u
meas tran ron_0v9_ohm find ron when v(vin_ron)=0.9 rise=1 from=1.15u
meas tran ron_1v1_ohm find ron when v(vin_ron)=1.1 rise=1 from=1.15u
meas tran ron_1v2_ohm find ron when v(vin_ron)=1.2 rise=1 from=1.15u

* HOLD DROOP
* The window opens at the first decision (31 ns after track falls) and closes
* at the last (594 ns). The droop is read on the first conversion, after 375 ns
* of tracking from the operating point in hold; the second read the same droop
* and Ron, and pedestals within 0.16 mV.
meas tran dvdd_level find v(dvdd) at=1n
let half = dvdd_level / 2
meas tran sample_low when v(track_low)=half fall=1
meas tran sample_high when v(track_high)=half fall=1
meas tran sample_mid when v(track_mid)=half fall=1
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
let first_mid = sample_mid + 31n
let last_mid = sample_mid + 594n
meas tran current_mid avg i(vsense_mid) from=first_mid to=last_mid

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
let settled_mid = sample_mid + 4n
let before_mid = sample_mid - 2n
meas tran held_mid find v(top_mid) at=settled_mid
meas tran input_mid find v(vin_mid) at=before_mid
let pedestal_vin0_mv = (held_low - input_low) * 1e3
let pedestal_vin06_mv = (held_mid - input_mid) * 1e3
let pedestal_vin12_mv = (held_high - input_high) * 1e3
print pedestal_vin0_mv pedestal_vin06_mv pedestal_vin12_mv

* Signed figures are top_m change and current into top_m. The differential
* droop is that of a full-scale input, P leg at 1.2 V and N leg at 0 V.
let droop_vin0_mv = (top_low_last - top_low_first) * 1e3
let droop_vin12_mv = (top_high_last - top_high_first) * 1e3
let leak_vin0_na = current_low * 1e9
let leak_vin12_na = current_high * 1e9
let leak_vin06_na = current_mid * 1e9
print leak_vin06_na
let droop_mv = abs(droop_vin12_mv - droop_vin0_mv)
let droop_lsb = droop_mv / 2.344
let leak_na = max(abs(leak_vin0_na), abs(leak_vin12_na))
print droop_vin0_mv droop_vin12_mv leak_vin0_na leak_vin12_na
print droop_mv droop_lsb leak_na

.endc

.end
