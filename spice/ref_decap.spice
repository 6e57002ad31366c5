.subckt ref_decap vref avss

* GATE CAPACITORS
XMdecap0 avss vref avss avss sky130_fd_pr__nfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58 $ 800 um2 of gate at 8.3 fF/um2, in the long-channel bin; channel ESR about 40 ohm
XMdecap1 avss vref avss avss sky130_fd_pr__nfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58
XMdecap2 avss vref avss avss sky130_fd_pr__nfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58
XMdecap3 avss vref avss avss sky130_fd_pr__nfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58
XMdecap4 avss vref avss avss sky130_fd_pr__nfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58
XMdecap5 avss vref avss avss sky130_fd_pr__nfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58
XMdecap6 avss vref avss avss sky130_fd_pr__nfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58
XMdecap7 avss vref avss avss sky130_fd_pr__nfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58
XMdecap8 avss vref avss avss sky130_fd_pr__nfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58
XMdecap9 avss vref avss avss sky130_fd_pr__nfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58

* MIM ABOVE THE GATES
XCmim0 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, eight of them fit over the 8000 um2 of gate
XCmim1 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCmim2 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCmim3 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCmim4 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCmim5 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCmim6 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCmim7 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
