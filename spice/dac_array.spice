.subckt dac_array top_m top_l bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 avss

* MSB ARRAY ON TOP_M
XC9_0 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 x 5 um, 53 fF at sigma 0.09%; first of 16 for bit 9
XC9_1 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_2 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_3 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_4 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_5 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_6 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_7 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_8 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_9 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_10 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_11 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_12 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_13 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_14 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9_15 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XC8_0 top_m bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 x 5 um, 53 fF at sigma 0.09%; first of 8 for bit 8
XC8_1 top_m bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC8_2 top_m bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC8_3 top_m bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC8_4 top_m bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC8_5 top_m bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC8_6 top_m bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC8_7 top_m bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XC7_0 top_m bot7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 x 5 um, 53 fF at sigma 0.09%; first of 4 for bit 7
XC7_1 top_m bot7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC7_2 top_m bot7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC7_3 top_m bot7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XC6_0 top_m bot6 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 x 5 um, 53 fF at sigma 0.09%; first of 2 for bit 6
XC6_1 top_m bot6 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XC5_0 top_m bot5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 x 5 um, 53 fF at sigma 0.09%; the single unit of bit 5

* LSB ARRAY ON TOP_L
XC4_0 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 x 5 um, 53 fF at sigma 0.09%; first of 16 for bit 4
XC4_1 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_2 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_3 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_4 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_5 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_6 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_7 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_8 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_9 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_10 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_11 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_12 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_13 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_14 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4_15 top_l bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XC3_0 top_l bot3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 x 5 um, 53 fF at sigma 0.09%; first of 8 for bit 3
XC3_1 top_l bot3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3_2 top_l bot3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3_3 top_l bot3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3_4 top_l bot3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3_5 top_l bot3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3_6 top_l bot3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3_7 top_l bot3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XC2_0 top_l bot2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 x 5 um, 53 fF at sigma 0.09%; first of 4 for bit 2
XC2_1 top_l bot2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2_2 top_l bot2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2_3 top_l bot2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XC1_0 top_l bot1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 x 5 um, 53 fF at sigma 0.09%; first of 2 for bit 1
XC1_1 top_l bot1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XC0_0 top_l bot0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 x 5 um, 53 fF at sigma 0.09%; the single unit of bit 0

* BRIDGE
* Its met3 plate is part of top_m. It is drawn as a unit, and the top_l met4 over
* its plate adds C_TS,l/31 of wiring, so that MIM and wiring give Cu (1 + C_TS,l/(31 Cu)).
XCbridge top_l top_m sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ a unit MIM; its trim is wiring, which keeps pace with C_TS,l at the cap corners

* DUMMIES
XCdummy0 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 48 in all: the ring, the column between the arrays, one beside each array's 31 units, and one above the bridge
XCdummy1 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy2 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy3 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy4 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy5 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy6 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy7 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy8 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy9 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy10 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy11 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy12 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy13 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy14 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy15 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy16 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy17 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy18 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy19 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy20 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy21 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy22 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy23 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy24 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy25 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy26 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy27 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy28 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy29 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy30 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy31 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy32 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy33 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy34 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy35 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy36 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy37 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy38 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy39 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy40 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy41 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy42 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy43 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy44 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy45 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy46 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdummy47 avss avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
