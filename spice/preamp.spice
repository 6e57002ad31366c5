.subckt preamp inp inn outp outn pbias avdd avss

* TAIL
XMT1 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA
XMT2 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA
XMT3 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA
XMT4 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA
XMT5 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA
XMT6 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA

* INPUT PAIR
XMA outn inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 16 near weak inversion at 3 uA; lvt leaves the tail 0.3 V at ss and 1.62 V
XMB outp inn tail avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMA

* LOADS
XRA outn avss avss sky130_fd_pr__res_high_po w=0.35 l=165 $ about 165 kohm; 3 uA puts the output near 0.5 V at tt
XRB outp avss avss sky130_fd_pr__res_high_po w=0.35 l=165 $ matches XRA

* BAND LIMIT
* Extra load on purpose: it halves the bandwidth and so the noise power the latch sees.
XCA outn avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9.2 fF; puts the bandwidth near 50 MHz at ss and -40 C
XCB outp avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matches XCA

* WIRING
Cw_tail tail avss 2f $ 20 um of met1 at 0.1 fF/um
.ends
