* toggle flip-flop
.include "logic_kit.spice"
.subckt badro_ctl VDD VSS clk rst clk_ok
X1 nrst rst VDD VSS sg13g2_inv_1
X2 clk_ok clk next nrst VDD VSS sg13g2_dfrbpq_1
X3 next clk_ok VDD VSS sg13g2_inv_1
.ends badro_ctl
