badro_comp input offset at the corner's own bias and threshold

* TIMING
* The supplies rise with pd high; pd falls at t_pd and the bias settles. The plus input starts
* 100 mV low, which clears the comparator's hold, and sweeps from 10 mV below to 10 mV above the
* minus input at 1 mV/us from tsw. The run stops at the comparator's trip.
.param t_pd=3u tsw=20u

* SUPPLIES
* The comparator has a supply of its own; pd, hold and idle come through kit buffers.
vdd  VDD 0 pwl(0 0 1u {vdd})
vdc  VDC 0 pwl(0 0 1u {vdd})
vdrv DRV 0 pwl(0 0 1u {vdd})
vpdin pdin 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 1n} 0)
xbpd pd pdin DRV 0 sg13g2_buf_1
vhin hin 0 0
xbh hold hin DRV 0 sg13g2_buf_1
xbi idle hin DRV 0 sg13g2_buf_1

* BIAS AND THRESHOLD
* As in benches/mirror.sp: the ramp node is held at the threshold, the moment of a trip.
xbias VDD 0 pd vbp bias_ok badro_bias
xmir  VDD 0 pd hold vbp iramp vth badro_mirror
cok bias_ok 0 20f
eramp iramp 0 vth 0 1
* the second comparator's gate and wiring on vbp
cw_vbp vbp 0 0.2p

* INPUTS
* Both inputs are copies of vth, so the comparator does not load it.
einn inn 0 vth 0 1
vsweep inp inn pwl(0 -100m {tsw - 10u} -100m {tsw - 9u} -10m {tsw} -10m {tsw + 20u} 10m)

* COMPARATOR UNDER TEST
* Its load is a latch input.
xdut VDC 0 pd idle vbp inp inn out badro_comp
cl out 0 5f

.save v(VDD) v(inp) v(inn) v(out)
.tran 10n 45u 0 100n

.control
run
meas tran vsup find v(VDD) at=5u
let half = vsup / 2
* The plus input less the minus input where the output rises after the sweep has begun
meas tran tc when v(out)=$&half rise=1 from=19u
meas tran vin_p find v(inp) at=$&tc
meas tran vin_n find v(inn) at=$&tc
let vos_mv = (vin_p - vin_n) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
