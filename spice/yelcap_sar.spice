.subckt yelcap_sar vinp vinn clk rst_n vref data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid avdd avss dvdd dvss

* SAMPLING
Xsample_p vinp top_m_p track_a avdd avss bootstrap_switch
Xsample_n vinn top_m_n track_a avdd avss bootstrap_switch
Xreset_p top_l_p lsb_rstb_a vref avdd lsb_reset_p
Xreset_n top_l_n lsb_rstb_a vref avss lsb_reset_n

* SPLIT DAC
Xarray_p top_m_p top_l_p bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 avss dac_array
Xarray_n top_m_n top_l_n bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 avss dac_array
Xdriver_p ctl_p9_a ctl_p8_a ctl_p7_a ctl_p6_a ctl_p5_a ctl_p4_a ctl_p3_a ctl_p2_a ctl_p1_a ctl_p0_a bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 vref avss dac_driver
Xdriver_n ctl_n9_a ctl_n8_a ctl_n7_a ctl_n6_a ctl_n5_a ctl_n4_a ctl_n3_a ctl_n2_a ctl_n1_a ctl_n0_a bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vref avss dac_driver
Xdecap vref avss ref_decap

* COMPARATOR
Xcomparator top_m_p top_m_n comp_clk_a track_a comp_p comp_n avdd avss comparator

* INPUT CELLS
Xclk_buffer clk dvss dvss dvdd dvdd clk_core sky130_fd_sc_hd__clkbuf_4
Xrst_buffer rst_n dvss dvss dvdd dvdd rst_core sky130_fd_sc_hd__buf_1
Xcomp_buffer comp_p dvss dvss dvdd dvdd comp_core sky130_fd_sc_hd__buf_2

* LOGIC
* The bridges stand only between the cosimulated logic and kit cells. Their
* delays are set here because XSPICE defaults them to 1 ns.
Ain_bridge [clk_core rst_core comp_core] [clk_d rst_d comp_d] logic_in
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=20p fall_delay=20p
Alogic [clk_d rst_d comp_d] [track_d lsb_rst_d comp_clk_d ctl_p9_d ctl_p8_d ctl_p7_d ctl_p6_d ctl_p5_d ctl_p4_d ctl_p3_d ctl_p2_d ctl_p1_d ctl_p0_d ctl_n9_d ctl_n8_d ctl_n7_d ctl_n6_d ctl_n5_d ctl_n4_d ctl_n3_d ctl_n2_d ctl_n1_d ctl_n0_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] sar_cosim
.model sar_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p
Aout_bridge [track_d lsb_rst_d comp_clk_d ctl_p9_d ctl_p8_d ctl_p7_d ctl_p6_d ctl_p5_d ctl_p4_d ctl_p3_d ctl_p2_d ctl_p1_d ctl_p0_d ctl_n9_d ctl_n8_d ctl_n7_d ctl_n6_d ctl_n5_d ctl_n4_d ctl_n3_d ctl_n2_d ctl_n1_d ctl_n0_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] [track_q lsb_rst_q comp_clk_q ctl_p9_q ctl_p8_q ctl_p7_q ctl_p6_q ctl_p5_q ctl_p4_q ctl_p3_q ctl_p2_q ctl_p1_q ctl_p0_q ctl_n9_q ctl_n8_q ctl_n7_q ctl_n6_q ctl_n5_q ctl_n4_q ctl_n3_q ctl_n2_q ctl_n1_q ctl_n0_q data9_q data8_q data7_q data6_q data5_q data4_q data3_q data2_q data1_q data0_q valid_q] logic_out
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f t_rise=100p t_fall=100p

