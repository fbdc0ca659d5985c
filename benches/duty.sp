BADRO duty cycle of clk
.include ../spice/badro.spice
.include fixture.inc
.include code.inc

.save v(clk)
.tran 10n 170u 0 100n

* Rise n is followed by fall n, since clk starts low.
.meas tran t2 when v(clk)={vdd / 2} rise=2
.meas tran f2 when v(clk)={vdd / 2} fall=2
.meas tran t3 when v(clk)={vdd / 2} rise=3
.meas tran duty_pct param='(f2 - t2) / (t3 - t2) * 100'
.end
