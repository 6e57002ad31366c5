preamplifier input charge taken from the DAC top nodes between sampling and the last decision
.include ../spice/comparator.spice

.param vdiff=0
* Bottom-plate step per volt of input that brings top_m back to 0.6 V. The
* 1.7 pF stand-in carries about 12 fF more of switch, comparator and wiring.
.param step_gain=1.007

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vavss avss 0 0

* TRACK
* Hold, then 375 ns of tracking as in the converter, then a conversion.
* Sampling at 395 ns.
Vtrack track_source 0 PWL(0 0 20n 0 21n {dvdd} 395n {dvdd} 396n 0)
Rtrack track_source track_in 50
Xtrack_buffer track_in avss avss dvdd dvdd track_a sky130_fd_sc_hd__buf_4
Cw_track_a track_a avss 10f $ 100 um of met2 to both switches
Cw_track_comparator track_a avss 3f $ 30 um of met2 to the comparator

* INPUT LEGS
Vinp sourcep 0 {0.6+vdiff/2}
Vinn sourcen 0 {0.6-vdiff/2}
Rinp sourcep vinp 500
Rinn sourcen vinn 500
Xsample_p vinp top_p track_a avdd avss bootstrap_switch
Xsample_n vinn top_n track_a avdd avss bootstrap_switch

* DAC TOP NODES
* Kit MIM stand-ins (1.7 pF each). Their bottom plates move once, after the
* first decision, so that both top nodes sit at 0.6 V for the rest of the
* conversion, as they do near the last decisions.
XCtopp top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCtopn top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Cw_top_p top_p avss 3f $ 30 um of met4 from switch and comparator to the array
Cw_top_n top_n avss 3f $ 30 um of met4 from switch and comparator to the array
Vdacp dacp 0 PWL(0 0.6 458n 0.6 460n {0.6-step_gain*vdiff/2})
Vdacn dacn 0 PWL(0 0.6 458n 0.6 460n {0.6+step_gain*vdiff/2})
Rdacp dacp bottom_p 100
Rdacn dacn bottom_n 100

* REFERENCE LEGS
* The same switches, stand-ins and DAC steps without the comparator, from a
* buffer of their own so that track keeps its edges. The charge that the
* comparator takes is read as the difference of the two top nodes at the last
* decision, which is what the converter sees. An integral of the input current
* moved by 0.9 fC with the step limit because of the kickback spikes.
Xtrack_buffer_ref track_in avss avss dvdd dvdd track_ref sky130_fd_sc_hd__buf_4
Cw_track_ref track_ref avss 10f $ as track_a, without the comparator's share
Rinp_ref sourcep vinp_ref 500
Rinn_ref sourcen vinn_ref 500
Xsample_pr vinp_ref top_pr track_ref avdd avss bootstrap_switch
Xsample_nr vinn_ref top_nr track_ref avdd avss bootstrap_switch
XCtoppr top_pr bottom_pr sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCtopnr top_nr bottom_nr sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Cw_top_pr top_pr avss 3f $ as top_p
Cw_top_nr top_nr avss 3f $ as top_n
Rdacpr dacp bottom_pr 100
Rdacnr dacn bottom_nr 100

* CLOCK
* comp_clk high while clk is low, ten decisions from 31 ns after sampling.
Vclk clksource 0 PULSE(0 {dvdd} 426n 1n 1n 30n 62.5n)
Rclk clksource clkin 50
Xclkbuf clkin avss avss dvdd dvdd comp_clk sky130_fd_sc_hd__clkbuf_4
Cw_comp_clk comp_clk avss 6f $ 60 um of met2

* DUT AND LOADS
Xcmp top_p top_n comp_clk track_a outp outn avdd avss comparator
Cw_outp outp avss 2f $ 20 um of met1 to the logic buffer
Cw_outn outn avss 2f $ 20 um of met1 to the logic buffer
Xbufp outp avss avss dvdd dvdd comp_p sky130_fd_sc_hd__buf_2
Xbufn outn avss avss dvdd dvdd comp_n sky130_fd_sc_hd__buf_2

