BADRO supply step while running: VDD through a source resistance, 1.2 V to 1.08 V and on to 1.32 V
.include ../spice/badro.spice
.include code.inc
.param code=26 t_pd=3u t_edge=1u v_low=1.08 v_high=1.32 r_source=100
* The first step comes 80 us after clk_ok at slow (320 us), and each level holds five slow
* periods, so the run ends at 780 us. phase moves both steps by that share of a period.
.param phase=0 t_down={400u+phase/32768} t_up={590u+phase/32768}

* SUPPLY
* r_source stands for a weak always-on regulator seen through the rail's grid, with its
* decoupling away from the macro. 100 Ohm costs 40 uV of DC drop, so what shows at the pin is the
* current of the macro's own edges. The drivers sit on the same rail, ahead of the resistor.
vsrc src 0 pwl(0 0 1u {vdd} {t_down} {vdd} {t_down + t_edge} {v_low} {t_up} {v_low} {t_up + t_edge} {v_high})
rsrc src VDD {r_source}
vdrv DRV 0 pwl(0 0 1u {vdd} {t_down} {vdd} {t_down + t_edge} {v_low} {t_up} {v_low} {t_up + t_edge} {v_high})

* DRIVERS
vpdin pdin 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 1n} 0)
xbpd pd pdin DRV 0 sg13g2_buf_1
xbt0 trim0 tin0 DRV 0 sg13g2_buf_1
xbt1 trim1 tin1 DRV 0 sg13g2_buf_1
xbt2 trim2 tin2 DRV 0 sg13g2_buf_1
xbt3 trim3 tin3 DRV 0 sg13g2_buf_1
xbt4 trim4 tin4 DRV 0 sg13g2_buf_1
xbt5 trim5 tin5 DRV 0 sg13g2_buf_1

* MACRO AND LOADS
xdut VDD 0 pd trim0 trim1 trim2 trim3 trim4 trim5 clk clk_ok badro
cclk clk    0 50f
cok  clk_ok 0 50f

.save v(src) v(vdd) v(clk) v(clk_ok)
.control
set wr_singlescale
set wr_vecnames
tran 10n 780u 0 100n
wrdata step.dat v(src) v(vdd) v(clk) v(clk_ok)
.endc
.end
