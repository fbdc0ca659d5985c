badro_bias start-up: pd step, slow supply ramp, power-down leakage
* CASE 1: VDD at {vdd}, pd falls at 10 us and rises again at 250 us
vdd1 vdd1 0 {vdd}
vpd1 pdin1 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 250u 0 250.001u {vdd})
* pd input through a driver and a wire
rpd1 pdin1 pd1 10k
cpd1 pd1 0 20f
xdut vdd1 0 pd1 vbp1 ok1 badro_bias
* reset inputs of latch and counter
cok1 ok1 0 20f
* macro gate load on vbp
xcl1 vbp1 vdd1 cap_cmim w=18.26u l=18.26u
* unit copy into the meter
xcp1 d1 vbp1 vdd1 vdd1 sg13_lv_pmos w=0.6u l=8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
vm1 d1 0 0

* CASE 2: pd held low, VDD ramps 0 to {vdd} in 1 ms
vdd2 vdd2 0 pwl(0 0 1m {vdd})
vpd2 pdin2 0 0
rpd2 pdin2 pd2 10k
cpd2 pd2 0 20f
xramp vdd2 0 pd2 vbp2 ok2 badro_bias
cok2 ok2 0 20f
xcl2 vbp2 vdd2 cap_cmim w=18.26u l=18.26u
xcp2 d2 vbp2 vdd2 vdd2 sg13_lv_pmos w=0.6u l=8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
vm2 d2 0 0

.control
tran 10n 1.2m 0 100n
let i1 = i(vm1)*1e9
let i2 = i(vm2)*1e9
let ok1n = v(ok1)/v(vdd1)
let ok2r = v(ok2) - 0.5*v(vdd2)
let pd1n = v(pd1)/v(vdd1)
let vdd2n = v(vdd2)/v(vdd1)

* CASE 1
meas tran iset1 avg i1 from=150u to=240u
let dev1 = abs(i1 - iset1) - 0.05*iset1
meas tran tin1 when dev1=0 cross=last from=10u to=240u
meas tran devend1 find dev1 at=240u
meas tran tok1 when ok1n=0.5 rise=1 from=10u to=240u
meas tran tr10 when ok1n=0.1 rise=1 from=10u to=240u
meas tran tr90 when ok1n=0.9 rise=1 from=10u to=240u
meas tran toff1 when ok1n=0.5 fall=1 from=250u to=260u
meas tran tpd1 when pd1n=0.5 rise=1 from=250u to=260u
meas tran idd1 avg i(vdd1) from=150u to=240u
meas tran ileak1 avg i(vdd1) from=350u to=450u
meas tran ipin1 avg i(vpd1) from=350u to=450u

* CASE 2
meas tran iset2 avg i2 from=1.15m to=1.2m
let dev2 = abs(i2 - iset2) - 0.05*iset2
meas tran tin2 when dev2=0 cross=last from=0 to=1.15m
meas tran devend2 find dev2 at=1.15m
meas tran t90 when vdd2n=0.9 rise=1
meas tran vok2 find v(vdd2) when ok2r=0 rise=last
meas tran iok2 find i2 when ok2r=0 rise=last

* FIGURES
* A current still outside its band at the end of a window has not settled: the settling time is
* then the whole window, a figure that fails the row.
let t1 = (tin1 - 10u)*1e6
if devend1 > 0
  echo "copied current not settled by 240 us in case 1"
  let t1 = 230
end
* below 0: within 5% before VDD reached 90%
let t2 = (tin2 - t90)*1e6
if devend2 > 0
  echo "copied current not settled by 1.15 ms in case 2"
  let t2 = 1150 - t90*1e6
end
if t1 > t2
  let t_settle_us = t1
else
  let t_settle_us = t2
end
let i_na = iset1
let t_ok_us = (tok1 - 10u)*1e6
* VDD and the pd pin in power-down; active current less the copy
let pd_leak_na = -(ileak1 + ipin1)*1e9
let idd_na = -idd1*1e9 - iset1
let t_off_ns = (toff1 - tpd1)*1e9
let t_rise_ns = (tr90 - tr10)*1e9
let t_pd_us = t1
let t_ramp_us = t2
* ramp: VDD and loop current when bias_ok rises
let vdd_ok_ramp_v = vok2
let i_ok_ramp_pct = 100*iok2/iset2
echo "t_settle_us = $&t_settle_us"
echo "i_na = $&i_na"
echo "t_ok_us = $&t_ok_us"
echo "pd_leak_na = $&pd_leak_na"
echo "idd_na = $&idd_na"
echo "t_off_ns = $&t_off_ns"
echo "t_rise_ns = $&t_rise_ns"
echo "t_pd_us = $&t_pd_us"
echo "t_ramp_us = $&t_ramp_us"
echo "vdd_ok_ramp_v = $&vdd_ok_ramp_v"
echo "i_ok_ramp_pct = $&i_ok_ramp_pct"
.endc
.end
