DAC settling and reference recovery, both sides switching complementary codes

.include ../spice/dac_array.spice
.include ../spice/dac_driver.spice
.include ../spice/ref_decap.spice

.option reltol=1e-5

* SUPPLIES AND REFERENCE
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vref_source vref_source 0 1.2
Rref vref_source vref_series 25
Lref vref_series vref 2n
Xdecap vref 0 ref_decap

* INPUT COMMON MODE
Vcm cm_source 0 0.6
Rcm_p cm_source cm_p 500
Rcm_n cm_source cm_n 500

* RESET PHASE
* track and lsb_rst fall together at 100 ns, a clock edge ahead of the first code change.
Vtrack track_source 0 PWL(0 {dvdd} 100n {dvdd} 101n 0)
Rtrack track_source track_in 50
Xtrack_buffer track_in 0 0 dvdd dvdd track sky130_fd_sc_hd__buf_2
Xrstb_inverter track_in 0 0 dvdd dvdd rstb sky130_fd_sc_hd__inv_2
XMhold_m_p cm_p track top_m_p 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ size and junctions of the sampling pass device
XMhold_m_n cm_n track top_m_n 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ size and junctions of the sampling pass device
* top_l_p sits on VREF, out of reach of an nfet gated from DVDD, so its reset is a pfet as in the converter.
XMhold_l_p vref rstb top_l_p avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ size and junctions of the P side LSB reset switch
XMhold_l_n 0 track top_l_n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ size and junctions of the N side LSB reset switch

* COMPARATOR INPUT STAND-INS
XCcomp_p top_m_p 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, the preamplifier's input gate and its wiring
XCcomp_n top_m_n 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, the preamplifier's input gate and its wiring

* CODE SEQUENCE
* One code a clock period from 125 ns: 511, 512, 0, 512, 256, 512. The step to 256
* is the trial after a low MSB decision. The P side takes ctl_p = D through buf_2
* and the N side ctl_n = ~D through inv_2, so VREF carries both sides.
Vcode9 code9 0 PWL(0n {dvdd} 125n {dvdd} 126n 0 187.5n 0 188.5n {dvdd} 250n {dvdd} 251n 0 312.5n 0 313.5n {dvdd} 375n {dvdd} 376n 0 437.5n 0 438.5n {dvdd})
Rcode9 code9 code_in9 50
Xbuffer9 code_in9 0 0 dvdd dvdd ctl_p9 sky130_fd_sc_hd__buf_2
Xinverter9 code_in9 0 0 dvdd dvdd ctl_n9 sky130_fd_sc_hd__inv_2
Vcode8 code8 0 PWL(0n 0 125n 0 126n {dvdd} 187.5n {dvdd} 188.5n 0 375n 0 376n {dvdd} 437.5n {dvdd} 438.5n 0)
Rcode8 code8 code_in8 50
Xbuffer8 code_in8 0 0 dvdd dvdd ctl_p8 sky130_fd_sc_hd__buf_2
Xinverter8 code_in8 0 0 dvdd dvdd ctl_n8 sky130_fd_sc_hd__inv_2
Vcode7 code7 0 PWL(0n 0 125n 0 126n {dvdd} 187.5n {dvdd} 188.5n 0)
Rcode7 code7 code_in7 50
Xbuffer7 code_in7 0 0 dvdd dvdd ctl_p7 sky130_fd_sc_hd__buf_2
Xinverter7 code_in7 0 0 dvdd dvdd ctl_n7 sky130_fd_sc_hd__inv_2
Vcode6 code6 0 PWL(0n 0 125n 0 126n {dvdd} 187.5n {dvdd} 188.5n 0)
Rcode6 code6 code_in6 50
Xbuffer6 code_in6 0 0 dvdd dvdd ctl_p6 sky130_fd_sc_hd__buf_2
Xinverter6 code_in6 0 0 dvdd dvdd ctl_n6 sky130_fd_sc_hd__inv_2
Vcode5 code5 0 PWL(0n 0 125n 0 126n {dvdd} 187.5n {dvdd} 188.5n 0)
Rcode5 code5 code_in5 50
Xbuffer5 code_in5 0 0 dvdd dvdd ctl_p5 sky130_fd_sc_hd__buf_2
Xinverter5 code_in5 0 0 dvdd dvdd ctl_n5 sky130_fd_sc_hd__inv_2
Vcode4 code4 0 PWL(0n 0 125n 0 126n {dvdd} 187.5n {dvdd} 188.5n 0)
Rcode4 code4 code_in4 50
Xbuffer4 code_in4 0 0 dvdd dvdd ctl_p4 sky130_fd_sc_hd__buf_2
Xinverter4 code_in4 0 0 dvdd dvdd ctl_n4 sky130_fd_sc_hd__inv_2
Vcode3 code3 0 PWL(0n 0 125n 0 126n {dvdd} 187.5n {dvdd} 188.5n 0)
Rcode3 code3 code_in3 50
Xbuffer3 code_in3 0 0 dvdd dvdd ctl_p3 sky130_fd_sc_hd__buf_2
Xinverter3 code_in3 0 0 dvdd dvdd ctl_n3 sky130_fd_sc_hd__inv_2
Vcode2 code2 0 PWL(0n 0 125n 0 126n {dvdd} 187.5n {dvdd} 188.5n 0)
Rcode2 code2 code_in2 50
Xbuffer2 code_in2 0 0 dvdd dvdd ctl_p2 sky130_fd_sc_hd__buf_2
Xinverter2 code_in2 0 0 dvdd dvdd ctl_n2 sky130_fd_sc_hd__inv_2
Vcode1 code1 0 PWL(0n 0 125n 0 126n {dvdd} 187.5n {dvdd} 188.5n 0)
Rcode1 code1 code_in1 50
Xbuffer1 code_in1 0 0 dvdd dvdd ctl_p1 sky130_fd_sc_hd__buf_2
Xinverter1 code_in1 0 0 dvdd dvdd ctl_n1 sky130_fd_sc_hd__inv_2
Vcode0 code0 0 PWL(0n 0 125n 0 126n {dvdd} 187.5n {dvdd} 188.5n 0)
Rcode0 code0 code_in0 50
Xbuffer0 code_in0 0 0 dvdd dvdd ctl_p0 sky130_fd_sc_hd__buf_2
Xinverter0 code_in0 0 0 dvdd dvdd ctl_n0 sky130_fd_sc_hd__inv_2

