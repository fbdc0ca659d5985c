badro_comp at the corner's own bias, threshold and ramp: delay, current, vbp dip, power-down leakage

* TIMING
* The supplies rise with pd high and pd falls at t_pd. The bias block's own bias_ok releases
* the latch, comparator A trips first, and B's first trip after the release raises pd again.
* The power-down leakage is taken 15 to 20 us later, once vth has decayed. The input offset has
* a bench of its own (benches/comp_offset.sp).
.param t_pd=3u

* SUPPLIES
* Each comparator has a supply of its own, so i(vdd) is the current of comparator A alone.
vdd  VDD 0 pwl(0 0 1u {vdd})
vddb VDB 0 pwl(0 0 1u {vdd})
vfx  VFX 0 pwl(0 0 1u {vdd})

* DRIVERS
* pd, the counter's flag and the trim pins come through kit buffers.
vpdin pdin 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 1n} 0)
xpdor pdor pdin done VFX 0 sg13g2_or2_1
xbpd pd pdor VFX 0 sg13g2_buf_1
xbraw ok_raw 0 VFX 0 sg13g2_buf_1
xbt0 trim0 0 VFX 0 sg13g2_buf_1
xbt1 trim1 0 VFX 0 sg13g2_buf_1
xbt2 trim2 0 VFX 0 sg13g2_buf_1
xbt3 trim3 VFX VFX 0 sg13g2_buf_1
xbt4 trim4 VFX VFX 0 sg13g2_buf_1
xbt5 trim5 0 VFX 0 sg13g2_buf_1

* BIAS, THRESHOLD AND RAMPS
* As in the macro: the latch holds the ramp current in reset and steers it to one cap at a time,
* so the mirror output never floats at a trip.
xbias VFX 0 pd vbp bias_ok badro_bias
xmir  VFX 0 pd rst vbp iramp vth badro_mirror
xra   VFX 0 iramp rampa dis_a trim0 trim1 trim2 trim3 trim4 trim5 badro_ramp
xrb   VFX 0 iramp rampb dis_b trim0 trim1 trim2 trim3 trim4 trim5 badro_ramp
xlat  VFX 0 vdd_sw pd bias_ok sa sb dis_a dis_b clk rst ctl_clk ok_raw clk_ok badro_latch
cclk  clk 0 50f

* END OF THE PERIOD
* Kit flip-flops: the first is set by bias_ok's first rise, and the second then marks B's first
* trip. Both hold once pd rises and bias_ok falls, so pd stays high.
vclr clrin 0 pwl(0 0 2u 0 {2u + 1n} {vdd})
xbclr clr clrin VFX 0 sg13g2_buf_1
xarm armed armed_b bias_ok VFX clr VFX 0 sg13g2_dfrbp_1
xend done done_b sb VFX armed VFX 0 sg13g2_dfrbp_1
carm armed 0 5f
cdone done 0 5f
cctl  ctl_clk 0 10f
cokf  clk_ok 0 50f

* WIRE LOADS
cw_vbp   vbp   0 30f
cw_vth   vth   0 20f
cw_iramp iramp 0 15f
cw_rampa rampa 0 10f
cw_rampb rampb 0 10f
cw_sa    sa    0 5f
cw_sb    sb    0 5f
cw_dis_a dis_a 0 10f
cw_dis_b dis_b 0 10f
cw_rst   rst   0 10f
cw_ok    bias_ok 0 5f

* COMPARATORS UNDER TEST
* A is measured; its vbp and pd pins pass through meters for the power-down leakage.
vmb vbp vbpa 0
vmp pd pda 0
xdut VDD 0 pda dis_a vbpa rampa vth sa badro_comp
xcb  VDB 0 pd dis_b vbp rampb vth sb badro_comp

.save v(rampa) v(rampb) v(vth) v(vbp) v(sa) v(sb) v(pd) v(bias_ok) v(done) v(VDD) i(vdd) i(vmb) i(vmp)
.tran 2n 200u 0 100n

.control
* The run pauses at B's trip and goes on for 20.5 us of power-down. The stop time above only
* bounds a run that never gets there.
stop when v(done) > 1.0
run
let tdone = time[length(time) - 1]
let tend = tdone + 20.5u
delete all
stop when time > $&tend
resume

* EVENTS
meas tran vsup find v(VDD) at=5u
let half = vsup / 2
let low = vsup / 10
let high = vsup * 9 / 10
meas tran trel when v(bias_ok)=$&half rise=1

* DELAY
* From the ramp crossing the actual vth to out crossing VDD/2, for A and then for B
meas tran txa when v(rampa)=v(vth) rise=1 from=$&trel
meas tran tra when v(sa)=$&half rise=1 from=$&trel
meas tran txb when v(rampb)=v(vth) rise=1 from=$&trel
meas tran trb when v(sb)=$&half rise=1 from=$&trel
meas tran tfa when v(sa)=$&half fall=1 from=$&trel
let td_a_us = (tra - txa) * 1e6
let td_b_us = (trb - txb) * 1e6
let td_us = td_a_us
if td_b_us > td_a_us
  let td_us = td_b_us
end
let period_us = (trb - trel) * 1e6
echo "td_a_us = $&td_a_us"
echo "td_b_us = $&td_b_us"
echo "td_us = $&td_us"
echo "period_us = $&period_us"

* EDGE
meas tran t10 when v(sa)=$&low rise=1 from=$&trel
meas tran t90 when v(sa)=$&high rise=1 from=$&trel
let edge_ns = (t90 - t10) * 1e9
echo "edge_ns = $&edge_ns"

* SUPPLY CURRENT
* One period of A runs from its release to the trip of B, which restarts its ramp. The quiet
* current is taken after A's output has fallen, and the rest of the period's charge is that
* of the edges.
let q0 = tfa + 1u
let q1 = trb - 0.5u
meas tran iper avg i(vdd) from=$&trel to=$&trb
meas tran iq avg i(vdd) from=$&q0 to=$&q1
let idd_na = -iper * 1e9
let idd_static_na = -iq * 1e9
let edges_na = (iq - iper) * 1e9
echo "idd_na = $&idd_na"
echo "idd_static_na = $&idd_static_na"
echo "edges_na = $&edges_na"

* VBP DIP
* The largest move of vbp from its level just before A trips until 3 us after
let w0 = txa - 1u
let w1 = txa - 0.1u
let w2 = tra + 3u
meas tran vbp_pre avg v(vbp) from=$&w0 to=$&w1
meas tran vbp_min min v(vbp) from=$&w1 to=$&w2
meas tran vbp_max max v(vbp) from=$&w1 to=$&w2
let vbp_dip_mv = (vbp_pre - vbp_min) * 1e3
if (vbp_max - vbp_pre) * 1e3 > vbp_dip_mv
  let vbp_dip_mv = (vbp_max - vbp_pre) * 1e3
end
echo "vbp_dip_mv = $&vbp_dip_mv"

* POWER-DOWN
* Everything comparator A draws from VDD, vbp and pd, 15 to 20 us after pd rises again
meas tran tpdr when v(pd)=$&half rise=1 from=$&trel
let p0 = tpdr + 15u
let p1 = tpdr + 20u
meas tran il avg i(vdd) from=$&p0 to=$&p1
meas tran ilb avg i(vmb) from=$&p0 to=$&p1
meas tran ilp avg i(vmp) from=$&p0 to=$&p1
let pd_leak_na = (ilb + ilp - il) * 1e9
echo "pd_leak_na = $&pd_leak_na"
.endc
.end
