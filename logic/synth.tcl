# Synthesis of gain_ctrl to the kit's cells
#
# Run from the project's root with `yosys -c logic/synth.tcl` (make logic-netlist). Maps to
# sky130_fd_sc_hd with the typical Liberty, keeps the instantiated clock gate and en
# inverters, and writes build/logic/gain_ctrl.v.

yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/logic/gain_ctrl.v

plugin -i slang
read_liberty -lib $lib
read_slang logic/gain_ctrl.sv
hierarchy -check -top gain_ctrl
synth -top gain_ctrl -flatten
# the flow's own exclusions: probe cells and the low-power cells of other supplies
dfflibmap -liberty $lib -dont_use *lpflow* -dont_use *probe*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert

# each en line straight from a register through one kit inverter
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
select -assert-count 16 w:en_out_n w:en_tap_n %u %ci1:+\[Y\] t:sky130_fd_sc_hd__inv_2 %i
select -assert-count 16 w:en_out_n w:en_tap_n %u %ci1:+\[Y\] t:sky130_fd_sc_hd__inv_2 %i %ci2:+\[A,Q\] t:sky130_fd_sc_hd__dfrtp_1 t:sky130_fd_sc_hd__dfstp_1 %u %i

tee -o build/logic/gain_ctrl.stat stat -liberty $lib
write_verilog -noattr -noexpr $netlist
