* ------------------------------------------------------------------------------
* bgr_ctrl.spice   controller logic in Icarus behind kit buffers
* ------------------------------------------------------------------------------
* The model card bgr_ctrl_logic is written by make into
* build/rtl/bgr_ctrl_cosim.spice, which must be listed with this file.

.subckt bgr_ctrl VDD VSS CLK EN CORE_OK HOT17 HOT52 FORCE1 FORCE0 SLOPE3 SLOPE2 SLOPE1
+ SLOPE0 STEP0_2 STEP0_1 STEP0_0 STEP1_2 STEP1_1 STEP1_0 STEP2_2 STEP2_1 STEP2_0 PTAT4
+ PTAT3 PTAT2 PTAT1 PTAT0 FB4 FB3 FB2 FB1 FB0 MEMBER1 MEMBER0

* ------------------------------------------------------------------------------
* Input receivers
* ------------------------------------------------------------------------------
x_rx_clk     CLK     VSS VSS VDD VDD rx_clk     sky130_fd_sc_hd__buf_1
x_rx_en      EN      VSS VSS VDD VDD rx_en      sky130_fd_sc_hd__buf_1
x_rx_core_ok CORE_OK VSS VSS VDD VDD rx_core_ok sky130_fd_sc_hd__buf_1
x_rx_hot17   HOT17   VSS VSS VDD VDD rx_hot17   sky130_fd_sc_hd__buf_1
x_rx_hot52   HOT52   VSS VSS VDD VDD rx_hot52   sky130_fd_sc_hd__buf_1
x_rx_force1  FORCE1  VSS VSS VDD VDD rx_force1  sky130_fd_sc_hd__buf_1
x_rx_force0  FORCE0  VSS VSS VDD VDD rx_force0  sky130_fd_sc_hd__buf_1
x_rx_slope3  SLOPE3  VSS VSS VDD VDD rx_slope3  sky130_fd_sc_hd__buf_1
x_rx_slope2  SLOPE2  VSS VSS VDD VDD rx_slope2  sky130_fd_sc_hd__buf_1
x_rx_slope1  SLOPE1  VSS VSS VDD VDD rx_slope1  sky130_fd_sc_hd__buf_1
x_rx_slope0  SLOPE0  VSS VSS VDD VDD rx_slope0  sky130_fd_sc_hd__buf_1
x_rx_step0_2 STEP0_2 VSS VSS VDD VDD rx_step0_2 sky130_fd_sc_hd__buf_1
x_rx_step0_1 STEP0_1 VSS VSS VDD VDD rx_step0_1 sky130_fd_sc_hd__buf_1
x_rx_step0_0 STEP0_0 VSS VSS VDD VDD rx_step0_0 sky130_fd_sc_hd__buf_1
x_rx_step1_2 STEP1_2 VSS VSS VDD VDD rx_step1_2 sky130_fd_sc_hd__buf_1
x_rx_step1_1 STEP1_1 VSS VSS VDD VDD rx_step1_1 sky130_fd_sc_hd__buf_1
x_rx_step1_0 STEP1_0 VSS VSS VDD VDD rx_step1_0 sky130_fd_sc_hd__buf_1
x_rx_step2_2 STEP2_2 VSS VSS VDD VDD rx_step2_2 sky130_fd_sc_hd__buf_1
x_rx_step2_1 STEP2_1 VSS VSS VDD VDD rx_step2_1 sky130_fd_sc_hd__buf_1
x_rx_step2_0 STEP2_0 VSS VSS VDD VDD rx_step2_0 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Gate netlist in Icarus
* ------------------------------------------------------------------------------
* Both bridges switch at half of the corner supply, and the logic high of
* the output bridge is that supply, so each driver sees a full swing.
a_adc [ %vd(rx_clk VSS) %vd(rx_en VSS) %vd(rx_core_ok VSS) %vd(rx_hot17 VSS)
+ %vd(rx_hot52 VSS) %vd(rx_force1 VSS) %vd(rx_force0 VSS) %vd(rx_slope3 VSS)
+ %vd(rx_slope2 VSS) %vd(rx_slope1 VSS) %vd(rx_slope0 VSS) %vd(rx_step0_2 VSS)
+ %vd(rx_step0_1 VSS) %vd(rx_step0_0 VSS) %vd(rx_step1_2 VSS) %vd(rx_step1_1 VSS)
+ %vd(rx_step1_0 VSS) %vd(rx_step2_2 VSS) %vd(rx_step2_1 VSS) %vd(rx_step2_0 VSS) ]
+ [ in_clk in_en in_core_ok in_hot17 in_hot52 in_force1 in_force0 in_slope3 in_slope2
+ in_slope1 in_slope0 in_step0_2 in_step0_1 in_step0_0 in_step1_2 in_step1_1 in_step1_0
+ in_step2_2 in_step2_1 in_step2_0 ] bgr_ctrl_adc
a_logic [ in_clk in_en in_core_ok in_hot17 in_hot52 in_force1 in_force0 in_slope3
+ in_slope2 in_slope1 in_slope0 in_step0_2 in_step0_1 in_step0_0 in_step1_2 in_step1_1
+ in_step1_0 in_step2_2 in_step2_1 in_step2_0 ]
+ [ out_ptat4 out_ptat3 out_ptat2 out_ptat1 out_ptat0 out_fb4 out_fb3 out_fb2 out_fb1
+ out_fb0 out_member1 out_member0 ] bgr_ctrl_logic
a_dac [ out_ptat4 out_ptat3 out_ptat2 out_ptat1 out_ptat0 out_fb4 out_fb3 out_fb2
+ out_fb1 out_fb0 out_member1 out_member0 ]
+ [ %vd(tx_ptat4 VSS) %vd(tx_ptat3 VSS) %vd(tx_ptat2 VSS) %vd(tx_ptat1 VSS)
+ %vd(tx_ptat0 VSS) %vd(tx_fb4 VSS) %vd(tx_fb3 VSS) %vd(tx_fb2 VSS) %vd(tx_fb1 VSS)
+ %vd(tx_fb0 VSS) %vd(tx_member1 VSS) %vd(tx_member0 VSS) ] bgr_ctrl_dac

