BADRO active supply current over one whole period
.include ../spice/badro.spice
.include fixture.inc
.include code.inc

.save v(clk) v(half) i(vdd)
vhalf half 0 {vdd / 2}
.control
tran 10n 110u 0 100n
meas tran t1 when v(clk)=v(half) rise=1
meas tran t2 when v(clk)=v(half) rise=2
meas tran iavg avg i(vdd) from=$&t1 to=$&t2
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
