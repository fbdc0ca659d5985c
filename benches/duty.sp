BADRO duty cycle of clk
.include ../spice/badro.spice
.include fixture.inc
.include code.inc

* The first whole cycle is already a settled one (the osc bench prints how far its period lies
* from the next), so the run stops just after the second rising edge.
.save v(clk)
.tran 10n 110u 0 100n

* Rise n is followed by fall n, since clk starts low.
.meas tran t1 when v(clk)={vdd / 2} rise=1
.meas tran f1 when v(clk)={vdd / 2} fall=1
.meas tran t2 when v(clk)={vdd / 2} rise=2
.meas tran duty_pct param='(f1 - t1) / (t2 - t1) * 100'
.end
