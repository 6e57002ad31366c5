.subckt bootstrap_switch vin top_m track avdd avss

* TRACK TIMING ON AVDD
* trackb_late, five stages behind track, holds the bottom plate on AVSS until
* the gate is up and grounds it again once the pass device is off. Released
* early, the charge that lifts the gate drags the floating plate below AVSS.
* Grounded early, it pulls vin down through bottom_in while the pass device
* still conducts.
XMdelay1_p trackb track avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the gate reset within 0.1 ns
XMdelay1_n trackb track avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet for a centred trip point
XMdelay2_p track_delayed trackb avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the next stage
XMdelay2_n track_delayed trackb avss avss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ half the pfet for a centred trip point
XMdelay3_p track_delayed2 track_delayed avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, delay stage
XMdelay3_n track_delayed2 track_delayed avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, delay stage
XMdelay4_p track_delayed3 track_delayed2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the plate reset stage
XMdelay4_n track_delayed3 track_delayed2 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet for a centred trip point
XMdelay5_p trackb_late track_delayed3 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 4 um plate reset, holds its gate against the plate swing
XMdelay5_n trackb_late track_delayed3 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for a centred trip point

* BOOST CAPACITOR
XCboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF keeps the boost near 94% of AVDD against the gate load

* Charged to AVDD in hold. Its n-well rides on boost_top, so it is cut off
* by its own gate once boost_top rises above AVDD.
XMcharge boost_top gate avdd boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the small loss of each track phase within 20 ns
XMbottom_reset boost_bottom trackb_late avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the plate while the gate rises

* GATE DRIVE IN TRACK
XMgate_on gate gate_control boost_top boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate up within 0.3 ns, and boost_top follows the gate reset down
XMbottom_in boost_bottom gate vin avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate follows a fast input ramp within millivolts

* gate_control sits on the bottom plate in track so that gate_on sees AVDD,
* never vin + AVDD, and on AVDD in hold.
XMcontrol_start gate_control track boost_bottom avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starts the boost, small load on gate_control
XMcontrol_hold gate_control gate boost_bottom avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps gate_control on vin through the track phase
XMcontrol_off gate_control track avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ returns gate_control to AVDD in hold

* GATE RESET IN HOLD
XMgate_cascode gate avdd gate_reset avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ six times the reset, so gate_reset falls with the gate and the cascode stays within 2.03 V at ss_1v62_m40
* gate_reset is parked on AVDD in track, so the cascode holds only about vin.
* Left floating it settles a threshold below AVDD, which at ss_1v62_m40 puts
* 2 V across the cascode.
XMgate_park gate_reset trackb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, it only holds a floating node
XMgate_reset gate_reset trackb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the gate fall, about 0.3 ns, slow enough for the cascode to follow

* PASS DEVICE
XMpass vin gate top_m avss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Ron under 300 ohm at ss_1v62_m40, hold leakage under 0.5 nA at ff_1v98_125

* WIRE LOADS
Cw_trackb trackb avss 2f $ 20 um of met1 at 0.1 fF/um
Cw_track_delayed track_delayed avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_track_delayed2 track_delayed2 avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_track_delayed3 track_delayed3 avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_trackb_late trackb_late avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_boost_top boost_top avss 5f $ 20 um of met1 at 0.1 fF/um and the n-well of two pfets
Cw_boost_bottom boost_bottom avss 10f $ met3 plate of the boost capacitor over field, and 15 um of met1
Cw_gate gate avss 3f $ 30 um of met1 at 0.1 fF/um
Cw_gate_control gate_control avss 1.5f $ 15 um of met1 at 0.1 fF/um
Cw_gate_reset gate_reset avss 0.5f $ 5 um of met1 at 0.1 fF/um

.ends bootstrap_switch
