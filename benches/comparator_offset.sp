comparator input offset from a slow differential ramp, one decision a cycle
.include ../spice/comparator.spice

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vavss avss 0 0

* INPUTS
* Kit MIM stand-ins for the DAC top nodes (1.7 pF each), fed from 500 ohm, at a
* DC differential input that the search below sets.
.param vdiff=0
Vinp sourcep 0 {0.6+vdiff/2}
Vinn sourcen 0 {0.6-vdiff/2}
Rinp sourcep inp 500
Rinn sourcen inn 500
XCtopp inp avss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCtopn inn avss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* CLOCK
* comp_clk is high for half of each 62.5 ns cycle, as while clk is low in the converter.
Vclk clksource 0 PULSE(0 {dvdd} 50n 1n 1n 30n 62.5n)
Rclk clksource clkin 50
Xclkbuf clkin avss avss dvdd dvdd comp_clk sky130_fd_sc_hd__buf_2

* TRACK
* Held low by a kit buffer, so the tail clamp is open as in a conversion.
Vtrack track_source 0 0
Rtrack track_source track_in 50
Xtrack_buffer track_in avss avss dvdd dvdd track sky130_fd_sc_hd__buf_2
Cw_track track avss 3f $ 30 um of met2 to the comparator

* DUT AND LOADS
Xcmp inp inn comp_clk track outp outn avdd avss comparator
Cw_outp outp avss 2f $ 20 um of met1 to the logic buffer
Cw_outn outn avss 2f $ 20 um of met1 to the logic buffer
Xbufp outp avss avss dvdd dvdd comp_p sky130_fd_sc_hd__buf_2
Xbufn outn avss avss dvdd dvdd comp_n sky130_fd_sc_hd__buf_2

.save v(xcmp.xlatch.lp) v(xcmp.xlatch.ln)

.control
set num_threads=1

* BISECTION
* One decision a run, from the operating point, read on the latch nodes 8 ns
* after comp_clk rises: lp high means top_m_p was above top_m_n. Ten halvings
* of +/-40 mV leave 0.08 mV. The latch misreads inputs of 10 mV at ff_1v98_125
* with a step limit of 0.2 ns, so the limit is 50 ps.
let low_v = -0.04
let high_v = 0.04
let round = 0
while round < 12
  if round = 0
    let trial_v = low_v
  else
    if round = 1
      let trial_v = high_v
    else
      let trial_v = (low_v + high_v)/2
    end
  end
  alterparam vdiff = $&trial_v
  reset
  tran 20p 60n 0 50p
  meas tran decision_p find v(xcmp.xlatch.lp) at=59n
  meas tran decision_n find v(xcmp.xlatch.ln) at=59n
  let high = decision_p gt decision_n
  if round = 0
    if high
      echo "error: the comparator reads -40 mV as positive"
      quit 1
    end
  else
    if round = 1
      if high = 0
        echo "error: the comparator reads +40 mV as negative"
        quit 1
      end
    else
      if high
        let high_v = trial_v
      else
        let low_v = trial_v
      end
    end
  end
  let round = round + 1
end

* The model adds the offset to top_m_p - top_m_n before the decision.
let offset_mv = -(low_v + high_v)/2*1e3
let resolution_mv = (high_v - low_v)*1e3
echo "offset_mv = $&offset_mv"
echo "offset_resolution_mv = $&resolution_mv"
.endc
.end
