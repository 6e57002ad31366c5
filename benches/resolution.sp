yelcap_sar first conversion of one DC input, for the resolution study
.include converter_board.sp
.include ../spice/yelcap_sar.spice
.include ../spice/comparator.spice

* INPUT
* Differential input in LSB above the centre of code 511.5, held from the
* operating point on. The converter holds in reset until 40 ns, tracks for six
* cycles and decides ten bits, so the run is one conversion.
.param input_lsb=0
.param lsb={2.4/1024}
Vinp vinp_source 0 {0.6+input_lsb*lsb/2}
Vinn vinn_source 0 {0.6-input_lsb*lsb/2}


.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(valid)
set num_threads=1

* NUMERICAL SETTINGS
set tran_step = 2n
set tran_reltol = 1e-3
set tran_vntol = 1e-6
set tran_abstol = 1e-12
set tran_chgtol = 1e-14
option reltol=$tran_reltol vntol=$tran_vntol abstol=$tran_abstol chgtol=$tran_chgtol

* The valid pulse of the first conversion rises at 1197.5 ns.
tran 0.5n 1.2475u 0 $tran_step

* CODE
let code = 512*(v(data9) gt 0.8)+256*(v(data8) gt 0.8)+128*(v(data7) gt 0.8)+64*(v(data6) gt 0.8)+32*(v(data5) gt 0.8)+16*(v(data4) gt 0.8)+8*(v(data3) gt 0.8)+4*(v(data2) gt 0.8)+2*(v(data1) gt 0.8)+(v(data0) gt 0.8)
meas tran code_0 find code at=1.2375u
.endc
.end
