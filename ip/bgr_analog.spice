* ------------------------------------------------------------------------------
* bgr_analog.spice   every analog block of the macro
* ------------------------------------------------------------------------------

.subckt bgr_analog VDD VSS EN SENSE VREF CORE_OK HOT17 HOT52
+ P4 P3 P2 P1 P0 L6 L5 L4 L3 L2 L1 L0 F4 F3 F2 F1 F0

* ------------------------------------------------------------------------------
* Core and strings
* ------------------------------------------------------------------------------
xcore   VDD VSS VO SENSE SA SB VA VTAP VFB VTH17 VTH52
+       P4 P3 P2 P1 P0 L6 L5 L4 L3 L2 L1 L0 F4 F3 F2 F1 F0 bgr_core

* ------------------------------------------------------------------------------
* Amplifiers
* ------------------------------------------------------------------------------
xacore  VDD VSS EN IBA1 SA   SB  VO   bgr_amp cc=0.45 rz=1
xabuf   VDD VSS EN IBA2 VTAP VFB VREF bgr_amp cc=2 rz=1 sink=6 cb=12

* ------------------------------------------------------------------------------
* Trigger comparators
* ------------------------------------------------------------------------------
xc17    VDD VSS EN IBC1 VTH17 VA HOT17 bgr_cmp
xc52    VDD VSS EN IBC2 VTH52 VA HOT52 bgr_cmp

* ------------------------------------------------------------------------------
* Bias and start-up
* ------------------------------------------------------------------------------
xsu     VDD VSS EN VO SA SB CORE_OK IBA1 IBA2 IBC1 IBC2 bgr_startup

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vref  VREF VSS 100f
cw_bias1 IBA1 VSS 20f
cw_bias2 IBA2 VSS 20f

.ends bgr_analog
