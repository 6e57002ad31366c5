yelcap_sar conversion of eight DC levels
.include converter_board.sp
.include ../spice/yelcap_sar.spice
.include ../spice/comparator.spice

* LEVELS
* Centres of codes 64 + 128 k, moved by offset_lsb; each held from the tracking
* phase before its conversion until the tracking phase after it.
.param offset_lsb=0
.param lsb={2.4/1024}
.param vd0={(64-511.5+offset_lsb)*lsb}
.param vd1={(192-511.5+offset_lsb)*lsb}
.param vd2={(320-511.5+offset_lsb)*lsb}
.param vd3={(448-511.5+offset_lsb)*lsb}
.param vd4={(576-511.5+offset_lsb)*lsb}
.param vd5={(704-511.5+offset_lsb)*lsb}
.param vd6={(832-511.5+offset_lsb)*lsb}
.param vd7={(960-511.5+offset_lsb)*lsb}
Vinp vinp_source 0 pwl(0 {0.6+vd0/2} 1240n {0.6+vd0/2} 1250n {0.6+vd1/2} 2240n {0.6+vd1/2} 2250n {0.6+vd2/2} 3240n {0.6+vd2/2} 3250n {0.6+vd3/2} 4240n {0.6+vd3/2} 4250n {0.6+vd4/2} 5240n {0.6+vd4/2} 5250n {0.6+vd5/2} 6240n {0.6+vd5/2} 6250n {0.6+vd6/2} 7240n {0.6+vd6/2} 7250n {0.6+vd7/2})
Vinn vinn_source 0 pwl(0 {0.6-vd0/2} 1240n {0.6-vd0/2} 1250n {0.6-vd1/2} 2240n {0.6-vd1/2} 2250n {0.6-vd2/2} 3240n {0.6-vd2/2} 3250n {0.6-vd3/2} 4240n {0.6-vd3/2} 4250n {0.6-vd4/2} 5240n {0.6-vd4/2} 5250n {0.6-vd5/2} 6240n {0.6-vd5/2} 6250n {0.6-vd6/2} 7240n {0.6-vd6/2} 7250n {0.6-vd7/2})


.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(valid)
* One ngspice thread a run. The explicit 2 ns step limit gives the same codes as
* 0.25 ns at less than half the cost of the default, whose codes differ.
set num_threads=1
tran 0.5n 8.3u 0 2n
* CODES
* data holds each result from its valid pulse until the next, 1 us later. The
* last is read 50 ns after its valid pulse, where the run ends.
let code = 512*(v(data9) gt 0.8)+256*(v(data8) gt 0.8)+128*(v(data7) gt 0.8)+64*(v(data6) gt 0.8)+32*(v(data5) gt 0.8)+16*(v(data4) gt 0.8)+8*(v(data3) gt 0.8)+4*(v(data2) gt 0.8)+2*(v(data1) gt 0.8)+(v(data0) gt 0.8)
meas tran code_0 find code at=1.5u
meas tran code_1 find code at=2.5u
meas tran code_2 find code at=3.5u
meas tran code_3 find code at=4.5u
meas tran code_4 find code at=5.5u
meas tran code_5 find code at=6.5u
meas tran code_6 find code at=7.5u
meas tran code_7 find code at=8.25u
.endc
.end
