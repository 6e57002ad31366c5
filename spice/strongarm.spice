.subckt strongarm inp inn clk outp outn avdd avss

* CLOCK INVERTER
XMC1 clkb clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail gate and four reset gates, about 5 fF
XMC2 clkb clk avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width for a mid-rail threshold

* TAIL AND INPUT PAIR
* PMOS input because the preamplifier output sits at 0.35 to 0.7 V over the corners, too near an NMOS threshold at ss and -40 C.
XMT tail clkb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on during evaluation
XM1 dn inp tail avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load on the preamplifier
XM2 dp inn tail avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM1

* CROSS-COUPLED PAIRS
XM3 lp ln dp avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the input width; regeneration, not input gm
XM4 ln lp dn avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM3
XM5 lp ln avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest practical width; restores the losing node
XM6 ln lp avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XM5

* RESET TO AVSS
XMR1 lp clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears lp within the 31 ns reset
XMR2 ln clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMR1
XMR3 dp clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears dp so no charge carries to the next decision
XMR4 dn clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMR3

* SR LATCH
* NOR pair: lp and ln both low during reset, so the last decision is held.
XMN1 outp ln avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum NOR pull-down, one buf_2 input load
XMN2 outp outn avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMN1
XMP1 upperp ln avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS width for the stacked pull-up
XMP2 outp outn upperp avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMP1
XMN3 outn lp avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XMN1
XMN4 outn outp avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XMN2
XMP3 uppern lp avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMP1
XMP4 outn outp uppern avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMP2

* WIRING
Cw_clkb clkb avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_tail tail avss 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_dp dp avss 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_dn dn avss 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_lp lp avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_ln ln avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_upperp upperp avss 0.2f $ 2 um of li1 at 0.1 fF/um
Cw_uppern uppern avss 0.2f $ 2 um of li1 at 0.1 fF/um
.ends
