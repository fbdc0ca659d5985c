badro_ramp pair on the mirror's current: off-plate tracking and bottom-plate dip at discharge
.param t_hold=30u half=12u t_swap={t_hold + 5 * 2 * half}
.param ta={t_hold + 4 * 2 * half + half} tb={t_hold + 9 * 2 * half + half}

* SUPPLIES
* The drivers have a supply of their own. Both rise over 1 us from 0 V with pd high.
vdd  VDD 0 pwl(0 0 1u {vdd})
vdrv DRV 0 pwl(0 0 1u {vdd})

* CONTROLS
* pd falls at 2 us and the mirror's hold at t_hold, once the bias has settled. From then on
* the caps charge in turn for half each, A first, as the latch would swap them.
vpdin pdin 0 pwl(0 {vdd} 2u {vdd} {2u + 1n} 0)
vhdin hdin 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold + 1n} 0)
vdain dain 0 pulse({vdd} 0 {t_hold} 1n 1n {half - 1n} {2 * half})
vdbin dbin 0 pulse({vdd} 0 {t_hold + half} 1n 1n {half - 1n} {2 * half})
xbpd pd   pdin DRV 0 sg13g2_buf_1
xbhd hold hdin DRV 0 sg13g2_buf_1
xbda dis_a dain DRV 0 sg13g2_buf_1
xbdb dis_b dbin DRV 0 sg13g2_buf_1

* TRIM CODE
* Code 21 (bits 0, 2 and 4 on) for five periods, then code 42, so every bit is seen on and off.
vt0 tin0 0 pwl(0 {vdd} {t_swap} {vdd} {t_swap + 1n} 0)
vt1 tin1 0 pwl(0 0 {t_swap} 0 {t_swap + 1n} {vdd})
vt2 tin2 0 pwl(0 {vdd} {t_swap} {vdd} {t_swap + 1n} 0)
vt3 tin3 0 pwl(0 0 {t_swap} 0 {t_swap + 1n} {vdd})
vt4 tin4 0 pwl(0 {vdd} {t_swap} {vdd} {t_swap + 1n} 0)
vt5 tin5 0 pwl(0 0 {t_swap} 0 {t_swap + 1n} {vdd})
xbt0 trim0 tin0 DRV 0 sg13g2_buf_1
xbt1 trim1 tin1 DRV 0 sg13g2_buf_1
xbt2 trim2 tin2 DRV 0 sg13g2_buf_1
xbt3 trim3 tin3 DRV 0 sg13g2_buf_1
xbt4 trim4 tin4 DRV 0 sg13g2_buf_1
xbt5 trim5 tin5 DRV 0 sg13g2_buf_1

* BLOCKS
xbias  VDD 0 pd vbp bias_ok badro_bias
xmir   VDD 0 pd hold vbp iramp vth badro_mirror
xrampa VDD 0 iramp rampa dis_a trim0 trim1 trim2 trim3 trim4 trim5 badro_ramp
xrampb VDD 0 iramp rampb dis_b trim0 trim1 trim2 trim3 trim4 trim5 badro_ramp
xcompa VDD 0 pd dis_a vbp rampa vth sa badro_comp
xcompb VDD 0 pd dis_b vbp rampb vth sb badro_comp

* LOADS
* The macro's wire estimates, and the latch inputs on the comparator outputs
cw_vbp   vbp   0 30f
cw_iramp iramp 0 15f
cw_vth   vth   0 20f
cw_rampa rampa 0 10f
cw_rampb rampb 0 10f
cw_dis_a dis_a 0 10f
cw_dis_b dis_b 0 10f
csa      sa    0 5f
csb      sb    0 5f

.save v(dis_a) v(rampa) v(xrampa.b0) v(xrampa.b1) v(xrampa.b2) v(xrampa.b3) v(xrampa.b4) v(xrampa.b5)
.tran 10n {tb + 2u} 0 100n

* OFF PLATES
* The share of the ramp's rise that each floating plate misses over the last 10 us of a charge.
* A rise is used, not a level, because a bit that turns off is kicked negative through its gate.
.param span=10u
.meas tran start_a find v(rampa) at={ta - span}
.meas tran start_b find v(rampa) at={tb - span}
.meas tran top_a find v(rampa) at={ta - 20n}
.meas tran top_b find v(rampa) at={tb - 20n}
.meas tran ramp_top_v param='top_a'
.meas tran start_b0 find v(xrampa.b0) at={tb - span}
.meas tran top_b0 find v(xrampa.b0) at={tb - 20n}
.meas tran trail_b0_pct param='(1 - (top_b0 - start_b0) / (top_b - start_b)) * 100'
.meas tran start_b1 find v(xrampa.b1) at={ta - span}
.meas tran top_b1 find v(xrampa.b1) at={ta - 20n}
.meas tran trail_b1_pct param='(1 - (top_b1 - start_b1) / (top_a - start_a)) * 100'
.meas tran start_b2 find v(xrampa.b2) at={tb - span}
.meas tran top_b2 find v(xrampa.b2) at={tb - 20n}
.meas tran trail_b2_pct param='(1 - (top_b2 - start_b2) / (top_b - start_b)) * 100'
.meas tran start_b3 find v(xrampa.b3) at={ta - span}
.meas tran top_b3 find v(xrampa.b3) at={ta - 20n}
.meas tran trail_b3_pct param='(1 - (top_b3 - start_b3) / (top_a - start_a)) * 100'
.meas tran start_b4 find v(xrampa.b4) at={tb - span}
.meas tran top_b4 find v(xrampa.b4) at={tb - 20n}
.meas tran trail_b4_pct param='(1 - (top_b4 - start_b4) / (top_b - start_b)) * 100'
.meas tran start_b5 find v(xrampa.b5) at={ta - span}
.meas tran top_b5 find v(xrampa.b5) at={ta - 20n}
.meas tran trail_b5_pct param='(1 - (top_b5 - start_b5) / (top_a - start_a)) * 100'

* ON PLATES AT DISCHARGE
* The lowest voltage of each switched-in plate within 1 us of dis rising
.meas tran low_b0 min v(xrampa.b0) from={ta} to={ta + 1u}
.meas tran low_b2 min v(xrampa.b2) from={ta} to={ta + 1u}
.meas tran low_b4 min v(xrampa.b4) from={ta} to={ta + 1u}
.meas tran low_b1 min v(xrampa.b1) from={tb} to={tb + 1u}
.meas tran low_b3 min v(xrampa.b3) from={tb} to={tb + 1u}
.meas tran low_b5 min v(xrampa.b5) from={tb} to={tb + 1u}
.meas tran dip_b0_mv param='-low_b0 * 1e3'
.meas tran dip_b1_mv param='-low_b1 * 1e3'
.meas tran dip_b2_mv param='-low_b2 * 1e3'
.meas tran dip_b3_mv param='-low_b3 * 1e3'
.meas tran dip_b4_mv param='-low_b4 * 1e3'
.meas tran dip_b5_mv param='-low_b5 * 1e3'

* DISCHARGE TIME
* From dis crossing VDD/2 to the ramp below 10 mV
.meas tran tdis when v(dis_a)={vdd / 2} rise=1 td={ta - 100n}
.meas tran tlow when v(rampa)=0.01 fall=1 td={ta - 100n}
.meas tran discharge_ns param='(tlow - tdis) * 1e9'
.end
