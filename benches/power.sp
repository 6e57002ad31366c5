yelcap_sar supply and reference power at 1 MS/s

.include converter_board.sp
.include ../spice/yelcap_sar.spice
.include ../spice/comparator.spice

* INPUT
* Codes near 300 and 700 alternate, so the DAC switches as in ordinary use.
.param lsb={2.4/1024}
.param vd0={(300-511.5)*lsb} vd1={(700-511.5)*lsb}
Vinp vinp_source 0 pwl(0 {0.6+vd0/2} 1240n {0.6+vd0/2} 1250n {0.6+vd1/2} 2240n {0.6+vd1/2} 2250n {0.6+vd0/2})
Vinn vinn_source 0 pwl(0 {0.6-vd0/2} 1240n {0.6-vd0/2} 1250n {0.6-vd1/2} 2240n {0.6-vd1/2} 2250n {0.6-vd0/2})


.csparam vdd_value={vdd}
.csparam dvdd_value={dvdd}

.control
* One ngspice thread a run. The explicit 2 ns step limit gives the same codes as
* 0.25 ns at less than half the cost of the default, whose codes differ.
set num_threads=1
save i(Vavdd) i(Vdvdd) i(Vref_board)
tran 0.5n 3.6u 0 2n

* AVERAGES OVER TWO WHOLE CONVERSIONS
meas tran avdd_current avg i(Vavdd) from=1.5u to=3.5u
meas tran dvdd_current avg i(Vdvdd) from=1.5u to=3.5u
meas tran vref_current avg i(Vref_board) from=1.5u to=3.5u
let avdd_uw = -avdd_current*vdd_value*1e6
let dvdd_uw = -dvdd_current*dvdd_value*1e6
let vref_uw = -vref_current*1.2*1e6
let analog_uw = avdd_uw + dvdd_uw + vref_uw
echo "avdd_uw = $&avdd_uw"
echo "dvdd_uw = $&dvdd_uw"
echo "vref_uw = $&vref_uw"
echo "analog_uw = $&analog_uw"
.endc
.end
