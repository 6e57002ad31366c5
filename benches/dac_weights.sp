** DAC bit weights on top_m, one side, with swept parasitics

.include ../spice/dac_array.spice
.include ../spice/dac_driver.spice
.include ../spice/ref_decap.spice

* The weights are read to 0.1 uV on steps of up to 0.6 V, finer than the default tolerances resolve.
.option reltol=1e-6 vntol=1e-8

* PARASITICS UNDER SWEEP
.param c_ts_l=0 c_ts_m=0 c_tt=0 c_tb_m=0 c_tb_l=0 c_bb=0
Cts_l top_l 0 {c_ts_l}
Cts_m top_m 0 {c_ts_m}
Ctt top_m top_l {c_tt}
* Bit 5 sets the step at every 32nd code, bit 4 is the largest LSB net and
* bits 9 and 8 make the largest swing between neighbours.
Ctb_m top_m bot5 {c_tb_m}
Ctb_l top_l bot4 {c_tb_l}
Cbb bot9 bot8 {c_bb}

* SUPPLIES AND REFERENCE
* VREF carries both sides, which switch complementary codes at the same edge as
* in the converter.
Vdvdd dvdd 0 {dvdd}
Vref_source vref_source 0 1.2
Rref vref_source vref_series 25
Lref vref_series vref 2n
Xdecap vref 0 ref_decap

* RESET PHASE
* N side: top_l rests on AVSS with its LSB bottom plates, and top_m on the input
* common mode. Both are released at 100 ns. The parasitics under sweep sit on it.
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

* P SIDE
* The P side holds the complement code with top_l_p on VREF, as in the converter. Its
* weights are read beside the N side's, and the converter's own weights are the
* sums of the two, so mismatch is judged on the pair.
Xtrack_inverter track_in 0 0 dvdd dvdd trackb sky130_fd_sc_hd__inv_2
XMhold_mp cm track top_m_p 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on the N side
XMhold_lp top_l_p trackb vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ size and junctions of lsb_reset_p
XCcomp_p top_m_p 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF stand-in for the preamplifier input

* BIT TOGGLES
* From the sampling code (ctl9 low, ctl8 to ctl0 high) each bit in turn is
* flipped at a clock edge and flipped back at the next, from 125 ns on.
Vcode9 code9 0 PWL(0 0 125n 0 126n {dvdd} 187.5n {dvdd} 188.5n 0)
Rcode9 code9 code_in9 50
Xbuffer9 code_in9 0 0 dvdd dvdd ctl9 sky130_fd_sc_hd__buf_2
Xinverter9 code_in9 0 0 dvdd dvdd ctl_p9 sky130_fd_sc_hd__inv_2
Vcode8 code8 0 PWL(0 {dvdd} 250n {dvdd} 251n 0 312.5n 0 313.5n {dvdd})
Rcode8 code8 code_in8 50
Xbuffer8 code_in8 0 0 dvdd dvdd ctl8 sky130_fd_sc_hd__buf_2
Xinverter8 code_in8 0 0 dvdd dvdd ctl_p8 sky130_fd_sc_hd__inv_2
Vcode7 code7 0 PWL(0 {dvdd} 375n {dvdd} 376n 0 437.5n 0 438.5n {dvdd})
Rcode7 code7 code_in7 50
Xbuffer7 code_in7 0 0 dvdd dvdd ctl7 sky130_fd_sc_hd__buf_2
Xinverter7 code_in7 0 0 dvdd dvdd ctl_p7 sky130_fd_sc_hd__inv_2
Vcode6 code6 0 PWL(0 {dvdd} 500n {dvdd} 501n 0 562.5n 0 563.5n {dvdd})
Rcode6 code6 code_in6 50
Xbuffer6 code_in6 0 0 dvdd dvdd ctl6 sky130_fd_sc_hd__buf_2
Xinverter6 code_in6 0 0 dvdd dvdd ctl_p6 sky130_fd_sc_hd__inv_2
Vcode5 code5 0 PWL(0 {dvdd} 625n {dvdd} 626n 0 687.5n 0 688.5n {dvdd})
Rcode5 code5 code_in5 50
Xbuffer5 code_in5 0 0 dvdd dvdd ctl5 sky130_fd_sc_hd__buf_2
Xinverter5 code_in5 0 0 dvdd dvdd ctl_p5 sky130_fd_sc_hd__inv_2
Vcode4 code4 0 PWL(0 {dvdd} 750n {dvdd} 751n 0 812.5n 0 813.5n {dvdd})
Rcode4 code4 code_in4 50
Xbuffer4 code_in4 0 0 dvdd dvdd ctl4 sky130_fd_sc_hd__buf_2
Xinverter4 code_in4 0 0 dvdd dvdd ctl_p4 sky130_fd_sc_hd__inv_2
Vcode3 code3 0 PWL(0 {dvdd} 875n {dvdd} 876n 0 937.5n 0 938.5n {dvdd})
Rcode3 code3 code_in3 50
Xbuffer3 code_in3 0 0 dvdd dvdd ctl3 sky130_fd_sc_hd__buf_2
Xinverter3 code_in3 0 0 dvdd dvdd ctl_p3 sky130_fd_sc_hd__inv_2
Vcode2 code2 0 PWL(0 {dvdd} 1000n {dvdd} 1001n 0 1062.5n 0 1063.5n {dvdd})
Rcode2 code2 code_in2 50
Xbuffer2 code_in2 0 0 dvdd dvdd ctl2 sky130_fd_sc_hd__buf_2
Xinverter2 code_in2 0 0 dvdd dvdd ctl_p2 sky130_fd_sc_hd__inv_2
Vcode1 code1 0 PWL(0 {dvdd} 1125n {dvdd} 1126n 0 1187.5n 0 1188.5n {dvdd})
Rcode1 code1 code_in1 50
Xbuffer1 code_in1 0 0 dvdd dvdd ctl1 sky130_fd_sc_hd__buf_2
Xinverter1 code_in1 0 0 dvdd dvdd ctl_p1 sky130_fd_sc_hd__inv_2
Vcode0 code0 0 PWL(0 {dvdd} 1250n {dvdd} 1251n 0 1312.5n 0 1313.5n {dvdd})
Rcode0 code0 code_in0 50
Xbuffer0 code_in0 0 0 dvdd dvdd ctl0 sky130_fd_sc_hd__buf_2
Xinverter0 code_in0 0 0 dvdd dvdd ctl_p0 sky130_fd_sc_hd__inv_2

