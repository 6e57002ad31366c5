yelcap_sar conversions beyond full scale and the recovery after them

.include converter_board.sp
.include ../spice/yelcap_sar.spice
.include ../spice/comparator.spice

* LEVELS
* +1.3 V and -1.3 V differential put one leg 50 mV beyond each rail of the input
* range. A conversion near mid-scale follows each of them.
.param lsb={2.4/1024}
.param vd_high=1.3 vd_low=-1.3
.param vd_mid={(511-511.5)*lsb}
Vinp vinp_source 0 pwl(0 {0.6+vd_high/2} 1240n {0.6+vd_high/2} 1250n {0.6+vd_mid/2} 2240n {0.6+vd_mid/2} 2250n {0.6+vd_low/2} 3240n {0.6+vd_low/2} 3250n {0.6+vd_mid/2})
Vinn vinn_source 0 pwl(0 {0.6-vd_high/2} 1240n {0.6-vd_high/2} 1250n {0.6-vd_mid/2} 2240n {0.6-vd_mid/2} 2250n {0.6-vd_low/2} 3240n {0.6-vd_low/2} 3250n {0.6-vd_mid/2})


.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(valid)
* One ngspice thread a run. The explicit 2 ns step limit gives the same codes as
* 0.25 ns at less than half the cost of the default, whose codes differ.
set num_threads=1
tran 0.5n 4.3u 0 2n
* CODES
* data holds each result from its valid pulse until the next, 1 us later. The
* last is read 50 ns after its valid pulse, where the run ends.
let code = 512*(v(data9) gt 0.8)+256*(v(data8) gt 0.8)+128*(v(data7) gt 0.8)+64*(v(data6) gt 0.8)+32*(v(data5) gt 0.8)+16*(v(data4) gt 0.8)+8*(v(data3) gt 0.8)+4*(v(data2) gt 0.8)+2*(v(data1) gt 0.8)+(v(data0) gt 0.8)
meas tran code_0 find code at=1.5u
meas tran code_1 find code at=2.5u
meas tran code_2 find code at=3.5u
meas tran code_3 find code at=4.25u

* FAILURES
* Full scale must read 1023 and 0 without wrapping. Each mid-scale conversion must
* read code 511 within one code, and both must agree. The codes are compared with
* half a code of margin because find interpolates between time points.
let failures = 0
if abs(code_0 - 1023) > 0.5
  let failures = failures + 1
end
if abs(code_2) > 0.5
  let failures = failures + 1
end
if abs(code_1 - 511) > 1.5
  let failures = failures + 1
end
if abs(code_3 - 511) > 1.5
  let failures = failures + 1
end
if abs(code_1 - code_3) > 0.5
  let failures = failures + 1
end
echo "overrange_failures = $&failures"
.endc
.end
