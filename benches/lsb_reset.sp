LSB top-plate reset switches: settling, stress and charge injection

* SUPPLIES AND REFERENCE
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vref_source vref_source 0 1.2
Rref vref_source vref_mid 25
Lref vref_mid vref 2n

* RESET TIMING
* Closed until track falls at 20 ns, open through the conversion, closed
* again half a clock after track rises (676.25 ns), open with track at 1020 ns.
* One kit inverter drives both switches, as in the converter.
Vreset reset_source 0 PULSE({dvdd} 0 19.5n 1n 1n 655.25n 1u)
Rreset reset_source reset_in 50
Xinverter reset_in 0 0 dvdd dvdd rstb sky130_fd_sc_hd__inv_2

* SWITCHES ON THEIR TOP_L LOADS
* Each 1.7 pF MIM stands in for one side's LSB array and bridge. Its bottom
* plate steps 1.1 V at 60 ns, so top_l is 1.1 V from its rail when the
* switch closes again.
Xreset_p top_l_p rstb vref avdd lsb_reset_p
XCtop_p top_l_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Rdac_p dac_p bottom_p 200
Vdac_p dac_p 0 PULSE(1.1 0 60n 1n 1n 10u 20u)

Xreset_n top_l_n rstb vref 0 lsb_reset_n
XCtop_n top_l_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Rdac_n dac_n bottom_n 200
Vdac_n dac_n 0 PULSE(0 1.1 60n 1n 1n 10u 20u)

* CAPACITANCE COPIES
* Switches held open, top_l driven at mid-swing (0.6 V) for an AC reading of
* what each adds to top_l, and the DC leakage there.
Vreset_off off_source 0 0
Roff off_source off_in 50
Xinverter_off off_in 0 0 dvdd dvdd rstb_off sky130_fd_sc_hd__inv_2
Xcap_p top_cap_p rstb_off vref avdd lsb_reset_p
Vtop_cap_p top_cap_p 0 DC 0.6 AC 1
Xcap_n top_cap_n rstb_off vref 0 lsb_reset_n
Vtop_cap_n top_cap_n 0 DC 0.6 AC 1

* Trapezoidal integration rings on the sub-nanosecond edges and would read
* as overstress.
.option method=gear

.save v(dvdd) v(rstb) v(xreset_n.gate) v(vref) v(avdd) v(top_l_p) v(top_l_n)
.save i(vtop_cap_p) i(vtop_cap_n)

.control
set num_threads=1
* ADDED CAPACITANCE AND LEAKAGE AT MID-SWING
op
let leak_p_na = -i(vtop_cap_p) * 1e9
let leak_n_na = -i(vtop_cap_n) * 1e9
print leak_p_na leak_n_na
ac lin 1 1meg 1meg
let cadd_p_ff = -imag(i(vtop_cap_p)) / (2 * pi * 1e6) * 1e15
let cadd_n_ff = -imag(i(vtop_cap_n)) / (2 * pi * 1e6) * 1e15
print cadd_p_ff cadd_n_ff

tran 0.1n 1.1u

* CLOSE AND OPEN
meas tran dvdd_level find v(dvdd) at=1n
let half = dvdd_level / 2
meas tran close_time when v(rstb)=half fall=1
meas tran open_time when v(rstb)=half rise=2
let before_close = close_time - 2n
let before_open = open_time - 2n
let after_open = open_time + 20n

* SETTLING
let gap_p = v(vref) - v(top_l_p)
meas tran start_gap_p find gap_p at=before_close
meas tran start_gap_n find v(top_l_n) at=before_close
meas tran settled_p when gap_p=0.2m fall=last from=close_time to=before_open
meas tran settled_n when v(top_l_n)=0.2m fall=last from=close_time to=before_open
let settle_p_ns = (settled_p - close_time) * 1e9
let settle_n_ns = (settled_n - close_time) * 1e9
let settle_ns = max(settle_p_ns, settle_n_ns)
print start_gap_p start_gap_n settle_p_ns settle_n_ns settle_ns

* CHARGE INJECTION ON OPENING
meas tran held_p_before find v(top_l_p) at=before_open
meas tran held_p_after find v(top_l_p) at=after_open
meas tran held_n_before find v(top_l_n) at=before_open
meas tran held_n_after find v(top_l_n) at=after_open
let inject_p_mv = (held_p_after - held_p_before) * 1e3
let inject_n_mv = (held_n_after - held_n_before) * 1e3
print inject_p_mv inject_n_mv

* DEVICE STRESS
let reset_p_vgs_max = vecmax(abs(v(rstb) - v(vref)))
let reset_p_vgd_max = vecmax(abs(v(rstb) - v(top_l_p)))
let reset_p_vds_max = vecmax(abs(v(top_l_p) - v(vref)))
let reset_n_vgs_max = vecmax(abs(v(xreset_n.gate)))
let reset_n_vgd_max = vecmax(abs(v(xreset_n.gate) - v(top_l_n)))
let reset_n_vds_max = vecmax(abs(v(top_l_n)))
let drive_p_vgs_max = vecmax(abs(v(rstb) - v(vref)))
let drive_p_vgd_max = vecmax(abs(v(rstb) - v(xreset_n.gate)))
let drive_p_vds_max = vecmax(abs(v(xreset_n.gate) - v(vref)))
let drive_n_vgs_max = vecmax(abs(v(rstb)))
let drive_n_vgd_max = vecmax(abs(v(rstb) - v(xreset_n.gate)))
let drive_n_vds_max = vecmax(abs(v(xreset_n.gate)))
print reset_p_vgs_max reset_p_vgd_max reset_p_vds_max
print reset_n_vgs_max reset_n_vgd_max reset_n_vds_max
print drive_p_vgs_max drive_p_vgd_max drive_p_vds_max
print drive_n_vgs_max drive_n_vgd_max drive_n_vds_max
.endc

.end
