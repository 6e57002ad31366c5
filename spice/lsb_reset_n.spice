.subckt lsb_reset_n top_l rst avss
XMreset top_l rst avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size settles 1.1 V on 1.7 pF to 0.2 mV within 60 ns at ss_1v62_m40; every fF on top_l counts
.ends lsb_reset_n
