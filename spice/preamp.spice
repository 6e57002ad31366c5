.subckt preamp inp inn outp outn pbias track avdd avss

* TAIL
XMT1 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA
XMT2 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA
XMT3 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA
XMT4 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA
XMT5 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA
XMT6 tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the bias mirror, 1 uA

* INPUT PAIR
XMA outn inp tail well sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 16 near weak inversion at 3 uA; lvt leaves the tail 0.3 V at ss and 1.62 V
XMB outp inn tail well sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMA

* PAIR N-WELL
* The pair has its own n-well, a threshold below AVDD. With the tail clamped,
* a leg below AVSS would otherwise see AVDD plus 50 mV from gate to well
* across a depleted channel. On the clamped tail instead, the well would let
* the off channel accumulate above about 0.7 V of input, and that charge is
* strongly nonlinear. The follower only pulls up, so the well keeps the kick
* of the rising tail through a conversion and returns to its level in track.
XMwell avdd avdd well avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the well within the tracking phase

* TAIL CLAMP
* While tracking, the tail is held within a few mV of AVSS and takes the
* mirror current, so both input devices are off when the switches open, for
* every input. The gate charge on top_m is then the same at the sampling
* instant whatever the input, and the input dependence that the last
* decisions would see is gone.
XMclamp tail clamp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.8 kohm at ss_1v62_m40, so 6 uA leaves the tail under 6 mV

* CLAMP DRIVE ON AVDD
* The clamp gate swings to AVDD, not to DVDD with its square wave, to stay
* within 2.03 V against the clamped tail. Its slow fall opens the clamp after
* the sampling switches are off.
XMinv1_p trackb track avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small load on track
XMinv1_n trackb track avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMinv2_p clamp trackb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, closes the clamp within 2 ns when tracking starts
XMinv2_n clamp trackb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the clamp gate falls slowly
* The delay is set by capacitors rather than by long devices, whose gate
* overlap kicked the clamp gate above AVDD and trackb below AVSS. The
* capacitors also hold both nodes within a few mV of their rails against the
* edges of the inverter inputs.
XCtrackb trackb avss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF; slows trackb, which would otherwise kick the clamp gate above AVDD
XCdelay clamp avss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF; the clamp opens about 1 ns after the sampling switches

* LOADS
XRA outn avss avss sky130_fd_pr__res_high_po w=0.35 l=165 $ about 165 kohm; 3 uA puts the output near 0.5 V at tt
XRB outp avss avss sky130_fd_pr__res_high_po w=0.35 l=165 $ matches XRA

* BAND LIMIT
* Extra load on purpose: it halves the bandwidth and so the noise power the latch sees.
XCA outn avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9.2 fF; puts the bandwidth near 50 MHz at ss and -40 C
XCB outp avss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matches XCA

* WIRING
Cw_tail tail avss 2f $ 20 um of met1 at 0.1 fF/um
Cw_well well avss 8f $ n-well of the pair to substrate, about 60 um2 and 32 um of edge
Cw_trackb trackb avss 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_clamp clamp avss 0.5f $ 5 um of met1 at 0.1 fF/um
.ends
