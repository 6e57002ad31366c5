yelcap_sar codes at DC inputs beside code transitions, quiet or with supply noise

.include converter_board.sp
.include ../spice/yelcap_sar.spice
.include ../spice/comparator.spice

* NOISE
* The bench script sets the board's avdd_tone, avdd_phase, dvdd_square and
* dvdd_delay. Without them the deck is quiet.

* LEVELS
* Near codes 100, 511 and 923, then the same three again, each moved by its offset
* in LSB from the ideal code centre. A deck converts the first `conversions` of them.
.param lsb={2.4/1024}
.param offset0=0 offset1=0 offset2=0 offset3=0 offset4=0 offset5=0
.param vd0={(100-511.5+offset0)*lsb}
.param vd1={(511-511.5+offset1)*lsb}
.param vd2={(923-511.5+offset2)*lsb}
.param vd3={(100-511.5+offset3)*lsb}
.param vd4={(511-511.5+offset4)*lsb}
.param vd5={(923-511.5+offset5)*lsb}
Vinp vinp_source 0 pwl(0 {0.6+vd0/2} 1240n {0.6+vd0/2} 1250n {0.6+vd1/2} 2240n {0.6+vd1/2} 2250n {0.6+vd2/2} 3240n {0.6+vd2/2} 3250n {0.6+vd3/2} 4240n {0.6+vd3/2} 4250n {0.6+vd4/2} 5240n {0.6+vd4/2} 5250n {0.6+vd5/2})
Vinn vinn_source 0 pwl(0 {0.6-vd0/2} 1240n {0.6-vd0/2} 1250n {0.6-vd1/2} 2240n {0.6-vd1/2} 2250n {0.6-vd2/2} 3240n {0.6-vd2/2} 3250n {0.6-vd3/2} 4240n {0.6-vd3/2} 4250n {0.6-vd4/2} 5240n {0.6-vd4/2} 5250n {0.6-vd5/2})


.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(valid) v(xadc.top_m_p) v(xadc.top_m_n)
set conversions = 3
* One ngspice thread a run, at the board's settings and the converter decks' 2 ns
* step limit. The run ends 50 ns after the last valid pulse (1197.5 ns + n us).
set num_threads=1
let run_end = ($conversions + 0.25) * 1u
tran 0.5n $&run_end 0 2n

* CODES
* data holds each result from its valid pulse until the next, 1 us later
let code = 512*(v(data9) gt 0.8)+256*(v(data8) gt 0.8)+128*(v(data7) gt 0.8)+64*(v(data6) gt 0.8)+32*(v(data5) gt 0.8)+16*(v(data4) gt 0.8)+8*(v(data3) gt 0.8)+4*(v(data2) gt 0.8)+2*(v(data1) gt 0.8)+(v(data0) gt 0.8)
meas tran code_0 find code at=1.24u
meas tran code_1 find code at=2.24u
meas tran code_2 find code at=3.24u
if $conversions gt 3
  meas tran code_3 find code at=4.24u
  meas tran code_4 find code at=5.24u
  meas tran code_5 find code at=6.24u
end

* CODES AND RESIDUES FOR THE QUIET SEARCH'S PLACEMENT
* top_m_p - top_m_n 0.75 ns before the clock starts to fall in each decision
* cycle, after 30 ns of DAC settling and before the comparator fires.
let residue = v(xadc.top_m_p) - v(xadc.top_m_n)
let n = 0
while n < $conversions
  let code_time = 1.24u + n*1u
  meas tran code_value find code at=$&code_time
  echo "code $&n = $&code_value"
  let cycle = 0
  while cycle < 10
    let read_time = 603n + n*1u + cycle*62.5n
    meas tran residue_value find residue at=$&read_time
    echo "residue $&n $&cycle = $&residue_value"
    let cycle = cycle + 1
  end
  let n = n + 1
end
.endc
.end
