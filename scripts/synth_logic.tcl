# ============================================================================
# synth_logic.tcl         logic synthesis onto sky130_fd_sc_hd
# ============================================================================
# Run as: yosys -c scripts/synth_logic.tcl   (from the project root)

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/logic
file mkdir $out

# read and elaborate
read_liberty -lib $liberty
read_slang rtl/calibration.sv rtl/receiver_logic.sv --top receiver_logic --best-effort-hierarchy
hierarchy -check -top receiver_logic

# generic synthesis
# The DAC code registers stay a module of their own until mapping, so that
# the offset register is not merged with the search flag it duplicates.
setattr -mod -set keep_hierarchy 1 dac_register*
synth -top receiver_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
setattr -mod -unset keep_hierarchy dac_register*
flatten
hierarchy -top receiver_logic
opt_clean -purge

# port-to-port wires and constants
# DCLK is CLK through a clock buffer, and outputs that are also read inside get
# a buffer, so no port is a bare wire of another.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__clkbuf_2 A X

# reports and netlists
tee -o $out/stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr $out/receiver_logic.v
write_json $out/receiver_logic.json
