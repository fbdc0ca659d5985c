BADRO power-down current, after the macro has run and pd has risen again
.include ../spice/badro.spice
.include fixture.inc
.include code.inc
.param t_off=70u

* pd rises again at t_off, once the clock runs.
.save v(clk) i(vdd) v(xdut.vdd_sw)
.tran 10n 160u 0 100n

.meas tran t1 when v(clk)={vdd / 2} rise=1
.meas tran iavg avg i(vdd) from=130u to=160u
.meas tran idd_na param='-iavg * 1e9'
.meas tran vdd_sw_v find v(xdut.vdd_sw) at=160u
.end
