set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/seq/distamp_seq.v

# power-gating and probe cells carry pins that the plain netlist has no net for
set avoid {-dont_use *lpflow* -dont_use *probe*}

yosys read_liberty -lib $liberty
yosys read_slang rtl/distamp_seq.sv
yosys hierarchy -check -top distamp_seq
yosys synth -top distamp_seq -flatten

yosys dfflibmap -liberty $liberty {*}$avoid
yosys opt_merge
yosys abc -liberty $liberty {*}$avoid
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets
# internal buses get plain names, because the netlist writer takes no buses
yosys rename -hide w:state*
yosys opt_clean -purge

yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
