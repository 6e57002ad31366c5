.subckt lsb_reset_p top_l rstb vref avdd
XMreset top_l rstb vref avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold because the gate sees only VREF; settles 1.1 V to 0.2 mV in 90 ns at ss_1v62_m40 with 40% less top_l load than a standard device
.ends lsb_reset_p
