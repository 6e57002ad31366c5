preamp small-signal gain and bandwidth into the latch
.include ../spice/comparator.spice

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vavss avss 0 0

* INPUTS
* Kit MIM stand-ins for the DAC top nodes (1.7 pF each), fed from 500 ohm at 0.6 V.
Vinp sourcep 0 0.6 ac 0.5
Vinn sourcen 0 0.6 ac -0.5
Rinp sourcep inp 500
Rinn sourcen inn 500
XCtopp inp avss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCtopn inn avss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* CLOCK
* Held high, so the latch sits in evaluation with its input gates at their largest capacitance.
Vclk clksource 0 {dvdd}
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
Xbufp outp avss avss dvdd dvdd comp_p sky130_fd_sc_hd__buf_2
Xbufn outn avss avss dvdd dvdd comp_n sky130_fd_sc_hd__buf_2

.save v(inp) v(inn) v(xcmp.amp_p) v(xcmp.amp_n)

.control
set num_threads=1
ac dec 20 1k 10G
* Gain is taken from the preamplifier input pins, so the 500 ohm and 1.7 pF source pole does not count.
let gain_vector = abs((v(xcmp.amp_p) - v(xcmp.amp_n)) / (v(inp) - v(inn)))
meas ac gain find gain_vector at=1k
let corner_level = gain/sqrt(2)
meas ac bw when gain_vector=$&corner_level fall=1
let bw_mhz = bw/1e6
echo "gain = $&gain"
echo "bw_mhz = $&bw_mhz"
.endc
.end