.csparam half_dvdd={dvdd/2}
.save v(track_a) v(comp_clk) v(top_p) v(top_n) v(top_pr) v(top_nr) v(xsample_p.gate) v(xsample_n.gate)
.save v(xcmp.xpreamp.tail) v(xcmp.xpreamp.well) v(xcmp.xpreamp.clamp) v(xcmp.amp_p) v(xcmp.amp_n)

.control
set num_threads=1

* INPUT SWEEP
* The ends are the fit points. The pass device counts as off once its gate is
* within 0.15 V of top_m, deep in subthreshold. A leg at 0 V never brings its
* gate below top_m, so the crossing is not taken at zero. Each charge is the
* reference leg's top node less the comparator's, 1 ns before the rising clock
* edge of the tenth decision, times the 1.7 pF of the stand-in.
set inputs = ( -1.2 -0.9 -0.6 -0.3 -0.1 0 0.1 0.3 0.6 0.9 1.2 )
set charges = ( )
set input_list = ( )
set index = 0
foreach input $inputs
  alterparam vdiff = $input
  reset
  tran 0.1n 995n 0 0.1n
  let index = $index + 1
  set index = "$&index"

  let vgs_p = v(xsample_p.gate) - v(top_p) - 0.15
  let vgs_n = v(xsample_n.gate) - v(top_n) - 0.15
  meas tran t_off_p when vgs_p=0 fall=1 td=390n
  meas tran t_off_n when vgs_n=0 fall=1 td=390n
  meas tran t_last when v(comp_clk)=$&half_dvdd rise=10
  let t_read = t_last - 1n
  meas tran top_p_last find v(top_p) at=$&t_read
  meas tran top_n_last find v(top_n) at=$&t_read
  meas tran top_pr_last find v(top_pr) at=$&t_read
  meas tran top_nr_last find v(top_nr) at=$&t_read

  * A leg that failed to sample or a top node far from 0.6 V would make the
  * charge meaningless, so the run is voided.
  if (t_off_p < 395n) | (t_off_p > 405n) | (t_off_n < 395n) | (t_off_n > 405n)
    echo "error: pass device off at $&t_off_p and $&t_off_n"
    quit 1
  end
  if (abs(top_p_last - 0.6) > 0.03) | (abs(top_n_last - 0.6) > 0.03)
    echo "error: top nodes at $&top_p_last and $&top_n_last at the last decision"
    quit 1
  end

  let charge_p_fc = (top_pr_last - top_p_last)*1.7e-12*1e15
  let charge_n_fc = (top_nr_last - top_n_last)*1.7e-12*1e15
  let charge_diff_fc = charge_p_fc - charge_n_fc
  echo "input_v_$index = $input"
  echo "charge_p_fc_$index = $&charge_p_fc"
  echo "charge_n_fc_$index = $&charge_n_fc"
  set charges = ( $charges ($&charge_diff_fc) )
  set input_list = ( $input_list ($input) )
end

* TWO-POINT FIT
* The differential error on top_m is the differential charge over 1.7 pF,
* in LSB of 2.4 V/1024.
* compose reads "a -b" as a difference, so each value is in parentheses.
compose input_v values $input_list
compose charge_fc values $charges
if length(charge_fc) <> length(input_v)
  echo "error: $&charge_fc charges for $&input_v inputs"
  quit 1
end
* A run of one input, as the model takes it, prints its charges only.
if length(input_v) > 1
  let last = length(input_v) - 1
  let slope = (charge_fc[last] - charge_fc[0])/(input_v[last] - input_v[0])
  let residual_fc = charge_fc - charge_fc[0] - slope*(input_v - input_v[0])
  let lsb_fc = 1.7e-12*2.4/1024*1e15
  let charge_error_lsb = vecmax(abs(residual_fc))/lsb_fc
  let charge_gain_fc = slope
  let residual_lsb = residual_fc/lsb_fc
  echo "residual (LSB): $&residual_lsb"
  echo "charge_slope_fc_per_v = $&charge_gain_fc"
  echo "charge_error_lsb = $&charge_error_lsb"
end
.endc
.end
