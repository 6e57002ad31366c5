bias_gm start-up on an AVDD ramp, read through the preamplifier tail
.include ../spice/bias_gm.spice
.include ../spice/preamp.spice

* SUPPLY RAMP
Vavdd avdd 0 PWL(0 0 10u {vdd})
Vavss avss 0 0
* Zero-volt sense in the preamplifier supply; it carries the tail current alone.
Vsense avdd avdd_amp 0

* INPUTS AT COMMON MODE
Vcm cm 0 0.6
Rinp cm inp 500
Rinn cm inn 500

* DUT AND LOAD
Xbias pbias avdd avss bias_gm
Xpreamp inp inn outp outn pbias avdd_amp avss preamp
Cw_pbias pbias avss 3f
* Kit MIM stand-ins for the latch input gates and wiring, 6 fF each
XCp outp avss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCn outn avss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.save i(Vsense) i(Vavdd) v(xbias.start) v(xbias.nbias)
.tran 10n 30u

.control
run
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
echo "startup_us = $&startup_us"
echo "i_bias_ua = $&i_bias_ua"
echo "i_supply_ua = $&i_supply_ua"
echo "kick_vgs = $&kick_vgs"
.endc
.end
