yelcap_sar top_l excursion and top-node switch stress

.include converter_board.sp
.include ../spice/yelcap_sar.spice
.include ../spice/comparator.spice

* LEVELS
* Centres of codes 31, 64 and 287, where top_l once swung furthest
.param lsb={2.4/1024}
.param vd0={(31-511.5)*lsb}
.param vd1={(64-511.5)*lsb}
.param vd2={(287-511.5)*lsb}
Vinp vinp_source 0 pwl(0 {0.6+vd0/2} 1240n {0.6+vd0/2} 1250n {0.6+vd1/2} 2240n {0.6+vd1/2} 2250n {0.6+vd2/2})
Vinn vinn_source 0 pwl(0 {0.6-vd0/2} 1240n {0.6-vd0/2} 1250n {0.6-vd1/2} 2240n {0.6-vd1/2} 2250n {0.6-vd2/2})


* TOP_L EXCURSION
.meas tran top_l_p_min_v min v(xadc.top_l_p) from=0.5u to=3.3u
.meas tran top_l_n_max_v max v(xadc.top_l_n) from=0.5u to=3.3u

* CODES
.control
save v(xadc.top_l_p) v(xadc.top_l_n) v(xadc.top_m_p) v(xadc.top_m_n) v(vinp) v(vinn) v(vref) v(xadc.xsample_p.gate) v(xadc.xsample_n.gate) v(xadc.lsb_rstb_a) v(xadc.xreset_n.gate) v(avss) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
* One ngspice thread a run. The step limit is 1 ns, finer than in the other
* converter decks, because the switch stress is read from edge peaks. At
* ff_1v98_125 it reads the largest Vgd 1.6 mV above a 0.25 ns limit.
set num_threads=1
tran 0.5n 3.3u 0 1n

* SWITCH STRESS
* Either channel terminal may be the drain, so both are taken.
let sample_p_trace = abs(v(xadc.xsample_p.gate)-v(xadc.top_m_p))
meas tran sample_p max sample_p_trace from=0.5u to=3.3u
let sample_p_vin_trace = abs(v(xadc.xsample_p.gate)-v(vinp))
meas tran sample_p_vin max sample_p_vin_trace from=0.5u to=3.3u
let sample_n_trace = abs(v(xadc.xsample_n.gate)-v(xadc.top_m_n))
meas tran sample_n max sample_n_trace from=0.5u to=3.3u
let sample_n_vin_trace = abs(v(xadc.xsample_n.gate)-v(vinn))
meas tran sample_n_vin max sample_n_vin_trace from=0.5u to=3.3u
let reset_p_trace = abs(v(xadc.lsb_rstb_a)-v(xadc.top_l_p))
meas tran reset_p max reset_p_trace from=0.5u to=3.3u
let reset_p_vref_trace = abs(v(xadc.lsb_rstb_a)-v(vref))
meas tran reset_p_vref max reset_p_vref_trace from=0.5u to=3.3u
let reset_n_trace = abs(v(xadc.xreset_n.gate)-v(xadc.top_l_n))
meas tran reset_n max reset_n_trace from=0.5u to=3.3u
let reset_n_avss_trace = abs(v(xadc.xreset_n.gate)-v(avss))
meas tran reset_n_avss max reset_n_avss_trace from=0.5u to=3.3u
if sample_p_vin > sample_p
  let sample_p = sample_p_vin
end
if sample_n_vin > sample_n
  let sample_n = sample_n_vin
end
if reset_p_vref > reset_p
  let reset_p = reset_p_vref
end
if reset_n_avss > reset_n
  let reset_n = reset_n_avss
end
let worst = sample_p
if sample_n > worst
  let worst = sample_n
end
if reset_p > worst
  let worst = reset_p
end
if reset_n > worst
  let worst = reset_n
end
echo "sample_p_vgd_max = $&sample_p"
echo "sample_n_vgd_max = $&sample_n"
echo "reset_p_vgd_max = $&reset_p"
echo "reset_n_vgd_max = $&reset_n"
echo "switch_vgd_max_v = $&worst"

* RESET DEVICE STRESS
let reset_p_vgs_trace = abs(v(xadc.lsb_rstb_a)-v(vref))
let reset_p_vds_trace = abs(v(xadc.top_l_p)-v(vref))
let reset_n_vgs_trace = abs(v(xadc.xreset_n.gate)-v(avss))
let reset_n_vds_trace = abs(v(xadc.top_l_n)-v(avss))
let drive_p_vgs_trace = abs(v(xadc.lsb_rstb_a)-v(vref))
let drive_p_vgd_trace = abs(v(xadc.lsb_rstb_a)-v(xadc.xreset_n.gate))
let drive_p_vds_trace = abs(v(xadc.xreset_n.gate)-v(vref))
let drive_n_vgs_trace = abs(v(xadc.lsb_rstb_a)-v(avss))
let drive_n_vgd_trace = abs(v(xadc.lsb_rstb_a)-v(xadc.xreset_n.gate))
let drive_n_vds_trace = abs(v(xadc.xreset_n.gate)-v(avss))
meas tran reset_p_vgs_max max reset_p_vgs_trace from=0.5u to=3.3u
meas tran reset_p_vds_max max reset_p_vds_trace from=0.5u to=3.3u
meas tran reset_n_vgs_max max reset_n_vgs_trace from=0.5u to=3.3u
meas tran reset_n_vds_max max reset_n_vds_trace from=0.5u to=3.3u
meas tran drive_p_vgs_max max drive_p_vgs_trace from=0.5u to=3.3u
meas tran drive_p_vgd_max max drive_p_vgd_trace from=0.5u to=3.3u
meas tran drive_p_vds_max max drive_p_vds_trace from=0.5u to=3.3u
meas tran drive_n_vgs_max max drive_n_vgs_trace from=0.5u to=3.3u
meas tran drive_n_vgd_max max drive_n_vgd_trace from=0.5u to=3.3u
meas tran drive_n_vds_max max drive_n_vds_trace from=0.5u to=3.3u

* CODES
let code = 512*(v(data9) gt 0.8)+256*(v(data8) gt 0.8)+128*(v(data7) gt 0.8)+64*(v(data6) gt 0.8)+32*(v(data5) gt 0.8)+16*(v(data4) gt 0.8)+8*(v(data3) gt 0.8)+4*(v(data2) gt 0.8)+2*(v(data1) gt 0.8)+(v(data0) gt 0.8)
meas tran code_0 find code at=1.5u
meas tran code_1 find code at=2.5u
meas tran code_2 find code at=3.25u
.endc
.end
