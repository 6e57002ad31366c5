* Known-answer netlist for the coupling table: 62 units and the bridge, each unit with
* 0.8 fF from its top net to its own bottom net, bit 5 with 0.031 fF more, and
* 10 fF from top_l to AVSS and 0.5 fF to the substrate.
.subckt dac_array top_m top_l bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 avss
X0 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X12 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X13 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X14 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X15 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X16 top_m bot8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X17 top_m bot8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X18 top_m bot8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X19 top_m bot8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X20 top_m bot8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X21 top_m bot8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X22 top_m bot8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X23 top_m bot8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X24 top_m bot7 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X25 top_m bot7 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X26 top_m bot7 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X27 top_m bot7 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X28 top_m bot6 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X29 top_m bot6 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X30 top_m bot5 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X31 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X32 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X33 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X34 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X35 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X36 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X37 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X38 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X39 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X40 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X41 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X42 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X43 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X44 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X45 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X46 top_l bot4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X47 top_l bot3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X48 top_l bot3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X49 top_l bot3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X50 top_l bot3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X51 top_l bot3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X52 top_l bot3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X53 top_l bot3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X54 top_l bot3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X55 top_l bot2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X56 top_l bot2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X57 top_l bot2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X58 top_l bot2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X59 top_l bot1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X60 top_l bot1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X61 top_l bot0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X62 top_l top_m sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X63 avss avss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X64 avss avss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X65 avss avss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X66 avss avss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 top_m bot9 12.8f
C1 top_m bot8 6.4f
C2 top_m bot7 3.2f
C3 top_m bot6 1.6f
C4 top_m bot5 0.831f
C5 top_l bot4 12.8f
C6 bot3 top_l 6.4f
C7 top_l bot2 3.2f
C8 top_l bot1 1.6f
C9 top_l bot0 0.8f
C10 top_l avss 10f
C11 top_l untied_substrate 0.5e-15
C12 top_l top_m 1.0f
C13 top_m avss 20f
C14 bot9 bot8 15f
Rsubstrate untied_substrate 0 1m
.ends dac_array
