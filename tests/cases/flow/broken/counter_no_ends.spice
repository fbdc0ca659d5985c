.subckt badro_ctl VDD VSS clk rst
+ clk_ok
X_06_ _00_ rst VDD VSS sg13g2_inv_1
X_07_ _04_ cnt_0 cnt_2 cnt_1 VDD VSS sg13g2_nand3_1
X_13_ cnt_0 clk _02_ _00_ VDD VSS sg13g2_dfrbpq_1
X_14_ cnt_1 clk _03_ _00_ VDD VSS sg13g2_dfrbpq_1
X_15_ cnt_2 clk _01_ _00_ VDD VSS sg13g2_dfrbpq_1
X_16_ clk_ok clk full _00_ VDD VSS sg13g2_dfrbpq_1
