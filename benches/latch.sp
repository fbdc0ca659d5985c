badro_latch with the counter on vdd_sw: vdd_sw droop through the clk edges and the latch delay

* TIMING
* pd falls at t_pd and bias_ok rises at t_ok, once vdd_sw has settled. The comparator outputs
* then pulse in turn, A first, every half period; ten periods carry the counter past clk_ok.
.param t_pd=2u t_ok=4u t_first=5u half=1u width=0.3u periods=10
.param t_end={t_first + 2 * periods * half}

* SUPPLIES
* The drivers have a supply of their own, so VDD feeds the latch and, through vdd_sw, the counter.
vdd  VDD 0 pwl(0 0 1u {vdd})
vdrv DRV 0 pwl(0 0 1u {vdd})

* DRIVERS
* The comparator pulses are a repeated PWL whose edges lie inside the period. A PULSE, or an edge
* on the period's boundary, stalled ngspice (timestep too small) at a later period.
vpdin pdin 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 1n} 0)
vokin okin 0 pwl(0 0 {t_ok} 0 {t_ok + 1n} {vdd})
vsain sain 0 pwl(0 0 {half} 0 {half + 1n} {vdd} {half + width} {vdd} {half + width + 1n} 0 {2 * half} 0) r=0 td={t_first - half}
vsbin sbin 0 pwl(0 0 {half} 0 {half + 1n} {vdd} {half + width} {vdd} {half + width + 1n} 0 {2 * half} 0) r=0 td={t_first}
xbpd pd pdin DRV 0 sg13g2_buf_1
xbok bias_ok okin DRV 0 sg13g2_buf_1
xbsa sa sain DRV 0 sg13g2_buf_1
xbsb sb sbin DRV 0 sg13g2_buf_1

* LATCH AND COUNTER
xdut VDD 0 vdd_sw pd bias_ok sa sb dis_a dis_b clk rst ctl_clk ok_raw clk_ok badro_latch
xctl vdd_sw 0 ctl_clk rst ok_raw badro_ctl

* LOADS
* Wire estimates of the macro, with the ramp switches' gates on dis_a and dis_b
cclk  clk    0 50f
cok   clk_ok 0 50f
cdisa dis_a  0 15f
cdisb dis_b  0 15f
crst  rst    0 10f
cctl  ctl_clk 0 10f
craw  ok_raw 0 5f
csa   sa     0 5f
csb   sb     0 5f
cbok  bias_ok 0 5f

.save v(VDD) v(bias_ok) v(vdd_sw) v(sa) v(sb) v(clk) v(clk_ok)
.tran 1n {t_end} 0 20n

.control
run
meas tran vsup max v(VDD)
let mid = vsup / 2
meas tran trel when v(bias_ok)=$&mid rise=1

* DROOP
* The lowest vdd_sw from the release to clk_ok, with the counter clocked, and after it
meas tran tflag when v(clk_ok)=$&mid rise=1 from=$&trel
meas tran vsw_run min v(vdd_sw) from=$&trel to=$&tflag
meas tran vsw_ok min v(vdd_sw) from=$&tflag
let droop_run_pct = 100 * (vsup - vsw_run) / vsup
let droop_ok_pct = 100 * (vsup - vsw_ok) / vsup
let vdd_sw_droop_pct = droop_run_pct
if droop_ok_pct > droop_run_pct
  let vdd_sw_droop_pct = droop_ok_pct
end
echo "droop_run_pct = $&droop_run_pct"
echo "droop_ok_pct = $&droop_ok_pct"
echo "vdd_sw_droop_pct = $&vdd_sw_droop_pct"

* DELAY
* From the first edge of each comparator output after the release to clk
meas tran tsa when v(sa)=$&mid rise=1 from=$&trel
meas tran tset when v(clk)=$&mid rise=1 from=$&trel
meas tran tsb when v(sb)=$&mid rise=1 from=$&trel
meas tran tclear when v(clk)=$&mid fall=1 from=$&trel
let td_set_ns = (tset - tsa) * 1e9
let td_clear_ns = (tclear - tsb) * 1e9
echo "td_set_ns = $&td_set_ns"
echo "td_clear_ns = $&td_clear_ns"
.endc
.end
