# Synthesis of rail_ctrl on the typical sg13g2 cells

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [expr {[info exists ::env(CTRL_GL)] ? $::env(CTRL_GL) : "build/ctrl/rail_ctrl_gl.v"}]

# Read the cells as black boxes, then the design
read_liberty -lib $liberty
read_slang --top rail_ctrl rtl/rail_ctrl.sv

# Map onto the cells
synth -top rail_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $liberty

file mkdir [file dirname $out]
write_verilog -noattr -noexpr $out
