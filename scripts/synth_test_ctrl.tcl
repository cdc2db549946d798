yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/test_ctrl

read_slang rtl/test_ctrl.sv --top test_ctrl
synth -top test_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
tee -o build/test_ctrl/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr build/test_ctrl/test_ctrl.v

exec python3 scripts/verilog_to_spice.py build/test_ctrl/test_ctrl.v cells/test_ctrl.spice
