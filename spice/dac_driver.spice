.subckt dac_driver ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vref avss

* BIT 9
XMp9 bot9 ctl9 vref vref sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 16 units to 0.1 LSB within 13 ns at ss_1v62_m40, where Vgs is only -1.2 V
XMn9 bot9 ctl9 avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a sixth of the pfet, which sees full DVDD; a balanced pair keeps top_m glitches above -0.2 V

* BIT 8
XMp8 bot8 ctl8 vref vref sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of bit 9 for half the load
XMn8 bot8 ctl8 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of bit 9

* BIT 7
XMp7 bot7 ctl7 vref vref sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of bit 9
XMn7 bot7 ctl7 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of bit 9

* BIT 6
XMp6 bot6 ctl6 vref vref sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ an eighth of bit 9
XMn6 bot6 ctl6 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* BIT 5
XMp5 bot5 ctl5 vref vref sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ a sixteenth of bit 9
XMn5 bot5 ctl5 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* BIT 4
XMp4 bot4 ctl4 vref vref sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 16 units to 0.1 LSB within 13 ns at ss_1v62_m40, where Vgs is only -1.2 V
XMn4 bot4 ctl4 avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a sixth of the pfet, which sees full DVDD; a balanced pair keeps top_m glitches above -0.2 V

* BIT 3
XMp3 bot3 ctl3 vref vref sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of bit 9 for half the load
XMn3 bot3 ctl3 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of bit 9

* BIT 2
XMp2 bot2 ctl2 vref vref sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of bit 9
XMn2 bot2 ctl2 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of bit 9

* BIT 1
XMp1 bot1 ctl1 vref vref sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ an eighth of bit 9
XMn1 bot1 ctl1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* BIT 0
XMp0 bot0 ctl0 vref vref sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ a sixteenth of bit 9
XMn0 bot0 ctl0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

.ends
