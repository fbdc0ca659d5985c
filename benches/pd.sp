BADRO power-down current, after the macro has run and pd has risen again
.include ../spice/badro.spice
.include fixture.inc
.include code.inc
.param t_off=140u

* pd rises again at t_off, once the clock runs.
.save v(clk) i(vdd) v(xdut.vdd_sw)
.tran 10n 260u 0 100n

.meas tran t2 when v(clk)={vdd / 2} rise=2
.meas tran iavg avg i(vdd) from=200u to=260u
.meas tran idd_na param='-iavg * 1e9'
.meas tran vdd_sw_v find v(xdut.vdd_sw) at=260u
.end
