# Synthesis of badro_ctl to sg13g2 standard cells at the typical corner.
# yosys -c scripts/synth_ctl.tcl, from the project root; OUT names the netlist.
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/ctl/badro_ctl.v"}]

# READ
read_liberty -lib $lib
read_slang rtl/badro_ctl.sv
hierarchy -check -top badro_ctl

# GENERIC
synth -top badro_ctl -flatten

# MAP
dfflibmap -liberty $lib
# one reset inverter for all flip-flops
opt_merge
abc -liberty $lib
opt_merge -share_all
# constants, if any, come from tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# CHECK
check -assert -noinit -mapped
stat -liberty $lib

# WRITE
write_verilog -noattr -noexpr -nohex -nodec $out
