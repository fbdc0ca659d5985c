BADRO whole circuit at the nominal code: frequency and mirror headroom
.include ../spice/badro.spice
.include fixture.inc
.include code.inc

.save v(clk) v(clk_ok) v(xdut.iramp) v(xdut.vth) v(xdut.xmir.nr) v(xdut.xmir.nt) v(xdut.rampa) v(xdut.rampb)
.tran 10n 170u 0 100n

* FREQUENCY
* Edge 2 comes at least one whole period after bias_ok, and bias_ok after the bias settles.
.meas tran t2 when v(clk)={vdd / 2} rise=2
.meas tran t3 when v(clk)={vdd / 2} rise=3
.meas tran f_khz param='1 / (t3 - t2) / 1e3'

* MIRROR HEADROOM
* Drain-source voltage left to the unit devices and their cascodes over the last 100 us.
.meas tran ramp_peak max v(xdut.rampa) from=70u to=170u
.meas tran vth_v avg v(xdut.vth) from=70u to=170u
.meas tran iramp_top max v(xdut.iramp) from=70u to=170u
.meas tran nr_low min v(xdut.xmir.nr) from=70u to=170u
.meas tran vsd_ramp_unit_v param='vdd - nr_low'
.meas tran vsd_ramp_cascode_v param='nr_low - iramp_top'
.meas tran nt_avg avg v(xdut.xmir.nt) from=70u to=170u
.meas tran vsd_th_unit_v param='vdd - nt_avg'
.meas tran vsd_th_cascode_v param='nt_avg - vth_v'
.end
