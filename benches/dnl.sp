yelcap_sar codes and DAC residues of DC inputs placed beside code transitions

.include converter_board.sp
.include ../spice/yelcap_sar.spice
.include ../spice/comparator.spice

* INPUTS
* Differential input of conversion n in volts, held from the tracking phase before
* it until the tracking phase after it. A deck converts the first `conversions`.
.param vd0=0 vd1=0 vd2=0 vd3=0 vd4=0 vd5=0 vd6=0 vd7=0 vd8=0 vd9=0 vd10=0 vd11=0 vd12=0 vd13=0 vd14=0 vd15=0 vd16=0 vd17=0 vd18=0 vd19=0 vd20=0 vd21=0 vd22=0 vd23=0
Vinp vinp_source 0 pwl(
+ 0 {0.6+vd0/2} 1240n {0.6+vd0/2} 1250n {0.6+vd1/2} 2240n {0.6+vd1/2} 2250n {0.6+vd2/2} 3240n {0.6+vd2/2} 3250n {0.6+vd3/2}
+ 4240n {0.6+vd3/2} 4250n {0.6+vd4/2} 5240n {0.6+vd4/2} 5250n {0.6+vd5/2} 6240n {0.6+vd5/2} 6250n {0.6+vd6/2} 7240n {0.6+vd6/2} 7250n {0.6+vd7/2}
+ 8240n {0.6+vd7/2} 8250n {0.6+vd8/2} 9240n {0.6+vd8/2} 9250n {0.6+vd9/2} 10240n {0.6+vd9/2} 10250n {0.6+vd10/2} 11240n {0.6+vd10/2} 11250n {0.6+vd11/2}
+ 12240n {0.6+vd11/2} 12250n {0.6+vd12/2} 13240n {0.6+vd12/2} 13250n {0.6+vd13/2} 14240n {0.6+vd13/2} 14250n {0.6+vd14/2} 15240n {0.6+vd14/2} 15250n {0.6+vd15/2}
+ 16240n {0.6+vd15/2} 16250n {0.6+vd16/2} 17240n {0.6+vd16/2} 17250n {0.6+vd17/2} 18240n {0.6+vd17/2} 18250n {0.6+vd18/2} 19240n {0.6+vd18/2} 19250n {0.6+vd19/2}
+ 20240n {0.6+vd19/2} 20250n {0.6+vd20/2} 21240n {0.6+vd20/2} 21250n {0.6+vd21/2} 22240n {0.6+vd21/2} 22250n {0.6+vd22/2} 23240n {0.6+vd22/2} 23250n {0.6+vd23/2})
Vinn vinn_source 0 pwl(
+ 0 {0.6-vd0/2} 1240n {0.6-vd0/2} 1250n {0.6-vd1/2} 2240n {0.6-vd1/2} 2250n {0.6-vd2/2} 3240n {0.6-vd2/2} 3250n {0.6-vd3/2}
+ 4240n {0.6-vd3/2} 4250n {0.6-vd4/2} 5240n {0.6-vd4/2} 5250n {0.6-vd5/2} 6240n {0.6-vd5/2} 6250n {0.6-vd6/2} 7240n {0.6-vd6/2} 7250n {0.6-vd7/2}
+ 8240n {0.6-vd7/2} 8250n {0.6-vd8/2} 9240n {0.6-vd8/2} 9250n {0.6-vd9/2} 10240n {0.6-vd9/2} 10250n {0.6-vd10/2} 11240n {0.6-vd10/2} 11250n {0.6-vd11/2}
+ 12240n {0.6-vd11/2} 12250n {0.6-vd12/2} 13240n {0.6-vd12/2} 13250n {0.6-vd13/2} 14240n {0.6-vd13/2} 14250n {0.6-vd14/2} 15240n {0.6-vd14/2} 15250n {0.6-vd15/2}
+ 16240n {0.6-vd15/2} 16250n {0.6-vd16/2} 17240n {0.6-vd16/2} 17250n {0.6-vd17/2} 18240n {0.6-vd17/2} 18250n {0.6-vd18/2} 19240n {0.6-vd18/2} 19250n {0.6-vd19/2}
+ 20240n {0.6-vd19/2} 20250n {0.6-vd20/2} 21240n {0.6-vd20/2} 21250n {0.6-vd21/2} 22240n {0.6-vd21/2} 22250n {0.6-vd22/2} 23240n {0.6-vd22/2} 23250n {0.6-vd23/2})

.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(valid) v(xadc.top_m_p) v(xadc.top_m_n)
set conversions = 12
* One ngspice thread a run, at the board's settings and the converter decks' 2 ns
* step limit. The run ends 50 ns after the last valid pulse (1197.5 ns + n us).
set num_threads=1
let run_end = ($conversions + 0.25) * 1u
tran 0.5n $&run_end 0 2n

* CODES
* data holds each result from its valid pulse until the next, 1 us later
let code = 512*(v(data9) gt 0.8)+256*(v(data8) gt 0.8)+128*(v(data7) gt 0.8)+64*(v(data6) gt 0.8)+32*(v(data5) gt 0.8)+16*(v(data4) gt 0.8)+8*(v(data3) gt 0.8)+4*(v(data2) gt 0.8)+2*(v(data1) gt 0.8)+(v(data0) gt 0.8)

* RESIDUES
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