.model bgr_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model bgr_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
x_tx_ptat4   tx_ptat4   VSS VSS VDD VDD PTAT4   sky130_fd_sc_hd__buf_1
x_tx_ptat3   tx_ptat3   VSS VSS VDD VDD PTAT3   sky130_fd_sc_hd__buf_1
x_tx_ptat2   tx_ptat2   VSS VSS VDD VDD PTAT2   sky130_fd_sc_hd__buf_1
x_tx_ptat1   tx_ptat1   VSS VSS VDD VDD PTAT1   sky130_fd_sc_hd__buf_1
x_tx_ptat0   tx_ptat0   VSS VSS VDD VDD PTAT0   sky130_fd_sc_hd__buf_1
x_tx_fb4     tx_fb4     VSS VSS VDD VDD FB4     sky130_fd_sc_hd__buf_1
x_tx_fb3     tx_fb3     VSS VSS VDD VDD FB3     sky130_fd_sc_hd__buf_1
x_tx_fb2     tx_fb2     VSS VSS VDD VDD FB2     sky130_fd_sc_hd__buf_1
x_tx_fb1     tx_fb1     VSS VSS VDD VDD FB1     sky130_fd_sc_hd__buf_1
x_tx_fb0     tx_fb0     VSS VSS VDD VDD FB0     sky130_fd_sc_hd__buf_1
x_tx_member1 tx_member1 VSS VSS VDD VDD MEMBER1 sky130_fd_sc_hd__buf_1
x_tx_member0 tx_member0 VSS VSS VDD VDD MEMBER0 sky130_fd_sc_hd__buf_1

.ends bgr_ctrl
