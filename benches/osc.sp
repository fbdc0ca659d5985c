BADRO whole circuit at the nominal code: frequency, mirror headroom, vdd_sw droop and vbp dip
.include ../spice/badro.spice
.include fixture.inc
.include code.inc

.save v(vdd) v(clk) v(half) v(xdut.iramp) v(xdut.vth) v(xdut.rampa) v(xdut.rampb) v(xdut.xmir.nr) v(xdut.xmir.nt) v(xdut.vdd_sw) v(xdut.vbp)
.save @n.xrpr.nsg13_lv_pmos[vdss] @n.xrpt.nsg13_lv_pmos[vdss]
.save @n.xrprc.nsg13_lv_pmos[vdss] @n.xrptc.nsg13_lv_pmos[vdss]
vhalf half 0 {vdd / 2}

* MIRROR REPLICAS
* An extracted mirror's devices are renumbered, so their Vdsat comes from copies held at the same
* terminal voltages by ideal sources, which load nothing.
egu ru_g 0 xdut.vbp 0 1
egc rc_g 0 xdut.xmir.vcas 0 1
enr rr_d 0 xdut.xmir.nr 0 1
ent rt_d 0 xdut.xmir.nt 0 1
eni ri_d 0 xdut.iramp 0 1
env rv_d 0 xdut.vth 0 1
xrpr rr_d ru_g VDD VDD sg13_lv_pmos w=2.2u l=24u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xrpt rt_d ru_g VDD VDD sg13_lv_pmos w=2.2u l=24u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xrprc ri_d rc_g rr_d rr_d sg13_lv_pmos w=9.6u l=1u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xrptc rv_d rc_g rt_d rt_d sg13_lv_pmos w=9.6u l=1u as=3.264p ad=3.264p ps=19.88u pd=19.88u
.control
set wr_singlescale
set wr_vecnames
tran 10n 170u 0 100n
* the waveform plot of make typical
wrdata wave.dat v(xdut.rampa) v(xdut.rampb) v(xdut.vth) v(clk)

* FREQUENCY
* The second period, and how far the first lies from it: the shorter benches take the first.
meas tran t1 when v(clk)=v(half) rise=1
meas tran t2 when v(clk)=v(half) rise=2
meas tran t3 when v(clk)=v(half) rise=3
let f_khz = 1e-3 / (t3 - t2)
let first_period_ppm = 1e6 * ((t2 - t1) / (t3 - t2) - 1)

* MIRROR HEADROOM
* Drain-source voltage left above each device's own saturation voltage over the last 100 us,
* the worst point of the voltage against the worst point of Vdsat.
let vsd_ramp_unit = v(vdd) - v(xdut.xmir.nr)
let vsd_th_unit = v(vdd) - v(xdut.xmir.nt)
let vsd_ramp_cascode = v(xdut.xmir.nr) - v(xdut.iramp)
let vsd_th_cascode = v(xdut.xmir.nt) - v(xdut.vth)
meas tran sru min vsd_ramp_unit from=70u to=170u
meas tran stu min vsd_th_unit from=70u to=170u
meas tran src min vsd_ramp_cascode from=70u to=170u
meas tran stc min vsd_th_cascode from=70u to=170u
meas tran dru max @n.xrpr.nsg13_lv_pmos[vdss] from=70u to=170u
meas tran dtu max @n.xrpt.nsg13_lv_pmos[vdss] from=70u to=170u
meas tran drc max @n.xrprc.nsg13_lv_pmos[vdss] from=70u to=170u
meas tran dtc max @n.xrptc.nsg13_lv_pmos[vdss] from=70u to=170u
let margin = vector(4)
let margin[0] = sru - dru
let margin[1] = stu - dtu
let margin[2] = src - drc
let margin[3] = stc - dtc
let unit_margin_mv = 1e3 * vecmin(margin[0,1])
let cascode_margin_mv = 1e3 * vecmin(margin[2,3])
meas tran ramp_peak max v(xdut.iramp) from=70u to=170u
meas tran vth_v avg v(xdut.vth) from=70u to=170u

* SWITCHED RAIL AND BIAS LINE
meas tran vdd_v avg v(vdd) from=70u to=170u
meas tran vsw_min min v(xdut.vdd_sw) from=70u to=170u
let vdd_sw_droop_pct = 100 * (vdd_v - vsw_min) / vdd_v
meas tran vbp_avg avg v(xdut.vbp) from=70u to=170u
meas tran vbp_min min v(xdut.vbp) from=70u to=170u
let vbp_dip_mv = 1e3 * (vbp_avg - vbp_min)

echo "f_khz = $&f_khz"
echo "first_period_ppm = $&first_period_ppm"
echo "unit_margin_mv = $&unit_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "vdd_sw_droop_pct = $&vdd_sw_droop_pct"
echo "vbp_dip_mv = $&vbp_dip_mv"
.endc
.end
