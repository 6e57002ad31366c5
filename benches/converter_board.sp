* SOLVER
* KLU costs nine tenths of the default solver's CPU time. Of the convert bench's
* codes at three corners, one moved by a code, at an input within 1/8 LSB of its
* transition.
.option klu

* NUMERICAL SETTINGS
* The decks' step limit is 2 ns. chgtol 1e-15, a tenth of ngspice's default, is
* the loosest setting that held the bisected transitions next to levels 448 and
* 576 within 1/32 LSB of the fourfold-tightened set at the three corners.
.option chgtol=1e-15

* SUPPLIES
* The noise sources are zero unless a bench sets their parameters.
.param avdd_tone=0 avdd_phase=0 dvdd_square=0 dvdd_delay=0
Vavdd avdd 0 dc {vdd} sin({vdd} {avdd_tone} 1meg 0 0 {avdd_phase})
Vdvdd dvdd_clean 0 {dvdd}
Vdvdd_noise dvdd dvdd_clean pulse({-dvdd_square} {dvdd_square} {dvdd_delay} 2n 2n 60.5n 125n)
Vavss avss 0 0
Vdvss dvss 0 0

* REFERENCE
* 1.2 V from the board behind its trace and bond wire
Vref_board vref_board 0 1.2
Rref vref_board vref_trace 25
Lref vref_trace vref 2n

* CLOCK AND RESET
* 16 MHz from a 50 ohm source with 1 ns edges. Reset is released at 40 ns,
* between the first two rising edges, so the first sampling edge comes at
* 572.5 ns, the ninth rising edge.
.param clock_period=62.5n
Vclk clk_source 0 pulse(0 {dvdd} 10n 1n 1n {clock_period/2-1n} {clock_period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 35n 0 40n {dvdd})
Rrst rst_source rst_n 1k

* INPUT LEGS
* vinp_source and vinn_source are driven by the bench
Rinp vinp_source vinp 500
Rinn vinn_source vinn 500

* CONVERTER
Xadc vinp vinn clk rst_n vref data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid avdd avss dvdd dvss yelcap_sar

* OUTPUT PINS
* Each output pin is loaded as by a short trace into a register input.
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
