.subckt bias_gm pbias avdd avss

* PMOS MIRROR
XMP1 pbias pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the preamplifier tail; lvt for headroom at 1.62 V and -40 C, long for output resistance
XMP2 nbias pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMP1

* NMOS CORE
XMN1 nbias nbias avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit; long for matching and low supply sensitivity
XMN2 pbias nbias source avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units of XMN1
XMN3 pbias nbias source avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units of XMN1
XMN4 pbias nbias source avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units of XMN1
XMN5 pbias nbias source avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units of XMN1
XR1 source avss avss sky130_fd_pr__res_high_po w=0.35 l=55 $ sets 1 uA at tt; same poly and width as the preamplifier loads

* START-UP
* The pull-up gate sits on nbias, so the branch draws tens of nA once the core runs.
XMS1 pbias start nbias avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick; off once start falls below nbias
XMS2 start nbias avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the core W/L; overpowers XMS3 once nbias is up
XMS3 start nbias avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest bin; under 0.1 uA at tt

* WIRING
Cw_nbias nbias avss 3f $ 30 um of met1 at 0.1 fF/um
Cw_source source avss 1f $ 10 um of met1 at 0.1 fF/um
Cw_start start avss 1f $ 10 um of met1 at 0.1 fF/um
.ends
