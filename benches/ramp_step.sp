badro_ramp on the mirror's current: capacitance step at each binary carry
.param t0=80u tw=30u tm={t0 + tw} v1=0.05 v2=0.15

* SUPPLIES
* The drivers have a supply of their own. Both rise over 1 us from 0 V with pd high.
vdd  VDD 0 pwl(0 0 1u {vdd})
vdrv DRV 0 pwl(0 0 1u {vdd})

* CONTROLS
* pd falls at 2 us and the cap is held discharged until t0. At slow the bias current creeps by
* a few parts in 10^4 until about 60 us, a few percent of a step, hence the late start. Then a
* window of tw opens for each code: the flop's reset starts the charge, and the comparator sets
* the flop once the ramp crosses vth, so the cap is discharged from the threshold, as in the
* oscillator. The comparator sleeps with the cap, as in the macro; the window from v1 to v2 lies
* above its wake kick and below vth at every corner. The mirror's hold follows dis, so the current is sunk while the cap is discharged
* instead of floating iramp up. The first window, at code 0, is not measured: it leaves the off
* plates where every later discharge leaves them.
vpdin pdin 0 pwl(0 {vdd} 2u {vdd} {2u + 1n} 0)
vpre  pre  0 pwl(0 {vdd} {t0} {vdd} {t0 + 1n} 0)
* The reset's edges take 30 ns: at 1 ns and at 10 ns the first step after a window's start
* collapsed at one corner or another (timestep too small).
vrst  rstb 0 pulse({vdd} 0 {t0} 30n 30n 100n {tw})
xbpd pd   pdin DRV 0 sg13g2_buf_1
xbtr clk  trip DRV 0 sg13g2_buf_1
xset done done_b clk DRV rstb DRV 0 sg13g2_dfrbp_1
xor  din  done pre DRV 0 sg13g2_or2_1
xbhd hold din  DRV 0 sg13g2_buf_1
xbds dis  din  DRV 0 sg13g2_buf_1

* TRIM CODE
* Codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31 and 32, one a window. Each is set 1 us before its
* window, while the cap is held at 0 V.
.param tk1={tm + 1 * tw - 1u} tk2={tm + 2 * tw - 1u} tk3={tm + 3 * tw - 1u} tk4={tm + 4 * tw - 1u}
.param tk5={tm + 5 * tw - 1u} tk6={tm + 6 * tw - 1u} tk7={tm + 7 * tw - 1u} tk8={tm + 8 * tw - 1u}
.param tk9={tm + 9 * tw - 1u} tk10={tm + 10 * tw - 1u}
vt0 tin0 0 pwl(0 0 {tk1} 0 {tk1 + 1n} {vdd} {tk2} {vdd} {tk2 + 1n} 0 {tk3} 0 {tk3 + 1n} {vdd}
+ {tk4} {vdd} {tk4 + 1n} 0 {tk5} 0 {tk5 + 1n} {vdd} {tk6} {vdd} {tk6 + 1n} 0 {tk7} 0 {tk7 + 1n} {vdd}
+ {tk8} {vdd} {tk8 + 1n} 0 {tk9} 0 {tk9 + 1n} {vdd} {tk10} {vdd} {tk10 + 1n} 0)
vt1 tin1 0 pwl(0 0 {tk2} 0 {tk2 + 1n} {vdd} {tk4} {vdd} {tk4 + 1n} 0 {tk5} 0 {tk5 + 1n} {vdd}
+ {tk6} {vdd} {tk6 + 1n} 0 {tk7} 0 {tk7 + 1n} {vdd} {tk8} {vdd} {tk8 + 1n} 0 {tk9} 0 {tk9 + 1n} {vdd}
+ {tk10} {vdd} {tk10 + 1n} 0)
vt2 tin2 0 pwl(0 0 {tk4} 0 {tk4 + 1n} {vdd} {tk6} {vdd} {tk6 + 1n} 0 {tk7} 0 {tk7 + 1n} {vdd}
+ {tk8} {vdd} {tk8 + 1n} 0 {tk9} 0 {tk9 + 1n} {vdd} {tk10} {vdd} {tk10 + 1n} 0)
vt3 tin3 0 pwl(0 0 {tk6} 0 {tk6 + 1n} {vdd} {tk8} {vdd} {tk8 + 1n} 0 {tk9} 0 {tk9 + 1n} {vdd}
+ {tk10} {vdd} {tk10 + 1n} 0)
vt4 tin4 0 pwl(0 0 {tk8} 0 {tk8 + 1n} {vdd} {tk10} {vdd} {tk10 + 1n} 0)
vt5 tin5 0 pwl(0 0 {tk10} 0 {tk10 + 1n} {vdd})
xbt0 trim0 tin0 DRV 0 sg13g2_buf_1
xbt1 trim1 tin1 DRV 0 sg13g2_buf_1
xbt2 trim2 tin2 DRV 0 sg13g2_buf_1
xbt3 trim3 tin3 DRV 0 sg13g2_buf_1
xbt4 trim4 tin4 DRV 0 sg13g2_buf_1
xbt5 trim5 tin5 DRV 0 sg13g2_buf_1

