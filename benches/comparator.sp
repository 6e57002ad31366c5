comparator decision time for 1 mV, each after a large decision of the other sign
.include ../spice/comparator.spice

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vavss avss 0 0

* INPUTS
* Kit MIM stand-ins for the DAC top nodes (1.7 pF each), fed from 500 ohm. The
* differential input steps 10 ns into each reset phase: -100 mV, +1 mV, +100 mV, -1 mV.
Vinp sourcep 0 PWL(0 0.55 90n 0.55 91n 0.6005 152.5n 0.6005 153.5n 0.65 215n 0.65 216n 0.5995)
Vinn sourcen 0 PWL(0 0.65 90n 0.65 91n 0.5995 152.5n 0.5995 153.5n 0.55 215n 0.55 216n 0.6005)
Rinp sourcep inp 500
Rinn sourcen inn 500
XCtopp inp avss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCtopn inn avss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* CLOCK
* comp_clk is high for half of each 62.5 ns cycle, as while clk is low in the converter.
Vclk clksource 0 PULSE(0 {dvdd} 50n 1n 1n 30n 62.5n)
Rclk clksource clkin 50
Xclkbuf clkin avss avss dvdd dvdd comp_clk sky130_fd_sc_hd__buf_2

* TRACK
* Held low by a kit buffer, so the tail clamp is open as in a conversion.
Vtrack track_source 0 0
Rtrack track_source track_in 50
Xtrack_buffer track_in avss avss dvdd dvdd track sky130_fd_sc_hd__buf_2
Cw_track track avss 3f $ 30 um of met2 to the comparator

* DUT AND LOADS
Xcmp inp inn comp_clk track outp outn avdd avss comparator
Cw_outp outp avss 2f $ 20 um of met1 to the logic buffer
Cw_outn outn avss 2f $ 20 um of met1 to the logic buffer
Xbufp outp avss avss dvdd dvdd comp_p sky130_fd_sc_hd__buf_2
Xbufn outn avss avss dvdd dvdd comp_n sky130_fd_sc_hd__buf_2

.csparam half_avdd={vdd/2}
.csparam half_dvdd={dvdd/2}
.csparam vdd_value={vdd}
.save v(comp_clk) v(outp) v(outn) i(Vavdd)

.control
set num_threads=1
tran 20p 280n

* The TD windows open just before each 1 mV evaluation. A wrong decision leaves the
* expected output low until the next large input, so the time comes out near 60 ns
* or the measure finds nothing and voids the run.
meas tran delay_plus trig v(comp_clk) val=$&half_dvdd rise=2 targ v(outp) val=$&half_avdd td=110n rise=1
meas tran delay_minus trig v(comp_clk) val=$&half_dvdd rise=4 targ v(outn) val=$&half_avdd td=235n rise=1

* Decisions as the logic reads them, just before comp_clk falls
meas tran plus_p find v(outp) at=143n
meas tran plus_n find v(outn) at=143n
meas tran minus_p find v(outp) at=268n
meas tran minus_n find v(outn) at=268n

let resolve_ns = max(delay_plus, delay_minus)*1e9
let correct = 0
if (plus_p > half_avdd) & (plus_n < half_avdd) & (minus_n > half_avdd) & (minus_p < half_avdd)
  let correct = 1
end
* Power at 1 MS/s: the idle current before the first clock, plus the charge of
* one evaluate and reset cycle above it, ten times per microsecond
meas tran idle_current avg i(Vavdd) from=20n to=45n
meas tran cycle_current avg i(Vavdd) from=175n to=237.5n
let static_uw = -idle_current*vdd_value*1e6
let decision_pj = -(cycle_current - idle_current)*62.5e-9*vdd_value*1e12
let power_uw = static_uw + decision_pj*10
echo "resolve_ns = $&resolve_ns"
echo "correct = $&correct"
echo "static_uw = $&static_uw"
echo "decision_pj = $&decision_pj"
echo "power_uw = $&power_uw"
.endc
.end
