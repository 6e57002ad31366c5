** Bit weights of the extracted DAC array, one side

.include ../spice/dac_array.spice
.include ../spice/dac_driver.spice
.include ../spice/ref_decap.spice

* The weights are read to 0.1 uV on steps of up to 0.6 V, finer than the default tolerances resolve.
.option reltol=1e-6 vntol=1e-8

* SUPPLIES AND REFERENCE
* VREF carries this side alone. In the converter the other side switches the
* complement at the same edge, and VREF is back within 0.1 LSB long before the
* weights are read, so the missing half of the load does not show in them.
Vdvdd dvdd 0 {dvdd}
Vref_source vref_source 0 1.2
Rref vref_source vref_series 25
Lref vref_series vref 2n
Xdecap vref 0 ref_decap

* RESET PHASE
* This is the N side: top_l rests on AVSS with its LSB bottom plates, and top_m
* on the input common mode. Both are released at 100 ns.
Vcm cm_source 0 0.6
Rcm cm_source cm 500
Vtrack track_source 0 PWL(0 {dvdd} 100n {dvdd} 101n 0)
Rtrack track_source track_in 50
Xtrack_buffer track_in 0 0 dvdd dvdd track sky130_fd_sc_hd__buf_2
* The hold switch on top_m is kept at minimum size. Its junction capacitance is
* nonlinear, and each bit is read over a different stretch of top_m, so the pass
* device's own junctions would read the MSB short by 0.13 LSB. In the converter
* that nonlinearity bends the input, not the DAC code, so it is left out here.
XMhold_m cm track top_m 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, see above
XMhold_l 0 track top_l 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size and junctions of the N side LSB reset switch
XCcomp top_m 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF stand-in for the preamplifier input

* BIT TOGGLES
* From the sampling code (ctl9 low, ctl8 to ctl0 high) each bit in turn is
* flipped at a clock edge and flipped back at the next, from 125 ns on.
Vcode9 code9 0 PWL(0 0 125n 0 126n {dvdd} 187.5n {dvdd} 188.5n 0)
Rcode9 code9 code_in9 50
Xbuffer9 code_in9 0 0 dvdd dvdd ctl9 sky130_fd_sc_hd__buf_2
Vcode8 code8 0 PWL(0 {dvdd} 250n {dvdd} 251n 0 312.5n 0 313.5n {dvdd})
Rcode8 code8 code_in8 50
Xbuffer8 code_in8 0 0 dvdd dvdd ctl8 sky130_fd_sc_hd__buf_2
Vcode7 code7 0 PWL(0 {dvdd} 375n {dvdd} 376n 0 437.5n 0 438.5n {dvdd})
Rcode7 code7 code_in7 50
Xbuffer7 code_in7 0 0 dvdd dvdd ctl7 sky130_fd_sc_hd__buf_2
Vcode6 code6 0 PWL(0 {dvdd} 500n {dvdd} 501n 0 562.5n 0 563.5n {dvdd})
Rcode6 code6 code_in6 50
Xbuffer6 code_in6 0 0 dvdd dvdd ctl6 sky130_fd_sc_hd__buf_2
Vcode5 code5 0 PWL(0 {dvdd} 625n {dvdd} 626n 0 687.5n 0 688.5n {dvdd})
Rcode5 code5 code_in5 50
Xbuffer5 code_in5 0 0 dvdd dvdd ctl5 sky130_fd_sc_hd__buf_2
Vcode4 code4 0 PWL(0 {dvdd} 750n {dvdd} 751n 0 812.5n 0 813.5n {dvdd})
Rcode4 code4 code_in4 50
Xbuffer4 code_in4 0 0 dvdd dvdd ctl4 sky130_fd_sc_hd__buf_2
Vcode3 code3 0 PWL(0 {dvdd} 875n {dvdd} 876n 0 937.5n 0 938.5n {dvdd})
Rcode3 code3 code_in3 50
Xbuffer3 code_in3 0 0 dvdd dvdd ctl3 sky130_fd_sc_hd__buf_2
Vcode2 code2 0 PWL(0 {dvdd} 1000n {dvdd} 1001n 0 1062.5n 0 1063.5n {dvdd})
Rcode2 code2 code_in2 50
Xbuffer2 code_in2 0 0 dvdd dvdd ctl2 sky130_fd_sc_hd__buf_2
Vcode1 code1 0 PWL(0 {dvdd} 1125n {dvdd} 1126n 0 1187.5n 0 1188.5n {dvdd})
Rcode1 code1 code_in1 50
Xbuffer1 code_in1 0 0 dvdd dvdd ctl1 sky130_fd_sc_hd__buf_2
Vcode0 code0 0 PWL(0 {dvdd} 1250n {dvdd} 1251n 0 1312.5n 0 1313.5n {dvdd})
Rcode0 code0 code_in0 50
Xbuffer0 code_in0 0 0 dvdd dvdd ctl0 sky130_fd_sc_hd__buf_2

