* ------------------------------------------------------------------------------
* bgr_top.spice   analog blocks and controller of the macro
* ------------------------------------------------------------------------------

.subckt bgr_top VDD VSS EN CLK SENSE VREF FORCE1 FORCE0
+ SLOPE3 SLOPE2 SLOPE1 SLOPE0 LEVEL6 LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0
+ STEP0_2 STEP0_1 STEP0_0 STEP1_2 STEP1_1 STEP1_0 STEP2_2 STEP2_1 STEP2_0
+ MEMBER1 MEMBER0

xana  VDD VSS EN SENSE VREF core_ok hot17 hot52
+     ptat4 ptat3 ptat2 ptat1 ptat0
+     LEVEL6 LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0
+     fb4 fb3 fb2 fb1 fb0 bgr_analog

xctrl VDD VSS CLK EN core_ok hot17 hot52 FORCE1 FORCE0
+     SLOPE3 SLOPE2 SLOPE1 SLOPE0
+     STEP0_2 STEP0_1 STEP0_0 STEP1_2 STEP1_1 STEP1_0 STEP2_2 STEP2_1 STEP2_0
+     ptat4 ptat3 ptat2 ptat1 ptat0 fb4 fb3 fb2 fb1 fb0 MEMBER1 MEMBER0 bgr_ctrl

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_cok  core_ok VSS 10f
cw_h17  hot17   VSS 10f
cw_h52  hot52   VSS 10f

.ends bgr_top
