.subckt badro VDD VSS pd trim0 trim1 trim2 trim3 trim4 trim5 clk clk_ok

* BLOCKS
xbias  VDD VSS pd vbp bias_ok badro_bias
xmir   VDD VSS pd rst vbp iramp vth badro_mirror
xrampa VDD VSS iramp rampa dis_a trim0 trim1 trim2 trim3 trim4 trim5 badro_ramp
xrampb VDD VSS iramp rampb dis_b trim0 trim1 trim2 trim3 trim4 trim5 badro_ramp
xcompa VDD VSS pd dis_a vbp rampa vth sa badro_comp
xcompb VDD VSS pd dis_b vbp rampb vth sb badro_comp
xlatch VDD VSS vdd_sw pd bias_ok sa sb dis_a dis_b clk rst ctl_clk ok_raw clk_ok badro_latch
xctl   vdd_sw VSS ctl_clk rst ok_raw badro_ctl

* WIRE LOADS
* Estimates for the nets between blocks: about 0.1 fF/um of Metal2 to Metal3 plus the vias.
* Every analog block carries its own wiring when extracted, but the routing between blocks is
* not drawn yet, so these stay. vbp and vth run to both comparators and the mirror.
cw_vbp     vbp     VSS 30f
cw_bias_ok bias_ok VSS 5f
cw_iramp   iramp   VSS 15f
cw_vth     vth     VSS 20f
cw_rampa   rampa   VSS 10f
cw_rampb   rampb   VSS 10f
cw_sa      sa      VSS 5f
cw_sb      sb      VSS 5f
cw_dis_a   dis_a   VSS 10f
cw_dis_b   dis_b   VSS 10f
cw_rst     rst     VSS 10f
cw_ctl_clk ctl_clk VSS 10f
cw_ok_raw  ok_raw  VSS 5f
.ends badro
