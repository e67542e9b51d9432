# ============================================================================
# synth_ctrl.tcl   Map csa_ctrl onto sky130_fd_sc_hd cells
# ============================================================================

yosys -import

if {$argc != 3} {
    error "usage: tcl synth_ctrl.tcl RTL LIBERTY NETLIST"
}
lassign $argv rtl liberty netlist

# Read and elaborate
read_liberty -lib $liberty
read_slang $rtl
hierarchy -check -top csa_ctrl
synth -top csa_ctrl -flatten

# Map flops and logic
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Tie cells and buffers
# Output ports that alias another net (range_act is rng5) get a buffer,
# because the SPICE converter takes no assign statements.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# Check and write
check -assert -noinit
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
