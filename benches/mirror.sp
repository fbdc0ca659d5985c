badro_bias and badro_mirror: threshold voltage over the ramp current, and headroom
.param t_pd=3u

* SUPPLIES
* pd falls through a kit buffer once VDD is up; the buffer has a supply of its own.
vdd  VDD 0 pwl(0 0 1u {vdd})
vdrv DRV 0 pwl(0 0 1u {vdd})
vpdin pdin 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 1n} 0)
xbpd pd pdin DRV 0 sg13g2_buf_1
vhin hin 0 0
xbh hold hin DRV 0 sg13g2_buf_1

* BLOCKS
xbias VDD 0 pd vbp bias_ok badro_bias
xmir  VDD 0 pd hold vbp iramp vth badro_mirror
cok bias_ok 0 20f
* comparator tails and wire on vbp
xcl vbp VDD cap_cmim w=8u l=8u

* RAMP AT THE CROSSING
* The ramp node is held at the threshold's own voltage, the moment that sets the period.
eramp iramp 0 vth 0 1

.save v(vth) i(eramp) v(xmir.nr) v(xmir.nt) v(xmir.vcas)
.tran 10n 80u 0 100n
.meas tran vth_v avg v(vth) from=60u to=80u
.meas tran iramp avg i(eramp) from=60u to=80u
.meas tran ratio_mohm param='vth_v / iramp * 1e-6'
.meas tran iramp_na param='iramp * 1e9'
.meas tran nr_v avg v(xmir.nr) from=60u to=80u
.meas tran vsd_unit_v param='vdd - nr_v'
.meas tran vsd_cascode_v param='nr_v - vth_v'
.end
