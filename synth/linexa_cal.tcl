# ==============================================================================
# linexa_cal.tcl -- calibration logic to sky130_fd_sc_hd
# ==============================================================================
# Run from the project root by make synth, which sets LIBERTY and NETLIST.

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# ------------------------------------------------------------------------------
# Read and elaborate
# ------------------------------------------------------------------------------
yosys read_liberty -lib $liberty
yosys read_slang rtl/linexa_cal.sv --top linexa_cal
yosys hierarchy -check -top linexa_cal

# ------------------------------------------------------------------------------
# Generic synthesis
# ------------------------------------------------------------------------------
yosys synth -top linexa_cal -flatten
yosys select -assert-none t:\$*dlatch* t:\$_DLATCH* t:\$sr t:\$_SR_*

# Flops keep the names of their registers
yosys splitnets
yosys rename -wire t:*DFF*

# ------------------------------------------------------------------------------
# Cell mapping
# ------------------------------------------------------------------------------
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Only kit cells, no latch, and no undriven or multiply driven net
yosys select -assert-none t:\$*
yosys select -assert-none t:sky130_fd_sc_hd__dl*
yosys check -assert

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
yosys tee -o [file rootname $netlist].stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
