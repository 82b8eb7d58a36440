# Sequencer synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer

# Read and elaborate
read_slang rtl/sequencer.sv --top sequencer
synth -top sequencer -flatten

# Map to the kit
# The low-power cells need their own supply rails, so they are kept out.
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Report and write
tee -o $out/cells.txt stat -liberty $liberty
write_verilog -noattr $out/sequencer.v
write_json $out/sequencer.json
