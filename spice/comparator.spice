.include ./bias_gm.spice
.include ./preamp.spice
.include ./strongarm.spice

.subckt comparator inp inn clk track outp outn avdd avss
Xbias pbias avdd avss bias_gm
Xpreamp inp inn amp_p amp_n pbias track avdd avss preamp
Xlatch amp_p amp_n clk outp outn avdd avss strongarm

* WIRING
Cw_pbias pbias avss 3f $ 30 um of met1 at 0.1 fF/um
Cw_amp_p amp_p avss 2f $ 20 um of met1 at 0.1 fF/um
Cw_amp_n amp_n avss 2f $ 20 um of met1 at 0.1 fF/um
.ends
