yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build $::env(LOGIC_BUILD)

# synthesis, one netlist a block; the hold block's boundary cells are kit instances
read_verilog -lib $build/kit_cells.v
read_slang rtl/scout_bias_sequencer.sv rtl/scout_bias_hold.sv rtl/scout_bias_logic.sv --top scout_bias_logic --keep-hierarchy
hierarchy -top scout_bias_logic
synth -top scout_bias_logic

# kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
tee -o $build/scout_bias_logic_gates.stat stat -liberty $liberty

# spice with the kit's port order
check -assert
setattr -mod -unset top scout_bias_logic
write_spice -big_endian $build/scout_bias_logic_gates.yosys.sp

# verilog of the same netlist, for the logic's switching activity
write_verilog -noattr $build/scout_bias_logic_gates.v
