* DEFAULTS
* A deck sets its own values after including this file; the last .param wins. The supplies
* rise over 1 us from 0 V with pd high, so the operating point is the trivial one at 0 V.
.param code=26 t_pd=3u t_off=1 t_back=2 v_start=0 t_ramp=1u

* SUPPLIES
* The drivers have a supply of their own, so i(vdd) is the macro's current alone.
vdd  VDD 0 pwl(0 {vdd * v_start} {t_ramp} {vdd})
vdrv DRV 0 pwl(0 {vdd * v_start} {t_ramp} {vdd})

* DRIVERS
* pd and the trim pins come through kit buffers: a real output impedance and real edges.
* The trim buffers take tin0 to tin5, from code.inc or a bench's own schedule.
vpdin pdin 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 1n} 0 {t_off} 0 {t_off + 1n} {vdd} {t_back} {vdd} {t_back + 1n} 0)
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