* OUTPUT CELLS
Xtrack_buffer track_q dvss dvss dvdd dvdd track_a sky130_fd_sc_hd__buf_4 $ drives both bootstrap switches
Xlsb_inverter lsb_rst_q dvss dvss dvdd dvdd lsb_rstb_a sky130_fd_sc_hd__inv_2
Xcomp_clk_buffer comp_clk_q dvss dvss dvdd dvdd comp_clk_a sky130_fd_sc_hd__clkbuf_4 $ latch tail and reset devices
Xctl_p9_buffer ctl_p9_q dvss dvss dvdd dvdd ctl_p9_a sky130_fd_sc_hd__buf_2
Xctl_p8_buffer ctl_p8_q dvss dvss dvdd dvdd ctl_p8_a sky130_fd_sc_hd__buf_2
Xctl_p7_buffer ctl_p7_q dvss dvss dvdd dvdd ctl_p7_a sky130_fd_sc_hd__buf_2
Xctl_p6_buffer ctl_p6_q dvss dvss dvdd dvdd ctl_p6_a sky130_fd_sc_hd__buf_2
Xctl_p5_buffer ctl_p5_q dvss dvss dvdd dvdd ctl_p5_a sky130_fd_sc_hd__buf_2
Xctl_p4_buffer ctl_p4_q dvss dvss dvdd dvdd ctl_p4_a sky130_fd_sc_hd__buf_2
Xctl_p3_buffer ctl_p3_q dvss dvss dvdd dvdd ctl_p3_a sky130_fd_sc_hd__buf_2
Xctl_p2_buffer ctl_p2_q dvss dvss dvdd dvdd ctl_p2_a sky130_fd_sc_hd__buf_2
Xctl_p1_buffer ctl_p1_q dvss dvss dvdd dvdd ctl_p1_a sky130_fd_sc_hd__buf_2
Xctl_p0_buffer ctl_p0_q dvss dvss dvdd dvdd ctl_p0_a sky130_fd_sc_hd__buf_2
Xctl_n9_buffer ctl_n9_q dvss dvss dvdd dvdd ctl_n9_a sky130_fd_sc_hd__buf_2
Xctl_n8_buffer ctl_n8_q dvss dvss dvdd dvdd ctl_n8_a sky130_fd_sc_hd__buf_2
Xctl_n7_buffer ctl_n7_q dvss dvss dvdd dvdd ctl_n7_a sky130_fd_sc_hd__buf_2
Xctl_n6_buffer ctl_n6_q dvss dvss dvdd dvdd ctl_n6_a sky130_fd_sc_hd__buf_2
Xctl_n5_buffer ctl_n5_q dvss dvss dvdd dvdd ctl_n5_a sky130_fd_sc_hd__buf_2
Xctl_n4_buffer ctl_n4_q dvss dvss dvdd dvdd ctl_n4_a sky130_fd_sc_hd__buf_2
Xctl_n3_buffer ctl_n3_q dvss dvss dvdd dvdd ctl_n3_a sky130_fd_sc_hd__buf_2
Xctl_n2_buffer ctl_n2_q dvss dvss dvdd dvdd ctl_n2_a sky130_fd_sc_hd__buf_2
Xctl_n1_buffer ctl_n1_q dvss dvss dvdd dvdd ctl_n1_a sky130_fd_sc_hd__buf_2
Xctl_n0_buffer ctl_n0_q dvss dvss dvdd dvdd ctl_n0_a sky130_fd_sc_hd__buf_2
Xdata9_buffer data9_q dvss dvss dvdd dvdd data9 sky130_fd_sc_hd__buf_2
Xdata8_buffer data8_q dvss dvss dvdd dvdd data8 sky130_fd_sc_hd__buf_2
Xdata7_buffer data7_q dvss dvss dvdd dvdd data7 sky130_fd_sc_hd__buf_2
Xdata6_buffer data6_q dvss dvss dvdd dvdd data6 sky130_fd_sc_hd__buf_2
Xdata5_buffer data5_q dvss dvss dvdd dvdd data5 sky130_fd_sc_hd__buf_2
Xdata4_buffer data4_q dvss dvss dvdd dvdd data4 sky130_fd_sc_hd__buf_2
Xdata3_buffer data3_q dvss dvss dvdd dvdd data3 sky130_fd_sc_hd__buf_2
Xdata2_buffer data2_q dvss dvss dvdd dvdd data2 sky130_fd_sc_hd__buf_2
Xdata1_buffer data1_q dvss dvss dvdd dvdd data1 sky130_fd_sc_hd__buf_2
Xdata0_buffer data0_q dvss dvss dvdd dvdd data0 sky130_fd_sc_hd__buf_2
Xvalid_buffer valid_q dvss dvss dvdd dvdd valid sky130_fd_sc_hd__buf_2

