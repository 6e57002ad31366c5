.subckt lsb_reset_n top_l rstb vref avss

* GATE DRIVE ON VREF
* The gate swings only to VREF. Driven from DVDD it met top_l dipping below
* AVSS with 2.04 V across the gate and drain at ff_1v98_125.
XMdrive_p gate rstb vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, charges only the reset gate and is off with its gate on DVDD
XMdrive_n gate rstb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Cw_gate gate avss 0.5f $ 5 um of met1 at 0.1 fF/um

* RESET
XMreset top_l gate avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size settles 1.1 V on 1.7 pF to 0.2 mV in 120 ns at ss_1v62_m40 with VREF on its gate; every fF on top_l counts

.ends lsb_reset_n
