.subckt bootstrap_switch vin top_m track avdd avss

* TRACK TIMING
* trackb_late, five stages behind track, holds the bottom plate on AVSS until
* the gate is up and grounds it again once the pass device is off. Released
* early, the charge that lifts the gate drags the floating plate below AVSS.
* Grounded early, it pulls vin down through bottom_in while the pass device
* still conducts.
XMdelay1_p trackb track supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the gate reset within 0.1 ns
XMdelay1_n trackb track avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet for a centred trip point
XMdelay2_p track_delayed trackb supply supply sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the next stage
XMdelay2_n track_delayed trackb avss avss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ half the pfet for a centred trip point
XMdelay3_p track_delayed2 track_delayed supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, delay stage
XMdelay3_n track_delayed2 track_delayed avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, delay stage
XMdelay4_p track_delayed3 track_delayed2 supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the plate reset stage
XMdelay4_n track_delayed3 track_delayed2 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet for a centred trip point
XMdelay5_p trackb_late track_delayed3 supply supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ grounds the plate within 0.2 ns of the gate reset through the release load
XMdelay5_n trackb_late track_delayed3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and weak, so the plate is released over about 8 ns at tt
* Release the plate slowly. Released 0.2 ns after the gate rose, on a
* full-scale step, the plate lifted the gate by the drop that the inrush
* current makes across the pass device, and Vgs reached 2.21 V.
XCrelease trackb_late avss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF with the long pull-down sets the release time

* FILTERED SUPPLY
* Every device runs from supply, never from AVDD. AVDD with its tone reaches
* 2.03 V, so any edge overshoot on a node swinging rail to rail put a device
* over the stress limit. The filter takes out the tone, and at ff_1v98_125
* the leakage of the switch drops about 0.1 V across the resistor.
XRsupply avdd supply avss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm, corner near 200 kHz with the decoupling device
XMdecap avss supply avss avss sky130_fd_pr__nfet_01v8 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 4 pF; supply still sags up to 60 mV while the boost capacitor recharges

* BOOST CAPACITOR
XCboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, sized by the stress limit: the boost of 94% of supply plus the step drop left by the slow release stays under 2.03 V

* Charged to supply in hold. Its n-well rides on boost_top, so it is cut off
* by its own gate once boost_top rises above supply.
XMcharge boost_top gate supply boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the small loss of each track phase within 20 ns
XMbottom_reset boost_bottom trackb_late avss avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the plate within 20 mV of AVSS while the gate charges, so control_start stays under 2.03 V

* GATE DRIVE IN TRACK
XMgate_on gate gate_control boost_top boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate up within 0.3 ns, and boost_top follows the gate reset down
XMbottom_in boost_bottom gate vin avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate follows a fast input ramp within millivolts

* gate_control sits on the bottom plate in track so that gate_on sees supply,
* never vin + supply, and on supply in hold.
XMcontrol_start gate_control track boost_bottom avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starts the boost, small load on gate_control
XMcontrol_hold gate_control gate boost_bottom avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps gate_control on vin through the track phase
XMcontrol_off gate_control track supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ returns gate_control to supply in hold

* GATE RESET IN HOLD
XMgate_cascode gate supply gate_reset avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ six times the reset, so gate_reset falls with the gate and the cascode stays within 2.03 V at ss_1v62_m40
* gate_reset is parked on supply in track, so the cascode holds only about vin.
* Left floating it settles a threshold below supply, which at ss_1v62_m40 puts
* 2 V across the cascode.
XMgate_park gate_reset trackb supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, it only holds a floating node
XMgate_reset gate_reset trackb avss avss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sets the gate fall, about 0.5 ns, slow enough for boost_top to follow before the plate is grounded; at w=1 gate_on saw 2.0 V at tt

* PASS DEVICE
XMpass vin gate top_m avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Ron under 300 ohm hot at 1.62 V, where the filtered supply gives the least boost; droop within 0.1 LSB at ff_1v98_125

* WIRE LOADS
Cw_trackb trackb avss 2f $ 20 um of met1 at 0.1 fF/um
Cw_track_delayed track_delayed avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_track_delayed2 track_delayed2 avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_track_delayed3 track_delayed3 avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_trackb_late trackb_late avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_supply supply avss 3f $ 30 um of met1 at 0.1 fF/um
Cw_boost_top boost_top avss 5f $ 20 um of met1 at 0.1 fF/um and the n-well of two pfets
Cw_boost_bottom boost_bottom avss 10f $ met3 plate of the boost capacitor over field, and 15 um of met1
Cw_gate gate avss 3f $ 30 um of met1 at 0.1 fF/um
Cw_gate_control gate_control avss 1.5f $ 15 um of met1 at 0.1 fF/um
Cw_gate_reset gate_reset avss 0.5f $ 5 um of met1 at 0.1 fF/um

.ends bootstrap_switch
