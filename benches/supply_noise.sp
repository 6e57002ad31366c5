yelcap_sar codes at three DC inputs with supply noise

.include converter_board.sp
.include ../spice/yelcap_sar.spice
.include ../spice/comparator.spice

* NOISE
* Quiet unless the bench sets noise=1. Phase 0 puts DVDD edges on the comparator's
* clock edges (clk falls 41.75 ns after each rising edge); phase 1 on the DAC's.
.param noise=0 phase=0
.param avdd_tone={noise*0.05} avdd_phase={phase*90}
.param dvdd_square={noise*0.1} dvdd_delay={40.75n+phase*31.25n}

* LEVELS
* Near codes 100, 511 and 923, each moved by its offset in LSB from the ideal code
* centre. The command bench sets the offsets so that each input sits within 1/8 LSB
* of a code transition of this converter.
.param lsb={2.4/1024}
.param offset0=0 offset1=0 offset2=0
.param vd0={(100-511.5+offset0)*lsb}
.param vd1={(511-511.5+offset1)*lsb}
.param vd2={(923-511.5+offset2)*lsb}
Vinp vinp_source 0 pwl(0 {0.6+vd0/2} 1240n {0.6+vd0/2} 1250n {0.6+vd1/2} 2240n {0.6+vd1/2} 2250n {0.6+vd2/2})
Vinn vinn_source 0 pwl(0 {0.6-vd0/2} 1240n {0.6-vd0/2} 1250n {0.6-vd1/2} 2240n {0.6-vd1/2} 2250n {0.6-vd2/2})


.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(valid)
* One ngspice thread a run. The explicit 2 ns step limit gives the same codes as
* 0.25 ns at less than half the cost of the default, whose codes differ.
set num_threads=1
tran 0.5n 3.3u 0 2n
* CODES
* data holds each result from its valid pulse until the next, 1 us later. The
* last is read 50 ns after its valid pulse, where the run ends.
let code = 512*(v(data9) gt 0.8)+256*(v(data8) gt 0.8)+128*(v(data7) gt 0.8)+64*(v(data6) gt 0.8)+32*(v(data5) gt 0.8)+16*(v(data4) gt 0.8)+8*(v(data3) gt 0.8)+4*(v(data2) gt 0.8)+2*(v(data1) gt 0.8)+(v(data0) gt 0.8)
meas tran code_0 find code at=1.5u
meas tran code_1 find code at=2.5u
meas tran code_2 find code at=3.25u
.endc
.end
