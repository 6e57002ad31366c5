bias_gm start-up on an AVDD ramp, read through the preamplifier tail
.include ../spice/bias_gm.spice
.include ../spice/preamp.spice

* SUPPLIES
* The main copy ramps over 10 us. Two more copies start from the degenerate
* point: one on a settled AVDD with the core forced to zero current, one on a
* 100 ns ramp.
Vavdd avdd 0 PWL(0 0 10u {vdd})
Vavdd_ic avdd_ic 0 {vdd}
Vavdd_fast avdd_fast 0 PWL(0 0 100n {vdd})
Vdvdd dvdd 0 {dvdd}
Vavss avss 0 0
* Zero-volt senses in the preamplifier supplies; each carries the tail current alone.
Vsense avdd avdd_amp 0
Vsense_ic avdd_ic avdd_amp_ic 0
Vsense_fast avdd_fast avdd_amp_fast 0

* INPUTS AT COMMON MODE
Vcm cm 0 0.6
Rinp cm inp 500
Rinn cm inn 500

* TRACK
* Held low by a kit buffer, so the tail clamps are open.
Vtrack track_source 0 0
Rtrack track_source track_in 50
Xtrack_buffer track_in avss avss dvdd dvdd track sky130_fd_sc_hd__buf_2
Cw_track track avss 9f $ 30 um of met2 to each of three preamplifiers

* DUT AND LOAD
Xbias pbias avdd avss bias_gm
Xpreamp inp inn outp outn pbias track avdd_amp avss preamp
Cw_pbias pbias avss 3f
* Kit MIM stand-ins for the latch input gates and wiring, 6 fF each
XCp outp avss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCn outn avss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* ZERO-CURRENT COPY
* The core is held at zero current for the operating point and released at 0.
Xbias_ic pbias_ic avdd_ic avss bias_gm
Xpreamp_ic inp inn outp_ic outn_ic pbias_ic track avdd_amp_ic avss preamp
Cw_pbias_ic pbias_ic avss 3f
XCp_ic outp_ic avss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCn_ic outn_ic avss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
.ic v(pbias_ic)={vdd} v(xbias_ic.nbias)=0 v(xbias_ic.source)=0

* FAST RAMP COPY
Xbias_fast pbias_fast avdd_fast avss bias_gm
Xpreamp_fast inp inn outp_fast outn_fast pbias_fast track avdd_amp_fast avss preamp
Cw_pbias_fast pbias_fast avss 3f
XCp_fast outp_fast avss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCn_fast outn_fast avss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.csparam vdd_value={vdd}
.save i(Vsense) i(Vavdd) v(xbias.start) v(xbias.nbias) i(Vsense_ic) i(Vsense_fast) v(pbias_ic) v(xbias_ic.nbias)

.control
set num_threads=1
tran 10n 30u

* 10 US RAMP
meas tran i_tail find i(Vsense) at=29.9u
meas tran i_total find i(Vavdd) at=29.9u
let target = 0.9*i_tail
meas tran t_ninety when i(Vsense)=$&target cross=last
meas tran start_v find v(xbias.start) at=29.9u
meas tran nbias_v find v(xbias.nbias) at=29.9u
* Below zero the kick device is off, so the start-up branch no longer feeds the core.
let kick_vgs = start_v - nbias_v
let i_bias_ua = i_tail/6*1e6
let i_supply_ua = -i_total*1e6
* A core stuck at zero current would reach 90% of nothing at once, so it is given a huge start-up time.
if i_bias_ua > 0.3
  let startup_us = t_ninety*1e6
else
  let startup_us = 1e3
end

* ZERO-CURRENT POINT AND FAST RAMP
* These copies overshoot once the kick device fires, so their time is the
* last moment the current lies outside 10% of its final value, read from the
* moment the supply has settled (0 for the forced point, the end of the ramp
* for the fast copy).
meas tran i_tail_ic find i(Vsense_ic) at=29.9u
meas tran i_tail_fast find i(Vsense_fast) at=29.9u
meas tran pbias_ic_start find v(pbias_ic) at=0
let outside_ic = abs(i(Vsense_ic) - i_tail_ic) gt 0.1*i_tail_ic
let outside_fast = abs(i(Vsense_fast) - i_tail_fast) gt 0.1*i_tail_fast
let settle_ic = vecmax(time*outside_ic)
let settle_fast = vecmax(time*outside_fast)
let i_bias_ic_ua = i_tail_ic/6*1e6
let i_bias_fast_ua = i_tail_fast/6*1e6
* The forced point must really start at zero current, with pbias on AVDD.
if (i_bias_ic_ua > 0.3) & (pbias_ic_start > 0.95*vdd_value)
  let startup_ic_us = settle_ic*1e6
else
  let startup_ic_us = 1e3
end
if i_bias_fast_ua > 0.3
  let startup_fast_us = (settle_fast - 100n)*1e6
else
  let startup_fast_us = 1e3
end
echo "startup_us = $&startup_us"
echo "i_bias_ua = $&i_bias_ua"
echo "i_supply_ua = $&i_supply_ua"
echo "kick_vgs = $&kick_vgs"
echo "startup_ic_us = $&startup_ic_us"
echo "startup_fast_us = $&startup_fast_us"
echo "i_bias_ic_ua = $&i_bias_ic_ua"
echo "i_bias_fast_ua = $&i_bias_fast_ua"
.endc
.end
