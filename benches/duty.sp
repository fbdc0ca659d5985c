BADRO duty cycle of clk
.include ../spice/badro.spice
.include fixture.inc
.include code.inc

* The first whole cycle is already a settled one (the osc bench prints how far its period lies
* from the next), so the run stops just after the second rising edge: it pauses at each edge
* of clk in turn, and the stop time only bounds a run that never gets there.
.save v(VDD) v(clk)
.tran 10n 110u 0 100n
.control
stop when v(clk) > 0.9
run
delete all
stop when v(clk) < 0.2
resume
delete all
stop when v(clk) > 0.9
resume

* Rise n is followed by fall n, since clk starts low.
meas tran vsup find v(VDD) at=5u
let half = vsup / 2
meas tran t1 when v(clk)=$&half rise=1
meas tran f1 when v(clk)=$&half fall=1
meas tran t2 when v(clk)=$&half rise=2
let duty_pct = (f1 - t1) / (t2 - t1) * 100
echo "duty_pct = $&duty_pct"
.endc
.end