* WIRE ESTIMATES
* top_l and the bottom-plate nets carry their wiring inside dac_array, where the
* parasitic sweeps bound it
Cw_top_m_p top_m_p avss 3f $ 30 um of met4 from switch and comparator to the array
Cw_top_m_n top_m_n avss 3f $ 30 um of met4 from switch and comparator to the array
Cw_track_a track_a dvss 10f $ 100 um of met2 to both switches
Cw_track_comparator track_a dvss 3f $ 30 um of met2 to the comparator
Cw_lsb_rstb_a lsb_rstb_a dvss 8f $ 80 um of met2 to both reset switches
Cw_comp_clk_a comp_clk_a dvss 6f $ 60 um of met2
Cw_comp_p comp_p avss 3f $ 30 um of met2
Cw_comp_n comp_n avss 1f $ 10 um of met1, unloaded side
Cw_clk_core clk_core dvss 2f $ 20 um of met1
Cw_rst_core rst_core dvss 2f $ 20 um of met1
Cw_comp_core comp_core dvss 2f $ 20 um of met1
Cw_track_q track_q dvss 2f $ 20 um of met1 from the logic
Cw_lsb_rst_q lsb_rst_q dvss 2f $ 20 um of met1 from the logic
Cw_comp_clk_q comp_clk_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_p9_q ctl_p9_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_p8_q ctl_p8_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_p7_q ctl_p7_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_p6_q ctl_p6_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_p5_q ctl_p5_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_p4_q ctl_p4_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_p3_q ctl_p3_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_p2_q ctl_p2_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_p1_q ctl_p1_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_p0_q ctl_p0_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_n9_q ctl_n9_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_n8_q ctl_n8_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_n7_q ctl_n7_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_n6_q ctl_n6_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_n5_q ctl_n5_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_n4_q ctl_n4_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_n3_q ctl_n3_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_n2_q ctl_n2_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_n1_q ctl_n1_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_n0_q ctl_n0_q dvss 2f $ 20 um of met1 from the logic
Cw_data9_q data9_q dvss 2f $ 20 um of met1 from the logic
Cw_data8_q data8_q dvss 2f $ 20 um of met1 from the logic
Cw_data7_q data7_q dvss 2f $ 20 um of met1 from the logic
Cw_data6_q data6_q dvss 2f $ 20 um of met1 from the logic
Cw_data5_q data5_q dvss 2f $ 20 um of met1 from the logic
Cw_data4_q data4_q dvss 2f $ 20 um of met1 from the logic
Cw_data3_q data3_q dvss 2f $ 20 um of met1 from the logic
Cw_data2_q data2_q dvss 2f $ 20 um of met1 from the logic
Cw_data1_q data1_q dvss 2f $ 20 um of met1 from the logic
Cw_data0_q data0_q dvss 2f $ 20 um of met1 from the logic
Cw_valid_q valid_q dvss 2f $ 20 um of met1 from the logic
Cw_ctl_p9_a ctl_p9_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_p8_a ctl_p8_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_p7_a ctl_p7_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_p6_a ctl_p6_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_p5_a ctl_p5_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_p4_a ctl_p4_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_p3_a ctl_p3_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_p2_a ctl_p2_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_p1_a ctl_p1_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_p0_a ctl_p0_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_n9_a ctl_n9_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_n8_a ctl_n8_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_n7_a ctl_n7_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_n6_a ctl_n6_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_n5_a ctl_n5_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_n4_a ctl_n4_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_n3_a ctl_n3_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_n2_a ctl_n2_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_n1_a ctl_n1_a dvss 3f $ 30 um of met2 to the driver
Cw_ctl_n0_a ctl_n0_a dvss 3f $ 30 um of met2 to the driver

.ends yelcap_sar