* DAC
Xdriver ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vref 0 dac_driver
Xarray top_m top_l bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 0 dac_array

.save v(top_m)

.control
set num_threads=1
* A 0.2 ns step limit gives the same weights to 0.1 uV as 50 ps, at half the cost.
tran 0.2n 1385n 0 0.2n

set numdgt=10

* Sampled 31 ns after each edge, when the comparator would decide
meas tran rest find v(top_m) at=124n
meas tran set9 find v(top_m) at=156n
meas tran clear9 find v(top_m) at=218.5n
let weight9_mv = abs(set9 - rest)*1e3
let weight9_clear_mv = abs(set9 - clear9)*1e3
print weight9_mv weight9_clear_mv
meas tran set8 find v(top_m) at=281n
meas tran clear8 find v(top_m) at=343.5n
let weight8_mv = abs(set8 - clear9)*1e3
let weight8_clear_mv = abs(set8 - clear8)*1e3
print weight8_mv weight8_clear_mv
meas tran set7 find v(top_m) at=406n
meas tran clear7 find v(top_m) at=468.5n
let weight7_mv = abs(set7 - clear8)*1e3
let weight7_clear_mv = abs(set7 - clear7)*1e3
print weight7_mv weight7_clear_mv
meas tran set6 find v(top_m) at=531n
meas tran clear6 find v(top_m) at=593.5n
let weight6_mv = abs(set6 - clear7)*1e3
let weight6_clear_mv = abs(set6 - clear6)*1e3
print weight6_mv weight6_clear_mv
meas tran set5 find v(top_m) at=656n
meas tran clear5 find v(top_m) at=718.5n
let weight5_mv = abs(set5 - clear6)*1e3
let weight5_clear_mv = abs(set5 - clear5)*1e3
print weight5_mv weight5_clear_mv
meas tran set4 find v(top_m) at=781n
meas tran clear4 find v(top_m) at=843.5n
let weight4_mv = abs(set4 - clear5)*1e3
let weight4_clear_mv = abs(set4 - clear4)*1e3
print weight4_mv weight4_clear_mv
meas tran set3 find v(top_m) at=906n
meas tran clear3 find v(top_m) at=968.5n
let weight3_mv = abs(set3 - clear4)*1e3
let weight3_clear_mv = abs(set3 - clear3)*1e3
print weight3_mv weight3_clear_mv
meas tran set2 find v(top_m) at=1031n
meas tran clear2 find v(top_m) at=1093.5n
let weight2_mv = abs(set2 - clear3)*1e3
let weight2_clear_mv = abs(set2 - clear2)*1e3
print weight2_mv weight2_clear_mv
meas tran set1 find v(top_m) at=1156n
meas tran clear1 find v(top_m) at=1218.5n
let weight1_mv = abs(set1 - clear2)*1e3
let weight1_clear_mv = abs(set1 - clear1)*1e3
print weight1_mv weight1_clear_mv
meas tran set0 find v(top_m) at=1281n
meas tran clear0 find v(top_m) at=1343.5n
let weight0_mv = abs(set0 - clear1)*1e3
let weight0_clear_mv = abs(set0 - clear0)*1e3
print weight0_mv weight0_clear_mv
.endc

.end