* BLOCKS
xbias VDD 0 pd vbp bias_ok badro_bias
xmir  VDD 0 pd hold vbp iramp vth badro_mirror
xramp VDD 0 iramp ramp dis trim0 trim1 trim2 trim3 trim4 trim5 badro_ramp
xcmp  VDD 0 pd dis vbp ramp vth trip badro_comp

* LOADS
* The macro's wire estimates
cw_vbp   vbp   0 30f
cw_ramp  ramp  0 10f
cw_trip  trip  0 5f
cw_iramp iramp 0 15f
cw_vth   vth   0 20f
cok      bias_ok 0 5f
cdone    done  0 5f

.save v(ramp)
.tran 10n {tm + 11 * tw - 1u} 0 100n

* CHARGE TIME OF EACH CODE
* From v1 to v2 on the ramp, in each window; the same current profile makes it proportional to C.
.meas tran a0 when v(ramp)={v1} rise=1 td={tm}
.meas tran b0 when v(ramp)={v2} rise=1 td={tm}
.meas tran a1 when v(ramp)={v1} rise=1 td={tm + 1 * tw}
.meas tran b1 when v(ramp)={v2} rise=1 td={tm + 1 * tw}
.meas tran a2 when v(ramp)={v1} rise=1 td={tm + 2 * tw}
.meas tran b2 when v(ramp)={v2} rise=1 td={tm + 2 * tw}
.meas tran a3 when v(ramp)={v1} rise=1 td={tm + 3 * tw}
.meas tran b3 when v(ramp)={v2} rise=1 td={tm + 3 * tw}
.meas tran a4 when v(ramp)={v1} rise=1 td={tm + 4 * tw}
.meas tran b4 when v(ramp)={v2} rise=1 td={tm + 4 * tw}
.meas tran a7 when v(ramp)={v1} rise=1 td={tm + 5 * tw}
.meas tran b7 when v(ramp)={v2} rise=1 td={tm + 5 * tw}
.meas tran a8 when v(ramp)={v1} rise=1 td={tm + 6 * tw}
.meas tran b8 when v(ramp)={v2} rise=1 td={tm + 6 * tw}
.meas tran a15 when v(ramp)={v1} rise=1 td={tm + 7 * tw}
.meas tran b15 when v(ramp)={v2} rise=1 td={tm + 7 * tw}
.meas tran a16 when v(ramp)={v1} rise=1 td={tm + 8 * tw}
.meas tran b16 when v(ramp)={v2} rise=1 td={tm + 8 * tw}
.meas tran a31 when v(ramp)={v1} rise=1 td={tm + 9 * tw}
.meas tran b31 when v(ramp)={v2} rise=1 td={tm + 9 * tw}
.meas tran a32 when v(ramp)={v1} rise=1 td={tm + 10 * tw}
.meas tran b32 when v(ramp)={v2} rise=1 td={tm + 10 * tw}

* STEPS
.meas tran step_0_1_pct param='((b1 - a1) / (b0 - a0) - 1) * 100'
.meas tran step_1_2_pct param='((b2 - a2) / (b1 - a1) - 1) * 100'
.meas tran step_3_4_pct param='((b4 - a4) / (b3 - a3) - 1) * 100'
.meas tran step_7_8_pct param='((b8 - a8) / (b7 - a7) - 1) * 100'
.meas tran step_15_16_pct param='((b16 - a16) / (b15 - a15) - 1) * 100'
.meas tran step_31_32_pct param='((b32 - a32) / (b31 - a31) - 1) * 100'
.meas tran step_max_pct param='max(max(max(step_0_1_pct, step_1_2_pct), max(step_3_4_pct, step_7_8_pct)), max(step_15_16_pct, step_31_32_pct))'
.meas tran t_code0_us param='(b0 - a0) * 1e6'
.meas tran span_32_ratio param='(b32 - a32) / (b0 - a0)'
.end
