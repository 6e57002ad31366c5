preamp input-referred noise into the latch, .noise estimate
.include ../spice/comparator.spice

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vavss avss 0 0

* INPUTS
* During a decision the DAC top nodes float on their capacitance, so the kit MIM
* stand-ins (1.7 pF each) are held at 0.6 V only through 10 Gohm. The differential
* test source sits between the two nodes.
Vcm cm 0 0.6
Rhold cm inn 10G
XCtopn inn avss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Vdiff inp inn dc 0 ac 1
XCtopp inp avss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* CLOCK
* Held high, as in the gain bench.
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


.control
set num_threads=1
* The differential output noise is integrated from 1 kHz to 10 GHz, which covers
* everything the latch can see, and divided by the low-frequency gain. Dividing the
* integrated output rather than integrating the per-hertz input noise keeps the noise
* beyond the preamplifier bandwidth from being amplified back up.
noise v(xcmp.amp_p, xcmp.amp_n) Vdiff dec 20 1k 10G 1
setplot noise1
let gain_vector = mag(onoise_spectrum)/mag(inoise_spectrum)
let gain = gain_vector[0]
setplot noise2
let output_noise_mv = onoise_total*1e3
let input_noise_mv = output_noise_mv/noise1.gain
* The poly loads must show up here. A model that lost their noise would read zero.
let load_a = onoise_total_r.xcmp.xpreamp.xra.rbody
let load_b = onoise_total_r.xcmp.xpreamp.xrb.rbody
let load_noise_mv = sqrt(load_a^2 + load_b^2)*1e3/noise1.gain
echo "gain = $&noise1.gain"
echo "output_noise_mv = $&output_noise_mv"
echo "input_noise_mv = $&input_noise_mv"
echo "load_noise_mv = $&load_noise_mv"
.endc
.end
