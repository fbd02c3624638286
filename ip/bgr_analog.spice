* ------------------------------------------------------------------------------
* bgr_analog.spice   every analog block of the macro
* ------------------------------------------------------------------------------

.subckt bgr_analog VDD VSS EN SENSE VREF CORE_OK HOT17 HOT52
+ P4 P3 P2 P1 P0 L6 L5 L4 L3 L2 L1 L0 F4 F3 F2 F1 F0

* ------------------------------------------------------------------------------
* Core and strings
* ------------------------------------------------------------------------------
xcore   VDD VSS VO SA SB VA P4 P3 P2 P1 P0 bgr_core
xstr    VDD VSS VO SENSE BUFEN VTAP VFB VTH17 VTH52
+       L6 L5 L4 L3 L2 L1 L0 F4 F3 F2 F1 F0 bgr_strings

* ------------------------------------------------------------------------------
* Amplifiers
* ------------------------------------------------------------------------------
xacore  VDD VSS EN IBA1 SA   SB  VO   bgr_coreamp cc=3 rz=1
* The buffer holds VREF low until VDD and VO are up, so VREF cannot follow
* VDD while the buffer input stage lacks headroom.
xabuf   VDD VSS BUFEN IBA2 VTAP VFB VREF bgr_amp cc=4 rz=1 sink=6 cn=2

* ------------------------------------------------------------------------------
* Trigger comparators
* ------------------------------------------------------------------------------
xc17    VDD VSS EN IBC1 VTH17 VA HOT17 bgr_cmp
xc52    VDD VSS EN IBC2 VTH52 VA HOT52 bgr_cmp

* ------------------------------------------------------------------------------
* Bias and start-up
* ------------------------------------------------------------------------------
xsu     VDD VSS EN VO SA SB CORE_OK IBA1 IBA2 IBC1 IBC2 BUFEN bgr_startup

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vo    VO   VSS 150f
cw_sb    SB   VSS 30f
cw_sa    SA   VSS 30f
cw_va    VA   VSS 40f
cw_vref  VREF VSS 100f
cw_bias1 IBA1 VSS 20f
cw_bias2 IBA2 VSS 20f

.ends bgr_analog
