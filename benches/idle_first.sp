yelcap_sar first conversion after idle, and a steady conversion of the same input

.include ../spice/yelcap_sar.spice
.include ../spice/comparator.spice

* The board of the converter benches, except for its clock and reset.
.option klu
.option chgtol=1e-15

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vavss avss 0 0
Vdvss dvss 0 0

* REFERENCE
Vref_board vref_board 0 1.2
Rref vref_board vref_trace 25
Lref vref_trace vref 2n

* IDLE, CLOCK AND RESET
* The transient starts from the operating point with rst_n low and the clock
* source low, the state that a long reset or idle ends in. d_cosim holds every
* logic output low in the operating point and takes the logic's own reset
* state at the first clock edge, at 10 ns. With reset_time above zero the clock
* stops after that edge and starts again reset_time later, so that the logic's
* reset state lasts that long. Reset is released 30 ns after the clock
* restarts, between its first two rising edges, so the first tracking phase
* opens at reset_time + 197.5 ns and is sampled at reset_time + 572.5 ns.
.param reset_time=0 clock_period=62.5n
Vclk_reset clk_source clk_train pulse(0 {reset_time > 0 ? dvdd : 0} 10n 1n 1n {clock_period/2-1n} 1)
Vclk clk_train 0 pulse(0 {dvdd} {10n+reset_time} 1n 1n {clock_period/2-1n} {clock_period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {35n+reset_time} 0 {40n+reset_time} {dvdd})
Rrst rst_source rst_n 1k

* INPUT LEGS
* Each leg rests at the level of idle_input through idle and steps to that of
* input while reset is released, so the first tracking phase has to acquire it.
.param input=0 idle_input=0
Vinp vinp_source 0 pwl(0 {0.6+idle_input/2} {35n+reset_time} {0.6+idle_input/2} {45n+reset_time} {0.6+input/2})
Vinn vinn_source 0 pwl(0 {0.6-idle_input/2} {35n+reset_time} {0.6-idle_input/2} {45n+reset_time} {0.6-input/2})
Rinp vinp_source vinp 500
Rinn vinn_source vinn 500

* CONVERTER
Xadc vinp vinn clk rst_n vref data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid avdd avss dvdd dvss yelcap_sar

* OUTPUT PINS
Cpin9 data9 0 20f
Cpin8 data8 0 20f
Cpin7 data7 0 20f
Cpin6 data6 0 20f
Cpin5 data5 0 20f
Cpin4 data4 0 20f
Cpin3 data3 0 20f
Cpin2 data2 0 20f
Cpin1 data1 0 20f
Cpin0 data0 0 20f
Cpin_valid valid 0 20f

.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(valid)
save v(rst_n) v(vinp) v(vinn) v(xadc.top_m_p) v(xadc.top_m_n) v(xadc.track_a)
save v(xadc.xsample_p.supply) v(xadc.xsample_p.boost_bottom) v(xadc.xsample_p.boost_top) v(xadc.xsample_p.gate) v(xadc.xsample_p.gate_control) v(xadc.xsample_p.gate_reset)
save v(xadc.xsample_p.track_delayed) v(xadc.xsample_p.track_delayed2) v(xadc.xsample_p.track_delayed3) v(xadc.xsample_p.trackb) v(xadc.xsample_p.trackb_late)
save v(xadc.xsample_n.supply) v(xadc.xsample_n.boost_bottom) v(xadc.xsample_n.boost_top) v(xadc.xsample_n.gate) v(xadc.xsample_n.gate_control) v(xadc.xsample_n.gate_reset)
save v(xadc.xsample_n.track_delayed) v(xadc.xsample_n.track_delayed2) v(xadc.xsample_n.track_delayed3) v(xadc.xsample_n.trackb) v(xadc.xsample_n.trackb_late)

set num_threads=1
set tran_end = 2.25u
tran 0.5n $tran_end 0 2n

* STATE AT THE END OF IDLE
meas tran idle_track_v find v(xadc.track_a) at=0
meas tran idle_gate_p_v find v(xadc.xsample_p.gate) at=0
meas tran idle_gate_n_v find v(xadc.xsample_n.gate) at=0
meas tran idle_top_m_p_v find v(xadc.top_m_p) at=0
meas tran idle_top_m_n_v find v(xadc.top_m_n) at=0
let idle_boost_p_v = v(xadc.xsample_p.boost_top)[0] - v(xadc.xsample_p.boost_bottom)[0]
let idle_boost_n_v = v(xadc.xsample_n.boost_top)[0] - v(xadc.xsample_n.boost_bottom)[0]
print idle_boost_p_v idle_boost_n_v

* STATE AT THE RELEASE OF RESET
meas tran release when v(rst_n)=0.8 rise=1
let boost_p = v(xadc.xsample_p.boost_top) - v(xadc.xsample_p.boost_bottom)
let boost_n = v(xadc.xsample_n.boost_top) - v(xadc.xsample_n.boost_bottom)
meas tran release_boost_p_v find boost_p at=release
meas tran release_boost_n_v find boost_n at=release

* CODES
* Each is read 40 ns after valid rises. The first conversion after idle gives
* the first valid pulse, and the steady one the second.
let code = 512*(v(data9) gt 0.8)+256*(v(data8) gt 0.8)+128*(v(data7) gt 0.8)+64*(v(data6) gt 0.8)+32*(v(data5) gt 0.8)+16*(v(data4) gt 0.8)+8*(v(data3) gt 0.8)+4*(v(data2) gt 0.8)+2*(v(data1) gt 0.8)+(v(data0) gt 0.8)
meas tran first_valid when v(valid)=0.8 rise=1
meas tran steady_valid when v(valid)=0.8 rise=2
let first_read = first_valid + 40n
let steady_read = steady_valid + 40n
meas tran code_first find code at=first_read
meas tran code_steady find code at=steady_read

* SAMPLED ERROR
* top_m of each side 4 ns after the first sampling edge, against its leg
meas tran first_sample when v(xadc.track_a)=0.8 fall=1
let held_at = first_sample + 4n
let input_at = first_sample - 2n
meas tran held_p find v(xadc.top_m_p) at=held_at
meas tran held_n find v(xadc.top_m_n) at=held_at
meas tran leg_p find v(vinp) at=input_at
meas tran leg_n find v(vinn) at=input_at
let first_sample_error_mv = ((held_p - held_n) - (leg_p - leg_n)) * 1e3
print first_sample_error_mv

* DEVICE STRESS
* From the release of reset to the first valid pulse, both sampling switches.
* Terminal nets of every MOS in the order of the devices' names: drain, gate,
* source, as in the stress bench of the switch.
let window = (time ge release) * (time le first_valid)
set devices = ( delay1_p delay1_n delay2_p delay2_n delay3_p delay3_n delay4_p delay4_n delay5_p delay5_n decap charge bottom_reset gate_on bottom_in control_start control_hold control_off gate_cascode gate_park gate_reset pass )
set p_drains = ( v(xadc.xsample_p.trackb) v(xadc.xsample_p.trackb) v(xadc.xsample_p.track_delayed) v(xadc.xsample_p.track_delayed) v(xadc.xsample_p.track_delayed2) v(xadc.xsample_p.track_delayed2) v(xadc.xsample_p.track_delayed3) v(xadc.xsample_p.track_delayed3) v(xadc.xsample_p.trackb_late) v(xadc.xsample_p.trackb_late) 0 v(xadc.xsample_p.boost_top) v(xadc.xsample_p.boost_bottom) v(xadc.xsample_p.gate) v(xadc.xsample_p.boost_bottom) v(xadc.xsample_p.gate_control) v(xadc.xsample_p.gate_control) v(xadc.xsample_p.gate_control) v(xadc.xsample_p.gate) v(xadc.xsample_p.gate_reset) v(xadc.xsample_p.gate_reset) v(vinp) )
set p_gates = ( v(xadc.track_a) v(xadc.track_a) v(xadc.xsample_p.trackb) v(xadc.xsample_p.trackb) v(xadc.xsample_p.track_delayed) v(xadc.xsample_p.track_delayed) v(xadc.xsample_p.track_delayed2) v(xadc.xsample_p.track_delayed2) v(xadc.xsample_p.track_delayed3) v(xadc.xsample_p.track_delayed3) v(xadc.xsample_p.supply) v(xadc.xsample_p.gate) v(xadc.xsample_p.trackb_late) v(xadc.xsample_p.gate_control) v(xadc.xsample_p.gate) v(xadc.track_a) v(xadc.xsample_p.gate) v(xadc.track_a) v(xadc.xsample_p.supply) v(xadc.xsample_p.trackb) v(xadc.xsample_p.trackb) v(xadc.xsample_p.gate) )
set p_sources = ( v(xadc.xsample_p.supply) 0 v(xadc.xsample_p.supply) 0 v(xadc.xsample_p.supply) 0 v(xadc.xsample_p.supply) 0 v(xadc.xsample_p.supply) 0 0 v(xadc.xsample_p.supply) 0 v(xadc.xsample_p.boost_top) v(vinp) v(xadc.xsample_p.boost_bottom) v(xadc.xsample_p.boost_bottom) v(xadc.xsample_p.supply) v(xadc.xsample_p.gate_reset) v(xadc.xsample_p.supply) 0 v(xadc.top_m_p) )
set n_drains = ( v(xadc.xsample_n.trackb) v(xadc.xsample_n.trackb) v(xadc.xsample_n.track_delayed) v(xadc.xsample_n.track_delayed) v(xadc.xsample_n.track_delayed2) v(xadc.xsample_n.track_delayed2) v(xadc.xsample_n.track_delayed3) v(xadc.xsample_n.track_delayed3) v(xadc.xsample_n.trackb_late) v(xadc.xsample_n.trackb_late) 0 v(xadc.xsample_n.boost_top) v(xadc.xsample_n.boost_bottom) v(xadc.xsample_n.gate) v(xadc.xsample_n.boost_bottom) v(xadc.xsample_n.gate_control) v(xadc.xsample_n.gate_control) v(xadc.xsample_n.gate_control) v(xadc.xsample_n.gate) v(xadc.xsample_n.gate_reset) v(xadc.xsample_n.gate_reset) v(vinn) )
set n_gates = ( v(xadc.track_a) v(xadc.track_a) v(xadc.xsample_n.trackb) v(xadc.xsample_n.trackb) v(xadc.xsample_n.track_delayed) v(xadc.xsample_n.track_delayed) v(xadc.xsample_n.track_delayed2) v(xadc.xsample_n.track_delayed2) v(xadc.xsample_n.track_delayed3) v(xadc.xsample_n.track_delayed3) v(xadc.xsample_n.supply) v(xadc.xsample_n.gate) v(xadc.xsample_n.trackb_late) v(xadc.xsample_n.gate_control) v(xadc.xsample_n.gate) v(xadc.track_a) v(xadc.xsample_n.gate) v(xadc.track_a) v(xadc.xsample_n.supply) v(xadc.xsample_n.trackb) v(xadc.xsample_n.trackb) v(xadc.xsample_n.gate) )
set n_sources = ( v(xadc.xsample_n.supply) 0 v(xadc.xsample_n.supply) 0 v(xadc.xsample_n.supply) 0 v(xadc.xsample_n.supply) 0 v(xadc.xsample_n.supply) 0 0 v(xadc.xsample_n.supply) 0 v(xadc.xsample_n.boost_top) v(vinn) v(xadc.xsample_n.boost_bottom) v(xadc.xsample_n.boost_bottom) v(xadc.xsample_n.supply) v(xadc.xsample_n.gate_reset) v(xadc.xsample_n.supply) 0 v(xadc.top_m_n) )
let vgs_max_v = 0
let vgd_max_v = 0
let vds_max_v = 0
let index = 0
foreach device $devices
  let index = index + 1
  set i = "$&index"
  let vgs = max(vecmax(window * abs($p_gates[$i] - $p_sources[$i])), vecmax(window * abs($n_gates[$i] - $n_sources[$i])))
  let vgd = max(vecmax(window * abs($p_gates[$i] - $p_drains[$i])), vecmax(window * abs($n_gates[$i] - $n_drains[$i])))
  let vds = max(vecmax(window * abs($p_drains[$i] - $p_sources[$i])), vecmax(window * abs($n_drains[$i] - $n_sources[$i])))
  echo {$device}_vgs_max = $&vgs
  echo {$device}_vgd_max = $&vgd
  echo {$device}_vds_max = $&vds
  let vgs_max_v = max(vgs_max_v, vgs)
  let vgd_max_v = max(vgd_max_v, vgd)
  let vds_max_v = max(vds_max_v, vds)
end
print vgs_max_v vgd_max_v vds_max_v
.endc
.end
