# ------------------------------------------------------------------------------
# sdf_ctrl.tcl   routed controller delays at the flow corners
# ------------------------------------------------------------------------------
# Run with OpenSTA: sta -no_splash -exit scripts/sdf_ctrl.tcl, with RESULTS set
# to the flow's results folder and SDF_DIR to the output folder.

set lib     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $::env(RESULTS)
set out     $::env(SDF_DIR)

# same Liberty corners as flow/bgr_ctrl/config.mk
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

read_verilog $results/6_final.v
link_design bgr_ctrl
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

write_sdf -corner slow -divider . $out/slow.sdf
write_sdf -corner fast -divider . $out/fast.sdf
