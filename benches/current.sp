BADRO active supply current over one whole period
.include ../spice/badro.spice
.include fixture.inc
.include code.inc

.save v(clk) v(half) i(vdd)
vhalf half 0 {vdd / 2}
.tran 10n 110u 0 100n
.control
* The run pauses at each edge of clk up to the second rising one: the stop time only bounds a
* run that never gets there.
stop when v(clk) > 0.9
run
delete all
stop when v(clk) < 0.2
resume
delete all
stop when v(clk) > 0.9
resume
meas tran t1 when v(clk)=v(half) rise=1
meas tran t2 when v(clk)=v(half) rise=2
meas tran iavg avg i(vdd) from=$&t1 to=$&t2
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