* DAC, BOTH SIDES
Xdriver_p ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0 bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 vref 0 dac_driver
Xarray_p top_m_p top_l_p bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 0 dac_array
Xdriver_n ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0 bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vref 0 dac_driver
Xarray_n top_m_n top_l_n bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 0 dac_array

.save v(top_m_p) v(top_m_n) v(vref) v(ctl_p9) v(dvdd)

.control
set num_threads=1
* A 0.1 ns step limit reads every settling time within 2 ps of a 20 ps limit.
tran 20p 500n 0 0.1n

* 0.1 LSB of one side, VREF/10240
let band = 1.2/10240
let edge_ns = vector(6)
let edge_ns[0] = 125
let edge_ns[1] = 187.5
let edge_ns[2] = 250
let edge_ns[3] = 312.5
let edge_ns[4] = 375
let edge_ns[5] = 437.5
meas tran dvdd_level find v(dvdd) at=1n
let threshold = dvdd_level/2
* Each result is cleared first, so that a failed measure stops the run
* instead of leaving the previous edge's value in place.
let settle_worst = 0
let vref_worst = 0
let index = 0
while index < 6
  let start = edge_ns[index]*1e-9
  let stop = start + 61e-9
  unlet edge_at final last_out
  meas tran edge_at when v(ctl_p9)=$&threshold from=$&start to=$&stop
  foreach node top_m_p top_m_n
    unlet final last_out
    meas tran final find v($node) at=$&stop
    let error = abs(v($node) - final)
    meas tran last_out when error=$&band cross=last from=$&start to=$&stop
    let settle = (last_out - edge_at)*1e9
    if settle > settle_worst
      let settle_worst = settle
    end
  end
  unlet final last_out
  meas tran final find v(vref) at=$&stop
  let error = abs(v(vref) - final)
  meas tran last_out when error=$&band cross=last from=$&start to=$&stop
  let recover = (last_out - edge_at)*1e9
  if recover > vref_worst
    let vref_worst = recover
  end
  if index = 4
    let vref_trial = recover
  end
  let index = index + 1
end

meas tran msb_before find v(top_m_p) at=249n
meas tran msb_after find v(top_m_p) at=311.5n
let msb_step = (msb_after - msb_before)*1e3
echo "settle_ns = $&settle_worst"
echo "vref_recover_ns = $&vref_worst"
echo "vref_recover_msb_trial_ns = $&vref_trial"
echo "msb_step_mv = $&msb_step"
.endc

.end