* DAC
Xdriver ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vref 0 dac_driver
Xarray top_m top_l bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 0 dac_array
Xdriver_p ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0 bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 vref 0 dac_driver
Xarray_p top_m_p top_l_p bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 0 dac_array

* TOP_M CAPACITANCE
* An AC current into each top_m at the operating point, where the hold switches
* conduct, and a copy of the stand-in loads alone. The real converter loads
* differ from the stand-ins, so the model rescales the weights by these.
Iac_n 0 top_m DC 0 AC 1
Iac_p 0 top_m_p DC 0 AC 1
Vprobe probe 0 DC 0.6 AC 1
Vcm_probe cm_probe 0 0.6
XMhold_probe cm_probe 0 probe 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the hold switch as it is in hold
XCcomp_probe probe 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCcomp

.save v(top_m) v(top_m_p) i(Vprobe)

.control
set num_threads=1

ac lin 1 1meg 1meg
let ctop_n_ff = imag(1/v(top_m))/(2*pi*1e6)*1e15
let ctop_p_ff = imag(1/v(top_m_p))/(2*pi*1e6)*1e15
let standin_ff = -imag(i(Vprobe))/(2*pi*1e6)*1e15
print ctop_n_ff ctop_p_ff standin_ff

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

* P SIDE WEIGHTS
meas tran rest_p find v(top_m_p) at=124n
meas tran set_p9 find v(top_m_p) at=156n
meas tran clear_p9 find v(top_m_p) at=218.5n
let weight_p9_mv = abs(set_p9 - rest_p)*1e3
print weight_p9_mv
meas tran set_p8 find v(top_m_p) at=281n
meas tran clear_p8 find v(top_m_p) at=343.5n
let weight_p8_mv = abs(set_p8 - clear_p9)*1e3
print weight_p8_mv
meas tran set_p7 find v(top_m_p) at=406n
meas tran clear_p7 find v(top_m_p) at=468.5n
let weight_p7_mv = abs(set_p7 - clear_p8)*1e3
print weight_p7_mv
meas tran set_p6 find v(top_m_p) at=531n
meas tran clear_p6 find v(top_m_p) at=593.5n
let weight_p6_mv = abs(set_p6 - clear_p7)*1e3
print weight_p6_mv
meas tran set_p5 find v(top_m_p) at=656n
meas tran clear_p5 find v(top_m_p) at=718.5n
let weight_p5_mv = abs(set_p5 - clear_p6)*1e3
print weight_p5_mv
meas tran set_p4 find v(top_m_p) at=781n
meas tran clear_p4 find v(top_m_p) at=843.5n
let weight_p4_mv = abs(set_p4 - clear_p5)*1e3
print weight_p4_mv
meas tran set_p3 find v(top_m_p) at=906n
meas tran clear_p3 find v(top_m_p) at=968.5n
let weight_p3_mv = abs(set_p3 - clear_p4)*1e3
print weight_p3_mv
meas tran set_p2 find v(top_m_p) at=1031n
meas tran clear_p2 find v(top_m_p) at=1093.5n
let weight_p2_mv = abs(set_p2 - clear_p3)*1e3
print weight_p2_mv
meas tran set_p1 find v(top_m_p) at=1156n
meas tran clear_p1 find v(top_m_p) at=1218.5n
let weight_p1_mv = abs(set_p1 - clear_p2)*1e3
print weight_p1_mv
meas tran set_p0 find v(top_m_p) at=1281n
meas tran clear_p0 find v(top_m_p) at=1343.5n
let weight_p0_mv = abs(set_p0 - clear_p1)*1e3
print weight_p0_mv
.endc

.end
