# ------------------------------------------------------------------------------
# synth_ctrl.tcl   map the controller to sky130_fd_sc_hd cells
# ------------------------------------------------------------------------------
# Run from the checkout root: TMPDIR=/tmp yosys -c scripts/synth_ctrl.tcl

yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set cells   $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file readable $liberty]} {
    error "cannot read liberty file $liberty"
}
file mkdir build/rtl

# read and elaborate, with the cells as black boxes for their pin directions
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/bgr_ctrl.sv --top bgr_ctrl
hierarchy -check -top bgr_ctrl
synth -top bgr_ctrl -flatten

# latches are not allowed anywhere in the controller
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

# Map to kit cells. The low-power isolation and probe cells are kept out,
# because the stock flow does not place them in a plain digital block.
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean

# Tie constants to conb cells and buffer every port-to-port connection, so
# the netlist holds cell instances only and no assign statements.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# no generic cells may be left
select -assert-none t:\$*
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec build/rtl/bgr_ctrl.v
write_json -selected build/rtl/bgr_ctrl.json
